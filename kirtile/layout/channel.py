from ..sizing import gates as gate_sizes
from .geometry import RULE, Canvas, snap
from .primitives import LANDING, PAD, PINS, STRAP, ring, ring_extent, tgate, via2_pad, via3_pad, via_pad

RAIL = 0.80
TRACK = 0.30
TRACK_PITCH = 0.60
TRACK_BASE = 1.40
RING_GAP = 2.00
BUS = 0.60
BUS_PITCH = 2.00
WELL_LINE_GAP = 0.50
WELL_LINE_PITCH = 0.70
# the guard line runs just above the rings so that the well line's plate clears it by more
GUARD_LINE_GAP = 0.20
SWITCH_GAP = 1.00
# the decoder slice beside a tee tile needs the default tile's height for its two standard-cell
# rows, its drivers and its starved chains, so smaller switches or rings do not shrink the tile
TEE_HEIGHT = 21.505
SHIELD_MARGIN = 0.50
SHIELD_SPACE = 0.30
CONTROLS = {"tee": ("CA", "CAN", "CB", "CBN", "CS", "CSN", "CW", "CWN"), "plain": ("CA", "CAN")}
BUSES = {"tee": ("OUT", "GUARD"), "plain": ("OUT",)}

# gate pins of each group and the control that drives them; the well switch's second
# gate ties the well to VDD, so its controls are crossed
GATES = {
    "a": {"C": "CA", "CN": "CAN"},
    "b": {"C": "CB", "CN": "CBN"},
    "s": {"C": "CS", "CN": "CSN"},
    "guard_side": {"C": "CW", "CN": "CWN"},
    "supply_side": {"C": "CWN", "CN": "CW"},
}


