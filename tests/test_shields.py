import json
import os
import random
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from kirtile.checks import shields
from kirtile.layout.channel import RAIL

ROOT = Path(__file__).resolve().parent.parent
DBU = 0.001
CELL_WIDTH = 1.44
CELL_HEIGHT = 3.78
CONTROLS = ["CA", "CAN", "CB", "CBN", "CS", "CSN", "CW", "CWN"]


class Sketch:
    def __init__(self, library=None):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        if library is None:
            self.inverter = self.layout.create_cell("sg13g2_inv_1")
            self.inverter.shapes(self.layer("Metal1")).insert(db.DBox(0.0, 0.0, CELL_WIDTH, CELL_HEIGHT))
        else:
            self.layout.read(str(library))
            self.inverter = self.layout.cell("sg13g2_inv_1")
        self.cell = self.layout.create_cell("top")

    def layer(self, name):
        return self.layout.layer(*shields.LAYERS[name])

    def row(self, x, y, count=1):
        for step in range(count):
            placement = db.DCellInstArray(self.inverter.cell_index(), db.DTrans(x + step * CELL_WIDTH, y))
            self.cell.insert(placement)

    def wire(self, x, label="IN0", metal="Metal3"):
        """A vertical wire 0.5 um wide from y = -2 to 6, labelled at its foot."""
        self.cell.shapes(self.layer(metal)).insert(db.DBox(x - 0.25, -2.0, x + 0.25, 6.0))
        self.cell.shapes(self.layer(metal + ".text")).insert(db.DText(label, x, -1.5))

    def plate(self, left, bottom, right, top, label="VSS", metal="Metal2"):
        self.cell.shapes(self.layer(metal)).insert(db.DBox(left, bottom, right, top))
        if label:
            self.cell.shapes(self.layer(metal + ".text")).insert(db.DText(label, (left + right) / 2, (bottom + top) / 2))

    def track(self, y, label="CA", metal="Metal2"):
        """A horizontal wire 0.3 um wide from x = 0 to 10, labelled at its west end."""
        self.cell.shapes(self.layer(metal)).insert(db.DBox(0.0, y - 0.15, 10.0, y + 0.15))
        self.cell.shapes(self.layer(metal + ".text")).insert(db.DText(label, 0.5, y))

    def write(self, path):
        options = db.SaveLayoutOptions()
        options.select_cell(self.cell.cell_index())
        self.layout.write(str(path), options)
        return path


def run(path, capsys, *options):
    code = shields.main([str(path), *options])
    return code, capsys.readouterr().out.splitlines()


@pytest.fixture
def library():
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"
    path = Path(pdk) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"
    assert path.is_file(), f"{path} is missing"
    return path


def crossed(**plate):
    sketch = Sketch()
    sketch.row(0.0, 0.0, count=2)
    sketch.wire(1.0)
    if plate:
        sketch.plate(**plate)
    return sketch


def test_wire_beside_row_passes(tmp_path, capsys):
    sketch = Sketch()
    sketch.row(0.0, 0.0, count=3)
    sketch.wire(6.0)
    code, lines = run(sketch.write(tmp_path / "row.gds"), capsys)
    assert code == 0, lines
    assert lines == ["shields: pass (1 rows, 1 sensitive nets, 0 mid nodes, 0 control nets, 0 well lines)"]


@pytest.mark.parametrize("label", ["IN", "IN3", "OUT", "GUARD", "PAD", "MID2", "m1"])
def test_wire_over_row_fails(tmp_path, capsys, label):
    sketch = Sketch()
    sketch.row(0.0, 0.0, count=2)
    sketch.wire(1.0, label)
    code, lines = run(sketch.write(tmp_path / "row.gds"), capsys)
    assert code == 1
    assert lines == [
        f"shields: {label} on Metal3 over the row at (0.000, 0.000)-(2.880, 3.780): "
        "(0.750, 0.000)-(1.250, 3.780) uncovered, no VSS plate on Metal2 covers it",
        "shields: fail (1 findings)",
    ]


def test_vss_plate_under_crossing_passes(tmp_path, capsys):
    sketch = crossed(left=0.5, bottom=-0.5, right=1.5, top=4.5)
    code, lines = run(sketch.write(tmp_path / "row.gds"), capsys)
    assert code == 0, lines


