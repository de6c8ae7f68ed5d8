import os
import re
import shutil
import subprocess
import tomllib

import numpy as np
import pytest
from test_channel_figures import ROOT, kit_ngspice, signoff_tt

from kirtile import compare

CONFIG = ROOT / "tests" / "cases" / "mux_rc.toml"
DECK = ROOT / "tests" / "cases" / "ron_rc_point.sp"
LIMITS = ROOT / "signoff" / "obs8.limits.toml"
EXTRACTED = ROOT / "build" / "extracted" / "kt_mux8.spice"
CORNER = "ss_hot"
CHANNELS = 8
OFFSET = 1e-3
FIRST, LAST, STEP = 0.0, 1.2, 0.1
KINDS = ("sg13_lv_nmos", "sg13_lv_pmos")

# the difference of the two stacks against the extracted wiring. the even hand sum spreads each
# gate's current evenly over all its fingers, and sending it all through one device type gives
# the most; the band leaves 20 % below the first for other mixes of the two types and 20 % above
# the second
BAND_LOW = 0.8
BAND_HIGH = 1.2


class WiringError(Exception):
    pass


def read_netlist(text):
    """Resistors as (first, second, ohms) and devices as (drain, gate, source, body, model)
    of a flat extracted subcircuit, with its port names."""
    match = re.search(r"^\.subckt\s+\S+\s+(.*)$", text, re.M | re.I)
    if not match:
        raise WiringError("no .subckt line")
    ports = match.group(1).split()
    resistors, devices = [], []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0][0] in "*.Cc":
            continue
        kind = words[0][0].upper()
        if kind == "R":
            if len(words) != 4:
                raise WiringError(f"line {number}: {line!r} is no resistor of two nodes and a value")
            value = compare.number(words[3], f"line {number}")
            if value <= 0:
                raise WiringError(f"line {number}: resistance {value}")
            resistors.append((words[1], words[2], value))
        elif kind == "X":
            if len(words) < 6:
                raise WiringError(f"line {number}: {line!r} has no four terminals and a model")
            devices.append(tuple(words[1:6]))
        else:
            raise WiringError(f"line {number}: {line!r} is not read")
    return ports, resistors, devices


def net_of(node):
    return node.split("__")[0]


def spread_resistance(resistors, net, sources, sinks):
    """Resistance of the pieces of net when the current enters evenly through sources and
    leaves evenly through sinks, from the mean potentials of the two groups."""
    if not sources or not sinks:
        raise WiringError(f"{net}: no terminals to join")
    pieces = [(first, second, ohms) for first, second, ohms in resistors if net_of(first) == net and net_of(second) == net]
    nodes = sorted({node for first, second, _ in pieces for node in (first, second)} | set(sources) | set(sinks))
    stray = [node for node in nodes if net_of(node) != net]
    if stray:
        raise WiringError(f"{net}: terminals {stray} lie on other nets")
    index = {node: position for position, node in enumerate(nodes)}
    conductance = np.zeros((len(nodes), len(nodes)))
    for first, second, ohms in pieces:
        a, b = index[first], index[second]
        conductance[a, a] += 1 / ohms
        conductance[b, b] += 1 / ohms
        conductance[a, b] -= 1 / ohms
        conductance[b, a] -= 1 / ohms
    current = np.zeros(len(nodes))
    for node in sources:
        current[index[node]] += 1 / len(sources)
    for node in sinks:
        current[index[node]] -= 1 / len(sinks)

    # one sink is the reference
    ground = index[sinks[0]]
    kept = [position for position in range(len(nodes)) if position != ground]
    potential = np.zeros(len(nodes))
    if kept:
        reduced = conductance[np.ix_(kept, kept)]
        if np.linalg.matrix_rank(reduced) < len(kept):
            raise WiringError(f"{net}: its pieces are not all joined")
        potential[kept] = np.linalg.solve(reduced, current[kept])
    return float(np.mean([potential[index[node]] for node in sources]) - np.mean([potential[index[node]] for node in sinks]))


def gate_terminals(devices, first, second, kinds=KINDS):
    """Terminals on first and on second of the devices of kinds that join the two nets."""
    on_first, on_second = [], []
    for drain, _, source, _, model in devices:
        if model not in kinds:
            continue
        ends = {net_of(drain): drain, net_of(source): source}
        if set(ends) == {first, second}:
            on_first.append(ends[first])
            on_second.append(ends[second])
    if not on_first:
        raise WiringError(f"no {' or '.join(kinds)} joins {first} and {second}")
    return on_first, on_second


