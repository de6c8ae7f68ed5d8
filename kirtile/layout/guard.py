from ..sizing import GUARD, GUARD_CC_NETS, GUARD_MIRROR_UNIT, GUARD_MIRRORS, GUARD_TAP_NETS, guard_choices, guard_pairs
from .geometry import RULE, Canvas, db, snap, um
from .mirror import mirror
from .pair import pair
from .primitives import (LANDING, PAD, PINS, RING_WIDTH, STRAP, STRAP_SPACE, TAP_SPACING, TAP_WIDTH, contact_line,
                         device_geometry, gate_bar, pcell, ring, via2_pad, via3_pad, via_pad)

LINE = 0.30
RISER_SPACE = 0.60
ESCAPE_START = 1.00
ESCAPE_PITCH = 0.80
BLOCK_GAP = 2.00
TRACK_PITCH = 0.80
# the high-impedance nodes keep an empty track to either side
SENSITIVE = ("INP", "INN", "GP", "GN")
CHANNEL_MARGIN = 1.60
STACK_DROP = 0.40
RAIL = 0.60
RAIL_PITCH = 1.20
RAIL_GAP = 1.20
WEST_END = 3.00
COLUMNS = {"VSS": 0.80, "VDD": 1.80}
PIN_LENGTH = 0.50
PORTS = ("OUT", "GUARD", "IBIAS", "VDD", "VSS")
SUPPLIES = ("VDD", "VSS")
CUT = 0.19
BAND_SPACE = 0.22

# plain devices
DEVICE_GAP = 1.50
NWELL_MARGIN_LV = 0.31
# the well's enclosure of its tap inside thick oxide (NW.e1)
NWELL_MARGIN_HV = 0.62
TGO_MARGIN = 0.30
SUPPLY_GAP = 1.20

# resistors
RESISTOR_PITCH = 2.50
RESISTOR_JOG = 0.80
HEAD_RISE = 1.00

# mim capacitors, after the kit's MIM, TV1, TM1 and M5 rules
PLATE_MARGIN = 0.60
PLATE_SPACE = 0.60
TOP_VIA = 0.42
TOP_VIA_ENCLOSURE = 0.42
ISLAND = 1.00
ISLAND_HEIGHT = 1.60
TAB = 1.80
TAB_OVERLAP = 1.00
ISLAND_INSET = 4.00
EDGE_MARGIN = 1.00

ESCAPE_LAYER = {("A", "channel"): "Metal3", ("A", "rail"): "Metal3", ("B", "channel"): "Metal5",
                ("B", "rail"): "Metal3"}
STACK = ("Metal2", "Metal3", "Metal4", "Metal5")


class Block:
    """A subcell with its pins sorted by edge and the net on each pin."""

    def __init__(self, cell, pins, nets):
        box = cell.dbbox()
        self.cell = cell
        self.width = box.width()
        self.height = box.height()
        self.north = []
        self.west = []
        for pin, net in nets.items():
            metal, (left, bottom, right, top) = pins[pin]
            if abs(top - self.height) < 1e-6 and abs(left) > 1e-6:
                self.north.append((pin, net, metal, (left, bottom, right, top)))
            elif abs(left) < 1e-6:
                self.west.append((pin, net, metal, (left, bottom, right, top)))
            else:
                raise ValueError(f"{cell.name}: pin {pin} lies on neither the north nor the west edge")


