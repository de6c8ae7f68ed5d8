import json
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

from kirtile import planner
from kirtile import spec as specification

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SMALL = CASES / "planner" / "kt_channel.json"
RAILS = CASES / "planner" / "kt_rails.json"
OBS8 = ROOT / "build" / "obs8" / "cells"
CONTROLS = ["CA", "CAN", "CB", "CBN", "CS", "CSN", "CW", "CWN"]
EPSILON = 1e-6


def mux2():
    return specification.load(CASES / "mux2.yaml")


def abstract():
    return json.loads(SMALL.read_text())


def cells(tmp_path, text, rails=None):
    """A cells folder holding the given tile abstract text and the small rails abstract,
    or no tile abstract for None."""
    directory = tmp_path / "cells"
    directory.mkdir()
    if text is not None:
        (directory / "kt_channel.json").write_text(text)
    (directory / "kt_rails.json").write_text(RAILS.read_text() if rails is None else rails)
    return directory


def source(name, tmp_path):
    if name == "small":
        return cells(tmp_path, SMALL.read_text())
    if not (OBS8 / "kt_channel.json").exists():
        pytest.fail(f"{OBS8 / 'kt_channel.json'} is missing; run make first")
    return OBS8


def place(box, instance):
    """Where the instance puts a box of the abstract."""
    left, bottom, right, top = box
    y = instance["origin"][1]
    if instance["orientation"] == "MX":
        return [left, y - top, right, y - bottom]
    return [left, y + bottom, right, y + top]


