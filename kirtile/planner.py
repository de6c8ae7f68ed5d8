import argparse
import json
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


def controls(pins):
    """The tee tile's eight controls, or the plain tile's two where the tile has no GUARD."""
    return CONTROLS if "GUARD" in pins else CONTROLS_PLAIN


def place_box(box, origin_y, mirrored):
    left, bottom, right, top = box
    if mirrored:
        return [left, round(origin_y - top, 4), right, round(origin_y - bottom, 4)]
    return [left, round(origin_y + bottom, 4), right, round(origin_y + top, 4)]


def plan(spec, cells, channels=None, name=None):
    """The placement of one channel stack: instances, routes, vias and block pins."""
    abstract, pins = read_abstract(cells, TILE)
    tile_controls = controls(pins)
    buses = ("OUT", "GUARD") if "GUARD" in pins else ("OUT",)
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
        for pin in ("IN",) + tile_controls:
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
    if "GUARD" in pins:
        rails_abstract, rails_pins = read_abstract(cells, RAILS, RAILS_PINS)
        bottom = round(-RAILS_GAP - rails_abstract["bbox"][3], 4)
        instances.append({"name": "xrails", "cell": RAILS, "origin": [0.0, bottom], "orientation": "R0",
                          "pins": {net: net for net in RAILS_PINS}})
        placed = {net: place_box(rails_pins[net]["box"], bottom, False) for net in RAILS_PINS}
        for net in ("VGH", "VGL", "IBIAS"):
            block_pins.append({"name": net, "layer": rails_pins[net]["layer"], "box": placed[net]})

        # guard bus down into the gap and across to the rails' pin, through a via above the
        # rails' edge where the two lie on different metals
        bus = pins["GUARD"]["box"]
        bus_layer = pins["GUARD"]["layer"]
        bus_x = round((bus[0] + bus[2]) / 2, 4)
        width = round(bus[2] - bus[0], 4)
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
            box = [round(pin_x - width / 2, 4), pin[3], round(pin_x + width / 2, 4), round(pin[3] + width, 4)]
            vias.append({"net": "GUARD", "via": via, "box": box})
            end = round(pin[3] + width / 2, 4)
        routes.append({"net": "GUARD", "layer": bus_layer, "width": width,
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

    # supply spines west of the stack, joined to every rail of their net
    for net, x in spine_x.items():
        routes.append({"net": net, "layer": "Metal3", "path": [[x, bottom], [x, top]], "width": SPINE})
        block_pins.append({"name": net, "layer": "Metal3", "box": [round(x - SPINE / 2, 4), bottom, round(x + SPINE / 2, 4), top]})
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

    return {
        "name": block,
        "spec": spec["name"],
        "tile": {"cell": TILE, "width": width, "height": height},
        "instances": instances,
        "routes": routes,
        "vias": vias,
        "pins": block_pins,
        "ports": [f"IN{index}" for index in range(count)] + list(buses)
                 + [f"{control}{index}" for index in range(count) for control in tile_controls]
                 + (["VGH", "VGL", "IBIAS"] if "GUARD" in pins else []) + ["VDD", "VSS"],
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
