import argparse
import json
import os
from pathlib import Path

import jinja2

from kirtile import spec as specification
from kirtile.sizing import MIN_LENGTH_UM, MIN_WIDTH_UM, fingers

TEMPLATES = Path(__file__).parent / "templates"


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
    tgate = gate.render(name="kt_tgate", wn=number(switch["wn_um"]), wp=number(switch["wp_um"]), l=number(switch["l_um"]),
                        fingers_n=fingers(switch["wn_um"]), fingers_p=fingers(switch["wp_um"]))
    tgate_min = gate.render(name="kt_tgate_min", wn=number(MIN_WIDTH_UM), wp=number(MIN_WIDTH_UM), l=number(MIN_LENGTH_UM),
                            fingers_n=1, fingers_p=1)
    strip = env.get_template("kt_tap_strip.spice.j2")
    channel = env.get_template("kt_channel.spice.j2").render()
    return {
        "kt_tap_strip_p": strip.render(name="kt_tap_strip_p", net="VSS"),
        "kt_tap_strip_n": strip.render(name="kt_tap_strip_n", net="VDD"),
        "kt_tgate": tgate,
        "kt_tgate_min": tgate_min,
        "kt_channel": tgate + tgate_min + channel,
    }


def write(spec, out):
    os.makedirs(out, exist_ok=True)
    for name, text in cells(spec).items():
        path = Path(out) / f"{name}.spice"
        temporary = path.with_suffix(".tmp")
        temporary.write_text(f"* {name}, written by kirtile.netlist from {spec['name']}\n" + text)
        temporary.replace(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kirtile.netlist")
    parser.add_argument("spec")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        spec = specification.load(args.spec)
    except specification.SpecError as error:
        raise SystemExit(f"netlist: {error}")
    write(spec, args.out)


if __name__ == "__main__":
    main()
