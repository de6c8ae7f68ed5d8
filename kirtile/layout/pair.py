import math

from ..sizing import pair_finger, pair_ports, pair_row
from .geometry import RULE, Canvas, db, snap, um
from .primitives import (LATCHUP_REACH, NWELL_MARGIN, PAD, PINS, RING_WIDTH, STRAP, TAP_WIDTH, contact_line,
                         device_geometry, pcell, ring, via_pad)

UNIT_GAP = 0.30
# the gate contact stands far enough out that its Metal2 clears the source's on the same column
GATE_REACH = 0.35
HEAD_START = 0.14
HEAD = 0.30
CONTACT = RULE["cont"]
VIA = RULE["via1"]
VIA_END = 0.05
LINE = VIA + 2 * RULE["via_in_metal"]
LANDING = VIA + 2 * VIA_END
METAL1_AREA = 0.09
TRACK_START = 0.90
TRACK_PITCH = 0.55
TAP_GAP = 0.40
TAP_INSET = 0.02
TRACK_WEST = 0.50
PSD_MARGIN = 0.18
PSD_OVER_HEAD = 0.03
SUPPLY_GAP = 1.20
PIN_LENGTH = 0.50
# a supply line that ends on the outermost ring still has the Metal2 minimum area
SUPPLY_LENGTH = 0.80
TGO_MARGIN = 0.30
# the well's enclosure of its tap inside thick oxide (NW.e1)
NWELL_MARGIN_HV = 0.62
NORTH = ("DA", "DB", "GA")
SOUTH = ("S", "GB")


