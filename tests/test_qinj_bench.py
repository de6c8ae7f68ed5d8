import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest
from test_benches import assert_selections, instances, own_rails

from kirtile import compare

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "qinj.sp"
LEVELS = ("low", "mid", "high")
VALUES = {"low": "0", "mid": "{vdd/2}", "high": "{vdd}"}
MEASURES = ("off", "on_drawn", "on_peak", "change_drawn", "change_returned", "change_peak")
FIGURES = ("off", "drift", "on_drawn", "on_drawn_dc", "on_peak", "on_step", "change_drawn", "change_drawn_dc",
           "change_returned", "change_returned_dc", "change_peak", "change_step")


def name(figure, level, unit="fc"):
    """off, level low: off_low_fc; on_drawn, level low: on_low_drawn_fc."""
    edge, _, measure = figure.partition("_")
    return "_".join(part for part in (edge, level, measure, unit) if part)


NAMES = tuple(name(figure, level) for level in LEVELS for figure in FIGURES)
NAMES += tuple(name(edge, level, "last_us") for level in LEVELS for edge in ("on", "change"))
WORSTS = ("max_fc", "drawn_max_fc", "dc_max_fc", "peak_max_fc", "max_less_dc_fc")
LIMIT_FC = 20
VDD = 1.2

# each instance is told apart by its input level, VSS, VDD/2 or VDD
WHICH = {"low": "(v(IN3) < 0.3)", "mid": "(v(IN3) > 0.3) * (v(IN3) < 0.9)", "high": "(v(IN3) > 0.9)"}

# charges in fC, the inputs' DC currents in nA, OUT less its input during each window in mV,
# and the last step of the slice in us after each turn-on edge
KNOWN = {
    "low": {"off": 10.0, "drift": 1.0, "on_drawn": 3.0, "on_peak": -6.0, "change_drawn": -7.0,
            "change_returned": 2.0, "change_peak": 4.0, "current_old": 0.1, "current_new": -0.2,
            "on_last_us": 5.0, "change_last_us": 6.0, "on_step": -2.0, "change_step": 1.0},
    "mid": {"off": -6.0, "drift": -2.0, "on_drawn": -4.0, "on_peak": 5.0, "change_drawn": 7.0,
            "change_returned": -1.0, "change_peak": -3.0, "current_old": -0.3, "current_new": 0.2,
            "on_last_us": 4.0, "change_last_us": 7.0, "on_step": 1.5, "change_step": -1.0},
    "high": {"off": 4.0, "drift": 0.5, "on_drawn": 5.0, "on_peak": 7.0, "change_drawn": 5.0,
             "change_returned": -2.5, "change_peak": -8.0, "current_old": 0.4, "current_new": 0.3,
             "on_last_us": 6.5, "change_last_us": 3.5, "on_step": -3.0, "change_step": 0.5},
}


def pwl(start, changes, ramp=1e-9):
    points = [(0.0, start)]
    for time, level in sorted(changes):
        points += [(time, points[-1][1]), (time + ramp, level)]
    return "pwl(" + " ".join(f"{time:.12g} {value:.6g}" for time, value in points) + ")"


def pulse(time, charge, width=0.1e-6):
    """Changes of a current in nA that carries charge fC in a pulse starting at time."""
    return [(time, charge / (width / 1e-6)), (time + width, 0.0)]


