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
