import math

MAX_FINGER_UM = 3.0
MIN_WIDTH_UM = 0.15
MIN_LENGTH_UM = 0.13


def fingers(width_um):
    """Finger count of one switch device: as few as keep every finger within 3 um.

    Narrower fingers raise the on-resistance in the kit's models (a 6 um NMOS in
    four fingers is 10 % worse than in two), so fingers are kept wide.
    """
    return max(1, math.ceil(width_um / MAX_FINGER_UM - 1e-9))


def gates(spec):
    """Widths and lengths (wn, wp, ln, lp) of each transmission gate cell, in um."""
    switch = spec["switch"]
    return {
        "kt_tgate": (switch["wn_um"], switch["wp_um"], switch["l_um"], switch["l_um"]),
        "kt_tgate_b": (switch["b_wn_um"], switch["b_wp_um"], switch["b_ln_um"], switch["b_lp_um"]),
        "kt_tgate_min": (MIN_WIDTH_UM, MIN_WIDTH_UM, MIN_LENGTH_UM, MIN_LENGTH_UM),
    }


MIRROR_RATIOS = (1, 16)
MIRROR_OUTPUTS = (1, 4)


class MirrorError(ValueError):
    pass


def mirror_rows(ratio, outputs):
    """Unit order of a current mirror in two rows, dummies at the ends.

    The reference holds ratio units and each output one unit in the first row, and the
    second row is the first reversed, so every device has its centroid at the array centre.
    R is a reference unit, O1 to On the outputs, D a dummy.
    """
    if isinstance(ratio, bool) or not isinstance(ratio, int) or not MIRROR_RATIOS[0] <= ratio <= MIRROR_RATIOS[1]:
        raise MirrorError(f"mirror ratio {ratio!r} is outside {MIRROR_RATIOS[0]} to {MIRROR_RATIOS[1]}")
    if isinstance(outputs, bool) or not isinstance(outputs, int) or not MIRROR_OUTPUTS[0] <= outputs <= MIRROR_OUTPUTS[1]:
        raise MirrorError(f"mirror outputs {outputs!r} is outside {MIRROR_OUTPUTS[0]} to {MIRROR_OUTPUTS[1]}")

    # outputs in the middle, the reference split on either side
    left = ratio // 2
    row = ["R"] * left + [f"O{index + 1}" for index in range(outputs)] + ["R"] * (ratio - left)
    row = ["D"] + row + ["D"]
    return [row, row[::-1]]


def mirrors(spec):
    """The two bias mirrors of kt_rails: kind, ratio, outputs, unit width, length and fingers."""
    rails = spec["rails"]
    unit = (rails["mirror_w_um"], rails["mirror_l_um"], rails["mirror_fingers"])
    return {
        "kt_mirror_n": ("n", rails["ratio"], 2) + unit,
        "kt_mirror_p": ("p", 1, 1) + unit,
    }


def mirror_ports(kind, outputs, style):
    """Port order of a mirror cell: reference, outputs, then the supplies that its layout holds."""
    supplies = []
    if kind == "p" or style in ("nwell", "both"):
        supplies.append("VDD")
    if kind == "n" or style in ("ptap", "both"):
        supplies.append("VSS")
    names = ["OUT"] if outputs == 1 else [f"OUT{index + 1}" for index in range(outputs)]
    return ["IN"] + names + supplies


PAIR_KINDS = ("n", "p", "n_hv", "p_hv")
PAIR_WIDTH = (0.6, 400)
PAIR_LENGTH = (0.13, 100)
# the kit's shortest thick-oxide gates
PAIR_LENGTH_HV = {"n_hv": 0.45, "p_hv": 0.40}
PAIR_FINGERS = (2, 16)
PAIR_UNIT = (0.3, 30)
PAIR_GRID = 0.005
PAIR_SHORTFALL = 0.005


class PairError(ValueError):
    """A pair size outside its range. The message begins with the key, so that a caller can name its place."""


