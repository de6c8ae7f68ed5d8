# The step function of .ci/run must pass on its command's exit status when it is called as part of a list,
# where the shell does not stop at a failing command; a failing test run once passed CI that way
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = """set -euo pipefail
stamp() { date +%s; }
eval "$(sed -n '/^step() {/,/^}/p' .ci/run)"
status=0
step demo COMMAND 2>&1 | cat || status=$?
echo "status=$status"
"""


def status(command):
    if shutil.which("bash") is None:
        pytest.fail("bash is not on PATH")
    result = subprocess.run(["bash", "-c", SCRIPT.replace("COMMAND", command)], cwd=ROOT, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stdout.splitlines() if line.startswith("status=")]
    assert len(lines) == 1, result.stdout
    return int(lines[0].split("=")[1])


def test_step_is_found_in_the_script():
    assert "step() {" in (ROOT / ".ci" / "run").read_text()


@pytest.mark.parametrize("command, expected", [("true", 0), ("false", 1), ("exit 3", 3)])
def test_step_passes_on_the_exit_status(command, expected):
    assert status(command) == expected