def path_resistance(netlist, channel, kind_a=KINDS, kind_b=KINDS):
    """Wiring in series with channel's TG a and TG b: the IN wire, the mid node and the OUT bus."""
    ports, resistors, devices = netlist
    inp, mid = f"IN{channel}", f"x{channel}_mid"
    for port in (inp, "OUT"):
        if port not in ports:
            raise WiringError(f"no port {port}")
    a_in, a_mid = gate_terminals(devices, inp, mid, kind_a)
    b_mid, b_out = gate_terminals(devices, mid, "OUT", kind_b)
    return {"in": spread_resistance(resistors, inp, a_in, [inp]),
            "mid": spread_resistance(resistors, mid, a_mid, b_mid),
            "out": spread_resistance(resistors, "OUT", b_out, ["OUT"])}


def one_type_resistance(netlist, channel):
    """The most the wiring can add, with all of each gate's current in one device type."""
    return max(sum(path_resistance(netlist, channel, (kind_a,), (kind_b,)).values()) for kind_a in KINDS for kind_b in KINDS)


def worst_channel(sums):
    """Index of the largest sum, the lower on a tie."""
    if not sums:
        raise WiringError("no channels")
    return max(range(len(sums)), key=lambda channel: (sums[channel], -channel))


def check_band(difference, even, one_type):
    if not 0 < even <= one_type:
        raise WiringError(f"hand sums {even} and {one_type} ohm")
    low, high = BAND_LOW * even, BAND_HIGH * one_type
    if not low <= difference <= high:
        raise WiringError(f"difference {difference:.1f} ohm outside {low:.1f} to {high:.1f} ohm")


def sweep_inputs():
    return [round(FIRST + STEP * step, 6) for step in range(round((LAST - FIRST) / STEP) + 1)]


def ron_by_input(text, inputs):
    """Worst Ron over the two guard signs at each input, from the deck's wrdata table."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines or lines[0][1:] != ["v(offset)", "v(in)", "i(vsense_plus)", "i(vsense_minus)"]:
        raise WiringError(f"sweep table has the header {lines[0] if lines else None}")
    currents = {}
    for words in lines[1:]:
        if len(words) != 5:
            raise WiringError(f"sweep row {words} has not five columns")
        offset, inp, plus, minus = (compare.number(word, "sweep row") for word in words[1:])
        key = (round(inp, 4), round(offset / OFFSET))
        if key[1] not in (-1, 1) or key in currents:
            raise WiringError(f"sweep row {words}: offset {offset} unexpected or repeated")
        currents[key] = (plus, minus)

    found = sorted({inp for inp, _ in currents})
    if found != sorted(inputs):
        raise WiringError(f"sweep holds the inputs {found}, expected {inputs}")
    ron = {}
    for inp in inputs:
        if (inp, 1) not in currents or (inp, -1) not in currents:
            raise WiringError(f"input {inp}: one offset is missing")
        step = [abs(high - low) for high, low in zip(currents[(inp, 1)], currents[(inp, -1)])]
        if min(step) <= 0:
            raise WiringError(f"input {inp}: no current step")
        ron[inp] = max(2 * OFFSET / size for size in step)
    return ron


def corner(name):
    corners = {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text()).get("corner", [])}
    if name not in corners:
        pytest.fail(f"{LIMITS.name} has no corner {name}")
    entry = corners[name]
    missing = [key for key in ("process", "vdd", "temp", "res", "cap", "hbt") if key not in entry]
    if missing:
        pytest.fail(f"corner {name} gives no {', '.join(missing)}")
    return entry


def extract(parasitics, folder):
    signoff = shutil.which("signoff")
    if signoff is None:
        pytest.fail("signoff is not on PATH")
    EXTRACTED.unlink(missing_ok=True)
    result = subprocess.run([signoff, "extract", str(CONFIG.relative_to(ROOT)), "kt_mux8", "-D", f"parasitics={parasitics}"],
                            cwd=ROOT, capture_output=True, text=True, timeout=900)
    if result.returncode != 0 or not EXTRACTED.is_file():
        pytest.fail(f"signoff extract with {parasitics} gave exit {result.returncode}:\n{result.stdout}{result.stderr}")
    target = folder / f"kt_mux8_{parasitics}.spice"
    shutil.copy(EXTRACTED, target)
    return target


def run_sweep(netlist, nodeset, channel, folder):
    """The deck on one netlist at the corner; returns Ron by input and the operating point's raw file."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    kit = kit_ngspice()
    if not (kit / ".spiceinit").is_file():
        pytest.fail(f"{kit} holds no .spiceinit")
    folder.mkdir()
    entry = corner(CORNER)
    values = {"models": kit / "models", "netlist": netlist, "nodeset": nodeset, "channel": channel,
              "first": FIRST, "last": LAST, "step": STEP, **{key: entry[key] for key in ("process", "vdd", "temp", "res", "cap", "hbt")}}
    text = DECK.read_text()
    for name, value in values.items():
        if f"@{name}@" not in text:
            pytest.fail(f"{DECK.name} has no @{name}@")
        text = text.replace(f"@{name}@", f"{value:g}" if isinstance(value, (int, float)) else str(value))
    if "@" in text:
        pytest.fail(f"{DECK.name} keeps a placeholder that no value fills")
    (folder / DECK.name).write_text(text)
    shutil.copy(kit / ".spiceinit", folder / ".spiceinit")

    environment = {**os.environ, "PDK": "ihp-sg13g2"}
    try:
        result = subprocess.run([ngspice, "-b", DECK.name], cwd=folder, env=environment, capture_output=True, text=True, timeout=900)
    except subprocess.TimeoutExpired:
        pytest.fail(f"ngspice ran past 900 s in {folder}")
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    errors = [line for line in log.splitlines() if line.lower().startswith("error") or "aborted" in line]
    if result.returncode != 0 or errors:
        message = f"ngspice exit {result.returncode}, log in {folder}:\n" + "\n".join(errors or log.splitlines()[-20:])
        pytest.fail(message)
    for name in ("sweep.txt", "op.raw"):
        if not (folder / name).is_file():
            pytest.fail(f"ngspice wrote no {name} in {folder}")
    return ron_by_input((folder / "sweep.txt").read_text(), sweep_inputs()), folder / "op.raw"


