from ..sizing import decap, mirrors
from .geometry import RULE, Canvas, snap
from .mirror import mirror
from .primitives import (LANDING, NWELL_MARGIN, NWELL_SEPARATION, PAD, PINS, STRAP, TAP_SPACING, TAP_WIDTH,
                         contact_line, device_geometry, gate_bar, pcell, ring, ring_extent, via2_pad, via3_pad, via_pad)

LINE = 0.30
LINE_PITCH = 0.80
LINE_START = 0.45
TRACK = 0.30
TRACK_PITCH = 0.80
RAIL = 0.60
BLOCK_GAP = 1.00
CHANNEL_GAP = 1.00
TRACKS = ("IBIAS", "PREF", "VGL", "VGH")

# mim capacitors, after the kit's MIM, TV1, TM1 and M5 rules
PLATE_MARGIN = 0.60
PLATE_SPACE = 0.60
MIM_GAP = 3.50
TOP_VIA = 0.42
TOP_VIA_ENCLOSURE = 0.42
ISLAND = 1.00
TAB = 1.80
TAB_OVERLAP = 1.00
TAB_INSET = 0.50
TAB_STEP = 3.50
TAB_RISE = 1.50
JOG = 0.65
VIA = 0.19

# diode chain from VGH down to VGL: (source and well, drain and gate)
CHAIN = (("VGH", "H1"), ("H1", "GUARD"), ("GUARD", "L1"), ("L1", "VGL"))


