import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .rings import LAYERS as RING_LAYERS
from .rings import METALS as RING_METALS
from . import Unusable, read_layout, report

LAYERS = {
    **RING_LAYERS,
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "Metal5.text": (67, 25),
}
METALS = (*RING_METALS, "Metal5")
STACK = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5")
STANDARD_CELL = "sg13g2_"
SENSITIVE = re.compile(r"IN\d*|OUT|GUARD|PAD|(MID|m)\d+")
CONTROL = re.compile(r"(CA|CAN|CB|CBN|CS|CSN|CW|CWN)\d*")
GROUND = "VSS"


@dataclass(eq=False)
class Row:
    box: db.Box
    top_metal: int


def span(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f})-({box.right * dbu:.3f}, {box.top * dbu:.3f})"


# aggressor rows

def highest_metal(layout, cell):
    """Index into METALS of the highest metal in the cell, -1 when it has none."""
    used = [position for position, metal in enumerate(METALS)
            if (index := layout.find_layer(*LAYERS[metal])) is not None and not cell.bbox(index).empty()]
    return max(used, default=-1)


def rows(layout, cell):
    placements = []
    standard = [each.cell_index() for each in layout.each_cell() if each.name.startswith(STANDARD_CELL)]
    if not standard:
        return []
    instances = cell.begin_instances_rec()
    instances.targets = standard

    # not into standard cells
    instances.unselect_cells(STANDARD_CELL + "*")
    while not instances.at_end():
        child = instances.inst_cell()
        # a ghost cell, referenced but not streamed in, would hide its row
        if child.bbox().empty():
            raise Unusable(f"standard cell {child.name} is empty; the layout holds no geometry for it")
        box = (instances.trans() * instances.inst_trans()) * child.bbox()
        placements.append((box, highest_metal(layout, child)))
        instances.next()

    # abutting boxes of one y span make one row
    found = []
    for box, top_metal in sorted(placements, key=lambda placed: (placed[0].bottom, placed[0].top, placed[0].left)):
        last = found[-1] if found else None
        if last and (last.box.bottom, last.box.top) == (box.bottom, box.top) and box.left <= last.box.right:
            last.box += box
            last.top_metal = max(last.top_metal, top_metal)
        else:
            found.append(Row(box, top_metal))
    return found


# nets

def gather(layout, cell):
    """Flat metal regions and the top cell's own labels."""
    regions, labels = {}, {}
    for name in STACK:
        index = layout.find_layer(*LAYERS[name])
        regions[name] = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    for metal in METALS:
        index = layout.find_layer(*LAYERS[metal + ".text"])
        labels[metal] = db.Texts() if index is None else db.Texts(cell.shapes(index))
    return regions, labels


def extract(cell, regions, labels, dbu):
    l2n = db.LayoutToNetlist(cell.name, dbu)
    for name in STACK:
        l2n.register(regions[name], name)
        l2n.connect(regions[name])
    for lower, upper in zip(STACK, STACK[1:]):
        l2n.connect(regions[lower], regions[upper])
    for metal in METALS:
        l2n.register(labels[metal], metal + ".text")
        l2n.connect(regions[metal], labels[metal])
    l2n.extract_netlist()
    return l2n


def named_nets(l2n, cell, labels):
    """Each labelled net with the sorted names it carries."""
    named = []
    for net in l2n.netlist().circuit_by_name(cell.name).each_net():
        names = {text.string for metal in METALS for text in l2n.shapes_of_net(net, labels[metal], True).each()}
        if names:
            named.append((net, sorted(names)))
    return named


def floating(regions, labels, dbu):
    findings = []
    for metal in METALS:
        for text in labels[metal].not_interacting(regions[metal]).each():
            if SENSITIVE.fullmatch(text.string):
                point = text.position()
                findings.append(f"label {text.string} at ({point.x * dbu:.3f}, {point.y * dbu:.3f}) "
                                f"touches no {metal} shape")
    return findings


# crossings

def unshielded(overlap, between, ground):
    """The part of a crossing that no VSS plate on the metals between covers."""
    plate = db.Region()
    for metal in between:
        plate += ground[metal]
    return overlap - plate


