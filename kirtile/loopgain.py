import cmath
import math


class LoopError(ValueError):
    pass


def logical_lines(text):
    """Netlist lines with continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def piece_of(node, net):
    """True for the net itself and for the pieces that an extraction with wire resistance splits it into."""
    node, net = node.lower(), net.lower()
    return node == net or node.startswith(net + "__")


def subcircuit(lines, cell):
    """First and last line index of .subckt cell ... .ends."""
    start = [index for index, line in enumerate(lines)
             if line.split()[:2] and [word.lower() for word in line.split()[:2]] == [".subckt", cell.lower()]]
    if len(start) != 1:
        raise LoopError(f"{len(start)} definitions of subcircuit {cell}")
    for index in range(start[0] + 1, len(lines)):
        words = lines[index].split()
        if words and words[0].lower() == ".ends":
            return start[0], index
        if words and words[0].lower() == ".subckt":
            break
    raise LoopError(f"subcircuit {cell} has no .ends")


def open_loop(text, cell, driven, sensed, model, port):
    """A copy of cell, named cell_open with the extra port, whose one model instance between a
    piece of driven and a piece of sensed takes its driven end from port instead."""
    lines = logical_lines(text)
    first, last = subcircuit(lines, cell)
    found = []
    for index in range(first + 1, last):
        words = lines[index].split()
        if not words or words[0][0].lower() != "x":
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        if len(nodes) < 3 or nodes[-1].lower() != model.lower():
            continue
        ends = nodes[:2]
        for side in (0, 1):
            if piece_of(ends[side], driven) and piece_of(ends[1 - side], sensed):
                found.append((index, 1 + side))
    if len(found) != 1:
        raise LoopError(f"{len(found)} {model} instances between {driven} and {sensed} in {cell}, expected one")

    index, position = found[0]
    copy = lines[first:last + 1]
    words = copy[index - first].split()
    words[position] = port
    copy[index - first] = " ".join(words)
    header = copy[0].split()
    copy[0] = " ".join([header[0], f"{cell}_open"] + header[2:] + [port])
    copy[-1] = f".ends {cell}_open"
    return "\n".join(copy) + "\n"


def return_ratio(voltage, current):
    """Loop gain at the break from Middlebrook's voltage and current injection ratios."""
    total = voltage + current + 2
    if total == 0:
        raise LoopError("voltage and current ratios sum to -2")
    return (voltage * current - 1) / total


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames: the scale, and
    each vector as complex numbers where it has a real and an imaginary column."""
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 2:
        raise LoopError(f"{path.name} holds no data")
    names, rows = rows[0], rows[1:]
    try:
        values = [[float(word) for word in row] for row in rows]
    except ValueError as error:
        raise LoopError(f"{path.name}: {error}") from None
    if any(len(row) != len(names) for row in values):
        raise LoopError(f"{path.name}: rows and header differ in length")
    columns = {names[0]: [row[0] for row in values]}
    index = 1
    while index < len(names):
        name = names[index]
        if index + 1 < len(names) and names[index + 1] == name:
            columns[name] = [complex(row[index], row[index + 1]) for row in values]
            index += 2
        else:
            columns[name] = [row[index] for row in values]
            index += 1
    return columns


def margin(frequencies, gains):
    """Unity-gain frequency and phase margin (degrees) at the first falling crossing of |T| = 1,
    interpolated on log frequency, with the phase unwrapped from the first point."""
    if len(frequencies) != len(gains) or len(gains) < 2:
        raise LoopError("frequencies and loop gains differ in length or hold one point")
    if not all(math.isfinite(abs(gain)) for gain in gains):
        raise LoopError("loop gain is not finite")
    if gains[0].real <= 0:
        raise LoopError(f"loop gain {gains[0]:.3g} at {frequencies[0]:g} Hz is not negative feedback")
    if abs(gains[0]) <= 1:
        raise LoopError(f"loop gain starts at or below unity ({abs(gains[0]):.3g})")

    phases = [cmath.phase(gains[0])]
    for gain in gains[1:]:
        step = cmath.phase(gain) - phases[-1]
        phases.append(phases[-1] + step - 2 * math.pi * round(step / (2 * math.pi)))
    for index in range(len(gains) - 1):
        above, below = abs(gains[index]), abs(gains[index + 1])
        if above >= 1 > below:
            fraction = math.log(above) / (math.log(above) - math.log(below))
            low, high = math.log(frequencies[index]), math.log(frequencies[index + 1])
            phase = phases[index] + fraction * (phases[index + 1] - phases[index])
            return math.exp(low + fraction * (high - low)), 180 + math.degrees(phase)
    raise LoopError("loop gain never falls through unity")


def least(margins):
    """The point with the least phase margin, from point: (unity-gain frequency, margin); the
    earlier point keeps a tie."""
    if not margins:
        raise LoopError("no loop gain to pick from")
    worst = None
    for point, (frequency, degrees) in margins.items():
        if not (math.isfinite(frequency) and math.isfinite(degrees)):
            raise LoopError(f"{point}: margin {degrees} at {frequency} Hz is not finite")
        if worst is None or degrees < margins[worst][1]:
            worst = point
    return worst

