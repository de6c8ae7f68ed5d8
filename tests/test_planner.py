import json
import re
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
SLICE = CASES / "planner" / "kt_slice.json"
ADDRESS = CASES / "planner" / "kt_addr.json"
OBS8 = ROOT / "build" / "obs8" / "cells"
CONTROLS = ["CA", "CAN", "CB", "CBN", "CS", "CSN", "CW", "CWN"]
STUBS = ["B0", "B1", "B2", "B3", "EN", "NB", "VGH", "VGL"]
EPSILON = 1e-6
SPACE = 0.21


def mux2():
    return specification.load(CASES / "mux2.yaml")


def abstract():
    return json.loads(SMALL.read_text())


def cells(tmp_path, text, rails=None, slice_text=None, address=None):
    """A cells folder holding the given tile abstract text and the small rails, slice and address
    abstracts, or no tile abstract for None."""
    directory = tmp_path / "cells"
    directory.mkdir()
    if text is not None:
        (directory / "kt_channel.json").write_text(text)
    (directory / "kt_rails.json").write_text(RAILS.read_text() if rails is None else rails)
    (directory / "kt_slice.json").write_text(SLICE.read_text() if slice_text is None else slice_text)
    (directory / "kt_addr.json").write_text(ADDRESS.read_text() if address is None else address)
    return directory


def source(name, tmp_path):
    if name == "small":
        return cells(tmp_path, SMALL.read_text())
    for name in ("kt_channel", "kt_rails", "kt_slice", "kt_addr"):
        if not (OBS8 / f"{name}.json").exists():
            pytest.fail(f"{OBS8 / name}.json is missing; run make first")
    return OBS8


def read(directory, name):
    return json.loads((Path(directory) / f"{name}.json").read_text())


def pin_boxes(data):
    return {pin["name"]: pin["box"] for pin in data["pins"]}


def named(placement, name):
    found = [each for each in placement["instances"] if each["name"] == name]
    assert len(found) == 1, name
    return found[0]


def tiles(placement):
    return [each for each in placement["instances"] if each["cell"] == "kt_channel"]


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
    assert [instance["name"] for instance in instances] == ([f"x{index}" for index in range(count)] + ["xrails"]
                                                            + [f"xd{index}" for index in range(count)] + ["xaddr"])
    assert [instance["orientation"] for instance in instances[:count + 1]] == orientations + ["R0"]

    for index, instance in enumerate(tiles(placement)):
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

    rails = sorted((route for route in placement["routes"] if route["layer"] == "Metal2"
                    and route["path"][0][1] >= 0 and route["path"][-1][0] == 0.0),
                   key=lambda route: route["path"][0][1])
    spans = [(rail["path"][0][1] - rail["width"] / 2, rail["path"][0][1] + rail["width"] / 2) for rail in rails]
    assert [rail["net"] for rail in rails] == [("VSS", "VDD")[index % 2] for index in range(count + 1)]
    assert rails[-1]["net"] == ("VDD" if count % 2 else "VSS")
    assert spans[0][0] == pytest.approx(0.0)
    assert spans[-1][1] == pytest.approx(count * height)

    # each supply pin lies under a rail of its own net
    for instance in tiles(placement):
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

    stack_vias = [via for via in placement["vias"]
                  if via["via"] == "Via2" and -EPSILON <= via["box"][1] and via["box"][3] <= count * height + EPSILON]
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