def raw_voltages(text):
    """Node voltages of an ASCII raw file of one operating point."""
    lines = text.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        names = [lines[lines.index("Variables:") + 1 + position].split()[1] for position in range(count)]
        values = [line.split()[-1] for line in lines[lines.index("Values:") + 1:] if line.strip()]
    except (StopIteration, ValueError, IndexError):
        raise WiringError("raw file without its variables or values") from None
    if len(values) != count:
        raise WiringError(f"raw file holds {len(values)} values for {count} variables")
    return {name[2:-1]: compare.number(value, name) for name, value in zip(names, values) if name.startswith("v(")}


def nodesets(voltages, ports, pieces, instances):
    """.nodeset lines for every piece of the resistive stack, each at its whole net's voltage in
    the capacitance-only stack; instances maps an instance name to its nets in port order."""
    lines = []
    for instance, nets in instances.items():
        outside = dict(zip((port.lower() for port in ports), nets))
        for piece in pieces:
            net = net_of(piece).lower()
            voltage = voltages.get(outside[net]) if net in outside else voltages.get(f"{instance}.{net}")
            if voltage is not None and piece.lower() not in outside:
                lines.append(f".nodeset v({instance}.{piece.lower()})={voltage:.6g}")
    return lines


def deck_instances():
    found = {}
    for line in DECK.read_text().splitlines():
        words = line.split()
        if words and words[-1] == "kt_mux8" and words[0].lower().startswith("x"):
            found[words[0].lower()] = [word.lower() for word in words[1:-1]]
    if not found:
        pytest.fail(f"{DECK.name} places no kt_mux8")
    return found


