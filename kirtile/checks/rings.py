import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import Unusable, read_layout, report
from .tapstrip import LAYERS as STRIP_LAYERS
from .tapstrip import TOLERANCE, where

LAYERS = {
    **STRIP_LAYERS,
    "GatPoly": (5, 0),
    "Metal2": (10, 0),
    "Metal2.text": (10, 25),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.text": (30, 25),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.text": (50, 25),
}
STACK = ("Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4")
METALS = ("Metal1", "Metal2", "Metal3", "Metal4")
STYLES = {"ptap": ("ptap",), "nwell": ("nwell",), "both": ("ptap", "nwell")}
IMPLANTS = {"ptap": "pSD", "nwell": "NWell"}
NETS = {"ptap": "VSS", "nwell": "VDD"}
CONT = 0.16


@dataclass(eq=False)
class Device:
    kind: str
    box: db.Box
    drawn: dict = field(default_factory=dict)


@dataclass(eq=False)
class Placement:
    """One instance of a digital cell, its extent and drawn layers in top cell coordinates."""
    extent: db.Box
    drawn: dict


@dataclass(eq=False)
class Ring:
    style: str
    polygon: db.Polygon
    loops: list = field(default_factory=list)


@dataclass(eq=False)
class Loop:
    """One closed loop of a ring around one of its holes."""
    ring: Ring
    hole: db.Polygon
    inside: db.Region | None


def gather(layout, cell):
    regions, labels = {}, {}
    for name, numbers in LAYERS.items():
        index = layout.find_layer(*numbers)
        if name.endswith(".text"):
            labels[name.removesuffix(".text")] = db.Texts() if index is None else db.Texts(cell.shapes(index))
        else:
            regions[name] = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    return regions, labels


def missing(regions, labels, style):
    needed = ["Activ", "GatPoly", "Cont", "Metal1"] + [IMPLANTS[kind] for kind in STYLES[style]]
    findings = [f"missing layer {name} ({'/'.join(map(str, LAYERS[name]))})"
                for name in needed if regions[name].is_empty()]
    if all(texts.is_empty() for texts in labels.values()):
        layers = ", ".join("/".join(map(str, LAYERS[metal + ".text"])) for metal in METALS)
        findings.append(f"missing layer: no labels in the top cell on {layers}")
    return findings


# devices

def mos(regions):
    """One device per connected Activ region carrying gates."""
    gates = regions["GatPoly"] & regions["Activ"]
    devices = []
    for island in regions["Activ"].merged().interacting(gates).each():
        own = gates.inside(db.Region(island))
        devices.append(Device("mos", own.bbox(), {"Activ": db.Region(island), "GatPoly": own}))
    return devices


DEVICES = (mos,)


# digital cells

def placements(layout, cell, names):
    """Findings and every placement of the named cells at any depth below the cell."""
    findings, found = [], []
    for name in names:
        digital = layout.cell(name)
        if digital is None:
            findings.append(f"digital cell {name} is not in the layout")
            continue
        local = {}
        for layer in ("Activ", "GatPoly"):
            index = layout.find_layer(*LAYERS[layer])
            local[layer] = db.Region() if index is None else db.Region(digital.begin_shapes_rec(index))

        iterator = db.RecursiveInstanceIterator(layout, cell)
        iterator.targets = [digital.cell_index()]
        count = 0
        for each in iterator.each():
            trans = each.trans() * each.inst_trans()
            drawn = {layer: region.transformed(trans) for layer, region in local.items()}
            found.append(Placement(trans * digital.bbox(), drawn))
            count += 1
        if not count:
            findings.append(f"digital cell {name} is not placed in {cell.name}")
    return findings, found


def drawn_by(device, placements):
    """Whether one placement draws the whole device, every shape of it on each of its layers."""
    extent = db.Box()
    for region in device.drawn.values():
        extent += region.bbox()
    return bool(device.drawn) and any(
        extent.inside(placement.extent)
        and all((region - placement.drawn[layer]).is_empty() for layer, region in device.drawn.items())
        for placement in placements)


# rings

def rings(style, regions):
    # diffusion under poly is no conductor, so poly across a ring opens it
    diffusion = regions["Activ"] - regions["GatPoly"]
    wells = regions["NWell"].merged()
    if style == "ptap":
        taps = (diffusion & regions["pSD"]) - wells
    else:
        taps = (diffusion - regions["pSD"]) & wells

    found = []
    for polygon in taps.merged().each():
        ring = Ring(style, polygon)
        well = wells.interacting(db.Region(polygon)) if style == "nwell" else None
        for index in range(polygon.holes()):
            hole = db.Polygon(list(polygon.each_point_hole(index)))
            inside = db.Region(hole) if well is None else closed_well(well, db.Region(hole))
            ring.loops.append(Loop(ring, hole, inside))
        if ring.loops:
            found.append(ring)
    return found