def channel(layout, spec, name="kt_channel"):
    """kt_channel: TG a (IN to m), TG b (m to OUT) and TG s (m to GUARD), each in its ring.

    TG b and TG s sit in NWells on GUARD. TG a's NWell is switched by a well switch east of
    the buses, to GUARD while CW is high and to VDD while it is low. The plain topology keeps
    TG a alone, from IN to OUT, with its NWell on VDD. Control tracks pass under the buses on
    Metal2, beneath a Metal3 plate on VSS, and so does TG a's well line beneath a second plate.
    """
    switch = spec["switch"]
    pitch = spec["ring"]["tap_pitch_um"]
    style = spec["ring"]["style"]
    tee = switch["topology"] == "tee"
    controls = CONTROLS[switch["topology"]]
    sizes = gate_sizes(spec)
    gate_a = tgate(layout, *sizes["kt_tgate"], pitch, "kt_tgate")
    groups = [("a", [gate_a])]
    if tee:
        gate_b = tgate(layout, *sizes["kt_tgate_b"], pitch, "kt_tgate_b")
        small = tgate(layout, *sizes["kt_tgate_min"], pitch, "kt_tgate_min")
        groups += [("b", [gate_b]), ("s", [small])]
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)
    pins = {}
    extent = ring_extent(style)
    band_top = TRACK_BASE + TRACK_PITCH * (len(controls) - 1) + TRACK / 2
    gates = {}

    def place(group, members, x):
        """Members side by side in one ring whose outer edge starts at x; returns the ring's right edge."""
        boxes = [bbox_um(member) for member in members]
        left = x + extent
        bottom = band_top + 0.60 + extent
        content = [left, bottom, left, bottom]
        for key, member, box in zip(group, members, boxes):
            x_gate = snap(left - box[0])
            y_gate = snap(bottom - box[1])
            canvas.place(member, x_gate, y_gate)
            gates[key] = {"pins": {net: shift(pin, x_gate, y_gate) for net, (_, pin) in PINS[member.name].items()}}
            content = [content[0], content[1], x_gate + box[2], max(content[3], y_gate + box[3])]
            left = x_gate + box[2] + SWITCH_GAP
        outer, sides = ring(canvas, tuple(content), style, pitch)
        for key in group:
            gates[key].update(outer=outer, sides=sides)
        rings.append((outer, sides))
        return outer[2]

    # analog column, then the buses, then the well switch
    rings = []
    x = 0.60
    for key, members in groups:
        x = place([key], members, x) + RING_GAP
    bus_x = {net: snap(x + BUS / 2 + BUS_PITCH * index) for index, net in enumerate(BUSES[switch["topology"]])}
    x = max(bus_x.values()) + BUS / 2 + RING_GAP
    if tee:
        x = place(["guard_side", "supply_side"], [small, small], x)
    width = snap(x + 1.20)
    ring_top = max(outer[3] for outer, _ in rings)
    y_guard_line = snap(ring_top + GUARD_LINE_GAP)
    y_well_line = snap(ring_top + WELL_LINE_GAP + WELL_LINE_PITCH)
    height = snap((y_well_line if tee else ring_top) + WELL_LINE_GAP + RAIL)
    if tee:
        height = max(height, TEE_HEIGHT)

    # supply rails
    canvas.box("Metal2", 0.0, 0.0, width, RAIL)
    canvas.box("Metal2", 0.0, height - RAIL, width, height)
    pins["VSS"] = ("Metal2", (0.0, 0.0, width, RAIL))
    pins["VDD"] = ("Metal2", (0.0, height - RAIL, width, height))

    # buses
    for net, x_bus in bus_x.items():
        canvas.box("Metal4", x_bus - BUS / 2, 0.0, x_bus + BUS / 2, height)
        pins[net] = ("Metal4", (x_bus - BUS / 2, 0.0, x_bus + BUS / 2, height))

    # substrate ties of the gates and ring ties
    for gate in gates.values():
        vss = gate["pins"]["VSS"]
        canvas.box("Metal2", vss[0], RAIL / 2, vss[2], vss[3])
    for outer, sides in rings:
        for net, side in sides.items():
            if net == "VSS":
                x_tie, y_tie = side[0] + 0.20, side[1] + 0.20
                via_pad(canvas, x_tie, y_tie)
                canvas.box("Metal2", x_tie - PAD / 2, RAIL / 2, x_tie + PAD / 2, y_tie)
            else:
                x_tie, y_tie = side[2] - 0.20, side[3] - 0.20
                via_pad(canvas, x_tie, y_tie)
                canvas.box("Metal2", x_tie - PAD / 2, y_tie, x_tie + PAD / 2, height - RAIL / 2)

    # control tracks, each from its first drop to the east edge
    tracks = {control: TRACK_BASE + TRACK_PITCH * (len(controls) - 1 - index) for index, control in enumerate(controls)}
    starts, drops = {}, []
    for key, gate in gates.items():
        for pin, control in GATES[key].items():
            y_track = tracks[control]
            drop = gate["pins"][pin]
            x_drop = (drop[0] + drop[2]) / 2
            canvas.box("Metal2", drop[0], y_track - PAD / 2, drop[2], drop[3])
            via2_pad(canvas, x_drop, y_track)
            starts[control] = min(starts.get(control, width), x_drop - PAD / 2)
            drops.append(x_drop)

    # tracks that pass under the buses dip to Metal2 beneath a VSS plate on Metal3
    shield_west = snap(min(bus_x.values()) - BUS / 2 - SHIELD_MARGIN)
    shield_east = snap(max(bus_x.values()) + BUS / 2 + SHIELD_MARGIN)
    if any(shield_west - SHIELD_SPACE - PAD < x_drop + PAD / 2 and x_drop - PAD / 2 < shield_east + SHIELD_SPACE
           for x_drop in drops):
        raise ValueError(f"{name}: a gate drop lies too close to the shield under the buses")
    crossing = [control for control in controls if starts[control] < shield_west]
    for control, y_track in tracks.items():
        if control in crossing:
            shielded_track(canvas, starts[control], width, y_track, shield_west, shield_east)
        else:
            canvas.box("Metal3", starts[control], y_track - TRACK / 2, width, y_track + TRACK / 2)
        pins[control] = ("Metal3", (width - PAD, y_track - TRACK / 2, width, y_track + TRACK / 2))
    plate_top = None
    if crossing:
        plate_top = snap(max(tracks[control] for control in crossing) + TRACK / 2 + SHIELD_MARGIN)
        canvas.box("Metal3", shield_west, 0.0, shield_east, plate_top)
        # one row of cuts on the rail's centre line, clear of those of the mirrored tile below
        canvas.via_array("Via2", shield_west, (RAIL - PAD) / 2, shield_east, (RAIL + PAD) / 2, size=RULE["via2"])

    # input
    a_in = gates["a"]["pins"]["A"]
    y_in = (a_in[1] + a_in[3]) / 2
    canvas.box("Metal2", 0.0, y_in - STRAP / 2, a_in[2], y_in + STRAP / 2)
    pins["IN"] = ("Metal2", (0.0, y_in - STRAP / 2, PAD, y_in + STRAP / 2))

    if tee:
        if plate_top is None:
            raise ValueError(f"{name}: no control track passes under the buses, so the well line's plate has no tie")
        tee_routes(canvas, gates, bus_x)
        well_routes(canvas, gates, bus_x, (y_well_line, y_guard_line), height, (shield_west, shield_east, plate_top))
    else:
        a_out = gates["a"]["pins"]["B"]
        y_out = (a_out[1] + a_out[3]) / 2
        canvas.box("Metal2", a_out[0], y_out - STRAP / 2, bus_x["OUT"] + PAD / 2, y_out + STRAP / 2)
        via2_pad(canvas, bus_x["OUT"], y_out)
        via3_pad(canvas, bus_x["OUT"], y_out)
        rise(canvas, gates["a"]["pins"]["W"], height - RAIL / 2)

    for net, (metal, box) in pins.items():
        canvas.label(metal, net, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2, box)
    PINS[name] = pins
    return cell


