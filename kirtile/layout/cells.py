import json
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))

from kirtile.layout import channel, guard, mirror, pair, primitives, rails, slice  # noqa: E402
from kirtile.layout.geometry import db  # noqa: E402
from kirtile.sizing import gates, mirrors, pairs  # noqa: E402

STRIP_LENGTH = 10.0


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


def abstract(cell, pins):
    box = cell.bbox()
    found = {
        "cell": cell.name,
        "bbox": [box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000],
        "pins": [{"name": net, "layer": layer, "box": [round(value, 4) for value in pin]}
                 for net, (layer, pin) in sorted(pins.items())],
    }
    if cell.name in slice.TRACKS:
        found["tracks"] = slice.TRACKS[cell.name]
    return found


def write(layout, cell, out):
    path = os.path.join(out, cell.name + ".gds")
    layout.write(path + ".tmp", db.SaveLayoutOptions())
    os.replace(path + ".tmp", path)
    with open(os.path.join(out, cell.name + ".json"), "w") as handle:
        json.dump(abstract(cell, primitives.PINS[cell.name]), handle, indent=2, sort_keys=True)
        handle.write("\n")


def build(spec, out, only=()):
    os.makedirs(out, exist_ok=True)
    pitch = spec["ring"]["tap_pitch_um"]
    makers = {
        "kt_tap_strip_p": lambda layout: primitives.tap_strip(layout, "p", STRIP_LENGTH, pitch, "kt_tap_strip_p"),
        "kt_tap_strip_n": lambda layout: primitives.tap_strip(layout, "n", STRIP_LENGTH, pitch, "kt_tap_strip_n"),
    }
    for name, sizes in gates(spec).items():
        makers[name] = lambda layout, sizes=sizes, name=name: primitives.tgate(layout, *sizes, pitch, name)
    makers["kt_channel"] = lambda layout: channel.channel(layout, spec)
    for name, parameters in mirrors(spec).items():
        makers[name] = lambda layout, name=name, parameters=parameters: mirror.mirror(
            layout, name, *parameters, pitch, spec["ring"]["style"])
    makers["kt_rails"] = lambda layout: rails.rails(layout, spec)
    if spec["switch"]["topology"] == "tee":
        makers["kt_slice"] = lambda layout: slice.decoder_slice(layout, spec)
        makers["kt_addr"] = lambda layout: slice.address(layout, spec)
    for name, parameters in pairs(spec).items():
        makers[name] = lambda layout, name=name, parameters=parameters: pair.pair(
            layout, name, *parameters, pitch, spec["ring"]["style"])
    makers["kt_guard"] = lambda layout: guard.kt_guard(layout, spec)
    for name, maker in makers.items():
        if only and name not in only:
            continue
        layout = new_layout()
        cell = maker(layout)
        write(layout, cell, out)


if __name__ == "__main__":
    with open(spec_path) as handle:  # noqa: F821  (set by klayout -rd)
        build(json.load(handle), out, [name for name in globals().get("only", "").split(",") if name])  # noqa: F821