@pytest.fixture(scope="module")
def stacks(tmp_path_factory):
    folder = tmp_path_factory.mktemp("stack_resistance")
    netlists = {parasitics: extract(parasitics, folder) for parasitics in ("c", "rc")}
    wiring = read_netlist(netlists["rc"].read_text())
    plain = read_netlist(netlists["c"].read_text())
    if not wiring[1] or plain[1]:
        pytest.fail(f"{len(wiring[1])} resistors with resistance and {len(plain[1])} without")
    if len(wiring[2]) != len(plain[2]):
        pytest.fail(f"{len(wiring[2])} devices with resistance and {len(plain[2])} without")

    channels = len([port for port in wiring[0] if re.fullmatch(r"IN\d+", port)])
    if channels != CHANNELS:
        pytest.fail(f"the extracted stack has {channels} inputs, expected {CHANNELS}")
    sums = [sum(path_resistance(wiring, channel).values()) for channel in range(CHANNELS)]
    channel = worst_channel(sums)

    empty = folder / "none.sp"
    empty.write_text("* no nodesets\n")
    ron_c, raw = run_sweep(netlists["c"], empty, channel, folder / "c")
    pieces = sorted({node for first, second, _ in wiring[1] for node in (first, second)}
                    | {node for device in wiring[2] for node in device[:4]})
    lines = nodesets(raw_voltages(raw.read_text()), wiring[0], pieces, deck_instances())
    guess = folder / "nodeset.sp"
    guess.write_text("\n".join(lines) + "\n")
    ron_rc, _ = run_sweep(netlists["rc"], guess, channel, folder / "rc")
    return {"channel": channel, "sums": sums, "even": sums[channel], "one_type": one_type_resistance(wiring, channel),
            "nmos": sum(path_resistance(wiring, channel, KINDS[:1], KINDS[:1]).values()), "c": ron_c, "rc": ron_rc}


def test_resistive_stack_meets_the_row(stacks):
    limits = [entry["max"] for entry in tomllib.loads(LIMITS.read_text()).get("spec", []) if entry.get("name") == "ron" and "max" in entry]
    if len(limits) != 1:
        pytest.fail(f"{LIMITS.name} gives {len(limits)} maxima for the ron row")
    limit = limits[0]
    assert max(stacks["rc"].values()) <= limit, stacks["rc"]


def test_capacitance_only_stack_repeats_the_row(stacks):
    # the same extraction, method and corner as the ron row, on two instances in place of four
    row = signoff_tt("ron", "ohm", CORNER)
    assert abs(max(stacks["c"].values()) / row - 1) <= 0.005, (stacks["c"], row)


def test_difference_is_the_wiring(stacks):
    row = signoff_tt("ron", "ohm", CORNER)
    difference = max(stacks["rc"].values()) - row
    check_band(difference, stacks["even"], stacks["one_type"])


def test_difference_at_zero_is_the_nmos_path(stacks):
    # at 0 V the PMOS of both gates are off, so the whole current takes the NMOS fingers
    difference = stacks["rc"][FIRST] - stacks["c"][FIRST]
    assert 0.95 <= difference / stacks["nmos"] <= 1.05, (difference, stacks["nmos"])


# the parts that need no simulation

SERIES = """.subckt kt_mux8 IN0 OUT
R1 IN0 IN0__a 10
R2 IN0__a IN0__b 10
R3 IN0__a IN0__b 10
X1 IN0__b g x0_mid__1 VSS sg13_lv_nmos w=3u
X2 x0_mid__2 g OUT__1 VSS sg13_lv_pmos w=3u
R4 x0_mid x0_mid__1 4
R5 x0_mid x0_mid__2 6
R6 OUT OUT__1 2.5
.ends
"""


def test_series_and_parallel_pieces_add_up():
    netlist = read_netlist(SERIES)
    assert path_resistance(netlist, 0) == pytest.approx({"in": 15, "mid": 10, "out": 2.5})


def test_current_spread_over_two_terminals():
    # half the current in each branch: 0.25 * 10 + 0.25 * 30, more than the 7.5 ohm of the two in parallel
    resistors = [("N", "N__a", 10), ("N", "N__b", 30)]
    assert spread_resistance(resistors, "N", ["N__a", "N__b"], ["N"]) == pytest.approx(10)
    assert spread_resistance(resistors, "N", ["N__b"], ["N"]) == pytest.approx(30)


@pytest.mark.parametrize("line", ["R9 IN0 IN0__a", "R9 IN0 IN0__a ten", "R9 IN0 IN0__a -1", "L1 IN0 IN0__a 1n", "X9 IN0 g OUT"])
def test_garbled_netlist_fails(line):
    with pytest.raises((WiringError, compare.CompareError)):
        read_netlist(SERIES.replace(".ends", line + "\n.ends"))


