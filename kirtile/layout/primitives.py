import math

from ..sizing import fingers as finger_count
from .geometry import LAYERS, RULE, Canvas, db, snap, um

TAP_WIDTH = 0.40
TAP_SPACING = 0.50
DEVICE_GAP = 1.00
STRAP = 0.30
STRAP_SPACE = 0.25
PAD = 0.29
LANDING = 0.40
POLY_BAR = 0.34
RING_WIDTH = 0.40
RING_CLEARANCE = 1.00
NWELL_RING_MARGIN = 0.40
NWELL_SEPARATION = 1.80
NWELL_MARGIN = 0.31
# diffusion further than this from a tie of its own well or substrate breaks the kit's latch-up rules LU.a and
# LU.b (20 um); the cells keep a margin below the rule
LATCHUP_REACH = 19.0

PINS = {}


def pcell(layout, name, **params):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    if cell is None:
        raise RuntimeError(f"PCell SG13_dev/{name} is not available; is KLAYOUT_PATH set to the kit's klayout folder?")
    return cell


def via_pad(canvas, x, y):
    """Via1 centred on (x, y) with its Metal1 and Metal2 landings."""
    half = RULE["via1"] / 2
    canvas.box("Via1", x - half, y - half, x + half, y + half)
    canvas.box("Metal1", x - half - RULE["via_in_metal"], y - PAD / 2, x + half + RULE["via_in_metal"], y + PAD / 2)
    canvas.box("Metal2", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)


def via2_pad(canvas, x, y):
    half = RULE["via2"] / 2
    canvas.box("Via2", x - half, y - half, x + half, y + half)
    canvas.box("Metal2", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
    canvas.box("Metal3", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)


def via3_pad(canvas, x, y):
    """Via3 with landings large enough for the minimum metal area on their own."""
    half = RULE["via2"] / 2
    canvas.box("Via3", x - half, y - half, x + half, y + half)
    canvas.box("Metal3", x - LANDING / 2, y - LANDING / 2, x + LANDING / 2, y + LANDING / 2)
    canvas.box("Metal4", x - LANDING / 2, y - LANDING / 2, x + LANDING / 2, y + LANDING / 2)


def contact_line(canvas, left, bottom, right, top, pitch):
    """Contacts along the long side of a strip, first and last at the ends, step at most pitch."""
    size = RULE["cont"]
    step_min = size + RULE["cont_space"]
    horizontal = (right - left) >= (top - bottom)
    length = (right - left) if horizontal else (top - bottom)
    span = length - size
    grid = 0.005
    intervals = max(1, math.ceil(span / max(pitch - grid, step_min) - 1e-9)) if span > 1e-9 else 0
    while intervals and span / intervals < step_min + grid - 1e-9:
        intervals -= 1

    # steps differ by a grid step at most, so that a long line loses no length to rounding at its ends
    if intervals:
        positions = [int(span * index / intervals / grid + 1e-6) * grid for index in range(intervals + 1)]
    else:
        positions = [snap(span / 2)]
    for offset in positions:
        if horizontal:
            x = snap(left + offset)
            y = snap((bottom + top - size) / 2)
        else:
            x = snap((left + right - size) / 2)
            y = snap(bottom + offset)
        canvas.box("Cont", x, y, x + size, y + size)
    return len(positions)


def tap_strip(layout, kind, length, pitch, name, net=None):
    """kt_tap_strip: a vertical p+ (substrate) or n+ (in its own NWell) strip."""
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)
    canvas.box("Activ", 0.0, 0.0, TAP_WIDTH, length)
    if kind == "p":
        margin = RULE["psd_over_activ"]
        canvas.box("pSD", -margin, -margin, TAP_WIDTH + margin, length + margin)
    else:
        margin = NWELL_MARGIN
        canvas.box("NWell", -margin, -margin, TAP_WIDTH + margin, length + margin)
    inset = RULE["cont_in_activ"]
    contact_line(canvas, inset, inset, TAP_WIDTH - inset, length - inset, pitch)
    canvas.box("Metal1", 0.02, 0.02, TAP_WIDTH - 0.02, length - 0.02)
    net = net or ("VSS" if kind == "p" else "VDD")
    box = (0.02, 0.02, TAP_WIDTH - 0.02, length - 0.02)
    canvas.label("Metal1", net, TAP_WIDTH / 2, length / 2, box)
    PINS[name] = {net: ("Metal1", box)}
    return cell


def device_geometry(layout, cell):
    """Source/drain strip centres, finger spans and extents of a MOS PCell, in um."""
    def boxes(name):
        index = layout.find_layer(*LAYERS[name])
        found = set()
        for shape in cell.each_shape(index):
            box = shape.box
            found.add((box.left * 0.001, box.bottom * 0.001, box.right * 0.001, box.top * 0.001))
        return sorted(found)

    strips = boxes("Metal1")
    polys = boxes("GatPoly")
    activ = db.Region(cell.begin_shapes_rec(layout.find_layer(*LAYERS["Activ"]))).bbox()
    return {
        "columns": [snap((box[0] + box[2]) / 2) for box in strips],
        "strip_top": max(box[3] for box in strips),
        "strip_bottom": min(box[1] for box in strips),
        "fingers": [(box[0], box[2]) for box in polys],
        "poly_bottom": min(box[1] for box in polys),
        "poly_top": max(box[3] for box in polys),
        "width": activ.right * 0.001,
        "height": activ.top * 0.001,
    }


