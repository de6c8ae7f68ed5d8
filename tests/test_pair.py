import json
import os
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest
import yaml

from kirtile import netlist
from kirtile.checks import rules
from kirtile.layout.primitives import LATCHUP_REACH
from kirtile import spec as specification
from kirtile.sizing import PairError, pair_device, pair_finger, pair_ports, pair_row, pairs

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "pair.yaml"
DEFAULT = ROOT / "specs" / "obs8.yaml"
CELLS = ("kt_pair_n", "kt_pair_p", "kt_pair_n_hv", "kt_pair_p_hv")
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
}
TEXTS = {"Metal2": (10, 25), "Metal3": (30, 25)}
LABELS = {"GA": "A", "GB": "B"}


@pytest.mark.parametrize("fingers", range(2, 17, 2))
def test_row_is_abba_between_dummies(fingers):
    row = pair_row(fingers)
    assert row[0] == row[-1] == "D"
    assert "".join(row[1:-1]) == "ABBA" * (fingers // 2)

    # both devices centred on the row
    middle = (len(row) - 1) / 2
    for label in "AB":
        places = [index for index, each in enumerate(row) if each == label]
        assert len(places) == fingers
        assert sum(places) / fingers == pytest.approx(middle), label


@pytest.mark.parametrize("fingers, expected", [
    (3, "fingers: 3 is odd"),
    (0, "fingers: 0 is outside 2 to 16"),
    (18, "fingers: 18 is outside 2 to 16"),
    (4.0, "fingers: 4.0 is not an int"),
    (True, "fingers: True is not an int"),
])
def test_row_refused(fingers, expected):
    with pytest.raises(PairError) as error:
        pair_row(fingers)
    assert str(error.value).startswith(expected)


@pytest.mark.parametrize("width, length, fingers, unit", [
    (2, 0.13, 4, 0.5),
    (12, 1, 6, 2.0),
    (0.6, 0.13, 2, 0.3),
    (100, 10, 10, 10.0),
    (3.3, 0.455, 6, 0.55),
    (300, 10, 10, 30.0),
    (12, 100, 4, 3.0),
])
def test_unit_width(width, length, fingers, unit):
    assert pair_finger(width, length, fingers) == pytest.approx(unit)


# a unit under 0.3 um, a unit over 30 um, a length off the 5 nm grid, units more than 0.5 % short
@pytest.mark.parametrize("width, length, fingers, expected", [
    (1.0, 0.13, 4, "w_um: 1 in 4 fingers gives units of 0.250 um"),
    (61, 0.13, 2, "w_um: 61 in 2 fingers gives units of 30.500 um"),
    (2, 0.1333, 4, "l_um: 0.1333 is off the 5 nm grid"),
    (0.999, 0.13, 2, "w_um: 0.999 in 2 units of 0.495 um"),
    (0.5, 0.13, 2, "w_um: 0.5 is outside 0.6 to 400"),
    (401, 100, 16, "w_um: 401 is outside 0.6 to 400"),
    (2, 100.5, 2, "l_um: 100.5 is outside 0.13 to 100"),
])
def test_unit_width_refused(width, length, fingers, expected):
    with pytest.raises(PairError) as error:
        pair_finger(width, length, fingers)
    assert str(error.value).startswith(expected)


# thick-oxide gates just under and at the kit's shortest, thin oxide at the thick minimum
@pytest.mark.parametrize("kind, length, expected", [
    ("n_hv", 0.445, "l_um: 0.445 is shorter than the 0.45 um of a thick-oxide gate"),
    ("p_hv", 0.395, "l_um: 0.395 is shorter than the 0.4 um of a thick-oxide gate"),
    ("n_hv", 0.45, None),
    ("p_hv", 0.4, None),
    ("n", 0.395, None),
])
def test_thick_oxide_length(kind, length, expected):
    if expected is None:
        assert pair_finger(2, length, 2, kind) == pytest.approx(1.0)
        return
    with pytest.raises(PairError) as error:
        pair_finger(2, length, 2, kind)
    assert str(error.value).startswith(expected)


@pytest.mark.parametrize("kind, model", [
    ("n", "sg13_lv_nmos"), ("p", "sg13_lv_pmos"), ("n_hv", "sg13_hv_nmos"), ("p_hv", "sg13_hv_pmos")])
def test_device_model(kind, model):
    assert pair_device(kind) == model


def test_obs8_has_no_pair():
    loaded = specification.load(DEFAULT)
    assert "pair" not in loaded
    assert pairs(loaded) == {}
    assert not any(name.startswith("kt_pair") for name in netlist.cells(loaded))


def test_case_loads_every_type():
    loaded = specification.load(CASE)
    assert loaded["pair"] == {"n": {"w_um": 2, "l_um": 0.13, "fingers": 4},
                              "p": {"w_um": 12, "l_um": 1, "fingers": 6},
                              "n_hv": {"w_um": 60, "l_um": 2, "fingers": 4},
                              "p_hv": {"w_um": 48, "l_um": 0.4, "fingers": 2}}
    assert pairs(loaded) == {"kt_pair_n": ("n", 2, 0.13, 4), "kt_pair_p": ("p", 12, 1, 6),
                             "kt_pair_n_hv": ("n_hv", 60, 2, 4), "kt_pair_p_hv": ("p_hv", 48, 0.4, 2)}


def devices(text):
    """Device lines of a subcircuit as (drain, gate, source, body, model, w, l)."""
    found = []
    for words in map(str.split, text.splitlines()):
        if words and words[0].startswith("x"):
            sizes = dict(word.split("=") for word in words[6:])
            found.append((*words[1:6], sizes["w"], sizes["l"]))
    return found


def test_netlist_devices_and_sizes():
    loaded = specification.load(CASE)
    library = netlist.cells(loaded)
    for name, (kind, width, length, fingers) in pairs(loaded).items():
        text = library[name]
        assert text.splitlines()[0].split()[2:] == pair_ports(kind, "both")
        model = pair_device(kind)
        body = "VSS" if kind.startswith("n") else "B"
        unit = f"{pair_finger(width, length, fingers, kind):g}u"
        expected = [(body, body, body, body) if label == "D" else (f"D{label}", f"G{label}", "S", body)
                    for label in pair_row(fingers)]
        lines = devices(text)
        assert len(lines) == 2 * fingers + 2
        assert [line[:4] for line in lines] == expected
        assert {line[4:] for line in lines} == {(model, unit, f"{length:g}u")}


@pytest.mark.parametrize("style, n_ports, p_ports", [
    ("ptap", ["DA", "DB", "GA", "GB", "S", "VSS"], ["DA", "DB", "GA", "GB", "S", "B", "VSS"]),
    ("nwell", ["DA", "DB", "GA", "GB", "S", "VDD", "VSS"], ["DA", "DB", "GA", "GB", "S", "B", "VDD"]),
    ("both", ["DA", "DB", "GA", "GB", "S", "VDD", "VSS"], ["DA", "DB", "GA", "GB", "S", "B", "VDD", "VSS"]),
])
def test_ports_follow_the_ring(style, n_ports, p_ports):
    assert pair_ports("n", style) == pair_ports("n_hv", style) == n_ports
    assert pair_ports("p", style) == pair_ports("p_hv", style) == p_ports


def variant(tmp_path, kind, key, value):
    data = yaml.safe_load(CASE.read_text())
    data["pair"][kind][key] = value
    path = tmp_path / "input" / "pair.yaml"
    path.parent.mkdir()
    path.write_text(yaml.safe_dump(data))
    return path


def make_cells(case, build):
    """The Makefile's spec and cells steps, into a build folder of the test's own."""
    command = ["make", "--no-print-directory", "-o", ".venv/ready", f"PYTHON={sys.executable}", f"SPEC={case}",
               f"BUILD={build}", f"{build}/cells/.done"]

    # under make test the outer make's flags and variables would reach this one
    environment = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)


