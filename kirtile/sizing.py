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


MIM_AREA_F = 1.5e-15
DECAP_WIDTH_UM = 30.0


def decap(capacitance_pf):
    """Width and length of one MIM decoupling capacitor of the gate rails, in um.

    The width is fixed so that the two capacitors sit side by side within a channel tile.
    """
    length = capacitance_pf * 1e-12 / MIM_AREA_F / DECAP_WIDTH_UM
    return DECAP_WIDTH_UM, round(max(7.0, min(75.0, length)), 1)


DRIVER = {"w": 1.0, "l": 0.13}
STARVE = {"w": 0.15, "l": 12.0, "series": 4}
TIMER = {"w": 1.5, "l": 2.0, "fingers": 1}


def drivers():
    """Devices of one decoder slice's gate drivers and timer: width and length in um, fingers,
    and the number of starved devices in series.

    The starved devices mirror the IBIAS reference of kt_rails, so the slow ramp of TG a's
    PMOS gate and the timer both follow the bias current.
    """
    return {"driver": dict(DRIVER), "starve": dict(STARVE), "timer": dict(TIMER)}


# guard buffer devices: width and length in um, fingers; the mirrors are kt_mirror cells of unit 0.5 / 8 um
GUARD = {
    "r": {"w": 0.5, "l": 43},
    "pair_p": {"w": 4, "l": 20, "ng": 2},
    "pair_n": {"w": 300, "l": 10, "ng": 10},
    "tap": {"w": 33, "l": 10, "ng": 1},
    "top": {"w": 8, "l": 40, "ng": 2},
    "pc": {"w": 4, "l": 1, "ng": 1},
    "bot": {"w": 12, "l": 100, "ng": 4},
    "nc": {"w": 4, "l": 1, "ng": 1},
    "abp": {"w": 1, "l": 2},
    "abn": {"w": 1, "l": 2},
    "op": {"w": 90, "l": 0.45, "ng": 6},
    "on": {"w": 90, "l": 0.45, "ng": 6},
    "cc": {"w": 26, "l": 26},
    "dpc": {"w": 1, "l": 10},
    "dnc": {"w": 0.5, "l": 10},
    "dnb": {"w": 9.6, "l": 100, "ng": 4},
    "rop": {"w": 18, "l": 0.45, "ng": 2},
    "rap": {"w": 2, "l": 2},
    "ron": {"w": 18, "l": 0.45, "ng": 2},
    "ran": {"w": 2, "l": 2},
}
GUARD_MIRRORS = {
    "kt_guard_mirror_n": ("n", 10, 4),
    "kt_guard_mirror_p": ("p", 1, 4),
    "kt_guard_mirror_q": ("p", 1, 2),
    "kt_guard_mirror_t": ("n", 1, 4),
}
GUARD_MIRROR_UNIT = (0.5, 8, 1)