def rails(layout, spec, name="kt_rails"):
    """kt_rails: bias mirrors, the PMOS diode chain in its guard ring, and the MIM decaps of VGH and VGL.

    The mirrors, the diode ring and the routing channel above them sit under the two MIMs,
    whose bottom plates are on VSS. Wiring runs east and west on Metal2 and Metal4, north
    and south on Metal3.
    """
    style = spec["ring"]["style"]
    pitch = spec["ring"]["tap_pitch_um"]
    settings = spec["rails"]
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)
    lines = []

    def vertical(x, bottom, top):
        canvas.box("Metal3", x - LINE / 2, bottom, x + LINE / 2, top)
        lines.append((x, bottom, top))

    # mirrors, n beside the west supply lines, p east of the lines to the bottom pins
    blocks = {key: mirror(layout, key, *parameters, pitch, style) for key, parameters in mirrors(spec).items()}
    pins = {key: PINS[key] for key in blocks}
    sizes = {key: bbox_um(block) for key, block in blocks.items()}
    spine = {"VSS": LINE_START, "VDD": LINE_START + LINE_PITCH}
    origin = {"kt_mirror_n": snap(spine["VDD"] + LINE_PITCH + 0.20)}
    column = {}
    x = snap(origin["kt_mirror_n"] + width_of(sizes["kt_mirror_n"]) + BLOCK_GAP)
    for net in ("IBIAS", "VGL", "VGH"):
        column[net] = x
        x = snap(x + LINE_PITCH)
    p_supplies = {}
    for net in ("VSS", "VDD"):
        if net in pins["kt_mirror_p"]:
            p_supplies[net] = x
            x = snap(x + LINE_PITCH)
    origin["kt_mirror_p"] = snap(x + 0.20)
    offset = {key: (snap(origin[key] - sizes[key][0]), snap(-sizes[key][1])) for key in blocks}
    for key, block in blocks.items():
        canvas.place(block, *offset[key])

    # diodes, alternately flipped so that each drain faces the next source
    diode, points, well = diode_cell(layout, settings["diode_w_um"], settings["diode_l_um"], pitch)
    x = snap(origin["kt_mirror_p"] + width_of(sizes["kt_mirror_p"]) + BLOCK_GAP)
    outside = {}
    for net in ("VGH", "GUARD", "VGL"):
        outside[net] = x
        x = snap(x + LINE_PITCH)
    pads = {}
    extent = ring_extent(style)
    well_width = well[2] - well[0]
    well_height = well[3] - well[1]
    content_left = snap(x + extent)
    content_bottom = snap(extent + RULE["psd_over_activ"])
    for index, nets in enumerate(CHAIN):
        y = snap(content_bottom + index * (well_height + NWELL_SEPARATION) - well[1])
        flip = -1 if index % 2 else 1
        x_diode = snap(content_left + (well[2] if flip < 0 else -well[0]))
        canvas.place(diode, x_diode, y, rotation=2 if flip < 0 else 0, mirror=flip < 0)
        for pin, net in zip(("S", "D"), nets):
            pads.setdefault(net, []).append((snap(x_diode + flip * points[pin][0]), snap(y + points[pin][1])))
    content = (content_left, content_bottom, snap(content_left + well_width),
               snap(content_bottom + len(CHAIN) * well_height + (len(CHAIN) - 1) * NWELL_SEPARATION))
    outer, sides = ring(canvas, content, style, pitch)

    # chain joints, and the chain's outer nets west out of the ring
    for net, (lower, *upper) in pads.items():
        if upper:
            canvas.box("Metal2", min(lower[0], upper[0][0]) - PAD / 2, lower[1] - PAD / 2,
                       max(lower[0], upper[0][0]) + PAD / 2, upper[0][1] + PAD / 2)
    diode_ends = {net: pads[net][0] for net in outside}
    for net, (x_end, y_end) in diode_ends.items():
        canvas.box("Metal2", outside[net] - PAD / 2, y_end - STRAP / 2, x_end, y_end + STRAP / 2)
        via2_pad(canvas, outside[net], y_end)

    # channel, rails and capacitor taps above the blocks
    mirror_top = max(sizes[key][3] + offset[key][1] for key in blocks)
    y_lift = snap(mirror_top + 0.50)
    y_channel = snap(max(mirror_top, outer[3]) + CHANNEL_GAP)
    track = {net: snap(y_channel + TRACK_PITCH * index) for index, net in enumerate(TRACKS)}
    y_rails = track[TRACKS[-1]] + TRACK_PITCH + RAIL / 2
    rail = {"VDD": snap(y_rails), "VSS": snap(y_rails + TRACK_PITCH + RAIL / 2)}
    y_tab = {"VGH": snap(rail["VSS"] + TAB_RISE)}
    y_tab["VGL"] = snap(y_tab["VGH"] + TAB_STEP)
    y_jog = {net: snap(y - JOG) for net, y in y_tab.items()}

    # signal taps of the mirrors and the diodes, up to their tracks
    stops = {net: [] for net in TRACKS}
    signals = {"kt_mirror_n": {"IN": "IBIAS", "OUT1": "PREF", "OUT2": "VGL"},
               "kt_mirror_p": {"IN": "PREF", "OUT": "VGH"}}
    for key, nets in signals.items():
        for pin, net in nets.items():
            metal, box = pins[key][pin]
            box = shift(box, *offset[key])
            x_pin = snap((box[0] + box[2]) / 2)
            canvas.box(metal, box[0], box[1], box[2], y_lift + PAD / 2)
            if metal == "Metal2":
                via2_pad(canvas, x_pin, y_lift)
            vertical(x_pin, y_lift - PAD / 2, track[net] + PAD / 2)
            stops[net].append(x_pin)
    for net in ("VGH", "VGL"):
        vertical(outside[net], diode_ends[net][1] - PAD / 2, track[net] + PAD / 2)
        stops[net].append(outside[net])
    for net, x_line in column.items():
        vertical(x_line, 0.0, y_jog.get(net, track[net]) + PAD / 2)
        stops[net].append(x_line)
    for net, y_track in track.items():
        for x_stop in stops[net]:
            via3_pad(canvas, x_stop, y_track)
        canvas.box("Metal4", min(stops[net]) - 0.20, y_track - TRACK / 2, max(stops[net]) + 0.20, y_track + TRACK / 2)

    # supplies of the mirrors and the ring
    for key, lines_x in (("kt_mirror_n", spine), ("kt_mirror_p", p_supplies)):
        for net, x_line in lines_x.items():
            if net not in pins[key]:
                continue
            _, box = pins[key][net]
            box = shift(box, *offset[key])
            y_pin = (box[1] + box[3]) / 2
            half = max(box[3] - box[1], STRAP) / 2
            canvas.box("Metal2", x_line - PAD / 2, y_pin - half, box[0], y_pin + half)
            via2_pad(canvas, x_line, y_pin)
            vertical(x_line, y_pin - PAD / 2, rail[net] + PAD / 2)
            via2_pad(canvas, x_line, rail[net])
    for net, side in sides.items():
        x_tie, y_tie = side[2] - 0.20, side[3] - 0.20
        via_pad(canvas, x_tie, y_tie)
        via2_pad(canvas, x_tie, y_tie)
        canvas.box("Metal2", x_tie - LANDING / 2, y_tie - LANDING / 2, x_tie + LANDING / 2, y_tie + LANDING / 2)
        vertical(x_tie, y_tie - PAD / 2, rail[net] + PAD / 2)
        via2_pad(canvas, x_tie, rail[net])

    # capacitors, VGH's west of the gap and VGL's east of it, their taps in the gap; a short
    # pair rises until it covers both taps, and still covers the VSS rail below them
    width, length = decap(settings["decap_pf"])
    capacitor = pcell(layout, "cmim", w=f"{width:g}u", l=f"{length:g}u")
    x_mim = {"VGH": PLATE_MARGIN, "VGL": snap(PLATE_MARGIN + width + MIM_GAP)}
    y_mim = max(PLATE_MARGIN, snap(y_tab["VGL"] + TAB / 2 + TAB_INSET - length))
    for net in ("VGH", "VGL"):
        canvas.place(capacitor, x_mim[net], y_mim)
    height = snap(y_mim + length + PLATE_MARGIN)
    x_island = {"VGH": snap(x_mim["VGH"] + width + PLATE_MARGIN + PLATE_SPACE + ISLAND / 2),
                "VGL": snap(x_mim["VGL"] - PLATE_MARGIN - PLATE_SPACE - ISLAND / 2)}
    for net, x_via in x_island.items():
        y_via = y_tab[net]
        reach = TOP_VIA / 2 + TOP_VIA_ENCLOSURE
        if net == "VGH":
            tab = (x_mim[net] + width - TAB_OVERLAP, x_via + reach)
        else:
            tab = (x_via - reach, x_mim[net] + TAB_OVERLAP)
        canvas.box("TopMetal1", tab[0], y_via - TAB / 2, tab[1], y_via + TAB / 2)
        canvas.box("TopVia1", x_via - TOP_VIA / 2, y_via - TOP_VIA / 2, x_via + TOP_VIA / 2, y_via + TOP_VIA / 2)
        canvas.box("Metal5", x_via - ISLAND / 2, y_via - ISLAND, x_via + ISLAND / 2, y_via + ISLAND / 2)
        y_four = y_jog[net]
        canvas.box("Via4", x_via - VIA / 2, y_four - VIA / 2, x_via + VIA / 2, y_four + VIA / 2)
        x_line = column[net]
        canvas.box("Metal4", min(x_via, x_line) - 0.25, y_four - 0.25, max(x_via, x_line) + 0.25, y_four + 0.25)
        via3_pad(canvas, x_line, y_four)

    # GUARD up to the top edge, bottom plates down to the VSS rail, supply rails
    vertical(outside["GUARD"], diode_ends["GUARD"][1] - PAD / 2, height)
    for net in ("VGH", "VGL"):
        x_tie = free_spot(lines, x_mim[net] + width / 2, rail["VSS"], x_mim[net] + 1.0, x_mim[net] + width - 1.0)
        plate_tie(canvas, x_tie, rail["VSS"])
    right = snap(max(x_mim["VGL"] + width + PLATE_MARGIN, outer[2] + 0.50))
    for net, y_rail in rail.items():
        canvas.box("Metal2", 0.0, y_rail - RAIL / 2, right, y_rail + RAIL / 2)

    # pins
    pins_out = {"GUARD": ("Metal3", (outside["GUARD"] - LINE / 2, height - PAD, outside["GUARD"] + LINE / 2, height))}
    for net, x_line in column.items():
        pins_out[net] = ("Metal3", (x_line - LINE / 2, 0.0, x_line + LINE / 2, PAD))
    for net, y_rail in rail.items():
        pins_out[net] = ("Metal2", (0.0, y_rail - RAIL / 2, RAIL, y_rail + RAIL / 2))
    for net, (metal, box) in pins_out.items():
        canvas.label(metal, net, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2, box)
    PINS[name] = pins_out
    return cell