@pytest.mark.parametrize("kind, key, value, expected", [
    ("n", "fingers", 5, "pair.n.fingers: 5 is odd"),
    ("p", "fingers", 18, "pair.p.fingers: 18 is outside 2 to 16"),
    ("n", "w_um", 1.0, "pair.n.w_um: 1 in 4 fingers gives units of 0.250 um, outside 0.3 to 30"),
    ("p", "l_um", 1.0025, "pair.p.l_um: 1.0025 is off the 5 nm grid"),
    ("p", "l_um", 0.1, "pair.p.l_um: 0.1 is outside 0.13 to 100"),
    ("p_hv", "l_um", 0.35, "pair.p_hv.l_um: 0.35 is shorter than the 0.4 um of a thick-oxide gate"),
    ("n", "size", 2, "pair.n.size: unknown key"),
])
def test_out_of_range_stops_the_build(tmp_path, kind, key, value, expected):
    case = variant(tmp_path, kind, key, value)
    with pytest.raises(specification.SpecError) as error:
        specification.load(case)
    assert str(error.value).startswith(expected)

    build = tmp_path / "build" / "pair"
    result = make_cells(case, build)
    assert result.returncode != 0
    assert f"spec: {expected}" in result.stderr
    assert not (tmp_path / "build").exists()


