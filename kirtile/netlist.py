import argparse
import json
import os
from pathlib import Path

import jinja2

from kirtile import spec as specification
from kirtile.sizing import (GUARD, GUARD_CC_NETS, GUARD_MIRROR_UNIT, GUARD_MIRRORS, GUARD_TAP_NETS, decap, drivers,
                            fingers, gates, guard_choices, guard_pairs, mirror_ports, mirror_rows, mirrors, pair_device,
                            pair_finger, pair_ports, pair_row, pairs)

TEMPLATES = Path(__file__).parent / "templates"


class NetlistError(Exception):
    pass


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


def number(value):
    return f"{value:g}"


def cells(spec):
    """Cell name -> SPICE text of its subcircuit and the subcircuits below it."""
    env = environment()
    switch = spec["switch"]
    gate = env.get_template("kt_tgate.spice.j2")

    def render(name, wn, wp, ln, lp):
        return gate.render(name=name, wn=number(wn), wp=number(wp), ln=number(ln), lp=number(lp),
                           fingers_n=fingers(wn), fingers_p=fingers(wp))

    strip = env.get_template("kt_tap_strip.spice.j2")
    library = {
        "kt_tap_strip_p": strip.render(name="kt_tap_strip_p", net="VSS"),
        "kt_tap_strip_n": strip.render(name="kt_tap_strip_n", net="VDD"),
    }
    library.update((name, render(name, *sizes)) for name, sizes in gates(spec).items())
    used = ("kt_tgate", "kt_tgate_b", "kt_tgate_min") if switch["topology"] == "tee" else ("kt_tgate",)
    channel = env.get_template("kt_channel.spice.j2").render(topology=switch["topology"])
    library["kt_channel"] = "".join(library[name] for name in used) + channel

    # gate rails and their bias mirrors
    style = spec["ring"]["style"]
    for name, parameters in mirrors(spec).items():
        library[name] = mirror(env, name, style, *parameters)
    rails = spec["rails"]
    width, length = decap(rails["decap_pf"])
    supplies = {name: mirror_ports(kind, outputs, style)[1 + outputs:]
                for name, (kind, _, outputs, *_) in mirrors(spec).items()}
    text = env.get_template("kt_rails.spice.j2").render(
        w=number(rails["diode_w_um"]), l=number(rails["diode_l_um"]), width=number(width), length=number(length),
        n_supplies=supplies["kt_mirror_n"], p_supplies=supplies["kt_mirror_p"])
    library["kt_rails"] = library["kt_mirror_n"] + library["kt_mirror_p"] + text

    # decoder slice and address inverters, standard cells from the kit
    if switch["topology"] == "tee":
        sizes = {key: {name: value if name in ("series", "fingers") else number(value) for name, value in device.items()}
                 for key, device in drivers().items()}
        library["kt_slice"] = env.get_template("kt_slice.spice.j2").render(
            d=sizes["driver"], r=sizes["timer_pullup"], starve=sizes["starve"], timer=sizes["timer"])
        library["kt_addr"] = env.get_template("kt_addr.spice.j2").render()

    for name, parameters in pairs(spec).items():
        library[name] = pair(env, name, style, *parameters)
    library["kt_guard"] = guard(style)
    return library


def mirror(env, name, style, kind, ratio, outputs, width, length, unit_fingers):
    """Subcircuit of one mirror, a device line per unit in the order of its rows."""
    rail = "VSS" if kind == "n" else "VDD"
    ports = mirror_ports(kind, outputs, style)
    units = []
    counts = {}
    for row in mirror_rows(ratio, outputs):
        for label in row:
            counts[label] = counts.get(label, 0) + 1
            if label == "R":
                drain, gate = "IN", "IN"
            elif label == "D":
                drain, gate = rail, rail
            else:
                drain, gate = "OUT" if outputs == 1 else f"OUT{label[1:]}", "IN"
            units.append({"name": f"{label.lower()}_{counts[label]}", "drain": drain, "gate": gate, "source": rail})
    return env.get_template("kt_mirror.spice.j2").render(
        name=name, ports=ports, units=units, kind=kind, w=number(width), l=number(length), fingers=unit_fingers)