@pytest.mark.parametrize("plate, uncovered", [
    ({"left": 0.5, "bottom": 1.0, "right": 1.5, "top": 4.5}, "(0.750, 0.000)-(1.250, 1.000)"),
    ({"left": 0.5, "bottom": -0.5, "right": 1.5, "top": 4.5, "label": None}, "(0.750, 0.000)-(1.250, 3.780)"),
    ({"left": 0.5, "bottom": -0.5, "right": 1.5, "top": 4.5, "label": "VDD"}, "(0.750, 0.000)-(1.250, 3.780)"),
    ({"left": 0.5, "bottom": -0.5, "right": 1.5, "top": 4.5, "metal": "Metal4"}, "(0.750, 0.000)-(1.250, 3.780)"),
], ids=["partial", "unlabelled", "vdd", "above"])
def test_plate_that_does_not_shield_fails(tmp_path, capsys, plate, uncovered):
    code, lines = run(crossed(**plate).write(tmp_path / "row.gds"), capsys)
    assert code == 1
    assert f": {uncovered} uncovered, no VSS plate on Metal2 covers it" in lines[0]


def test_wire_just_above_row_metal_cannot_be_shielded(tmp_path, capsys):
    sketch = Sketch()
    sketch.row(0.0, 0.0)
    sketch.wire(1.0, metal="Metal2")
    code, lines = run(sketch.write(tmp_path / "row.gds"), capsys)
    assert code == 1
    assert "no metal lies between Metal2 and the row's Metal1" in lines[0]


@pytest.mark.parametrize("order", [("near", "far"), ("far", "near")])
def test_one_crossing_of_two_fails_in_either_order(tmp_path, capsys, order):
    sketch = Sketch()
    draw = {
        "near": lambda: (sketch.row(0.0, 0.0), sketch.wire(1.0, "IN0")),
        "far": lambda: (sketch.row(20.0, 0.0), sketch.wire(10.0, "IN1")),
    }
    for name in order:
        draw[name]()
    code, lines = run(sketch.write(tmp_path / "row.gds"), capsys)
    assert code == 1
    assert lines == [
        "shields: IN0 on Metal3 over the row at (0.000, 0.000)-(1.440, 3.780): "
        "(0.750, 0.000)-(1.250, 3.780) uncovered, no VSS plate on Metal2 covers it",
        "shields: fail (1 findings)",
    ]


def test_row_inside_subcell_is_found(tmp_path, capsys):
    sketch = Sketch()
    decoder = sketch.layout.create_cell("decoder")
    decoder.insert(db.DCellInstArray(sketch.inverter.cell_index(), db.DTrans(0.0, 0.0)))
    sketch.cell.insert(db.DCellInstArray(decoder.cell_index(), db.DTrans(db.DTrans.M0, db.DVector(5.0, 4.0))))
    sketch.wire(6.0)
    code, lines = run(sketch.write(tmp_path / "row.gds"), capsys)
    assert code == 1
    assert lines[0] == ("shields: IN0 on Metal3 over the row at (5.000, 0.220)-(6.440, 4.000): "
                        "(5.750, 0.220)-(6.250, 4.000) uncovered, no VSS plate on Metal2 covers it")


def test_empty_standard_cell_exits_2(tmp_path, capsys):
    sketch = Sketch()
    sketch.inverter.clear()
    sketch.row(0.0, 0.0)
    sketch.wire(6.0)
    code, lines = run(sketch.write(tmp_path / "row.gds"), capsys)
    assert code == 2
    assert "standard cell sg13g2_inv_1 is empty" in lines[0]


def test_kit_inverter_row(tmp_path, capsys, library):
    sketch = Sketch(library)
    sketch.row(0.0, 0.0, count=2)
    sketch.wire(1.0)
    code, lines = run(sketch.write(tmp_path / "bare.gds"), capsys)
    assert code == 1
    assert "(0.750, -0.220)-(1.250, 4.170) uncovered, no VSS plate on Metal2 covers it" in lines[0]

    sketch.plate(0.5, -0.5, 1.5, 4.5)
    code, lines = run(sketch.write(tmp_path / "plated.gds"), capsys)
    assert code == 0, lines
    assert lines == ["shields: pass (1 rows, 1 sensitive nets, 0 mid nodes, 0 control nets, 0 well lines)"]


@pytest.mark.parametrize("label", ["VDD", None])
def test_kit_inverter_row_under_plate_on_wrong_net_fails(tmp_path, capsys, library, label):
    sketch = Sketch(library)
    sketch.row(0.0, 0.0, count=2)
    sketch.wire(1.0)
    sketch.plate(0.5, -0.5, 1.5, 4.5, label=label)
    code, lines = run(sketch.write(tmp_path / "plated.gds"), capsys)
    assert code == 1
    assert lines == [
        "shields: IN0 on Metal3 over the row at (-0.240, -0.220)-(3.120, 4.170): "
        "(0.750, -0.220)-(1.250, 4.170) uncovered, no VSS plate on Metal2 covers it",
        "shields: fail (1 findings)",
    ]


def kit_rows(library, count):
    """Rows of two kit inverters, one above the other, and a sensitive wire beside them."""
    sketch = Sketch(library)
    for index in range(count):
        sketch.row(0.0, index * 2 * CELL_HEIGHT, count=2)
    sketch.wire(20.0)
    return sketch


