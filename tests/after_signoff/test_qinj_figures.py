import pytest
from test_channel_figures import ROOT, run_point_deck, signoff_tt

from kirtile import spec as specification
from kirtile.sizing import fingers, gates

DECK = ROOT / "tests" / "cases" / "qinj_point.sp"
VDD = 1.2
INPUT = 0.6

# kit model constants of sg13_lv: oxide thickness, and the overlap length of an extracted device
# (pre_layout=0 takes 9 and 8.85 nm off the schematic's), and the thresholds at this bias
# (source at 0.6 V, NMOS body on VSS, PMOS well on GUARD) from the kit's model at tt
EPSILON_OX = 3.9 * 8.854e-12
NMOS = {"tox": 2.2404e-9, "lov": 2.9423e-8 - 9e-9, "vth": 0.503}
PMOS = {"tox": 1.9704e-9, "lov": 2.5254e-8 - 8.85e-9, "vth": 0.386}

# outer fringe of the kit's NMOS model, 2e-16 F per um of width divided by ng. the extraction
# writes every finger as a device of its own with ng=1, so each finger carries it in full
FRINGE_N = 2e-16 / 1e-6


def tgate(cell="kt_tgate_b"):
    return gates(specification.load(ROOT / "specs" / "obs8.yaml"))[cell]


def tgate_b():
    return tgate()


@pytest.fixture(scope="module")
def second(tmp_path_factory):
    wn, wp, ln, lp = tgate_b()
    values = {"wn": wn, "wp": wp, "ln": ln, "lp": lp, "fingers_n": fingers(wn), "fingers_p": fingers(wp)}
    return run_point_deck(DECK, tmp_path_factory.mktemp("qinj_point"), ("step_fc",), values)


def by_hand():
    """Charge into OUT when TG b opens at VDD/2 with both rails clipped: the overlap charge
    of its OUT side alone when the channel charge leaves through the input, and with half the
    channel charge added when the edge is fast. Returns the two bounds in fC."""
    wn, wp, ln, lp = tgate_b()
    swing = VDD
    overlap = {kind: EPSILON_OX * device["lov"] / device["tox"] for kind, device in (("n", NMOS), ("p", PMOS))}
    oxide = {kind: EPSILON_OX / device["tox"] for kind, device in (("n", NMOS), ("p", PMOS))}
    slow = swing * (overlap["p"] * wp - overlap["n"] * wn) * 1e-6
    channel_n = wn * ln * 1e-12 * oxide["n"] * (VDD - INPUT - NMOS["vth"])
    channel_p = wp * lp * 1e-12 * oxide["p"] * (INPUT - 0 - PMOS["vth"])
    fast = slow + (channel_p - channel_n) / 2
    return slow * 1e15, fast * 1e15


def test_hand_bounds_hold_the_bench():
    slow, fast = by_hand()
    assert 0.5 < slow < fast < 8.0, (slow, fast)

    # the PMOS closes on a rising gate, so the step is positive
    extracted = signoff_tt("qinj_off_mid", "fC")
    assert slow * 0.8 <= extracted <= fast, (extracted, slow, fast)


def test_second_simulation_matches_the_bench(second):
    # the bench reads the step on 1 pF and OUT's own wiring, so it lies a little below
    extracted = signoff_tt("qinj_off_mid", "fC")
    assert second["step_fc"] > 0
    assert 0.65 <= extracted / second["step_fc"] <= 1.3, (extracted, second["step_fc"])


def timer_step_by_hand():
    """Charge drawn from the selected input at VDD when the slice's timer ends: TG a's NMOS
    gate rises from VSS to VGH, which is VDD at this level, across its overlap and outer
    fringe on both sides. Returns fC."""
    wn = tgate("kt_tgate")[0]
    per_metre = EPSILON_OX * NMOS["lov"] / NMOS["tox"] + FRINGE_N
    return -2 * wn * 1e-6 * per_metre * VDD * 1e15


def test_hand_calculation_holds_the_timer_step_at_turn_on():
    by_hand = timer_step_by_hand()
    assert -35 < by_hand < -25, by_hand

    # the bench lies a little nearer zero, since TG a's PMOS finishes its ramp across the same
    # step and the NMOS overlap is depleted while its gate sits below its diffusions
    extracted = signoff_tt("qinj_on_step_high", "fC")
    assert 0.6 <= extracted / by_hand <= 1.05, (extracted, by_hand)
