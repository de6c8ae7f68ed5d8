# study of the guard buffer kt_guard: error over OUT under load, input gate current, loop stability,
# steps, start-up and mismatch; schematic devices, ideal sources for OUT, IBIAS, the supplies and the DC load
import contextlib
import copy
import math
import os
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kirtile import netlist  # noqa: E402
from kirtile import sizing  # noqa: E402
from kirtile import spec as specification  # noqa: E402

# name: process, supply, temperature, passive corner
CORNERS = {
    "tt": ("tt", 1.2, 27, "typ"),
    "ss_hot": ("ss", 1.08, 125, "wcs"),
    "ff_cold": ("ff", 1.32, -40, "bcs"),
    "ff_27": ("ff", 1.32, 27, "typ"),
}
BAND = 0.1
STEP = 0.005
IBIAS = 1e-6
RAILS_LOAD = 150e-9
MARGIN = 10
OFF_CHANNELS = 7
WIRE_PF = 0.1
STEP_TOP = 1.2
SETTLE_MV = 1.0
SEED = 21
SAMPLES = 10
# gate current per um of an on sg13_lv_pmos at ff, 1.32 V, 27 C from studies/switch_drive.txt (pA/um):
# oxide voltage: (L = 0.13 um, L = 0.25 um)
TUNNEL = {0.6: (5.39, 6.67), 0.7: (8.58, 11.08)}
# kit mismatch coefficients, one sigma of the threshold for 1 um2 (mV um)
PELGROM = {"lv_nmos": 3.9, "lv_pmos": 2.2, "hv_nmos": 7.0, "hv_pmos": 4.5}
LOAD_POINTS = ("low", "mid", "high")


def library(folder, sizes=None):
    spec = specification.load(ROOT / "specs" / "obs8.yaml")
    cells = netlist.cells(spec)
    guard = netlist.guard(sizes=sizes)
    # the open-loop copy takes the feedback resistor from its own port GF
    opened = guard.replace("xrfb GUARD INN", "xrfb GF INN").replace(
        ".subckt kt_guard OUT GUARD IBIAS VDD VSS", ".subckt kt_guard_open OUT GUARD IBIAS VDD VSS GF").replace(
        ".ends kt_guard", ".ends kt_guard_open")
    opened = opened[opened.index(".subckt kt_guard_open"):]
    Path(folder, "guard.lib").write_text(guard + opened)
    Path(folder, "block.lib").write_text(cells["kt_channel"] + cells["kt_rails"])


@contextlib.contextmanager
def changed_cells(pairs=None, mirrors=None, sizes=None):
    """kirtile.sizing's guard tables changed while the block is open, and restored after it however it ends:
    pair types (cell: type), bias mirrors (cell: kind, ratio, outputs) and GUARD entries (key: values to update).
    A GUARD key that the table does not hold stops the block."""
    saved = copy.deepcopy(sizing.GUARD), dict(sizing.GUARD_PAIRS), dict(sizing.GUARD_MIRRORS)
    try:
        sizing.GUARD_MIRRORS.update(mirrors or {})
        for cell, kind in (pairs or {}).items():
            sizing.GUARD_PAIRS[cell] = (kind, sizing.GUARD_PAIRS[cell][1])
        for key, value in (sizes or {}).items():
            if key not in sizing.GUARD:
                raise KeyError(f"GUARD has no entry {key}")
            sizing.GUARD[key].update(value)
        yield
    finally:
        for table, old in zip((sizing.GUARD, sizing.GUARD_PAIRS, sizing.GUARD_MIRRORS), saved):
            table.clear()
            table.update(old)

def header(title, corner, mismatch=False):
    process, vdd, temp, passive = CORNERS[corner]
    suffix = "_mismatch" if mismatch else ""
    lines = [f"* {title}", f".lib cornerMOSlv.lib mos_{process}{suffix}", f".lib cornerMOShv.lib mos_{process}{suffix}",
             f".lib cornerRES.lib res_{passive}{suffix}", f".lib cornerCAP.lib cap_{passive}",
             ".include guard.lib", ".include block.lib", f".temp {temp}", f"vdd vdd 0 {vdd}", f"vbias vb 0 {vdd}"]
    if mismatch:
        lines.append(f".options seed={SEED}")
    return lines