def pair_row(fingers):
    """Unit order of a matched pair: ABBA repeated, one finger a unit, a dummy D at each end."""
    size_check("fingers", fingers, PAIR_FINGERS, int)
    if fingers % 2:
        raise PairError(f"fingers: {fingers} is odd; allowed an even count {PAIR_FINGERS[0]} to {PAIR_FINGERS[1]}")
    return ["D"] + ["A", "B", "B", "A"] * (fingers // 2) + ["D"]


def pair_finger(width, length, fingers, kind="n"):
    """Width of one unit in um, each device being width um in fingers units of length um."""
    pair_row(fingers)
    size_check("w_um", width, PAIR_WIDTH, float)
    size_check("l_um", length, PAIR_LENGTH, float)
    shortest = PAIR_LENGTH_HV.get(kind)
    if shortest and length < shortest - 1e-9:
        raise PairError(f"l_um: {length:g} is shorter than the {shortest:g} um of a thick-oxide gate")

    # the kit's PCells draw on a 5 nm grid
    if abs(length / PAIR_GRID - round(length / PAIR_GRID)) > 1e-6:
        raise PairError(f"l_um: {length:g} is off the {PAIR_GRID * 1000:g} nm grid")
    finger = int(width / fingers / PAIR_GRID + 1e-6) * PAIR_GRID
    low, high = PAIR_UNIT
    if not low - 1e-9 <= finger <= high + 1e-9:
        raise PairError(f"w_um: {width:g} in {fingers} fingers gives units of {finger:.3f} um, outside {low:g} to {high:g}")
    if finger * fingers < width * (1 - PAIR_SHORTFALL) - 1e-9:
        raise PairError(f"w_um: {width:g} in {fingers} units of {finger:.3f} um on the {PAIR_GRID * 1000:g} nm grid "
                        f"is {finger * fingers:g} um, more than {PAIR_SHORTFALL:.1%} short")
    return round(finger, 3)


def size_check(key, value, limits, kind):
    low, high = limits
    allowed = (int,) if kind is int else (int, float)
    what = "an int" if kind is int else "a number"
    if isinstance(value, bool) or not isinstance(value, allowed):
        raise PairError(f"{key}: {value!r} is not {what} {low} to {high}")
    if not low <= value <= high:
        raise PairError(f"{key}: {value} is outside {low} to {high}")


def pairs(spec):
    """The pair cells that a specification asks for: kind, width, length and fingers of each device."""
    given = spec.get("pair", {})
    return {f"kt_pair_{kind}": (kind, given[kind]["w_um"], given[kind]["l_um"], given[kind]["fingers"])
            for kind in PAIR_KINDS if kind in given}


def pair_device(kind):
    """Model of a pair type's devices."""
    oxide = "hv" if kind.endswith("_hv") else "lv"
    return f"sg13_{oxide}_{'nmos' if kind.startswith('n') else 'pmos'}"


def pair_ports(kind, style):
    """Port order of a pair cell: drains, gates, common source, the well of a p pair, then the supplies."""
    ports = ["DA", "DB", "GA", "GB", "S"]
    if kind.startswith("p"):
        ports.append("B")
    if style in ("nwell", "both"):
        ports.append("VDD")
    if kind.startswith("n") or style in ("ptap", "both"):
        ports.append("VSS")
    return ports


MIM_AREA_F = 1.5e-15
DECAP_WIDTH_UM = 30.0


def decap(capacitance_pf):
    """Width and length of one MIM decoupling capacitor of the gate rails, in um.

    The width is fixed so that the two capacitors sit side by side within a channel tile.
    """
    length = capacitance_pf * 1e-12 / MIM_AREA_F / DECAP_WIDTH_UM
    return DECAP_WIDTH_UM, round(max(7.0, min(75.0, length)), 1)


DRIVER = {"w": 1.0, "l": 0.13}
# the pull-up of the timer node, from VDD and off while the channel is on, where the starved chain
# must sink its leakage at ff and 125 C (doc/decoder.rst)
TIMER_PULLUP = {"w": 0.5, "l": 0.5}
STARVE = {"w": 0.15, "l": 12.0, "series": 4}
TIMER = {"w": 1.5, "l": 2.0, "fingers": 1}


def drivers():
    """Devices of one decoder slice's gate drivers and timer: width and length in um, fingers,
    and the number of starved devices in series.

    The starved devices mirror the IBIAS reference of kt_rails, so the slow ramp of TG a's
    PMOS gate and the timer both follow the bias current.
    """
    return {"driver": dict(DRIVER), "timer_pullup": dict(TIMER_PULLUP), "starve": dict(STARVE), "timer": dict(TIMER)}


# guard buffer devices: width and length in um, fingers; the mirrors are kt_mirror cells of unit 0.5 / 8 um.
# tap.at: the input whose side the tap device joins (inn: a diode at INN, inp: beside xina);
# cc.at: the nodes under the Miller capacitors (gate: GP and GN, cascode: TP2 and BN2)
# the sizes are the third design attempt of studies/guard_attempts.py (doc/guard.rst, Design attempts)
GUARD = {
    "r": {"w": 0.5, "l": 43},
    "rfb": {"w": 0.5, "l": 4},
    "pair_p": {"w": 4, "l": 20, "ng": 2},
    "pair_n": {"w": 300, "l": 10, "ng": 10},
    "tap": {"w": 6.5, "l": 10, "ng": 1, "at": "inp"},
    "top": {"w": 16, "l": 40, "ng": 2},
    "pc": {"w": 4, "l": 1, "ng": 1},
    "bot": {"w": 48, "l": 100, "ng": 4},
    "nc": {"w": 4, "l": 1, "ng": 1},
    "abp": {"w": 1, "l": 2},
    "abn": {"w": 1, "l": 2},
    "op": {"w": 90, "l": 0.45, "ng": 6},
    "on": {"w": 90, "l": 0.45, "ng": 6},
    "cc": {"w": 13, "l": 13, "at": "cascode"},
    "dpc": {"w": 0.5, "l": 15},
    "dnc": {"w": 0.5, "l": 15},
    "dnb": {"w": 38.4, "l": 100, "ng": 4},
    "rop": {"w": 4.5, "l": 0.45, "ng": 2},
    "rap": {"w": 2, "l": 2},
    "ron": {"w": 4.5, "l": 0.45, "ng": 2},
    "ran": {"w": 2, "l": 2},
}
GUARD_MIRRORS = {
    "kt_guard_mirror_n": ("n", 10, 4),
    "kt_guard_mirror_p": ("p", 1, 4),
    "kt_guard_mirror_q": ("p", 1, 2),
    "kt_guard_mirror_t": ("n", 1, 4),
}
GUARD_MIRROR_UNIT = (0.5, 8, 1)
GUARD_CHOICES = {"tap": ("inn", "inp"), "cc": ("gate", "cascode")}
# nets of the tap device (drain, gate) and under the Miller capacitors (GP side, GN side)
GUARD_TAP_NETS = {"inn": ("INN", "INN"), "inp": ("TP2", "INP")}
GUARD_CC_NETS = {"gate": ("GP", "GN"), "cascode": ("TP2", "BN2")}
# matched pairs of the guard buffer: cell, pair type and the GUARD entry that sizes each device
GUARD_PAIRS = {
    "kt_guard_pair_ip": ("p", "pair_p"),
    "kt_guard_pair_in": ("n_hv", "pair_n"),
    "kt_guard_pair_top": ("p", "top"),
    "kt_guard_pair_bot": ("n", "bot"),
}


def guard_choices(sizes=None):
    """The guard buffer's circuit choices (tap.at, cc.at), each checked against its allowed values."""
    sizes = sizes or GUARD
    found = {}
    for key, allowed in GUARD_CHOICES.items():
        value = sizes[key].get("at")
        if value not in allowed:
            raise PairError(f"guard {key}.at: {value!r} is not one of {', '.join(allowed)}")
        found[key] = value
    return found


def guard_pairs(sizes=None):
    """The guard buffer's pair cells: kind, width, length and fingers of each device, checked as a pair section is."""
    sizes = sizes or GUARD
    found = {}
    for name, (kind, key) in GUARD_PAIRS.items():
        device = sizes[key]
        try:
            pair_finger(device["w"], device["l"], device["ng"], kind)
        except PairError as error:
            raise PairError(f"guard {key}.{error}") from None
        found[name] = (kind, device["w"], device["l"], device["ng"])
    return found