@pytest.mark.parametrize("count, required, passes", [(2, 3, False), (2, 2, True), (2, 1, True), (0, 1, False), (0, 0, True)])
def test_least_row_count(tmp_path, capsys, library, count, required, passes):
    path = kit_rows(library, count).write(tmp_path / "rows.gds")
    code, lines = run(path, capsys, "--rows", str(required))
    if passes:
        assert code == 0, lines
        assert lines == [f"shields: pass ({count} rows, 1 sensitive nets, 0 mid nodes, 0 control nets, 0 well lines)"]
    else:
        assert code == 1
        assert lines == [f"shields: {count} standard-cell rows found, at least {required} required",
                         "shields: fail (1 findings)"]


def test_negative_row_count_is_refused(tmp_path, library):
    path = kit_rows(library, 1).write(tmp_path / "rows.gds")
    with pytest.raises(SystemExit) as raised:
        shields.main([str(path), "--rows", "-1"])
    assert raised.value.code == 2


def control_crossing(plate=None, control="CA", control_metal="Metal2", victim="OUT", victim_metal="Metal4"):
    """A control track at y = 1 crossing a sensitive wire at x = 5, over (4.75, 0.85)-(5.25, 1.15)."""
    sketch = Sketch()
    sketch.wire(5.0, victim, victim_metal)
    sketch.track(1.0, control, control_metal)
    if plate:
        sketch.plate(**{"metal": "Metal3", **plate})
    return sketch


EXACT = {"left": 4.75, "bottom": 0.85, "right": 5.25, "top": 1.15}


@pytest.mark.parametrize("control", CONTROLS + ["CA0", "CWN15"])
def test_control_under_sensitive_wire_fails(tmp_path, capsys, control):
    code, lines = run(control_crossing(control=control).write(tmp_path / "cross.gds"), capsys)
    assert code == 1
    assert lines == [
        f"shields: {control} on Metal2 crosses OUT on Metal4: (4.750, 0.850)-(5.250, 1.150) uncovered, "
        "no VSS plate on Metal3 covers it",
        "shields: fail (1 findings)",
    ]


@pytest.mark.parametrize("plate", [
    EXACT,
    {"left": 4.0, "bottom": -0.5, "right": 6.0, "top": 2.0},
], ids=["exact", "margin"])
def test_vss_plate_over_control_crossing_passes(tmp_path, capsys, plate):
    code, lines = run(control_crossing(plate).write(tmp_path / "cross.gds"), capsys)
    assert code == 0, lines
    assert lines == ["shields: pass (0 rows, 1 sensitive nets, 0 mid nodes, 1 control nets, 0 well lines)"]


@pytest.mark.parametrize("edge, uncovered", [
    ("left", "(4.750, 0.850)-(4.751, 1.150)"),
    ("bottom", "(4.750, 0.850)-(5.250, 0.851)"),
    ("right", "(5.249, 0.850)-(5.250, 1.150)"),
    ("top", "(4.750, 1.149)-(5.250, 1.150)"),
])
def test_plate_one_step_short_of_control_crossing_fails(tmp_path, capsys, edge, uncovered):
    plate = dict(EXACT)
    plate[edge] += DBU if edge in ("left", "bottom") else -DBU
    code, lines = run(control_crossing(plate).write(tmp_path / "cross.gds"), capsys)
    assert code == 1
    assert lines[0] == f"shields: CA on Metal2 crosses OUT on Metal4: {uncovered} uncovered, no VSS plate on Metal3 covers it"


@pytest.mark.parametrize("plate", [
    {**EXACT, "label": "VDD"},
    {**EXACT, "label": None},
    {**EXACT, "metal": "Metal5"},
], ids=["vdd", "unlabelled", "above"])
def test_plate_that_does_not_shield_control_fails(tmp_path, capsys, plate):
    code, lines = run(control_crossing(plate).write(tmp_path / "cross.gds"), capsys)
    assert code == 1
    assert "(4.750, 0.850)-(5.250, 1.150) uncovered, no VSS plate on Metal3 covers it" in lines[0]