def kt_guard(layout, spec, name="kt_guard", sizes=None):
    """kt_guard: the guard buffer's matched pairs, mirrors and plain devices in two rows either side
    of one routing channel, with the supply rails along the top and bottom edges.

    Each block's signals reach the channel's Metal4 tracks on Metal3 from the south row and on Metal5
    from the north row. Every ring tie reaches its rail on Metal3 instead, because the ring checker
    follows a ring to its supply label on Metal4 at most.
    """
    sizes = sizes or GUARD
    choices = guard_choices(sizes)
    style = spec["ring"]["style"]
    pitch = spec["ring"]["tap_pitch_um"]
    blocks = {}

    # matched pairs
    pair_nets = {
        "kt_guard_pair_ip": {"DA": "BN2", "DB": "BN1", "GA": "INP", "GB": "INN", "S": "TP", "B": "TP"},
        "kt_guard_pair_in": {"DA": "TP2", "DB": "TP1", "GA": "INP", "GB": "INN", "S": "TN"},
        "kt_guard_pair_top": {"DA": "TP1", "DB": "TP2", "GA": "A", "GB": "A", "S": "VDD", "B": "VDD"},
        "kt_guard_pair_bot": {"DA": "BN1", "DB": "BN2", "GA": "NB", "GB": "NB", "S": "VSS"},
    }
    for key, parameters in guard_pairs(sizes).items():
        cell = pair(layout, key, *parameters, pitch, style)
        blocks[key] = Block(cell, PINS[key], with_supplies(pair_nets[key], PINS[key]))

    # bias mirrors
    mirror_nets = {
        "kt_guard_mirror_n": ("IBIAS", "PREF1", "PREF2", "PC", "ABP"),
        "kt_guard_mirror_p": ("PREF1", "TP", "TP", "NB", "ABN"),
        "kt_guard_mirror_q": ("PREF2", "NTR", "NC"),
        "kt_guard_mirror_t": ("NTR", "TN", "TN", "TN", "TN"),
    }
    for key, (kind, ratio, outputs) in GUARD_MIRRORS.items():
        cell = mirror(layout, key, kind, ratio, outputs, *GUARD_MIRROR_UNIT, pitch, style)
        names = ["IN"] + (["OUT"] if outputs == 1 else [f"OUT{index + 1}" for index in range(outputs)])
        blocks[key] = Block(cell, PINS[key], with_supplies(dict(zip(names, mirror_nets[key])), PINS[key]))

    # plain devices in rings of their own
    def device(label, kind, key, drain, gate, source):
        entry = sizes[key]
        return {"name": label, "kind": kind, "w": entry["w"], "l": entry["l"], "ng": entry.get("ng", 1),
                "d": drain, "g": gate, "s": source}

    groups = {
        "kt_guard_tap": (True, [device("xtap", "nmosHV", "tap", *GUARD_TAP_NETS[choices["tap"]], "TN")]),
        "kt_guard_fold": (False, [
            device("xpca", "pmos", "pc", "A", "PC", "TP1"),
            device("xpcb", "pmos", "pc", "GP", "PC", "TP2"),
            device("xflp", "pmos", "abp", "C", "ABP", "A"),
            device("xabp", "pmos", "abp", "GN", "ABP", "GP"),
            device("xdpc", "pmos", "dpc", "PC", "PC", "VDD"),
            device("xrap", "pmos", "rap", "ABP", "ABP", "ABQ"),
            device("xnca", "nmos", "nc", "C", "NC", "BN1"),
            device("xncb", "nmos", "nc", "GN", "NC", "BN2"),
            device("xfln", "nmos", "abn", "A", "ABN", "C"),
            device("xabn", "nmos", "abn", "GP", "ABN", "GN"),
            device("xdnc", "nmos", "dnc", "NC", "NC", "VSS"),
            device("xran", "nmos", "ran", "ABN", "ABN", "ABM"),
        ]),
        "kt_guard_output": (True, [
            device("xrop", "pmosHV", "rop", "ABQ", "ABQ", "VDD"),
            device("xop", "pmosHV", "op", "GUARD", "GP", "VDD"),
            device("xon", "nmosHV", "on", "GUARD", "GN", "VSS"),
            device("xron", "nmosHV", "ron", "ABM", "ABM", "VSS"),
        ]),
        "kt_guard_nb": (False, [device("xdnb", "nmos", "dnb", "NB", "NB", "VSS")]),
    }
    for key, (thick, devices) in groups.items():
        cell, nets = group(layout, key, devices, pitch, style, thick)
        blocks[key] = Block(cell, PINS[key], nets)

    # feedback resistors and Miller capacitors
    cell, nets = resistors(layout, "kt_guard_resistors", ((sizes["r"], ("OUT", "INP")), (sizes["rfb"], ("GUARD", "INN"))))
    blocks["kt_guard_resistors"] = Block(cell, PINS[cell.name], nets)
    for key, net in zip(("kt_guard_ccp", "kt_guard_ccn"), GUARD_CC_NETS[choices["cc"]]):
        cell, nets = capacitor(layout, key, sizes["cc"], net)
        blocks[key] = Block(cell, PINS[key], nets)

    # floorplan: the south row holds the bias, the fold, the output stage and the bottom pair;
    # the north row holds the inputs with their resistors, xtap between the input pairs, the top pair and the NB diode
    rows = {
        "A": ["kt_guard_mirror_n", "kt_guard_mirror_p", "kt_guard_mirror_q", "kt_guard_mirror_t", "kt_guard_fold",
              "kt_guard_output", "kt_guard_ccp", "kt_guard_ccn", "kt_guard_pair_bot"],
        "B": ["kt_guard_resistors", "kt_guard_pair_ip", "kt_guard_tap", "kt_guard_pair_in", "kt_guard_pair_top",
              "kt_guard_nb"],
    }
    return assemble(layout, name, blocks, rows)