@pytest.mark.parametrize("count", [2, 3, 5, 8, 9, 16])
def test_one_block_pin_per_port(tmp_path, count):
    placement = planner.plan(mux2(), cells(tmp_path, SMALL.read_text()), count)
    names = [pin["name"] for pin in placement["pins"]]
    bits = max(1, (count - 1).bit_length())
    expected = ([f"IN{index}" for index in range(count)] + ["OUT", "GUARD"] + [f"A{bit}" for bit in range(bits)]
                + ["EN", "VGH", "VGL", "IBIAS", "VDD", "VSS"])

    assert placement["ports"] == expected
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
    # no slice, address or rails abstract is read for the plain tile
    directory = cells(tmp_path, plain_abstract())
    for name in ("kt_slice", "kt_addr", "kt_rails"):
        (directory / f"{name}.json").unlink()
    placement = planner.plan(mux2(), directory)

    assert placement["ports"] == ["IN0", "IN1", "OUT", "CA0", "CAN0", "CA1", "CAN1", "VDD", "VSS"]
    assert {pin["name"] for pin in placement["pins"]} == set(placement["ports"])
    assert [instance["cell"] for instance in placement["instances"]] == ["kt_channel", "kt_channel"]
    assert {route["layer"] for route in placement["routes"]} == {"Metal2", "Metal3"}
    assert {via["via"] for via in placement["vias"]} == {"Via2"}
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
    instance = named(placement, "xrails")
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
        assert len(vias) == 1 and vias[0]["box"][1] == pytest.approx(box[1]) and vias[0]["via"] == "Via2"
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


def corridor(directory):
    """Track centres in block coordinates."""
    width = read(directory, "kt_channel")["bbox"][2]
    return {track: width + x for track, x in read(directory, "kt_slice")["tracks"]["x"].items()}


def address_bits(count):
    return max(1, (count - 1).bit_length())


def chosen(index, bit, bits):
    if bit >= bits:
        return "EN"
    return f"A{bit}" if index >> bit & 1 else f"A{bit}N"


def net_of(track):
    return "IBIAS" if track == "NB" else track


def vias_on(placement, box, west):
    """Via3s centred on a placed stub's centre line, east of x west."""
    y = (box[1] + box[3]) / 2
    return [via for via in placement["vias"] if via["via"] == "Via3" and via["box"][0] >= west
            and (via["box"][1] + via["box"][3]) / 2 == pytest.approx(y)]


def centre(box):
    return [(box[0] + box[2]) / 2, (box[1] + box[3]) / 2]


@pytest.mark.parametrize("count", [2, 3, 8])
def test_slices_sit_east_of_their_tiles(tmp_path, count):
    directory = cells(tmp_path, SMALL.read_text())
    placement = planner.plan(mux2(), directory, count)
    width = abstract()["bbox"][2]
    tile_boxes = pin_boxes(abstract())
    slice_boxes = pin_boxes(read(directory, "kt_slice"))

    for index, tile in enumerate(tiles(placement)):
        found = named(placement, f"xd{index}")
        assert found["cell"] == "kt_slice"
        assert found["origin"] == pytest.approx([width, tile["origin"][1]])
        assert found["orientation"] == tile["orientation"]
        assert [found["pins"][net] for net in ("EN", "NB", "VGH", "VGL", "VDD", "VSS")] == \
               ["EN", "IBIAS", "VGH", "VGL", "VDD", "VSS"]
        for control in CONTROLS:
            assert found["pins"][control] == tile["pins"][control] == f"{control}{index}"
            own = place(tile_boxes[control], tile)
            east = place(slice_boxes[control], found)
            assert own[2] == pytest.approx(width) and east[0] == pytest.approx(0.0)
            assert own[1::2] == pytest.approx(east[1::2])


@pytest.mark.parametrize("name", ["small", "obs8"])
@pytest.mark.parametrize("count", [2, 3, 8, 16])
def test_each_slice_decodes_its_own_index(tmp_path, name, count):
    directory = source(name, tmp_path)
    placement = planner.plan(mux2(), directory, count)
    x = corridor(directory)
    width = read(directory, "kt_channel")["bbox"][2]
    stubs = pin_boxes(read(directory, "kt_slice"))
    bits = address_bits(count)

    decoded = set()
    for index in range(count):
        found = named(placement, f"xd{index}")
        tracks = {f"B{bit}": chosen(index, bit, bits) for bit in range(4)}
        tracks.update(EN="EN", NB="NB", VGH="VGH", VGL="VGL")
        assert {stub: found["pins"][stub] for stub in STUBS} == {stub: net_of(track) for stub, track in tracks.items()}
        for stub in STUBS:
            vias = vias_on(placement, place(stubs[stub], found), width)
            assert len(vias) == 1, f"xd{index} {stub}: {vias}"
            assert vias[0]["net"] == net_of(tracks[stub])
            assert centre(vias[0]["box"])[0] == pytest.approx(x[tracks[stub]])
            assert [vias[0]["box"][2] - vias[0]["box"][0], vias[0]["box"][3] - vias[0]["box"][1]] == \
                   pytest.approx([0.40, 0.40])
        decoded.add(tuple(found["pins"][f"B{bit}"] for bit in range(4)))
    assert len(decoded) == count


