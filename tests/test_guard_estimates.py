import math

import pytest

from kirtile.models import guard

NETLIST = """* two levels of subcircuits
.subckt pair DA DB GA GB S B
xd_1 B B B B sg13_lv_pmos w=2u l=20u ng=1
xa_1 DA GA S B sg13_lv_pmos w=2u l=20u ng=1
xb_1 DB GB S B sg13_lv_pmos w=2u l=20u ng=1
xb_2 DB GB S B sg13_lv_pmos w=2u l=20u ng=1
xa_2 DA GA S B sg13_lv_pmos w=2u l=20u ng=1
.ends pair
.subckt cell OUT IN VDD VSS
xrin OUT INP VSS rppd w=0.5u l=43u
xpair A B INP INN TP TP pair
xtail TP BIAS VDD VDD sg13_lv_pmos w=1u l=8u ng=1
xtap INN INN TN VSS sg13_hv_nmos w=33u l=10u ng=1
xcap VSS A VSS VSS sg13_lv_nmos w=5u l=5u ng=1
.ends cell
"""


def test_groups_gather_units_on_the_same_nets():
    groups = guard.mos_groups(NETLIST, "cell")
    assert groups == [("xpair.xa_1", "sg13_lv_pmos", 2.0, 20.0, 2), ("xpair.xb_1", "sg13_lv_pmos", 2.0, 20.0, 2),
                      ("xtail", "sg13_lv_pmos", 1.0, 8.0, 1), ("xtap", "sg13_hv_nmos", 33.0, 10.0, 1)]


@pytest.mark.parametrize("change, message", [
    (("w=33u", "w=3x3u"), "is not a length"),
    (("xpair A B INP INN TP TP pair", "xpair A B INP INN TP pair"), "nets for the 6 ports"),
    (("xtail TP BIAS VDD VDD", "xtail TP BIAS VDD"), "with 3 terminals"),
])
def test_groups_refuse_garbled_netlists(change, message):
    with pytest.raises(guard.EstimateError, match=message):
        guard.mos_groups(NETLIST.replace(*change), "cell")


def test_groups_need_the_cell():
    with pytest.raises(guard.EstimateError, match="no subcircuit"):
        guard.mos_groups(NETLIST, "other")


def test_offset_sigma_adds_units_and_groups_in_squares():
    groups = [("a", "sg13_lv_pmos", 2.0, 20.0, 2), ("b", "sg13_hv_nmos", 30.0, 10.0, 10)]
    coefficients = {"sg13_lv_pmos": 2.2e-3, "sg13_hv_nmos": 7.0e-3}
    terms, total = guard.offset_sigma(groups, {"a": -1.0, "b": 0.5}, coefficients)
    # two units of 40 um2 at full weight, ten of 300 um2 at half weight
    assert terms["a"] == pytest.approx(math.sqrt(2) * 2.2e-3 / math.sqrt(40))
    assert terms["b"] == pytest.approx(math.sqrt(10) * 0.5 * 7.0e-3 / math.sqrt(300))
    assert total == pytest.approx(math.hypot(terms["a"], terms["b"]))


@pytest.mark.parametrize("sensitivities, coefficients, message", [
    ({}, {"sg13_lv_pmos": 2.2e-3}, "no sensitivity"),
    ({"a": 1.0}, {}, "no mismatch coefficient"),
    ({"a": float("nan")}, {"sg13_lv_pmos": 2.2e-3}, "sensitivity of a"),
    ({"a": 1.0}, {"sg13_lv_pmos": -2.2e-3}, "above 0"),
])
def test_offset_sigma_refuses_missing_or_garbled_inputs(sensitivities, coefficients, message):
    with pytest.raises(guard.EstimateError, match=message):
        guard.offset_sigma([("a", "sg13_lv_pmos", 2.0, 20.0, 2)], sensitivities, coefficients)