def test_no_subcircuit_fails():
    with pytest.raises(WiringError):
        read_netlist(SERIES.replace(".subckt kt_mux8 IN0 OUT", "* none"))


def test_split_net_fails():
    netlist = read_netlist(SERIES.replace("R5 x0_mid x0_mid__2 6\n", ""))
    with pytest.raises(WiringError):
        path_resistance(netlist, 0)


def test_missing_gate_or_port_fails():
    with pytest.raises(WiringError):
        path_resistance(read_netlist(SERIES.replace("x0_mid__1", "x1_mid__1")), 0)
    with pytest.raises(WiringError):
        path_resistance(read_netlist(SERIES), 1)


def test_worst_channel_in_both_orders():
    assert worst_channel([40.0, 50.4, 42.2]) == 1
    assert worst_channel([50.4, 40.0, 42.2]) == 0
    assert worst_channel([42.2, 40.0, 50.4]) == 2
    assert worst_channel([50.4, 42.2, 50.4]) == 0
    with pytest.raises(WiringError):
        worst_channel([])


@pytest.mark.parametrize("difference, inside", [(40.1, True), (39.9, False), (71.9, True), (72.1, False)])
def test_band_edges(difference, inside):
    # even 50 ohm, one type 60 ohm: 40 to 72 ohm
    if inside:
        check_band(difference, 50, 60)
    else:
        with pytest.raises(WiringError):
            check_band(difference, 50, 60)


def test_band_needs_ordered_hand_sums():
    with pytest.raises(WiringError):
        check_band(55, 60, 50)
    with pytest.raises(WiringError):
        check_band(0, 0, 50)


def table(rows):
    """The deck's wrdata table: the swept input as scale, then the offset, the input and the two currents."""
    return "\n".join([" v-sweep v(offset) v(in) i(vsense_plus) i(vsense_minus)"]
                     + [" ".join(f"{value:.10e}" for value in (row[1], *row)) for row in rows]) + "\n"


def test_sweep_table_gives_the_worst_sign():
    rows = [(-1e-3, 0.6, -1e-6, -0.5e-6), (1e-3, 0.6, 1e-6, 0.5e-6)]
    assert ron_by_input(table(rows), [0.6]) == pytest.approx({0.6: 2000})
    swapped = [(-1e-3, 0.6, -0.5e-6, -1e-6), (1e-3, 0.6, 0.5e-6, 1e-6)]
    assert ron_by_input(table(swapped), [0.6]) == pytest.approx({0.6: 2000})


@pytest.mark.parametrize("rows", [
    [(-1e-3, 0.6, -1e-6, -1e-6)],
    [(-1e-3, 0.6, -1e-6, -1e-6), (1e-3, 0.6, 1e-6, 1e-6), (1e-3, 0.7, 1e-6, 1e-6)],
    [(-1e-3, 0.6, -1e-6, -1e-6), (-1e-3, 0.6, -1e-6, -1e-6)],
    [(-1e-3, 0.6, 1e-6, 1e-6), (1e-3, 0.6, 1e-6, 1e-6)],
])
def test_incomplete_sweep_fails(rows):
    with pytest.raises(WiringError):
        ron_by_input(table(rows), [0.6])


def test_garbled_sweep_fails():
    text = table([(-1e-3, 0.6, -1e-6, -1e-6), (1e-3, 0.6, 1e-6, 1e-6)])
    with pytest.raises((WiringError, compare.CompareError)):
        ron_by_input(text.replace("1.0000000000e-06", "nan", 1), [0.6])
    with pytest.raises(WiringError):
        ron_by_input(text.splitlines()[1], [0.6])
    with pytest.raises(WiringError):
        ron_by_input("", [0.6])


def test_raw_file_without_values_fails():
    with pytest.raises(WiringError):
        raw_voltages("No. Variables: 2\nVariables:\n\t0\tv(a)\tvoltage\n\t1\tv(b)\tvoltage\nValues:\n 0\t0.5\n")


def test_nodesets_take_the_whole_net_and_the_port():
    voltages = {"xplus.x0_mid": 0.6, "pin_plus": 0.601}
    lines = nodesets(voltages, ["OUT"], ["OUT__1", "x0_mid__2", "y__3", "OUT"], {"xplus": ["pin_plus"]})
    assert lines == [".nodeset v(xplus.out__1)=0.601", ".nodeset v(xplus.x0_mid__2)=0.6"]