@pytest.mark.parametrize("control_metal, victim_metal, victim", [
    ("Metal4", "Metal2", "IN0"),
    ("Metal1", "Metal3", "GUARD"),
    ("Metal5", "Metal3", "OUT"),
])
def test_control_crossing_in_any_metal_order(tmp_path, capsys, control_metal, victim_metal, victim):
    sketch = control_crossing(control_metal=control_metal, victim=victim, victim_metal=victim_metal)
    code, lines = run(sketch.write(tmp_path / "bare.gds"), capsys)
    assert code == 1
    plate_metal = shields.METALS[(shields.METALS.index(control_metal) + shields.METALS.index(victim_metal)) // 2]
    assert lines[0] == (f"shields: CA on {control_metal} crosses {victim} on {victim_metal}: (4.750, 0.850)-(5.250, 1.150) "
                        f"uncovered, no VSS plate on {plate_metal} covers it")

    sketch.plate(**{**EXACT, "metal": plate_metal})
    code, lines = run(sketch.write(tmp_path / "plated.gds"), capsys)
    assert code == 0, lines


def test_control_on_adjacent_metal_cannot_be_shielded(tmp_path, capsys):
    sketch = control_crossing(control_metal="Metal3")
    code, lines = run(sketch.write(tmp_path / "cross.gds"), capsys)
    assert code == 1
    assert lines[0] == ("shields: CA on Metal3 crosses OUT on Metal4: (4.750, 0.850)-(5.250, 1.150) uncovered, "
                        "no metal lies between Metal3 and Metal4")


@pytest.mark.parametrize("label", ["CX", "A0", "CAB", "VGH"])
def test_other_nets_may_cross(tmp_path, capsys, label):
    code, lines = run(control_crossing(control=label).write(tmp_path / "cross.gds"), capsys)
    assert code == 0, lines
    assert lines == ["shields: pass (0 rows, 1 sensitive nets, 0 mid nodes, 0 control nets, 0 well lines)"]


def test_floating_sensitive_label_fails(tmp_path, capsys):
    sketch = Sketch()
    sketch.wire(6.0)
    sketch.cell.shapes(sketch.layer("Metal3.text")).insert(db.DText("OUT", 9.0, 0.0))
    code, lines = run(sketch.write(tmp_path / "row.gds"), capsys)
    assert code == 1
    assert lines[0] == "shields: label OUT at (9.000, 0.000) touches no Metal3 shape"


@pytest.mark.parametrize("label", ["CA0", "INX", "MIDX", "min"])
def test_no_sensitive_net_exits_2(tmp_path, capsys, label):
    sketch = Sketch()
    sketch.row(0.0, 0.0)
    sketch.wire(6.0, label)
    code, lines = run(sketch.write(tmp_path / "row.gds"), capsys)
    assert code == 2
    assert "no sensitive net is labelled" in lines[0]


def test_unusable_input_exits_2(tmp_path, capsys):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(random.Random(8).randbytes(4096))
    for path in (garbled, tmp_path / "absent.gds"):
        code, lines = run(path, capsys)
        assert code == 2, lines
        assert lines[-1] == "shields: fail (1 findings)"


def test_missing_top_cell_exits_2(tmp_path, capsys):
    path = crossed().write(tmp_path / "row.gds")
    assert shields.main([str(path), "--cell", "absent"]) == 2
    assert "no cell absent" in capsys.readouterr().out


def build_channel(spec, folder):
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH"
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"
    spec_json = folder / "spec.json"
    subprocess.run([sys.executable, "-m", "kirtile.spec", str(spec), "--out", str(spec_json)], cwd=ROOT, check=True)
    scratch = folder / "scratch"
    scratch.mkdir()
    environment = {**os.environ, "KLAYOUT_PATH": str(Path(pdk) / "ihp-sg13g2" / "libs.tech" / "klayout"),
                   "TMPDIR": str(scratch)}
    command = [klayout, "-zz", "-rd", f"spec_path={spec_json}", "-rd", f"out={folder}", "-rd", "only=kt_channel",
               "-r", str(ROOT / "kirtile" / "layout" / "cells.py")]
    subprocess.run(command, cwd=ROOT, env=environment, check=True, capture_output=True)
    return folder / "kt_channel.gds"


def without_plate(path, out):
    """The channel with the top cell's Metal3 shapes that start on its bottom edge removed."""
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cells()[0]
    shapes = cell.shapes(layout.find_layer(*shields.LAYERS["Metal3"]))
    plates = [shape for shape in shapes.each() if shape.bbox().bottom == 0]
    assert len(plates) == 1
    shapes.erase(plates[0])
    layout.write(str(out))
    return out


# without the plate over the control tracks the well line's plate loses its tie too
@pytest.mark.parametrize("spec, sensitive, mids, controls, wells, crossings", [
    ("specs/obs8.yaml", 3, 1, 8, 1, 14),
    ("tests/cases/plain.yaml", 2, 0, 2, 0, 2),
], ids=["tee", "plain"])
def test_channel_plate_shields_its_control_tracks(tmp_path, capsys, spec, sensitive, mids, controls, wells, crossings):
    path = build_channel(ROOT / spec, tmp_path)
    code, lines = run(path, capsys)
    assert code == 0, lines
    assert lines == [f"shields: pass (0 rows, {sensitive} sensitive nets, {mids} mid nodes, {controls} control nets, "
                     f"{wells} well lines)"]

    code, lines = run(without_plate(path, tmp_path / "bare.gds"), capsys)
    assert code == 1
    assert len(lines) == crossings + 1
    assert all(" on Metal2 crosses " in line and line.endswith("no VSS plate on Metal3 covers it") for line in lines[:-1])


def test_built_mux_holds_a_row_per_channel():
    path = ROOT / "build" / "obs8" / "gds" / "kt_mux8.gds"
    placement = ROOT / "build" / "obs8" / "placement.json"
    assert path.is_file() and placement.is_file(), f"{path} or {placement} is missing; run make"
    channels = sum(each["cell"] == "kt_channel" for each in json.loads(placement.read_text())["instances"])
    assert channels == 8
    command = [sys.executable, "-m", "kirtile.checks.shields", str(path), "--rows", str(channels)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout
    assert result.stdout.startswith("shields: pass ("), result.stdout


# nets named by the cells below the top

def labelled_cell(sketch, name, shapes):
    """A cell of (metal, box, label) shapes; a label sits at its box's centre."""
    cell = sketch.layout.create_cell(name)
    for metal, box, label in shapes:
        cell.shapes(sketch.layer(metal)).insert(box)
        if label:
            cell.shapes(sketch.layer(metal + ".text")).insert(db.DText(label, box.center().x, box.center().y))
    return cell


def place(sketch, cell, x=0.0, y=0.0, mirror=False):
    sketch.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DTrans.M0 if mirror else db.DTrans.R0, db.DVector(x, y))))