def control(lines):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"] + lines + [".endc", ".end"]


def log_errors(log):
    """The lines of an ngspice log that fail a run: every error line, and a failed gmin stepping that source
    stepping did not then mend (each failure must be followed by a completed source stepping)."""
    lines = log.splitlines()
    errors = [line for line in lines if line.lower().startswith("error")]
    failed = sum("True gmin stepping failed" in line for line in lines)
    if failed != sum("Source stepping completed" in line for line in lines):
        errors.append(f"{failed} operating points tried by source stepping, not every one found")
    return errors


def run(name, deck, folder):
    work = Path(folder, name)
    work.mkdir()
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", work)
    for lib in ("guard.lib", "block.lib"):
        shutil.copy(Path(folder, lib), work)
    Path(work, "run.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True, timeout=3600,
                            env={**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"})
    log = result.stdout + result.stderr
    errors = log_errors(log)
    if result.returncode != 0 or errors:
        raise RuntimeError(f"ngspice failed in {name} (exit {result.returncode}):\n"
                           + "\n".join(errors or log.splitlines()[-15:]))
    figures = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "figure":
            figures[words[1]] = float(words[2])
    data = {}
    table = Path(work, "out.txt")
    if table.exists():
        rows = table.read_text().splitlines()
        names = rows[0].split()
        values = [[float(word) for word in row.split()] for row in rows[1:] if row.strip()]
        data = {key.lower(): [row[index] for row in values] for index, key in enumerate(names)}
    return figures, data


def rails(tag, guard):
    """kt_rails on GUARD, as in the stack, with its own 1 uA."""
    return [f"ibr_{tag} vb ibr_{tag} {IBIAS}", f"xrails_{tag} {guard} vgh_{tag} vgl_{tag} ibr_{tag} vdd 0 kt_rails"]


def channels(tag, guard, out):
    """Seven off channels, inputs alternately at VSS and VDD, and the selected one, whose input is OUT."""
    lines = []
    high, low = f"vgh_{tag}", f"vgl_{tag}"
    for index in range(OFF_CHANNELS):
        source = "0" if index % 2 == 0 else "vdd"
        lines.append(f"xoff{index}_{tag} {source} {out} {guard} 0 vdd {low} {high} vdd 0 0 vdd vdd 0 kt_channel")
    lines.append(f"xon_{tag} {out} {out} {guard} {high} {low} {high} {low} 0 vdd vdd 0 vdd 0 kt_channel")
    return lines + [f"cwire_{tag} {guard} 0 {WIRE_PF}p"]


# input-side leakage of one off channel into GUARD

def leakage_deck(corner):
    vdd = CORNERS[corner][1]
    lines = header("off-channel leakage into GUARD", corner) + ["vguard guard 0 0"] + rails("r", "guard")
    for index, source in enumerate(("0", "vdd")):
        lines += [f"vg{index} guard g{index} 0",
                  f"xoff{index} {source} guard g{index} 0 vdd vgl_r vgh_r vdd 0 0 vdd vdd 0 kt_channel"]
    analysis = [f"dc vguard 0 {vdd} 0.05", "let worst = max(vecmax(abs(i(vg0))), vecmax(abs(i(vg1))))",
                'echo "figure channel $&worst"']
    return lines + control(analysis)


# error over OUT: no load, load sinking, load sourcing

def error_deck(corner, load, mismatch=False):
    vdd = CORNERS[corner][1]
    lines = header("guard error over OUT", corner, mismatch) + ["vout out 0 0"]
    copies = []
    signs = (1, -1) if mismatch else (0, 1, -1)
    for sample in range(SAMPLES if mismatch else 1):
        for sign in signs:
            tag = f"s{sample}_{'zero' if sign == 0 else 'sink' if sign > 0 else 'source'}"
            supply = "vdd"
            if sign == 0 and not mismatch:
                supply = "vdd0"
                lines.append(f"vdd0 vdd0 0 {vdd}")
            lines += [f"vin_{tag} out in_{tag} 0", f"ib_{tag} vb ib_{tag} {IBIAS}",
                      f"xg_{tag} in_{tag} g_{tag} ib_{tag} {supply} 0 kt_guard"]
            if sign:
                lines.append(f"iload_{tag} g_{tag} 0 {sign * load}")
            copies.append(tag)
    vectors = [name for tag in copies for name in (f"e_{tag}", f"ig_{tag}")]
    analysis = [f"dc vout 0 {vdd} {STEP}"]
    for tag in copies:
        analysis += [f"let e_{tag} = v(g_{tag}) - v(out)", f"let ig_{tag} = i(vin_{tag})"]
    if not mismatch:
        analysis.append("let supply = -i(vdd0)")
        vectors.append("supply")
    analysis.append("wrdata out.txt " + " ".join(vectors))
    return lines + control(analysis), copies


def bands(out, error, vdd):
    """Worst error (mV) below 0.1 V, above VDD - 0.1 V short of VDD itself, in between, and at VDD."""
    low = [e for v, e in zip(out, error) if v <= BAND + 1e-9]
    high = [e for v, e in zip(out, error) if vdd - BAND - 1e-9 <= v < vdd - 1e-9]
    middle = [e for v, e in zip(out, error) if BAND + 1e-9 < v < vdd - BAND - 1e-9]
    top = [e for v, e in zip(out, error) if v >= vdd - 1e-9]
    return {"low": (min(low) * 1e3, max(low) * 1e3), "high": (min(high) * 1e3, max(high) * 1e3),
            "mid": (min(middle) * 1e3, max(middle) * 1e3), "vdd": (min(top) * 1e3, max(top) * 1e3)}


# loop gain, opened at the feedback resistor, at three levels of OUT and both signs of the DC load

def levels(vdd):
    return {"low": 0.05, "mid": vdd / 2, "high": vdd - 0.05}


def loop_deck(corner, load):
    vdd = CORNERS[corner][1]
    lines = header("loop gain", corner)
    tags = []
    for level, value in levels(vdd).items():
        for sign in (1, -1):
            tag = f"{level}_{'sink' if sign > 0 else 'source'}"
            lines += [f"vout_{tag} out_{tag} 0 {value}", f"ib_{tag} vb ib_{tag} {IBIAS}",
                      f"xg_{tag} out_{tag} g_{tag} ib_{tag} vdd 0 f_{tag} kt_guard_open",
                      f"vt_{tag} g_{tag} f_{tag} dc 0 ac 1", f"iload_{tag} g_{tag} 0 {sign * load}"]
            lines += rails(tag, f"g_{tag}") + channels(tag, f"g_{tag}", f"out_{tag}")
            tags.append(tag)
    analysis = ["ac dec 20 10 100meg"]
    for tag in tags:
        analysis += [f"let t_{tag} = -v(g_{tag}) / v(f_{tag})", f"let m_{tag} = db(t_{tag})",
                     f"let p_{tag} = 180 + 180 * cph(t_{tag}) / pi",
                     f"meas ac a_{tag} find m_{tag} at=10", f"meas ac u_{tag} when m_{tag}=0",
                     f"meas ac pm_{tag} find p_{tag} when m_{tag}=0",
                     f'echo "figure gain_{tag} $&a_{tag}"', f'echo "figure ugb_{tag} $&u_{tag}"',
                     f'echo "figure pm_{tag} $&pm_{tag}"']
    return lines + control(analysis), tags


def capacitance_deck(corner):
    """Small-signal capacitance of the stack load at GUARD, 100 kHz, GUARD and OUT at three levels."""
    vdd = CORNERS[corner][1]
    lines = header("load capacitance", corner)
    for level, value in levels(vdd).items():
        lines += [f"vs_{level} g_{level} 0 dc {value} ac 1", f"vo_{level} o_{level} 0 {value}"]
        lines += rails(level, f"g_{level}") + channels(level, f"g_{level}", f"o_{level}")
    analysis = ["ac lin 1 100k 100k"]
    for level in levels(vdd):
        analysis += [f"let c = abs(imag(i(vs_{level}))) / (2 * pi * 100e3)", f'echo "figure cap_{level} $&c"']
    return lines + control(analysis)


# steps of OUT and start-up from either rail

def step_deck(corner, load):
    vdd = CORNERS[corner][1]
    top = min(STEP_TOP, vdd)
    lines = header("OUT steps", corner)
    lines.append(f"vout out 0 pwl(0 0 1u 0 1.01u {top} 41u {top} 41.01u 0)")
    tags = []
    for sign in (1, -1):
        tag = "sink" if sign > 0 else "source"
        lines += [f"ib_{tag} vb ib_{tag} {IBIAS}", f"xg_{tag} out g_{tag} ib_{tag} vdd 0 kt_guard",
                  f"iload_{tag} g_{tag} 0 {sign * load}"]
        lines += rails(tag, f"g_{tag}") + channels(tag, f"g_{tag}", "out")
        tags.append(tag)
    analysis = ["tran 20n 81u", "wrdata out.txt v(out) " + " ".join(f"v(g_{tag})" for tag in tags)]
    return lines + control(analysis), tags


def startup_deck(corner, load):
    """GUARD held at a rail by its initial condition, every other node at VSS, supplies present."""
    vdd = CORNERS[corner][1]
    lines = header("start-up", corner)
    tags = []
    for start, value in (("vss", 0), ("vdd", vdd)):
        for level, out in levels(vdd).items():
            tag = f"{start}_{level}"
            lines += [f"vout_{tag} out_{tag} 0 {out}", f"ib_{tag} vb ib_{tag} {IBIAS}",
                      f"xg_{tag} out_{tag} g_{tag} ib_{tag} vdd 0 kt_guard",
                      f"iload_{tag} g_{tag} 0 {-load if start == 'vdd' else load}", f".ic v(g_{tag})={value}"]
            lines += rails(tag, f"g_{tag}") + channels(tag, f"g_{tag}", f"out_{tag}")
            tags.append(tag)
    analysis = ["tran 20n 60u uic", "wrdata out.txt " + " ".join(f"v(g_{tag}) v(out_{tag})" for tag in tags)]
    return lines + control(analysis), tags


def settle(time, signal, start, end, final):
    """Time after start until signal stays within SETTLE_MV of final up to end (us)."""
    last = start
    for t, value in zip(time, signal):
        if start <= t <= end and abs(value - final) > SETTLE_MV * 1e-3:
            last = t
    return (last - start) * 1e6


def startup(data, tags):
    """Per start-up copy: the time until GUARD stays within SETTLE_MV of its last value (us) and GUARD - OUT
    at the end of the run (mV)."""
    time = data["time"]
    return [(settle(time, data[f"v(g_{tag})"], 0, time[-1], data[f"v(g_{tag})"][-1]),
             1e3 * (data[f"v(g_{tag})"][-1] - data[f"v(out_{tag})"][-1])) for tag in tags]


def slew(time, signal, start, low, high):
    """Slew rate between 10 and 90 % of a transition after start (V/us)."""
    span = high - low
    rising = high > low
    marks = []
    for fraction in (0.1, 0.9):
        level = low + fraction * span
        for t, value in zip(time, signal):
            if t >= start and ((value >= level) if rising else (value <= level)):
                marks.append(t)
                break
    if len(marks) < 2 or marks[1] <= marks[0]:
        return float("nan")
    return abs(0.8 * span) / ((marks[1] - marks[0]) * 1e6)


# operating point for the Pelgrom estimate

def pelgrom_deck(corner):
    vdd = CORNERS[corner][1]
    lines = header("operating point", corner)
    devices = {"xipa": "lv_pmos", "xina": "hv_nmos", "xtopa": "lv_pmos", "xbota": "lv_nmos"}
    analysis = []
    for level, value in levels(vdd).items():
        if level == "mid":
            continue
        lines += [f"vout_{level} out_{level} 0 {value}", f"ib_{level} vb ib_{level} {IBIAS}",
                  f"xg_{level} out_{level} g_{level} ib_{level} vdd 0 kt_guard"]
    # each device of a pair is its units in parallel, all at one operating point
    units = {"xipa": ("xip", "pair_p"), "xina": ("xin", "pair_n"), "xtopa": ("xtop", "top"), "xbota": ("xbot", "bot")}
    analysis.append("op")
    for level in ("low", "high"):
        for name, model in devices.items():
            instance, key = units[name]
            analysis += [f"let gm = {sizing.GUARD[key]['ng']} * @n.xg_{level}.{instance}.xa_1.nsg13_{model}[gm]",
                         f'echo "figure gm_{level}_{name} $&gm"']
    return lines + control(analysis), devices


def gate_deck(corner):
    lines = header("input gate current", corner) + ["vout out 0 0", "vin out in 0", f"ib vb ib {IBIAS}",
                                                   "xg in g ib vdd 0 kt_guard"]
    analysis = ["op", "let current = -i(vin)", 'echo "figure gate $&current"', "let source = v(xg.tp)",
                'echo "figure source $&source"', "let drain = v(xg.bn2)", 'echo "figure drain $&drain"']
    return lines + control(analysis), None


def tunnelling(source, drain):
    """Gate current (pA) of the OUT-side PMOS at OUT = 0 from the switch study's figures per um.

    The channel and edge parts are split from the two lengths, each is taken to grow exponentially with the
    oxide voltage as between 0.6 and 0.7 V, and the channel potential runs linearly from the source to the drain.
    """
    device = sizing.GUARD["pair_p"]
    parts = {}
    for volts, (short, long) in TUNNEL.items():
        area = (long - short) / (0.25 - 0.13)
        parts[volts] = (area, short - 0.13 * area)
    rates = [math.log(parts[0.7][k] / parts[0.6][k]) / 0.1 for k in (0, 1)]

    def density(k, volts):
        return parts[0.6][k] * math.exp(rates[k] * (volts - 0.6))

    span = rates[0] * (source - drain)
    channel = density(0, source) * (1 - math.exp(-span)) / span * device["w"] * device["l"]
    edges = 0.5 * (density(1, source) + density(1, drain)) * device["w"]
    return channel, edges


def pelgrom(figures, devices, level):
    """Input-referred sigma (mV) of the pairs and of the two folds' matched sources."""
    sizes = {"xipa": sizing.GUARD["pair_p"], "xina": sizing.GUARD["pair_n"], "xtopa": sizing.GUARD["top"],
             "xbota": sizing.GUARD["bot"]}
    inputs = figures[f"gm_{level}_xipa"] + figures[f"gm_{level}_xina"]
    terms = {}
    for name, model in devices.items():
        area = sizes[name]["w"] * sizes[name]["l"]
        sigma_pair = math.sqrt(2) * PELGROM[model] / math.sqrt(area)
        terms[name] = figures[f"gm_{level}_{name}"] / inputs * sigma_pair
    return terms, math.sqrt(sum(value ** 2 for value in terms.values()))


def main():
    folder = tempfile.mkdtemp(prefix="guard.")
    try:
        library(folder)
        jobs = int(os.environ.get("JOBS", "2"))
        with ThreadPoolExecutor(jobs) as pool:
            leaks = dict(zip(CORNERS, pool.map(lambda c: run(f"leak_{c}", leakage_deck(c), folder)[0]["channel"],
                                                CORNERS)))
        loads = {corner: MARGIN * OFF_CHANNELS * leaks[corner] + RAILS_LOAD for corner in CORNERS}

        work = {}
        for corner in CORNERS:
            load = loads[corner]
            work[f"error_{corner}"] = error_deck(corner, load)
            work[f"loop_{corner}"] = loop_deck(corner, load)
            work[f"cap_{corner}"] = (capacitance_deck(corner), None)
            work[f"step_{corner}"] = step_deck(corner, load)
            work[f"start_{corner}"] = startup_deck(corner, load)
        work["mismatch_tt"] = error_deck("tt", loads["tt"], mismatch=True)
        work["pelgrom_tt"] = pelgrom_deck("tt")
        work["gate_ff_27"] = gate_deck("ff_27")
        with ThreadPoolExecutor(jobs) as pool:
            results = dict(zip(work, pool.map(lambda item: run(item[0], item[1][0], folder), work.items())))
    finally:
        shutil.rmtree(folder, ignore_errors=True)

    report(leaks, loads, work, results)


def report(leaks, loads, work, results):
    print("# written by studies/guard.py (ngspice, kit models, schematic devices; ideal sources for OUT, IBIAS,")
    print("# the supplies and the DC load; kt_rails and eight kt_channel of specs/obs8.yaml as the load in the")
    print("# loop, step and start-up runs)")
    print()
    print("## load: input-side leakage of one off channel into GUARD, worst over GUARD 0 to VDD with its input at VSS")
    print(f"## or VDD (nA); DC load = {MARGIN} x {OFF_CHANNELS} channels + {RAILS_LOAD * 1e9:.0f} nA of kt_rails (nA)")
    print(f"{'corner':8s} {'channel':>8s} {'load':>8s}")
    for corner in CORNERS:
        print(f"{corner:8s} {leaks[corner] * 1e9:8.2f} {loads[corner] * 1e9:8.0f}")

    print()
    print("## error GUARD - OUT (mV) over OUT from 0 to VDD in 5 mV steps, worst of no load and the DC load sinking")
    print("## and sourcing: low = OUT <= 0.1 V, high = VDD - 0.1 V <= OUT < VDD, at_vdd = OUT = VDD (GUARD clipped),")
    print("## mid = the rest; table: low within +-2, high within 0 to +2, mid within +-50; supply: VDD current of the")
    print("## unloaded copy, IBIAS excluded, largest over OUT (uA); gate: current out of OUT into the unloaded copy")
    columns = ("low_min", "low_max", "high_min", "high_max", "mid_min", "mid_max", "vdd_min", "vdd_max", "supply_ua",
               "gate_pa")
    print(f"{'corner':8s} " + " ".join(f"{name:>9s}" for name in columns))
    errors = {}
    for corner in CORNERS:
        vdd = CORNERS[corner][1]
        _, data = results[f"error_{corner}"]
        copies = work[f"error_{corner}"][1]
        out = data["v-sweep"]
        worst = {}
        for tag in copies:
            found = bands(out, data[f"e_{tag}"], vdd)
            for key, (least, most) in found.items():
                old = worst.get(key, (math.inf, -math.inf))
                worst[key] = (min(old[0], least), max(old[1], most))
        errors[corner] = worst
        gate = max(abs(value) for value in data["ig_s0_zero"]) * 1e12
        supply = max(data["supply"]) * 1e6
        row = [*worst["low"], *worst["high"], *worst["mid"], *worst["vdd"], supply, gate]
        print(f"{corner:8s} " + " ".join(f"{value:9.3f}" for value in row))

    print()
    print("## input gate current at ff, 1.32 V, 27 C: current out of OUT into the unloaded copy over OUT (pA)")
    _, data = results["error_ff_27"]
    gate = data["ig_s0_zero"]
    out = data["v-sweep"]
    for value in (0.0, 0.1, 0.3, 0.6, 0.9, 1.2, 1.32):
        index = min(range(len(out)), key=lambda k: abs(out[k] - value))
        print(f"OUT {out[index]:5.2f} V {gate[index] * 1e12:8.2f}")
    worst = max(range(len(out)), key=lambda k: abs(gate[k]))
    print(f"worst {gate[worst] * 1e12:8.2f} pA at OUT = {out[worst]:.3f} V")
    figures, _ = results["gate_ff_27"]
    channel, edges = tunnelling(figures["source"], figures["drain"])
    print(f"hand estimate at OUT = 0 from studies/switch_drive.txt (xipa source {figures['source']:.3f} V, drain "
          f"{figures['drain']:.3f} V): channel {channel:.1f} pA, edges {edges:.1f} pA, sum {channel + edges:.1f} pA")
    print(f"simulated {figures['gate'] * 1e12:.1f} pA, ratio {(channel + edges) / (figures['gate'] * 1e12):.2f}")

    print()
    print(f"## loop gain opened at the feedback resistor, load: kt_rails, eight kt_channel, {WIRE_PF} pF of wiring and the DC")
    print("## load sinking and sourcing; OUT at 0.05 V, VDD/2 and VDD - 0.05 V; cap: small-signal capacitance of that")
    print("## load at GUARD, 100 kHz (pF); worst phase margin (deg) with its unity-gain frequency (kHz) and DC gain (dB)")
    print(f"{'corner':8s} {'cap_low':>8s} {'cap_mid':>8s} {'cap_high':>8s} {'pm_min':>7s} {'at':>14s} {'ugb_khz':>8s}"
          f" {'gain_min':>8s}")
    for corner in CORNERS:
        figures, _ = results[f"loop_{corner}"]
        caps, _ = results[f"cap_{corner}"]
        tags = work[f"loop_{corner}"][1]
        worst = min(tags, key=lambda tag: figures[f"pm_{tag}"])
        gain = min(figures[f"gain_{tag}"] for tag in tags)
        print(f"{corner:8s} {caps['cap_low'] * 1e12:8.3f} {caps['cap_mid'] * 1e12:8.3f} {caps['cap_high'] * 1e12:8.3f}"
              f" {figures[f'pm_{worst}']:7.1f} {worst:>14s} {figures[f'ugb_{worst}'] / 1e3:8.1f} {gain:8.1f}")
    print("all points (pm deg / ugb kHz):")
    for corner in CORNERS:
        figures, _ = results[f"loop_{corner}"]
        tags = work[f"loop_{corner}"][1]
        print(f"{corner:8s} " + "  ".join(f"{tag} {figures[f'pm_{tag}']:.1f}/{figures[f'ugb_{tag}'] / 1e3:.0f}"
                                          for tag in tags))

    print()
    print(f"## OUT stepped from 0 to min(1.2 V, VDD) at 1 us and back at 41 us (10 ns edges), same load; settle: time")
    print(f"## until GUARD stays within {SETTLE_MV:g} mV of its value at the end of the step (us); slew: 10 to 90 % (V/us)")
    print(f"{'corner':8s} {'load':>7s} {'rise_us':>8s} {'fall_us':>8s} {'slew_up':>8s} {'slew_dn':>8s}")
    for corner in CORNERS:
        _, data = results[f"step_{corner}"]
        time = data["time"]
        top = min(STEP_TOP, CORNERS[corner][1])
        for tag in work[f"step_{corner}"][1]:
            guard = data[f"v(g_{tag})"]
            high = guard[max(k for k, t in enumerate(time) if t <= 40.9e-6)]
            low = guard[-1]
            rise = settle(time, guard, 1e-6, 41e-6, high)
            fall = settle(time, guard, 41e-6, 81e-6, low)
            print(f"{corner:8s} {tag:>7s} {rise:8.2f} {fall:8.2f} {slew(time, guard, 1e-6, 0, top):8.3f}"
                  f" {slew(time, guard, 41e-6, top, 0):8.3f}")

    print()
    print("## start-up: GUARD from VSS (load sinking) or VDD (load sourcing), every other node from VSS, OUT at")
    print(f"## 0.05 V, VDD/2 or VDD - 0.05 V; time until GUARD stays within {SETTLE_MV:g} mV of its value at 60 us (us)")
    print("## and GUARD - OUT at 60 us (mV)")
    print(f"{'corner':8s} " + " ".join(f"{tag:>15s}" for tag in work['start_tt'][1]))
    for corner in CORNERS:
        _, data = results[f"start_{corner}"]
        cells = [f"{after:6.2f} {error:+7.3f}" for after, error in startup(data, work[f"start_{corner}"][1])]
        print(f"{corner:8s} " + " ".join(f"{cell:>15s}" for cell in cells))

    print()
    print(f"## mismatch at tt: {SAMPLES} samples in one run (kit mismatch sections, seed {SEED}), DC load sinking and")
    print("## sourcing; worst error per band over both loads (mV) and the offset at OUT = 0.05 V, VDD/2 and VDD - 0.05 V")
    print("## with the load sinking (mV)")
    _, data = results["mismatch_tt"]
    vdd = CORNERS["tt"][1]
    out = data["v-sweep"]
    offsets = {level: [] for level in LOAD_POINTS}
    print(f"{'sample':>6s} {'low_min':>8s} {'low_max':>8s} {'high_min':>8s} {'high_max':>8s} {'mid_min':>8s}"
          f" {'mid_max':>8s} {'off_low':>8s} {'off_mid':>8s} {'off_high':>8s}")
    overall = {}
    for sample in range(SAMPLES):
        worst = {}
        for load in ("sink", "source"):
            found = bands(out, data[f"e_s{sample}_{load}"], vdd)
            for key, (least, most) in found.items():
                old = worst.get(key, (math.inf, -math.inf))
                worst[key] = (min(old[0], least), max(old[1], most))
        for key, value in worst.items():
            old = overall.get(key, (math.inf, -math.inf))
            overall[key] = (min(old[0], value[0]), max(old[1], value[1]))
        points = []
        for level, value in levels(vdd).items():
            index = min(range(len(out)), key=lambda k: abs(out[k] - value))
            points.append(1e3 * data[f"e_s{sample}_sink"][index])
            offsets[level].append(points[-1])
        row = [*worst["low"], *worst["high"], *worst["mid"], *points]
        print(f"{sample:6d} " + " ".join(f"{value:8.3f}" for value in row))
    print(f"{'worst':>6s} " + " ".join(f"{value:8.3f}" for value in
                                      (*overall["low"], *overall["high"], *overall["mid"])))
    sigmas = {}
    for level in LOAD_POINTS:
        values = offsets[level]
        mean = sum(values) / len(values)
        sigmas[level] = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    print("sample sigma of the offset (mV): " + ", ".join(f"{level} {sigmas[level]:.3f}" for level in LOAD_POINTS))
    print("3 sigma (mV): " + ", ".join(f"{level} {3 * sigmas[level]:.3f}" for level in LOAD_POINTS))
    print("nominal corners with 3 sigma (mV): low {:.3f} to {:.3f}, high {:.3f} to {:.3f}".format(
        min(errors[c]["low"][0] for c in CORNERS) - 3 * sigmas["low"],
        max(errors[c]["low"][1] for c in CORNERS) + 3 * sigmas["low"],
        min(errors[c]["high"][0] for c in CORNERS) - 3 * sigmas["high"],
        max(errors[c]["high"][1] for c in CORNERS) + 3 * sigmas["high"]))

    print()
    print("## Pelgrom estimate at tt from the operating point: each pair's threshold sigma (sqrt(2) A / sqrt(WL),")
    print("## kit coefficients lv_nmos 3.9, lv_pmos 2.2, hv_nmos 7.0 mV um) scaled by its gm over the inputs' gm (mV)")
    figures, _ = results["pelgrom_tt"]
    devices = work["pelgrom_tt"][1]
    for level, name in (("low", "OUT = 0.05 V"), ("high", "OUT = VDD - 0.05 V")):
        terms, total = pelgrom(figures, devices, level)
        parts = ", ".join(f"{device} {value:.3f}" for device, value in terms.items())
        print(f"{name:18s} {parts}; sigma {total:.3f}, 3 sigma {3 * total:.3f}, Monte Carlo sigma "
              f"{sigmas[level]:.3f} (ratio {total / sigmas[level]:.2f})")


if __name__ == "__main__":
    main()
