import re
import shutil
import subprocess
from pathlib import Path

import pytest

from kirtile import compare

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "qinj.sp"
LEVELS = ("low", "mid", "high")
STEPS = ("off", "on", "change")
NAMES = tuple(f"{figure}_{level}_fc" for level in LEVELS for figure in ("off", "drift", "on", "change")) + ("max_fc",)
LIMIT_FC = 20

# each instance is told apart by its input level, VSS, VDD/2 or VDD
WHICH = {"low": "(v(IN3) < 0.3)", "mid": "(v(IN3) > 0.3) * (v(IN3) < 0.9)", "high": "(v(IN3) > 0.9)"}

# the step of each edge in fC, the drift after the falling EN, and OUT less its input before it
KNOWN = {
    "low": {"off": 10.0, "drift": 1.0, "on": 3.0, "change": -7.0, "before": 2.0},
    "mid": {"off": -6.0, "drift": -2.0, "on": -4.0, "change": 8.0, "before": -3.0},
    "high": {"off": 4.0, "drift": 0.5, "on": 5.0, "change": -9.0, "before": 1.0},
}


def pwl(start, changes, ramp=1e-9):
    points = [(0.0, start)]
    for time, level in sorted(changes):
        points += [(time, points[-1][1]), (time + ramp, level)]
    return "pwl(" + " ".join(f"{time:.12g} {value:.6g}" for time, value in points) + ")"


def stand_in(generator, known, ports=None, switch=True):
    """A behavioural kt_mux8: while EN is high a 1 kOhm switch holds OUT at its input plus an
    offset, and while EN is low charge is pushed into OUT, then a leak for the drift."""
    off, on, change = generator.QINJ_OFF, generator.QINJ_ON, generator.QINJ_CHANGE
    floating = generator.QINJ_READ_FLOATING
    ports = ports or [f"IN{index}" for index in range(8)] + "OUT GUARD A0 A1 A2 EN VGH VGL IBIAS VDD VSS".split()
    lines = [f".subckt kt_mux8 {' '.join(ports)}", "rbias IBIAS VSS 1meg", "vvgh VGH VSS 1.2", "vvgl VGL VSS 0"]
    offsets, charges = [], []
    for level, steps in known.items():
        # OUT less its input in mV, moved 1 us after EN rises and 1 us after the address changes
        lines.append(f"voffset_{level} offset_{level} 0 "
                     + pwl(steps["before"], [(on + 1e-6, steps["on"]), (change + 1e-6, steps["change"])]))
        # current in nA: the step's charge within 0.1 us of the falling EN, then the drift's leak
        lines.append(f"vcharge_{level} charge_{level} 0 "
                     + pwl(0.0, [(off + 0.1e-6, 10 * steps["off"]), (off + 0.2e-6, 0.0),
                                 (off + floating, steps["drift"] / (floating / 1e-6)),
                                 (off + 2 * floating, 0.0)]))
        offsets.append(f"v(offset_{level}) * {WHICH[level]}")
        charges.append(f"v(charge_{level}) * {WHICH[level]}")
    lines += ["bheld held 0 v = v(IN3) + 1m * (" + " + ".join(offsets) + ")",
              "bcharge VSS OUT i = 1n * (" + " + ".join(charges) + ")"]
    if switch:
        lines += ["sselect OUT held EN VSS enabled", ".model enabled sw vt=0.6 vh=0.1 ron=1k roff=1e16"]
    lines.append(".ends kt_mux8")
    return "\n".join(lines) + "\n"


class BenchFailed(Exception):
    pass


def run(tmp_path, text):
    """Printed figures of the deck around the stand-in; a log with an error is no result."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    lines = DECK.read_text().splitlines()
    (tmp_path / "qinj.sp").write_text("\n".join(lines[:1] + [".param vdd=1.2", text] + lines[1:]) + "\n")
    result = subprocess.run(["ngspice", "-b", "qinj.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    (tmp_path / "qinj.log").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*(error|warning from checkvalid)", line, re.I)]
    if result.returncode or errors:
        raise BenchFailed(f"exit code {result.returncode}: {errors[:3]}")
    return compare.printed_figures(result.stdout, NAMES)


def known(changes=()):
    table = {level: dict(steps) for level, steps in KNOWN.items()}
    for (level, step), value in dict(changes).items():
        table[level][step] = value
    return table


def test_qinj_bench_reads_known_steps(tmp_path, generator):
    # charge pushed into the floating 1 pF reads in fC, an offset of 1 mV on the held OUT as 1 fC
    found = run(tmp_path, stand_in(generator, KNOWN))
    for level, steps in KNOWN.items():
        for step in STEPS:
            assert found[f"{step}_{level}_fc"] == pytest.approx(steps[step], abs=0.01), (level, step)
        # the leak's 1 ns ramp costs 0.1 % of the drift
        assert found[f"drift_{level}_fc"] == pytest.approx(steps["drift"], rel=2e-3), level
    assert found["max_fc"] == pytest.approx(10.0, abs=0.01)


@pytest.mark.parametrize("level", LEVELS)
@pytest.mark.parametrize("step", STEPS)
def test_qinj_bench_takes_the_largest_step_in_any_place(tmp_path, generator, level, step):
    value = -15.0 if (LEVELS.index(level) + STEPS.index(step)) % 2 else 15.0
    found = run(tmp_path, stand_in(generator, known({(level, step): value})))
    assert found[f"{step}_{level}_fc"] == pytest.approx(value, abs=0.01)
    assert found["max_fc"] == pytest.approx(15.0, abs=0.01)


@pytest.mark.parametrize("first, second", [(15.0, -16.0), (16.0, -15.0)])
def test_qinj_bench_takes_the_larger_of_two_in_either_order(tmp_path, generator, first, second):
    found = run(tmp_path, stand_in(generator, known({("low", "off"): first, ("high", "change"): second})))
    assert found["max_fc"] == pytest.approx(16.0, abs=0.01)


@pytest.mark.parametrize("value", [LIMIT_FC - 0.2, LIMIT_FC + 0.2])
def test_qinj_bench_reads_either_side_of_the_limit(tmp_path, generator, value):
    found = run(tmp_path, stand_in(generator, known({("mid", "on"): -value})))
    assert found["max_fc"] == pytest.approx(value, abs=0.01)


def test_qinj_bench_leaves_the_drift_out_of_the_largest_step(tmp_path, generator):
    found = run(tmp_path, stand_in(generator, known({("high", "drift"): 30.0})))
    assert found["drift_high_fc"] == pytest.approx(30.0, rel=2e-3)
    assert found["max_fc"] == pytest.approx(10.0, abs=0.01)


def test_qinj_bench_fails_a_mux_that_never_holds_out(tmp_path, generator):
    found = run(tmp_path, stand_in(generator, KNOWN, switch=False))
    assert found["max_fc"] > 500


def test_qinj_bench_fails_on_a_missing_port(tmp_path, generator):
    ports = [f"IN{index}" for index in range(8)] + "OUT GUARD A0 A1 A2 EN VGH VGL VDD VSS".split()
    with pytest.raises(BenchFailed, match="exit code [1-9]"):
        run(tmp_path, stand_in(generator, KNOWN, ports=ports))
