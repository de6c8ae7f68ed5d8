import pytest
from test_channel_figures import ROOT, VALUES, kit_ngspice, run_point_deck, tunnelling_per_um

from kirtile import compare
from kirtile.models import guard

NETLIST = ROOT / "build" / "obs8" / "spice" / "kt_guard.spice"
GATE_DECK = ROOT / "tests" / "cases" / "guard_gate_point.sp"
LEVELS = {"low": 0.05, "high": 1.15}
STEP_V = 1e-3

SENSITIVITY_HEAD = """kt_guard by hand, tt, 1.2 V, 27 C: offset against the threshold of one unit of each group of MOS units
* written by tests/after_signoff/test_guard_figures.py, which replaces @models@ and @netlist@
.lib @models@/cornerMOSlv.lib mos_tt
.lib @models@/cornerMOShv.lib mos_tt
.lib @models@/cornerRES.lib res_typ
.lib @models@/cornerCAP.lib cap_typ
.include @netlist@
.temp 27
vdd vdd 0 1.2
vss vss 0 0
vbias bias 0 1.2
"""


def sensitivity_deck(groups):
    """One kt_guard at each level of OUT without load. Each group's first unit in turn takes a
    threshold shift of 1 mV in both, and the change of GUARD - OUT is printed in V per V."""
    lines = [SENSITIVITY_HEAD]
    for level, out in LEVELS.items():
        lines += [f"v{level} {level} 0 {out:g}", f"ibias_{level} bias ibias_{level} 1u",
                  f"x{level} {level} guard_{level} ibias_{level} vdd vss kt_guard"]
    lines += [".control", "set num_threads=1", "op"] + [f"let before_{level} = v(guard_{level}) - v({level})"
                                                         for level in LEVELS]
    for index, (path, model, _, _, _) in enumerate(groups):
        shifts = [f"@n.x{level}.{path}.n{model}[delvto]" for level in LEVELS]
        lines += [f"alter {shift} = {STEP_V:g}" for shift in shifts] + ["op"]
        for level in LEVELS:
            lines += [f"let sensitivity_{index}_{level} = (v(guard_{level}) - v({level}) - op1.before_{level}) / {STEP_V:g}",
                      f'echo "sensitivity_{index}_{level} = $&sensitivity_{index}_{level}"']
        lines += [f"alter {shift} = 0" for shift in shifts]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


@pytest.fixture(scope="module")
def groups():
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; run make")
    return guard.mos_groups(NETLIST.read_text(), "kt_guard")


@pytest.fixture(scope="module")
def sensitivities(tmp_path_factory, groups):
    folder = tmp_path_factory.mktemp("guard_sensitivity")
    deck = folder / "guard_sensitivity.sp"
    deck.write_text(sensitivity_deck(groups))
    names = [f"sensitivity_{index}_{level}" for index in range(len(groups)) for level in LEVELS]
    found = run_point_deck(deck, folder, names, netlist=NETLIST)
    return {level: {path: found[f"sensitivity_{index}_{level}"] for index, (path, *_) in enumerate(groups)}
            for level in LEVELS}


def sample_sigma(row):
    figure = compare.signoff_figure(VALUES, row, "tt, sigma of 10 samples")
    assert figure.unit == "mV" and figure.netlist == "layout", figure
    return figure.value


@pytest.mark.parametrize("level, row", [("low", "guard_offset_low_sigma"), ("high", "guard_offset_high_sigma")])
def test_offset_sigma_against_pelgrom(groups, sensitivities, level, row):
    coefficients = guard.threshold_mismatch(kit_ngspice() / "models")
    terms, estimate = guard.offset_sigma(groups, sensitivities[level], coefficients)
    estimate_mv = 1e3 * estimate

    # the input pair must carry a share of the estimate, or the deck moved the wrong devices
    pair = "xip.xa_1" if level == "low" else "xin.xa_1"
    assert terms[pair] > 0.3 * estimate, (level, terms)

    # ten samples put the sample sigma within 0.55 to 1.45 of the true one at 95 %, and the
    # estimate leaves out the kit's current-factor, width, length and resistor mismatch, a few %
    # at the design sizes. the window still fails a sigma half or twice as large as the run of
    # commit a67265c, where the ratios were 1.06 near VSS and 1.29 near VDD
    sampled = sample_sigma(row)
    assert 0.65 <= sampled / estimate_mv <= 1.9, (row, sampled, estimate_mv, terms)


@pytest.fixture(scope="module")
def gate_point(tmp_path_factory):
    return run_point_deck(GATE_DECK, tmp_path_factory.mktemp("guard_gate"), ("source_v", "drain_v", "gate_pa"),
                          netlist=NETLIST)


def test_input_current_against_the_gate_current_per_area(gate_point):
    figure = compare.signoff_figure(VALUES, "guard_input_zero", "ff_cold temp=27")
    assert figure.unit == "pA" and figure.netlist == "layout", figure

    # the OUT-side PMOS of the input pair draws it all: its gates of A, in units of one pair side
    pairs = guard.mos_groups(NETLIST.read_text(), "kt_guard")
    path, _, width, length, units = next(group for group in pairs if group[0] == "xip.xa_1")
    per_um = {oxide: (tunnelling_per_um("pmos_0.13", oxide), tunnelling_per_um("pmos_0.25", oxide)) for oxide in (0.6, 0.7)}
    channel, edges = guard.gate_current(per_um, (0.13, 0.25), units * width, length, gate_point["source_v"],
                                        gate_point["drain_v"])

    # current leaves the channel into the gate and flows out of OUT through R in
    assert figure.value > 0 and gate_point["gate_pa"] > 0, (figure, gate_point)

    # the extrapolation below 0.6 V treats xipa as strongly inverted and comes out high: 1.53
    # times the schematic in the guard study. a figure half or twice as large fails
    ratio = (channel + edges) / figure.value
    assert 1.1 <= ratio <= 2.5, (channel, edges, figure.value, gate_point)
