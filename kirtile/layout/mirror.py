from ..sizing import MirrorError, mirror_ports, mirror_rows
from .geometry import RULE, Canvas, db, snap, um
from .primitives import (LANDING, LATCHUP_REACH, NWELL_MARGIN, PAD, PINS, RING_WIDTH, STRAP, STRAP_SPACE, TAP_SPACING,
                         TAP_WIDTH, contact_line, device_geometry, pcell, ring, via2_pad, via_pad)

# neighbouring units share one poly across the gap, which is the Activ spacing
UNIT_GAP = 0.21
# the gate contact sits far enough out that its Metal1 clears the strips of a short gate
GATE_CONTACT = 0.335
DUMMY_CONTACT = 0.26
GATE_GAP = 0.85
TAB = 0.17
GATE_PAD = 0.31
CONTACT = RULE["cont"]
POLY_TO_ACTIV = RULE["poly_to_activ"]
CONTACT_IN_POLY = RULE["cont_in_poly"]
VIA = RULE["via1"]
VIA_END = 0.05
STRIP = 0.16
# tall enough that a drain strip with nothing else on it has the Metal1 minimum area
STRIP_LANDING = 0.32
DUMMY_BAR = 0.21
COLUMN = 0.21
SOURCE_COLUMN = 0.20
METAL2_BAR = 0.21
TRACK_GAP = 0.60
TRACK_PITCH = STRAP + STRAP_SPACE
RISER_PITCH = 0.60
SUPPLY_GAP = 1.20
PIN_LENGTH = 0.50
TRACK_LENGTH = 0.80
PSD_OVER_GATE = 0.30
PSD_OVER_ACTIV = 0.18
# units of several fingers stand a source column apart, clear of the strips on either side
SOURCE_GAP = snap(2 * RULE["m1_space"] + SOURCE_COLUMN)
FINGER_MIN = 0.15
# the kit's PCell leaves out the contacts of a finger under this width that is no multiple of 10 nm
FINGER_CONTACTED = 0.30
FINGER_GRID = 0.005
FINGER_SHORTFALL = 0.005
POLY_SPACE = 0.18
# p+ diffusion further than LATCHUP_REACH from an n+ tie breaks the kit's latch-up rule, so long p units get
# ties along the ends of the rows, clear of the rows' pSD
SIDE_TIE_GAP = 0.62