@pytest.mark.parametrize("count, index, nets", [
    (2, 0, ["A0N", "EN", "EN", "EN"]),
    (2, 1, ["A0", "EN", "EN", "EN"]),
    (3, 2, ["A0N", "A1", "EN", "EN"]),
    (8, 5, ["A0", "A1N", "A2", "EN"]),
    (8, 7, ["A0", "A1", "A2", "EN"]),
    (16, 0, ["A0N", "A1N", "A2N", "A3N"]),
    (16, 10, ["A0N", "A1", "A2N", "A3"]),
])
def test_decoder_inputs_of_one_slice(tmp_path, count, index, nets):
    placement = planner.plan(mux2(), cells(tmp_path, SMALL.read_text()), count)
    found = named(placement, f"xd{index}")

    assert [found["pins"][f"B{bit}"] for bit in range(4)] == nets


@pytest.mark.parametrize("name", ["small", "obs8"])
@pytest.mark.parametrize("count", [2, 3, 8, 16])
def test_tracks_run_up_the_corridor(tmp_path, name, count):
    directory = source(name, tmp_path)
    placement = planner.plan(mux2(), directory, count)
    x = corridor(directory)
    tile = read(directory, "kt_channel")
    width = read(directory, "kt_slice")["tracks"]["width"]
    top = count * tile["bbox"][3] + read(directory, "kt_addr")["bbox"][3]
    bottom = named(placement, "xrails")["origin"][1]
    bits = address_bits(count)

    tracks = {route["net"]: route for route in placement["routes"]
              if route["layer"] == "Metal4" and route["net"] != "GUARD"}
    used = [f"A{bit}{suffix}" for bit in range(bits) for suffix in ("", "N")] + ["EN", "IBIAS", "VGH", "VGL"]
    assert sorted(tracks) == sorted(used)
    for net, route in tracks.items():
        (x0, y0), (x1, y1) = route["path"]
        assert x0 == x1 == pytest.approx(x["NB" if net == "IBIAS" else net])
        assert route["width"] == pytest.approx(width)
        assert y1 == pytest.approx(top)
        if net in ("IBIAS", "VGH", "VGL"):
            assert y0 < bottom - SPACE
        else:
            assert y0 == pytest.approx(0.0)

    block = {pin["name"]: pin for pin in placement["pins"]}
    for net in [f"A{bit}" for bit in range(bits)] + ["EN"]:
        box = block[net]["box"]
        assert block[net]["layer"] == "Metal4"
        assert box[3] == pytest.approx(top) and box[1] < top
        assert box[0] < x[net] < box[2]