def test_layout_refuses_odd_fingers(tmp_path):
    loaded = specification.load(CASE)
    loaded["pair"]["p"]["fingers"] = 5
    result = draw(tmp_path, loaded, "kt_pair_p", check=False)
    assert result.returncode != 0
    assert "fingers: 5 is odd" in result.stdout + result.stderr
    assert not list(tmp_path.glob("kt_pair_p.*"))


def draw(folder, loaded, only, check=True):
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH")
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"
    spec_path = folder / "spec.json"
    spec_path.write_text(json.dumps(loaded))
    scratch = folder / "scratch"
    scratch.mkdir()
    environment = dict(os.environ, KLAYOUT_PATH=f"{pdk}/ihp-sg13g2/libs.tech/klayout", TMPDIR=str(scratch))
    command = ["klayout", "-zz", "-rd", f"spec_path={spec_path}", "-rd", f"out={folder}", "-rd", f"only={only}",
               "-r", str(ROOT / "kirtile" / "layout" / "cells.py")]
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)
    if check:
        assert result.returncode == 0, result.stdout + result.stderr
    return result


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pair")
    loaded = specification.load(CASE)
    draw(folder, loaded, ",".join(CELLS))
    return loaded, folder


def extracted(gds, name):
    """Devices of the layout from west to east as (terminal nets, W, L), the two diffusion nets as a set."""
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(name)
    l2n = db.LayoutToNetlist(name, layout.dbu)
    regions = {key: db.Region(cell.begin_shapes_rec(layout.find_layer(*numbers))) for key, numbers in LAYERS.items()}
    regions["gate"] = regions["Activ"] & regions["GatPoly"]
    regions["diffusion"] = regions["Activ"] - regions["GatPoly"]
    for key, region in regions.items():
        l2n.register(region, key)
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("MOS"),
                        {"SD": regions["diffusion"], "G": regions["gate"], "P": regions["GatPoly"]})
    stack = ["diffusion", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3"]
    for key in stack + ["GatPoly"]:
        l2n.connect(regions[key])
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(regions[lower], regions[upper])
    l2n.connect(regions["GatPoly"], regions["Cont"])
    for metal, numbers in TEXTS.items():
        texts = db.Texts(cell.begin_shapes_rec(layout.find_layer(*numbers)))
        l2n.register(texts, metal + ".text")
        l2n.connect(regions[metal], texts)
    l2n.extract_netlist()

    found = []
    for device in l2n.netlist().circuit_by_name(name).each_device():
        source, gate, drain = (device.net_for_terminal(terminal).name for terminal in (0, 1, 2))
        found.append((device.trans.disp.x, gate, frozenset((source, drain)), device.parameter("W"),
                      device.parameter("L")))
    return [each[1:] for each in sorted(found)]


@pytest.mark.parametrize("name", CELLS)
def test_built_row_matches_netlist(built, name):
    loaded, folder = built
    kind, width, length, fingers = pairs(loaded)[name]
    body = "VSS" if kind.startswith("n") else "B"
    found = extracted(folder / f"{name}.gds", name)

    row = [LABELS.get(gate, "D" if gate == body else gate) for gate, *_ in found]
    assert row == pair_row(fingers)
    for (gate, diffusion, _, _), label in zip(found, row):
        assert diffusion == ({body} if label == "D" else {"S", f"D{label}"}), label

    # sizes as the netlist gives them
    text = netlist.pair(netlist.environment(), name, loaded["ring"]["style"], *pairs(loaded)[name])
    lines = devices(text)
    assert len(found) == len(lines) == 2 * fingers + 2
    unit = pair_finger(width, length, fingers, kind)
    for _, _, w, l in found:
        assert (w, l) == (pytest.approx(unit), pytest.approx(length))
    assert Counter(line[1] for line in lines) == Counter(gate for gate, *_ in found)


@pytest.mark.parametrize("name", CELLS)
def test_built_abstract(built, name):
    loaded, folder = built
    kind = pairs(loaded)[name][0]
    abstract = json.loads((folder / f"{name}.json").read_text())
    assert abstract["cell"] == name
    left, bottom, right, top = abstract["bbox"]
    assert (left, bottom) == (0.0, 0.0)

    pins = {pin["name"]: pin for pin in abstract["pins"]}
    assert sorted(pins) == sorted(pair_ports(kind, loaded["ring"]["style"]))
    for net, pin in pins.items():
        x0, y0, x1, y1 = pin["box"]
        assert pin["layer"] == ("Metal2" if net in ("B", "VDD", "VSS") else "Metal3"), net
        assert x0 == pytest.approx(0.0), net
        assert bottom < y0 < y1 < top, net

    # pins on one layer stand apart
    for layer in ("Metal2", "Metal3"):
        spans = sorted(pin["box"][1::2] for pin in pins.values() if pin["layer"] == layer)
        assert all(low[1] < high[0] for low, high in zip(spans, spans[1:])), layer


@pytest.mark.parametrize("name", CELLS)
def test_thick_oxide_over_every_gate(built, name):
    loaded, folder = built
    layout = db.Layout()
    layout.read(str(folder / f"{name}.gds"))
    cell = layout.cell(name)
    region = {}
    for key, numbers in {"Activ": (1, 0), "GatPoly": (5, 0), "ThickGateOx": (44, 0)}.items():
        index = layout.find_layer(*numbers)
        region[key] = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    gates = region["Activ"] & region["GatPoly"]
    assert not gates.is_empty()
    if pairs(loaded)[name][0].endswith("_hv"):
        assert (gates - region["ThickGateOx"]).is_empty()
    else:
        assert region["ThickGateOx"].is_empty()


def own_ties(gds, name, kind):
    """Unit diffusion and the row's body taps, leaving out the guard ring, in um of the layout."""
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(name)
    assert cell is not None, f"{gds} has no cell {name}"
    region = {}
    for key, numbers in {"Activ": (1, 0), "GatPoly": (5, 0), "pSD": (14, 0), "NWell": (31, 0)}.items():
        region[key] = db.Region(cell.begin_shapes_rec(layout.find_layer(*numbers))).merged()
    units = region["Activ"].interacting(region["GatPoly"])
    taps = region["Activ"] - units
    taps = (taps & region["pSD"]) - region["NWell"] if kind.startswith("n") else (taps - region["pSD"]) & region["NWell"]
    ring = db.Region([polygon for polygon in taps.each() if polygon.holes()])
    return units, taps - ring, layout.dbu


@pytest.mark.parametrize("name", CELLS)
def test_row_has_ties_of_its_own(built, name):
    loaded, folder = built
    kind = pairs(loaded)[name][0]
    units, taps, dbu = own_ties(folder / f"{name}.gds", name, kind)
    assert taps.count() in (1, 2)
    worst, _ = rules.distance(units, taps, dbu)
    assert worst <= LATCHUP_REACH, f"{name}: a unit lies {worst:.3f} um from the row's taps"


def test_tall_units_take_a_second_tap(tmp_path):
    loaded = specification.load(CASE)
    loaded["pair"]["n"] = {"w_um": 120, "l_um": 1, "fingers": 4}
    draw(tmp_path, loaded, "kt_pair_n")
    units, taps, dbu = own_ties(tmp_path / "kt_pair_n.gds", "kt_pair_n", "n")
    assert taps.count() == 2
    worst, _ = rules.distance(units, taps, dbu)
    assert 15.0 < worst <= LATCHUP_REACH

    # both taps on the body with the dummies
    found = extracted(tmp_path / "kt_pair_n.gds", "kt_pair_n")
    row = [LABELS.get(gate, "D" if gate == "VSS" else gate) for gate, *_ in found]
    assert row == pair_row(4)
    assert tap_nets(tmp_path / "kt_pair_n.gds", "kt_pair_n", taps) == ["VSS", "VSS"]


def tap_nets(gds, name, taps):
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(name)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {key: l2n.make_layer(layout.find_layer(*numbers), key) for key, numbers in LAYERS.items()
              if key not in ("GatPoly",)}
    stack = ["Activ", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3"]
    for key in stack:
        l2n.connect(layers[key])
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(layers[lower], layers[upper])
    for metal, numbers in TEXTS.items():
        text = l2n.make_text_layer(layout.find_layer(*numbers), metal + ".text")
        l2n.connect(layers[metal], text)
    l2n.extract_netlist()
    names = []
    for polygon in taps.each():
        net = l2n.probe_net(layers["Activ"], polygon.bbox().center())
        names.append(net.expanded_name() if net else None)
    return names