def diode_cell(layout, width, length, pitch, name="kt_rails_diode"):
    """PMOS diode, gate bar below tied to the drain, n+ tap beside the source, all in one NWell.

    Returns the cell, the Via1 pad centres of source (S) and drain (D), and the NWell box.
    """
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)
    device = pcell(layout, "pmos", w=f"{width:g}u", l=f"{length:g}u", ng=1)
    geometry = device_geometry(layout, device)
    canvas.place(device)
    source, drain = geometry["columns"][0], geometry["columns"][-1]
    y_pad = snap(geometry["height"] / 2)

    # gate bar tied to the drain
    _, y_gate, bar_bottom = gate_bar(canvas, geometry["fingers"], geometry["poly_bottom"], geometry["strip_bottom"])
    half = RULE["cont"] / 2 + 0.01
    canvas.box("Metal1", drain - 0.08, y_gate - half, drain + 0.08, geometry["strip_bottom"] + 0.05)
    canvas.box("Metal1", geometry["fingers"][-1][1] - 0.10, y_gate - half, drain + 0.08, y_gate + half)
    via_pad(canvas, drain, y_pad)

    # well tap tied to the source
    x_tap = -TAP_SPACING - TAP_WIDTH
    top = geometry["height"]
    inset = RULE["cont_in_activ"]
    canvas.box("Activ", x_tap, bar_bottom, x_tap + TAP_WIDTH, top)
    contact_line(canvas, x_tap + inset, bar_bottom + inset, x_tap + TAP_WIDTH - inset, top - inset, pitch)
    canvas.box("Metal1", x_tap + 0.02, bar_bottom + 0.02, x_tap + TAP_WIDTH - 0.02, top - 0.02)
    canvas.box("Metal1", x_tap + 0.02, y_pad - STRAP / 2, source + 0.08, y_pad + STRAP / 2)
    x_source = snap(x_tap + TAP_WIDTH / 2)
    via_pad(canvas, x_source, y_pad)

    well = (snap(x_tap - NWELL_MARGIN), snap(bar_bottom - NWELL_MARGIN),
            snap(geometry["width"] + NWELL_MARGIN), snap(top + NWELL_MARGIN))
    canvas.box("NWell", *well)
    return cell, {"S": (x_source, y_pad), "D": (drain, y_pad)}, well