@pytest.mark.parametrize("mirror", [False, True], ids=["R0", "MX"])
def test_nets_labelled_only_in_cells_are_judged(tmp_path, capsys, mirror):
    sketch = Sketch()
    bus = labelled_cell(sketch, "tile", [("Metal4", db.DBox(4.75, -2.0, 5.25, 6.0), "OUT")])
    track = labelled_cell(sketch, "driver", [("Metal2", db.DBox(0.0, 0.85, 10.0, 1.15), "CA")])
    y = 10.0 if mirror else 0.0
    place(sketch, bus, y=y, mirror=mirror)
    place(sketch, track, y=y, mirror=mirror)
    code, lines = run(sketch.write(tmp_path / "cells.gds"), capsys)
    assert code == 1
    low, high = (8.85, 9.15) if mirror else (0.85, 1.15)
    corner = 4.0 if mirror else -2.0
    assert lines == [
        f"shields: CA of driver at (0.000, {low:.3f}) on Metal2 crosses OUT of tile at (4.750, {corner:.3f}) on Metal4: "
        f"(4.750, {low:.3f})-(5.250, {high:.3f}) uncovered, no VSS plate on Metal3 covers it",
        "shields: fail (1 findings)",
    ]


@pytest.mark.parametrize("outer, inner, judged", [
    ("VGH", "OUT", False),
    ("OUT", "VGH", True),
], ids=["block name plain", "block name sensitive"])
def test_outermost_label_names_the_net(tmp_path, capsys, outer, inner, judged):
    sketch = Sketch()
    bus = labelled_cell(sketch, "mirror", [("Metal4", db.DBox(4.75, -2.0, 5.25, 6.0), inner)])
    place(sketch, bus)
    sketch.cell.shapes(sketch.layer("Metal4.text")).insert(db.DText(outer, 5.0, 5.0))
    sketch.wire(20.0, "GUARD", "Metal4")
    sketch.track(1.0, "CA", "Metal2")
    code, lines = run(sketch.write(tmp_path / "names.gds"), capsys)
    if judged:
        assert code == 1
        assert lines[0].startswith(f"shields: CA on Metal2 crosses {outer} on Metal4: ")
    else:
        assert code == 0, lines
        assert lines == ["shields: pass (0 rows, 1 sensitive nets, 0 mid nodes, 1 control nets, 0 well lines)"]


def test_plate_tied_in_a_cell_shields(tmp_path, capsys):
    sketch = control_crossing()
    plate = labelled_cell(sketch, "plate", [("Metal3", db.DBox(4.5, 0.5, 5.5, 1.5), None),
                                            ("Via2", db.DBox(4.9, 1.8, 5.1, 2.0), None),
                                            ("Metal3", db.DBox(4.5, 1.5, 5.5, 2.1), None)])
    place(sketch, plate)
    code, lines = run(sketch.write(tmp_path / "untied.gds"), capsys)
    assert code == 1
    assert "no VSS plate on Metal3 covers it" in lines[0]

    sketch.plate(4.5, 1.7, 5.5, 2.1, metal="Metal2")
    code, lines = run(sketch.write(tmp_path / "tied.gds"), capsys)
    assert code == 0, lines