@pytest.mark.parametrize("name", ["small", "obs8"])
@pytest.mark.parametrize("count", [2, 3, 8, 9])
def test_address_inverters_sit_on_the_stack(tmp_path, name, count):
    directory = source(name, tmp_path)
    placement = planner.plan(mux2(), directory, count)
    x = corridor(directory)
    tile = read(directory, "kt_channel")
    address = read(directory, "kt_addr")
    boxes = pin_boxes(address)
    top = count * tile["bbox"][3]
    found = named(placement, "xaddr")
    bits = address_bits(count)
    near, far = ("VSS", "VDD") if count % 2 == 0 else ("VDD", "VSS")

    assert found["cell"] == "kt_addr" and found["origin"][0] == pytest.approx(tile["bbox"][2])
    assert found["orientation"] == ("R0" if count % 2 == 0 else "MX")

    # on the stack's top rail of its own net
    top_rail = [route for route in placement["routes"] if route["layer"] == "Metal2" and route["path"][-1][0] == 0.0
                and route["path"][0][1] + route["width"] / 2 == pytest.approx(top)]
    assert [route["net"] for route in top_rail] == [near]
    assert place(boxes[near], found)[1] == pytest.approx(top)

    # far rail to its spine, which reaches it
    rail = place(boxes[far], found)
    assert rail[3] == pytest.approx(top + address["bbox"][3])
    spine = next(route for route in placement["routes"] if route["layer"] == "Metal3" and route["net"] == far)
    spine_x = spine["path"][0][0]
    assert spine["path"][-1][1] == pytest.approx(rail[3])
    block = {pin["name"]: pin for pin in placement["pins"]}
    assert block[far]["box"][3] == pytest.approx(rail[3])
    routes = [route for route in placement["routes"] if route["net"] == far and route["layer"] == "Metal2"
              and route["path"][0][1] == pytest.approx(centre(rail)[1])]
    assert len(routes) == 1
    assert routes[0]["path"][0][0] == pytest.approx(spine_x - planner.SPINE / 2)
    assert routes[0]["path"][-1][0] > tile["bbox"][2]
    vias = [via for via in placement["vias"] if via["net"] == far and via["via"] == "Via2"
            and via["box"][1::2] == pytest.approx(rail[1::2])]
    assert len(vias) == 1 and centre(vias[0]["box"])[0] == pytest.approx(spine_x)

    # inputs of unused bits on EN, outputs of unused bits left open
    for bit in range(4):
        for pin, track in ((f"A{bit}", f"A{bit}" if bit < bits else "EN"), (f"A{bit}N", f"A{bit}N" if bit < bits else None)):
            vias = vias_on(placement, place(boxes[pin], found), tile["bbox"][2])
            if track is None:
                assert vias == [], pin
                assert found["pins"][pin] == pin
                continue
            assert len(vias) == 1, pin
            assert vias[0]["net"] == found["pins"][pin] == track
            assert centre(vias[0]["box"])[0] == pytest.approx(x[track])


@pytest.mark.parametrize("name", ["small", "obs8"])
def test_feeds_join_the_rails_pins_to_their_tracks(tmp_path, name):
    directory = source(name, tmp_path)
    placement = planner.plan(mux2(), directory, 8)
    rails = named(placement, "xrails")
    boxes = pin_boxes(read(directory, "kt_rails"))
    x = corridor(directory)

    for net, track in (("VGH", "VGH"), ("VGL", "VGL"), ("IBIAS", "NB")):
        feeds = [route for route in placement["routes"] if route["net"] == net and route["layer"] == "Metal3"]
        assert len(feeds) == 1, net
        path = feeds[0]["path"]
        pin = place(boxes[net], rails)
        assert pin[0] <= path[0][0] <= pin[2] and pin[1] <= path[0][1] <= pin[3]
        assert path[-1][0] == pytest.approx(x[track])
        end = path[-1][1]
        assert end < rails["origin"][1] - SPACE
        vias = [via for via in placement["vias"] if via["net"] == net and via["via"] == "Via3"
                and centre(via["box"]) == pytest.approx([x[track], end])]
        assert len(vias) == 1, net
        up = next(route for route in placement["routes"] if route["net"] == net and route["layer"] == "Metal4")
        assert up["path"][0] == pytest.approx([x[track], end])


def segments(route):
    """Boxes of a route as the tiler draws it, corners filled."""
    points = route["path"]
    half = route["width"] / 2
    boxes = []
    for index, ((x1, y1), (x2, y2)) in enumerate(zip(points, points[1:])):
        start = half if index > 0 else 0.0
        end = half if index < len(points) - 2 else 0.0
        if y1 == y2:
            low, high = sorted((x1, x2))
            low_out, high_out = (start, end) if x1 <= x2 else (end, start)
            boxes.append([low - low_out, y1 - half, high + high_out, y1 + half])
        else:
            low, high = sorted((y1, y2))
            low_out, high_out = (start, end) if y1 <= y2 else (end, start)
            boxes.append([x1 - half, low - low_out, x1 + half, high + high_out])
    return boxes


def gap(first, second):
    dx = max(first[0] - second[2], second[0] - first[2], 0.0)
    dy = max(first[1] - second[3], second[1] - first[3], 0.0)
    return (dx * dx + dy * dy) ** 0.5


