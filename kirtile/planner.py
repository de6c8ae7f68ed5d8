import argparse
import json
import math
import os
from pathlib import Path

from kirtile import spec as specification

TILE = "kt_channel"
RAILS = "kt_rails"
RAILS_PINS = ("GUARD", "VGH", "VGL", "IBIAS", "VDD", "VSS")
RAILS_GAP = 4.00
SPINE = 0.80
SPINE_GAP = 1.00
CONTROLS = ("CA", "CAN", "CB", "CBN", "CS", "CSN", "CW", "CWN")
CONTROLS_PLAIN = ("CA", "CAN")
VIAS = {frozenset(("Metal1", "Metal2")): "Via1", frozenset(("Metal2", "Metal3")): "Via2",
        frozenset(("Metal3", "Metal4")): "Via3"}
SLICE = "kt_slice"
ADDRESS = "kt_addr"
BITS = 4
TRACKS = tuple(name for bit in range(BITS) for name in (f"A{bit}", f"A{bit}N")) + ("EN", "NB", "VGH", "VGL")
TRACK_NETS = {"NB": "IBIAS"}
STUBS = tuple(f"B{bit}" for bit in range(BITS)) + ("EN", "NB", "VGH", "VGL")
SLICE_PINS = STUBS + CONTROLS + ("VDD", "VSS")
ADDRESS_INPUTS = tuple(f"A{bit}" for bit in range(BITS))
ADDRESS_OUTPUTS = tuple(f"A{bit}N" for bit in range(BITS))
ADDRESS_PINS = ADDRESS_INPUTS + ADDRESS_OUTPUTS + ("VDD", "VSS")
VIA3_PAD = 0.40
METAL_SPACE = 0.21
METAL_WIDTH = 0.20
FEED_DROP = 1.00
FEED_PITCH = 0.80
PIN_LENGTH = 0.30
EPSILON = 1e-6


class PlanError(Exception):
    pass


def read_abstract(cells, name, needed=None):
    path = Path(cells) / f"{name}.json"
    try:
        abstract = json.loads(path.read_text())
    except FileNotFoundError:
        raise PlanError(f"{path} is missing; run the cells step first")
    except json.JSONDecodeError as error:
        raise PlanError(f"{path}: {error}")
    if not isinstance(abstract, dict) or not isinstance(abstract.get("pins"), list) \
            or not isinstance(abstract.get("bbox"), list) or len(abstract["bbox"]) != 4:
        raise PlanError(f"{path}: not a cell abstract with a bbox of four numbers and a list of pins")
    pins = {pin["name"]: pin for pin in abstract["pins"] if isinstance(pin, dict) and "name" in pin}
    for net in needed or ("IN", "OUT", "VDD", "VSS") + controls(pins):
        if net not in pins:
            raise PlanError(f"{path}: pin {net} is missing")
    left, bottom, right, top = abstract["bbox"]
    if abs(left) > 1e-6 or abs(bottom) > 1e-6:
        raise PlanError(f"{path}: the tile must start at the origin, not at ({left}, {bottom})")
    return abstract, pins


def read_tracks(cells, name, abstract):
    """Corridor track centres in the cell's own coordinates, from the abstract's "tracks" key."""
    path = Path(cells) / f"{name}.json"
    tracks = abstract.get("tracks")
    if not isinstance(tracks, dict) or not isinstance(tracks.get("x"), dict):
        raise PlanError(f'{path}: no "tracks" key with a width and the x of each corridor track')
    width = tracks.get("width")
    if not isinstance(width, (int, float)) or isinstance(width, bool) or width < METAL_WIDTH - EPSILON:
        raise PlanError(f'{path}: tracks width {width!r} is not a number of at least {METAL_WIDTH}')
    x = {}
    for track in TRACKS:
        value = tracks["x"].get(track)
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise PlanError(f"{path}: track {track} has no x")
        x[track] = float(value)
    for west, east in zip(TRACKS, TRACKS[1:]):
        if x[east] - x[west] < VIA3_PAD + METAL_SPACE - EPSILON:
            raise PlanError(f"{path}: tracks {west} at {x[west]} and {east} at {x[east]} leave no room "
                            f"for a Via3 pad between them")
    return float(width), x


def address_bits(count):
    return max(1, math.ceil(math.log2(count)))