def pair(layout, name, kind, width, length, fingers, pitch, style):
    """kt_pair: a matched pair in one row of single-finger units, A B B A repeated, inside its guard ring.

    Every unit keeps its source on the west strip and its drain on the east strip, so that both devices
    see the same current direction. Drains leave north and sources south on Metal2 lines to Metal3
    tracks, the gates of A north and those of B south. The dummies at the row ends and the body tap
    below the row are on VSS in an n pair and on the well B in a p pair. Where the north end of a unit is
    further than LATCHUP_REACH from that tap, a second body tap runs above the north tracks, joined to the
    body by Metal1 on the outer strip of each dummy, so that every part of the row's diffusion has a tie of
    its own within reach and does not rely on the guard ring.
    """
    row = pair_row(fingers)
    finger = pair_finger(width, length, fingers, kind)
    channel = kind[0]
    thick = kind.endswith("_hv")
    device = ("nmos" if channel == "n" else "pmos") + ("HV" if thick else "")
    unit = pcell(layout, device, w=f"{finger}u", l=f"{length}u", ng=1)
    geometry = device_geometry(layout, unit)
    height = geometry["height"]
    span = geometry["width"]
    west, east = sorted(geometry["columns"])
    gate_left, gate_right = geometry["fingers"][0]
    gate_middle = snap((gate_left + gate_right) / 2)
    landing = strip_landing(height)
    body = "VSS" if channel == "n" else "B"
    ports = pair_ports(kind, style)

    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)

    # tracks and body tap
    tracks = {net: snap(height + TRACK_START + TRACK_PITCH * index) for index, net in enumerate(NORTH)}
    tracks.update((net, snap(-TRACK_START - TRACK_PITCH * index)) for index, net in enumerate(SOUTH))
    tap_top = snap(min(tracks.values()) - STRAP / 2 - TAP_GAP)
    tap_bottom = snap(tap_top - TAP_WIDTH)
    y_tap = snap((tap_top + tap_bottom) / 2)
    taps = [(tap_bottom, tap_top)]
    if height - tap_top > LATCHUP_REACH:
        north_bottom = snap(max(tracks.values()) + STRAP / 2 + TAP_GAP)
        taps.append((north_bottom, snap(north_bottom + TAP_WIDTH)))
    north_end = taps[-1][1] if len(taps) > 1 else None

    # units
    xs = [snap(index * (span + UNIT_GAP)) for index in range(len(row))]
    reach = {net: [] for net in tracks}
    for x, label in zip(xs, row):
        canvas.place(unit, x, 0.0)
        if label == "D":
            head(canvas, x + gate_middle, x + gate_left, x + gate_right, -1)
            canvas.box("Metal1", x + west - CONTACT / 2, tap_bottom + TAP_INSET, x + east + CONTACT / 2, 0.0)
            if north_end is not None:
                outer = x + (west if x == xs[0] else east)
                canvas.box("Metal1", outer - landing / 2, 0.0, outer + landing / 2, north_end - TAP_INSET)
            continue

        # drain north, source south
        drain = "DA" if label == "A" else "DB"
        for column in (west, east):
            canvas.box("Metal1", x + column - landing / 2, 0.0, x + column + landing / 2, height)
        line(canvas, x + east, height - LANDING / 2, tracks[drain])
        line(canvas, x + west, LANDING / 2, tracks["S"])
        reach[drain].append(x + east)
        reach["S"].append(x + west)

        # gate of A north on the source column, of B south on the drain column
        side = 1 if label == "A" else -1
        column = x + (west if label == "A" else east)
        y_gate = head(canvas, x + gate_middle, x + gate_left, x + gate_right, side, height)
        left, right = sorted((column, x + gate_middle))
        canvas.box("Metal1", left - LANDING / 2, y_gate - LINE / 2, right + LANDING / 2, y_gate + LINE / 2)
        net = "GA" if label == "A" else "GB"
        line(canvas, column, y_gate, tracks[net])
        reach[net].append(column)

    row_left, row_right = xs[0], xs[-1] + span
    for net, y in tracks.items():
        canvas.box("Metal3", row_left - TRACK_WEST, y - STRAP / 2, max(reach[net]) + PAD / 2, y + STRAP / 2)

    inset = RULE["cont_in_activ"]
    for bottom, top in taps:
        canvas.box("Activ", row_left, bottom, row_right, top)
        contact_line(canvas, row_left + inset, bottom + inset, row_right - inset, top - inset, 0.0)
        canvas.box("Metal1", row_left + TAP_INSET, bottom + TAP_INSET, row_right - TAP_INSET, top - TAP_INSET)

    # implants and the well of a p pair
    head_end = GATE_REACH + CONTACT / 2 + RULE["cont_in_poly"]
    if channel == "n":
        margin = RULE["psd_over_activ"]
        for bottom, top in taps:
            canvas.box("pSD", row_left - margin, bottom - margin, row_right + margin, top + margin)
    else:
        canvas.box("pSD", row_left - PSD_MARGIN, -head_end - PSD_OVER_HEAD, row_right + PSD_MARGIN,
                   height + head_end + PSD_OVER_HEAD)
        margin = NWELL_MARGIN_HV if thick else NWELL_MARGIN
        well_top = max(height + head_end, taps[-1][1])
        canvas.box("NWell", row_left - margin, tap_bottom - margin, row_right + margin, well_top + margin)

    # one thick-oxide field over the row, its heads and tap, so that no Activ edge crosses it
    if thick:
        content = cell.dbbox()
        canvas.box("ThickGateOx", content.left - TGO_MARGIN, content.bottom - TGO_MARGIN,
                   content.right + TGO_MARGIN, content.top + TGO_MARGIN)

    # guard ring around everything drawn so far
    content = cell.dbbox()
    _, sides = ring(canvas, (content.left, content.bottom, content.right, content.top), style, pitch)
    box = cell.dbbox()
    left = box.left

    # supplies from the west edge: the body to the tap, each ring's supply to its ring
    pins = {}
    supplies = [(body, y_tap)]
    for net in ("VDD", "VSS"):
        if net in ports and net != body:
            supplies.append((net, snap(y_tap + SUPPLY_GAP * len(supplies))))
    for net, y in supplies:
        ends = []
        if net in sides:
            ends.append(snap(sides[net][0] + RING_WIDTH / 2))
        if net == body:
            ends.append(snap(row_left + TAP_WIDTH / 2))
        for x in ends:
            via_pad(canvas, x, y)
        right = max(max(ends) + PAD / 2, left + SUPPLY_LENGTH)
        canvas.box("Metal2", left, y - STRAP / 2, right, y + STRAP / 2)
        pins[net] = ("Metal2", (left, y - STRAP / 2, left + PIN_LENGTH, y + STRAP / 2))

    # signal tracks out to the west edge
    for net, y in tracks.items():
        canvas.box("Metal3", left, y - STRAP / 2, row_left - TRACK_WEST, y + STRAP / 2)
        pins[net] = ("Metal3", (left, y - STRAP / 2, left + PIN_LENGTH, y + STRAP / 2))

    # origin at the lower left corner
    cell.transform(db.Trans(-um(left), -um(box.bottom)))
    shifted = {}
    for net in ports:
        metal, (x0, y0, x1, y1) = pins[net]
        pin = (snap(x0 - left), snap(y0 - box.bottom), snap(x1 - left), snap(y1 - box.bottom))
        canvas.label(metal, net, snap((pin[0] + pin[2]) / 2), snap((pin[1] + pin[3]) / 2), pin)
        shifted[net] = (metal, pin)
    PINS[name] = shifted
    return cell


def strip_landing(height):
    """Width of the Metal1 over a unit's strips, widened on a short unit to the Metal1 minimum area."""
    return max(LINE, round(math.ceil((METAL1_AREA / height + 0.005) / 0.01) * 0.01, 2))


def head(canvas, x, gate_left, gate_right, side, height=0.0):
    """Poly head with its contact at x, beyond the north (side 1) or south (side -1) end of a gate.

    Returns the contact's y.
    """
    edge = height if side > 0 else 0.0
    y = snap(edge + side * GATE_REACH)
    near = edge + side * HEAD_START
    far = y + side * (CONTACT / 2 + RULE["cont_in_poly"])
    canvas.box("GatPoly", min(gate_left, x - HEAD / 2), min(near, far), max(gate_right, x + HEAD / 2), max(near, far))
    canvas.box("Cont", x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)
    canvas.box("Metal1", x - CONTACT / 2 - VIA_END, y - LINE / 2, x + CONTACT / 2 + VIA_END, y + LINE / 2)
    return y


def line(canvas, x, y, y_track):
    """Via1 at (x, y), a Metal2 line from it to a track and Via2 there."""
    canvas.box("Via1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
    canvas.box("Metal2", x - LINE / 2, min(y, y_track) - LANDING / 2, x + LINE / 2, max(y, y_track) + LANDING / 2)
    canvas.box("Via2", x - VIA / 2, y_track - VIA / 2, x + VIA / 2, y_track + VIA / 2)