def gate_bar(canvas, spans, poly_bottom, strip_bottom):
    """Poly bar below the fingers with contacts and Metal1, clear of the diffusion and the strips."""
    left = min(span[0] for span in spans)
    right = max(span[1] for span in spans)
    centre = (left + right) / 2
    half = max((right - left) / 2, 0.30)
    left, right = snap(centre - half), snap(centre + half)
    top = min(poly_bottom + 0.02, -RULE["poly_to_activ"])
    metal_top = strip_bottom - RULE["m1_space"] - 0.01
    inset = RULE["cont_in_poly"]
    bottom = snap(min(top - POLY_BAR, metal_top - 0.01 - RULE["cont"] - inset))
    for span in spans:
        canvas.box("GatPoly", span[0], top - 0.01, span[1], poly_bottom + 0.01)
    canvas.box("GatPoly", left, bottom, right, top)
    contact_line(canvas, left + inset, bottom + inset, right - inset, bottom + inset + RULE["cont"], 0.0)
    canvas.box("Metal1", left + inset - RULE["m1_end"], bottom + inset - 0.01,
               right - inset + RULE["m1_end"], bottom + inset + RULE["cont"] + 0.01)
    return centre, bottom + inset + RULE["cont"] / 2, bottom


def tgate(layout, wn, wp, length_n, length_p, pitch, name="kt_tgate"):
    """kt_tgate: NMOS and PMOS side by side, straps above, gates and taps below.

    The PMOS sits in an NWell of its own net W, tapped by the n+ strip beside it.
    """
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)
    nmos = pcell(layout, "nmos", w=f"{wn}u", l=f"{length_n}u", ng=finger_count(wn))
    pmos = pcell(layout, "pmos", w=f"{wp}u", l=f"{length_p}u", ng=finger_count(wp))
    geometry_n = device_geometry(layout, nmos)
    geometry_p = device_geometry(layout, pmos)

    # devices
    x_n = 0.0
    x_p = snap(x_n + geometry_n["width"] + DEVICE_GAP)
    canvas.place(nmos, x_n, 0.0)
    canvas.place(pmos, x_p, 0.0)
    top = max(geometry_n["poly_top"], geometry_p["poly_top"], geometry_n["strip_top"], geometry_p["strip_top"])
    y_strap_a = snap(top + 0.40 + STRAP / 2)
    y_strap_b = snap(y_strap_a + STRAP + STRAP_SPACE)
    y_well = snap(y_strap_b + STRAP + STRAP_SPACE + 0.10)

    # taps
    y_bottom = -1.60
    x_ptap = x_n - TAP_SPACING - TAP_WIDTH
    ptap = tap_strip(layout, "p", snap(geometry_n["height"] - y_bottom), pitch, f"{name}_ptap")
    canvas.place(ptap, x_ptap, y_bottom)
    x_ntap = snap(x_p + geometry_p["width"] + TAP_SPACING)
    ntap = tap_strip(layout, "n", snap(y_well + PAD / 2), pitch, f"{name}_ntap", "W")
    canvas.place(ntap, x_ntap, 0.0)
    canvas.box("NWell", x_p - NWELL_MARGIN, -0.91, x_ntap + TAP_WIDTH + NWELL_MARGIN, y_well + PAD / 2 + NWELL_MARGIN)

    # source and drain strips up to the straps
    strap_left = x_ptap - 0.20
    strap_right = x_ntap + TAP_WIDTH + NWELL_MARGIN
    columns = []
    for device_x, geometry in ((x_n, geometry_n), (x_p, geometry_p)):
        for index, column in enumerate(geometry["columns"]):
            x = device_x + column
            y_strap = y_strap_a if index % 2 == 0 else y_strap_b
            canvas.box("Metal1", x - 0.08, geometry["strip_top"] - 0.05, x + 0.08, y_strap)
            via_pad(canvas, x, y_strap)
            columns.append(x)
    canvas.box("Metal2", strap_left, y_strap_a - STRAP / 2, columns[-1] + PAD / 2, y_strap_a + STRAP / 2)
    canvas.box("Metal2", columns[0] - PAD / 2, y_strap_b - STRAP / 2, strap_right, y_strap_b + STRAP / 2)

    # gates
    pins = {}
    for net, device_x, geometry in (("C", x_n, geometry_n), ("CN", x_p, geometry_p)):
        spans = [(device_x + left, device_x + right) for left, right in geometry["fingers"]]
        x_gate, y_gate, _ = gate_bar(canvas, spans, geometry["poly_bottom"], geometry["strip_bottom"])
        via_pad(canvas, x_gate, y_gate)
        canvas.box("Metal2", x_gate - PAD / 2, y_bottom, x_gate + PAD / 2, y_gate)
        pins[net] = (x_gate - PAD / 2, y_bottom, x_gate + PAD / 2, y_bottom + PAD)

    # tap pins
    x_vss = x_ptap + TAP_WIDTH / 2
    via_pad(canvas, x_vss, y_bottom + PAD / 2 + 0.02)
    canvas.box("Metal2", x_vss - PAD / 2, y_bottom, x_vss + PAD / 2, y_bottom + 2 * PAD)
    pins["VSS"] = (x_vss - PAD / 2, y_bottom, x_vss + PAD / 2, y_bottom + PAD)
    x_well = x_ntap + TAP_WIDTH / 2
    via_pad(canvas, x_well, y_well)
    canvas.box("Metal2", x_well - PAD / 2, y_well - PAD / 2, x_well + PAD / 2, y_well + 1.5 * PAD)
    pins["W"] = (x_well - PAD / 2, y_well - PAD / 2, x_well + PAD / 2, y_well + PAD / 2)
    pins["A"] = (strap_left, y_strap_a - STRAP / 2, strap_left + PAD, y_strap_a + STRAP / 2)
    pins["B"] = (strap_right - PAD, y_strap_b - STRAP / 2, strap_right, y_strap_b + STRAP / 2)

    for net, box in pins.items():
        canvas.label("Metal2", net, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2, box)
    PINS[name] = {net: ("Metal2", box) for net, box in pins.items()}
    return cell


