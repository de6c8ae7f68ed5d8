import json
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "build" / "obs8" / "cells"
NAMES = ["kt_tap_strip_p", "kt_tap_strip_n", "kt_tgate", "kt_tgate_b", "kt_tgate_min", "kt_channel",
         "kt_mirror_n", "kt_mirror_p", "kt_rails"]
TEXT_LAYERS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25)}
PORTS = {
    "kt_tap_strip_p": {"VSS"},
    "kt_tap_strip_n": {"VDD"},
    "kt_tgate": {"A", "B", "C", "CN", "W", "VSS"},
    "kt_tgate_b": {"A", "B", "C", "CN", "W", "VSS"},
    "kt_tgate_min": {"A", "B", "C", "CN", "W", "VSS"},
    "kt_channel": {"IN", "OUT", "GUARD", "CA", "CAN", "CB", "CBN", "CS", "CSN", "CW", "CWN", "VDD", "VSS"},
    "kt_mirror_n": {"IN", "OUT1", "OUT2", "VDD", "VSS"},
    "kt_mirror_p": {"IN", "OUT", "VDD", "VSS"},
    "kt_rails": {"GUARD", "VGH", "VGL", "IBIAS", "VDD", "VSS"},
}


def load(name):
    gds = CELLS / f"{name}.gds"
    abstract = CELLS / f"{name}.json"
    if not gds.exists() or not abstract.exists():
        pytest.fail(f"{gds} or its abstract is missing; run make first")
    layout = db.Layout()
    layout.read(str(gds))
    return layout, layout.cell(name), json.loads(abstract.read_text())


def labels(layout, cell, layer):
    index = layout.find_layer(*TEXT_LAYERS[layer])
    if index is None:
        return []
    return [(shape.text.string, shape.text.x * layout.dbu, shape.text.y * layout.dbu)
            for shape in cell.shapes(index).each() if shape.is_text()]


@pytest.mark.parametrize("name", NAMES)
def test_abstract_matches_layout(name):
    layout, cell, abstract = load(name)
    assert cell is not None
    box = cell.dbbox()
    assert abstract["bbox"] == pytest.approx([box.left, box.bottom, box.right, box.top], abs=1e-3)
    assert {pin["name"] for pin in abstract["pins"]} == PORTS[name]
    for pin in abstract["pins"]:
        left, bottom, right, top = pin["box"]
        found = [text for text in labels(layout, cell, pin["layer"])
                 if text[0] == pin["name"] and left <= text[1] <= right and bottom <= text[2] <= top]
        assert found, f"{name}: no {pin['name']} label on {pin['layer']} inside its pin box"
