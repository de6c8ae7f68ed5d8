# Tests of the judgement and the mismatch spread of studies/guard_attempts.py on made-up figures: each
# requirement just inside and just past its limit, the worst picked in either order, and missing figures failing
import copy
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "studies"))

import guard_attempts as attempts  # noqa: E402

NEAR_VDD = "near VDD, 3 sigma in 0 to +2 mV"
NOMINAL = "near VDD, nominal in 0 to +2 mV"
NEAR_VSS = "near VSS, 3 sigma within +-2 mV"
MID = "mid-range within +-50 mV"
MARGIN = f"phase margin >= {attempts.MARGIN_DEG} deg, bus {attempts.BUS_PF} pF"
GATE = f"input current at ff, 27 C <= {attempts.GATE_PA} pA"
SLEW = f"rising slew >= {attempts.OUT_SLEW} V/us"
START = f"starts from either rail, within {attempts.START_MV} mV at 60 us"


def passing():
    """Figures that meet every requirement, at two corners and one IBIAS."""
    keys = [("tt", 1e-6), ("ff_27", 1e-6)]
    return {
        "mc": {key: {"high": (0.1, 1.9, {}), "low": (-1.9, 1.9, {})} for key in keys},
        "error": {key: {"high": (0.2, 1.8), "low": (-1.0, 1.0), "mid": (-40.0, 40.0), "vdd": (0.0, 0.0)}
                  for key in keys},
        "loop": {key: (50.0, "mid_sink", 2e5) for key in keys},
        "gate": {key: 90.0 for key in keys},
        "step": {"tt": (1.5, 1.5, 2.0, 2.0, 0.0), "ff_27": (1.2, 1.5, 2.0, 2.0, 0.0)},
        "start": {"tt": [(30.0, 1.0)] * 6, "ff_27": [(30.0, -2.0)] * 6},
    }


def test_passing_figures_meet_every_requirement():
    verdict = attempts.judge(passing())
    assert all(met for met, _ in verdict.values()), verdict
    assert verdict[MARGIN][1] == "50.0 deg"
    assert verdict[SLEW][1] == "1.200 V/us"


@pytest.mark.parametrize("row, path, value", [
    (NEAR_VDD, ("mc", ("tt", 1e-6), "high"), (-0.001, 1.9, {})),
    (NEAR_VDD, ("mc", ("tt", 1e-6), "high"), (0.1, 2.001, {})),
    (NOMINAL, ("error", ("ff_27", 1e-6), "high"), (-0.001, 1.8)),
    (NOMINAL, ("error", ("ff_27", 1e-6), "high"), (0.2, 2.001)),
    (NEAR_VSS, ("mc", ("ff_27", 1e-6), "low"), (-2.001, 1.9, {})),
    (NEAR_VSS, ("mc", ("ff_27", 1e-6), "low"), (-1.9, 2.001, {})),
    (MID, ("error", ("tt", 1e-6), "mid"), (-50.001, 40.0)),
    (MID, ("error", ("tt", 1e-6), "mid"), (-40.0, 50.001)),
    (MARGIN, ("loop", ("tt", 1e-6)), (44.99, "low_sink", 1e5)),
    (GATE, ("gate", ("ff_27", 1e-6)), 100.01),
    (SLEW, ("step", "tt"), (0.999, 1.5, 2.0, 2.0, 0.0)),
    (START, ("start", "tt"), [(30.0, 1.0)] * 5 + [(59.0, 10.001)]),
    (START, ("start", "ff_27"), [(59.0, -10.001)] + [(30.0, 1.0)] * 5),
])
def test_just_past_each_limit_fails_only_its_row(row, path, value):
    found = passing()
    place = found
    for key in path[:-1]:
        place = place[key]
    place[path[-1]] = value
    verdict = attempts.judge(found)
    assert not verdict[row][0], verdict[row]
    assert all(met for name, (met, _) in verdict.items() if name != row)


def test_input_current_judged_at_ff_27_only():
    found = passing()
    found["gate"][("tt", 1e-6)] = 500.0
    assert attempts.judge(found)[GATE][0]


@pytest.mark.parametrize("order", [0, 1])
def test_worst_taken_in_either_order(order):
    found = passing()
    values = [(30.0, "mid_source", 1e5), (60.0, "low_sink", 1e5)]
    found["loop"] = dict(zip([("tt", 1e-6), ("ff_27", 1e-6)], values[::-1] if order else values))
    steps = [(0.4, 1.5, 2.0, 2.0, 0.0), (1.6, 1.5, 2.0, 2.0, 0.0)]
    found["step"] = dict(zip(["tt", "ff_27"], steps[::-1] if order else steps))
    highs = [(-0.3, 1.0, {}), (0.5, 2.5, {})]
    found["mc"][("tt", 1e-6)]["high"], found["mc"][("ff_27", 1e-6)]["high"] = highs[::-1] if order else highs
    verdict = attempts.judge(found)
    assert verdict[MARGIN] == (False, "30.0 deg")
    assert verdict[SLEW] == (False, "0.400 V/us")
    assert verdict[NEAR_VDD] == (False, "-0.300 to 2.500 mV")
    starts = [[(30.0, -50.0)] * 6, [(30.0, 9.0)] * 6]
    found["start"] = dict(zip(["tt", "ff_27"], starts[::-1] if order else starts))
    assert attempts.judge(found)[START] == (False, "50.000 mV at tt" if not order else "50.000 mV at ff_27")


