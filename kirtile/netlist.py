import argparse
import json
import os
from pathlib import Path

import jinja2

from kirtile import spec as specification
from kirtile.sizing import fingers, gates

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
    return library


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