def mirror(layout, name, kind, ratio, outputs, width, length, fingers, pitch, style):
    """kt_mirror: a common-centroid current mirror in two rows of rotated units, inside its guard ring.

    The rows face each other across a body tap that carries the sources. Drains leave on Metal1
    columns to Metal2 tracks above the first row and below the second, and Metal3 risers join each
    net's two tracks and end on the top edge. The gates of a row share one poly per finger, contacted
    at both ends of the row next to the dummies. In units of several fingers the inner drains join on
    a Metal2 column over the unit, and the sources join across the gaps to Metal1 columns down to the tap.
    """
    rows = mirror_rows(ratio, outputs)
    finger_width(width, fingers)
    unit = pcell(layout, "nmos" if kind == "n" else "pmos", w=f"{width}u", l=f"{length}u", ng=fingers)
    geometry = device_geometry(layout, unit)
    unit_width = geometry["height"]
    unit_length = geometry["width"]
    strips = sorted(geometry["columns"])
    gate_middles = sorted((bottom + top) / 2 for bottom, top in geometry["fingers"])
    tab = TAB
    if fingers > 1:
        tab = min(TAB, int((gate_middles[1] - gate_middles[0] - POLY_SPACE) / 2 / FINGER_GRID + 1e-6) * FINGER_GRID)

    # strip roles counted from the tap side, so that an even count has drains at both ends
    roles = ["S" if (index + fingers) % 2 else "D" for index in range(fingers + 1)]

    # columns, the same in both rows
    count = len(rows[0])
    inner_gap = UNIT_GAP if fingers == 1 else SOURCE_GAP
    xs = [0.0]
    for index in range(1, count):
        gap = GATE_GAP if index in (1, count - 1) else inner_gap
        xs.append(snap(xs[-1] + unit_width + gap))
    centres = [snap(x + unit_width / 2) for x in xs]

    # n+ ties beside the rows where the body tap is out of a long p unit's reach
    side_ties = kind == "p" and unit_length + TAP_SPACING > LATCHUP_REACH
    if side_ties and (xs[-1] + unit_width - xs[0]) / 2 + SIDE_TIE_GAP > LATCHUP_REACH:
        raise MirrorError(f"mirror p units of {unit_length:g} um in rows {xs[-1] + unit_width - xs[0]:g} um wide: "
                          f"the middle of a row is more than {LATCHUP_REACH:g} um from every n+ tie")

    rail = "VSS" if kind == "n" else "VDD"
    ports = mirror_ports(kind, outputs, style)
    outs = ["OUT"] if outputs == 1 else [f"OUT{index + 1}" for index in range(outputs)]
    drains = {"R": "IN", "D": rail}
    drains.update((f"O{index + 1}", net) for index, net in enumerate(outs))
    nets = ["IN"] + outs

    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)

    # rows and body tap
    tap_bottom = snap(unit_length + TAP_SPACING)
    tap_top = snap(tap_bottom + TAP_WIDTH)
    y_tap = snap((tap_bottom + tap_top) / 2)
    bases = [snap(tap_top + TAP_SPACING), 0.0]
    tracks = [{net: snap(bases[0] + unit_length + TRACK_GAP + TRACK_PITCH * index) for index, net in enumerate(nets)},
              {net: snap(-TRACK_GAP - TRACK_PITCH * index) for index, net in enumerate(nets)}]

    # risers
    x_in = snap(xs[1] - GATE_CONTACT)
    middle = (xs[0] + xs[-1] + unit_width) / 2
    start = max(middle - (outputs - 1) * RISER_PITCH / 2, x_in + RISER_PITCH)
    risers = {"IN": x_in}
    risers.update((net, snap(start + RISER_PITCH * index)) for index, net in enumerate(outs))

    spans = [{net: [risers[net]] for net in nets}, {net: [risers[net]] for net in nets}]
    bars = []
    for row_index, (row, base) in enumerate(zip(rows, bases)):
        top_row = row_index == 0
        ordered = strips if top_row else strips[::-1]
        ys = [snap(base + strip) for strip in ordered]
        sources = [y for y, role in zip(ys, roles) if role == "S"]
        drain_ys = [y for y, role in zip(ys, roles) if role == "D"]
        y_gates = [snap(base + gate) for gate in gate_middles]
        for column, label in enumerate(row):
            x = xs[column]
            canvas.place(unit, x + unit_width, base, rotation=1)
            if label == "D":
                side = -1 if column == 0 else 1
                edge = x if side < 0 else x + unit_width
                bar = dummy(canvas, edge, side, unit_width, y_gates, ys, y_tap, tab)
                bars.append(bar)
                continue

            # source next to the tap straight down to it
            centre = centres[column]
            if roles[0] == "S":
                canvas.box("Metal1", centre - SOURCE_COLUMN / 2, min(ys[0], y_tap), centre + SOURCE_COLUMN / 2,
                           max(ys[0], y_tap))

            # inner drains to the outer one
            if len(drain_ys) > 1:
                for y in drain_ys:
                    strip_via(canvas, centre, y)
                low, high = min(drain_ys), max(drain_ys)
                canvas.box("Metal2", centre - METAL2_BAR / 2, low - VIA / 2 - VIA_END, centre + METAL2_BAR / 2,
                           high + VIA / 2 + VIA_END)

            # drain on the track side to its track
            net = drains[label]
            y_track = tracks[row_index][net]
            reach = PAD / 2 if top_row else -PAD / 2
            canvas.box("Metal1", centre - COLUMN / 2, min(ys[-1], y_track + reach), centre + COLUMN / 2,
                       max(ys[-1], y_track + reach))
            via_pad(canvas, centre, y_track)
            spans[row_index][net].append(centre)

        # sources across the gaps between units, and down the gaps to the tap
        if fingers > 1:
            for column in range(1, count - 2):
                left, right = centres[column], centres[column + 1]
                for y in sources:
                    canvas.box("Metal1", left, y - STRIP / 2, right, y + STRIP / 2)
                x_gap = snap((xs[column] + unit_width + xs[column + 1]) / 2)
                far = sources[-1] + (STRIP / 2 if top_row else -STRIP / 2)
                canvas.box("Metal1", x_gap - SOURCE_COLUMN / 2, min(far, y_tap), x_gap + SOURCE_COLUMN / 2,
                           max(far, y_tap))
                for low, high in geometry["fingers"]:
                    canvas.box("GatPoly", xs[column] + unit_width, snap(base + low), xs[column + 1], snap(base + high))

        # gate contacts at both ends of the shared poly
        for y_gate in y_gates:
            gate_contact(canvas, xs[1], -1, y_gate, tab)
            gate_contact(canvas, xs[-2] + unit_width, 1, y_gate, tab)
            canvas.box("Via1", x_in - VIA / 2, y_gate - VIA / 2, x_in + VIA / 2, y_gate + VIA / 2)
            canvas.box("Via2", x_in - VIA / 2, y_gate - VIA / 2, x_in + VIA / 2, y_gate + VIA / 2)
        if fingers == 1:
            y_gate = y_gates[0]
            canvas.box("Metal2", x_in - LANDING / 2, y_gate - LANDING / 2, x_in + LANDING / 2, y_gate + LANDING / 2)
        else:
            canvas.box("Metal2", x_in - METAL2_BAR / 2, y_gates[0] - VIA / 2 - VIA_END, x_in + METAL2_BAR / 2,
                       y_gates[-1] + VIA / 2 + VIA_END)

        # one pSD over the row, as the gaps at the gate contacts are narrower than its spacing
        if kind == "p":
            canvas.box("pSD", xs[0] - PSD_OVER_GATE, base - PSD_OVER_ACTIV, xs[-1] + unit_width + PSD_OVER_GATE,
                       base + unit_length + PSD_OVER_ACTIV)

    # tracks
    for row_tracks, row_spans in zip(tracks, spans):
        for net, y_track in row_tracks.items():
            left, right = min(row_spans[net]) - PAD / 2, max(row_spans[net]) + PAD / 2
            grow = max(0.0, (TRACK_LENGTH - (right - left)) / 2)
            canvas.box("Metal2", snap(left - grow), y_track - STRAP / 2, snap(right + grow), y_track + STRAP / 2)
            via2_pad(canvas, risers[net], y_track)

    # body tap under the sources, across the dummies' bars
    tap_left = snap(min(bar[0] for bar in bars))
    tap_right = snap(max(bar[1] for bar in bars))
    if side_ties:
        tap_left = snap(xs[0] - SIDE_TIE_GAP - TAP_WIDTH)
        tap_right = snap(xs[-1] + unit_width + SIDE_TIE_GAP + TAP_WIDTH)
    canvas.box("Activ", tap_left, tap_bottom, tap_right, tap_top)
    inset = RULE["cont_in_activ"]
    contact_line(canvas, tap_left + inset, tap_bottom + inset, tap_right - inset, tap_top - inset, 0.0)
    canvas.box("Metal1", tap_left + 0.02, tap_bottom + 0.02, tap_right - 0.02, tap_top - 0.02)
    if side_ties:
        clear = inset + RULE["cont_space"]
        high = bases[0] + unit_length
        for x in (tap_left, tap_right - TAP_WIDTH):
            canvas.box("Activ", x, 0.0, x + TAP_WIDTH, high)
            canvas.box("Metal1", x + 0.02, 0.02, x + TAP_WIDTH - 0.02, high - 0.02)
            for first, last in ((0.0, tap_bottom - clear), (tap_top + clear, high)):
                contact_line(canvas, x + inset, first + inset, x + TAP_WIDTH - inset, last - inset, 0.0)
    if kind == "n":
        margin = RULE["psd_over_activ"]
        canvas.box("pSD", tap_left - margin, tap_bottom - margin, tap_right + margin, tap_top + margin)
    else:
        canvas.box("NWell", tap_left - NWELL_MARGIN, -NWELL_MARGIN, tap_right + NWELL_MARGIN,
                   bases[0] + unit_length + NWELL_MARGIN)

    # guard ring around everything drawn so far
    content = cell.dbbox()
    _, sides = ring(canvas, (content.left, content.bottom, content.right, content.top), style, pitch)
    box = cell.dbbox()
    left, top = box.left, box.top

    # supplies from the west edge: the rail to its ring and the tap, the other supply to its ring
    pins = {}
    supplies = [(rail, y_tap)]
    other = "VDD" if rail == "VSS" else "VSS"
    if other in ports:
        supplies.append((other, snap(y_tap + SUPPLY_GAP)))
    for net, y in supplies:
        ends = []
        if net in sides:
            ends.append(snap(sides[net][0] + RING_WIDTH / 2))
        if net == rail:
            ends.append(snap(tap_left + TAP_WIDTH / 2))
        for x in ends:
            via_pad(canvas, x, y)
        right = max(max(ends) + PAD / 2, left + TRACK_LENGTH)
        canvas.box("Metal2", left, y - STRAP / 2, right, y + STRAP / 2)
        pins[net] = ("Metal2", (left, y - STRAP / 2, left + PIN_LENGTH, y + STRAP / 2))

    # risers to the north edge
    for net, x in risers.items():
        bottom = tracks[1][net] - PAD / 2
        canvas.box("Metal3", x - PAD / 2, bottom, x + PAD / 2, top)
        pins[net] = ("Metal3", (x - PAD / 2, top - PIN_LENGTH, x + PAD / 2, top))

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


