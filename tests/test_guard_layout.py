import copy
import json
import os
import shutil
import subprocess
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest
from test_pair import own_ties

from kirtile import netlist
from kirtile import spec as specification
from kirtile.checks import rings, rules
from kirtile.layout.primitives import LATCHUP_REACH
from kirtile.sizing import GUARD, PairError, guard_choices, guard_pairs

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "obs8.yaml"
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "NWell": (31, 0), "MIM": (36, 0), "ThickGateOx": (44, 0),
          "PolyRes": (128, 0)}
PORTS = {"OUT": "Metal4", "GUARD": "Metal4", "IBIAS": "Metal4", "VDD": "Metal2", "VSS": "Metal2"}
MODELS = {("lv", "n"): "sg13_lv_nmos", ("lv", "p"): "sg13_lv_pmos", ("hv", "n"): "sg13_hv_nmos",
          ("hv", "p"): "sg13_hv_pmos"}
# drawn with a longer R in and R fb, the input pair in four units a device, and the other tap and Miller choices
OTHER = {"inn": "inp", "inp": "inn", "gate": "cascode", "cascode": "gate"}
CHANGED = {"r": {"w": 0.5, "l": 60}, "rfb": {"w": 0.5, "l": 60}, "pair_p": {"w": 4, "l": 20, "ng": 4},
           "tap": dict(GUARD["tap"], at=OTHER[GUARD["tap"]["at"]]), "cc": dict(GUARD["cc"], at=OTHER[GUARD["cc"]["at"]])}
DRIVER = """import json, sys
sys.path.insert(0, root)
from kirtile.layout import cells, guard
with open(spec_path) as handle:
    spec = json.load(handle)
with open(sizes_path) as handle:
    sizes = json.load(handle)
layout = cells.new_layout()
cells.write(layout, guard.kt_guard(layout, spec, sizes=sizes), out)
"""


