import cmath
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from kirtile import compare

ROOT = Path(__file__).resolve().parent.parent
DC_NAMES = ("low_min_mv", "low_max_mv", "high_min_mv", "high_max_mv", "mid_min_mv", "mid_max_mv", "input_pa",
            "input_zero_pa", "offset_low_mv", "offset_high_mv", "load_na")
STEP_NAMES = ("settle_rise_us", "settle_fall_us", "slew_rise_v_per_us", "slew_fall_v_per_us")

# error of GUARD - OUT in mV: 0.5 everywhere, with narrow features that only their own sweep
# points reach: VSS + 1 mV, 0.05 V, both band edges at 0.1 V from a rail, 0.6 V, VDD - 1 mV.
# 1 kohm of output resistance moves GUARD by 0.26 mV with the 260 nA load, down when it sinks
DC_STAND_IN = """
.subckt kt_guard OUT GUARD IBIAS VDD VSS
bcore core VSS v = v(OUT) + 0.5m + 0.8m*(abs(v(OUT) - 1m) < 0.2m) - 0.4m*(abs(v(OUT) - 50m) < 0.2m)
+ + 4m*(abs(v(OUT) - 0.1) < 0.2m) + 3m*(abs(v(OUT) - 0.6) < 0.2m)
+ - 5m*(abs(v(OUT) - v(VDD) + 0.1) < 0.2m) - 0.6m*(abs(v(OUT) - v(VDD) + 1m) < 0.2m)
rout core GUARD 1k
bin VSS OUT i = 40p + 10p * v(OUT)
rbias IBIAS VSS 100k
.ends kt_guard
"""


def ngspice(folder, name, text, timeout=300):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (folder / name).write_text(text)
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True, timeout=timeout)
    return result.returncode, result.stdout + result.stderr


def with_stand_ins(deck, stand_ins, vdd=1.2, temperature=27):
    """A bench with stand-ins for the cells and the lines that signoff's header would give."""
    lines = (ROOT / "benches" / deck).read_text().splitlines()
    return "\n".join(lines[:1] + [stand_ins, f".temp {temperature:g}", f".param vdd={vdd:g}"] + lines[1:]) + "\n"


def test_dc_bench_reads_every_band_at_its_own_points(tmp_path):
    code, log = ngspice(tmp_path, "guard.sp", with_stand_ins("guard.sp", DC_STAND_IN))
    assert code == 0, log[-2000:]
    found = compare.printed_figures(log, DC_NAMES)
    shift = 0.26
    assert found["load_na"] == pytest.approx(260)
    # the 1 mV point near VSS and the bump on the band edge at 0.1 V, which belongs to it
    assert found["low_max_mv"] == pytest.approx(4.5 + shift, abs=1e-3)
    assert found["low_min_mv"] == pytest.approx(0.1 - shift, abs=1e-3)
    # the dip on the band edge at VDD - 0.1 V belongs near VDD, and so does VDD - 1 mV
    assert found["high_min_mv"] == pytest.approx(-4.5 - shift, abs=1e-3)
    assert found["high_max_mv"] == pytest.approx(0.5 + shift, abs=1e-3)
    assert found["mid_max_mv"] == pytest.approx(3.5 + shift, abs=1e-3)
    assert found["mid_min_mv"] == pytest.approx(0.5 - shift, abs=1e-3)
    # current out of OUT grows with OUT, worst at VDD - 1 mV
    assert found["input_pa"] == pytest.approx(40 + 10 * 1.199, rel=1e-4)
    assert found["input_zero_pa"] == pytest.approx(40, rel=1e-4)
    assert found["offset_low_mv"] == pytest.approx(0.1, abs=1e-3)
    assert found["offset_high_mv"] == pytest.approx(0.5, abs=1e-3)


def test_dc_bench_reaches_one_millivolt_from_either_rail(tmp_path):
    # only the dip at VDD - 1 mV is left near VDD, just past the table's 0 mV
    stand_in = DC_STAND_IN.replace("- 5m*(abs(v(OUT) - v(VDD) + 0.1) < 0.2m) ", "")
    stand_in = stand_in.replace("rout core GUARD 1k", "rout core GUARD 1")
    code, log = ngspice(tmp_path, "guard.sp", with_stand_ins("guard.sp", stand_in))
    assert code == 0, log[-2000:]
    found = compare.printed_figures(log, DC_NAMES)
    assert found["high_min_mv"] == pytest.approx(-0.1, abs=1e-3)
    assert found["low_max_mv"] == pytest.approx(4.5, abs=1e-3)