def run_planner(*args):
    command = [sys.executable, "-m", "kirtile.planner", *map(str, args)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


@pytest.mark.parametrize("count, orientations", [(2, ["R0", "MX"]), (3, ["R0", "MX", "R0"])])
def test_tiles_stack_upward(tmp_path, count, orientations):
    data = abstract()
    placement = planner.plan(mux2(), cells(tmp_path, SMALL.read_text()), count)
    height = data["bbox"][3]
    instances = placement["instances"]
    block_pins = {pin["name"]: pin for pin in placement["pins"]}

    assert placement["name"] == f"kt_mux{count}"
    assert [instance["name"] for instance in instances] == [f"x{index}" for index in range(count)] + ["xrails"]
    assert [instance["orientation"] for instance in instances] == orientations + ["R0"]

    for index, instance in enumerate(instances[:-1]):
        nets = {"IN": f"IN{index}", "OUT": "OUT", "GUARD": "GUARD", "VDD": "VDD", "VSS": "VSS"}
        nets.update({control: f"{control}{index}" for control in CONTROLS})
        assert instance["cell"] == "kt_channel"
        assert instance["pins"] == nets

        bottom, top = index * height, (index + 1) * height
        assert place(data["bbox"], instance)[1::2] == pytest.approx([bottom, top])
        for pin in data["pins"]:
            box = place(pin["box"], instance)
            assert bottom - EPSILON <= box[1] and box[3] <= top + EPSILON, f"{instance['name']} {pin['name']}"

        # mirrored about the tile's own mid-line
        left, low, right, high = next(pin["box"] for pin in data["pins"] if pin["name"] == "IN")
        upright = [left, bottom + low, right, bottom + high]
        middle = (bottom + top) / 2
        mirrored = [left, 2 * middle - upright[3], right, 2 * middle - upright[1]]
        expected = mirrored if instance["orientation"] == "MX" else upright
        assert block_pins[f"IN{index}"]["box"] == pytest.approx(expected)


@pytest.mark.parametrize("name", ["small", "obs8"])
@pytest.mark.parametrize("count", [2, 3, 4, 5])
def test_rails_alternate_and_reach_their_spines(tmp_path, name, count):
    directory = source(name, tmp_path)
    data = json.loads((directory / "kt_channel.json").read_text())
    placement = planner.plan(mux2(), directory, count)
    height = data["bbox"][3]
    supply = {pin["name"]: pin["box"] for pin in data["pins"] if pin["name"] in ("VDD", "VSS")}

    rails = sorted((route for route in placement["routes"] if route["layer"] == "Metal2" and route["path"][0][1] >= 0),
                   key=lambda route: route["path"][0][1])
    spans = [(rail["path"][0][1] - rail["width"] / 2, rail["path"][0][1] + rail["width"] / 2) for rail in rails]
    assert [rail["net"] for rail in rails] == [("VSS", "VDD")[index % 2] for index in range(count + 1)]
    assert rails[-1]["net"] == ("VDD" if count % 2 else "VSS")
    assert spans[0][0] == pytest.approx(0.0)
    assert spans[-1][1] == pytest.approx(count * height)

    # each supply pin lies under a rail of its own net
    for instance in placement["instances"][:-1]:
        for net, box in supply.items():
            box = place(box, instance)
            covered = [rail for rail, (low, high) in zip(rails, spans)
                       if rail["net"] == net and low - EPSILON <= box[1] and box[3] <= high + EPSILON]
            assert covered, f"{instance['name']}: no {net} rail over its {net} pin"

    spines = {route["net"]: route for route in placement["routes"]
              if route["layer"] == "Metal3" and route["net"] in ("VDD", "VSS")}
    assert sorted(spines) == ["VDD", "VSS"]
    extent = {net: (spine["path"][0][0] - spine["width"] / 2, spine["path"][0][0] + spine["width"] / 2)
              for net, spine in spines.items()}
    other = {"VDD": "VSS", "VSS": "VDD"}

    stack_vias = [via for via in placement["vias"] if via["box"][1] >= -EPSILON]
    assert len(stack_vias) == count + 1
    for rail, (low, high) in zip(rails, spans):
        start, end = rail["path"]
        assert start[1] == end[1]
        assert start[0] == pytest.approx(extent[rail["net"]][0])
        assert end[0] == pytest.approx(0.0)
        vias = [via for via in placement["vias"]
                if via["net"] == rail["net"] and via["box"][1::2] == pytest.approx([low, high])]
        assert len(vias) == 1, f"{rail['net']} rail at {start[1]}"
        assert vias[0]["via"] == "Via2"
        assert vias[0]["box"][0::2] == pytest.approx(extent[rail["net"]])

    for via in placement["vias"]:
        if via["net"] not in other:
            continue
        left, right = extent[other[via["net"]]]
        assert via["box"][2] <= left + EPSILON or via["box"][0] >= right - EPSILON, via


@pytest.mark.parametrize("count", [2, 3, 16])
def test_one_block_pin_per_port(tmp_path, count):
    placement = planner.plan(mux2(), cells(tmp_path, SMALL.read_text()), count)
    names = [pin["name"] for pin in placement["pins"]]
    expected = ([f"IN{index}" for index in range(count)] + ["OUT", "GUARD", "VGH", "VGL", "IBIAS", "VDD", "VSS"]
                + [f"{control}{index}" for index in range(count) for control in CONTROLS])

    assert sorted(placement["ports"]) == sorted(expected)
    assert Counter(names) == Counter(placement["ports"])
    assert len(set(names)) == len(names)


def without(name):
    data = abstract()
    data["pins"] = [pin for pin in data["pins"] if pin["name"] != name]
    return json.dumps(data)


def shifted(dx, dy):
    data = abstract()
    left, bottom, right, top = data["bbox"]
    data["bbox"] = [left + dx, bottom + dy, right + dx, top + dy]
    return json.dumps(data)


BROKEN = [
    pytest.param(None, id="missing"),
    pytest.param('{"cell": "kt_channel", "bbox": [0.0, 0.0,', id="truncated"),
    pytest.param("", id="empty"),
    pytest.param(without("CA"), id="no CA pin"),
    pytest.param(without("CSN"), id="no CSN pin"),
    pytest.param(without("CWN"), id="no CWN pin"),
    pytest.param(shifted(0.5, 0.0), id="east of origin"),
    pytest.param(shifted(0.0, -1.0), id="below origin"),
]


@pytest.mark.parametrize("text", BROKEN)
def test_broken_abstract_raises(tmp_path, text):
    with pytest.raises(planner.PlanError):
        planner.plan(mux2(), cells(tmp_path, text))


@pytest.mark.parametrize("text", BROKEN)
def test_cli_refuses_broken_abstract(tmp_path, text):
    out = tmp_path / "out" / "placement.json"
    result = run_planner(CASES / "mux2.yaml", "--cells", cells(tmp_path, text), "--out", out)

    assert result.returncode != 0
    assert result.stderr.startswith("planner:"), result.stderr
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("text", [
    pytest.param("[]", id="list"),
    pytest.param(json.dumps({"cell": "kt_channel", "pins": abstract()["pins"]}), id="no bbox"),
])
def test_abstract_of_wrong_shape_raises(tmp_path, text):
    with pytest.raises(planner.PlanError):
        planner.plan(mux2(), cells(tmp_path, text))


@pytest.mark.parametrize("count", [1, 17])
def test_cli_refuses_channel_count(tmp_path, count):
    out = tmp_path / "out" / "placement.json"
    directory = cells(tmp_path, SMALL.read_text())
    result = run_planner(CASES / "mux2.yaml", "--cells", directory, "--out", out, "--channels", count)

    assert result.returncode != 0
    assert result.stderr.startswith("planner:"), result.stderr
    assert not (tmp_path / "out").exists()


def test_cli_writes_placement(tmp_path):
    out = tmp_path / "out" / "placement.json"
    directory = cells(tmp_path, SMALL.read_text())
    result = run_planner(CASES / "mux2.yaml", "--cells", directory, "--out", out, "--channels", 3, "--name", "kt_abut")

    assert result.returncode == 0, result.stderr
    assert json.loads(out.read_text()) == planner.plan(mux2(), directory, 3, "kt_abut")
    assert sorted(path.name for path in out.parent.iterdir()) == ["placement.json"]


def plain_abstract(*dropped):
    data = abstract()
    gone = {"GUARD", "CB", "CBN", "CS", "CSN", "CW", "CWN"} | set(dropped)
    data["pins"] = [pin for pin in data["pins"] if pin["name"] not in gone]
    return json.dumps(data)


def test_plain_tile_has_two_controls_and_no_guard(tmp_path):
    placement = planner.plan(mux2(), cells(tmp_path, plain_abstract()))

    assert placement["ports"] == ["IN0", "IN1", "OUT", "CA0", "CAN0", "CA1", "CAN1", "VDD", "VSS"]
    assert {pin["name"] for pin in placement["pins"]} == set(placement["ports"])
    for instance in placement["instances"]:
        assert set(instance["pins"]) == {"IN", "OUT", "CA", "CAN", "VDD", "VSS"}


def test_plain_tile_without_its_complement_control_raises(tmp_path):
    with pytest.raises(planner.PlanError, match="CAN"):
        planner.plan(mux2(), cells(tmp_path, plain_abstract("CAN")))


def rails_route(placement, net):
    found = [route for route in placement["routes"] if route["net"] == net and route["path"][-1][1] < 0]
    assert len(found) == 1, f"{net}: {len(found)} routes below the stack"
    return found[0]


@pytest.mark.parametrize("name", ["small", "obs8"])
def test_rails_sit_below_the_stack_and_join_guard_and_supplies(tmp_path, name):
    directory = source(name, tmp_path)
    tile = json.loads((directory / "kt_channel.json").read_text())
    rails = json.loads((directory / "kt_rails.json").read_text())
    placement = planner.plan(mux2(), directory, 2)
    instance = placement["instances"][-1]
    pins = {pin["name"]: pin for pin in rails["pins"]}
    tile_pins = {pin["name"]: pin for pin in tile["pins"]}

    assert instance["cell"] == "kt_rails" and instance["orientation"] == "R0"
    assert instance["origin"] == pytest.approx([0.0, -planner.RAILS_GAP - rails["bbox"][3]])
    assert instance["pins"] == {net: net for net in planner.RAILS_PINS}

    # guard bus from the stack's bottom to the rails' pin
    route = rails_route(placement, "GUARD")
    guard = place(pins["GUARD"]["box"], instance)
    bus = tile_pins["GUARD"]["box"]
    assert route["layer"] == tile_pins["GUARD"]["layer"]
    assert route["path"][0] == pytest.approx([(bus[0] + bus[2]) / 2, 0.0])
    assert route["path"][-1][0] == pytest.approx((guard[0] + guard[2]) / 2)
    if pins["GUARD"]["layer"] == route["layer"]:
        assert guard[1] <= route["path"][-1][1] <= guard[3]
    else:
        via = [via for via in placement["vias"] if via["net"] == "GUARD"]
        assert len(via) == 1 and via[0]["box"][1] == pytest.approx(guard[3])
        assert via[0]["box"][1] <= route["path"][-1][1] <= via[0]["box"][3]

    # supplies from the spines, each through one via at its spine
    spines = {route["net"]: route["path"][0][0] for route in placement["routes"]
              if route["layer"] == "Metal3" and route["net"] in ("VDD", "VSS")}
    for net in ("VDD", "VSS"):
        route = rails_route(placement, net)
        box = place(pins[net]["box"], instance)
        y = (box[1] + box[3]) / 2
        assert route["layer"] == "Metal2" and route["path"][0][1] == pytest.approx(y)
        assert route["path"][0][0] == pytest.approx(spines[net] - planner.SPINE / 2)
        assert box[0] <= route["path"][-1][0] <= box[2]
        vias = [via for via in placement["vias"] if via["net"] == net and via["box"][1] < 0]
        assert len(vias) == 1 and vias[0]["box"][1] == pytest.approx(box[1])
    for route in placement["routes"]:
        if route["layer"] == "Metal3" and route["net"] in ("VDD", "VSS"):
            assert route["path"][0][1] == pytest.approx(instance["origin"][1])

    # rail outputs and bias as block pins
    block = {pin["name"]: pin for pin in placement["pins"]}
    for net in ("VGH", "VGL", "IBIAS"):
        assert block[net]["box"] == pytest.approx(place(pins[net]["box"], instance))


def test_missing_rails_abstract_raises(tmp_path):
    directory = cells(tmp_path, SMALL.read_text())
    (directory / "kt_rails.json").unlink()
    with pytest.raises(planner.PlanError, match="kt_rails.json is missing"):
        planner.plan(mux2(), directory)


def test_rails_abstract_without_guard_raises(tmp_path):
    data = json.loads(RAILS.read_text())
    data["pins"] = [pin for pin in data["pins"] if pin["name"] != "GUARD"]
    with pytest.raises(planner.PlanError, match="pin GUARD is missing"):
        planner.plan(mux2(), cells(tmp_path, SMALL.read_text(), json.dumps(data)))


def test_guard_on_metals_no_via_joins_raises(tmp_path):
    data = json.loads(RAILS.read_text())
    for pin in data["pins"]:
        if pin["name"] == "GUARD":
            pin["layer"] = "Metal1"
    with pytest.raises(planner.PlanError, match="no single via"):
        planner.plan(mux2(), cells(tmp_path, SMALL.read_text(), json.dumps(data)))
