import csv
import math
from pathlib import Path
from typing import NamedTuple, Optional

# bondwire and package pin model after "Substrate Noise Coupling Analysis in 0.18 um Silicon
# Germanium (SiGe) and Silicon on Insulator (SOI) Processes", section 4.2 and Appendix A

MU0_NH_PER_MM = 0.4 * math.pi
GOLD_RESISTIVITY_OHM_UM = 22.1e-3
ONE_MIL_AREA_UM2 = 506.7
BONDWIRE_NH_PER_MM = 1.0

PINS = Path(__file__).resolve().parent / "data" / "pga132_pins.csv"
COLUMNS = ("pins", "r1_ohm", "l1_nh", "c1_pf", "r2_ohm", "l2_nh", "c2_pf")


class PackageError(ValueError):
    pass


def positive(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PackageError(f"{what} must be a finite number, got {value!r}")
    if value <= 0:
        raise PackageError(f"{what} must be greater than 0, got {value!r}")
    return float(value)


def bondwire_resistance_ohm(length_mm, resistivity_ohm_um=GOLD_RESISTIVITY_OHM_UM, area_um2=ONE_MIL_AREA_UM2):
    """Resistance of a bondwire, rho l / A (equation 4.1), with rho in ohm um and A in um2."""
    length_um = 1000 * positive(length_mm, "bondwire length (mm)")
    return positive(resistivity_ohm_um, "resistivity (ohm um)") * length_um / positive(area_um2, "cross-section (um2)")


def bondwire_inductance_nh(length_mm):
    return BONDWIRE_NH_PER_MM * positive(length_mm, "bondwire length (mm)")


def mutual_inductance_nh(length_mm, spacing_mm):
    """Mutual inductance of two parallel bondwires of one length (equation 4.2)."""
    length = positive(length_mm, "bondwire length (mm)")
    spacing = positive(spacing_mm, "bondwire spacing (mm)")
    # the approximation is for wires far longer than their spacing, and turns negative
    # once the spacing reaches about twice the length
    if spacing >= length:
        raise PackageError(f"bondwire spacing {spacing:g} mm must be smaller than their length {length:g} mm")
    return MU0_NH_PER_MM * length / (2 * math.pi) * (math.log(2 * length / spacing) - 1 + spacing / length)


def coupling_coefficient(mutual_nh, first_nh, second_nh):
    """Coupling coefficient K = M / sqrt(L1 L2) of two bondwires (equation 4.3)."""
    mutual = positive(mutual_nh, "mutual inductance (nH)")
    bound = math.sqrt(positive(first_nh, "first self inductance (nH)") * positive(second_nh, "second self inductance (nH)"))
    if mutual > bound:
        raise PackageError(f"mutual inductance {mutual:g} nH exceeds sqrt(L1 L2) = {bound:g} nH")
    return mutual / bound


class Pin(NamedTuple):
    pins: tuple
    r1_ohm: Optional[float]
    l1_nh: Optional[float]
    c1_pf: Optional[float]
    r2_ohm: Optional[float]
    l2_nh: Optional[float]
    c2_pf: Optional[float]


def read_pins(path=PINS):
    """Rows of the pin table that kirtile.models.pga132 writes; a missing cell reads as None."""
    path = Path(path)
    if not path.is_file():
        raise PackageError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    reader = csv.DictReader(lines)
    if tuple(reader.fieldnames or ()) != COLUMNS:
        raise PackageError(f"{path}: columns {reader.fieldnames}, expected {list(COLUMNS)}")

    rows = []
    for number, entry in enumerate(reader, 2):
        try:
            pins = tuple(int(pin) for pin in entry["pins"].split())
        except ValueError:
            raise PackageError(f"{path}: row {number}: pins {entry['pins']!r} are not numbers") from None
        if not pins:
            raise PackageError(f"{path}: row {number}: no pins")
        values = []
        for column in COLUMNS[1:]:
            text = entry[column]
            if text is None:
                raise PackageError(f"{path}: row {number}: no {column}")
            if text == "":
                values.append(None)
                continue
            try:
                values.append(positive(float(text), column))
            except (ValueError, PackageError):
                raise PackageError(f"{path}: row {number}: {column} {text!r} is not a positive number") from None
        rows.append(Pin(pins, *values))
    if not rows:
        raise PackageError(f"{path}: no pin rows")
    return rows


def largest_shunt(rows):
    """The row with the largest C1 + C2; every row must give both."""
    rows = list(rows)
    if not rows:
        raise PackageError("no pin rows to choose from")
    unknown = [row.pins for row in rows if row.c1_pf is None or row.c2_pf is None]
    if unknown:
        raise PackageError(f"C1 or C2 is missing for pins {', '.join(' '.join(map(str, pins)) for pins in unknown)}")
    best = rows[0]
    for row in rows[1:]:
        if row.c1_pf + row.c2_pf > best.c1_pf + best.c2_pf:
            best = row
    return best


def pin_subcircuit(name, pin, bondwire_mm=None):
    """SPICE subcircuit of one package pin (ports die, board and the package ground ref): an optional
    bondwire from the die pad to the bond finger, then R1 and L1 to C1, then R2 and L2 to C2 at the pin."""
    missing = [field for field in Pin._fields[1:] if getattr(pin, field) is None]
    if missing:
        raise PackageError(f"pins {' '.join(map(str, pin.pins))}: no {', '.join(missing)}")
    for field in Pin._fields[1:]:
        positive(getattr(pin, field), field)

    lines = [f"* package pin {' '.join(map(str, pin.pins))}"]
    lines.append(f".subckt {name} die board ref")
    finger = "die"
    if bondwire_mm is not None:
        lines += [f"rbond die bond {bondwire_resistance_ohm(bondwire_mm):.6g}",
                  f"lbond bond finger {bondwire_inductance_nh(bondwire_mm):.6g}n"]
        finger = "finger"
    lines += [f"r1 {finger} first {pin.r1_ohm:g}", f"l1 first inner {pin.l1_nh:g}n", f"c1 inner ref {pin.c1_pf:g}p",
              f"r2 inner second {pin.r2_ohm:g}", f"l2 second board {pin.l2_nh:g}n", f"c2 board ref {pin.c2_pf:g}p",
              f".ends {name}"]
    return "\n".join(lines) + "\n"