def with_supplies(nets, pins):
    nets = dict(nets)
    nets.update((net, net) for net in SUPPLIES if net in pins)
    return nets


def assemble(layout, name, blocks, rows):
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)

    # rows and channel heights
    y_rails = {"A": {"VSS": RAIL / 2, "VDD": RAIL / 2 + RAIL_PITCH}}
    y_row = {"A": snap(y_rails["A"]["VDD"] + RAIL / 2 + RAIL_GAP)}
    height = {row: max(blocks[key].height for key in keys) for row, keys in rows.items()}
    nets = sorted({net for block in blocks.values() for _, net, *_ in block.north + block.west if net not in SUPPLIES}
                  | set(SUPPLIES))
    tracks = track_order(nets)
    y = snap(y_row["A"] + height["A"] + CHANNEL_MARGIN)
    y_track = {}
    previous = None
    for net in tracks:
        if previous is not None:
            y = snap(y + TRACK_PITCH * (2 if net in SENSITIVE or previous in SENSITIVE else 1))
        y_track[net] = y
        previous = net
    y_row["B"] = snap(y + CHANNEL_MARGIN)
    top_rail = snap(y_row["B"] + height["B"] + RAIL_GAP + RAIL / 2)
    y_rails["B"] = {"VDD": top_rail, "VSS": snap(top_rail + RAIL_PITCH)}
    cell_top = snap(y_rails["B"]["VSS"] + RAIL / 2)

    # blocks, each after the escapes of its west pins
    stops = {net: [] for net in tracks}
    right = 0.0
    for row, keys in rows.items():
        x = WEST_END
        for key in keys:
            block = blocks[key]
            x = snap(x + ESCAPE_START + ESCAPE_PITCH * len(block.west) + BLOCK_GAP)
            if row == "A":
                trans = db.DTrans(x, y_row["A"])
            else:
                trans = db.DTrans(db.DTrans.M0, x, y_row["B"] + block.height)
            cell.insert(db.DCellInstArray(block.cell.cell_index(), trans))
            north(canvas, block, trans, row, y_track, stops)
            west(canvas, block, trans, row, x, y_track, y_rails[row], stops)
            x = snap(x + block.width)
        right = max(right, x)
    right = snap(right + BLOCK_GAP)

    # channel tracks
    pins = {}
    for net, y in y_track.items():
        ends = sorted(stops[net])
        for (x0, layer0), (x1, layer1) in zip(ends, ends[1:]):
            if x1 - x0 < LANDING + RISER_SPACE:
                for metal in {"Metal4", layer0} if layer0 == layer1 else {"Metal4"}:
                    canvas.box(metal, x0, y - LANDING / 2, x1, y + LANDING / 2)
        xs = [x for x, _ in ends]
        if net in SUPPLIES:
            xs = xs + [COLUMNS[net]]
        if not xs:
            continue
        low = 0.0 if net in PORTS else min(xs) - LANDING
        canvas.box("Metal4", low, y - LINE / 2, max(xs) + LANDING, y + LINE / 2)
        if net in PORTS and net not in SUPPLIES:
            pins[net] = ("Metal4", (0.0, y - LINE / 2, PIN_LENGTH, y + LINE / 2))

    # rails, joined at the west end, where the supply tracks meet them too
    for row_rails in y_rails.values():
        for net, y in row_rails.items():
            canvas.box("Metal2", 0.0, y - RAIL / 2, right, y + RAIL / 2)
    for net, x in COLUMNS.items():
        canvas.box("Metal3", x - LINE / 2, y_rails["A"][net] - PAD / 2, x + LINE / 2, y_rails["B"][net] + PAD / 2)
        for row_rails in y_rails.values():
            via2_pad(canvas, x, row_rails[net])
        via3_pad(canvas, x, y_track[net])
        y = y_rails["A"][net]
        pins[net] = ("Metal2", (0.0, y - RAIL / 2, PIN_LENGTH, y + RAIL / 2))

    for net, (metal, box) in pins.items():
        canvas.label(metal, net, snap((box[0] + box[2]) / 2), snap((box[1] + box[3]) / 2), box)
    PINS[name] = {net: pins[net] for net in PORTS}
    assert cell.dbbox().top <= cell_top + 1e-6
    return cell