def ring_extent(style):
    """Distance from the content box to the outside of the ring, NWell included."""
    extent = 0.0
    if style in ("ptap", "both"):
        extent += RING_CLEARANCE + RING_WIDTH
        if style == "ptap":
            return extent
        extent += NWELL_RING_MARGIN + NWELL_MARGIN
    else:
        extent += NWELL_SEPARATION + NWELL_MARGIN
    return extent + RING_WIDTH + NWELL_MARGIN


def ring(canvas, content, style, pitch):
    """Closed guard ring(s) around a box: ptap (VSS), nwell (VDD) or both, ptap inside.

    Returns the outer box, NWell included, and per net the outer edge of that ring's tap.
    """
    left, bottom, right, top = content
    sides = {}
    gap = RING_CLEARANCE
    if style in ("ptap", "both"):
        outer = (left - gap - RING_WIDTH, bottom - gap - RING_WIDTH, right + gap + RING_WIDTH, top + gap + RING_WIDTH)
        ring_shape(canvas, "p", outer, pitch)
        sides["VSS"] = outer
        left, bottom, right, top = outer
        gap = NWELL_RING_MARGIN + NWELL_MARGIN
    else:
        gap = NWELL_SEPARATION + NWELL_MARGIN
    if style in ("nwell", "both"):
        outer = (left - gap - RING_WIDTH, bottom - gap - RING_WIDTH, right + gap + RING_WIDTH, top + gap + RING_WIDTH)
        ring_shape(canvas, "n", outer, pitch)
        sides["VDD"] = outer
        margin = NWELL_MARGIN
        well = db.Region(db.Box(*[um(value) for value in (outer[0] - margin, outer[1] - margin, outer[2] + margin, outer[3] + margin)]))
        well -= db.Region(db.Box(*[um(value) for value in (outer[0] + RING_WIDTH + margin, outer[1] + RING_WIDTH + margin,
                                                           outer[2] - RING_WIDTH - margin, outer[3] - RING_WIDTH - margin)]))
        canvas.region("NWell", well)
        left, bottom, right, top = outer[0] - margin, outer[1] - margin, outer[2] + margin, outer[3] + margin
    return (left, bottom, right, top), sides


def ring_shape(canvas, kind, outer, pitch):
    """One square ring of tap, contacts on every side at no more than pitch."""
    left, bottom, right, top = outer
    width = RING_WIDTH
    pieces = [
        (left, bottom, right, bottom + width),
        (left, top - width, right, top),
        (left, bottom + width, left + width, top - width),
        (right - width, bottom + width, right, top - width),
    ]
    activ = db.Region()
    for piece in pieces:
        activ.insert(db.Box(*[um(value) for value in piece]))
    activ.merge()
    canvas.region("Activ", activ)
    if kind == "p":
        margin = RULE["psd_over_activ"]
        canvas.region("pSD", activ.sized(um(margin)))
    metal = activ.sized(-um(0.02))
    canvas.region("Metal1", metal)
    inset = RULE["cont_in_activ"]
    size = RULE["cont"]
    contact_line(canvas, left + inset, bottom + inset, right - inset, bottom + inset + size, pitch)
    contact_line(canvas, left + inset, top - inset - size, right - inset, top - inset, pitch)
    step = RULE["cont"] + RULE["cont_space"]
    for x in (left + inset, right - inset - size):
        contact_line(canvas, x, bottom + inset + step, x + size, top - inset - step, pitch)