# the offset ramps over 0.1 us, since a ramp of 1 ns through the switch overshot by 1.6 %
# under the gear method
def stand_in(generator, known, ports=None, switch=True, wells=("cw3", "cw4")):
    """A behavioural kt_mux8. While EN is high a 1 kOhm switch holds OUT at its input plus an
    offset, which ramps over 0.1 us to its value 1 us after each turn-on edge and back 1 us
    later. Inputs 3 and 4 carry
    a DC current each, with a pulse of charge 0.5 us after the edges that select or deselect
    them. While EN is low charge is pushed into OUT, then a leak for the drift. The wells'
    controls rise at the slice's last step."""
    on, change, off = generator.QINJ_ON, generator.QINJ_CHANGE, generator.QINJ_OFF
    floating = generator.QINJ_READ_FLOATING
    ports = ports or [f"IN{index}" for index in range(8)] + "OUT GUARD A0 A1 A2 EN VGH VGL IBIAS VDD VSS".split()
    lines = [f".subckt kt_mux8 {' '.join(ports)}", "rbias IBIAS VSS 1meg", "vvgh VGH VSS 1.2",
             "bvgl VGL VSS v = 0.4 * v(IN3)"]
    offsets, charges, old, new = [], [], [], []
    for level, steps in known.items():
        lines.append(f"voffset_{level} offset_{level} 0 "
                     + pwl(0.0, [(on + 1e-6, steps["on_peak"]), (on + 2e-6, 0.0),
                                 (change + 1e-6, steps["change_peak"]), (change + 2e-6, 0.0)], ramp=0.1e-6))
        lines.append(f"vcharge_{level} charge_{level} 0 "
                     + pwl(0.0, pulse(off + 0.1e-6, steps["off"])
                           + [(off + floating, steps["drift"] / (floating / 1e-6)), (off + 2 * floating, 0.0)]))
        # currents drawn from inputs 3 and 4 in nA
        lines.append(f"vold_{level} old_{level} 0 "
                     + pwl(steps["current_old"], [(time, value + steps["current_old"]) for time, value in
                                                  pulse(on + 0.5e-6, steps["on_drawn"])
                                                  + pulse(on + steps["on_last_us"] * 1e-6, steps["on_step"])
                                                  + pulse(change + 0.5e-6, -steps["change_returned"])]))
        lines.append(f"vnew_{level} new_{level} 0 "
                     + pwl(steps["current_new"], [(time, value + steps["current_new"]) for time, value in
                                                  pulse(change + 0.5e-6, steps["change_drawn"])
                                                  + pulse(change + steps["change_last_us"] * 1e-6, steps["change_step"])]))
        for control, edge, time in (("cw3", "on", on), ("cw4", "change", change)):
            if control in wells:
                rise = time + steps[f"{edge}_last_us"] * 1e-6
                lines.append(f"v{control}_{level} {control}_{level} 0 " + pwl(0.0, [(rise, VDD)]))
        offsets.append(f"v(offset_{level}) * {WHICH[level]}")
        charges.append(f"v(charge_{level}) * {WHICH[level]}")
        old.append(f"v(old_{level}) * {WHICH[level]}")
        new.append(f"v(new_{level}) * {WHICH[level]}")
    for control in wells:
        lines.append(f"b{control} {control} VSS v = " + " + ".join(f"v({control}_{level}) * {WHICH[level]}"
                                                                   for level in known))
    lines += ["bheld held 0 v = v(IN3) + 1m * (" + " + ".join(offsets) + ")",
              "bcharge VSS OUT i = 1n * (" + " + ".join(charges) + ")",
              "bold IN3 VSS i = 1n * (" + " + ".join(old) + ")",
              "bnew IN4 VSS i = 1n * (" + " + ".join(new) + ")"]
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
    (tmp_path / "qinj.sp").write_text("\n".join(lines[:1] + [f".param vdd={VDD}", text] + lines[1:]) + "\n")
    result = subprocess.run(["ngspice", "-b", "qinj.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    (tmp_path / "qinj.log").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*(error|warning from checkvalid)", line, re.I)]
    if result.returncode or errors:
        raise BenchFailed(f"exit code {result.returncode}: {errors[:3]}")
    return compare.printed_figures(result.stdout, NAMES + WORSTS + ("vgl_high_v",))


def known(changes=()):
    table = {level: dict(steps) for level, steps in KNOWN.items()}
    for (level, step), value in dict(changes).items():
        table[level][step] = value
    return table


def printing(generator, changes):
    """known() with the pulses set so that each named figure prints the value given, its
    input's DC share included."""
    span = (generator.QINJ_WINDOW + generator.QINJ_LEAD) / 1e-6
    shares = {"on_drawn": ("current_old", 1), "change_drawn": ("current_new", 1), "change_returned": ("current_old", -1)}
    pulses = {}
    for (level, measure), value in dict(changes).items():
        current, sense = shares.get(measure, (None, 0))
        step = KNOWN[level][measure.replace("drawn", "step")] if measure.endswith("drawn") else 0
        pulses[level, measure] = value - sense * KNOWN[level][current] * span - step if current else value
    return known(pulses)


