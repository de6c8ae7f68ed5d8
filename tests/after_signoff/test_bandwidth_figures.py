import math
from pathlib import Path

import pytest

from kirtile import compare
from kirtile.models import package

ROOT = Path(__file__).resolve().parents[2]
VALUES = ROOT / "build" / "signoff" / "obs8" / "spec" / "values.csv"
CORNERS = ("tt", "ss_hot", "ff_cold")
BONDWIRE_MM = 5.0
BOARD_PF = 2.0
# the budget's allowance for the block's own capacitance at OUT
OWN_PF = 0.5

# rppd at tt: 260 ohm per square over the drawn length and the model's width (w + 6 nm),
# and the model's head resistance of 35 ohm um over w at each end
SHEET_OHM = 260.0
HEAD_OHM_UM = 35.0
R_SEC_W_UM = 2.0
R_SEC_L_UM = 3.6


def figure(row, corner, unit):
    found = compare.signoff_figure(VALUES, row, corner)
    assert found.unit == unit, f"{row}: unit {found.unit}, expected {unit}"
    assert found.netlist == "layout", f"{row}: measured on {found.netlist}, expected the extracted layout"
    return found.value


@pytest.mark.parametrize("corner", CORNERS)
def test_worst_bandwidth_against_one_pole(corner):
    pin = package.largest_shunt(package.read_pins())
    bench = figure("mux_bandwidth", corner, "MHz")
    path = figure("mux_bandwidth_path", corner, "ohm")
    ron = figure("mux_bandwidth_ron", corner, "ohm")
    rsec = figure("mux_bandwidth_rsec", corner, "ohm")
    cap = figure("mux_bandwidth_cap", corner, "pF")
    assert path == pytest.approx(ron + rsec, rel=1e-4)

    # the input charges the pin, the board's 2 pF and a little of the block
    load = pin.c1_pf + pin.c2_pf + BOARD_PF
    assert load < cap < load + OWN_PF

    series = path + package.bondwire_resistance_ohm(BONDWIRE_MM) + pin.r1_ohm + pin.r2_ohm
    estimate = 1e-6 / (2 * math.pi * series * cap * 1e-12)
    # the block's own capacitance lies partly inside Ron, so one pole reads a little low
    assert 0.9 < estimate / bench < 1.1, f"one pole {estimate:.3f} MHz, bench {bench:.3f} MHz"


def test_worst_bandwidth_is_the_least_level():
    for corner in CORNERS:
        levels = [figure(f"mux_bandwidth_{level}", corner, "MHz") for level in ("low", "mid", "high")]
        assert figure("mux_bandwidth", corner, "MHz") == min(levels)


def test_r_sec_at_tt_against_its_sheet_resistance():
    width = R_SEC_W_UM + 0.006
    hand = SHEET_OHM * R_SEC_L_UM / width + 2 * HEAD_OHM_UM / R_SEC_W_UM
    assert figure("mux_bandwidth_rsec", "tt", "ohm") == pytest.approx(hand, rel=0.03)
