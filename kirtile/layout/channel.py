from ..sizing import MIN_LENGTH_UM, MIN_WIDTH_UM
from .geometry import Canvas, snap
from .primitives import PAD, PINS, STRAP, ring, ring_extent, tgate, via2_pad, via3_pad, via_pad

RAIL = 0.80
TRACK = 0.30
TRACK_PITCH = 0.60
TRACK_BASE = 1.40
RING_GAP = 2.00
BUS = 0.60
BUS_PITCH = 2.00
CONTROLS = {"tee": ("CA", "CAN", "CB", "CBN", "CS", "CSN"), "plain": ("CA", "CAN")}
BUSES = {"tee": ("OUT", "GUARD"), "plain": ("OUT",)}


def channel(layout, spec, name="kt_channel"):
    """kt_channel: TG a (IN to m), TG b (m to OUT) and TG s (m to GUARD), each in its ring.

    The plain topology keeps TG a alone, from IN to OUT.
    """
    switch = spec["switch"]
    pitch = spec["ring"]["tap_pitch_um"]
    style = spec["ring"]["style"]
    tee = switch["topology"] == "tee"
    controls = CONTROLS[switch["topology"]]
    big = tgate(layout, switch["wn_um"], switch["wp_um"], switch["l_um"], pitch, "kt_tgate")
    placed = [("a", big)]
    if tee:
        small = tgate(layout, MIN_WIDTH_UM, MIN_WIDTH_UM, MIN_LENGTH_UM, pitch, "kt_tgate_min")
        placed += [("b", big), ("s", small)]
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)
    pins = {}

    extent = ring_extent(style)

    # rows and columns
    band_top = TRACK_BASE + TRACK_PITCH * (len(controls) - 1) + TRACK / 2
    gates = {}
    x = 0.60
    for key, gate in placed:
        box = bbox_um(gate)
        y_device = snap(band_top + 0.60 + extent - box[1])
        x_gate = snap(x + extent - box[0])
        canvas.place(gate, x_gate, y_device)
        content = (x_gate + box[0], y_device + box[1], x_gate + box[2], y_device + box[3])
        outer, sides = ring(canvas, content, style, pitch)
        gates[key] = {"cell": gate, "x": x_gate, "y": y_device, "outer": outer, "sides": sides,
                      "pins": {net: shift(pin, x_gate, y_device) for net, (_, pin) in PINS[gate.name].items()}}
        x = outer[2] + RING_GAP
    bus_x = {net: snap(x + BUS / 2 + BUS_PITCH * index) for index, net in enumerate(BUSES[switch["topology"]])}
    width = snap(max(bus_x.values()) + BUS / 2 + 1.20)
    height = snap(max(gate["outer"][3] for gate in gates.values()) + 0.60 + RAIL)

    # supply rails
    canvas.box("Metal2", 0.0, 0.0, width, RAIL)
    canvas.box("Metal2", 0.0, height - RAIL, width, height)
    pins["VSS"] = ("Metal2", (0.0, 0.0, width, RAIL))
    pins["VDD"] = ("Metal2", (0.0, height - RAIL, width, height))

    # buses
    for net, x_bus in bus_x.items():
        canvas.box("Metal4", x_bus - BUS / 2, 0.0, x_bus + BUS / 2, height)
        pins[net] = ("Metal4", (x_bus - BUS / 2, 0.0, x_bus + BUS / 2, height))

    # gate supplies and ring ties
    for gate in gates.values():
        vss = gate["pins"]["VSS"]
        canvas.box("Metal2", vss[0], RAIL / 2, vss[2], vss[3])
        vdd = gate["pins"]["VDD"]
        canvas.box("Metal2", vdd[0], vdd[1], vdd[2], height - RAIL / 2)
        for net, outer in gate["sides"].items():
            if net == "VSS":
                x_tie, y_tie = outer[0] + 0.20, outer[1] + 0.20
                via_pad(canvas, x_tie, y_tie)
                canvas.box("Metal2", x_tie - PAD / 2, RAIL / 2, x_tie + PAD / 2, y_tie)
            else:
                x_tie, y_tie = outer[2] - 0.20, outer[3] - 0.20
                via_pad(canvas, x_tie, y_tie)
                canvas.box("Metal2", x_tie - PAD / 2, y_tie, x_tie + PAD / 2, height - RAIL / 2)

    # control tracks
    track = 0
    for key in gates:
        for pin in ("C", "CN"):
            y_track = TRACK_BASE + TRACK_PITCH * (len(controls) - 1 - track)
            drop = gates[key]["pins"][pin]
            x_drop = (drop[0] + drop[2]) / 2
            canvas.box("Metal2", drop[0], y_track - PAD / 2, drop[2], drop[3])
            via2_pad(canvas, x_drop, y_track)
            canvas.box("Metal3", x_drop - PAD / 2, y_track - TRACK / 2, width, y_track + TRACK / 2)
            pins[controls[track]] = ("Metal3", (width - PAD, y_track - TRACK / 2, width, y_track + TRACK / 2))
            track += 1

    # input
    a_in = gates["a"]["pins"]["A"]
    y_in = (a_in[1] + a_in[3]) / 2
    canvas.box("Metal2", 0.0, y_in - STRAP / 2, a_in[2], y_in + STRAP / 2)
    pins["IN"] = ("Metal2", (0.0, y_in - STRAP / 2, PAD, y_in + STRAP / 2))

    if tee:
        tee_routes(canvas, gates, bus_x)
    else:
        a_out = gates["a"]["pins"]["B"]
        y_out = (a_out[1] + a_out[3]) / 2
        canvas.box("Metal2", a_out[0], y_out - STRAP / 2, bus_x["OUT"] + PAD / 2, y_out + STRAP / 2)
        via2_pad(canvas, bus_x["OUT"], y_out)
        via3_pad(canvas, bus_x["OUT"], y_out)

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
    canvas.box("Metal2", x_first_gap - PAD / 2, y_low - STRAP / 2, x_first_gap + PAD / 2, y_high + STRAP / 2)
    canvas.box("Metal2", x_first_gap - PAD / 2, y_low - STRAP / 2, b_in[2], y_low + STRAP / 2)
    via2_pad(canvas, x_first_gap, y_low)
    canvas.box("Metal3", x_first_gap - PAD / 2, y_low - STRAP / 2, x_second_gap + PAD / 2, y_low + STRAP / 2)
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


def bbox_um(cell):
    box = cell.bbox()
    return (box.left * 0.001, box.bottom * 0.001, box.right * 0.001, box.top * 0.001)


def shift(box, dx, dy):
    return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)