def tee_routes(canvas, gates, bus_x):
    """Mid node, TG b to OUT and TG s to GUARD."""
    x_out = bus_x["OUT"]
    x_guard = bus_x["GUARD"]

    # mid node: a.B to b.A on Metal2, on to s.A over TG b on Metal3
    a_out = gates["a"]["pins"]["B"]
    b_in = gates["b"]["pins"]["A"]
    s_in = gates["s"]["pins"]["A"]
    x_first_gap = snap((gates["a"]["outer"][2] + gates["b"]["outer"][0]) / 2)
    x_second_gap = snap((gates["b"]["outer"][2] + gates["s"]["outer"][0]) / 2)
    y_high = (a_out[1] + a_out[3]) / 2
    y_low = (b_in[1] + b_in[3]) / 2
    y_small = (s_in[1] + s_in[3]) / 2
    canvas.box("Metal2", a_out[0], y_high - STRAP / 2, x_first_gap + PAD / 2, y_high + STRAP / 2)
    canvas.box("Metal2", x_first_gap - PAD / 2, min(y_low, y_high) - STRAP / 2, x_first_gap + PAD / 2, max(y_low, y_high) + STRAP / 2)
    canvas.box("Metal2", x_first_gap - PAD / 2, y_low - STRAP / 2, b_in[2], y_low + STRAP / 2)
    via2_pad(canvas, x_first_gap, y_low)
    canvas.box("Metal3", x_first_gap - PAD / 2, y_low - STRAP / 2, x_second_gap + PAD / 2, y_low + STRAP / 2)
    canvas.label("Metal3", "MID", snap((x_first_gap + x_second_gap) / 2), y_low)
    via2_pad(canvas, x_second_gap, y_low)
    canvas.box("Metal2", x_second_gap - PAD / 2, min(y_small, y_low) - STRAP / 2, x_second_gap + PAD / 2, max(y_small, y_low) + STRAP / 2)
    canvas.box("Metal2", x_second_gap - PAD / 2, y_small - STRAP / 2, s_in[2], y_small + STRAP / 2)

    # TG b to OUT on Metal3 over TG s
    b_out = gates["b"]["pins"]["B"]
    y_out = (b_out[1] + b_out[3]) / 2
    x_rise = snap(x_second_gap - 0.70)
    canvas.box("Metal2", b_out[0], y_out - STRAP / 2, x_rise + PAD / 2, y_out + STRAP / 2)
    via2_pad(canvas, x_rise, y_out)
    canvas.box("Metal3", x_rise - PAD / 2, y_out - STRAP / 2, x_out + PAD / 2, y_out + STRAP / 2)
    via3_pad(canvas, x_out, y_out)

    # TG s to GUARD on Metal2 under OUT
    s_out = gates["s"]["pins"]["B"]
    y_guard = (s_out[1] + s_out[3]) / 2
    canvas.box("Metal2", s_out[0], y_guard - STRAP / 2, x_guard + PAD / 2, y_guard + STRAP / 2)
    via2_pad(canvas, x_guard, y_guard)
    via3_pad(canvas, x_guard, y_guard)

    # the well switch's GUARD side joins the same via stack from the east
    switch_in = gates["guard_side"]["pins"]["A"]
    y_switch = (switch_in[1] + switch_in[3]) / 2
    canvas.box("Metal2", x_guard - PAD / 2, y_switch - STRAP / 2, switch_in[2], y_switch + STRAP / 2)
    canvas.box("Metal2", x_guard - PAD / 2, min(y_switch, y_guard) - STRAP / 2, x_guard + PAD / 2,
               max(y_switch, y_guard) + STRAP / 2)


