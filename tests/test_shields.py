import os
import random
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

    def write(self, path):
        options = db.SaveLayoutOptions()
        options.select_cell(self.cell.cell_index())
        self.layout.write(str(path), options)
        return path


def run(path, capsys):
    code = shields.main([str(path)])
    return code, capsys.readouterr().out.splitlines()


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
    assert lines == ["shields: pass (1 rows, 1 sensitive nets)"]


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


def test_kit_inverter_row(tmp_path, capsys):
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"
    library = Path(pdk) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"
    assert library.is_file(), f"{library} is missing"

    sketch = Sketch(library)
    sketch.row(0.0, 0.0, count=2)
    sketch.wire(1.0)
    code, lines = run(sketch.write(tmp_path / "bare.gds"), capsys)
    assert code == 1
    assert "(0.750, -0.220)-(1.250, 4.170) uncovered, no VSS plate on Metal2 covers it" in lines[0]

    sketch.plate(0.5, -0.5, 1.5, 4.5)
    code, lines = run(sketch.write(tmp_path / "plated.gds"), capsys)
    assert code == 0, lines
    assert lines == ["shields: pass (1 rows, 1 sensitive nets)"]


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


def test_built_mux_passes_without_rows():
    path = ROOT / "build" / "obs8" / "gds" / "kt_mux8.gds"
    assert path.is_file(), f"{path} is missing; run make"
    command = [sys.executable, "-m", "kirtile.checks.shields", str(path)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout
    assert result.stdout.splitlines() == ["shields: pass (0 rows, 10 sensitive nets)"]
