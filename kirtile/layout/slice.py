import heapq
import math
import os
import re
from collections import defaultdict
from pathlib import Path
from types import SimpleNamespace

from ..sizing import drivers
from .geometry import Canvas, db, snap, um
from .primitives import PINS, contact_line, device_geometry, pcell

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
TEMPLATES = Path(__file__).resolve().parent.parent / "templates"

CORRIDOR = ("A0", "A0N", "A1", "A1N", "A2", "A2N", "A3", "A3N", "EN", "NB", "VGH", "VGL")
TRACK_WIDTH = 0.30
TRACK_PITCH = 0.80
STUB = 0.40
STUB_REACH = 0.50
CONTROL = 0.30
RAIL = 0.80
CELL_RAIL = 0.44
# top of a kit cell's NWell above its VDD rail
SITE_WELL = 0.39
NWELL_MARGIN = 0.31
STRAP = 0.48
COLUMN = 0.48
ROW = 0.42
ORIGIN_Y = 0.40
WIRE = 0.20
HALF = WIRE / 2
CAP = 0.145
VIA = 0.19
SPACE = 0.21
WIDE = 0.39
WIDE_SPACE = 0.24
MIN_AREA = 0.144
M1_SPACE = 0.18
BAR = 0.21
# wide enough for the Metal1 minimum area at a landing's height
GATE_PAD = 0.32
MIN_M1_STRIP = 0.60
TAP = 0.40

# the kit's PCells name their devices by the model's last word
MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
M2, M3 = 0, 1
# control tracks take layer numbers from here on
TRACK = 10
STEP = 1.0
ACROSS_STEP = 3.0
VIA_STEP = 2.0
# a track covers two Metal3 rows, a grid wire one, but runs over the drivers, which need none
TRACK_STEP = 1.0
# negotiation: rise of the price of shared nodes per pass
GROWTH = 1.25

# corridor tracks of every cell that has a corridor, as written into its abstract
TRACKS = {}

# rows of kit cells, west to east: the first, flipped, sits on the drivers with its VDD rail
# down; its west end drives the control tracks, the rest mostly the driver gates. Under the
# corridor, where only Metal2 runs east and west, sit the decode gates and the first tap.
ROWS = (
    ("xwelln", "xpull", "xwell", "xshuntn", "xshunt", "xwelld", "xtimer", "xtimerp", "xtimerq", "xramp", "xfirstn", "xfirst", "xtap1"),
    ("xsettle", "xsettle2", "xtap3", "xtap2", "xfirsto", "xsecond", "xsecondp", "xenable", "xdecode"),
)
# driver slots, west to east, as (PMOS, NMOS); a pair shares its gate contact and drain column
SLOTS = (("xcanp", None), (None, "xcanr"), (None, "xcanh"), ("xcap", "xcan"), ("xcbp", "xcbn"),
         ("xcbnp", "xcbnn"), ("xtimerr", "xtimerd"))
# devices that take their size from another entry of kirtile.sizing.drivers() than "driver"
SIZES = {"xtimerr": "timer_pullup"}
# east edge of a driver of the default length, from its slot's first column
SLOT_RIGHT = 0.885
CHAINS = ("xcans", "xtimers")
CONTROLS = ("CA", "CAN", "CB", "CBN", "CS", "CSN", "CW", "CWN")
ROW_START = 0.96
STRAPS = 1.92
# how far the corridor may reach over the rows, where only Metal2 can run east and west
BAND_OVER_ROWS = 6.0
CHAIN_COLUMN = 2
NMOS_NODES = 2
DRIVER_COLUMN = 6
# corridor inputs and the grid row of their stubs
STUBS = {"VGL": 3, "VGH": 7, "B0": 29, "B1": 31, "B2": 33, "B3": 35, "EN": 37, "NB": 40}
ADDRESS_STUBS = {"A0": 2, "A0N": 4, "A1": 6, "A1N": 8, "A2": 10, "A2N": 12, "A3": 14, "A3N": 16}


class Number(int):
    """An integer that joins onto text as Jinja's ~ does."""

    def __add__(self, other):
        return str(self) + other if isinstance(other, str) else Number(int(self) + int(other))

    def __radd__(self, other):
        return other + str(self) if isinstance(other, str) else Number(int(other) + int(self))


def expression(text, scope):
    """One Jinja expression of the templates: Python's, with ~ joining text."""
    if re.search(r"[|{]", text):
        raise RuntimeError(f"the template reader does not know the expression {{{{{text}}}}}")
    return eval(text.replace("~", "+"), {"__builtins__": {"range": range}}, scope)  # noqa: S307


def instances(name):
    """Instances of a cell as its template writes them: {name: (nets, model)}.

    KLayout's Python has no Jinja, so the templates are read here: expressions and loops over
    range(); anything else stops the build. Sizes come from kirtile.sizing.drivers().
    """
    sizes = {key: SimpleNamespace(**{k: Number(v) if isinstance(v, int) else v for k, v in value.items()})
             for key, value in drivers().items()}
    scope = {"d": sizes["driver"], "r": sizes["timer_pullup"], "starve": sizes["starve"], "timer": sizes["timer"]}
    lines = (TEMPLATES / f"{name}.spice.j2").read_text().splitlines()
    expanded = []
    index = 0
    while index < len(lines):
        line = lines[index]
        loop = re.match(r"\s*{%-?\s*for\s+(\w+)\s+in\s+(range\(.*\))\s*-?%}\s*$", line)
        if loop:
            end = next(k for k in range(index + 1, len(lines)) if re.match(r"\s*{%-?\s*endfor", lines[k]))
            values = list(expression(loop.group(2), scope))
            for position, value in enumerate(values):
                inner = dict(scope, **{loop.group(1): Number(value)})
                inner["loop"] = SimpleNamespace(index=position + 1, index0=position, first=position == 0,
                                                last=position == len(values) - 1, length=len(values))
                expanded += [(body, inner) for body in lines[index + 1:end]]
            index = end + 1
            continue
        expanded.append((line, scope))
        index += 1
    found = {}
    for line, inner in expanded:
        if "{%" in line:
            raise RuntimeError(f"the template reader does not know {line.strip()!r} in {name}")
        text = re.sub(r"{{(.*?)}}", lambda match: str(expression(match.group(1), inner)), line)
        words = text.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        model = next(k for k, word in enumerate(words) if word.startswith("sg13"))
        found[words[0]] = (words[1:model], words[model])
    return found


def kit_ports():
    ports = {}
    for line in (KIT / "spice" / "sg13g2_stdcell.spice").read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            ports[words[1]] = words[2:]
    return ports


