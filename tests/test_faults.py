import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_every_fault_has_a_patch():
    assert len(PATCHES) == 6


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_fault_patch_says_what_it_is_and_applies(patch):
    assert patch.read_text().startswith("deliberate test bug")
    tool = shutil.which("patch")
    if tool is None:
        pytest.fail("patch is not on PATH")
    result = subprocess.run([tool, "-p1", "--dry-run", "--force", "-i", str(patch)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