@pytest.mark.parametrize("order", [0, 1])
def test_unreached_step_fails_in_either_order(order):
    found = passing()
    steps = [(math.nan, 1.5, 2.0, 2.0, 0.0), (5.0, 1.5, 2.0, 2.0, 0.0)]
    found["step"] = dict(zip(["tt", "ff_27"], steps[::-1] if order else steps))
    met, figure = attempts.judge(found)[SLEW]
    assert not met
    assert figure == f"90 % not reached at {'ff_27' if order else 'tt'}"


@pytest.mark.parametrize("part", ["mc", "error", "loop", "gate", "step", "start"])
def test_missing_figures_fail(part):
    found = passing()
    del found[part]
    with pytest.raises(KeyError):
        attempts.judge(found)


def test_spread_against_hand_figures():
    # two OUT points; samples 1, 2, 3 mV and 0, 0, 3 mV: means 2 and 1 mV, sample sigmas 1 and sqrt(3) mV
    samples = {0: (1e-3, 0.0), 1: (2e-3, 0.0), 2: (3e-3, 3e-3)}
    data = {"v-sweep": [0.05, 0.06]}
    old = attempts.SAMPLES
    attempts.SAMPLES = 3
    try:
        data.update({f"e_s{k}": list(v) for k, v in samples.items()})
        points = attempts.spread(data)
        assert points[0] == pytest.approx((0.05, 2.0, 1.0))
        assert points[1] == pytest.approx((0.06, 1.0, math.sqrt(3)))
        broken = copy.deepcopy(data)
        del broken["e_s2"]
        with pytest.raises(KeyError):
            attempts.spread(broken)
    finally:
        attempts.SAMPLES = old


GMIN = "Warning: True gmin stepping failed\n"
SOURCE = "Note: Source stepping completed\n"


@pytest.mark.parametrize("log, failing", [
    ("Doing analysis at TEMP = 27.000000\n", False),
    (GMIN + SOURCE, False),
    (GMIN + SOURCE + GMIN + SOURCE, False),
    (GMIN, True),
    (GMIN + GMIN + SOURCE, True),
    ("Error: unknown subckt kt_guard\n", True),
    (GMIN + SOURCE + "Error: no such vector e_s3\n", True),
])
def test_study_log_errors(log, failing):
    assert bool(attempts.study.log_errors(log)) is failing


def test_startup_figures_against_hand_values():
    # GUARD leaves 0.6 V and sits within SETTLE_MV of its last value 0.503 V from 3 us on; OUT ends at 0.5 V
    step = attempts.study.SETTLE_MV * 1e-3
    data = {"time": [0.0, 1e-6, 2e-6, 3e-6, 4e-6], "v(g_a)": [0.6, 0.55, 0.503 + 2 * step, 0.503, 0.503],
            "v(out_a)": [0.5] * 5}
    (after, error), = attempts.study.startup(data, ["a"])
    assert after == pytest.approx(2.0)
    assert error == pytest.approx(3.0)
    with pytest.raises(KeyError):
        attempts.study.startup(data, ["b"])


def test_fourth_attempt_changes_its_cells_and_restores_them():
    from kirtile import netlist, sizing

    pairs, mirrors = dict(sizing.GUARD_PAIRS), dict(sizing.GUARD_MIRRORS)
    sizes = attempts.sizes_of("fourth")
    with attempts.cells_of("fourth"):
        text = netlist.guard(sizes=sizes)
    block = text[text.index(".subckt kt_guard_pair_ip"):]
    block = block[:block.index(".ends")]
    assert "sg13_hv_pmos" in block and "sg13_lv_pmos" not in block
    reference = text[text.index(".subckt kt_guard_mirror_n"):]
    reference = reference[:reference.index(".ends")]
    # ratio 3: three reference units to one unit of each output in each of the two rows
    assert sum(line.startswith("xr_") for line in reference.splitlines()) == 6
    assert sizing.GUARD_PAIRS == pairs and sizing.GUARD_MIRRORS == mirrors


def test_an_attempt_without_cell_changes_keeps_the_cells():
    sizes = attempts.sizes_of("third")
    with attempts.cells_of("third"):
        from kirtile import netlist
        text = netlist.guard(sizes=sizes)
    block = text[text.index(".subckt kt_guard_pair_ip"):]
    assert "sg13_lv_pmos" in block[:block.index(".ends")]


def test_cells_are_restored_after_a_failure():
    from kirtile import sizing

    pairs = dict(sizing.GUARD_PAIRS)
    with pytest.raises(RuntimeError):
        with attempts.cells_of("fourth"):
            raise RuntimeError("a failing build")
    assert sizing.GUARD_PAIRS == pairs
