import argparse
import sys
from pathlib import Path

import klayout.db as db

from . import Unusable, read_layout, report

# own table, so that a wrong layer in the generator is not confirmed by itself
LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.text": (8, 25),
    "pSD": (14, 0),
    "NWell": (31, 0),
}
REQUIRED = ("Activ", "Cont", "Metal1", "Metal1.text")
NETS = {"p": "VSS", "n": "VDD"}
CONT_PITCH = 0.34
TOLERANCE = 0.001


def read(path, cell_name=None):
    layout, cell = read_layout(path, cell_name)
    cell.flatten(-1, True)
    return layout, cell


def where(box, dbu):
    return f"({box.center().x * dbu:.3f}, {box.center().y * dbu:.3f})"


def connectivity(layout, cell, index, expected):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    activ = l2n.make_layer(index["Activ"], "activ")
    cont = l2n.make_layer(index["Cont"], "cont")
    metal1 = l2n.make_layer(index["Metal1"], "metal1")
    label = l2n.make_text_layer(index["Metal1.text"], "label")
    for layer in (activ, cont, metal1):
        l2n.connect(layer)
    l2n.connect(activ, cont)
    l2n.connect(cont, metal1)
    l2n.connect(metal1, label)
    l2n.extract_netlist()

    findings = []
    nets = list(l2n.netlist().circuit_by_name(cell.name).each_net())
    if len(nets) != 1:
        findings.append(f"{len(nets)} nets, expected 1")
    attached = 0
    for net in nets:
        texts = list(l2n.shapes_of_net(net, label, True).each())
        attached += len(texts)
        names = sorted({text.string for text in texts})
        if names != [expected]:
            found = ", ".join(names) or "no label"
            box = db.Box()
            for layer in (activ, cont, metal1):
                box += l2n.shapes_of_net(net, layer, True).bbox()
            findings.append(f"net at {where(box, layout.dbu)} carries {found}, expected {expected}")

    total = cell.shapes(index["Metal1.text"]).size()
    if total > attached:
        findings.append(f"{total - attached} label(s) on 8/25 not on Metal1")
    return findings


def implant(kind, regions):
    activ = regions["Activ"]
    findings = []
    if kind == "p":
        if not (activ - regions["pSD"]).is_empty():
            findings.append("Activ not covered by pSD")
        if not (activ & regions["NWell"]).is_empty():
            findings.append("Activ in NWell")
    else:
        if not (activ - regions["NWell"]).is_empty():
            findings.append("Activ not inside NWell")
        if not (activ & regions["pSD"]).is_empty():
            findings.append("Activ under pSD")
    return findings


def contacts(regions, pitch, dbu):
    cont = regions["Cont"]
    findings = []
    outside = cont.not_inside(regions["Activ"]).count()
    if outside:
        findings.append(f"{outside} contact(s) not on Activ")
    uncovered = cont.not_inside(regions["Metal1"]).count()
    if uncovered:
        findings.append(f"{uncovered} contact(s) not under Metal1")

    for strip in regions["Activ"].each_merged():
        box = strip.bbox()
        vertical = box.height() >= box.width()
        start, end = (box.bottom, box.top) if vertical else (box.left, box.right)
        centres = sorted(
            (shape.bbox().center().y if vertical else shape.bbox().center().x) * dbu
            for shape in cont.inside(db.Region(strip)).each()
        )
        name = f"strip at {where(box, dbu)}"
        if not centres:
            findings.append(f"{name} has no contact")
            continue

        for before, after in zip(centres, centres[1:]):
            if after - before > pitch + TOLERANCE:
                findings.append(f"{name}: contact step {after - before:.3f} um at {before:.3f} exceeds pitch {pitch:g} um")
        if centres[0] - start * dbu > CONT_PITCH + TOLERANCE:
            findings.append(f"{name}: first contact {centres[0] - start * dbu:.3f} um from the end")
        if end * dbu - centres[-1] > CONT_PITCH + TOLERANCE:
            findings.append(f"{name}: last contact {end * dbu - centres[-1]:.3f} um from the end")
    return findings


def check(path, kind, pitch, cell_name=None):
    """Findings for one tap strip layout; raises Unusable when it cannot be read."""
    layout, cell = read(path, cell_name)
    index = {name: layout.find_layer(*LAYERS[name]) for name in LAYERS}

    missing = [name for name in REQUIRED if index[name] is None or cell.shapes(index[name]).is_empty()]
    if missing:
        return [f"no shapes on {name} ({'/'.join(map(str, LAYERS[name]))})" for name in missing]

    regions = {}
    for name, layer in index.items():
        regions[name] = db.Region() if layer is None else db.Region(cell.shapes(layer))

    findings = connectivity(layout, cell, index, NETS[kind])
    findings += implant(kind, regions)
    findings += contacts(regions, pitch, layout.dbu)
    return findings


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kirtile.checks.tapstrip")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--kind", choices=sorted(NETS), required=True)
    parser.add_argument("--pitch", type=float, required=True, help="largest contact step, um")
    parser.add_argument("--cell")
    args = parser.parse_args(argv)
    if not args.pitch > 0:
        parser.error(f"--pitch must be positive, not {args.pitch}")

    return report("tapstrip", lambda: check(args.gds, args.kind, args.pitch, args.cell), lambda findings: "")


if __name__ == "__main__":
    sys.exit(main())