def guard(style="both", sizes=None):
    """Subcircuit of the guard buffer kt_guard with its bias mirrors and matched pairs."""
    env = environment()
    sizes = sizes or GUARD
    text = ""
    supplies = {}
    for name, (kind, ratio, outputs) in GUARD_MIRRORS.items():
        text += mirror(env, name, style, kind, ratio, outputs, *GUARD_MIRROR_UNIT)
        supplies[name.rsplit("_", 1)[1] + str(outputs)] = mirror_ports(kind, outputs, style)[1 + outputs:]
    for name, (kind, width, length, unit_fingers) in guard_pairs(sizes).items():
        text += pair(env, name, style, kind, width, length, unit_fingers)
        supplies[name.rsplit("_", 1)[1]] = [port for port in pair_ports(kind, style) if port in ("VDD", "VSS")]
    choices = guard_choices(sizes)
    devices = {name: {key: number(value) if key not in ("ng", "at") else value for key, value in device.items()}
               for name, device in sizes.items()}
    return text + env.get_template("kt_guard.spice.j2").render(
        supplies=supplies, tap_nets=GUARD_TAP_NETS[choices["tap"]], cc_nets=GUARD_CC_NETS[choices["cc"]], **devices)


def pair(env, name, style, kind, width, length, unit_fingers):
    """Subcircuit of one matched pair, a device line per unit in the order of its row."""
    body = "VSS" if kind.startswith("n") else "B"
    units = []
    counts = {}
    for label in pair_row(unit_fingers):
        counts[label] = counts.get(label, 0) + 1
        if label == "D":
            drain = gate = source = body
        else:
            drain, gate, source = f"D{label}", f"G{label}", "S"
        units.append({"name": f"{label.lower()}_{counts[label]}", "drain": drain, "gate": gate, "source": source})
    return env.get_template("kt_pair.spice.j2").render(
        name=name, ports=pair_ports(kind, style), units=units, model=pair_device(kind), body=body,
        w=number(pair_finger(width, length, unit_fingers, kind)), l=number(length))


def port_order(text, name):
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise NetlistError(f"no subcircuit {name} in the cell netlists")


def block(placement, library):
    """One X line per placed instance, its nets in the subcircuit's port order."""
    instances = []
    needed = []
    for instance in placement["instances"]:
        cell = instance["cell"]
        if cell not in library:
            raise NetlistError(f"{instance['name']}: cell {cell} has no subcircuit")
        order = port_order(library[cell], cell)
        missing = [port for port in order if port not in instance["pins"]]
        extra = [pin for pin in instance["pins"] if pin not in order]
        if missing or extra:
            raise NetlistError(f"{instance['name']}: pins {missing} missing and {extra} unknown for {cell}")
        instances.append({"name": instance["name"], "cell": cell, "nets": [instance["pins"][port] for port in order]})
        if cell not in needed:
            needed.append(cell)
    text = environment().get_template("kt_block.spice.j2").render(
        name=placement["name"], ports=placement["ports"], instances=instances)
    return "".join(library[cell] for cell in needed) + text


def save(out, name, source, text):
    path = Path(out) / f"{name}.spice"
    temporary = path.with_suffix(".tmp")
    temporary.write_text(f"* {name}, written by kirtile.netlist from {source}\n" + text)
    temporary.replace(path)


def write(spec, out, placements=()):
    os.makedirs(out, exist_ok=True)
    library = cells(spec)
    blocks = {placement["name"]: block(placement, library) for placement in placements}
    for name, text in library.items():
        save(out, name, spec["name"], text)
    for name, text in blocks.items():
        save(out, name, f"the placement of {name}", text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kirtile.netlist")
    parser.add_argument("spec")
    parser.add_argument("--out", required=True)
    parser.add_argument("--placement", action="append", default=[])
    args = parser.parse_args(argv)
    try:
        spec = specification.load(args.spec)
        placements = [json.loads(Path(path).read_text()) for path in args.placement]
        write(spec, args.out, placements)
    except (specification.SpecError, NetlistError, OSError, json.JSONDecodeError, KeyError, TypeError, AttributeError) as error:
        raise SystemExit(f"netlist: {error}")


if __name__ == "__main__":
    main()