def plate_tie(canvas, x, y):
    """Via4 pair under a bottom plate, stacked down to the Metal2 rail."""
    canvas.box("Metal4", x - 0.40, y - 0.25, x + 0.40, y + 0.25)
    for offset in (-0.205, 0.205):
        canvas.box("Via4", x + offset - VIA / 2, y - VIA / 2, x + offset + VIA / 2, y + VIA / 2)
    via3_pad(canvas, x, y)
    via2_pad(canvas, x, y)


def free_spot(lines, x, y, low, high, clearance=1.00, step=0.50):
    """The x nearest to x within low and high that keeps clear of every Metal3 line crossing y."""
    crossing = [line[0] for line in lines if line[1] - clearance <= y <= line[2] + clearance]
    for index in range(int((high - low) / step) * 2 + 1):
        candidate = snap(x + step * ((index + 1) // 2) * (1 if index % 2 else -1))
        if low <= candidate <= high and all(abs(candidate - other) >= clearance for other in crossing):
            return candidate
    raise ValueError(f"kt_rails: no room for a plate tie near x = {x:g} um")


def bbox_um(cell):
    box = cell.bbox()
    return (box.left * 0.001, box.bottom * 0.001, box.right * 0.001, box.top * 0.001)


def width_of(box):
    return box[2] - box[0]


def shift(box, dx, dy):
    return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)