def expected(generator, table):
    """Every figure that the deck should print for the stand-in's values."""
    span = (generator.QINJ_WINDOW + generator.QINJ_LEAD) / 1e-6
    figures = {}
    for level, steps in table.items():
        old, new = steps["current_old"] * span, steps["current_new"] * span
        near = 2 * generator.QINJ_STEP / 1e-6
        figures.update({
            f"on_{level}_step_fc": steps["on_step"] + steps["current_old"] * near,
            f"change_{level}_step_fc": steps["change_step"] + steps["current_new"] * near,
            f"off_{level}_fc": steps["off"], f"drift_{level}_fc": steps["drift"],
            f"on_{level}_last_us": steps["on_last_us"], f"change_{level}_last_us": steps["change_last_us"],
            f"on_{level}_drawn_fc": steps["on_drawn"] + steps["on_step"] + old, f"on_{level}_drawn_dc_fc": old,
            f"change_{level}_drawn_fc": steps["change_drawn"] + steps["change_step"] + new,
            f"change_{level}_drawn_dc_fc": new,
            f"change_{level}_returned_fc": steps["change_returned"] - old,
            f"change_{level}_returned_dc_fc": -old,
            f"on_{level}_peak_fc": steps["on_peak"], f"change_{level}_peak_fc": steps["change_peak"]})
    worst = {measure: max(abs(figures[name(measure, level)]) for level in table) for measure in MEASURES}
    less = {measure: max(abs(table[level][measure] + table[level].get(measure.replace("drawn", "step"), 0)
                             if measure.endswith("drawn") else table[level][measure]) for level in table)
            for measure in MEASURES}
    figures["max_fc"] = max(worst.values())
    figures["max_less_dc_fc"] = max(less.values())
    figures["drawn_max_fc"] = max(worst["on_drawn"], worst["change_drawn"])
    figures["dc_max_fc"] = max(abs(figures[f"{edge}_{level}_drawn_dc_fc"]) for edge in ("on", "change") for level in table)
    figures["peak_max_fc"] = max(worst["on_peak"], worst["change_peak"])
    return figures


def assert_figures(found, figures):
    for name, value in figures.items():
        # the ramps of 1 ns cost 0.2 % of a pulse or a leak
        assert found[name] == pytest.approx(value, rel=3e-3, abs=0.02), name


# structure of the deck

def test_qinj_bench_gives_every_input_of_three_muxes_its_own_source(generator):
    text = DECK.read_text()
    lines = text.splitlines()
    found = instances("qinj.sp")
    assert [words[0] for words in found] == ["x_low", "x_mid", "x_high"]
    for words in found:
        level = words[0][2:]
        own_rails(text, words)
        assert words[1:9] == [f"in_{level}_{channel}" for channel in range(8)]
        assert words[9:15] == [f"out_{level}", f"guard_{level}", "a0", "a1", "a2", "en"]
        for channel in range(8):
            assert f"vin_{level}_{channel} in_{level}_{channel} 0 {VALUES[level]}" in lines
            assert text.split().count(f"in_{level}_{channel}") == 2
        assert f"cout_{level} out_{level} 0 1p" in lines
        assert f".ic v(out_{level})={VALUES[level]}" in lines
        assert f"bguard_{level} 0 guard_{level} i = 1p * 2e+06 * tanh((v(out_{level}) - v(guard_{level})) / 10m)" in lines
    assert_selections("qinj.sp", [(0, 3, 0), (generator.QINJ_ON, 3, 1), (generator.QINJ_CHANGE, 4, 1),
                                  (generator.QINJ_OFF, 4, 0)])


def test_qinj_windows_hold_apart_and_the_run_covers_them(generator):
    on, change, off = generator.QINJ_ON, generator.QINJ_CHANGE, generator.QINJ_OFF
    window, lead = generator.QINJ_WINDOW, generator.QINJ_LEAD
    assert on - lead > 0 and on + window < change - lead and change + window < off - lead
    # the slowest last step, 6.95 us at ss_hot, must leave the settled current its own microsecond
    assert window - generator.QINJ_SETTLED >= 8e-6
    assert generator.QINJ_END > off + 2 * generator.QINJ_READ_FLOATING
    assert f"tran 10n {generator.QINJ_END:g}" in DECK.read_text().splitlines()


def test_qinj_row_is_the_locked_limit_on_max_fc():
    limits = tomllib.loads((ROOT / "signoff" / "obs8.limits.toml").read_text())
    (row,) = [row for row in limits["spec"] if row["name"] == "qinj"]
    assert row["figure"] == "qinj.max_fc" and row["max"] == LIMIT_FC and not row.get("stretch")


# the control script against the stand-in

def test_qinj_bench_reads_known_figures(tmp_path, generator):
    found = run(tmp_path, stand_in(generator, KNOWN))
    assert_figures(found, expected(generator, KNOWN))
    assert found["vgl_high_v"] == pytest.approx(0.4 * VDD, abs=1e-6)


@pytest.mark.parametrize("level", LEVELS)
@pytest.mark.parametrize("measure", MEASURES)
def test_qinj_bench_takes_the_largest_in_any_place(tmp_path, generator, level, measure):
    value = -16.0 if (LEVELS.index(level) + MEASURES.index(measure)) % 2 else 16.0
    table = printing(generator, {(level, measure): value})
    found = run(tmp_path, stand_in(generator, table))
    assert found[name(measure, level)] == pytest.approx(value, abs=0.05)
    assert found["max_fc"] == pytest.approx(16.0, abs=0.05)
    assert_figures(found, expected(generator, table))


