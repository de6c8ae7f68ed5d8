import json
import os
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from kirtile import netlist, spec
from kirtile.layout.mirror import finger_width
from kirtile.sizing import MirrorError, mirror_rows, mirrors

ROOT = Path(__file__).resolve().parent.parent
DEFAULT = ROOT / "specs" / "obs8.yaml"
RATIO_CASE = Path(__file__).resolve().parent / "cases" / "spec" / "mirror_ratio.yaml"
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


@pytest.mark.parametrize("ratio, outputs", [(1, 1), (10, 2)])
def test_rows_are_common_centroid(ratio, outputs):
    rows = mirror_rows(ratio, outputs)
    assert len(rows) == 2
    assert len(rows[0]) == len(rows[1]) == ratio + outputs + 2
    positions = {}
    for row_index, row in enumerate(rows):
        for column, label in enumerate(row):
            positions.setdefault(label, []).append((row_index, column))
    expected = {"R": 2 * ratio, "D": 4}
    expected.update((f"O{index + 1}", 2) for index in range(outputs))
    assert {label: len(spots) for label, spots in positions.items()} == expected
    centre = ((len(rows) - 1) / 2, (len(rows[0]) - 1) / 2)
    for label, spots in positions.items():
        centroid = (sum(spot[0] for spot in spots) / len(spots), sum(spot[1] for spot in spots) / len(spots))
        assert centroid == pytest.approx(centre), label
    assert all(row[0] == row[-1] == "D" for row in rows)


@pytest.mark.parametrize("ratio", [0, 17, 2.5, True])
def test_ratio_out_of_range_is_refused(ratio):
    with pytest.raises(MirrorError):
        mirror_rows(ratio, 1)


def test_spec_refuses_ratio_17():
    with pytest.raises(spec.SpecError, match="^rails.ratio: 17 is outside 1 to 16$"):
        spec.load(RATIO_CASE)
    result = subprocess.run([sys.executable, "-m", "kirtile.spec", str(RATIO_CASE)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "rails.ratio: 17 is outside 1 to 16" in result.stderr


@pytest.mark.parametrize("width, fingers, finger", [(0.5, 1, 0.5), (0.5, 2, 0.25), (2.0, 3, 0.665), (10.0, 8, 1.25)])
def test_finger_width(width, fingers, finger):
    assert finger_width(width, fingers) == pytest.approx(finger)


# a finger without contacts, one under the kit's minimum, and three fingers 1% short
@pytest.mark.parametrize("width, fingers", [(0.5, 3), (0.5, 4), (1.0, 3), (0.5, 0)])
def test_finger_width_refused(width, fingers):
    with pytest.raises(MirrorError):
        finger_width(width, fingers)


def extracted(gds, name):
    """Widths of the devices in the layout by drain and gate net, drain being the terminal off the rail."""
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

    found = {}
    for device in l2n.netlist().circuit_by_name(name).each_device():
        source, gate, drain = (device.net_for_terminal(terminal).name for terminal in (0, 1, 2))
        found.setdefault((drain if source == "VSS" else source, gate), []).append(device.parameter("W"))
    return found


def build(tmp_path, loaded, only):
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH")
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"
    spec_path = tmp_path / "spec.json"
    spec_path.write_text(json.dumps(loaded))
    scratch = tmp_path / "scratch"
    scratch.mkdir()
    environment = dict(os.environ, KLAYOUT_PATH=f"{pdk}/ihp-sg13g2/libs.tech/klayout", TMPDIR=str(scratch))
    command = ["klayout", "-zz", "-rd", f"spec_path={spec_path}", "-rd", f"out={tmp_path}", "-rd", f"only={only}",
               "-r", str(ROOT / "kirtile" / "layout" / "cells.py")]
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr


def units(loaded, name):
    """Unit count of a mirror's netlist by drain and gate net."""
    text = netlist.mirror(netlist.environment(), name, loaded["ring"]["style"], *mirrors(loaded)[name])
    return Counter((words[1], words[2]) for words in map(str.split, text.splitlines()) if words[0].startswith("x"))


def test_built_mirror_devices_match_netlist(tmp_path):
    loaded = spec.load(DEFAULT)
    build(tmp_path, loaded, "kt_mirror_n")

    expected = units(loaded, "kt_mirror_n")
    assert expected[("IN", "IN")] == 20
    assert expected[("OUT1", "IN")] == expected[("OUT2", "IN")] == 2
    found = extracted(tmp_path / "kt_mirror_n.gds", "kt_mirror_n")
    assert Counter({key: len(widths) for key, widths in found.items()}) == expected

    abstract = json.loads((tmp_path / "kt_mirror_n.json").read_text())
    left, bottom, right, top = abstract["bbox"]
    assert (left, bottom) == (0.0, 0.0)
    assert right <= 30.0
    for pin in abstract["pins"]:
        if pin["layer"] == "Metal3":
            assert pin["box"][3] == pytest.approx(top), pin["name"]
        else:
            assert pin["box"][0] == pytest.approx(0.0), pin["name"]


def test_built_two_finger_mirror_matches_netlist(tmp_path):
    loaded = spec.load(DEFAULT)
    loaded["rails"]["mirror_fingers"] = 2
    build(tmp_path, loaded, "kt_mirror_n")

    _, _, _, width, _, fingers = mirrors(loaded)["kt_mirror_n"]
    expected = units(loaded, "kt_mirror_n")
    assert expected[("IN", "IN")] == 20
    found = extracted(tmp_path / "kt_mirror_n.gds", "kt_mirror_n")
    counts = {key: len(widths) for key, widths in found.items()}
    assert counts == {key: count * fingers for key, count in expected.items()}
    for key, count in expected.items():
        assert sum(found[key]) == pytest.approx(count * width), key

    abstract = json.loads((tmp_path / "kt_mirror_n.json").read_text())
    assert [pin["name"] for pin in abstract["pins"]] == ["IN", "OUT1", "OUT2", "VDD", "VSS"]
    left, bottom, _, top = abstract["bbox"]
    assert (left, bottom) == (0.0, 0.0)
    for pin in abstract["pins"]:
        if pin["layer"] == "Metal3":
            assert pin["box"][3] == pytest.approx(top), pin["name"]
        else:
            assert pin["box"][0] == pytest.approx(0.0), pin["name"]