@pytest.mark.parametrize("vdd, temperature", [(1.2, 60), (1.25, 27)])
def test_dc_bench_fails_where_it_has_no_load(tmp_path, vdd, temperature):
    code, log = ngspice(tmp_path, "guard.sp", with_stand_ins("guard.sp", DC_STAND_IN, vdd, temperature))
    assert any(line.startswith("Error") for line in log.splitlines()), log[-2000:]
    with pytest.raises(compare.CompareError):
        compare.printed_figures(log, DC_NAMES)


# a follower whose output slews at a set rate into 100 pF, with kt_rails and kt_channel as
# open circuits. the 260 nA load takes 2.6 mV/us off the slew against it
STEP_STAND_IN = """
.subckt kt_guard OUT GUARD IBIAS VDD VSS
cguard GUARD VSS 100p
bguard VSS GUARD i = 100p * ((v(OUT) > v(GUARD)) * {up} + (v(OUT) <= v(GUARD)) * {down}) * tanh((v(OUT) - v(GUARD)) / 10m)
rbias IBIAS VSS 100k
.ends kt_guard
.subckt kt_rails GUARD VGH VGL IBIAS VDD VSS
rbias IBIAS VSS 100k
rhigh VGH VSS 1meg
rlow VGL VSS 1meg
.ends kt_rails
.subckt kt_channel IN OUT GUARD CA CAN CB CBN CS CSN CW CWN VDD VSS
rin IN VSS 1g
.ends kt_channel
"""


def step(tmp_path, up, down):
    stand_in = STEP_STAND_IN.replace("{up}", f"{up:g}").replace("{down}", f"{down:g}")
    return ngspice(tmp_path, "guard_step.sp", with_stand_ins("guard_step.sp", stand_in))


def test_step_bench_takes_the_slower_run_of_each_edge(tmp_path):
    code, log = step(tmp_path, 0.05e6, 0.15e6)
    assert code == 0, log[-2000:]
    found = compare.printed_figures(log, STEP_NAMES)
    # the sinking load slows the rise and the sourcing load the fall
    assert found["slew_rise_v_per_us"] == pytest.approx(0.05 - 0.0026, rel=0.02)
    assert found["slew_fall_v_per_us"] == pytest.approx(0.15 - 0.0026, rel=0.02)
    # slewing, then a 0.2 us time constant from 10 mV to 1 mV
    assert found["settle_rise_us"] == pytest.approx(1.2 / (0.05 - 0.0026) + 0.5, abs=0.5)
    assert found["settle_fall_us"] == pytest.approx(1.2 / (0.15 - 0.0026) + 0.2, abs=0.5)


@pytest.mark.parametrize("up, settles", [(1.2 / 52, True), (1.2 / 56, False)])
def test_step_bench_fails_a_step_that_settles_too_late(tmp_path, up, settles):
    # the rise must settle 5 us before the falling edge, 60 us after it
    code, log = step(tmp_path, up * 1e6 + 2.6e3, 0.15e6)
    errors = [line for line in log.splitlines() if line.startswith("Error")]
    if settles:
        assert code == 0 and not errors, log[-2000:]
        assert compare.printed_figures(log, STEP_NAMES)["settle_rise_us"] < 55
    else:
        assert errors, log[-2000:]
        with pytest.raises(compare.CompareError):
            compare.printed_figures(log, STEP_NAMES)


# a two-pole amplifier with gain 1000 from INP - INN, behind 200 kohm, and R fb into 1 pF
RPPD_OHM = 20e3
LOOP_STAND_IN = """* stand-in of the extracted kt_guard
.subckt rppd 1 2 bn w=1u l=1u
r1 1 2 20k
.ends rppd
.subckt kt_guard OUT GUARD IBIAS VDD VSS
xrin OUT INP VSS rppd w=0.5u l=43u
xrfb GUARD INN VSS rppd w=0.5u l=43u
cinp INP VSS 1p
cinn INN VSS 1p
efirst first VSS INP INN 1000
rfirst first second 1meg
csecond second VSS {first_f}
esecond third VSS second VSS 1
rthird third fourth 1k
cfourth fourth VSS {second_f}
eout fifth VSS fourth VSS 1
rout fifth GUARD 200k
rbias IBIAS VSS 100k
.ends kt_guard
"""
FIRST_HZ = 100.0
SECOND_HZ = 300e3


