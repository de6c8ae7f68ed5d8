import math

MAX_FINGER_UM = 5.0
MIN_FINGER_UM = 0.3
FINGERS = 4
MIN_WIDTH_UM = 0.15
MIN_LENGTH_UM = 0.13


def fingers(width_um):
    """Finger count of one switch device: four where each finger keeps 0.3 um, more past 5 um a finger."""
    narrow = max(1, min(FINGERS, int(width_um / MIN_FINGER_UM + 1e-9)))
    return max(narrow, math.ceil(width_um / MAX_FINGER_UM - 1e-9))