def slice_nets(index, bits):
    """Track of each decoder input of channel index: A_i where bit i is set, A_iN where not, EN beyond."""
    nets = {}
    for bit in range(BITS):
        if bit >= bits:
            nets[f"B{bit}"] = "EN"
        else:
            nets[f"B{bit}"] = f"A{bit}" if index >> bit & 1 else f"A{bit}N"
    nets.update(EN="EN", NB="NB", VGH="VGH", VGL="VGL")
    return nets


def controls(pins):
    """The tee tile's eight controls, or the plain tile's two where the tile has no GUARD."""
    return CONTROLS if "GUARD" in pins else CONTROLS_PLAIN


def place_box(box, origin_y, mirrored):
    left, bottom, right, top = box
    if mirrored:
        return [left, round(origin_y - top, 4), right, round(origin_y - bottom, 4)]
    return [left, round(origin_y + bottom, 4), right, round(origin_y + top, 4)]


def track_net(track):
    return TRACK_NETS.get(track, track)


def via3(net, x, y):
    half = VIA3_PAD / 2
    return {"net": net, "via": "Via3", "box": [round(x - half, 4), round(y - half, 4), round(x + half, 4), round(y + half, 4)]}


def check_stubs(path, pins, names, x):
    """Each stub on Metal3 and long enough to carry a Via3 pad on every track."""
    west = min(x.values()) - VIA3_PAD / 2
    east = max(x.values()) + VIA3_PAD / 2
    for name in names:
        pin = pins[name]
        if pin["layer"] != "Metal3":
            raise PlanError(f"{path}: stub {name} is on {pin['layer']}, not Metal3")
        if pin["box"][0] > west + EPSILON or pin["box"][2] < east - EPSILON:
            raise PlanError(f"{path}: stub {name} from x {pin['box'][0]} to {pin['box'][2]} does not span "
                            f"the corridor from {round(west, 4)} to {round(east, 4)}")


def check_rail(path, pins, net, low, high):
    box = pins[net]["box"]
    if pins[net]["layer"] != "Metal2" or abs(box[1] - low) > EPSILON or abs(box[3] - high) > EPSILON:
        raise PlanError(f"{path}: {net} must be a Metal2 rail from y {low} to {high}, not "
                        f"{pins[net]['layer']} from {box[1]} to {box[3]}")


