import math
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from kirtile.checks import rules

ROOT = Path(__file__).resolve().parent.parent
DBU = 0.001


class Sketch:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell("top")

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*rules.LAYERS[layer])
        self.cell.shapes(index).insert(db.DBox(left, bottom, right, top))

    def n_plus(self, left, bottom, right, top):
        self.box("Activ", left, bottom, right, top)

    def tie(self, left, bottom, right, top, contacted=True):
        self.box("Activ", left, bottom, right, top)
        self.box("pSD", left - 0.03, bottom - 0.03, right + 0.03, top + 0.03)
        if contacted:
            x, y = (left + right) / 2, (bottom + top) / 2
            self.box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)

    def write(self, path):
        self.layout.write(str(path))
        return path


# the check reads a distance never short and at most 0.12 % long
def read_as(figure, true):
    return true - 0.002 <= figure <= true * 1.0013


def run(path):
    result = subprocess.run([sys.executable, "-m", "kirtile.checks.rules", str(path)], cwd=ROOT,
                            capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


def test_hand_calculation(tmp_path):
    # the far corner (7, 13) lies sqrt(6^2 + 12^2) = 13.416 um from the tie's corner (1, 1)
    sketch = Sketch()
    sketch.tie(0, 0, 1, 1)
    sketch.n_plus(2, 2, 7, 13)
    findings, _, count, worst, place = rules.check(sketch.write(tmp_path / "hand.gds"))
    assert findings == []
    assert count == 1
    assert read_as(worst, math.hypot(6, 12))
    assert place.startswith("(6.9")


@pytest.mark.parametrize("corner, passes", [((12.97, 16.96), True), ((13.03, 17.04), False)])
def test_just_inside_and_past_the_limit(tmp_path, corner, passes):
    # the far corner is 19.95 or 20.05 um from the tie's corner (1, 1)
    sketch = Sketch()
    sketch.tie(0, 0, 1, 1)
    sketch.n_plus(2, 2, *corner)
    code, output = run(sketch.write(tmp_path / "limit.gds"))
    true = math.hypot(corner[0] - 1, corner[1] - 1)
    if passes:
        assert code == 0, output
        found = re.search(r"rules: pass top \(LU.b: 1 N\+ regions, worst ([\d.]+) um", output)
    else:
        assert code == 1, output
        found = re.search(r"LU.b: N\+ Activ \(2.000, 2.000\)-\(13.030, 17.040\) lies up to ([\d.]+) um", output)
    assert found, output
    assert read_as(float(found.group(1)), true)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_region_in_both_orders(tmp_path, order):
    # regions 15 and 18 um east of a tie that spans their height
    sketch = Sketch()
    sketch.tie(0, 0, 1, 10)
    regions = [(14, 5, 16, 5.5), (17, 0, 19, 0.5)]
    for index in order:
        sketch.n_plus(*regions[index])
    findings, _, count, worst, place = rules.check(sketch.write(tmp_path / "order.gds"))
    assert findings == []
    assert count == 2
    assert read_as(worst, 18.0)
    assert place.startswith("(18.99")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_nearest_tie_in_both_orders(tmp_path, order):
    # ties 24 um west and 12 um east of the region's far edges
    sketch = Sketch()
    ties = [(-25, 0, -24, 1), (12, 0, 13, 1)]
    for index in order:
        sketch.tie(*ties[index])
    sketch.n_plus(0, 0, 1, 1)
    findings, _, _, worst, _ = rules.check(sketch.write(tmp_path / "nearest.gds"))
    assert findings == []
    assert read_as(worst, 12.0)


def test_uncontacted_tie_does_not_count(tmp_path):
    sketch = Sketch()
    sketch.tie(0, 0, 1, 1, contacted=False)
    sketch.n_plus(2, 0, 3, 1)
    code, output = run(sketch.write(tmp_path / "bare.gds"))
    assert code == 1
    assert "lies no substrate tie" in output


def test_tie_in_nwell_does_not_count(tmp_path):
    sketch = Sketch()
    sketch.tie(0, 0, 1, 1)
    sketch.box("NWell", -1, -1, 2, 2)
    sketch.tie(30, 0, 31, 1)
    sketch.n_plus(5, 0, 6, 1)
    findings, _, _, worst, _ = rules.check(sketch.write(tmp_path / "well.gds"))
    assert len(findings) == 1
    assert read_as(worst, 25.0)


def test_n_plus_in_nwell_is_not_judged(tmp_path):
    sketch = Sketch()
    sketch.tie(0, 0, 1, 1)
    sketch.n_plus(40, 0, 41, 1)
    sketch.box("NWell", 39, -1, 42, 2)
    findings, _, count, worst, _ = rules.check(sketch.write(tmp_path / "ntap.gds"))
    assert (findings, count, worst) == ([], 0, 0.0)


def test_every_region_past_the_limit_is_listed(tmp_path):
    sketch = Sketch()
    sketch.tie(0, 0, 1, 1)
    sketch.n_plus(30, 0, 31, 1)
    sketch.n_plus(0, 40, 1, 41)
    sketch.n_plus(5, 0, 6, 1)
    findings, _, count, worst, _ = rules.check(sketch.write(tmp_path / "many.gds"))
    assert count == 3
    assert len(findings) == 2
    assert read_as(worst, 40.0)


def test_missing_file_fails(tmp_path):
    code, output = run(tmp_path / "none.gds")
    assert code == 2
    assert "no such file" in output


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58garbled")
    code, output = run(path)
    assert code == 2
    assert "rules: fail" in output


def test_layout_without_activ_fails(tmp_path):
    sketch = Sketch()
    sketch.box("Cont", 0, 0, 0.16, 0.16)
    code, output = run(sketch.write(tmp_path / "empty.gds"))
    assert code == 2
    assert "no Activ layer" in output