def track_order(nets):
    """Channel tracks from south to north: supplies, then the fold and output nodes, the sensitive
    nodes of the output stage low and those of the inputs high, next to their blocks."""
    low = [net for net in ("GP", "GN") if net in nets]
    high = [net for net in ("INP", "INN") if net in nets]
    middle = [net for net in nets if net not in low + high + list(SUPPLIES)]
    return list(SUPPLIES) + low + middle + high


def placed(trans, box):
    found = trans * db.DBox(*box)
    return (found.left, found.bottom, found.right, found.top)


def north(canvas, block, trans, row, y_track, stops):
    """Pins on a block's north edge, which faces the channel, straight to their tracks."""
    for _, net, metal, box in block.north:
        left, bottom, right, top = placed(trans, box)
        x = snap((left + right) / 2)
        y = y_track[net]
        if row == "A":
            canvas.box("Metal3", x - LINE / 2, top - PIN_LENGTH, x + LINE / 2, y + LANDING / 2)
            via3_pad(canvas, x, y)
            stops[net].append((x, "Metal3"))
        else:
            drop = snap(bottom - STACK_DROP)
            canvas.box("Metal3", x - LINE / 2, drop - LANDING / 2, x + LINE / 2, top)
            stack(canvas, x, drop, "Metal3", "Metal5")
            canvas.box("Metal5", x - LINE / 2, y - LANDING / 2, x + LINE / 2, drop)
            stack(canvas, x, y, "Metal4", "Metal5")
            stops[net].append((x, "Metal5"))