def test_mid_node_and_well_line_are_counted(tmp_path, capsys):
    sketch = Sketch()
    tile = labelled_cell(sketch, "tile", [("Metal4", db.DBox(4.75, -2.0, 5.25, 6.0), "OUT"),
                                          ("Metal2", db.DBox(0.0, 3.0, 3.0, 3.3), "MID"),
                                          ("Metal1", db.DBox(0.0, 4.0, 3.0, 4.3), "WELL")])
    place(sketch, tile)
    place(sketch, tile, x=20.0)
    code, lines = run(sketch.write(tmp_path / "tiles.gds"), capsys)
    assert code == 0, lines
    assert lines == ["shields: pass (0 rows, 2 sensitive nets, 2 mid nodes, 0 control nets, 2 well lines)"]


@pytest.mark.parametrize("victim", ["OUT", "MID", "GUARD"])
def test_well_line_is_judged_as_a_control(tmp_path, capsys, victim):
    code, lines = run(control_crossing(control="WELL", victim=victim).write(tmp_path / "cross.gds"), capsys)
    assert code == 1
    assert lines[0] == (f"shields: WELL on Metal2 crosses {victim} on Metal4: (4.750, 0.850)-(5.250, 1.150) uncovered, "
                        "no VSS plate on Metal3 covers it")


def switch(sketch, name, extra=()):
    """A cell whose Metal2 strap A crosses its own Metal1 finger W, over (1.0, 1.0)-(1.3, 1.3)."""
    return labelled_cell(sketch, name, [("Metal2", db.DBox(0.0, 1.0, 3.0, 1.3), "A"),
                                        ("Metal1", db.DBox(1.0, 0.0, 1.3, 2.0), "W"), *extra])


def switch_block(sketch, name, wire=None):
    """The switch with its W on the block's WELL and its A on the block's OUT, and a block wire on OUT."""
    cell = switch(sketch, name)
    place(sketch, cell)
    sketch.cell.shapes(sketch.layer("Metal1")).insert(db.DBox(1.0, 2.0, 1.3, 3.0))
    sketch.cell.shapes(sketch.layer("Metal1.text")).insert(db.DText("WELL", 1.15, 2.8))
    sketch.cell.shapes(sketch.layer("Metal2")).insert(db.DBox(3.0, 1.0, 6.0, 1.3))
    sketch.cell.shapes(sketch.layer("Metal2.text")).insert(db.DText("OUT", 5.5, 1.15))
    if wire:
        sketch.cell.shapes(sketch.layer(wire[0])).insert(wire[1])
    return sketch


@pytest.mark.parametrize("name, passes", [("kt_tgate", True), ("kt_tgate_min", True), ("tgate", False)])
def test_switch_own_crossing_is_left_out(tmp_path, capsys, name, passes):
    code, lines = run(switch_block(Sketch(), name).write(tmp_path / "switch.gds"), capsys)
    if passes:
        assert code == 0, lines
    else:
        assert code == 1
        assert lines[0] == ("shields: WELL on Metal1 crosses OUT on Metal2: (1.000, 1.000)-(1.300, 1.300) uncovered, "
                            "no metal lies between Metal1 and Metal2")


# a block wire on OUT or on WELL that reaches one step beyond the switch's own crossing
@pytest.mark.parametrize("wire, uncovered", [
    (("Metal2", db.DBox(1.0, 1.0, 1.3, 1.301)), "(1.000, 1.300)-(1.300, 1.301)"),
    (("Metal1", db.DBox(0.999, 1.0, 1.3, 1.3)), "(0.999, 1.000)-(1.000, 1.300)"),
], ids=["out north", "well west"])
def test_block_wire_one_step_past_switch_crossing_fails(tmp_path, capsys, wire, uncovered):
    code, lines = run(switch_block(Sketch(), "kt_tgate", wire).write(tmp_path / "switch.gds"), capsys)
    assert code == 1
    assert lines == [f"shields: WELL on Metal1 crosses OUT on Metal2: {uncovered} uncovered, "
                     "no metal lies between Metal1 and Metal2", "shields: fail (1 findings)"]


def test_switch_crossing_on_other_metals_is_judged(tmp_path, capsys):
    sketch = switch_block(Sketch(), "kt_tgate")
    sketch.cell.shapes(sketch.layer("Metal3")).insert(db.DBox(1.0, 1.0, 1.3, 3.0))
    sketch.cell.shapes(sketch.layer("Via2")).insert(db.DBox(1.05, 2.7, 1.25, 2.9))
    sketch.cell.shapes(sketch.layer("Metal2")).insert(db.DBox(1.0, 2.6, 1.3, 3.0))
    sketch.cell.shapes(sketch.layer("Via1")).insert(db.DBox(1.05, 2.7, 1.25, 2.9))
    code, lines = run(sketch.write(tmp_path / "switch.gds"), capsys)
    assert code == 1
    assert lines == ["shields: WELL on Metal3 crosses OUT on Metal2: (1.000, 1.000)-(1.300, 1.300) uncovered, "
                     "no metal lies between Metal3 and Metal2", "shields: fail (1 findings)"]


