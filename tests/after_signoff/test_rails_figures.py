import pytest
import yaml
from test_channel_figures import ROOT, SPEC, run_point_deck, signoff_tt

from kirtile.sizing import decap

DECK = ROOT / "tests" / "cases" / "rails_point.sp"
NAMES = ("diode_vsg_v", "gates_vgh_ff", "gates_vgl_ff")
VDD = 1.2
BRANCH = 100e-9

# kit MIM: 1.5 fF/um2 and 0.04 fF/um of edge at cap_typ
MIM_AREA_FF = 1.5
MIM_EDGE_FF = 0.04


@pytest.fixture(scope="module")
def hand(tmp_path_factory):
    return run_point_deck(DECK, tmp_path_factory.mktemp("rails_point"), NAMES)


def test_vd_is_two_diodes_at_the_branch_current(hand):
    by_hand = 2 * hand["diode_vsg_v"]
    assert 0.6 < by_hand < 1.0, by_hand

    # both rails use the same diodes at the same current; the mirrors' output resistance and
    # the wiring move the bench a few percent over GUARD
    for row in ("rails_vgh_vd_min", "rails_vgh_vd_max", "rails_vgl_vd_min", "rails_vgl_vd_max"):
        extracted = signoff_tt(row, "V")
        assert 0.96 <= extracted / by_hand <= 1.04, (row, extracted, by_hand)


def test_settling_is_the_slew_of_the_branch_current(hand):
    rails = yaml.safe_load(SPEC.read_text())["rails"]
    width, length = decap(rails["decap_pf"])
    mim_ff = MIM_AREA_FF * width * length + MIM_EDGE_FF * 2 * (width + length)

    # the slow edges: VGH rising on its source and VGL falling on its sink, each by VDD - Vd
    swing = VDD - 2 * hand["diode_vsg_v"]
    slew_us = max((mim_ff + hand[f"gates_{rail}_ff"]) * 1e-15 * swing / BRANCH for rail in ("vgh", "vgl")) * 1e6
    assert 5 < slew_us < 20, slew_us

    extracted = signoff_tt("rails_settle", "us")
    assert 0.75 <= extracted / slew_us <= 1.3, (extracted, slew_us)
