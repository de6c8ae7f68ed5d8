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
    assert lines == ["shields: pass (1 rows, 1 sensitive nets, 0 control nets)"]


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
    assert lines == ["shields: pass (1 rows, 1 sensitive nets, 0 control nets)"]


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
        assert lines == [f"shields: pass ({count} rows, 1 sensitive nets, 0 control nets)"]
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
    assert lines == ["shields: pass (0 rows, 1 sensitive nets, 1 control nets)"]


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
    assert lines == ["shields: pass (0 rows, 1 sensitive nets, 0 control nets)"]


def test_floating_sensitive_label_fails(tmp_path, capsys):
    sketch = Sketch()
    sketch.wire(6.0)
    sketch.cell.shapes(sketch.layer("Metal3.text")).insert(db.DText("OUT", 9.0, 0.0))
    code, lines = run(sketch.write(tmp_path / "row.gds"), capsys)
    assert code == 1
    assert lines[0] == "shields: label OUT at (9.000, 0.000) touches no Metal3 shape"


@pytest.mark.parametrize("label", ["CA0", "INX", "MID", "min"])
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


@pytest.mark.parametrize("spec, sensitive, controls, crossings", [
    ("specs/obs8.yaml", 3, 8, 12),
    ("tests/cases/plain.yaml", 2, 2, 2),
], ids=["tee", "plain"])
def test_channel_plate_shields_its_control_tracks(tmp_path, capsys, spec, sensitive, controls, crossings):
    path = build_channel(ROOT / spec, tmp_path)
    code, lines = run(path, capsys)
    assert code == 0, lines
    assert lines == [f"shields: pass (0 rows, {sensitive} sensitive nets, {controls} control nets)"]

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