def closed_well(wells, hole):
    """The NWell hole within a tap hole, None when the NWell is no closed loop there."""
    for well in wells.each():
        for index in range(well.holes()):
            inner = db.Region(db.Polygon(list(well.each_point_hole(index))))
            if (inner - hole).is_empty():
                return inner
    return None


def holds(region, box):
    return (db.Region(box) - region).is_empty()


def hull(polygon):
    return db.Region(db.Polygon(list(polygon.each_point_hull())))


def innermost(box, loops):
    closed = [loop for loop in loops if loop.inside is not None and holds(loop.inside, box)]
    return min(closed, key=lambda loop: loop.inside.area(), default=None)


def enclose(device, loops, style, dbu):
    """Findings and the loops that ring the device."""
    name = f"{device.kind} device at {where(device.box, dbu)}"
    found = {kind: innermost(device.box, loops[kind]) for kind in STYLES[style]}

    absent = [kind for kind, loop in found.items() if loop is None]
    if absent:
        findings = [f"{name} has no closed {' and no '.join(absent)} ring around it"]
        for loop in loops.get("nwell", []):
            if loop.inside is None and holds(db.Region(loop.hole), device.box):
                findings.append(f"{name}: nwell ring at {where(loop.ring.polygon.bbox(), dbu)} has no closed NWell loop")
        return findings, [loop for loop in found.values() if loop is not None]

    if style == "both" and not (hull(found["ptap"].ring.polygon) - found["nwell"].inside).is_empty():
        return [f"{name}: its ptap ring is not inside its nwell ring"], list(found.values())
    return [], list(found.values())


# contact pitch

class Line:
    """A closed polyline, positions on it measured along it, in dbu."""

    def __init__(self, points):
        self.segments = []
        start = 0.0
        for a, b in zip(points, points[1:] + points[:1]):
            length = a.distance(b)
            self.segments.append((a, b, start, length))
            start += length
        self.length = start

    def locate(self, box):
        """Position of the box centre projected on the line, and the box's half length along it."""
        centre = box.center()
        best = None
        for a, b, start, length in self.segments:
            dx, dy = (b.x - a.x) / length, (b.y - a.y) / length
            t = min(max((centre.x - a.x) * dx + (centre.y - a.y) * dy, 0.0), length)
            distance = math.hypot(a.x + t * dx - centre.x, a.y + t * dy - centre.y)
            if best is None or distance < best[0]:
                best = (distance, start + t, (abs(dx) * box.width() + abs(dy) * box.height()) / 2)
        return best[1], best[2]

    def point(self, position):
        position %= self.length
        for a, b, start, length in self.segments:
            if position <= start + length:
                break
        t = (position - start) / length
        return db.DPoint(a.x + t * (b.x - a.x), a.y + t * (b.y - a.y))


def centre_line(loop):
    """The hole grown by half the ring width, the ring's mean width being 2 area / perimeter."""
    polygon = loop.ring.polygon
    width = 2 * polygon.area() / polygon.perimeter()
    grown = db.Region(loop.hole).sized(round(width / 2))
    return Line(list(next(grown.each()).each_point_hull()))


def gaps(line, contacts, reach, tolerance):
    """Stretches of the line no contact covers, as (from, to, contact step).

    Each contact covers its own length along the line plus reach on either side, measured
    along the line; growing it as a square would reach round a corner further than it is.
    """
    spans = sorted((position - half - reach, position + half + reach, position)
                   for position, half in map(line.locate, contacts))
    first, end_of_cycle = spans[0], spans[0][0] + line.length
    covered, last = first[1], first[2]
    found = []
    for start, end, centre in spans[1:]:
        if start > covered + tolerance:
            found.append((covered, start, centre - last))
        if end > covered:
            covered, last = end, centre
    if end_of_cycle > covered + tolerance:
        found.append((covered, end_of_cycle, first[2] + line.length - last))
    return found


def pitch_findings(loop, regions, pitch, dbu):
    name = f"{loop.ring.style} ring at {where(loop.ring.polygon.bbox(), dbu)}"
    contacts = list(regions["Cont"].inside(db.Region(loop.ring.polygon)).inside(regions["Metal1"]).each())
    if not contacts:
        return [f"{name} has no contact under Metal1"]

    line = centre_line(loop)
    findings = []
    for start, end, step in gaps(line, [contact.bbox() for contact in contacts], (pitch - CONT) / 2 / dbu, TOLERANCE / dbu):
        spot = line.point((start + end) / 2)
        findings.append(f"{name}: contact step {step * dbu:.3f} um along the ring exceeds pitch {pitch:g} um, "
                        f"uncovered at ({spot.x * dbu:.3f}, {spot.y * dbu:.3f})")
    return findings