def west(canvas, block, trans, row, x_block, y_track, rails, stops):
    """Pins on a block's west edge, out along their own metal to a column each, then to a track or a rail.

    A column runs past the other pins' lines on its own metal only where those lines stop short of it,
    so the pins take their columns from the block outwards in an order that keeps them clear.
    """
    escapes = []
    for pin, net, metal, box in block.west:
        left, bottom, right, top = placed(trans, box)
        y = snap((bottom + top) / 2)
        # only the ring ties go to the rails, the supplies of devices go through the channel
        goal = "rail" if pin in SUPPLIES else "channel"
        end = rails[net] if goal == "rail" else y_track[net]
        escapes.append({"net": net, "goal": goal, "metal": metal, "band": (bottom, top), "y": y, "end": end,
                        "layer": ESCAPE_LAYER[row, goal], "edge": left})

    # column order: a column crossing another pin's band on the same metal lies west of that pin's column
    west_of = {index: set() for index in range(len(escapes))}
    for index, escape in enumerate(escapes):
        low, high = column_span(escape)
        for other, crossed in enumerate(escapes):
            if other != index and crossed["metal"] == escape["layer"] and \
                    crossed["band"][0] - BAND_SPACE < high - 1e-6 and crossed["band"][1] + BAND_SPACE > low + 1e-6:
                west_of[index].add(other)
    order = []
    remaining = set(west_of)
    while remaining:
        free = sorted((index for index in remaining if not west_of[index] & remaining), key=lambda index: escapes[index]["y"])
        if not free:
            raise ValueError(f"{block.cell.name}: its west pins cross each other whatever the order")
        order.append(free[0])
        remaining.discard(free[0])

    for slot, index in enumerate(order):
        escape = escapes[index]
        x = snap(x_block - ESCAPE_START - ESCAPE_PITCH * slot)
        y = escape["y"]
        half = (escape["band"][1] - escape["band"][0]) / 2
        canvas.box(escape["metal"], x - PAD / 2, y - half, escape["edge"] + PIN_LENGTH, y + half)
        stack(canvas, x, y, escape["metal"], escape["layer"], bare=True)
        end = escape["end"]
        layer = escape["layer"]
        low, high = column_span(escape)
        canvas.box(layer, x - LINE / 2, low, x + LINE / 2, high)
        if escape["goal"] == "rail":
            stack(canvas, x, end, "Metal2", layer)
        elif layer == "Metal3":
            stack(canvas, x, end, "Metal3", "Metal4")
            stops[escape["net"]].append((x, layer))
        else:
            stack(canvas, x, end, "Metal4", "Metal5")
            stops[escape["net"]].append((x, layer))


def column_span(escape):
    """Bottom and top of an escape's column: from the edge of its pin's band to beyond the landing at its end."""
    y, end = escape["y"], escape["end"]
    half = (escape["band"][1] - escape["band"][0]) / 2
    if end > y:
        return y - half, end + LANDING / 2
    return end - LANDING / 2, y + half


