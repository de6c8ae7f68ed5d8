import json
import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from kirtile.checks import rings

ROOT = Path(__file__).resolve().parent.parent
PITCH = 5.0
DBU = 0.001
INNER = (-2.0, -2.0, 6.0, 2.6)
OUTER = (-4.0, -4.0, 8.0, 4.6)


def box(left, bottom, right, top):
    return db.DBox(left, bottom, right, top).to_itype(DBU)


def band(frame, half):
    """A closed band of the given half width centred on a rectangular frame."""
    left, bottom, right, top = frame
    outside = db.Region(box(left - half, bottom - half, right + half, top + half))
    return outside - db.Region(box(left + half, bottom + half, right - half, top - half))


def along(frame, position):
    """The point at a distance along the frame, counter-clockwise from its lower left corner."""
    left, bottom, right, top = frame
    width, height = right - left, top - bottom
    position %= 2 * (width + height)
    if position < width:
        return left + position, bottom
    if position < width + height:
        return right, bottom + position - width
    if position < 2 * width + height:
        return right - (position - width - height), top
    return left, top - (position - 2 * width - height)


class Sketch:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell("top")

    def add(self, name, shape, cell=None):
        (cell or self.cell).shapes(self.layout.layer(*rings.LAYERS[name])).insert(shape)

    def mos(self, x, y, cell=None):
        self.add("Activ", box(x, y, x + 1.0, y + 0.6), cell)
        self.add("GatPoly", box(x + 0.44, y - 0.2, x + 0.57, y + 0.8), cell)

    def subcell(self, name, parent=None, x=0.0, y=0.0, mirror=False):
        """A new cell placed in the parent (the top cell by default), mirrored about the x axis if asked."""
        cell = self.layout.create_cell(name)
        trans = db.DCplxTrans(1.0, 0.0, mirror, x, y)
        (parent or self.cell).insert(db.DCellInstArray(cell.cell_index(), trans))
        return cell

    def ring(self, kind, frame, start=0.5, gap=1.0, cut=False, well="loop"):
        """A 0.40 um tap ring on the frame, contacts 1 um apart but one step of gap after start."""
        activ = band(frame, 0.2)
        if cut:
            activ -= db.Region(box(frame[2] - 0.3, 0.0, frame[2] + 0.3, 0.5))
        self.add("Activ", activ)
        self.add("Metal1", activ.sized(-20))
        if kind == "p":
            self.add("pSD", activ.sized(30))
        elif well == "loop":
            self.add("NWell", band(frame, 0.51))
        else:
            self.add("NWell", box(frame[0] - 0.51, frame[1] - 0.51, frame[2] + 0.51, frame[3] + 0.51))

        length = 2 * (frame[2] - frame[0] + frame[3] - frame[1])
        positions = [start]
        position = start + gap
        while position < start + length - 0.5:
            positions.append(position)
            position += 1.0
        for position in positions:
            x, y = along(frame, position)
            self.add("Cont", box(x - 0.08, y - 0.08, x + 0.08, y + 0.08))

    def tie(self, frame, net, label=None, via=True):
        """Via1 at a frame corner and Metal2 down (VSS) or up (VDD) to a labelled rail."""
        x, y = (frame[0], frame[1]) if net == "VSS" else (frame[2], frame[3])
        rail = y - 6.0 if net == "VSS" else y + 6.0
        self.add("Metal2", box(frame[0] - 8.0, rail - 0.4, frame[2] + 8.0, rail + 0.4))
        self.add("Metal2.text", db.DText(label or net, (frame[0] + frame[2]) / 2, rail))
        self.add("Metal2", box(x - 0.15, min(y, rail), x + 0.15, max(y, rail)))
        if via:
            self.add("Via1", box(x - 0.095, y - 0.095, x + 0.095, y + 0.095))

    def write(self, path, drop=()):
        for name in drop:
            self.layout.clear_layer(self.layout.layer(*rings.LAYERS[name]))
        self.layout.write(str(path))
        return path


def ringed(style, **options):
    """One device in the rings of a style, options applied to the innermost ring."""
    sketch = Sketch()
    sketch.mos(0.0, 0.0)
    if style in ("ptap", "both"):
        sketch.ring("p", INNER, **options)
        sketch.tie(INNER, "VSS")
    if style in ("nwell", "both"):
        frame = OUTER if style == "both" else INNER
        sketch.ring("n", frame, **({} if style == "both" else options))
        sketch.tie(frame, "VDD")
    return sketch