# fixed edits of one tile of the two-channel block that the compiler builds

BLOCK = ROOT / "build" / "mux2" / "gds" / "kt_mux2.gds"


class Block:
    def __init__(self):
        assert BLOCK.is_file(), f"{BLOCK} is missing; run make SPEC=tests/cases/mux2.yaml"
        self.layout = db.Layout()
        self.layout.read(str(BLOCK))
        self.top = self.layout.top_cell()
        self.channel = self.layout.cell("kt_channel")
        placed = [each for each in self.top.each_inst() if each.cell_index == self.channel.cell_index()]
        assert len(placed) == 2
        self.lowest = min(placed, key=lambda each: each.bbox().bottom)
        self.trans = self.lowest.dcplx_trans

    def layer(self, name):
        return self.layout.layer(*shields.LAYERS[name])

    def tile(self):
        """The lowest tile's kt_channel as a cell of its own, so that an edit reaches that tile alone."""
        copy = self.layout.create_cell("kt_channel_edited")
        copy.copy_shapes(self.channel)
        for each in self.channel.each_inst():
            copy.insert(each.cell_inst)
        self.lowest.cell_index = copy.cell_index()
        return copy

    def plates(self, cell):
        """The plate over the control tracks and the plate over the well line, as shapes of the cell."""
        metal3 = list(cell.shapes(self.layer("Metal3")).each())
        low = [shape for shape in metal3 if shape.bbox().bottom == 0]
        assert len(low) == 1
        plate = low[0].bbox()
        high = [shape for shape in metal3 if shape.bbox().bottom > plate.top
                and (shape.bbox().left, shape.bbox().right) == (plate.left, plate.right)]
        assert len(high) == 1
        return low[0], high[0]

    def buses(self):
        """OUT and GUARD bus boxes of the lowest tile, in um of the block."""
        height = self.channel.dbbox().top
        boxes = sorted((shape.dbbox() for shape in self.channel.shapes(self.layer("Metal4")).each()
                        if (shape.dbbox().bottom, shape.dbbox().top) == (0, height)), key=lambda box: box.left)
        assert len(boxes) == 2
        return [self.trans * box for box in boxes]

    def well_dip(self):
        """The lowest tile's well line where it passes under the buses on Metal2, in um of the block."""
        _, high = self.plates(self.channel)
        out, _ = self.buses()
        dips = [self.trans * shape.dbbox() for shape in self.channel.shapes(self.layer("Metal2")).each()
                if high.dbbox().bottom < shape.dbbox().bottom < high.dbbox().top]
        dips = [box for box in dips if box.left < out.left and box.right > out.right and box.height() < RAIL / 2]
        assert len(dips) == 1
        return dips[0]

    def write(self, path):
        self.layout.write(str(path))
        return path


def test_block_as_built_passes(capsys):
    Block()
    code, lines = run(BLOCK, capsys, "--rows", "2")
    assert code == 0, lines
    assert lines == ["shields: pass (5 rows, 5 sensitive nets, 2 mid nodes, 16 control nets, 2 well lines)"]


def edited_tile_crossings(lines):
    """Findings on the edited tile's control tracks and well line, by bus crossed."""
    return {bus: [line for line in lines if " of kt_channel_edited at " in line and f" crosses {bus} on Metal4" in line]
            for bus in ("OUT", "GUARD")}


@pytest.mark.parametrize("edit", ["deleted", "ties cut"])
def test_block_tile_without_control_plate_fails(tmp_path, capsys, edit):
    block = Block()
    tile = block.tile()
    low, _ = block.plates(tile)
    if edit == "deleted":
        tile.shapes(block.layer("Metal3")).erase(low)
    else:
        plate = low.dbbox()
        vias = tile.shapes(block.layer("Via2"))
        ties = [shape for shape in vias.each() if plate.contains(shape.dbbox().center()) and shape.dbbox().top <= RAIL]
        assert len(ties) > 1
        for shape in ties:
            vias.erase(shape)
    code, lines = run(block.write(tmp_path / "edited.gds"), capsys)
    assert code == 1
    found = edited_tile_crossings(lines)

    # six tracks pass under each bus, and the well line's plate hangs on the same tie
    for bus in ("OUT", "GUARD"):
        assert len(found[bus]) == 7, lines
        assert all(line.endswith("no VSS plate on Metal3 covers it") for line in found[bus])
        assert sum(line.startswith("shields: WELL of ") for line in found[bus]) == 1
    assert len(lines) == 15