def well_routes(canvas, gates, bus_x, lines, height, shield):
    """NWells: TG b and TG s to GUARD, TG a to the well switch, the well switch's own to VDD."""
    x_guard = bus_x["GUARD"]
    y_well_line, y_guard_line = lines
    shield_west, shield_east, plate_top = shield

    # TG b and TG s wells on a Metal3 line to the GUARD bus, below the well line
    risers = [rise(canvas, gates[key]["pins"]["W"], y_guard_line) for key in ("b", "s")]
    for x in risers:
        via2_pad(canvas, x, y_guard_line)
    canvas.box("Metal3", min(risers) - PAD / 2, y_guard_line - STRAP / 2, x_guard + PAD / 2, y_guard_line + STRAP / 2)
    via3_pad(canvas, x_guard, y_guard_line)

    # TG a's well on a Metal3 line east to the switched side of both well switch gates
    x_well = rise(canvas, gates["a"]["pins"]["W"], y_well_line)
    via2_pad(canvas, x_well, y_well_line)
    ends = []
    for key in ("guard_side", "supply_side"):
        pin = gates[key]["pins"]["B"]
        x_end, y_end = (pin[0] + pin[2]) / 2, (pin[1] + pin[3]) / 2
        via2_pad(canvas, x_end, y_end)
        canvas.box("Metal3", x_end - PAD / 2, y_end - PAD / 2, x_end + PAD / 2, y_well_line + STRAP / 2)
        ends.append(x_end)
    shielded_track(canvas, x_well - PAD / 2, max(ends) + PAD / 2, y_well_line, shield_west, shield_east)
    canvas.label("Metal3", "WELL", x_well, y_well_line)

    # the well line moves at every channel change, so it passes under the buses on Metal2 beneath a
    # VSS plate, which a strip east of the GUARD bus ties to the plate over the control tracks
    plate_bottom = snap(y_guard_line + LANDING / 2 + SHIELD_SPACE)
    canvas.box("Metal3", shield_west, plate_bottom, shield_east, snap(y_well_line + TRACK / 2 + SHIELD_MARGIN))
    canvas.box("Metal3", snap(x_guard + LANDING / 2 + SHIELD_SPACE), plate_top - TRACK, shield_east, plate_bottom + TRACK)

    # the well switch's own wells and its supply side on VDD
    for key in ("guard_side", "supply_side"):
        rise(canvas, gates[key]["pins"]["W"], height - RAIL / 2)
    supply = gates["supply_side"]["pins"]["A"]
    x_supply = (supply[0] + supply[2]) / 2
    canvas.box("Metal2", x_supply - PAD / 2, supply[1], x_supply + PAD / 2, height - RAIL / 2)


def shielded_track(canvas, x_start, x_end, y_track, shield_west, shield_east):
    """A Metal3 track that dips to Metal2 under the VSS plate between shield_west and shield_east."""
    x_west = snap(shield_west - SHIELD_SPACE - PAD / 2)
    x_east = snap(shield_east + SHIELD_SPACE + PAD / 2)
    canvas.box("Metal3", x_start, y_track - TRACK / 2, x_west + PAD / 2, y_track + TRACK / 2)
    via2_pad(canvas, x_west, y_track)
    canvas.box("Metal2", x_west - PAD / 2, y_track - TRACK / 2, x_east + PAD / 2, y_track + TRACK / 2)
    via2_pad(canvas, x_east, y_track)
    canvas.box("Metal3", x_east - PAD / 2, y_track - TRACK / 2, x_end, y_track + TRACK / 2)


def rise(canvas, pin, y_top):
    """Metal2 from a pin straight up to y_top; returns its centre line."""
    x = (pin[0] + pin[2]) / 2
    canvas.box("Metal2", pin[0], pin[1], pin[2], y_top + PAD / 2)
    return x


def bbox_um(cell):
    box = cell.bbox()
    return (box.left * 0.001, box.bottom * 0.001, box.right * 0.001, box.top * 0.001)


def shift(box, dx, dy):
    return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)