def overlap(first, second):
    return min(first[2], second[2]) - max(first[0], second[0]) > EPSILON \
        and min(first[3], second[3]) - max(first[1], second[1]) > EPSILON


@pytest.mark.parametrize("name", ["small", "obs8"])
@pytest.mark.parametrize("count", [2, 3, 8, 16])
def test_new_metal_keeps_its_spacing_and_off_the_cells(tmp_path, name, count):
    directory = source(name, tmp_path)
    placement = planner.plan(mux2(), directory, count)
    tile = read(directory, "kt_channel")
    rails = named(placement, "xrails")
    rails_box = place(read(directory, "kt_rails")["bbox"], rails)
    rails_pins = pin_boxes(read(directory, "kt_rails"))
    stack = [0.0, 0.0, tile["bbox"][2], count * tile["bbox"][3]]
    feeds = ("VGH", "VGL", "IBIAS")

    shapes = {"Metal3": [], "Metal4": []}
    for route in placement["routes"]:
        if route["layer"] in shapes and route["net"] != "GUARD":
            shapes[route["layer"]] += [(route["net"], box) for box in segments(route)]
    for via in placement["vias"]:
        if via["via"] == "Via3" and via["net"] != "GUARD":
            shapes["Metal3"].append((via["net"], via["box"]))
            shapes["Metal4"].append((via["net"], via["box"]))

    for layer, boxes in shapes.items():
        for index, (net, box) in enumerate(boxes):
            assert min(box[2] - box[0], box[3] - box[1]) >= 0.20 - EPSILON, f"{layer} {net} {box}"
            for other_net, other in boxes[index + 1:]:
                if other_net != net:
                    assert gap(box, other) >= SPACE - EPSILON, f"{layer} {net} {box} against {other_net} {other}"

    # corridor and feeds clear of the tiles and kt_rails, but for the feeds' own pins
    for layer, boxes in shapes.items():
        for net, box in boxes:
            assert gap(box, stack) >= SPACE - EPSILON, f"{layer} {net} {box}"
            if layer == "Metal3" and net in feeds and overlap(box, rails_box):
                pin = place(rails_pins[net], rails)
                inside = [max(box[0], rails_box[0]), max(box[1], rails_box[1]),
                          min(box[2], rails_box[2]), min(box[3], rails_box[3])]
                assert pin[0] - EPSILON <= inside[0] and inside[2] <= pin[2] + EPSILON \
                    and pin[1] - EPSILON <= inside[1] and inside[3] <= pin[3] + EPSILON, f"{net} {box}"
            else:
                assert gap(box, rails_box) >= SPACE - EPSILON, f"{layer} {net} {box}"


def edited(path, change):
    data = json.loads(path.read_text())
    change(data)
    return json.dumps(data)


def drop_track(name):
    def change(data):
        del data["tracks"]["x"][name]
    return change


def set_track(name, value):
    def change(data):
        data["tracks"]["x"][name] = value
    return change


def set_key(key, value):
    def change(data):
        data[key] = value
    return change


def drop_key(key):
    def change(data):
        del data[key]
    return change


def set_tracks_width(value):
    def change(data):
        data["tracks"]["width"] = value
    return change


def move_pin(name, box):
    def change(data):
        for pin in data["pins"]:
            if pin["name"] == name:
                pin["box"] = box
    return change


def drop_pin(name):
    def change(data):
        data["pins"] = [pin for pin in data["pins"] if pin["name"] != name]
    return change


