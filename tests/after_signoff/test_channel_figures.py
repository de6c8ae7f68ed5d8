import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from kirtile import compare

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "tests" / "cases" / "channel_point.sp"
NETLIST = ROOT / "build" / "obs8" / "spice" / "kt_channel.spice"
VALUES = ROOT / "build" / "signoff" / "obs8" / "spec" / "values.csv"
NAMES = ("channel_ron_ohm", "gate_ron_ohm", "gate_b_ron_ohm", "leakage_high_na", "leakage_low_na")
STUDY = ROOT / "studies" / "switch_drive.txt"
SPEC = ROOT / "specs" / "obs8.yaml"


def kit_ngspice():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def run_point_deck(deck, folder, names, values=None, netlist=NETLIST):
    """Run one of the project's point decks on the kit models and a schematic netlist,
    with @name@ placeholders filled from values."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; run make")
    kit = kit_ngspice()
    spiceinit = kit / ".spiceinit"
    models = kit / "models"
    if not spiceinit.is_file() or not (models / "cornerMOSlv.lib").is_file():
        pytest.fail(f"{kit} holds no .spiceinit or models/cornerMOSlv.lib")

    # deck with the paths written in
    text = deck.read_text()
    if "@models@" not in text:
        pytest.fail(f"{deck.name} has no @models@")
    text = text.replace("@models@", str(models)).replace("@netlist@", str(netlist))
    for name, value in (values or {}).items():
        if f"@{name}@" not in text:
            pytest.fail(f"{deck.name} has no @{name}@")
        text = text.replace(f"@{name}@", f"{value:g}")
    if re.search(r"@\w+@", text):
        pytest.fail(f"{deck.name} keeps a placeholder that no value fills")
    (folder / deck.name).write_text(text)
    shutil.copy(spiceinit, folder / ".spiceinit")

    environment = {**os.environ, "PDK": "ihp-sg13g2"}
    result = subprocess.run([ngspice, "-b", deck.name], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    (folder / (deck.stem + ".log")).write_text(log)
    errors = [line for line in log.splitlines() if line.lower().startswith("error")]
    if result.returncode != 0 or errors:
        pytest.fail(f"ngspice exit {result.returncode}, log in {folder}:\n" + "\n".join(errors or log.splitlines()[-20:]))
    return compare.printed_figures(result.stdout, names)


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    if "@netlist@" not in DECK.read_text():
        pytest.fail(f"{DECK.name} has no @netlist@")
    return run_point_deck(DECK, tmp_path_factory.mktemp("channel_point"), NAMES)


def signoff_tt(row, unit, where="tt"):
    figure = compare.signoff_figure(VALUES, row, where)
    assert figure.unit == unit, f"{row}: unit {figure.unit}, expected {unit}"
    assert figure.netlist == "layout", f"{row}: measured on {figure.netlist}, expected the extracted layout"
    return figure.value


def test_ron_close_to_signoff(schematic):
    extracted = signoff_tt("channel_ron_mid", "ohm")
    drawn = schematic["channel_ron_ohm"]
    assert drawn > 0

    # wiring adds about 3 % at tt
    excess = extracted / drawn - 1
    assert -0.05 <= excess <= 0.15, f"signoff {extracted} ohm against schematic {drawn} ohm"


def test_ron_is_two_gates_in_series(schematic):
    channel = schematic["channel_ron_ohm"]
    gates = (schematic["gate_ron_ohm"], schematic["gate_b_ron_ohm"])
    assert channel > 0 and min(gates) > 0
    assert 0.9 <= channel / sum(gates) <= 1.1, f"channel {channel} ohm, TG a and TG b {gates} ohm"


def test_leakage_close_to_signoff(schematic):
    extracted = signoff_tt("channel_leakage_zero", "nA")
    currents = [schematic["leakage_high_na"], schematic["leakage_low_na"]]

    # at OUT = 0 every leak comes from VDD or from MID, 2 mV above, so current leaves OUT
    assert all(current < 0 for current in currents), f"current into OUT {currents} nA, expected out of OUT"

    drawn = compare.largest_magnitude(currents)
    assert 0 < drawn < 1
    assert 0 < extracted < 1

    # schematic devices take the kit's pre_layout=1, whose longer gate overlap leaks about 1.4 times more
    assert 0.95 <= drawn / extracted <= 1.5, f"signoff {extracted} nA against schematic {drawn} nA"


def test_mux_ron_matches_one_channel():
    mux = signoff_tt("ron_mid", "ohm")
    channel = signoff_tt("channel_ron_mid", "ohm")

    # the stack adds only bus and rail wiring to one channel's path, but it is extracted with
    # capacitance only, while kt_channel keeps the resistance of its own wiring
    assert 0.95 <= mux / channel <= 1.05, (mux, channel)


def study_figures(label, temp=27):
    """One row of the switch study's committed output, by column name."""
    text = STUDY.read_text()
    columns = None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["point"]:
            columns = words
        elif columns and words[:1] == [label] and words[5] == str(temp):
            return {name: compare.number(value, f"{STUDY.name}: {label} {name}")
                    for name, value in zip(("point", "tt", "ss_hot", "ff_cold", "ss_cold"), words[:5]) if name != "point"}
    pytest.fail(f"{STUDY.name} has no row {label} at {temp} C")


