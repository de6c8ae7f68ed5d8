import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .rings import LAYERS as RING_LAYERS
from .rings import METALS as RING_METALS
from . import Unusable, read_layout, report, span

LAYERS = {
    **RING_LAYERS,
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "Metal5.text": (67, 25),
}
METALS = (*RING_METALS, "Metal5")
STACK = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5")
STANDARD_CELL = "sg13g2_"
MID = re.compile(r"MID\d*|m\d+")
SENSITIVE = re.compile(r"IN\d*|OUT|GUARD|PAD|MID\d*|m\d+")
# TG a's well line moves at every channel change, so it is judged as a control
WELL = re.compile(r"WELL\d*")
CONTROL = re.compile(r"(CA|CAN|CB|CBN|CS|CSN|CW|CWN|WELL)\d*")
GROUND = "VSS"
# a switch's own terminals cross inside its cell (a strap over the other side's fingers or over
# the body tap); that coupling is the device's, so it is left out of the control crossings
SWITCH_CELL = "kt_tgate"


@dataclass(eq=False)
class Row:
    box: db.Box
    top_metal: int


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

@dataclass(eq=False)
class Net:
    """A net of the whole layout: the labels that every cell along it gives it and its metal in top coordinates."""
    labels: list
    shapes: dict = field(default_factory=dict)

    def names(self):
        """The labels of the outermost cells that label the net; a block's name overrides its cells' port names."""
        depth = min(len(path) for path, _ in self.labels)
        return {name for path, name in self.labels if len(path) == depth}

    def title(self, layout):
        """The net's shallowest labels, with the instance that gives them when that is not the top cell."""
        depth = min(len(path) for path, _ in self.labels)
        places = sorted({(where(path, layout), name) for path, name in self.labels if len(path) == depth})
        place = places[0][0]
        names = ",".join(sorted({name for spot, name in places if spot == place}))
        return names if not place else f"{names} of {place}"


def where(path, layout):
    """The innermost instance of a path of (cell index, transformation) steps, by cell name and lower left
    corner in top coordinates."""
    if not path:
        return ""
    trans = db.DCplxTrans()
    for _, step in path:
        trans = trans * step
    cell = layout.cell(path[-1][0])
    corner = (trans * cell.dbbox()).p1
    return f"{cell.name} at ({corner.x:.3f}, {corner.y:.3f})"


def extract(layout, cell):
    """Hierarchical nets of the metal stack; layers the layout lacks are made empty."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    regions = {name: l2n.make_layer(layout.layer(*LAYERS[name]), name) for name in STACK}
    texts = {metal: l2n.make_text_layer(layout.layer(*LAYERS[metal + ".text"]), metal + ".text") for metal in METALS}
    for name in STACK:
        l2n.connect(regions[name])
    for lower, upper in zip(STACK, STACK[1:]):
        l2n.connect(regions[lower], regions[upper])
    for metal in METALS:
        l2n.connect(regions[metal], texts[metal])
    l2n.extract_netlist()
    return l2n, regions, texts


def own_labels(l2n, circuit, texts):
    """Labels that the circuit's own cell places on each of its nets, by net cluster."""
    found = {}
    for net in circuit.each_net():
        names = [text.string for metal in METALS for text in l2n.shapes_of_net(net, texts[metal], False).each()]
        if names:
            found[net.cluster_id] = names
    return found


def own_crossings(l2n, circuit, regions):
    """Where two nets of one cell cross each other on two metals, by pair of metals, in the cell's coordinates."""
    wiring = [{metal: l2n.shapes_of_net(net, regions[metal], True) for metal in METALS} for net in circuit.each_net()]
    found = {}
    for first, shapes in enumerate(wiring):
        for other in wiring[first + 1:]:
            for lower, upper in ((lower, upper) for lower in METALS for upper in METALS if lower != upper):
                overlap = shapes[lower] & other[upper]
                if not overlap.is_empty():
                    found.setdefault((lower, upper), db.Region())
                    found.setdefault((upper, lower), db.Region())
                    found[(lower, upper)] += overlap
                    found[(upper, lower)] += overlap
    return found