SLICE_BOXES = pin_boxes(json.loads(SLICE.read_text()))
ADDRESS_BOXES = pin_boxes(json.loads(ADDRESS.read_text()))
BROKEN_DECODER = [
    pytest.param("kt_slice", None, "kt_slice.json is missing", id="no slice"),
    pytest.param("kt_addr", None, "kt_addr.json is missing", id="no address cell"),
    pytest.param("kt_addr", '{"cell": "kt_addr", "bbox": [', "kt_addr.json", id="address truncated"),
    pytest.param("kt_slice", drop_key("tracks"), '"tracks" key', id="no tracks"),
    pytest.param("kt_addr", drop_key("tracks"), '"tracks" key', id="address without tracks"),
    pytest.param("kt_slice", set_key("tracks", [2.0, 2.8]), '"tracks" key', id="tracks a list"),
    pytest.param("kt_slice", set_key("tracks", {"width": 0.3}), '"tracks" key', id="tracks without x"),
    pytest.param("kt_slice", drop_track("VGL"), "track VGL has no x", id="no VGL track"),
    pytest.param("kt_slice", set_track("A1", "3.6"), "track A1 has no x", id="track as text"),
    pytest.param("kt_slice", set_track("EN", 9.4), "leave no room", id="tracks out of order"),
    pytest.param("kt_slice", set_tracks_width(None), "tracks width", id="no track width"),
    pytest.param("kt_slice", set_tracks_width(0.1), "tracks width", id="thin tracks"),
    pytest.param("kt_addr", set_track("A0", 1.6), "track A0 at x 1.6", id="address corridor elsewhere"),
    pytest.param("kt_slice", set_key("bbox", [0.0, 0.0, 12.0, 9.0]), "high", id="slice too tall"),
    pytest.param("kt_slice", move_pin("CA", [0.0, 5.0, 0.29, 5.3]), "control CA", id="control off its track"),
    pytest.param("kt_slice", drop_pin("B2"), "pin B2 is missing", id="no B2 stub"),
    pytest.param("kt_addr", drop_pin("A3N"), "pin A3N is missing", id="no A3N stub"),
    pytest.param("kt_slice", move_pin("NB", [1.5, 5.1, 9.0, 5.5]), "stub NB", id="short stub"),
    pytest.param("kt_addr", move_pin("VDD", [0.0, 7.0, 12.0, 7.8]), "VDD must be a Metal2 rail", id="VDD below the top"),
]


def decoder_cells(tmp_path, name, change):
    directory = cells(tmp_path, SMALL.read_text())
    path = directory / f"{name}.json"
    if change is None:
        path.unlink()
    elif isinstance(change, str):
        path.write_text(change)
    else:
        path.write_text(edited(path, change))
    return directory


@pytest.mark.parametrize("name, change, message", BROKEN_DECODER)
def test_broken_decoder_abstract_raises(tmp_path, name, change, message):
    with pytest.raises(planner.PlanError, match=re.escape(message)):
        planner.plan(mux2(), decoder_cells(tmp_path, name, change))


@pytest.mark.parametrize("name, change, message", [
    pytest.param("kt_slice", drop_key("tracks"), '"tracks" key', id="no tracks"),
    pytest.param("kt_slice", set_track("NB", None), "track NB has no x", id="NB track null"),
])
def test_cli_refuses_slice_without_tracks(tmp_path, name, change, message):
    out = tmp_path / "out" / "placement.json"
    result = run_planner(CASES / "mux2.yaml", "--cells", decoder_cells(tmp_path, name, change), "--out", out)

    assert result.returncode != 0
    assert result.stderr.startswith("planner:") and message in result.stderr, result.stderr
    assert not (tmp_path / "out").exists()


def test_rails_wider_than_the_tile_raise(tmp_path):
    data = json.loads(RAILS.read_text())
    data["bbox"][2] = abstract()["bbox"][2] + json.loads(SLICE.read_text())["tracks"]["x"]["NB"]
    with pytest.raises(planner.PlanError, match="run into kt_rails"):
        planner.plan(mux2(), cells(tmp_path, SMALL.read_text(), json.dumps(data)))


@pytest.mark.parametrize("net", ["VGH", "IBIAS"])
def test_rails_feed_pin_off_the_bottom_edge_raises(tmp_path, net):
    data = json.loads(RAILS.read_text())
    for pin in data["pins"]:
        if pin["name"] == net:
            pin["box"][1] += 1.0
            pin["box"][3] += 1.0
    with pytest.raises(planner.PlanError, match=f"{net}: the rails' pin"):
        planner.plan(mux2(), cells(tmp_path, SMALL.read_text(), json.dumps(data)))


@pytest.mark.parametrize("count, bits", [(2, 1), (3, 2), (4, 2), (5, 3), (8, 3), (9, 4), (16, 4)])
def test_address_bits(count, bits):
    assert planner.address_bits(count) == bits