def draw(folder, sizes):
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH")
    spec = specification.load(SPEC)
    (folder / "spec.json").write_text(json.dumps(spec))
    (folder / "sizes.json").write_text(json.dumps(sizes))
    (folder / "driver.py").write_text(DRIVER)
    scratch = folder / "tmp"
    scratch.mkdir()
    environment = dict(os.environ, TMPDIR=str(scratch),
                       KLAYOUT_PATH=str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"))
    command = ["klayout", "-zz", "-rd", f"root={ROOT}", "-rd", f"spec_path={folder / 'spec.json'}",
               "-rd", f"sizes_path={folder / 'sizes.json'}", "-rd", f"out={folder}", "-r", str(folder / "driver.py")]
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    return spec, folder / "kt_guard.gds", json.loads((folder / "kt_guard.json").read_text())


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return draw(tmp_path_factory.mktemp("guard"), GUARD)


@pytest.fixture(scope="module")
def changed(tmp_path_factory):
    sizes = copy.deepcopy(GUARD)
    sizes.update(CHANGED)
    return sizes, draw(tmp_path_factory.mktemp("guard_changed"), sizes)


def region(layout, name):
    index = layout.find_layer(*LAYERS[name])
    return db.Region() if index is None else db.Region(layout.top_cell().begin_shapes_rec(index)).merged()


def drawn(path):
    """Gate count and gate area per MOS model, and the resistor and MIM areas, as the layout draws them."""
    layout = db.Layout()
    layout.read(str(path))
    thick, well = region(layout, "ThickGateOx"), region(layout, "NWell")
    counts, areas = Counter(), Counter()
    for gate in (region(layout, "GatPoly") & region(layout, "Activ")).each():
        spot = db.Region(gate)
        oxide = "hv" if (spot - thick).is_empty() else "lv"
        model = MODELS[oxide, "p" if (spot - well).is_empty() else "n"]
        counts[model] += 1
        areas[model] += gate.area() * layout.dbu ** 2
    bodies = sorted(round(box.bbox().height() * layout.dbu, 3) for box in region(layout, "PolyRes").each())
    mims = sorted(round(box.area() * layout.dbu ** 2, 1) for box in region(layout, "MIM").each())
    return counts, areas, bodies, mims


def listed(text):
    """The same figures from the netlist, its subcircuits flattened into kt_guard."""
    bodies, lines, name = {}, None, None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            name, lines = words[1], []
        elif words and words[0].lower() == ".ends":
            bodies[name] = lines
        elif words and lines is not None:
            lines.append(words)
    counts, areas, resistors, mims = Counter(), Counter(), [], []

    def walk(cell):
        for words in bodies[cell]:
            values = {key: value for key, _, value in (word.partition("=") for word in words if "=" in word)}
            model = [word for word in words if "=" not in word][-1]
            size = {key: float(values[key].rstrip("u")) for key in ("w", "l") if key in values}
            if model in bodies:
                walk(model)
            elif model.startswith("sg13_"):
                counts[model] += int(values.get("ng", 1))
                areas[model] += size["w"] * size["l"]
            elif model == "rppd":
                resistors.append(size["l"])
            elif model == "cap_cmim":
                mims.append(round(size["w"] * size["l"], 1))

    walk("kt_guard")
    return counts, areas, sorted(resistors), sorted(mims)


def test_pins_on_the_west_edge(built):
    _, path, abstract = built
    assert abstract["bbox"][:2] == [0.0, 0.0]
    assert {pin["name"]: pin["layer"] for pin in abstract["pins"]} == PORTS
    for pin in abstract["pins"]:
        assert pin["box"][0] == 0.0, pin

    # each pin is labelled on its metal in the top cell, inside its box
    layout = db.Layout()
    layout.read(str(path))
    layers = {"Metal2": (10, 25), "Metal4": (50, 25)}
    for pin in abstract["pins"]:
        texts = layout.top_cell().shapes(layout.find_layer(*layers[pin["layer"]]))
        spots = [shape.dtext.position() for shape in texts.each() if shape.text.string == pin["name"]]
        box = db.DBox(*pin["box"])
        assert len(spots) == 1 and box.contains(spots[0]), pin


def test_devices_match_the_netlist(built):
    spec, path, _ = built
    counts, areas, bodies, mims = drawn(path)
    expected = listed(netlist.cells(spec)["kt_guard"])
    assert counts == expected[0]
    for model, area in expected[1].items():
        assert areas[model] == pytest.approx(area, rel=1e-3), model
    assert bodies == pytest.approx(expected[2])
    assert mims == pytest.approx(expected[3])


def test_size_out_of_pair_range_refused():
    sizes = copy.deepcopy(GUARD)
    sizes["pair_n"] = {"w": 350, "l": 10, "ng": 10}
    with pytest.raises(PairError, match=r"^guard pair_n\.w_um: 350 in 10 fingers gives units of 35\.000 um"):
        guard_pairs(sizes)
    with pytest.raises(PairError, match=r"^guard pair_n\.w_um"):
        netlist.guard(sizes=sizes)


@pytest.mark.parametrize("key, value", [("tap", "inx"), ("cc", "GP"), ("cc", None)])
def test_choice_refused(key, value):
    sizes = copy.deepcopy(GUARD)
    sizes[key] = dict(sizes[key], at=value)
    if value is None:
        del sizes[key]["at"]
    with pytest.raises(PairError, match=rf"^guard {key}\.at: {value!r}"):
        guard_choices(sizes)
    with pytest.raises(PairError, match=rf"^guard {key}\.at"):
        netlist.guard(sizes=sizes)


@pytest.mark.parametrize("tap, cc, tap_line, ccp, ccn", [
    ("inn", "gate", "xtap INN INN TN VSS", "xccp GUARD GP", "xccn GUARD GN"),
    ("inp", "cascode", "xtap TP2 INP TN VSS", "xccp GUARD TP2", "xccn GUARD BN2"),
    ("inp", "gate", "xtap TP2 INP TN VSS", "xccp GUARD GP", "xccn GUARD GN"),
])
def test_choices_in_the_netlist(tap, cc, tap_line, ccp, ccn):
    sizes = copy.deepcopy(GUARD)
    sizes["tap"] = dict(sizes["tap"], at=tap)
    sizes["cc"] = dict(sizes["cc"], at=cc)
    sizes["rfb"] = {"w": 0.5, "l": 4}
    lines = netlist.guard(sizes=sizes).splitlines()
    assert sum(line.startswith(tap_line + " ") for line in lines) == 1
    assert sum(line.startswith(ccp + " ") for line in lines) == 1
    assert sum(line.startswith(ccn + " ") for line in lines) == 1
    assert "xrfb GUARD INN VSS rppd w=0.5u l=4u" in lines
    assert f"xrin OUT INP VSS rppd w={sizes['r']['w']:g}u l={sizes['r']['l']:g}u" in lines


def test_redrawn_with_changed_sizes(changed):
    sizes, (spec, path, _) = changed
    counts, areas, bodies, mims = drawn(path)
    expected = listed(netlist.guard(spec["ring"]["style"], sizes))
    assert counts == expected[0]
    for model, area in expected[1].items():
        assert areas[model] == pytest.approx(area, rel=1e-3), model
    assert bodies == pytest.approx([60, 60]) == expected[2]
    findings, *_ = rings.check(path, spec["ring"]["style"], spec["ring"]["tap_pitch_um"])
    assert findings == []


def test_pair_rows_have_ties_of_their_own(built):
    _, path, _ = built
    taps = {}
    for name, (kind, *_) in guard_pairs().items():
        units, own, dbu = own_ties(path, name, kind)
        worst, _ = rules.distance(units, own, dbu)
        assert worst <= LATCHUP_REACH, f"{name}: a unit lies {worst:.3f} um from the row's taps"
        taps[name] = own.count()

    # the input NMOS pair's 30 um units take a tap at each end
    assert taps["kt_guard_pair_in"] == 2