def kit(tmp_path, lv="0.0039", hv="0.007"):
    (tmp_path / "sg13g2_moslv_mismatch.lib").write_text(
        f".param sg13g2_lv_nmos_delvto_mm  = {lv}\n.param sg13g2_lv_nmos_factuo_mm  = 0.005\n"
        ".param sg13g2_lv_pmos_delvto_mm  = 0.0022\n")
    (tmp_path / "sg13g2_moshv_mismatch.lib").write_text(
        f".param sg13g2_hv_nmos_delvto_mm  = {hv}\n.param sg13g2_hv_pmos_delvto_mm  = 0.0045\n")
    return tmp_path


def test_threshold_mismatch_reads_the_kit(tmp_path):
    assert guard.threshold_mismatch(kit(tmp_path)) == {"sg13_lv_nmos": 0.0039, "sg13_lv_pmos": 0.0022,
                                                      "sg13_hv_nmos": 0.007, "sg13_hv_pmos": 0.0045}


@pytest.mark.parametrize("lv, hv, message", [("0.0039", "7m0", "is not a number"), ("0", "0.007", "above 0")])
def test_threshold_mismatch_refuses_garbled_coefficients(tmp_path, lv, hv, message):
    with pytest.raises(guard.EstimateError, match=message):
        guard.threshold_mismatch(kit(tmp_path, lv, hv))


def test_threshold_mismatch_needs_both_files_and_every_model(tmp_path):
    with pytest.raises(guard.EstimateError, match="no such file"):
        guard.threshold_mismatch(tmp_path)
    kit(tmp_path)
    text = (tmp_path / "sg13g2_moshv_mismatch.lib").read_text()
    (tmp_path / "sg13g2_moshv_mismatch.lib").write_text(text.replace("hv_pmos_delvto", "hv_pmos_factuo"))
    with pytest.raises(guard.EstimateError, match="sg13_hv_pmos"):
        guard.threshold_mismatch(tmp_path)


# the switch study's sg13_lv_pmos at ff, 1.32 V, 27 C (pA/um at L = 0.13 and 0.25 um)
PER_UM = {0.6: (5.39, 6.67), 0.7: (8.58, 11.08)}


def test_gate_current_of_the_guard_study():
    # xipa at OUT = 0 in the guard study: 113 pA in the channel and 5 pA at the edges
    channel, edges = guard.gate_current(PER_UM, (0.13, 0.25), 4.0, 20.0, 0.392, 0.180)
    assert channel == pytest.approx(113.3, abs=0.1)
    assert edges == pytest.approx(5.2, abs=0.1)


def test_gate_current_with_even_oxide_voltage_is_the_density_times_area():
    channel, edges = guard.gate_current(PER_UM, (0.13, 0.25), 4.0, 20.0, 0.6, 0.6)
    area = (6.67 - 5.39) / 0.12
    assert channel == pytest.approx(area * 80)
    assert edges == pytest.approx((5.39 - 0.13 * area) * 4)
    # the swapped ends give the same current, since the potential runs linearly between them
    assert guard.gate_current(PER_UM, (0.13, 0.25), 4.0, 20.0, 0.18, 0.39) == pytest.approx(
        guard.gate_current(PER_UM, (0.13, 0.25), 4.0, 20.0, 0.39, 0.18))


@pytest.mark.parametrize("per_um, source, message", [
    ({0.6: (5.39, 6.67)}, 0.39, "two oxide voltages"),
    ({0.6: (6.67, 5.39), 0.7: (8.58, 11.08)}, 0.39, "channel part"),
    ({0.6: (5.39, 6.67), 0.7: (8.58, float("nan"))}, 0.39, "gate current at 0.7"),
    (PER_UM, -0.01, "not in inversion"),
])
def test_gate_current_refuses_what_it_cannot_split(per_um, source, message):
    with pytest.raises(guard.EstimateError, match=message):
        guard.gate_current(per_um, (0.13, 0.25), 4.0, 20.0, source, 0.18)