def finger_width(width, fingers):
    """Width of one finger as the kit's PCell draws it, refused where that breaks the device or its size."""
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise MirrorError(f"mirror fingers {fingers!r} is not a positive whole number")
    finger = int(width / fingers / FINGER_GRID + 1e-6) * FINGER_GRID
    if finger < FINGER_MIN - 1e-9:
        raise MirrorError(f"mirror unit {width:g} um in {fingers} fingers: a finger of {finger:.3f} um is under "
                          f"the {FINGER_MIN:g} um minimum")
    if finger < FINGER_CONTACTED - 1e-9 and round(finger / 0.01, 6) % 1:
        raise MirrorError(f"mirror unit {width:g} um in {fingers} fingers: the kit draws a finger of {finger:.3f} um "
                          f"without contacts, as it is under {FINGER_CONTACTED:g} um and no multiple of 10 nm")
    if finger * fingers < width * (1 - FINGER_SHORTFALL) - 1e-9:
        raise MirrorError(f"mirror unit {width:g} um in {fingers} fingers: fingers of {finger:.3f} um are "
                          f"{finger * fingers:g} um in all, more than {FINGER_SHORTFALL:.1%} short")
    return finger


def strip_via(canvas, x, y):
    """Via1 on a horizontal drain strip, on a Metal1 landing across the strip."""
    canvas.box("Via1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
    canvas.box("Metal1", x - PAD / 2, y - STRIP_LANDING / 2, x + PAD / 2, y + STRIP_LANDING / 2)


def gate_contact(canvas, edge, side, y, tab):
    """Poly tab off a unit's gate, on the side away from the unit, with a contact and its Metal1 pad."""
    x = snap(edge + side * GATE_CONTACT)
    near = edge + side * POLY_TO_ACTIV
    far = x + side * (CONTACT / 2 + CONTACT_IN_POLY)
    canvas.box("GatPoly", min(near, far), y - tab, max(near, far), y + tab)
    canvas.box("Cont", x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)
    canvas.box("Metal1", x - GATE_PAD / 2, y - GATE_PAD / 2, x + GATE_PAD / 2, y + GATE_PAD / 2)


def dummy(canvas, edge, side, unit_width, y_gates, strips, y_tap, tab):
    """Gates, sources and drains of a dummy on one Metal1 bar on its outer side, down to the tap.

    Returns the bar's left and right edges.
    """
    x = snap(edge + side * DUMMY_CONTACT)
    near = edge + side * POLY_TO_ACTIV
    far = x + side * (CONTACT / 2 + CONTACT_IN_POLY)
    for y_gate in y_gates:
        canvas.box("GatPoly", min(near, far), y_gate - tab, max(near, far), y_gate + tab)
        canvas.box("Cont", x - CONTACT / 2, y_gate - CONTACT / 2, x + CONTACT / 2, y_gate + CONTACT / 2)
    low = min(strips + [y_tap])
    high = max(strips + [y_tap])
    bar = (x - DUMMY_BAR / 2, x + DUMMY_BAR / 2)
    half = CONTACT / 2
    canvas.box("Metal1", bar[0], low - half, bar[1], high + half)
    inner = edge - side * unit_width
    for y in strips:
        canvas.box("Metal1", min(bar[0], inner), y - half, max(bar[1], inner), y + half)
    return bar
