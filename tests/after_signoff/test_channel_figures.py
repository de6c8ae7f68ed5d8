import os
import shutil
import subprocess
from pathlib import Path

import pytest

from kirtile import compare

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "tests" / "cases" / "channel_point.sp"
NETLIST = ROOT / "build" / "obs8" / "spice" / "kt_channel.spice"
VALUES = ROOT / "build" / "signoff" / "obs8" / "spec" / "values.csv"
NAMES = ("channel_ron_ohm", "gate_ron_ohm", "leakage_high_na", "leakage_low_na")


def kit_ngspice():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def run_point_deck(deck, folder, names):
    """Run one of the project's point decks on the kit models and the schematic netlist."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; run make")
    kit = kit_ngspice()
    spiceinit = kit / ".spiceinit"
    models = kit / "models"
    if not spiceinit.is_file() or not (models / "cornerMOSlv.lib").is_file():
        pytest.fail(f"{kit} holds no .spiceinit or models/cornerMOSlv.lib")

    # deck with the paths written in
    text = deck.read_text()
    if "@models@" not in text:
        pytest.fail(f"{deck.name} has no @models@")
    text = text.replace("@models@", str(models)).replace("@netlist@", str(NETLIST))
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


def test_ron_is_two_gates(schematic):
    channel = schematic["channel_ron_ohm"]
    gate = schematic["gate_ron_ohm"]
    assert channel > 0 and gate > 0
    assert 1.8 <= channel / gate <= 2.2, f"channel {channel} ohm, one gate {gate} ohm"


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

    # the stack adds only bus and rail wiring to one channel's path
    assert 1.0 <= mux / channel <= 1.05, (mux, channel)


def test_mux_leakage_is_the_on_gates_and_seven_off_channels(tmp_path):
    gate = run_point_deck(ROOT / "tests" / "cases" / "gate_current.sp", tmp_path, ("gate_na",))["gate_na"]
    mux = signoff_tt("mux_leakage_zero", "nA", "tt temp=27")
    channel = signoff_tt("channel_leakage_zero", "nA")

    # with OUT at 0 V and the selected input open, the gate current of the two on NMOS
    # (TG a and TG b) leaves through OUT, beside the guarded leakage of seven off channels
    predicted = 2 * abs(gate) + 7 * channel
    assert 0.8 <= mux / predicted <= 1.25, (mux, predicted, gate, channel)