def test_block_tile_without_well_plate_fails(tmp_path, capsys):
    block = Block()
    tile = block.tile()
    _, high = block.plates(tile)
    tile.shapes(block.layer("Metal3")).erase(high)
    code, lines = run(block.write(tmp_path / "edited.gds"), capsys)
    assert code == 1
    out, guard = block.buses()
    dip = block.well_dip()
    corner = block.trans * db.DPoint(0, 0)
    assert lines == [
        f"shields: WELL of kt_channel_edited at ({corner.x:.3f}, {corner.y:.3f}) on Metal2 crosses {bus} on Metal4: "
        f"({box.left:.3f}, {dip.bottom:.3f})-({box.right:.3f}, {dip.top:.3f}) uncovered, no VSS plate on Metal3 covers it"
        for bus, box in (("GUARD", guard), ("OUT", out))
    ] + ["shields: fail (2 findings)"]


@pytest.mark.parametrize("uncovered", [0.5, 1.0], ids=["half", "whole"])
def test_block_tile_plate_shrunk_past_out_fails(tmp_path, capsys, uncovered):
    block = Block()
    tile = block.tile()
    low, _ = block.plates(tile)
    out, _ = block.buses()
    edge = out.left + uncovered * out.width()
    box = low.dbbox()
    low.dbox = db.DBox((block.trans.inverted() * db.DPoint(edge, 0)).x, box.bottom, box.right, box.top)
    code, lines = run(block.write(tmp_path / "shrunk.gds"), capsys)
    assert code == 1
    found = edited_tile_crossings(lines)
    assert found["GUARD"] == []
    assert len(found["OUT"]) == 6 and len(lines) == 7, lines
    assert all(f": ({out.left:.3f}, " in line and f")-({edge:.3f}, " in line for line in found["OUT"])


def first_clear(block, names, candidates):
    """The first box that lies at least 0.3 um from every shape on the named layers of the block."""
    dbu = block.layout.dbu
    drawn = db.Region()
    for name in names:
        drawn += db.Region(block.top.begin_shapes_rec(block.layer(name)))
    for box in candidates:
        if drawn.interacting(db.Region(box.to_itype(dbu)).sized(round(0.3 / dbu))).is_empty():
            return box
    return None


# the wire ends inside the row, clear of the cells' rails, which would join it to VDD and VSS
@pytest.mark.parametrize("metal, near", [
    ("Metal1", ("Metal1", "Via1")),
    ("Metal3", ("Via2", "Metal3", "Via3")),
])
def test_block_sensitive_wire_over_row_fails(tmp_path, capsys, metal, near):
    block = Block()
    row = shields.rows(block.layout, block.top)[0].box.to_dtype(block.layout.dbu)

    # the first place from the row's west end where the wire touches nothing
    places = (row.left + 0.5 + step * 0.05 for step in range(round(row.width() / 0.05)))
    wire = first_clear(block, near, (db.DBox(x - 0.1, row.bottom + 1.0, x + 0.1, row.top - 1.0) for x in places))
    assert wire is not None
    block.top.shapes(block.layer(metal)).insert(wire)
    block.top.shapes(block.layer(metal + ".text")).insert(db.DText("PAD", wire.center().x, wire.center().y))
    code, lines = run(block.write(tmp_path / "wire.gds"), capsys)
    assert code == 1
    assert len(lines) == 2, lines
    assert lines[0].startswith(f"shields: PAD on {metal} over the row at ({row.left:.3f}, {row.bottom:.3f})-"), lines
    # the finding names the part of the wire over the row; the first clear place may lie at the
    # row's east end, with the wire partly past it
    over = wire & row
    assert f": ({over.left:.3f}, {over.bottom:.3f})-({over.right:.3f}, {over.top:.3f}) uncovered, " in lines[0]


def test_block_control_wire_across_out_fails(tmp_path, capsys):
    block = Block()
    out, _ = block.buses()
    low, high = block.plates(block.channel)

    # the lowest height between the two plates of the lowest tile where a wire touches nothing
    heights = (step * 0.1 for step in range(round(low.dbbox().top * 10) + 2, round(high.dbbox().bottom * 10) - 1))
    wire = first_clear(block, ("Metal2", "Via1", "Via2"),
                       (block.trans * db.DBox(out.left - 1.0, y - 0.15, out.right + 1.0, y + 0.15) for y in heights))
    assert wire is not None
    block.top.shapes(block.layer("Metal2")).insert(wire)
    block.top.shapes(block.layer("Metal2.text")).insert(db.DText("CA", wire.left + 0.1, wire.center().y))
    code, lines = run(block.write(tmp_path / "across.gds"), capsys)
    assert code == 1
    assert lines == [
        f"shields: CA on Metal2 crosses OUT on Metal4: ({out.left:.3f}, {wire.bottom:.3f})-({out.right:.3f}, "
        f"{wire.top:.3f}) uncovered, no VSS plate on Metal3 covers it",
        "shields: fail (1 findings)",
    ]
