import math
import re
from pathlib import Path

# the kit gives each device a threshold shift of sigma delvto_mm / sqrt(W L) (V um)
MISMATCH_FILES = ("sg13g2_moslv_mismatch.lib", "sg13g2_moshv_mismatch.lib")
DELVTO = re.compile(r"^\.param\s+sg13g2_(\w+)_delvto_mm\s*=\s*(\S+)\s*$", re.M)


class EstimateError(ValueError):
    pass


def positive(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise EstimateError(f"{what} must be a finite number above 0, got {value!r}")
    return float(value)


def threshold_mismatch(models):
    """Threshold mismatch coefficient of each MOS model of the kit (V um), by its instance name
    (sg13_lv_nmos and the like)."""
    found = {}
    for name in MISMATCH_FILES:
        path = Path(models) / name
        if not path.is_file():
            raise EstimateError(f"{path}: no such file")
        for model, value in DELVTO.findall(path.read_text()):
            try:
                number = float(value)
            except ValueError:
                raise EstimateError(f"{name}: {model} delvto_mm {value!r} is not a number") from None
            found[f"sg13_{model}"] = positive(number, f"{name}: {model} delvto_mm")
    missing = [model for model in ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos") if model not in found]
    if missing:
        raise EstimateError(f"no delvto_mm for {', '.join(missing)}")
    return found


SCALE = {"": 1e6, "u": 1.0, "n": 1e-3, "m": 1e3, "p": 1e-6}


def micrometres(text, what):
    found = re.fullmatch(r"([-+0-9.eE]+)([unmp]?)", text)
    try:
        value = float(found.group(1)) * SCALE[found.group(2)] if found else None
    except ValueError:
        value = None
    if value is None:
        raise EstimateError(f"{what}: {text!r} is not a length")
    return positive(value, what)


def subcircuits(text):
    """Ports and instance lines (as words) of every subcircuit of a netlist."""
    found, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            found[current] = (words[2:], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current and words[0][0] in "xX":
            found[current][1].append(words)
    return found


def mos_groups(text, cell):
    """MOS units of cell, flattened, in groups that share all four nets: (path of the first unit, model,
    W and L in um, units). Devices whose drain and source share a net carry no current and are
    left out, as are the matched pairs' dummies."""
    cells = subcircuits(text)
    if cell not in cells:
        raise EstimateError(f"no subcircuit {cell}")
    groups = {}

    def walk(name, prefix, nets):
        ports, instances = cells[name]
        for words in instances:
            nodes = [word for word in words[1:] if "=" not in word]
            model, terminals = nodes[-1], nodes[:-1]
            mapped = [nets.get(node, prefix + node) for node in terminals]
            if model in cells:
                inner = cells[model][0]
                if len(inner) != len(terminals):
                    raise EstimateError(f"{prefix}{words[0]}: {len(terminals)} nets for the {len(inner)} ports of {model}")
                walk(model, f"{prefix}{words[0]}.", dict(zip(inner, mapped)))
            elif re.fullmatch(r"sg13_(lv|hv)_(nmos|pmos)", model):
                if len(terminals) != 4:
                    raise EstimateError(f"{prefix}{words[0]}: {model} with {len(terminals)} terminals")
                if mapped[0] == mapped[2]:
                    continue
                parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
                size = tuple(micrometres(parameters.get(key, ""), f"{prefix}{words[0]} {key}") for key in ("w", "l"))
                key = (prefix, model, size, tuple(mapped))
                path = groups.get(key, (f"{prefix}{words[0]}".lower(), 0))[0]
                groups[key] = (path, groups.get(key, (path, 0))[1] + 1)

    walk(cell, "", {})
    if not groups:
        raise EstimateError(f"{cell} holds no MOS device")
    return [(path, model, width, length, count) for (_, model, (width, length), _), (path, count) in groups.items()]


def offset_sigma(groups, sensitivities, coefficients):
    """Sigma (V) of an offset, from each group's sensitivity to the threshold of its first unit
    (V/V) and the kit's coefficients (V um), each unit's threshold varying on its own. Returns
    each group's part and their root sum of squares."""
    terms = {}
    for path, model, width, length, count in groups:
        if path not in sensitivities:
            raise EstimateError(f"no sensitivity for {path}")
        if model not in coefficients:
            raise EstimateError(f"no mismatch coefficient for {model}")
        sensitivity = sensitivities[path]
        if isinstance(sensitivity, bool) or not isinstance(sensitivity, (int, float)) or not math.isfinite(sensitivity):
            raise EstimateError(f"sensitivity of {path} is {sensitivity!r}")
        unit = positive(coefficients[model], f"coefficient of {model}") / math.sqrt(positive(width * length, f"area of {path}"))
        terms[path] = math.sqrt(count) * abs(sensitivity) * unit
    if not terms:
        raise EstimateError("no groups")
    return terms, math.sqrt(sum(value ** 2 for value in terms.values()))


def gate_current(per_um, lengths, width, length, source, drain):
    """Gate current (A) of a PMOS in inversion from gate currents per um of width measured at two
    lengths and two oxide voltages, per_um = {oxide voltage: (at lengths[0], at lengths[1])} in A/um.

    The two lengths split each figure into a part per um2 of channel and a part per um of the two
    edges. Each part grows exponentially with the oxide voltage as between the two voltages, and
    the oxide voltage runs linearly from source to drain (V above the gate). Returns the channel
    and the edge parts."""
    if len(per_um) != 2 or len(lengths) != 2 or lengths[0] == lengths[1]:
        raise EstimateError("gate currents at two oxide voltages and two lengths are needed")
    low, high = sorted(per_um)
    parts = {}
    for volts in (low, high):
        short, long = (positive(value, f"gate current at {volts} V") for value in per_um[volts])
        area = (long - short) / (lengths[1] - lengths[0])
        edge = short - lengths[0] * area
        parts[volts] = (positive(area, f"channel part at {volts} V"), positive(edge, f"edge part at {volts} V"))
    rates = [math.log(parts[high][part] / parts[low][part]) / (high - low) for part in (0, 1)]

    def density(part, volts):
        return parts[low][part] * math.exp(rates[part] * (volts - low))

    if source < 0 or drain < 0:
        raise EstimateError(f"oxide voltages {source} and {drain} V: the device is not in inversion")
    span = rates[0] * (source - drain)
    spread = (1 - math.exp(-span)) / span if abs(span) > 1e-12 else 1.0
    channel = density(0, source) * spread * positive(width, "width") * positive(length, "length")
    edges = 0.5 * (density(1, source) + density(1, drain)) * width
    return channel, edges
