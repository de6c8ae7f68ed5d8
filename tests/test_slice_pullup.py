# Tests of studies/slice_pullup.py: its three pull-up designs written from the drawn slice, a slice
# without the drawn pull-ups refused, and an ngspice run without its figure line failing
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "studies"))
sys.path.insert(0, str(ROOT))

import slice_pullup as study  # noqa: E402
import slice_ramp  # noqa: E402

from kirtile import spec as specification  # noqa: E402


@pytest.fixture(scope="module")
def block():
    return slice_ramp.block(specification.load(ROOT / "specs" / "obs8.yaml"), 4)


def devices(text, prefix):
    return [line for line in text.splitlines() if line.startswith(prefix)]


def test_the_drawn_design_is_the_slice_as_built(block):
    assert study.variant(block, "drawn") == block
    assert devices(block, "xcanp ")[0].split()[1:5] == ["CAN", "AP", "PULL", "VDD"]


@pytest.mark.parametrize("design, size", [("from VDD", "w=1u l=0.13u"), ("weak", "w=0.15u l=2u")])
def test_the_earlier_designs_pull_up_from_vdd(block, design, size):
    text = study.variant(block, design)
    for prefix in ("xpullp ", "xpullq ", "xpulln ", "xcanq "):
        assert not devices(text, prefix), prefix
    for prefix, node in (("xtimerr ", "X"), ("xcanp ", "CAN")):
        line = devices(text, prefix)[0]
        assert line.split()[1:5] == [node, "AP", "VDD", "VDD"] and size in line, line
    assert not [line for line in text.splitlines() if line.startswith("x") and "PULL" in line.split()], "a device on PULL"


def test_a_slice_without_the_drawn_pull_ups_is_refused(block):
    earlier = study.variant(block, "from VDD")
    with pytest.raises(RuntimeError):
        study.variant(earlier, "weak")


def test_a_run_without_its_figure_line_fails(tmp_path, monkeypatch):
    class Result:
        returncode = 0
        stdout = "no figure here\n"
        stderr = ""

    monkeypatch.setattr(study.slice_ramp, "simulate", lambda *args, **kwargs: Result())
    with pytest.raises(RuntimeError):
        study.figures("deck", tmp_path, 5)
    Result.stdout = "figure 1 2 3\n"
    with pytest.raises(RuntimeError):
        study.figures("deck", tmp_path, 5)