def kit_lef():
    """Size and Metal1 pin rectangles of every kit cell, from the kit's LEF."""
    macros = {}
    macro = pin = layer = None
    for line in (KIT / "lef" / "sg13g2_stdcell.lef").read_text().splitlines():
        words = line.replace(";", " ").split()
        if not words:
            continue
        if words[0] == "MACRO":
            macro = macros.setdefault(words[1], {"size": None, "pins": defaultdict(list)})
        elif macro is None:
            continue
        elif words[0] == "SIZE":
            macro["size"] = (float(words[1]), float(words[3]))
        elif words[0] == "PIN":
            pin = words[1]
        elif words[0] == "OBS":
            pin = None
        elif words[0] == "LAYER":
            layer = words[1]
        elif words[0] == "RECT" and pin is not None and layer == "Metal1":
            macro["pins"][pin].append(tuple(float(value) for value in words[1:5]))
        elif words[0] == "END" and len(words) > 1 and words[1] in macros:
            macro = None
    return macros


_kit_layout = None


def kit_cell(layout, name):
    """A copy of one kit cell in this layout, read from the kit's GDS at draw time."""
    global _kit_layout
    cell = layout.cell(name)
    if cell is not None:
        return cell
    if _kit_layout is None:
        _kit_layout = db.Layout()
        _kit_layout.read(str(KIT / "gds" / "sg13g2_stdcell.gds"))
    source = _kit_layout.cell(name)
    if source is None:
        raise RuntimeError(f"{name} is not in the kit's standard cell library")
    cell = layout.create_cell(name)
    cell.copy_tree(source)
    return cell


def box_um(box):
    return db.Box(um(box[0]), um(box[1]), um(box[2]), um(box[3]))


def gap(first, second):
    """Largest axis gap between two boxes, negative when they overlap."""
    return max(second[0] - first[2], first[0] - second[2], second[1] - first[3], first[1] - second[3])