def crossings(row, name, net, l2n, regions, ground, dbu):
    findings = []
    row_region = db.Region(row.box)
    for position, metal in enumerate(METALS):
        overlap = l2n.shapes_of_net(net, regions[metal], True) & row_region
        if overlap.is_empty():
            continue

        between = METALS[row.top_metal + 1:position]
        uncovered = unshielded(overlap, between, ground)
        if uncovered.is_empty():
            continue

        if between:
            reason = f"no {GROUND} plate on {' or '.join(between)} covers it"
        elif row.top_metal >= 0:
            reason = f"no metal lies between {metal} and the row's {METALS[row.top_metal]}"
        else:
            reason = f"no metal lies below {metal}"
        findings.append(f"{name} on {metal} over the row at {span(row.box, dbu)}: "
                        f"{span(uncovered.bbox(), dbu)} uncovered, {reason}")
    return findings


def between_metals(lower, upper):
    """Metals strictly between two metals, in either order."""
    first, last = sorted((METALS.index(lower), METALS.index(upper)))
    return METALS[first + 1:last]


def wiring(net, l2n, regions):
    """The net's shapes on each metal that carries any."""
    shapes = {metal: l2n.shapes_of_net(net, regions[metal], True) for metal in METALS}
    return {metal: region for metal, region in shapes.items() if not region.is_empty()}


def control_crossings(control, victim, ground, dbu):
    """Places where a control wire crosses a sensitive wire on another metal with no VSS plate between."""
    control_name, control_shapes = control
    victim_name, victim_shapes = victim
    findings = []
    for control_metal, control_region in control_shapes.items():
        for victim_metal, victim_region in victim_shapes.items():
            if control_metal == victim_metal or not control_region.bbox().overlaps(victim_region.bbox()):
                continue
            overlap = control_region & victim_region
            if overlap.is_empty():
                continue

            between = between_metals(control_metal, victim_metal)
            uncovered = unshielded(overlap, between, ground)
            if uncovered.is_empty():
                continue

            if between:
                reason = f"no {GROUND} plate on {' or '.join(between)} covers it"
            else:
                reason = f"no metal lies between {control_metal} and {victim_metal}"
            findings.append(f"{control_name} on {control_metal} crosses {victim_name} on {victim_metal}: "
                            f"{span(uncovered.bbox(), dbu)} uncovered, {reason}")
    return findings


def check(path, cell_name=None, least_rows=0):
    """Findings, row count, sensitive and control net counts; raises Unusable when it cannot be read."""
    layout, cell = read_layout(path, cell_name)
    dbu = layout.dbu
    found_rows = rows(layout, cell)
    regions, labels = gather(layout, cell)
    l2n = extract(cell, regions, labels, dbu)

    named = named_nets(l2n, cell, labels)
    sensitive = sorted(((",".join(names), net) for net, names in named if any(map(SENSITIVE.fullmatch, names))),
                       key=lambda pair: pair[0])
    if not sensitive:
        raise Unusable(f"{path}: no sensitive net is labelled (IN*, OUT, GUARD, PAD, MID*, m*) in {cell.name}")
    controls = sorted(((",".join(names), net) for net, names in named
                       if any(map(CONTROL.fullmatch, names)) and not any(map(SENSITIVE.fullmatch, names))),
                      key=lambda pair: pair[0])
    findings = []
    if len(found_rows) < least_rows:
        findings.append(f"{len(found_rows)} standard-cell rows found, at least {least_rows} required")
    findings += floating(regions, labels, dbu)

    grounded = [net for net, names in named if GROUND in names]
    ground = {metal: db.Region() for metal in METALS}
    for net in grounded:
        for metal in METALS:
            ground[metal] += l2n.shapes_of_net(net, regions[metal], True)

    for row in found_rows:
        for name, net in sensitive:
            findings += crossings(row, name, net, l2n, regions, ground, dbu)

    victims = [(name, wiring(net, l2n, regions)) for name, net in sensitive]
    for name, net in controls:
        control = (name, wiring(net, l2n, regions))
        for victim in victims:
            findings += control_crossings(control, victim, ground, dbu)
    return findings, len(found_rows), len(sensitive), len(controls)


def count(text):
    value = int(text)
    if value < 0:
        raise argparse.ArgumentTypeError(f"{value} is negative")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kirtile.checks.shields")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--cell")
    parser.add_argument("--rows", type=count, default=0, metavar="N",
                        help="least number of standard-cell rows the layout must hold")
    args = parser.parse_args(argv)

    return report("shields", lambda: check(args.gds, args.cell, args.rows),
                  lambda result: f" ({result[1]} rows, {result[2]} sensitive nets, {result[3]} control nets)")

if __name__ == "__main__":
    sys.exit(main())
