import json
import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from kirtile import spec as specification
from kirtile.sizing import decap

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "obs8.yaml"
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "pSD": (14, 0), "NWell": (31, 0), "MIM": (36, 0), "ThickGateOx": (44, 0)}
EDGES = {
    "GUARD": ("Metal3", "top"),
    "VGH": ("Metal3", "bottom"),
    "VGL": ("Metal3", "bottom"),
    "IBIAS": ("Metal3", "bottom"),
    "VDD": ("Metal2", "left"),
    "VSS": ("Metal2", "left"),
}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH")
    folder = tmp_path_factory.mktemp("rails")
    spec = specification.load(SPEC)
    (folder / "spec.json").write_text(json.dumps(spec))
    scratch = folder / "tmp"
    scratch.mkdir()
    environment = dict(os.environ, TMPDIR=str(scratch),
                       KLAYOUT_PATH=str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"))
    command = ["klayout", "-zz", "-rd", f"spec_path={folder / 'spec.json'}", "-rd", f"out={folder}",
               "-rd", "only=kt_mirror_n,kt_mirror_p,kt_rails", "-r", str(ROOT / "kirtile" / "layout" / "cells.py")]
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    layout = db.Layout()
    layout.read(str(folder / "kt_rails.gds"))
    return spec, layout, json.loads((folder / "kt_rails.json").read_text())


def region(layout, name):
    """The layer's shapes in kt_rails and below it, the mirror cells left out."""
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    shapes = layout.cell("kt_rails").begin_shapes_rec(index)
    shapes.unselect_cells("kt_mirror_*")
    return db.Region(shapes).merged()


def test_pins_on_their_edges(built):
    _, _, abstract = built
    left, bottom, right, top = abstract["bbox"]
    assert (left, bottom) == (0.0, 0.0)
    assert {pin["name"] for pin in abstract["pins"]} == set(EDGES)
    for pin in abstract["pins"]:
        layer, edge = EDGES[pin["name"]]
        box = pin["box"]
        assert pin["layer"] == layer, pin
        touches = {"top": box[3] == pytest.approx(top), "bottom": box[1] == pytest.approx(bottom),
                   "left": box[0] == pytest.approx(left)}
        assert touches[edge], f"{pin['name']} does not touch the {edge} edge: {box}"


def test_four_pmos_diodes_outside_the_mirrors(built):
    spec, layout, _ = built
    gates = region(layout, "GatPoly") & region(layout, "Activ")
    assert gates.count() == 4
    assert (gates - region(layout, "pSD")).is_empty()
    assert (gates - region(layout, "NWell")).is_empty()
    assert (gates & region(layout, "ThickGateOx")).is_empty()
    rails = spec["rails"]
    for gate in gates.each():
        box = gate.bbox()
        assert (box.width() * layout.dbu, box.height() * layout.dbu) == pytest.approx(
            (rails["diode_l_um"], rails["diode_w_um"]))


def test_two_mim_areas_of_the_decap_size(built):
    spec, layout, _ = built
    width, length = decap(spec["rails"]["decap_pf"])
    areas = list(region(layout, "MIM").each())
    assert len(areas) == 2
    for area in areas:
        box = area.bbox()
        assert area.is_box()
        assert (box.width() * layout.dbu, box.height() * layout.dbu) == pytest.approx((width, length))