def decoder(cells, count, tile, tile_pins, rails, bottom, rails_pins, rails_width, spine_x):
    """Slices beside the tiles, kt_addr above them, the address corridor and the feeds from kt_rails."""
    width, height = tile["bbox"][2], tile["bbox"][3]
    top = round(height * count, 4)
    slice_path = Path(cells) / f"{SLICE}.json"
    address_path = Path(cells) / f"{ADDRESS}.json"
    slice_abstract, slice_pins = read_abstract(cells, SLICE, SLICE_PINS)
    track_width, slice_x = read_tracks(cells, SLICE, slice_abstract)
    address_abstract, address_pins = read_abstract(cells, ADDRESS, ADDRESS_PINS)
    _, address_x = read_tracks(cells, ADDRESS, address_abstract)
    bits = address_bits(count)
    if bits > BITS:
        raise PlanError(f"{count} channels need {bits} address bits; kt_addr holds {BITS}")

    # interface checks
    if abs(slice_abstract["bbox"][3] - height) > EPSILON:
        raise PlanError(f"{slice_path}: kt_slice is {slice_abstract['bbox'][3]} high, kt_channel {height}")
    for control in CONTROLS:
        own, tile_box = slice_pins[control]["box"], tile_pins[control]["box"]
        if slice_pins[control]["layer"] != tile_pins[control]["layer"] or abs(own[0]) > EPSILON \
                or abs(own[1] - tile_box[1]) > EPSILON or abs(own[3] - tile_box[3]) > EPSILON:
            raise PlanError(f"{slice_path}: control {control} does not meet kt_channel's at the west edge "
                            f"(y {own[1]} to {own[3]} against {tile_box[1]} to {tile_box[3]})")
    for track in TRACKS:
        if abs(address_x[track] - slice_x[track]) > EPSILON:
            raise PlanError(f"{address_path}: track {track} at x {address_x[track]}, "
                            f"kt_slice's at {slice_x[track]}")
    check_stubs(slice_path, slice_pins, STUBS, slice_x)
    check_stubs(address_path, address_pins, ADDRESS_INPUTS + ADDRESS_OUTPUTS, address_x)
    address_height = address_abstract["bbox"][3]
    check_rail(address_path, address_pins, "VSS", 0.0, address_pins["VSS"]["box"][3])
    check_rail(address_path, address_pins, "VDD", address_pins["VDD"]["box"][1], address_height)
    x = {track: round(width + slice_x[track], 4) for track in TRACKS}
    passing = min(x[track] for track in ("NB", "VGH", "VGL")) - VIA3_PAD / 2
    if passing < rails_width + METAL_SPACE - EPSILON:
        raise PlanError(f"the corridor's tracks from x {round(passing, 4)} run into kt_rails, "
                        f"which reaches x {rails_width}")

    instances = []
    routes = []
    vias = []
    pins = []

    # decoder slices beside their tiles
    for index in range(count):
        mirrored = index % 2 == 1
        origin_y = round(height * (index + 1 if mirrored else index), 4)
        chosen = slice_nets(index, bits)
        nets = {stub: track_net(chosen[stub]) for stub in STUBS}
        nets.update({control: f"{control}{index}" for control in CONTROLS})
        nets.update(VDD="VDD", VSS="VSS")
        instances.append({"name": f"xd{index}", "cell": SLICE, "origin": [width, origin_y],
                          "orientation": "MX" if mirrored else "R0", "pins": nets})
        for stub in STUBS:
            box = place_box(slice_pins[stub]["box"], origin_y, mirrored)
            vias.append(via3(nets[stub], x[chosen[stub]], (box[1] + box[3]) / 2))

    # kt_addr's VSS rail sits on the stack's top rail; where that rail is VDD, after an odd
    # channel count, the cell is mirrored
    mirrored = rails[-1]["net"] != "VSS"
    origin_y = round(top + address_height, 4) if mirrored else top
    far = "VSS" if mirrored else "VDD"
    nets = {f"A{bit}": f"A{bit}" if bit < bits else "EN" for bit in range(BITS)}
    nets.update({f"A{bit}N": f"A{bit}N" for bit in range(BITS)})
    nets.update(VDD="VDD", VSS="VSS")
    instances.append({"name": "xaddr", "cell": ADDRESS, "origin": [width, origin_y],
                      "orientation": "MX" if mirrored else "R0", "pins": nets})
    for pin in ADDRESS_INPUTS + ADDRESS_OUTPUTS[:bits]:
        box = place_box(address_pins[pin]["box"], origin_y, mirrored)
        vias.append(via3(nets[pin], x[nets[pin]], (box[1] + box[3]) / 2))

    # far rail to its spine
    rail = place_box(address_pins[far]["box"], origin_y, mirrored)
    rail_width = round(rail[3] - rail[1], 4)
    y = round((rail[1] + rail[3]) / 2, 4)
    spine = spine_x[far]
    routes.append({"net": far, "layer": "Metal2", "width": rail_width,
                   "path": [[round(spine - SPINE / 2, 4), y], [round(width + rail[0] + rail_width / 2, 4), y]]})
    vias.append({"net": far, "via": "Via2", "box": [round(spine - SPINE / 2, 4), rail[1], round(spine + SPINE / 2, 4), rail[3]]})
    reach = {far: rail[3]}

    # feeds from kt_rails' bottom edge; the easternmost pin takes the shallowest level so that none crosses
    feeds = sorted(("VGH", "VGL", "IBIAS"), key=lambda net: -(rails_pins[net][0] + rails_pins[net][2]))
    starts = {}
    for level, net in enumerate(feeds):
        pin = rails_pins[net]
        if abs(pin[1] - bottom) > EPSILON:
            raise PlanError(f"{net}: the rails' pin from y {pin[1]} does not lie on kt_rails' bottom edge at {bottom}")
        track = "NB" if net == "IBIAS" else net
        pin_x = round((pin[0] + pin[2]) / 2, 4)
        y = round(bottom - FEED_DROP - level * FEED_PITCH, 4)
        routes.append({"net": net, "layer": "Metal3", "width": track_width,
                       "path": [[pin_x, round((pin[1] + pin[3]) / 2, 4)], [pin_x, y], [x[track], y]]})
        vias.append(via3(net, x[track], y))
        starts[track] = y

    # corridor tracks, none for unused address bits
    track_top = round(top + address_height, 4)
    used = [track for track in TRACKS if track[0] != "A" or int(track[1]) < bits]
    for track in used:
        routes.append({"net": track_net(track), "layer": "Metal4", "width": track_width,
                       "path": [[x[track], starts.get(track, 0.0)], [x[track], track_top]]})
        if (track[0] == "A" and not track.endswith("N")) or track == "EN":
            pins.append({"name": track, "layer": "Metal4",
                         "box": [round(x[track] - track_width / 2, 4), round(track_top - PIN_LENGTH, 4),
                                 round(x[track] + track_width / 2, 4), track_top]})

    ports = [f"A{bit}" for bit in range(bits)] + ["EN"]
    return instances, routes, vias, pins, ports, reach


