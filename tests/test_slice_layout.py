import json
import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from kirtile import netlist
from kirtile import spec as specification
from kirtile.layout import slice as decoder

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "obs8.yaml"
CORRIDOR = ["A0", "A0N", "A1", "A1N", "A2", "A2N", "A3", "A3N", "EN", "NB", "VGH", "VGL"]
CONTROLS = ["CA", "CAN", "CB", "CBN", "CS", "CSN", "CW", "CWN"]
STUBS = {"kt_slice": ["B0", "B1", "B2", "B3", "EN", "NB", "VGH", "VGL"],
         "kt_addr": ["A0", "A1", "A2", "A3", "A0N", "A1N", "A2N", "A3N"]}
METAL3 = (30, 0)
UPPER = {"Via3": (49, 0), "Metal4": (50, 0)}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH")
    folder = tmp_path_factory.mktemp("slice")
    (folder / "spec.json").write_text(json.dumps(specification.load(SPEC)))
    scratch = folder / "tmp"
    scratch.mkdir()
    environment = dict(os.environ, TMPDIR=str(scratch),
                       KLAYOUT_PATH=str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"))
    command = ["klayout", "-zz", "-rd", f"spec_path={folder / 'spec.json'}", "-rd", f"out={folder}",
               "-rd", "only=kt_channel,kt_slice,kt_addr", "-r", str(ROOT / "kirtile" / "layout" / "cells.py")]
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr
    cells = {}
    for name in ("kt_channel", "kt_slice", "kt_addr"):
        layout = db.Layout()
        layout.read(str(folder / f"{name}.gds"))
        abstract = json.loads((folder / f"{name}.json").read_text())
        cells[name] = (layout, abstract, {pin["name"]: pin for pin in abstract["pins"]})
    return cells


def region(layout, name, numbers):
    index = layout.find_layer(*numbers)
    if index is None:
        return db.Region()
    return db.Region(layout.cell(name).begin_shapes_rec(index))


def test_template_reader_matches_jinja():
    library = netlist.cells(specification.load(SPEC))
    for name in ("kt_slice", "kt_addr"):
        rendered = {}
        for line in library[name].splitlines():
            words = line.split()
            if words and words[0].lower().startswith("x"):
                model = next(k for k, word in enumerate(words) if word.startswith("sg13"))
                rendered[words[0]] = (words[1:model], words[model])
        assert decoder.instances(name) == rendered, name


def test_height_and_control_pins_match_the_channel(built):
    _, channel, channel_pins = built["kt_channel"]
    _, slice_abstract, slice_pins = built["kt_slice"]
    assert slice_abstract["bbox"][:2] == [0.0, 0.0]
    assert slice_abstract["bbox"][3] == pytest.approx(channel_pins["VDD"]["box"][3])
    for net in CONTROLS:
        box, theirs = slice_pins[net]["box"], channel_pins[net]["box"]
        assert slice_pins[net]["layer"] == "Metal3"
        assert box[0] == pytest.approx(0.0) and box[2] == pytest.approx(0.29), net
        assert (box[1], box[3]) == pytest.approx((theirs[1], theirs[3])), net


@pytest.mark.parametrize("name", ["kt_slice", "kt_addr"])
def test_no_metal4_or_via3(built, name):
    layout, _, _ = built[name]
    for layer, numbers in UPPER.items():
        assert region(layout, name, numbers).is_empty(), f"{name} holds {layer}"


@pytest.mark.parametrize("name", ["kt_slice", "kt_addr"])
def test_tracks_in_order_at_the_corridor_pitch(built, name):
    _, abstract, _ = built[name]
    tracks = abstract["tracks"]
    assert tracks["width"] == pytest.approx(0.3)
    assert list(tracks["x"]) == CORRIDOR
    x = list(tracks["x"].values())
    assert [right - left for left, right in zip(x, x[1:])] == pytest.approx([0.8] * (len(x) - 1))
    assert tracks == built["kt_slice"][1]["tracks"]


@pytest.mark.parametrize("name", ["kt_slice", "kt_addr"])
def test_stubs_cross_every_track_alone(built, name):
    layout, abstract, pins = built[name]
    x = abstract["tracks"]["x"].values()
    left, right = min(x) - 0.5, max(x) + 0.5
    centres = []
    stubs = db.Region()
    for net in STUBS[name]:
        box = pins[net]["box"]
        assert pins[net]["layer"] == "Metal3"
        assert box[0] <= left + 1e-6 and box[2] >= right - 1e-6, net
        assert box[3] - box[1] == pytest.approx(0.4), net
        centres.append((box[1] + box[3]) / 2)
        stubs.insert(db.Box(*[round(value * 1000) for value in box]))
    centres.sort()
    assert min(upper - lower for lower, upper in zip(centres, centres[1:])) >= 0.8 - 1e-6
    band = db.Region(db.Box(round(left * 1000), -10 ** 7, round(right * 1000), 10 ** 7))
    assert ((region(layout, name, METAL3) & band) - stubs).is_empty()