# supply ties

def extract(cell, regions, labels, dbu):
    l2n = db.LayoutToNetlist(cell.name, dbu)
    diffusion = regions["Activ"] - regions["GatPoly"]
    conductors = {"pdiff": diffusion & regions["pSD"], "ndiff": diffusion - regions["pSD"]}
    conductors.update((name, regions[name].dup()) for name in STACK)
    for name, region in conductors.items():
        l2n.register(region, name)
        l2n.connect(region)
    for lower, upper in [("pdiff", "Cont"), ("ndiff", "Cont"), *zip(STACK, STACK[1:])]:
        l2n.connect(conductors[lower], conductors[upper])

    texts = {}
    for metal in METALS:
        texts[metal] = labels[metal].dup()
        l2n.register(texts[metal], metal + ".text")
        l2n.connect(conductors[metal], texts[metal])
    l2n.extract_netlist()
    return l2n, conductors, texts


def inner_point(polygon):
    """A point just inside the first hull edge, to probe the ring's net with."""
    edge = next(polygon.each_edge())
    middle = db.Point((edge.p1.x + edge.p2.x) // 2, (edge.p1.y + edge.p2.y) // 2)
    normal = db.Vector((edge.dy() > 0) - (edge.dy() < 0), (edge.dx() < 0) - (edge.dx() > 0))
    return middle + normal if polygon.inside(middle + normal) else middle - normal


def tie_findings(used_rings, l2n, conductors, texts, dbu):
    findings = []
    for ring in used_rings:
        name = f"{ring.style} ring at {where(ring.polygon.bbox(), dbu)}"
        conductor = conductors["pdiff" if ring.style == "ptap" else "ndiff"]
        net = l2n.probe_net(conductor, inner_point(ring.polygon))
        carried = set()
        if net is not None:
            for metal in METALS:
                carried.update(text.string for text in l2n.shapes_of_net(net, texts[metal], True).each())
        expected = NETS[ring.style]
        if sorted(carried) != [expected]:
            found = f"a net carrying {', '.join(sorted(carried))}" if carried else "an unlabelled net"
            findings.append(f"{name} is on {found}, expected {expected}")
    return findings


def check(path, style, pitch, cell_name=None, digital_cells=()):
    """Findings, device, ring and digital device counts for one layout; raises Unusable when it cannot be read."""
    layout, cell = read_layout(path, cell_name)
    dbu = layout.dbu
    names = list(dict.fromkeys(digital_cells))
    if cell.name in names:
        return [f"digital cell {cell.name} is the checked cell itself, the whole layout cannot be left out"], 0, 0, 0
    regions, labels = gather(layout, cell)
    findings = missing(regions, labels, style)
    if findings:
        return findings, 0, 0, 0

    devices = sorted((device for find in DEVICES for device in find(regions)),
                     key=lambda device: (device.box.left, device.box.bottom))
    if not devices:
        return ["no device: no GatPoly crosses Activ"], 0, 0, 0

    # devices drawn by digital cells
    found, placed = placements(layout, cell, names)
    findings += found
    judged = [device for device in devices if not drawn_by(device, placed)]
    left_out = len(devices) - len(judged)
    devices = judged

    # rings around devices
    loops = {kind: [loop for ring in rings(kind, regions) for loop in ring.loops] for kind in STYLES[style]}
    used = []
    for device in devices:
        found, around = enclose(device, loops, style, dbu)
        findings += found
        used += [loop for loop in around if loop not in used]

    # pitch and ties of the rings used
    for loop in used:
        findings += pitch_findings(loop, regions, pitch, dbu)
    used_rings = []
    for loop in used:
        if loop.ring not in used_rings:
            used_rings.append(loop.ring)
    l2n, conductors, texts = extract(cell, regions, labels, dbu)
    findings += tie_findings(used_rings, l2n, conductors, texts, dbu)
    return findings, len(devices), len(used_rings), left_out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kirtile.checks.rings")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--style", choices=sorted(STYLES), required=True)
    parser.add_argument("--pitch", type=float, required=True, help="largest contact step along a ring, um")
    parser.add_argument("--cell")
    parser.add_argument("--digital", action="append", default=[], metavar="CELL",
                        help="leave out devices drawn wholly by one instance of this cell, at any depth; repeatable")
    args = parser.parse_args(argv)
    if not args.pitch > 0:
        parser.error(f"--pitch must be positive, not {args.pitch}")

    def summary(result):
        digital_part = f", {result[3]} digital devices left out" if args.digital else ""
        return f" ({result[1]} devices, {result[2]} rings{digital_part})"

    return report("rings", lambda: check(args.gds, args.style, args.pitch, args.cell, args.digital), summary)

if __name__ == "__main__":
    sys.exit(main())