def stand_in_loop(frequency, load_pf):
    """The stand-in's loop gain at the break, by hand."""
    s = 2j * math.pi * frequency
    forward = 1000 / ((1 + s / (2 * math.pi * FIRST_HZ)) * (1 + s / (2 * math.pi * SECOND_HZ)))
    feedback = RPPD_OHM + 1 / (s * 1e-12)
    load = 1 / (s * load_pf * 1e-12 + 1 / feedback)
    return forward * load / (200e3 + load) * (1 / (s * 1e-12)) / feedback


def by_hand(load_pf):
    low, high = 1e3, 1e8
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(stand_in_loop(middle, load_pf)) > 1 else (low, middle)
    return low, 180 + math.degrees(cmath.phase(stand_in_loop(low, load_pf)))


def loop(tmp_path, netlist, corner="tt"):
    folder = tmp_path / "run"
    folder.mkdir()
    (tmp_path / "header.spice").write_text("* tt\n.temp 27\n.param vdd=1.2\n")
    (tmp_path / "cells.spice").write_text(netlist)
    environment = {**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                   "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_CORNER": corner}
    return subprocess.run([sys.executable, str(ROOT / "benches" / "guard_loop.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=300)


def test_loop_bench_reads_the_stand_in_margin(tmp_path):
    netlist = LOOP_STAND_IN.replace("{first_f}", f"{1 / (2 * math.pi * 1e6 * FIRST_HZ):.6g}")
    netlist = netlist.replace("{second_f}", f"{1 / (2 * math.pi * 1e3 * SECOND_HZ):.6g}")
    result = loop(tmp_path, netlist)
    assert result.returncode == 0, result.stderr[-2000:]
    levels = {"low": 1.10, "mid": 0.47, "high": 1.01}
    names = [f"{kind}_{level}_{case}_{unit}" for level in levels for case in ("sink", "source")
             for kind, unit in (("pm", "deg"), ("ugf", "khz"))]
    found = compare.printed_figures(result.stdout, names + ["pm_deg", "ugf_khz"])
    for level, load_pf in levels.items():
        frequency, degrees = by_hand(load_pf)
        for case in ("sink", "source"):
            assert found[f"pm_{level}_{case}_deg"] == pytest.approx(degrees, abs=0.3), level
            assert found[f"ugf_{level}_{case}_khz"] == pytest.approx(frequency / 1e3, rel=0.02), level
    # the largest capacitance, OUT low, leaves the least margin
    frequency, degrees = by_hand(max(levels.values()))
    assert found["pm_deg"] == pytest.approx(degrees, abs=0.3)
    assert found["ugf_khz"] == pytest.approx(frequency / 1e3, rel=0.02)
    assert found["pm_deg"] < min(by_hand(levels["mid"])[1], by_hand(levels["high"])[1])


@pytest.mark.parametrize("change, corner, message", [
    (("xrfb GUARD INN", "xrfb GUARD INX"), "tt", "0 rppd instances"),
    (("efirst first VSS INP INN 1000", "efirst first VSS INP INN -1000"), "tt", "not negative feedback"),
    (("", ""), "ss_cold", "no load capacitance"),
])
def test_loop_bench_fails_when_it_cannot_read_the_loop(tmp_path, change, corner, message):
    netlist = LOOP_STAND_IN.replace("{first_f}", "1.59e-9").replace("{second_f}", "5.3e-10").replace(*change)
    result = loop(tmp_path, netlist, corner)
    assert result.returncode != 0 and message in result.stderr, result.stderr[-2000:]


@pytest.mark.parametrize("vdd", [1.08, 1.2, 1.32])
def test_dc_sweep_rises_from_vss_to_one_millivolt_below_vdd(generator, vdd):
    points = [min(volts + multiple * vdd, vdd - distance) for volts, multiple, distance in generator.guard_points()]
    assert all(later >= earlier - 1e-12 for earlier, later in zip(points, points[1:]))
    assert points[0] == 0 and points[1] == pytest.approx(0.001)
    assert points[-1] == pytest.approx(vdd - 0.001) and points[-2] == pytest.approx(vdd - 0.002)
    # 50 mV steps everywhere between the bands, 5 mV or finer within them
    steps = [later - earlier for earlier, later in zip(points, points[1:])]
    assert max(steps) == pytest.approx(0.05)
    inside = [step for step, point in zip(steps, points[1:]) if point <= 0.1 + 1e-9 or point >= vdd - 0.1 + 1e-9]
    assert max(inside) == pytest.approx(0.005)
    assert any(abs(point - 0.05) < 1e-9 for point in points)
    assert any(abs(point - (vdd - 0.05)) < 1e-9 for point in points)