def tunnelling_per_um(column, oxide):
    lines = iter(STUDY.read_text().splitlines())
    for line in lines:
        if line.startswith("oxide_v"):
            names = line.split()
            for row in lines:
                words = row.split()
                if not words:
                    break
                if float(words[0]) == oxide:
                    return compare.number(words[names.index(column)], f"{STUDY.name}: {column} at {oxide} V")
    pytest.fail(f"{STUDY.name} has no gate current of {column} at {oxide} V")


@pytest.fixture(scope="module")
def on_path(tmp_path_factory):
    vd = signoff_tt("rails_vgh_window_high", "V", "ff_cold temp=27")
    return run_point_deck(ROOT / "tests" / "cases" / "on_path.sp", tmp_path_factory.mktemp("on_path"),
                          ("on_path_zero_na", "on_path_top_na", "off_seven_zero_na", "on_path_rails_na"), {"vd_rails": vd})


def test_on_path_current_against_the_per_um_figures(on_path):
    spec = SPEC.read_text()
    width = {key: float(re.search(rf"^  {key}: (\S+)$", spec, re.M).group(1)) for key in ("wn_um", "wp_um", "b_wn_um", "b_wp_um")}

    # OUT at 0 V: only the two NMOS are on, each with 0.8 V across its oxide
    by_hand = tunnelling_per_um("nmos_0.13", 0.8) * (width["wn_um"] + width["b_wn_um"]) / 1000
    assert 0.7 <= abs(on_path["on_path_zero_na"]) / by_hand <= 1.4, (on_path, by_hand)

    # OUT at VDD: only the two PMOS are on, TG b's at 0.25 um
    by_hand = (tunnelling_per_um("pmos_0.13", 0.8) * width["wp_um"] + tunnelling_per_um("pmos_0.25", 0.8) * width["b_wp_um"]) / 1000
    assert 0.7 <= abs(on_path["on_path_top_na"]) / by_hand <= 1.4, (on_path, by_hand)


def test_mux_leakage_is_the_on_path_and_seven_off_channels(on_path):
    mux = signoff_tt("mux_leakage_zero", "nA", "ff_cold temp=27")

    # ff at 27 C and OUT = 0 V, VGH from kt_rails; schematic devices leak more than extracted ones (pre_layout=1)
    predicted = abs(on_path["on_path_rails_na"]) + abs(on_path["off_seven_zero_na"])
    assert 0.7 <= mux / predicted <= 1.25, (mux, predicted, on_path)

    # the high end of the window bounds it from above
    bound = abs(on_path["on_path_zero_na"]) + abs(on_path["off_seven_zero_na"])
    assert mux < bound, (mux, bound)


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_ron_with_following_wells_against_the_study(corner):
    extracted = signoff_tt("channel_ron", "ohm", corner)
    study = study_figures("design")[corner]

    # same switch, same window end and error table; the extraction adds the wiring
    assert 0.97 <= extracted / study <= 1.15, (extracted, study)