class Router:
    """Grid router: Metal2 vertical (horizontal at a cost), Metal3 horizontal, Via2 between.

    Wires are 0.2 wide on a 0.48 by 0.42 grid. Two nets never hold neighbouring nodes along a
    direction in which either may end in a via landing: Metal2 rows, Metal3 columns, and
    Metal2 columns where one of them runs across. Pins, stubs and drawn shapes are fixed;
    routed wires negotiate: every pass, nodes that two nets want cost more.

    A control track is a net's own layer of nodes along its y, from the west edge; the net
    runs it east as far as it needs and drops to Metal2 through a Via2 anywhere on it. The
    Metal3 rows the track passes over are its own while it runs there.
    """

    def __init__(self, width, height, band=None):
        self.columns = int(width / COLUMN + 1e-9)
        self.rows = int((height - ORIGIN_Y) / ROW + 1e-9) + 1
        self.band = band
        self.owner = {}
        self.reserved = {}
        self.near = defaultdict(set)
        self.attach = {}
        self.joints = {}
        self.terminals = defaultdict(list)
        self.tracks = {}
        self.under_track = {}
        self.occupancy = {}
        self.crossing = {}
        self.covered = {}
        self.history = {}
        self.routes = {}

    @staticmethod
    def x(i):
        return snap(COLUMN * i)

    @staticmethod
    def y(j):
        return snap(ORIGIN_Y + ROW * j)

    def column_of(self, x):
        return int(round(x / COLUMN))

    def row_of(self, y):
        return int(round((y - ORIGIN_Y) / ROW))

    def node_box(self, node):
        layer, i, j = node
        x, y = self.x(i), self.y(j)
        return (x - CAP, y - (CAP if layer == M2 else HALF), x + CAP, y + (CAP if layer == M2 else HALF))

    def in_band(self, node):
        if self.band is None or node[0] != M3:
            return False
        x = self.x(node[1])
        return x + CAP > self.band[0] + 1e-9 and x - CAP < self.band[1] - 1e-9

    # obstacles, reservations and tracks

    def fixed(self, layer, box, net=None):
        """A shape drawn outside the router; nodes within spacing of it are kept for its net."""
        space = WIDE_SPACE if min(box[2] - box[0], box[3] - box[1]) >= WIDE else SPACE
        for i in range(max(1, self.column_of(box[0]) - 2), min(self.columns - 1, self.column_of(box[2]) + 2) + 1):
            for j in range(max(0, self.row_of(box[1]) - 2), min(self.rows, self.row_of(box[3]) + 3)):
                node = (layer, i, j)
                if gap(self.node_box(node), box) < space - 1e-6:
                    self.near[node].add(net)

    def reserve(self, net, node, attach=None):
        """A terminal node held for its net before routing, with what joins it to its pin."""
        if not self.allowed(net, node, node, "pin"):
            raise RuntimeError(f"terminal of {net} at {self.x(node[1])}, {self.y(node[2])} is blocked")
        self.owner[node] = net
        self.reserved[node] = net
        if attach is not None:
            self.attach.setdefault(node, []).append(attach)
        self.terminals[net].append({node})

    def terminal(self, net, nodes, attach):
        """A terminal reached at any one of several free nodes, each with its own joint."""
        self.terminals[net].append(set(nodes))
        for node in nodes:
            self.joints.setdefault(net, {})[node] = attach(node)

    def track(self, net, bottom, top, reach):
        """A control track of net from the west edge, at most to column reach."""
        layer = TRACK + len(self.tracks)
        y = (bottom + top) / 2
        rows = [j for j in range(self.rows) if abs(self.y(j) - y) < (top - bottom) / 2 + HALF + SPACE - 1e-6]
        self.tracks[layer] = {"net": net, "y": y, "bottom": bottom, "top": top, "row": self.row_of(y),
                              "rows": rows, "reach": reach}
        # the net's own grid Metal3 beside its track would leave slivers and stacked vias
        for row in rows:
            self.under_track[(net, row)] = reach
        start = (layer, 0, 0)
        self.owner[start] = net
        self.reserved[start] = net
        self.terminals[net].append({start})

    # legality and cost

    def other(self, net, node):
        return self.owner.get(node) not in (None, net)

    def allowed(self, net, source, target, kind):
        layer, i, j = target
        if layer >= TRACK:
            track = self.tracks[layer]
            return track["net"] == net and 0 <= i <= track["reach"]
        if not (0 < i < self.columns and 0 <= j < self.rows) or self.other(net, target):
            return False
        if self.near.get(target, set()) - {net}:
            return False
        if self.in_band(target) and self.owner.get(target) != net:
            return False
        if layer == M3 and (net, j) in self.under_track and i <= self.under_track[(net, j)] + 1:
            return False
        if layer == M2:
            if any(self.other(net, (M2, i, j + step)) for step in (-1, 1)):
                return False
            if kind == "across":
                for node in (source, target):
                    if any(self.other(net, (M2, node[1] + step, node[2])) for step in (-1, 1)):
                        return False
        elif any(self.other(net, (M3, i + step, j)) for step in (-1, 1)):
            return False
        return True

    def moves(self, node):
        layer, i, j = node
        if layer >= TRACK:
            yield (layer, i - 1, 0), "track", TRACK_STEP
            yield (layer, i + 1, 0), "track", TRACK_STEP
            yield (M2, i, self.tracks[layer]["row"]), "joint", VIA_STEP
        elif layer == M2:
            yield (M2, i, j - 1), "up", STEP
            yield (M2, i, j + 1), "up", STEP
            yield (M2, i - 1, j), "across", ACROSS_STEP
            yield (M2, i + 1, j), "across", ACROSS_STEP
            yield (M3, i, j), "via", VIA_STEP
            for track_layer, track in self.tracks.items():
                if track["row"] == j:
                    yield (track_layer, i, 0), "joint", VIA_STEP
        else:
            yield (M3, i - 1, j), "along", STEP
            yield (M3, i + 1, j), "along", STEP
            yield (M2, i, j), "via", VIA_STEP

    def holders(self, table, node, net):
        return sum(1 for other in table.get(node, ()) if other != net)

    def clash(self, net, source, target, kind):
        """Other nets' routed wires on the target node or where its landing would reach them."""
        layer, i, j = target
        if layer >= TRACK:
            count = 0
            for row in self.tracks[layer]["rows"]:
                for step in (-1, 0, 1):
                    count += self.holders(self.occupancy, (M3, i + step, row), net)
            return count
        count = self.holders(self.occupancy, target, net)
        if layer == M2:
            count += self.holders(self.occupancy, (M2, i, j - 1), net) + self.holders(self.occupancy, (M2, i, j + 1), net)
            for step in (-1, 1):
                count += self.holders(self.crossing, (M2, i + step, j), net)
            if kind == "across":
                for node in (source, target):
                    count += self.holders(self.occupancy, (M2, node[1] - 1, node[2]), net)
                    count += self.holders(self.occupancy, (M2, node[1] + 1, node[2]), net)
        else:
            for step in (-1, 0, 1):
                count += self.holders(self.covered, (M3, i + step, j), net)
            count += self.holders(self.occupancy, (M3, i - 1, j), net) + self.holders(self.occupancy, (M3, i + 1, j), net)
        return count

    # search

    def search(self, net, sources, targets, pressure):
        # a candidate node that is not yet the net's own pays to be taken, like any other
        cost = {node: 0.0 if node in self.reserved else
                self.history.get(node, 0.0) + pressure * self.clash(net, node, node, "pin")
                for node in sources}
        back = {}
        heap = [(value, node) for node, value in cost.items()]
        heapq.heapify(heap)
        while heap:
            spent, node = heapq.heappop(heap)
            if spent > cost.get(node, float("inf")):
                continue
            if node in targets:
                path = [node]
                while path[-1] in back:
                    path.append(back[path[-1]][0])
                return [(back[node][0], node, back[node][1]) for node in reversed(path) if node in back]
            for target, kind, step in self.moves(node):
                total = spent + step + self.history.get(target, 0.0)
                if total >= cost.get(target, float("inf")) or not self.allowed(net, node, target, kind):
                    continue
                total += pressure * self.clash(net, node, target, kind)
                if total < cost.get(target, float("inf")):
                    cost[target] = total
                    back[target] = (node, kind)
                    heapq.heappush(heap, (total, target))
        return None

    def route_net(self, net, pressure):
        """One net's tree over its terminals; None when a terminal cannot be reached at all.

        A terminal of several candidate nodes joins at one of them only.
        """
        terminals = [set(group) for group in self.terminals[net]]
        fixed = [k for k, group in enumerate(terminals) if all(self.reserved.get(node) == net for node in group)]
        first = terminals.pop(fixed[0] if fixed else min(range(len(terminals)), key=lambda k: len(terminals[k])))
        tree = set(first) if fixed else set()
        route = {"nodes": set(tree), "edges": set(), "vias": set(), "across": set(), "used": set(), "joints": set()}
        while terminals:
            targets = set().union(*terminals)
            steps = self.search(net, tree or first, targets, pressure)
            if steps is None:
                return None
            reached = steps[-1][1] if steps else next(iter((tree or first) & targets))
            if not tree:
                origin = steps[0][0] if steps else reached
                tree.add(origin)
                route["nodes"].add(origin)
                route["used"].add(origin)
            for source, target, kind in steps:
                tree.add(target)
                route["nodes"].add(target)
                if kind == "via":
                    route["vias"].add((target[1], target[2]))
                elif kind == "joint":
                    route["joints"].add(source if source[0] == M2 else target)
                elif kind != "track":
                    route["edges"].add(frozenset((source, target)))
                if kind == "across":
                    route["across"].update((source, target))
            path = {target for _, target, _ in steps} | {reached}
            for group in list(terminals):
                if group & path:
                    terminals.remove(group)
                    route["used"] |= group & path
                    if all(self.reserved.get(node) == net for node in group):
                        tree |= group
                        route["nodes"] |= group
        return route

    def occupy(self, net, route, sign):
        def count(table, node):
            holders = table.setdefault(node, {})
            holders[net] = holders.get(net, 0) + sign
            if holders[net] <= 0:
                del holders[net]

        for node in route["nodes"]:
            if node[0] >= TRACK:
                for row in self.tracks[node[0]]["rows"]:
                    count(self.covered, (M3, node[1], row))
            elif node not in self.reserved:
                count(self.occupancy, node)
        for node in route["across"]:
            count(self.crossing, node)

    def conflicts(self):
        """Nodes where two nets' wires meet or stand too close, after a pass."""
        def differ(first, second):
            return any(a != b for a in first for b in second)

        found = set()
        for node, holders in self.occupancy.items():
            if not holders:
                continue
            layer, i, j = node
            if len(holders) > 1:
                found.add(node)
            if layer == M2:
                above, right = (M2, i, j + 1), (M2, i + 1, j)
                if differ(holders, self.occupancy.get(above, ())):
                    found.update((node, above))
                if differ(self.crossing.get(node, ()), self.occupancy.get(right, ())) or \
                        differ(holders, self.crossing.get(right, ())):
                    found.update((node, right))
            else:
                right = (M3, i + 1, j)
                if differ(holders, self.occupancy.get(right, ())):
                    found.update((node, right))
                for step in (-1, 0, 1):
                    covering = self.covered.get((M3, i + step, j), ())
                    if differ(holders, covering):
                        found.add(node)
                        for layer_, track in self.tracks.items():
                            if track["net"] in covering and j in track["rows"]:
                                found.add((layer_, i + step, 0))
        return found

    def negotiate(self, order, passes=80):
        """Route every net, then again those in conflict, raising the price of crowded nodes.

        Returns the nets still in conflict; an empty list means the routes are legal.
        """
        self.occupancy, self.crossing, self.covered, self.history = {}, {}, {}, {}
        routes = {}
        pressure = 0.5
        pending = list(order)
        for count in range(passes):
            for net in pending:
                if routes.get(net) is not None:
                    self.occupy(net, routes[net], -1)
                routes[net] = self.route_net(net, pressure)
                if routes[net] is None:
                    return [net]
                self.occupy(net, routes[net], 1)
            clashes = self.conflicts()
            if not clashes:
                self.settle(routes)
                return []
            for node in clashes:
                self.history[node] = self.history.get(node, 0.0) + 1.0
            pressure *= GROWTH
            trouble = sorted({net for node in clashes for table in (self.occupancy, self.covered)
                              for net in table.get(node, ())})
            # now and then every net moves, so that a knot can shift its neighbours too
            nearby = order if count % 10 == 9 else sorted(self.around(clashes, routes))
            pending = trouble + [net for net in nearby if net not in trouble]
        self.routes = routes
        return pending

    def around(self, clashes, routes, reach=3):
        """Nets with wires within reach of a conflict, to be rerouted together."""
        spots = {(node[1], node[2]) for node in clashes if node[0] < TRACK}
        spots |= {(node[1], row) for node in clashes if node[0] >= TRACK for row in self.tracks[node[0]]["rows"]}
        nets = {self.tracks[node[0]]["net"] for node in clashes if node[0] >= TRACK}
        for net, route in routes.items():
            for node in route["nodes"]:
                if node in self.reserved:
                    continue
                rows = self.tracks[node[0]]["rows"] if node[0] >= TRACK else [node[2]]
                if any(abs(node[1] - i) <= reach and abs(row - j) <= reach for i, j in spots for row in rows):
                    nets.add(net)
                    break
        return nets

    def settle(self, routes):
        self.routes = routes
        self.owner = dict(self.reserved)
        self.edges = defaultdict(set)
        self.vias = defaultdict(set)
        self.across = set()
        self.used = set()
        for net, route in routes.items():
            for node in route["nodes"]:
                self.owner[node] = net
            self.edges[net] = set(route["edges"])
            self.vias[net] = set(route["vias"])
            self.across |= route["across"]
            self.used |= route["used"]

    def track_end(self, layer):
        """East end of a track as routed, its last Via2 landing included."""
        track = self.tracks[layer]
        route = self.routes.get(track["net"], {"nodes": ()})
        columns = [node[1] for node in route["nodes"] if node[0] == layer]
        return max(CONTROL, self.x(max(columns, default=0)) + CAP)

    # drawing

    def draw(self, canvas):
        shapes = defaultdict(lambda: {M2: [], M3: []})
        for net in sorted(set(self.edges) | set(self.vias) | set(self.reserved.values())):
            nodes = {node for node, owner in self.owner.items() if owner == net and node[0] < TRACK}
            # same-net neighbours that no path joined would stand too close
            for layer, i, j in nodes:
                step = (0, 1) if layer == M2 else (1, 0)
                neighbour = (layer, i + step[0], j + step[1])
                if neighbour in nodes:
                    self.edges[net].add(frozenset(((layer, i, j), neighbour)))
            for edge in self.edges[net]:
                first, second = sorted(edge)
                left = min(self.x(first[1]), self.x(second[1])) - HALF
                right = max(self.x(first[1]), self.x(second[1])) + HALF
                bottom = min(self.y(first[2]), self.y(second[2])) - HALF
                top = max(self.y(first[2]), self.y(second[2])) + HALF
                shapes[net][first[0]].append((left, bottom, right, top))
            for i, j in self.vias[net]:
                x, y = self.x(i), self.y(j)
                canvas.box("Via2", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
                shapes[net][M2].append(self.landing(net, (M2, i, j)))
                shapes[net][M3].append((x - CAP, y - HALF, x + CAP, y + HALF))
            for node in nodes:
                joints = list(self.attach.get(node, []))
                if node in self.used and node in self.joints.get(net, {}):
                    joints.append(self.joints[net][node])
                for joint in joints:
                    for layer, box in joint(canvas):
                        shapes[net][layer].append(box)
            for node in self.routes.get(net, {}).get("joints", ()):
                _, i, j = node
                x, node_y = self.x(i), self.y(j)
                y = next(track["y"] for track in self.tracks.values() if track["net"] == net)
                canvas.box("Via2", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
                shapes[net][M2].append((x - HALF, min(y, node_y) - CAP, x + HALF, max(y, node_y) + CAP))
        return shapes

    def landing(self, net, node):
        _, i, j = node
        x, y = self.x(i), self.y(j)
        vertical = any(edge for edge in self.edges[net] if node in edge and len({n[1] for n in edge}) == 1)
        sideways = any(edge for edge in self.edges[net] if node in edge and len({n[2] for n in edge}) == 1)
        if sideways and not vertical:
            return (x - CAP, y - HALF, x + CAP, y + HALF)
        return (x - HALF, y - CAP, x + HALF, y + CAP)


def finish(canvas, shapes, fixed):
    """Metal2 and Metal3 of every net, gaps under the spacing closed, short pieces grown."""
    regions = {}
    for net, layers in list(shapes.items()) + list(fixed.items()):
        for layer, boxes in layers.items():
            region = regions.setdefault((net, layer), db.Region())
            for box in boxes:
                region.insert(box_um(box))
    close = um(SPACE / 2)
    for key, region in regions.items():
        regions[key] = region.merged().sized(close).sized(-close).merged() + region.merged()
        regions[key].merge()
    for (net, layer), region in list(regions.items()):
        if layer != M2:
            continue
        others = db.Region()
        for (other, other_layer), shape in regions.items():
            if other_layer == M2 and other != net:
                others += shape
        grown = db.Region()
        for polygon in region.each():
            if polygon.area() * 1e-6 >= MIN_AREA - 1e-9:
                continue
            for candidate in grown_boxes(polygon.bbox()):
                if (db.Region(candidate).sized(um(SPACE) - 1) & others).is_empty():
                    grown.insert(candidate)
                    break
            else:
                raise RuntimeError(f"no room to grow Metal2 of {net} at {polygon.bbox()}")
        regions[(net, layer)] = (region + grown).merged()
    for (net, layer), region in regions.items():
        canvas.region("Metal2" if layer == M2 else "Metal3", region)


def grown_boxes(box):
    """Larger boxes around a short piece on the 5 nm grid: longer first, then wider."""
    def grid(value, up):
        return (value + 4) // 5 * 5 if up else value // 5 * 5

    centre_x, centre_y = box.center().x, box.center().y
    length = um(MIN_AREA / (box.width() * 0.001)) + 10
    for shift in (0, 1, -1):
        bottom = centre_y - length // 2 + shift * max(0, length // 2 - box.height() // 2)
        yield db.Box(box.left, grid(min(bottom, box.bottom), False), box.right, grid(max(bottom + length, box.top), True))
    wide = um(0.29)
    length = um(MIN_AREA / 0.29) + 10
    yield db.Box(grid(centre_x - wide // 2, False), grid(min(centre_y - length // 2, box.bottom), False),
                 grid(centre_x + wide // 2, True), grid(max(centre_y + length // 2, box.top), True))


# pins of standard cells

def pin_access(router, rects):
    """Via1 spots on a pin as (cost, node, via x, via y), best first.

    The via may sit up to 0.05 um beside its column, which keeps it clear of wires on the
    next columns, and up to 0.205 um above or below its row, which the row's halo keeps clear.
    """
    found = {}
    for left, bottom, right, top in rects:
        for ex, ey in ((0.01, 0.05), (0.05, 0.01)):
            x_low, x_high = left + VIA / 2 + ex, right - VIA / 2 - ex
            y_low, y_high = bottom + VIA / 2 + ey, top - VIA / 2 - ey
            if x_low > x_high + 1e-9 or y_low > y_high + 1e-9:
                continue
            for i in range(math.floor((x_low - 0.05) / COLUMN), math.ceil((x_high + 0.05) / COLUMN) + 1):
                x = min(max(router.x(i), x_low), x_high)
                if abs(x - router.x(i)) > 0.05 + 1e-9:
                    continue
                for j in range(router.row_of(y_low) - 1, router.row_of(y_high) + 2):
                    y = min(max(router.y(j), y_low), y_high)
                    if abs(y - router.y(j)) > SPACE - 0.005 + 1e-9:
                        continue
                    cost = 10 * abs(x - router.x(i)) + abs(y - router.y(j))
                    node = (M2, i, j)
                    if node not in found or cost < found[node][0]:
                        found[node] = (cost, node, snap(x), snap(y))
    return sorted(found.values(), key=lambda item: item[0])


def via1_joint(x, y, node_x, node_y):
    def draw(canvas):
        canvas.box("Via1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        return [(M2, (min(x, node_x) - HALF, min(y, node_y) - CAP, max(x, node_x) + HALF, max(y, node_y) + CAP))]
    return draw


def place_row(canvas, router, layout, names, x_start, y, instances, ports, lef, flip=False):
    """One row of kit cells from x_start on the VSS rail at y, upside down below it when
    flipped; returns its pins' Via1 spots."""
    x = x_start
    pins = []
    for name in names:
        nets, model = instances[name]
        width = lef[model]["size"][0]
        canvas.place(kit_cell(layout, model), x, y, mirror=flip)
        for port, net in zip(ports[model], nets):
            if port in ("VDD", "VSS"):
                continue
            if flip:
                rects = [(x + rect[0], y - rect[3], x + rect[2], y - rect[1]) for rect in lef[model]["pins"][port]]
            else:
                rects = [(x + rect[0], y + rect[1], x + rect[2], y + rect[3]) for rect in lef[model]["pins"][port]]
            pins.append((net, name, port, pin_access(router, rects)))
        x = snap(x + width)
    return pins


def pin_terminals(router, pins):
    """Each pin a terminal of its Via1 spots; the router picks one."""
    for net, name, port, options in pins:
        if not options:
            raise RuntimeError(f"no Via1 access for {name}.{port} ({net})")
        spots = {node: (x, y) for _, node, x, y in options}
        router.terminal(net, list(spots), lambda node, spots=spots: via1_joint(
            spots[node][0], spots[node][1], router.x(node[1]), router.y(node[2])))


# drawn devices

def transistor(canvas, router, layout, model, w, l, strip_nets, gate, column, node_row, side, rail=None, gate_row=None):
    """One MOS from the kit's PCell, its terminals on grid nodes; returns its x extent and gate row.

    strip_nets names the net of each source or drain strip, west to east; None leaves a strip
    as the joint of two series fingers. The strips rise (side 1) or drop (side -1) to Metal1
    bars on node_row, the gate runs the other way to a contact on the first row clear of the
    diffusion, or on gate_row if that lies further from it. A strip on the net of rail, (net, y
    of the rail's edge), runs to that rail.
    """
    fingers = len(strip_nets) - 1
    device = pcell(layout, MODELS[model], w=f"{w}u", l=f"{l}u", ng=fingers)
    geometry = device_geometry(layout, device)
    dx = snap(router.x(column) + 0.225 - geometry["columns"][0])
    height = geometry["height"]
    y_node = router.y(node_row)
    dy = snap(y_node - 0.30 - height) if side > 0 else snap(y_node + 0.30)
    canvas.place(device, dx, dy)
    strips = [snap(dx + offset) for offset in geometry["columns"]]
    spans = [(snap(dx + left), snap(dx + right)) for left, right in geometry["fingers"]]
    edge = dy + geometry["strip_top"] - 0.02 if side > 0 else dy + geometry["strip_bottom"] + 0.02

    # sources and drains; a strip between series fingers grows towards the bars for its area
    for x, net in zip(strips, strip_nets):
        if net is None:
            reach = MIN_M1_STRIP if side > 0 else geometry["strip_top"] - MIN_M1_STRIP
            canvas.box("Metal1", x - 0.08, dy + min(geometry["strip_bottom"], reach), x + 0.08,
                       dy + max(geometry["strip_top"], reach))
    for net in dict.fromkeys(net for net in strip_nets if net is not None):
        places = [x for x, strip_net in zip(strips, strip_nets) if strip_net == net]
        if rail is not None and net == rail[0]:
            for x in places:
                canvas.box("Metal1", x - 0.08, min(edge, rail[1]), x + 0.08, max(edge, rail[1]))
            continue
        if places == [strips[0]]:
            node_column = column
        elif places == [strips[-1]]:
            node_column = math.ceil(places[0] / COLUMN - 1e-6)
        else:
            node_column = router.column_of(sum(places) / len(places))
        strip_bar(canvas, router, net, places, edge, node_column, node_row)

    # gate
    if side > 0:
        clear = math.floor((dy - 0.33 - ORIGIN_Y) / ROW + 1e-6)
        gate_row = clear if gate_row is None else min(gate_row, clear)
        poly_edge = dy + geometry["poly_bottom"] + 0.01
    else:
        clear = math.ceil((dy + height + 0.33 - ORIGIN_Y) / ROW - 1e-6)
        gate_row = clear if gate_row is None else max(gate_row, clear)
        poly_edge = dy + geometry["poly_top"] - 0.01
    gate_column = router.column_of((spans[0][0] + spans[-1][1]) / 2)
    x_gate, y_gate = router.x(gate_column), router.y(gate_row)
    for left, right in spans:
        if fingers == 1 and right - left > 1.0:
            left, right = max(left, x_gate - 0.15), min(right, x_gate + 0.15)
        canvas.box("GatPoly", left, min(poly_edge, y_gate), right, max(poly_edge, y_gate))
    canvas.box("GatPoly", min(spans[0][0], x_gate - 0.15), y_gate - 0.15, max(spans[-1][1], x_gate + 0.15), y_gate + 0.15)
    canvas.box("Cont", x_gate - 0.08, y_gate - 0.08, x_gate + 0.08, y_gate + 0.08)
    canvas.box("Metal1", x_gate - GATE_PAD / 2, y_gate - CAP, x_gate + GATE_PAD / 2, y_gate + CAP)
    via1_node(canvas, router, gate, gate_column, gate_row)
    return dx, snap(dx + geometry["width"]), gate_row


def strip_bar(canvas, router, net, places, edge, node_column, node_row):
    """Metal1 from the strips at places to a bar on node_row, and the bar's Via1."""
    x_node, y_node = router.x(node_column), router.y(node_row)
    for x in places:
        canvas.box("Metal1", x - 0.08, min(edge, y_node), x + 0.08, max(edge, y_node))
    canvas.box("Metal1", min(places[0] - 0.08, x_node - CAP), y_node - BAR / 2,
               max(places[-1] + 0.08, x_node + CAP), y_node + BAR / 2)
    via1_node(canvas, router, net, node_column, node_row)


def via1_node(canvas, router, net, column, row):
    x, y = router.x(column), router.y(row)
    canvas.box("Via1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
    router.reserve(net, (M2, column, row), lambda canvas, x=x, y=y: [(M2, (x - HALF, y - CAP, x + HALF, y + CAP))])


def tie(canvas, kind, left, bottom, top, rail_y):
    """A tap 0.4 um wide with its contacts, its Metal1 run on to the rail at rail_y."""
    canvas.box("Activ", left, bottom, left + TAP, top)
    if kind == "p":
        canvas.box("pSD", left - 0.03, bottom - 0.03, left + TAP + 0.03, top + 0.03)
    contact_line(canvas, left + 0.07, bottom + 0.07, left + TAP - 0.07, top - 0.07, 0.0)
    canvas.box("Metal1", left + 0.02, min(bottom + 0.02, rail_y), left + TAP - 0.02, max(top - 0.02, rail_y))


# cells

def chain_lines(table):
    """The starved chains as lines of at most two series fingers: (strip nets, fingers)."""
    lines = []
    for prefix in CHAINS:
        devices = sorted((name for name in table if name.startswith(prefix) and name[len(prefix):].isdigit()),
                         key=lambda name: int(name[len(prefix):]))
        for index in range(0, len(devices), 2):
            group = devices[index:index + 2]
            middle = [None] if len(group) == 2 else []
            nets = [table[group[0]][0][0]] + middle + [table[group[-1]][0][2]]
            # alternate lines run east to west, so that each joint to the next line is short
            lines.append(nets if len(lines) % 2 == 0 else nets[::-1])
    return lines


def plan():
    """Width of kt_slice and kt_addr, the corridor's band and its track centres."""
    lef = kit_lef()
    table = instances("kt_slice")
    longest = max(sum(lef[table[name][1]]["size"][0] for name in names) for names in ROWS)
    corridor = (len(CORRIDOR) - 1) * TRACK_PITCH + 2 * STUB_REACH
    width = max(ROW_START + longest + STRAPS, ROW_START + longest - BAND_OVER_ROWS + corridor)
    scratch = db.Layout()
    scratch.dbu = 0.001
    scratch.technology_name = "sg13g2"
    starve = drivers()["starve"]
    for nets in chain_lines(table):
        fingers = len(nets) - 1
        geometry = device_geometry(scratch, pcell(scratch, "nmos", w=f"{starve['w'] * fingers}u", l=f"{starve['l']}u",
                                                  ng=fingers))
        last = COLUMN * CHAIN_COLUMN + 0.225 + geometry["columns"][-1] - geometry["columns"][0]
        width = max(width, COLUMN * math.ceil(last / COLUMN - 1e-6) + CAP + 0.335)
    width = snap(COLUMN * math.ceil(width / COLUMN - 1e-6))
    band_left = snap(width - (len(CORRIDOR) - 1) * TRACK_PITCH - 2 * STUB_REACH)
    tracks = {net: snap(band_left + STUB_REACH + TRACK_PITCH * index) for index, net in enumerate(CORRIDOR)}
    return width, (band_left, width), tracks


def channel_pins(spec):
    """kt_channel's pins, drawing it in a scratch layout when this process has not yet."""
    if "kt_channel" not in PINS:
        from .channel import channel
        scratch = db.Layout()
        scratch.dbu = 0.001
        scratch.technology_name = "sg13g2"
        channel(scratch, spec)
    return PINS["kt_channel"]


def decoder_slice(layout, spec, name="kt_slice"):
    """kt_slice: the channel's decoder in kit cells, its gate drivers, and the starved chains.

    From the VSS rail up: the NMOS drivers, the PMOS drivers above them, the first row of kit
    cells upside down on the PMOS sources' VDD rail, the second row on the shared VSS rail, and
    the starved chains under the VDD rail. The corridor's stubs cross the east end, where
    Metal3 would otherwise meet the planner's Via3.
    """
    channel = channel_pins(spec)
    height = channel["VDD"][1][3]
    width, band, tracks = plan()
    lef = kit_lef()
    ports = kit_ports()
    table = instances("kt_slice")
    placed = {name for names in ROWS for name in names} | {name for slot in SLOTS for name in slot if name}
    placed |= {name for name in table if any(name.startswith(prefix) for prefix in CHAINS)} | {"xtimerc"}
    if placed != set(table):
        raise RuntimeError(f"kt_slice's template and its placement differ: {sorted(placed ^ set(table))}")
    sizes = drivers()
    driver, timer, starve = sizes["driver"], sizes["timer"], sizes["starve"]
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)
    router = Router(width, height, band)
    pins = {}
    fixed = defaultdict(lambda: {M2: [], M3: []})

    def obstacle(layer, box, net):
        router.fixed(layer, box, net)
        fixed[net][layer].append(box)

    def row_width(names):
        return sum(lef[table[name][1]]["size"][0] for name in names)

    # rows from the bottom: NMOS and PMOS drivers, then the two rows of kit cells
    pmos_height = driver["w"]
    nmos_top = router.y(NMOS_NODES) + 0.30 + driver["w"]
    shared_gates = math.ceil((nmos_top + 0.33 - ORIGIN_Y) / ROW - 1e-6)
    pmos_nodes = math.ceil((router.y(shared_gates) + 0.33 + pmos_height + 0.30 - ORIGIN_Y) / ROW - 1e-6)
    first_vdd_row = math.ceil((router.y(pmos_nodes) + BAR / 2 + M1_SPACE + CELL_RAIL / 2 - ORIGIN_Y) / ROW - 1e-6)
    first_vdd = router.y(first_vdd_row)
    rows_vss = router.y(first_vdd_row + 9)
    second_vdd = router.y(first_vdd_row + 18)
    second_well = second_vdd + SITE_WELL

    # supply rails and straps: the VSS strap east of the first row and the drivers, the VDD
    # strap east of both rows
    obstacle(M2, (0.0, 0.0, width, RAIL), "VSS")
    obstacle(M2, (0.0, height - RAIL, width, height), "VDD")
    pins["VSS"] = ("Metal2", (0.0, 0.0, width, RAIL))
    pins["VDD"] = ("Metal2", (0.0, height - RAIL, width, height))
    rail_left, rail_right = snap(ROW_START - 0.24), snap(width - 0.30)
    for y in (ORIGIN_Y, first_vdd, rows_vss, second_vdd):
        canvas.box("Metal1", rail_left, y - CELL_RAIL / 2, rail_right, y + CELL_RAIL / 2)
    canvas.via_array("Via1", rail_left, ORIGIN_Y - CELL_RAIL / 2, rail_right, ORIGIN_Y + CELL_RAIL / 2)
    first_end = snap(ROW_START + row_width(ROWS[0]))
    second_end = snap(ROW_START + row_width(ROWS[1]))

    # drivers in slots of three columns, a column more for each 0.48 um that a longer device
    # needs; the columns west of them carry the first row's control outputs down to their tracks
    column = DRIVER_COLUMN
    slot_columns = []
    slot_rights = []
    gate_rows = []
    for pmos, nmos in SLOTS:
        slot_columns.append(column)
        rights = {}
        for instance, node_row, side, rail in ((nmos, NMOS_NODES, -1, ("VSS", ORIGIN_Y + CELL_RAIL / 2)),
                                               (pmos, pmos_nodes, 1, ("VDD", first_vdd - CELL_RAIL / 2))):
            if instance is None:
                continue
            (drain, gate, source, _), model = table[instance]
            size = sizes[SIZES.get(instance, "driver")]
            if size["w"] > driver["w"]:
                raise RuntimeError(f"{instance} is {size['w']:g} um wide; a slot holds devices up to the drivers' width")
            _, right, gate_row = transistor(canvas, router, layout, model, size["w"], size["l"], [source, drain],
                                            gate, column, node_row, side, rail, shared_gates)
            rights[side] = right
            gate_rows.append(gate_row)
        slot_rights.append(rights)
        extra = max(rights.values()) - (router.x(column) + SLOT_RIGHT)
        column += 3 + max(0, math.ceil(extra / COLUMN - 1e-6))
    if set(gate_rows) != {shared_gates}:
        raise RuntimeError(f"driver gates on rows {sorted(set(gate_rows))}, not on the shared row {shared_gates}")
    pmos_bottom = snap(router.y(pmos_nodes) - 0.30 - pmos_height)
    slots_right = max(router.x(slot_columns[-1]) + SLOT_RIGHT, *slot_rights[-1].values())

    # taps in the empty halves of slots, pSD over each run of PMOS, one NWell over all
    for (pmos, nmos), slot in zip(SLOTS, slot_columns):
        left = snap(router.x(slot) + 0.275)
        if pmos is None:
            tie(canvas, "n", left, pmos_bottom, pmos_bottom + pmos_height, first_vdd)
        if nmos is None:
            tie(canvas, "p", left, nmos_top - driver["w"], nmos_top, ORIGIN_Y)
    runs = []
    for index, (pmos, _) in enumerate(SLOTS):
        if pmos is not None:
            if runs and runs[-1][1] == index - 1:
                runs[-1][1] = index
            else:
                runs.append([index, index])
    for first, last in runs:
        right = max(router.x(slot_columns[last]) + SLOT_RIGHT, slot_rights[last][1])
        canvas.box("pSD", router.x(slot_columns[first]) + 0.075 - 0.18, pmos_bottom - 0.30, right + 0.18,
                   pmos_bottom + pmos_height + 0.30)
    canvas.box("NWell", router.x(slot_columns[0]) + 0.075 - NWELL_MARGIN, pmos_bottom - NWELL_MARGIN,
               slots_right + NWELL_MARGIN, first_vdd)

    # timer capacitor east of the slots, clear of the NWell, and its tap
    (drain, gate, source, _), model = table["xtimerc"]
    fingers = int(timer["fingers"])
    cap_column = math.ceil((slots_right + 2 * NWELL_MARGIN + 0.1) / COLUMN)
    _, cap_right, _ = transistor(canvas, router, layout, model, timer["w"], timer["l"],
                                 [source if index % 2 == 0 else drain for index in range(fingers + 1)], gate,
                                 cap_column, NMOS_NODES, -1, ("VSS", ORIGIN_Y + CELL_RAIL / 2))
    tap_left = snap(cap_right + 0.50)
    tie(canvas, "p", tap_left, nmos_top - driver["w"], nmos_top, ORIGIN_Y)
    blocks_end = max(first_end, tap_left + TAP)

    x_vss = snap(blocks_end + 0.30 + STRAP / 2)
    x_vdd = snap(max(second_end + 0.30 + STRAP / 2, x_vss + STRAP + 0.30))
    for x, y_from, y_to, also, net in ((x_vss, rows_vss, RAIL / 2, (), "VSS"),
                                       (x_vdd, first_vdd, height - RAIL / 2, (second_vdd,), "VDD")):
        strap = (x - STRAP / 2, min(y_from, y_to) - CELL_RAIL / 2, x + STRAP / 2, max(y_from, y_to) + CELL_RAIL / 2)
        obstacle(M2, strap, net)
        for y in (y_from, *also):
            canvas.via_array("Via1", strap[0], y - CELL_RAIL / 2, strap[2], y + CELL_RAIL / 2)

    # rows of kit cells
    terminals = place_row(canvas, router, layout, ROWS[0], ROW_START, rows_vss, table, ports, lef, flip=True)
    terminals += place_row(canvas, router, layout, ROWS[1], ROW_START, rows_vss, table, ports, lef)

    # starved chains under the VDD rail, two lines to a shared gate row, from the top down
    top = math.floor((height - RAIL - WIDE_SPACE - CAP - ORIGIN_Y) / ROW + 1e-6)
    lines = chain_lines(table)
    bottom = top
    for index in range(0, len(lines), 2):
        _, _, shared = transistor(canvas, router, layout, "sg13_lv_nmos", starve["w"] * (len(lines[index]) - 1),
                                  starve["l"], lines[index], "NB", CHAIN_COLUMN, top, 1)
        bottom = shared - (top - shared)
        if index + 1 < len(lines):
            _, _, gate_row = transistor(canvas, router, layout, "sg13_lv_nmos", starve["w"] * (len(lines[index + 1]) - 1),
                                        starve["l"], lines[index + 1], "NB", CHAIN_COLUMN, bottom, -1)
            if gate_row != shared:
                raise RuntimeError("the starved lines of a pair do not meet on one gate row")
        top = bottom - 2
    lowest = router.y(bottom)
    if lowest - BAR / 2 < second_vdd + CELL_RAIL / 2 + M1_SPACE or lowest + 0.30 < second_well + NWELL_MARGIN:
        raise RuntimeError("the starved chains do not fit above the second row")

    # corridor stubs and control tracks
    for net, row in STUBS.items():
        stub(canvas, router, pins, fixed, net, row, band)
    for net in CONTROLS:
        box = channel[net][1]
        router.track(net, box[1], box[3], router.column_of(band[0]) - 3)

    # routing; VSS reaches the rail between the rows or the bottom rail
    pin_terminals(router, terminals)
    if "VSS" in router.terminals:
        vss_row = router.row_of(rows_vss)
        nodes = [(M2, i, vss_row) for i in range(router.column_of(rail_left) + 1, router.column_of(rail_right))]
        router.terminal("VSS", nodes, lambda node: rail_joint(router, node))
    order = sorted(router.terminals, key=lambda net: spread(router, net))
    failed = router.negotiate(order)
    if failed:
        raise RuntimeError(f"kt_slice: no route for {', '.join(failed)}")
    shapes = router.draw(canvas)

    # control tracks, each up to its last Via2
    for layer, track in router.tracks.items():
        fixed[track["net"]][M3].append((0.0, track["bottom"], router.track_end(layer), track["top"]))
        pins[track["net"]] = ("Metal3", (0.0, track["bottom"], CONTROL - 0.01, track["top"]))
    finish(canvas, shapes, fixed)

    for net, (metal, box) in pins.items():
        canvas.label(metal, net, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2, box)
    PINS[name] = pins
    TRACKS[name] = {"width": TRACK_WIDTH, "x": dict(tracks)}
    return cell


def rail_joint(router, node):
    def draw(canvas):
        x, y = router.x(node[1]), router.y(node[2])
        canvas.box("Via1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        return [(M2, (x - HALF, y - CAP, x + HALF, y + CAP))]
    return draw


def stub(canvas, router, pins, fixed, net, row, band):
    """An input stub across the corridor on a grid row, its nodes in the band kept for its net."""
    y = router.y(row)
    box = (band[0], y - STUB / 2, band[1], y + STUB / 2)
    router.fixed(M3, box, net)
    fixed[net][M3].append(box)
    pins[net] = ("Metal3", box)
    nodes = {(M3, i, row) for i in range(1, router.columns) if router.in_band((M3, i, row))}
    for node in nodes:
        router.owner[node] = net
        router.reserved[node] = net
    router.terminals[net].append(nodes)


def spread(router, net):
    nodes = set().union(*router.terminals[net])
    columns = [node[1] for node in nodes]
    rows = [node[2] for node in nodes]
    return (max(columns) - min(columns)) + (max(rows) - min(rows))


def address(layout, spec, name="kt_addr"):
    """kt_addr: the four address inverters under the corridor, a stub for each address net."""
    width, band, tracks = plan()
    lef = kit_lef()
    ports = kit_ports()
    table = instances("kt_addr")
    height = snap(Router.y(max(ADDRESS_STUBS.values())) + CAP + WIDE_SPACE + RAIL + 0.005)
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)
    router = Router(width, height, band)
    pins = {}
    fixed = defaultdict(lambda: {M2: [], M3: []})
    for box, net in (((0.0, 0.0, width, RAIL), "VSS"), ((0.0, height - RAIL, width, height), "VDD")):
        router.fixed(M2, box, net)
        fixed[net][M2].append(box)
        pins[net] = ("Metal2", box)

    # one row of inverters under the corridor, its VDD rail strapped up west of it
    names = list(table)
    row_width = sum(lef[table[n][1]]["size"][0] for n in names)
    x_start = snap(COLUMN * round((band[0] + band[1] - row_width) / 2 / COLUMN))
    vdd = Router.y(9)
    rail_left, rail_right = snap(band[0] - 1.5), snap(x_start + row_width + 0.24)
    for y in (ORIGIN_Y, vdd):
        canvas.box("Metal1", rail_left, y - CELL_RAIL / 2, rail_right, y + CELL_RAIL / 2)
    canvas.via_array("Via1", rail_left, ORIGIN_Y - CELL_RAIL / 2, rail_right, ORIGIN_Y + CELL_RAIL / 2)
    x_strap = snap(rail_left + STRAP / 2 + 0.05)
    strap = (x_strap - STRAP / 2, vdd - CELL_RAIL / 2, x_strap + STRAP / 2, height - RAIL / 2)
    router.fixed(M2, strap, "VDD")
    fixed["VDD"][M2].append(strap)
    canvas.via_array("Via1", strap[0], vdd - CELL_RAIL / 2, strap[2], vdd + CELL_RAIL / 2)
    terminals = place_row(canvas, router, layout, names, x_start, ORIGIN_Y, table, ports, lef)
    for net, row in ADDRESS_STUBS.items():
        stub(canvas, router, pins, fixed, net, row, band)
    pin_terminals(router, terminals)
    failed = router.negotiate(sorted(router.terminals, key=lambda net: spread(router, net)))
    if failed:
        raise RuntimeError(f"kt_addr: no route for {', '.join(failed)}")
    finish(canvas, router.draw(canvas), fixed)

    for net, (metal, box) in pins.items():
        canvas.label(metal, net, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2, box)
    PINS[name] = pins
    TRACKS[name] = {"width": TRACK_WIDTH, "x": dict(tracks)}
    return cell