def plan(spec, cells, channels=None, name=None):
    """The placement of one channel stack: instances, routes, vias and block pins."""
    abstract, pins = read_abstract(cells, TILE)
    tee = "GUARD" in pins
    tile_controls = controls(pins)
    buses = ("OUT", "GUARD") if tee else ("OUT",)
    count = channels or spec["channels"]
    block = name or f"kt_mux{count}"
    width = abstract["bbox"][2]
    height = abstract["bbox"][3]
    instances = []
    block_pins = []

    # tiles, every other one mirrored so that rails are shared
    for index in range(count):
        mirrored = index % 2 == 1
        origin_y = round(height * (index + 1 if mirrored else index), 4)
        nets = {"IN": f"IN{index}", "VDD": "VDD", "VSS": "VSS"}
        nets.update({bus: bus for bus in buses})
        nets.update({control: f"{control}{index}" for control in tile_controls})
        instances.append({
            "name": f"x{index}",
            "cell": TILE,
            "origin": [0.0, origin_y],
            "orientation": "MX" if mirrored else "R0",
            "pins": nets,
        })
        # the tee tile's controls come from its slice, the plain tile's are block pins
        for pin in ("IN",) if tee else ("IN",) + tile_controls:
            block_pins.append({"name": nets[pin], "layer": pins[pin]["layer"],
                               "box": place_box(pins[pin]["box"], origin_y, mirrored)})

    # rails: y of each rail centre and its net
    top = round(height * count, 4)
    rails = []
    for index in range(count + 1):
        y = round(height * index, 4)
        below_mirrored = index > 0 and (index - 1) % 2 == 1
        if index == 0:
            net = "VSS"
        elif index == count:
            net = "VSS" if below_mirrored else "VDD"
        else:
            net = "VDD" if index % 2 == 1 else "VSS"
        rail = pins[net]["box"]
        half = rail[3] - rail[1]
        low = y if index == 0 else y - half
        high = y if index == count else y + half
        rails.append({"net": net, "y": round((low + high) / 2, 4), "width": round(high - low, 4)})

    # gate rails below the stack, on a tee tile only
    routes = []
    vias = []
    bottom = 0.0
    spine_x = {"VDD": round(-SPINE_GAP - SPINE / 2, 4), "VSS": round(-2 * SPINE_GAP - 1.5 * SPINE, 4)}
    spine_top = {net: top for net in spine_x}
    address_ports = []
    if tee:
        rails_abstract, rails_pins = read_abstract(cells, RAILS, RAILS_PINS)
        bottom = round(-RAILS_GAP - rails_abstract["bbox"][3], 4)
        instances.append({"name": "xrails", "cell": RAILS, "origin": [0.0, bottom], "orientation": "R0",
                          "pins": {net: net for net in RAILS_PINS}})
        placed = {net: place_box(rails_pins[net]["box"], bottom, False) for net in RAILS_PINS}
        for net in ("VGH", "VGL", "IBIAS"):
            block_pins.append({"name": net, "layer": rails_pins[net]["layer"], "box": placed[net]})
            if rails_pins[net]["layer"] != "Metal3":
                raise PlanError(f"{net}: the rails' pin is on {rails_pins[net]['layer']}; its feed to the corridor runs on Metal3")

        # guard bus down into the gap and across to the rails' pin, through a via above the
        # rails' edge where the two lie on different metals
        bus = pins["GUARD"]["box"]
        bus_layer = pins["GUARD"]["layer"]
        bus_x = round((bus[0] + bus[2]) / 2, 4)
        bus_width = round(bus[2] - bus[0], 4)
        pin = placed["GUARD"]
        pin_layer = rails_pins["GUARD"]["layer"]
        pin_x = round((pin[0] + pin[2]) / 2, 4)
        jog = round(-RAILS_GAP / 2, 4)
        if bus_layer == pin_layer:
            end = round((pin[1] + pin[3]) / 2, 4)
        else:
            via = VIAS.get(frozenset((bus_layer, pin_layer)))
            if via is None:
                raise PlanError(f"GUARD: no single via joins the bus on {bus_layer} and the rails' pin on {pin_layer}")
            box = [round(pin_x - bus_width / 2, 4), pin[3], round(pin_x + bus_width / 2, 4), round(pin[3] + bus_width, 4)]
            vias.append({"net": "GUARD", "via": via, "box": box})
            end = round(pin[3] + bus_width / 2, 4)
        routes.append({"net": "GUARD", "layer": bus_layer, "width": bus_width,
                       "path": [[bus_x, 0.0], [bus_x, jog], [pin_x, jog], [pin_x, end]]})

        # supplies from the spines
        for net in ("VDD", "VSS"):
            pin = placed[net]
            y = round((pin[1] + pin[3]) / 2, 4)
            x = spine_x[net]
            routes.append({"net": net, "layer": "Metal2", "path": [[round(x - SPINE / 2, 4), y],
                                                                    [round((pin[0] + pin[2]) / 2, 4), y]],
                           "width": round(pin[3] - pin[1], 4)})
            vias.append({"net": net, "via": "Via2", "box": [round(x - SPINE / 2, 4), pin[1], round(x + SPINE / 2, 4), pin[3]]})

        # decoder column
        more_instances, more_routes, more_vias, more_pins, address_ports, reach = decoder(
            cells, count, abstract, pins, rails, bottom, placed, rails_abstract["bbox"][2], spine_x)
        instances += more_instances
        routes += more_routes
        vias += more_vias
        block_pins += more_pins
        spine_top.update(reach)

    # supply spines west of the stack, joined to every rail of their net
    for net, x in spine_x.items():
        routes.append({"net": net, "layer": "Metal3", "path": [[x, bottom], [x, spine_top[net]]], "width": SPINE})
        block_pins.append({"name": net, "layer": "Metal3",
                           "box": [round(x - SPINE / 2, 4), bottom, round(x + SPINE / 2, 4), spine_top[net]]})
    for rail in rails:
        x = spine_x[rail["net"]]
        routes.append({"net": rail["net"], "layer": "Metal2", "path": [[round(x - SPINE / 2, 4), rail["y"]], [0.0, rail["y"]]],
                       "width": rail["width"]})
        box = [x - SPINE / 2, rail["y"] - rail["width"] / 2, x + SPINE / 2, rail["y"] + rail["width"] / 2]
        vias.append({"net": rail["net"], "via": "Via2", "box": [round(value, 4) for value in box]})

    # shared buses
    for net in buses:
        left, _, right, _ = pins[net]["box"]
        block_pins.append({"name": net, "layer": pins[net]["layer"], "box": [left, 0.0, right, top]})

    if tee:
        ports = ([f"IN{index}" for index in range(count)] + list(buses) + address_ports
                 + ["VGH", "VGL", "IBIAS", "VDD", "VSS"])
    else:
        ports = ([f"IN{index}" for index in range(count)] + list(buses)
                 + [f"{control}{index}" for index in range(count) for control in tile_controls] + ["VDD", "VSS"])
    return {
        "name": block,
        "spec": spec["name"],
        "tile": {"cell": TILE, "width": width, "height": height},
        "instances": instances,
        "routes": routes,
        "vias": vias,
        "pins": block_pins,
        "ports": ports,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kirtile.planner")
    parser.add_argument("spec")
    parser.add_argument("--cells", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--channels", type=int)
    parser.add_argument("--name")
    args = parser.parse_args(argv)
    try:
        spec = specification.load(args.spec)
        if args.channels is not None and not 2 <= args.channels <= 16:
            raise PlanError(f"--channels: {args.channels} is outside 2 to 16")
        placement = plan(spec, args.cells, args.channels, args.name)
    except (specification.SpecError, PlanError) as error:
        raise SystemExit(f"planner: {error}")
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    temporary = out.with_suffix(".tmp")
    temporary.write_text(json.dumps(placement, indent=1) + "\n")
    os.replace(temporary, out)


if __name__ == "__main__":
    main()