def run_cli(path, style="ptap", pitch=PITCH, digital=()):
    command = [sys.executable, "-m", "kirtile.checks.rings", str(path), "--style", style, "--pitch", str(pitch)]
    command += [argument for name in digital for argument in ("--digital", name)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def findings(path, style="ptap", pitch=PITCH):
    return "\n".join(rings.check(path, style, pitch)[0])


@pytest.mark.parametrize("style, count", [("ptap", 1), ("nwell", 1), ("both", 2)])
def test_ringed_device_passes(tmp_path, style, count):
    result = run_cli(ringed(style).write(tmp_path / "ring.gds"), style)
    assert result.returncode == 0, result.stdout
    assert result.stdout.splitlines() == [f"rings: pass (1 devices, {count} rings)"]


def test_gap_in_ring_side_fails(tmp_path):
    result = run_cli(ringed("ptap", cut=True).write(tmp_path / "ring.gds"))
    assert result.returncode == 1
    assert "mos device at (0.505, 0.300) has no closed ptap ring around it" in result.stdout


# the corner case fails only when contacts are grown along the line, not as squares
@pytest.mark.parametrize("start", [1.0, 5.5], ids=["side", "corner"])
@pytest.mark.parametrize("step, passes", [(PITCH - 0.01, True), (PITCH + 0.01, False)])
def test_contact_step_against_pitch(tmp_path, start, step, passes):
    found = findings(ringed("ptap", start=start, gap=step).write(tmp_path / "ring.gds"))
    assert (found == "") == passes, found
    if not passes:
        assert "contact step 5.010 um along the ring exceeds pitch 5 um" in found


@pytest.mark.parametrize("changes, expected", [
    ({"via": False}, "on an unlabelled net, expected VSS"),
    ({"label": "VDD"}, "on a net carrying VDD, expected VSS"),
])
def test_ring_not_tied_to_vss_fails(tmp_path, changes, expected):
    sketch = Sketch()
    sketch.mos(0.0, 0.0)
    sketch.ring("p", INNER)
    sketch.tie(INNER, "VSS", **changes)
    assert expected in findings(sketch.write(tmp_path / "ring.gds"))


def test_both_with_only_ptap_ring_fails(tmp_path):
    sketch = ringed("ptap")
    sketch.add("Activ", box(10.0, 0.0, 10.4, 2.0))
    sketch.add("NWell", box(9.69, -0.31, 10.71, 2.31))
    assert "has no closed nwell ring around it" in findings(sketch.write(tmp_path / "ring.gds"), "both")


def test_both_with_ptap_ring_outside_fails(tmp_path):
    sketch = Sketch()
    sketch.mos(0.0, 0.0)
    sketch.ring("n", INNER)
    sketch.ring("p", OUTER)
    sketch.tie(INNER, "VDD")
    sketch.tie(OUTER, "VSS")
    assert "its ptap ring is not inside its nwell ring" in findings(sketch.write(tmp_path / "ring.gds"), "both")


def test_nwell_ring_without_nwell_loop_fails(tmp_path):
    found = findings(ringed("nwell", well="plate").write(tmp_path / "ring.gds"), "nwell")
    assert "has no closed nwell ring around it" in found
    assert "has no closed NWell loop" in found


@pytest.mark.parametrize("drop, expected", [
    ("GatPoly", "missing layer GatPoly (5/0)"),
    ("pSD", "missing layer pSD (14/0)"),
    ("Metal2.text", "missing layer: no labels in the top cell"),
])
def test_missing_layer_fails(tmp_path, drop, expected):
    result = run_cli(ringed("ptap").write(tmp_path / "ring.gds", drop=(drop,)))
    assert result.returncode == 1
    assert expected in result.stdout


def test_unusable_input_exits_2(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(random.Random(8).randbytes(4096))
    for result in (run_cli(garbled), run_cli(tmp_path / "absent.gds")):
        assert result.returncode == 2, result.stdout
        assert result.stdout.splitlines()[-1] == "rings: fail (1 findings)"


@pytest.mark.parametrize("order", [(0.0, 12.0), (12.0, 0.0)])
def test_one_unringed_device_fails_in_either_order(tmp_path, order):
    sketch = Sketch()
    for x in order:
        sketch.mos(x, 0.0)
    sketch.ring("p", INNER)
    sketch.tie(INNER, "VSS")
    result = run_cli(sketch.write(tmp_path / "ring.gds"))
    assert result.returncode == 1
    assert result.stdout.splitlines() == [
        "rings: mos device at (12.505, 0.300) has no closed ptap ring around it",
        "rings: fail (1 findings)",
    ]


@pytest.mark.parametrize("build", ["obs8", "ring_ptap", "ring_nwell"])
def test_built_channel_passes(build):
    path = ROOT / "build" / build / "cells" / "kt_channel.gds"
    spec = ROOT / "build" / build / "spec.json"
    command = "make" if build == "obs8" else f"make SPEC=tests/cases/{build}.yaml"
    assert path.is_file() and spec.is_file(), f"{path} or {spec} is missing; run {command}"

    ring = json.loads(spec.read_text())["ring"]
    result = run_cli(path, ring["style"], ring["tap_pitch_um"])
    assert result.returncode == 0, result.stdout
    assert result.stdout.startswith("rings: pass ("), result.stdout


def with_logic(unringed=False):
    """A ringed device, a cell logic of one unringed device at (20, 0) and an empty cell spare at (30, 0)."""
    sketch = ringed("ptap")
    sketch.mos(0.0, 0.0, sketch.subcell("logic", x=20.0))
    sketch.add("Activ", box(0.0, 0.0, 0.4, 0.4), sketch.subcell("spare", x=30.0))
    if unringed:
        sketch.mos(12.0, 0.0)
    return sketch


@pytest.mark.parametrize("unringed, expected", [
    (False, ["rings: pass (1 devices, 1 rings, 1 digital devices left out)"]),
    (True, ["rings: mos device at (12.505, 0.300) has no closed ptap ring around it", "rings: fail (1 findings)"]),
])
def test_device_in_digital_cell_left_out(tmp_path, unringed, expected):
    result = run_cli(with_logic(unringed).write(tmp_path / "ring.gds"), digital=["logic"])
    assert result.stdout.splitlines() == expected
    assert result.returncode == (1 if unringed else 0)


@pytest.mark.parametrize("digital", [(), ("spare",)])
def test_device_outside_named_cells_judged(tmp_path, digital):
    result = run_cli(with_logic().write(tmp_path / "ring.gds"), digital=digital)
    assert result.returncode == 1
    assert result.stdout.splitlines() == [
        "rings: mos device at (20.505, 0.300) has no closed ptap ring around it",
        "rings: fail (1 findings)",
    ]


def test_digital_cell_not_in_layout_fails(tmp_path):
    result = run_cli(with_logic().write(tmp_path / "ring.gds"), digital=["logic", "logik"])
    assert result.returncode == 1
    assert result.stdout.splitlines() == ["rings: digital cell logik is not in the layout", "rings: fail (1 findings)"]


def test_digital_cell_not_placed_fails(tmp_path):
    sketch = with_logic()
    sketch.layout.create_cell("orphan")
    found = rings.check(sketch.write(tmp_path / "ring.gds"), "ptap", PITCH, "top", ["logic", "orphan"])
    assert found[0] == ["digital cell orphan is not placed in top"]


# diffusion from the top cell past the instance edge, or a top cell gate on the cell's diffusion
@pytest.mark.parametrize("layer, extra", [
    ("Activ", (20.8, 0.0, 22.0, 0.6)),
    ("GatPoly", (20.14, -0.2, 20.27, 0.8)),
], ids=["straddling", "foreign gate"])
def test_device_partly_drawn_by_digital_cell_judged(tmp_path, layer, extra):
    sketch = with_logic()
    sketch.add(layer, box(*extra))
    found, devices, _, left_out = rings.check(sketch.write(tmp_path / "ring.gds"), "ptap", PITCH, None, ["logic"])
    assert (devices, left_out) == (2, 0)
    assert len(found) == 1 and "has no closed ptap ring around it" in found[0]


def test_top_cell_named_digital_fails(tmp_path):
    result = run_cli(with_logic().write(tmp_path / "ring.gds"), digital=["logic", "top"])
    assert result.returncode == 1
    assert result.stdout.splitlines() == [
        "rings: digital cell top is the checked cell itself, the whole layout cannot be left out",
        "rings: fail (1 findings)",
    ]


# the device sits off the x axis in its cell, so a placement taken unmirrored misses it
@pytest.mark.parametrize("named", ["logic", "column"])
def test_mirrored_digital_cell_at_depth_two_left_out(tmp_path, named):
    sketch = ringed("ptap")
    column = sketch.subcell("column", x=20.0, y=4.0, mirror=True)
    sketch.mos(0.0, 1.0, sketch.subcell("logic", column, x=2.0, y=3.0))
    sketch.mos(12.0, 0.0)
    path = sketch.write(tmp_path / "ring.gds")

    judged = rings.check(path, "ptap", PITCH)[0]
    assert judged[1] == "mos device at (22.505, -0.300) has no closed ptap ring around it"
    result = run_cli(path, digital=[named])
    assert result.stdout.splitlines() == [
        "rings: mos device at (12.505, 0.300) has no closed ptap ring around it",
        "rings: fail (1 findings)",
    ]
    found, devices, _, left_out = rings.check(path, "ptap", PITCH, None, [named])
    assert (devices, left_out) == (2, 1)
