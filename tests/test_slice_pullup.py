# Tests of studies/slice_pullup.py: its two pull-up designs written from the drawn slice, a slice
# without the drawn pull-ups and an unknown design refused, an ngspice run without its figure line failing, and
# the balance's currents compared at ff and 125 C with a second simulation: the same devices
# charging and discharging 10 pF, whose slope gives the current
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "studies"))
sys.path.insert(0, str(ROOT))

import slice_pullup as study  # noqa: E402

from kirtile import sizing  # noqa: E402
from kirtile import spec as specification  # noqa: E402

SPICEINIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"


@pytest.fixture(scope="module")
def spec():
    return specification.load(ROOT / "specs" / "obs8.yaml")


def device(text, name):
    (line,) = [line for line in text.splitlines() if line.startswith(name + " ")]
    return line


def test_the_drawn_design_is_the_slice_as_built(spec):
    text = study.block(spec, "drawn")
    assert text == study.slice_ramp.block(spec, sizing.STARVE["series"])
    assert device(text, "xcanp").split()[1:5] == ["CAN", "AP", "PS", "VDD"]
    assert device(text, "xpull").split()[1:4] == ["PS", "SEL", "AP"]
    pullup = sizing.TIMER_PULLUP
    assert f"w={pullup['w']:g}u l={pullup['l']:g}u" in device(text, "xtimerr")


def test_the_design_before_pulls_up_from_vdd_with_the_drivers_size(spec):
    text = study.block(spec, "before")
    for name, node in (("xcanp", "CAN"), ("xtimerr", "X")):
        line = device(text, name)
        assert line.split()[1:5] == [node, "AP", "VDD", "VDD"] and "w=1u l=0.13u" in line, line
    assert not [line for line in text.splitlines() if line.startswith("xpull ")]
    assert not [line for line in text.splitlines() if line.startswith("x") and "PS" in line.split()]


def test_a_slice_without_the_drawn_pull_ups_is_refused(spec, monkeypatch):
    before = study.block(spec, "before")
    monkeypatch.setattr(study.slice_ramp, "block", lambda *args: before)
    with pytest.raises(RuntimeError):
        study.block(spec, "before")


def test_an_unknown_design_is_refused(spec):
    with pytest.raises(ValueError):
        study.block(spec, "weak")


def test_a_run_without_its_figure_line_fails(tmp_path, monkeypatch):
    class Result:
        returncode = 0
        stdout = "no figure here\n"
        stderr = ""

    monkeypatch.setattr(study.slice_ramp, "simulate", lambda *args, **kwargs: Result())
    with pytest.raises(RuntimeError):
        study.figures("deck", tmp_path, 3)
    Result.stdout = "figure 1 2\n"
    with pytest.raises(RuntimeError):
        study.figures("deck", tmp_path, 3)
    Result.stdout = "figure 1 2 3\n"
    assert study.figures("deck", tmp_path, 3) == [1.0, 2.0, 3.0]


def slope_deck(nb):
    """The balance deck's devices with their drains on 10 pF rather than on sources: the drawn
    pull-up and the pull-up before charge their capacitor, the chain discharges its own, each
    from the balance's drain voltage. the slope is read from 2 to 10 us, after the chain's inner
    nodes have settled, over which each capacitor moves by less than 15 mV."""
    text = study.balance_deck("ff", 1.32, 125, nb)
    lines = []
    for line in text.splitlines():
        if line.startswith(("vdrawn ", "vbefore ", "vchain ")):
            node = line.split()[1]
            lines.append(f"c{node} {node} 0 10p")
            continue
        if line == ".control":
            lines += [f".ic v(drawn)={study.DRAIN} v(before)={study.DRAIN} v(chain)={study.DRAIN}", line]
            continue
        if line == "op":
            lines.append("tran 10n 10u uic")
            for node in ("drawn", "before", "chain"):
                lines += [f"meas tran {node}_early find v({node}) at=2u", f"meas tran {node}_late find v({node}) at=10u"]
            continue
        if line.startswith("let "):
            continue
        if line.startswith('echo "figure'):
            lines += ["let i_drawn = 1e9 * 10e-12 * (drawn_late - drawn_early) / 8e-6",
                      "let i_before = 1e9 * 10e-12 * (before_late - before_early) / 8e-6",
                      "let i_chain = 1e9 * 10e-12 * (chain_early - chain_late) / 8e-6",
                      'echo "figure $&i_drawn $&i_before $&i_chain"']
            continue
        lines.append(line)
    return "\n".join(lines) + "\n"


def test_the_balance_s_currents_agree_with_the_slope_of_10_pf():
    nb = 0.129
    balance = study.figures(study.balance_deck("ff", 1.32, 125, nb), SPICEINIT, 3)
    slope = study.figures(slope_deck(nb), SPICEINIT, 3)
    # drawn pull-up, pull-up before, chain
    for name, first, second in zip(("drawn", "before", "chain"), balance, slope):
        assert first > 0 and second > 0, name
        assert abs(first - second) < 0.15 * first, (name, first, second)
    # the chain sinks more than the drawn pull-up leaks, and less than the pull-up before
    assert balance[2] > 2 * balance[0] and balance[2] < balance[1]