def stack(canvas, x, y, low, high, bare=False):
    """Vias from one metal up to another at a point, each with its landings.

    A bare stack draws no landing on the lowest metal, which is a pin's own line, so that it stays
    within that line's band.
    """
    first, last = STACK.index(low), STACK.index(high)
    cuts = {"Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}
    for lower in STACK[first:last]:
        upper = STACK[STACK.index(lower) + 1]
        canvas.box(cuts[lower], x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
        metals = [upper] if bare and lower == low else [lower, upper]
        for metal in metals:
            size = PAD if metal in ("Metal2", "Metal3") and lower == "Metal2" else LANDING
            canvas.box(metal, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def group(layout, name, devices, pitch, style, thick):
    """Plain PCell devices side by side in one ring, every terminal on a Metal3 riser to the north edge.

    Sources join on a Metal2 strap above the device and drains on a second one, the gates on a poly
    bar below it. A PMOS has an n+ tap on VDD beside it in its own NWell. Returns the cell and the net
    of each pin.
    """
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)
    margin = NWELL_MARGIN_HV if thick else NWELL_MARGIN_LV
    risers = []
    x = 0.0
    for entry in devices:
        unit = pcell(layout, entry["kind"], w=f"{entry['w']:g}u", l=f"{entry['l']:g}u", ng=entry["ng"])
        geometry = device_geometry(layout, unit)
        p_type = entry["kind"].startswith("p")
        substrate_tap = not p_type and style == "nwell"
        if p_type:
            x = snap(x + margin)
        # a tap's riser keeps the riser spacing from the device's outer columns, however close the tap
        first, last = min(geometry["columns"]), max(geometry["columns"])
        west_gap = max(TAP_SPACING, RISER_SPACE - TAP_WIDTH / 2 - first)
        east_gap = max(TAP_SPACING, RISER_SPACE - TAP_WIDTH / 2 - (geometry["width"] - last))
        if substrate_tap:
            x = snap(x + TAP_WIDTH + west_gap)
        canvas.place(unit, x, 0.0)
        columns = [snap(x + column) for column in sorted(geometry["columns"])]

        # sources and drains to their straps
        top = max(geometry["poly_top"], geometry["strip_top"])
        y_source = snap(top + 0.40 + STRAP / 2)
        y_drain = snap(y_source + STRAP + STRAP_SPACE)
        for index, column in enumerate(columns):
            y = y_source if index % 2 == 0 else y_drain
            canvas.box("Metal1", column - 0.08, geometry["strip_top"] - 0.05, column + 0.08, y)
            via_pad(canvas, column, y)
        for y in (y_source, y_drain):
            canvas.box("Metal2", columns[0] - PAD / 2, y - STRAP / 2, columns[-1] + PAD / 2, y + STRAP / 2)
        via2_pad(canvas, columns[0], y_source)
        via2_pad(canvas, columns[-1], y_drain)
        risers += [(columns[0], y_source, f"{entry['name']}.s", entry["s"]),
                   (columns[-1], y_drain, f"{entry['name']}.d", entry["d"])]

        # gates on a bar below
        spans = [(x + left, x + right) for left, right in geometry["fingers"]]
        centre, y_gate, bar_bottom = gate_bar(canvas, spans, geometry["poly_bottom"], geometry["strip_bottom"])
        x_gate = clear_of(centre, (columns[0], columns[-1]), min(span[0] for span in spans) + PAD / 2,
                          max(span[1] for span in spans) - PAD / 2)
        foot(canvas, x_gate, y_gate)
        risers.append((x_gate, y_gate, f"{entry['name']}.g", entry["g"]))
        right = x + geometry["width"]

        # without a p+ ring an NMOS takes its own substrate tap, along its west side and under its gate bar
        if substrate_tap:
            risers.append(substrate(canvas, x, right, geometry["height"], bar_bottom, pitch, entry["name"], west_gap))

        # well tap
        if p_type:
            x_tap = snap(right + east_gap)
            height = geometry["height"]
            inset = RULE["cont_in_activ"]
            canvas.box("Activ", x_tap, bar_bottom, x_tap + TAP_WIDTH, height)
            contact_line(canvas, x_tap + inset, bar_bottom + inset, x_tap + TAP_WIDTH - inset, height - inset, pitch)
            canvas.box("Metal1", x_tap + 0.02, bar_bottom + 0.02, x_tap + TAP_WIDTH - 0.02, height - 0.02)
            x_riser = snap(x_tap + TAP_WIDTH / 2)
            y_riser = snap(height - PAD / 2 - 0.02)
            foot(canvas, x_riser, y_riser)
            risers.append((x_riser, y_riser, f"{entry['name']}.b", "VDD"))
            right = x_tap + TAP_WIDTH + margin
            canvas.box("NWell", x - margin, bar_bottom - margin, right, height + margin)
        x = snap(right + DEVICE_GAP)

    # one thick-oxide field over the devices, their bars and taps
    if thick:
        content = cell.dbbox()
        canvas.box("ThickGateOx", content.left - TGO_MARGIN, content.bottom - TGO_MARGIN,
                   content.right + TGO_MARGIN, content.top + TGO_MARGIN)
    content = cell.dbbox()
    _, sides = ring(canvas, (content.left, content.bottom, content.right, content.top), style, pitch)
    box = cell.dbbox()

    # risers to the north edge
    xs = sorted(riser[0] for riser in risers)
    if any(b - a < RISER_SPACE - 1e-6 for a, b in zip(xs, xs[1:])):
        raise ValueError(f"{name}: risers closer than {RISER_SPACE} um")
    pins = {}
    nets = {}
    for x_riser, y_riser, pin, net in risers:
        canvas.box("Metal3", x_riser - PAD / 2, y_riser - PAD / 2, x_riser + PAD / 2, box.top)
        pins[pin] = ("Metal3", (x_riser - PAD / 2, box.top - PIN_LENGTH, x_riser + PAD / 2, box.top))
        nets[pin] = net

    # ring ties from the west edge
    y = snap((content.bottom + content.top) / 2)
    for net in sorted(sides, reverse=True):
        x_tie = snap(sides[net][0] + RING_WIDTH / 2)
        via_pad(canvas, x_tie, y)
        canvas.box("Metal2", box.left, y - STRAP / 2, x_tie + PAD / 2, y + STRAP / 2)
        pins[net] = ("Metal2", (box.left, y - STRAP / 2, box.left + PIN_LENGTH, y + STRAP / 2))
        nets[net] = net
        y = snap(y + SUPPLY_GAP)
    return finish(cell, pins), nets


def substrate(canvas, x, right, height, bar_bottom, pitch, name, gap=TAP_SPACING):
    """An L of p+ tap west of an NMOS and below its gate bar, on a riser to VSS at its top."""
    x_tap = snap(x - gap - TAP_WIDTH)
    y_tap = snap(bar_bottom - TAP_SPACING - TAP_WIDTH)
    inset = RULE["cont_in_activ"]
    corner = (TAP_WIDTH + RULE["cont"]) / 2 + RULE["cont_space"]
    legs = db.Region(db.Box(um(x_tap), um(y_tap), um(x_tap + TAP_WIDTH), um(height)))
    legs.insert(db.Box(um(x_tap), um(y_tap), um(right), um(y_tap + TAP_WIDTH)))
    legs.merge()
    canvas.region("Activ", legs)
    canvas.region("pSD", legs.sized(um(RULE["psd_over_activ"])))
    canvas.region("Metal1", legs.sized(-um(0.02)))
    contact_line(canvas, x_tap + inset, y_tap + inset, right - inset, y_tap + TAP_WIDTH - inset, pitch)
    contact_line(canvas, x_tap + inset, y_tap + corner, x_tap + TAP_WIDTH - inset, height - inset, pitch)
    x_riser = snap(x_tap + TAP_WIDTH / 2)
    y_riser = snap(height - PAD / 2 - 0.02)
    foot(canvas, x_riser, y_riser)
    return x_riser, y_riser, f"{name}.b", "VSS"


def foot(canvas, x, y):
    """Via1 and Via2 stacked at the foot of a riser, on Metal2 of the minimum area."""
    via_pad(canvas, x, y)
    via2_pad(canvas, x, y)
    canvas.box("Metal2", x - LANDING / 2, y - LANDING / 2, x + LANDING / 2, y + LANDING / 2)


def clear_of(centre, others, low, high, step=0.05):
    """The x nearest the centre, within low and high, at least the riser spacing from the others."""
    for index in range(int((high - low) / step) * 2 + 2):
        x = snap(centre + step * ((index + 1) // 2) * (1 if index % 2 else -1))
        if low <= x <= high and all(abs(x - other) >= RISER_SPACE for other in others):
            return x
    raise ValueError(f"no room for a gate riser between {low:g} and {high:g} um")


def finish(cell, pins):
    """Moves the cell's origin to its lower left corner and records its pins there."""
    box = cell.dbbox()
    cell.transform(db.Trans(-um(box.left), -um(box.bottom)))
    PINS[cell.name] = {pin: (metal, (snap(x0 - box.left), snap(y0 - box.bottom), snap(x1 - box.left), snap(y1 - box.bottom)))
                       for pin, (metal, (x0, y0, x1, y1)) in pins.items()}
    return cell


def resistors(layout, name, ends):
    """Two rppd resistors side by side, bottoms level and heads alike, both ends on Metal3 risers to the
    north edge; ends holds the size and the (north, south) nets of each.

    The north head rises at its centre; the south head steps east on Metal2 and rises beside the body.
    """
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)
    index = layout.find_layer(8, 0)
    risers = []
    for position, (size, nets) in enumerate(ends):
        unit = pcell(layout, "rppd", w=f"{size['w']:g}u", l=f"{size['l']:g}u")
        heads = sorted((shape.bbox().to_dtype(layout.dbu) for shape in unit.each_shape(index)), key=lambda box: box.bottom)
        south, north_head = heads[0], heads[-1]
        x = snap(position * RESISTOR_PITCH)
        canvas.place(unit, x, 0.0)
        x_north = snap(x + north_head.center().x)
        y_north = snap(north_head.center().y)
        foot(canvas, x_north, y_north)
        risers.append((x_north, y_north, f"R{position}.n", nets[0]))
        x_south = snap(x + south.center().x)
        y_south = snap(south.center().y)
        x_column = snap(x_south + RESISTOR_JOG)
        via_pad(canvas, x_south, y_south)
        canvas.box("Metal2", x_south - PAD / 2, y_south - PAD / 2, x_column + PAD / 2, y_south + PAD / 2)
        via2_pad(canvas, x_column, y_south)
        risers.append((x_column, y_south, f"R{position}.s", nets[1]))
    top = snap(cell.dbbox().top + HEAD_RISE)
    pins = {}
    nets = {}
    for x, y, pin, net in risers:
        canvas.box("Metal3", x - PAD / 2, y - PAD / 2, x + PAD / 2, top)
        pins[pin] = ("Metal3", (x - PAD / 2, top - PIN_LENGTH, x + PAD / 2, top))
        nets[pin] = net
    return finish(cell, pins), nets


def capacitor(layout, name, size, bottom_net):
    """One MIM capacitor, its top plate on GUARD through a TopMetal1 tab to a Metal5 island north of it,
    its bottom plate through Via4 under its north edge; both on Metal3 risers to the north edge.
    """
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)
    width, length = size["w"], size["l"]
    unit = pcell(layout, "cmim", w=f"{width:g}u", l=f"{length:g}u")
    canvas.place(unit, PLATE_MARGIN, PLATE_MARGIN)
    plate_top = PLATE_MARGIN + length + PLATE_MARGIN

    # top plate
    x_island = snap(PLATE_MARGIN + ISLAND_INSET)
    island_bottom = snap(plate_top + PLATE_SPACE)
    y_top_via = snap(island_bottom + ISLAND_HEIGHT - ISLAND / 2)
    canvas.box("Metal5", x_island - ISLAND / 2, island_bottom, x_island + ISLAND / 2, island_bottom + ISLAND_HEIGHT)
    canvas.box("TopVia1", x_island - TOP_VIA / 2, y_top_via - TOP_VIA / 2, x_island + TOP_VIA / 2, y_top_via + TOP_VIA / 2)
    canvas.box("TopMetal1", x_island - TAB / 2, PLATE_MARGIN + length - TAB_OVERLAP, x_island + TAB / 2,
               y_top_via + TOP_VIA / 2 + TOP_VIA_ENCLOSURE)
    y_island = snap(island_bottom + LANDING / 2 + 0.05)
    stack(canvas, x_island, y_island, "Metal3", "Metal5")

    # bottom plate
    x_plate = snap(PLATE_MARGIN + width - ISLAND_INSET)
    y_plate = snap(PLATE_MARGIN + length - 1.0)
    stack(canvas, x_plate, y_plate, "Metal3", "Metal5")

    top = snap(cell.dbbox().top + EDGE_MARGIN)
    pins = {}
    nets = {}
    for x, y, pin, net in ((x_island, y_island, "C.top", "GUARD"), (x_plate, y_plate, "C.bottom", bottom_net)):
        canvas.box("Metal3", x - PAD / 2, y - PAD / 2, x + PAD / 2, top)
        pins[pin] = ("Metal3", (x - PAD / 2, top - PIN_LENGTH, x + PAD / 2, top))
        nets[pin] = net
    return finish(cell, pins), nets