@pytest.mark.parametrize("first, second", [(15.0, -16.0), (16.0, -15.0)])
def test_qinj_bench_takes_the_larger_of_two_in_either_order(tmp_path, generator, first, second):
    table = printing(generator, {("low", "on_drawn"): first, ("high", "change_peak"): second})
    found = run(tmp_path, stand_in(generator, table))
    assert found["max_fc"] == pytest.approx(16.0, abs=0.05)
    assert found["peak_max_fc"] == pytest.approx(abs(second), abs=0.05)


@pytest.mark.parametrize("first, second", [(-12.0, 13.0), (13.0, -12.0)])
def test_qinj_bench_takes_the_larger_peak_of_either_sign(tmp_path, generator, first, second):
    table = known({("mid", "on_peak"): first, ("mid", "change_peak"): second})
    found = run(tmp_path, stand_in(generator, table))
    assert found["on_mid_peak_fc"] == pytest.approx(first, abs=0.02)
    assert found["change_mid_peak_fc"] == pytest.approx(second, abs=0.02)
    assert found["peak_max_fc"] == pytest.approx(13.0, abs=0.02)


@pytest.mark.parametrize("value", [LIMIT_FC - 0.2, LIMIT_FC + 0.2])
def test_qinj_bench_reads_either_side_of_the_limit(tmp_path, generator, value):
    found = run(tmp_path, stand_in(generator, printing(generator, {("mid", "change_drawn"): -value})))
    assert found["change_mid_drawn_fc"] == pytest.approx(-value, abs=0.05)
    assert found["max_fc"] == pytest.approx(value, abs=0.05)
    assert (found["max_fc"] > LIMIT_FC) == (value > LIMIT_FC)


def test_qinj_bench_counts_the_dc_share_in_the_row_and_prints_it_apart(tmp_path, generator):
    # 2.5 nA over the 9.01 us window is 22.5 fC on top of a pulse of 3 fC
    table = known({("high", "current_new"): 2.5})
    found = run(tmp_path, stand_in(generator, table))
    assert_figures(found, expected(generator, table))
    assert found["change_high_drawn_dc_fc"] == pytest.approx(22.5, abs=0.05)
    assert found["max_fc"] == pytest.approx(found["change_high_drawn_fc"], abs=1e-6) and found["max_fc"] > LIMIT_FC
    assert found["max_less_dc_fc"] == pytest.approx(10.0, abs=0.05)


def test_qinj_bench_leaves_the_drift_out_of_the_largest(tmp_path, generator):
    found = run(tmp_path, stand_in(generator, known({("high", "drift"): 30.0})))
    assert found["drift_high_fc"] == pytest.approx(30.0, rel=3e-3)
    assert found["max_fc"] == pytest.approx(10.0, abs=0.05)


def test_qinj_bench_fails_a_mux_held_away_from_its_input(tmp_path, generator):
    found = run(tmp_path, stand_in(generator, known({("low", "change_peak"): 600.0})))
    assert found["max_fc"] > 500


@pytest.mark.xfail(strict=True, reason="a mux that never conducts leaves OUT at its input, where the operating "
                                       "point set it, so the bench reads no charge and no gap; the ron and "
                                       "mux benches catch it, this one does not")
def test_qinj_bench_fails_a_mux_that_never_holds_out(tmp_path, generator):
    quiet = {(level, measure): 0.0 for level in LEVELS for measure in MEASURES}
    found = run(tmp_path, stand_in(generator, known(quiet), switch=False))
    assert found["max_fc"] > LIMIT_FC


@pytest.mark.parametrize("edge", ["on", "change"])
def test_qinj_bench_fails_a_slice_that_ends_past_its_window(tmp_path, generator, edge):
    late = (generator.QINJ_WINDOW - generator.QINJ_SETTLED) / 1e-6 + 0.2
    with pytest.raises(BenchFailed, match="exit code|error"):
        run(tmp_path, stand_in(generator, known({("mid", f"{edge}_last_us"): late})))


def test_qinj_bench_reads_a_slice_that_ends_just_inside_its_window(tmp_path, generator):
    early = (generator.QINJ_WINDOW - generator.QINJ_SETTLED) / 1e-6 - 0.2
    found = run(tmp_path, stand_in(generator, known({("mid", "on_last_us"): early})))
    assert found["on_mid_last_us"] == pytest.approx(early, abs=0.01)


def test_qinj_bench_fails_without_a_well_control(tmp_path, generator):
    with pytest.raises(BenchFailed):
        run(tmp_path, stand_in(generator, KNOWN, wells=("cw3",)))


def test_qinj_bench_fails_on_a_missing_port(tmp_path, generator):
    ports = [f"IN{index}" for index in range(8)] + "OUT GUARD A0 A1 A2 EN VGH VGL VDD VSS".split()
    with pytest.raises(BenchFailed, match="exit code [1-9]"):
        run(tmp_path, stand_in(generator, KNOWN, ports=ports))