def nets(l2n, top, regions, texts, wanted):
    """Every labelled net that does not leave its circuit upwards, in every placement of that circuit,
    and the switches' own crossings by pair of metals, in top coordinates.

    Only nets whose outermost labels wanted() accepts are kept, with their shapes.
    """
    netlist = l2n.netlist()
    labelled, switches = {}, {}
    dbu = l2n.internal_layout().dbu

    def labels_of(net, path):
        circuit = net.circuit()
        if circuit.cell_index not in labelled:
            labelled[circuit.cell_index] = own_labels(l2n, circuit, texts)
        found = [(path, name) for name in labelled[circuit.cell_index].get(net.cluster_id, [])]
        for reference in net.each_subcircuit_pin():
            subcircuit = reference.subcircuit()
            inner = subcircuit.circuit_ref().net_for_pin(reference.pin_id())
            if inner is not None:
                found += labels_of(inner, path + ((subcircuit.circuit_ref().cell_index, subcircuit.trans),))
        return found

    # the layout's own instances are walked, because the netlist leaves out a cell that joins nothing above it
    found, own = [], {}
    layout = l2n.internal_layout()
    pending = [(l2n.internal_top_cell(), db.DCplxTrans(), ())]
    while pending:
        cell, trans, path = pending.pop()
        for instance in cell.each_inst():
            for placement in instance.cell_inst.each_cplx_trans():
                step = db.CplxTrans(dbu) * placement * db.VCplxTrans(1 / dbu)
                pending.append((layout.cell(instance.cell_index), trans * step, path + ((instance.cell_index, step),)))
        circuit = netlist.circuit_by_cell_index(cell.cell_index())
        if circuit is None:
            continue
        placed = db.ICplxTrans(trans, dbu)
        if circuit.name.startswith(SWITCH_CELL):
            if circuit.cell_index not in switches:
                switches[circuit.cell_index] = own_crossings(l2n, circuit, regions)
            for pair, region in switches[circuit.cell_index].items():
                own.setdefault(pair, db.Region())
                own[pair] += region.transformed(placed)
        for net in circuit.each_net():
            if path and net.pin_count():
                continue
            labels = labels_of(net, path)
            if not labels:
                continue
            found_net = Net(labels)
            if not any(map(wanted, found_net.names())):
                continue
            shapes = {metal: l2n.shapes_of_net(net, regions[metal], True, placed) for metal in METALS}
            found_net.shapes = {metal: region for metal, region in shapes.items() if not region.is_empty()}
            found.append(found_net)
    return found, own


def flat(layout, cell):
    """Flat metal regions and labels, for labels that touch no metal."""
    regions, labels = {}, {}
    for metal in METALS:
        index = layout.find_layer(*LAYERS[metal])
        regions[metal] = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        index = layout.find_layer(*LAYERS[metal + ".text"])
        labels[metal] = db.Texts() if index is None else db.Texts(cell.begin_shapes_rec(index))
    return regions, labels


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


def crossings(row, name, net, ground, dbu):
    findings = []
    row_region = db.Region(row.box)
    for position, metal in enumerate(METALS):
        if metal not in net.shapes:
            continue
        overlap = net.shapes[metal] & row_region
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


def control_crossings(control, victim, ground, dbu, own=None):
    """Places where a control wire crosses a sensitive wire on another metal with no VSS plate between.

    Crossings that one switch's own drawing makes between those two metals are left out.
    """
    control_name, control_shapes = control
    victim_name, victim_shapes = victim
    findings = []
    for control_metal, control_region in control_shapes.items():
        for victim_metal, victim_region in victim_shapes.items():
            if control_metal == victim_metal or not control_region.bbox().overlaps(victim_region.bbox()):
                continue
            overlap = control_region & victim_region
            if own and (control_metal, victim_metal) in own:
                overlap -= own[(control_metal, victim_metal)]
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


def judged(name):
    return any(pattern.fullmatch(name) for pattern in (SENSITIVE, CONTROL)) or name == GROUND


def check(path, cell_name=None, least_rows=0):
    """Findings and the counts of rows, sensitive nets, mid nodes, control nets and well lines.

    Raises Unusable when the layout cannot be read or labels no sensitive net.
    """
    layout, cell = read_layout(path, cell_name)
    dbu = layout.dbu
    found_rows = rows(layout, cell)
    l2n, regions, texts = extract(layout, cell)
    internal = l2n.internal_layout()
    every, own = nets(l2n, cell, regions, texts, judged)

    sensitive = sorted(((net.title(internal), net) for net in every if any(map(SENSITIVE.fullmatch, net.names()))),
                       key=lambda pair: pair[0])
    if not sensitive:
        raise Unusable(f"{path}: no sensitive net is labelled (IN*, OUT, GUARD, PAD, MID*, m*) in {cell.name} "
                       f"or its cells")
    controls = sorted(((net.title(internal), net) for net in every
                       if any(map(CONTROL.fullmatch, net.names())) and not any(map(SENSITIVE.fullmatch, net.names()))),
                      key=lambda pair: pair[0])
    mids = sum(any(map(MID.fullmatch, net.names())) for _, net in sensitive)
    wells = sum(any(map(WELL.fullmatch, net.names())) for _, net in controls)

    findings = []
    if len(found_rows) < least_rows:
        findings.append(f"{len(found_rows)} standard-cell rows found, at least {least_rows} required")
    findings += floating(*flat(layout, cell), dbu)

    ground = {metal: db.Region() for metal in METALS}
    for net in every:
        if GROUND in net.names():
            for metal, region in net.shapes.items():
                ground[metal] += region

    for row in found_rows:
        for name, net in sensitive:
            findings += crossings(row, name, net, ground, dbu)

    for control in controls:
        for victim in sensitive:
            findings += control_crossings((control[0], control[1].shapes), (victim[0], victim[1].shapes), ground, dbu,
                                          own)
    return findings, len(found_rows), len(sensitive) - mids, mids, len(controls) - wells, wells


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
                  lambda result: f" ({result[1]} rows, {result[2]} sensitive nets, {result[3]} mid nodes, "
                                 f"{result[4]} control nets, {result[5]} well lines)")

if __name__ == "__main__":
    sys.exit(main())
