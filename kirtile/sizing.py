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
