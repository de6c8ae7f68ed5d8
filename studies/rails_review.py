import argparse
import importlib.util
import itertools
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build", "review")
SPEC = os.path.join(ROOT, "specs", "obs8.yaml")

# name: process, supply, temperature, passive corner
CORNERS = {
    "tt": ("tt", 1.2, 27, "typ"),
    "ss_hot": ("ss", 1.08, 125, "wcs"),
    "ff_cold": ("ff", 1.32, -40, "bcs"),
    "ff_27": ("ff", 1.32, 27, "typ"),
    "ss_cold": ("ss", 1.08, -40, "wcs"),
    "ff_hot": ("ff", 1.08, 125, "bcs"),
}
EXTRA_CORNERS = {
    "tt_1v08": ("tt", 1.08, 27, "typ"),
    "tt_1v32": ("tt", 1.32, 27, "typ"),
    "ss_hot_1v32": ("ss", 1.32, 125, "wcs"),
    "ff_cold_1v08": ("ff", 1.08, -40, "bcs"),
    "ff_27_1v08": ("ff", 1.08, 27, "typ"),
    "ss_cold_1v32": ("ss", 1.32, -40, "wcs"),
    "ff_hot_1v32": ("ff", 1.32, 125, "bcs"),
    "ff_85": ("ff", 1.32, 85, "typ"),
}
LOW_CORNERS = ("ss_hot", "ff_cold")
HIGH_CORNERS = ("ff_27",)
WINDOW = (0.65, 0.80)
CLIP = 0.01
IBIAS = 1e-6
MIRROR = 100e-9
BIAS_SCALES = (1.0, 0.8, 1.2, 0.0)
STEP_TOP = 1.2
CHARGE = 150e-15
SEEDS = {"ss_hot": 11, "ff_cold": 12, "ff_27": 13}
SAMPLES = 40
# corner and IBIAS of each mismatch run; one seed per corner, so every run of a corner draws the same samples
MISMATCH = (("ss_hot", 1.0), ("ss_hot", 0.8), ("ff_cold", 1.0), ("ff_cold", 0.8), ("ff_27", 1.0), ("ff_27", 1.2))
TRIAL_RATIO = 12
TRIAL_MISMATCH = (("ss_hot", 0.8), ("ff_cold", 0.8), ("ff_27", 1.2))
SOURCES_OHM = (10e3, 100e3)
OUT_PF = 2.0
OFF_CHANNELS = 7

# gate load of eight channels: (kind, width, length, count)
LOAD = {
    "vgh": [("n", 24, 0.13, 1), ("n", 9, 0.13, 1), ("p", 12, 0.25, 7)],
    "vgl": [("p", 18, 0.13, 1), ("p", 12, 0.25, 1), ("n", 9, 0.13, 7)],
}


def error(guard, vdd):
    return 0.002 if guard < 0.1 + 1e-4 or guard > vdd - 0.1 - 1e-4 else 0.05


def fingers(width):
    return max(1, math.ceil(width / 3 - 1e-9))


def device(name, kind, drain, gate, source, bulk, width, length, count):
    model = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
    return f"{name} {drain} {gate} {source} {bulk} {model} w={width}u l={length}u ng={fingers(width)} m={count}"


def load_devices(rail, tag, gate, channel):
    """The gate load of one rail as devices, sources and drains on the channel node."""
    lines = []
    for index, (kind, width, length, count) in enumerate(LOAD[rail]):
        bulk = "0" if kind == "n" else channel
        lines.append(device(f"x{rail}{index}_{tag}", kind, channel, gate, channel, bulk, width, length, count))
    return lines


# netlist and run folders

def render(spec=SPEC, folder=os.path.join(BUILD, "spice")):
    subprocess.run([sys.executable, "-m", "kirtile.netlist", spec, "--out", folder], cwd=ROOT, check=True,
                   capture_output=True)
    path = os.path.join(folder, "kt_rails.spice")
    with open(path) as handle:
        text = handle.read()
    # a copy without the MIM capacitors, for the droop with the gate load alone
    body = text[text.index(".subckt kt_rails "):]
    bare = [line for line in body.splitlines() if not line.startswith(("xch ", "xcl "))]
    bare = "\n".join(bare).replace(".subckt kt_rails ", ".subckt kt_rails_bare ").replace(".ends kt_rails",
                                                                                          ".ends kt_rails_bare")
    bare_path = os.path.join(folder, "kt_rails_bare.spice")
    with open(bare_path, "w") as handle:
        handle.write(bare + "\n")
    decap = re.search(r"^xch \S+ \S+ cap_cmim w=([\d.]+)u l=([\d.]+)u", text, re.M)
    return path, bare_path, (float(decap.group(1)), float(decap.group(2)))


# the default limit of 50 iterations per sweep point let one point of the ss, -40 C, 1.32 V sweep land on a
# false solution after failed gmin and source stepping
OPTIONS = ".options itl1=500 itl2=500"


def trial_spec(ratio):
    """A copy of the specification with another mirror ratio, for the trial of a lower rail current."""
    folder = os.path.join(BUILD, f"ratio{ratio}")
    os.makedirs(folder, exist_ok=True)
    with open(SPEC) as handle:
        text = handle.read()
    changed = re.sub(r"^(  ratio: )\d+$", rf"\g<1>{ratio}", text, count=1, flags=re.M)
    if changed == text:
        raise RuntimeError("no mirror ratio found in the specification")
    path = os.path.join(folder, "obs8.yaml")
    with open(path, "w") as handle:
        handle.write(changed)
    return render(path, os.path.join(folder, "spice"))[0]


def header(title, corner, seed=None, netlist=None):
    process, vdd, temp, passive = corner
    section = f"mos_{process}" if seed is None else f"mos_{process}_mismatch"
    # set rndseed in .spiceinit did not repeat the draws from run to run; the seed option does
    options = OPTIONS if seed is None else f"{OPTIONS} seed={seed}"
    return [f"* {title}", f".lib cornerMOSlv.lib {section}", f".lib cornerCAP.lib cap_{passive}",
            f".include {netlist or NETLIST}", f".include {BARE}", options, f".param vdd={vdd}", f".temp {temp}",
            f"vdd vdd 0 {vdd}"]


def control(lines):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"] + lines + [".endc", ".end"]


def run(name, deck):
    folder = os.path.join(BUILD, "runs", name)
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    shutil.copy(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"), folder)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write("\n".join(deck) + "\n")
    environment = {**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True,
                            text=True, timeout=1800)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(log)
    errors = [line for line in log.splitlines()
              if line.lower().startswith("error") or "stepping failed" in line or "too small" in line]
    if result.returncode != 0 or errors:
        raise RuntimeError(f"ngspice failed in {folder}:\n" + "\n".join(errors or log.splitlines()[-15:]))
    figures = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "figure":
            figures[words[1]] = float(words[2])
    data = {}
    table = os.path.join(folder, "out.txt")
    if os.path.exists(table):
        with open(table) as handle:
            names = handle.readline().split()
            rows = [[float(word) for word in line.split()] for line in handle if line.strip()]
        data = {name.lower(): [row[index] for row in rows] for index, name in enumerate(names)}
    return figures, data


# gate load and MIM capacitance, small-signal at 100 kHz

def capacitance_deck(corner):
    vdd = corner[1]
    lines = header("gate load and decap", corner)
    width, length = DECAP
    lines += ["vmim mim 0 dc 0 ac 1", f"xmim mim 0 cap_cmim w={width}u l={length}u"]
    names = []
    for rail in LOAD:
        for i, guard in enumerate((0, vdd / 2, vdd)):
            for j in range(7):
                gate = vdd * j / 6
                tag = f"{rail}_{i}_{j}"
                lines += [f"vs_{tag} s_{tag} 0 {guard}", f"vg_{tag} g_{tag} 0 dc {gate} ac 1"]
                lines += load_devices(rail, tag, f"g_{tag}", f"s_{tag}")
                names.append((rail, guard, gate, tag))
    analysis = ["ac lin 1 100k 100k", 'let c = abs(imag(i(vmim))) / (2 * pi * 100e3)', 'echo "figure mim $&c"']
    for _, _, _, tag in names:
        analysis += [f"let c = abs(imag(i(vg_{tag}))) / (2 * pi * 100e3)", f'echo "figure {tag} $&c"']
    return lines + control(analysis), names


# static sweep of GUARD at four bias currents

def sweep_deck(corner, step=0.005, scales=BIAS_SCALES, mismatch=0, scale=1.0, seed=None, netlist=None):
    vdd = corner[1]
    lines = header("static sweep", corner, seed=seed, netlist=netlist)
    lines.append("vguard guard 0 0")
    copies = range(mismatch) if mismatch else range(len(scales))
    vectors = ["v(guard)"]
    for k in copies:
        current = IBIAS * (scale if mismatch else scales[k])
        lines += [f"iref{k} 0 ib{k} {current:g}", f"vg{k} guard g{k} 0", f"vs{k} vdd vdd{k} 0",
                  f"xr{k} g{k} vgh{k} vgl{k} ib{k} vdd{k} 0 kt_rails"]
        vectors += [f"v(vgh{k})", f"v(vgl{k})", f"i(vg{k})", f"i(vs{k})", f"v(ib{k})"]
    return lines + control([f"dc vguard 0 {vdd} {step}", "wrdata out.txt " + " ".join(vectors)])


def judge(guards, high, low, vdd):
    """Vd over the unclipped range and the margins to the window and to the clip levels."""
    result = {}
    unclipped_h = [h - g for g, h in zip(guards, high) if h <= vdd - 0.1]
    unclipped_l = [g - l for g, l in zip(guards, low) if l >= 0.1]
    result["vdh"] = (min(unclipped_h), max(unclipped_h)) if unclipped_h else (float("nan"),) * 2
    result["vdl"] = (min(unclipped_l), max(unclipped_l)) if unclipped_l else (float("nan"),) * 2
    # lower end: each rail at least GUARD + 0.65 V + |e| or within 10 mV of its supply
    low_h = min((h - min(vdd - CLIP, g + WINDOW[0] + error(g, vdd)), g) for g, h in zip(guards, high))
    low_l = min((max(CLIP, g - WINDOW[0] - error(g, vdd)) - l, g) for g, l in zip(guards, low))
    high_h = min((WINDOW[1] - (h - g + error(g, vdd)), g) for g, h in zip(guards, high))
    high_l = min((WINDOW[1] - (g - l + error(g, vdd)), g) for g, l in zip(guards, low))
    result.update(low_h=low_h, low_l=low_l, high_h=high_h, high_l=high_l)
    result["clip_h"] = vdd - high[-1]
    result["clip_l"] = low[0]
    # GUARD from which VGH stays within 10 mV of VDD, and up to which VGL stays within 10 mV of VSS
    result["edge_h"] = next((g for g, h in zip(guards, high) if h >= vdd - CLIP), float("nan"))
    result["edge_l"] = next((g for g, l in reversed(list(zip(guards, low))) if l <= CLIP), float("nan"))
    return result


def sweep_results(corner, data, copies):
    vdd = corner[1]
    guards = data["v(guard)"]
    found = []
    for k in copies:
        result = judge(guards, data[f"v(vgh{k})"], data[f"v(vgl{k})"], vdd)
        into = data[f"i(vg{k})"]
        middle = min(range(len(guards)), key=lambda index: abs(guards[index] - vdd / 2))
        result["guard_na"] = (1e9 * into[0], 1e9 * into[middle], 1e9 * into[-1])
        result["supply_na"] = 1e9 * max(data[f"i(vs{k})"])
        result["ibias_v"] = max(data[f"v(ib{k})"])
        result["vd_mid"] = (data[f"v(vgh{k})"][middle] - guards[middle], guards[middle] - data[f"v(vgl{k})"][middle])
        # Vd with the rail free: VGH at GUARD = 0.1 V, VGL at GUARD = VDD - 0.1 V
        low = min(range(len(guards)), key=lambda index: abs(guards[index] - 0.1))
        high = min(range(len(guards)), key=lambda index: abs(guards[index] - (vdd - 0.1)))
        result["vd_free"] = (data[f"v(vgh{k})"][low] - guards[low], guards[high] - data[f"v(vgl{k})"][high])
        found.append(result)
    return found


# on-resistance of the design point driven by the rails

def switch_drive():
    path = os.path.join(ROOT, "studies", "switch_drive.py")
    spec = importlib.util.spec_from_file_location("switch_drive", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def ron_deck(study, point, name, scale=1.0):
    process, vdd, temp, passive = CORNERS[name]
    lines = study.header(f"ron with kt_rails {name}", process, vdd, temp)
    lines += [f".lib cornerCAP.lib cap_{passive}", f".include {NETLIST}", OPTIONS, study.subcircuits(point),
              "vin in 0 0"]
    analysis = ["dc vin 0 1.2 0.05"]
    for sign, tag in (("+", "plus"), ("-", "minus")):
        lines += [f"bguard_{tag} guard_{tag} 0 v = max(0, min(vdd, v(in) {sign} {study.error('in', 'table')}))",
                  f"iref_{tag} 0 ibias_{tag} {IBIAS * scale:g}",
                  f"xrails_{tag} guard_{tag} vgh_{tag} vgl_{tag} ibias_{tag} vdd 0 kt_rails"]
        nets = {"guard": f"guard_{tag}", "on": (f"vgh_{tag}", f"vgl_{tag}"), "off_b": (f"vgl_{tag}", f"vgh_{tag}"),
                "off_s": ("0", "vdd"), "wells": (f"guard_{tag}",) * 2}
        for offset, value in (("p", "1m"), ("m", "-1m")):
            lines.append(f"v{tag}{offset} out_{tag}{offset} in {value}")
            lines.append(study.selected(f"x{tag}{offset}", "in", f"out_{tag}{offset}", nets))
        analysis.append(f"let ron_{tag} = 2e-3 / abs(i(v{tag}p) - i(v{tag}m))")
    analysis += ["let worst = vecmax((ron_plus + ron_minus + abs(ron_plus - ron_minus)) / 2)",
                 'echo "figure ron_ohm $&worst"'] + RON_TRACE
    return lines + control(analysis)


RON_TRACE = ["let both = (ron_plus + ron_minus + abs(ron_plus - ron_minus)) / 2", "wrdata out.txt v(in) both"]


def ideal_ron_deck(study, point, name):
    """studies/switch_drive.py's deck at the window's low end, with the trace of the worst sign written out."""
    lines = study.ron_deck(point, name).splitlines()
    end = lines.index(".endc")
    return lines[:end] + ["set wr_singlescale", "set wr_vecnames"] + RON_TRACE + lines[end:]


def worst_input(data):
    values = data["both"]
    return data["v(in)"][values.index(max(values))]


# transients

def pwl(points):
    return "pwl(" + " ".join(f"{t:.9g} {v:.9g}" for t, v in points) + ")"


def rails_copy(tag, guard, loads, bare=False, ibias=IBIAS):
    cell = "kt_rails_bare" if bare else "kt_rails"
    return [f"iref_{tag} 0 ib_{tag} {ibias:g}", f"vg_{tag} {guard} g_{tag} 0", f"vs_{tag} vdd vdd_{tag} 0",
            f"xr_{tag} g_{tag} vgh_{tag} vgl_{tag} ib_{tag} vdd_{tag} 0 {cell}",
            f"cgh_{tag} vgh_{tag} 0 {loads[0]:g}", f"cgl_{tag} vgl_{tag} 0 {loads[1]:g}"]


def junctions(tag):
    """Each p+ to NWell and n+ to substrate junction of the rails that could forward-bias: name, anode, cathode."""
    return [("xh2 drain GUARD to NWell H1", f"g_{tag}", f"xr_{tag}.h1"),
            ("xh1 drain H1 to NWell VGH", f"xr_{tag}.h1", f"vgh_{tag}"),
            ("xl1 drain L1 to NWell GUARD", f"xr_{tag}.l1", f"g_{tag}"),
            ("xl2 drain VGL to NWell L1", f"vgl_{tag}", f"xr_{tag}.l1"),
            ("mirror drain VGH to NWell VDD", f"vgh_{tag}", f"vdd_{tag}"),
            ("sink drain VGL to substrate", "0", f"vgl_{tag}")]


def nodes(tag):
    names = [f"v(g_{tag})", f"v(vgh_{tag})", f"v(vgl_{tag})", f"v(vdd_{tag})", f"i(vg_{tag})", f"i(vs_{tag})",
             f"v(xr_{tag}.h1)", f"v(xr_{tag}.l1)"]
    return names


def forward(data, tag):
    worst = (-9.0, "")
    for name, anode, cathode in junctions(tag):
        a = [0.0] * len(data["time"]) if anode == "0" else data[f"v({anode})"]
        c = data[f"v({cathode})"]
        worst = max(worst, (max(x - y for x, y in zip(a, c)), name))
    return worst


def settle(times, values, start, stop, band=CLIP):
    """Time after start until the trace stays within band of its value at stop."""
    final = interpolate(times, values, stop)
    last = start
    for t, v in zip(times, values):
        if start <= t <= stop and abs(v - final) > band:
            last = t
    return last - start, final


def interpolate(times, values, at):
    for index in range(1, len(times)):
        if times[index] >= at:
            t0, t1 = times[index - 1], times[index]
            v0, v1 = values[index - 1], values[index]
            return v0 if t1 == t0 else v0 + (v1 - v0) * (at - t0) / (t1 - t0)
    return values[-1]


def startup_deck(corner, ramp, down=False):
    vdd = corner[1]
    lines = header("start-up", corner)[:-1]
    stop = ramp + 100e-6
    if down:
        lines.append(f"vdd vdd 0 {pwl([(0, vdd), (1e-6, vdd), (1e-6 + ramp, 0)])}")
        stop = 1e-6 + ramp + 50e-6
    else:
        lines.append(f"vdd vdd 0 {pwl([(0, 0), (ramp, vdd)])}")
    lines += ["vlow low 0 0", "bhigh high 0 v = v(vdd)"]
    loads = LOADS[corner]
    vectors = ["v(vdd)"]
    for tag, guard in (("lo", "low"), ("hi", "high")):
        lines += rails_copy(tag, guard, loads)
        vectors += nodes(tag)
    step = min(ramp / 200, 20e-9)
    return lines + control([f"tran {step:g} {stop:g} 0 {max(step, 20e-9):g}", "wrdata out.txt " + " ".join(vectors)])


STEP_UP = 1e-6
STEP_DOWN = 61e-6
STEP_STOP = 121e-6
EDGE = 10e-9


def step_deck(corner):
    vdd = corner[1]
    top = min(STEP_TOP, vdd)
    lines = header("guard step", corner)
    wave = [(0, 0), (STEP_UP, 0), (STEP_UP + EDGE, top), (STEP_DOWN, top), (STEP_DOWN + EDGE, 0)]
    lines.append(f"vguard guard 0 {pwl(wave)}")
    loads = LOADS[corner]
    lines += rails_copy("c", "guard", loads)
    # the same rails with the gate load as devices instead of capacitors
    lines += rails_copy("d", "guard", (1e-18, 1e-18))
    lines += load_devices("vgh", "d", "vgh_d", "g_d") + load_devices("vgl", "d", "vgl_d", "g_d")
    vectors = ["v(guard)"] + nodes("c") + nodes("d")
    return lines + control([f"tran 10n {STEP_STOP:g} 0 20n", "wrdata out.txt " + " ".join(vectors)])


FREQUENCIES = (1e3, 1e4, 1e5, 1e6, 1e7)
PULSE = 5e-6
DROOP_STOP = 40e-6


def droop_deck(corner):
    """Charge drawn off (off) or pushed onto (on) each rail, with the rail free or clipped."""
    vdd = corner[1]
    lines = header("charge on the rails", corner)
    levels = {("vgh", "free"): 0.15, ("vgh", "clip"): vdd - 0.1, ("vgl", "free"): vdd - 0.15, ("vgl", "clip"): 0.1}
    for (rail, level), value in levels.items():
        lines.append(f"v{rail}{level} {rail}{level} 0 {value:g}")
    loads = LOADS[corner]
    amplitude = CHARGE / 10e-9
    wave = pwl([(0, 0), (PULSE, 0), (PULSE + 1e-9, amplitude), (PULSE + 10e-9, amplitude), (PULSE + 11e-9, 0)])
    cases = []
    for (rail, level) in levels:
        for direction in ("off", "on"):
            for bare in (False, True):
                cases.append((rail, level, direction, bare, 1.0))
    # the directions that a channel change really takes (gates charged from VGH and discharged into VGL)
    # again with IBIAS 20 % low
    cases += [("vgh", "free", "off", False, 0.8), ("vgl", "free", "on", False, 0.8)]
    tags = []
    vectors = []
    for rail, level, direction, bare, scale in cases:
        tag = f"{rail[2]}{level}{direction}{'b' if bare else 'c'}{scale * 10:.0f}"
        lines += rails_copy(tag, f"{rail}{level}", loads, bare=bare, ibias=IBIAS * scale)
        node = f"{rail}_{tag}"
        lines.append(f"iq_{tag} {node} 0 {wave}" if direction == "off" else f"iq_{tag} 0 {node} {wave}")
        tags.append((tag, rail, level, direction, bare, scale, levels[(rail, level)]))
        vectors += [f"v({node})"]
    return lines + control([f"tran 2n {DROOP_STOP:g} 0 5n", "wrdata out.txt " + " ".join(vectors)]), tags


def smooth_error(node):
    def step(x):
        return f"(0.5 + 0.5 * tanh(({x}) / 2m))"
    return f"(2m + 48m * {step(f'v({node}) - 0.1')} * {step(f'vdd - 0.1 - v({node})')})"


def change_deck(study, point, name, vd):
    """A full-range channel change through 10 and 100 kOhm into 2 pF, with kt_rails or ideal rails at Vd.

    The guard follows OUT through 1 kOhm and 1 pF (1 ns), and the error table's steps at 0.1 V from the rails
    are smoothed over a few mV; with the table's hard steps inside the loop through the off channels' TG b and
    TG s the transient stalls on a too small timestep.
    """
    process, vdd, temp, passive = CORNERS[name]
    top = min(STEP_TOP, vdd)
    lines = study.header(f"channel change {name}", process, vdd, temp)
    lines += [f".lib cornerCAP.lib cap_{passive}", f".include {NETLIST}", OPTIONS, study.subcircuits(point)]
    wave = [(0, 0), (STEP_UP, 0), (STEP_UP + EDGE, top), (STEP_DOWN, top), (STEP_DOWN + EDGE, 0)]
    lines.append(f"vsrc src 0 {pwl(wave)}")
    vectors = ["v(src)"]
    for rails, (sign, name_sign), source in itertools.product(("kt", "ideal"), (("+", "p"), ("-", "m")), SOURCES_OHM):
        tag = f"{rails}{name_sign}{source / 1e3:g}k"
        lines += [f"rsrc_{tag} src in_{tag} {source:g}", f"cout_{tag} out_{tag} 0 {OUT_PF:g}p",
                  f"bguard_{tag} follow_{tag} 0 v = max(0, min(vdd, v(out_{tag}) {sign} "
                  f"{smooth_error(f'out_{tag}')}))",
                  f"rguard_{tag} follow_{tag} guard_{tag} 1k", f"cguard_{tag} guard_{tag} 0 1p"]
        if rails == "kt":
            lines += [f"iref_{tag} 0 ib_{tag} {IBIAS:g}",
                      f"xr_{tag} guard_{tag} vgh_{tag} vgl_{tag} ib_{tag} vdd 0 kt_rails"]
        else:
            lines += [f"bvgh_{tag} vgh_{tag} 0 v = min(vdd, v(guard_{tag}) + {vd[0]:.4f})",
                      f"bvgl_{tag} vgl_{tag} 0 v = max(0, v(guard_{tag}) - {vd[1]:.4f})"]
        nets = {"guard": f"guard_{tag}", "on": (f"vgh_{tag}", f"vgl_{tag}"),
                "off_b": (f"vgl_{tag}", f"vgh_{tag}"), "off_s": ("0", "vdd"), "wells": (f"guard_{tag}",) * 2}
        lines.append(study.selected(f"xsel_{tag}", f"in_{tag}", f"out_{tag}", nets))
        for index in range(OFF_CHANNELS):
            lines.append(f"xoff{index}_{tag} 0 out_{tag} guard_{tag} vgl_{tag} vgh_{tag} guard_{tag} vdd off")
        vectors += [f"v(out_{tag})", f"v(guard_{tag})", f"v(vgh_{tag})", f"v(vgl_{tag})"]
    return lines + control([f"tran 10n {STEP_STOP:g} 0 20n", "wrdata out.txt " + " ".join(vectors)])


def guard_load_deck(corner):
    vdd = corner[1]
    lines = header("guard load", corner)
    levels = (0.1, vdd / 2, vdd - 0.1)
    for index, level in enumerate(levels):
        lines += [f"vg{index} g{index} 0 dc {level:g} ac 1", f"iref{index} 0 ib{index} {IBIAS:g}",
                  f"xr{index} g{index} vgh{index} vgl{index} ib{index} vdd 0 kt_rails"]
        lines += [f"cgh{index} vgh{index} 0 {LOADS[corner][0]:g}", f"cgl{index} vgl{index} 0 {LOADS[corner][1]:g}"]
    analysis = []
    for frequency in FREQUENCIES:
        analysis.append(f"ac lin 1 {frequency:g} {frequency:g}")
        for index in range(len(levels)):
            analysis += [f"let c = abs(imag(i(vg{index}))) / (2 * pi * {frequency:g})",
                         f"let r = 1 / abs(real(i(vg{index})))",
                         f'echo "figure c_{index}_{frequency:g} $&c"', f'echo "figure r_{index}_{frequency:g} $&r"']
    return lines + control(analysis), levels


# report

def table(columns, rows):
    text = [columns] + rows
    widths = [max(len(str(line[index])) for line in text) for index in range(len(columns))]
    for line in text:
        print("  ".join(str(cell).rjust(width) for cell, width in zip(line, widths)))


def mv(value):
    return f"{1e3 * value:.1f}"


def batch(work, jobs):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return dict(zip(work, pool.map(lambda key: run(key, work[key]), work)))


def main():
    global NETLIST, BARE, DECAP, LOADS
    parser = argparse.ArgumentParser(prog="python studies/rails_review.py")
    parser.add_argument("--jobs", type=int, default=6, help="parallel ngspice runs, at most 6")
    args = parser.parse_args()
    if not os.environ.get("PDK_ROOT"):
        sys.exit("PDK_ROOT is not set")
    jobs = max(1, min(6, args.jobs))
    began = time.time()
    NETLIST, BARE, DECAP = render()
    study = switch_drive()
    study.CORNERS["ff_hot"] = CORNERS["ff_hot"][:3]
    design = study.Point("design", off="b", a=(24, 18, 0.13), b=(9, 12, 0.13, 0.25))
    plan = {"ron": ("tt", "ss_hot", "ff_cold", "ss_cold", "ff_hot"), "ron_low": ("ss_hot", "ss_cold"),
            "startup": ("tt", "ss_hot", "ff_cold", "ss_cold"), "droop": ("ss_hot", "ff_cold", "ff_27", "ss_cold"),
            "guard": ("tt", "ss_hot", "ff_cold"), "change": ("tt", "ss_hot", "ff_cold", "ff_27")}

    # first batch: capacitances, static sweeps, mismatch, on-resistance
    work = {}
    for name, corner in CORNERS.items():
        work[f"cap_{name}"] = capacitance_deck(corner)[0]
    for name, corner in {**CORNERS, **EXTRA_CORNERS}.items():
        work[f"sweep_{name}"] = sweep_deck(corner)
    for name, scale in MISMATCH:
        work[f"mismatch_{name}_{scale:g}"] = sweep_deck(CORNERS[name], step=0.01, mismatch=SAMPLES, scale=scale,
                                                         seed=SEEDS[name])
    for name in plan["ron"]:
        work[f"ron_ideal_{name}"] = ideal_ron_deck(study, design, name)
        work[f"ron_rails_{name}"] = ron_deck(study, design, name)
    for name in plan["ron_low"]:
        work[f"ron_rails_low_{name}"] = ron_deck(study, design, name, scale=0.8)
    trial = trial_spec(TRIAL_RATIO)
    for name in ("ss_hot", "ff_cold", "ff_27"):
        work[f"trial_{name}"] = sweep_deck(CORNERS[name], netlist=trial)
    for name, scale in TRIAL_MISMATCH:
        work[f"trial_mismatch_{name}_{scale:g}"] = sweep_deck(CORNERS[name], step=0.01, mismatch=SAMPLES, scale=scale,
                                                               seed=SEEDS[name], netlist=trial)
    found = batch(work, jobs)

    grid = capacitance_deck(CORNERS["tt"])[1]
    capacitance = {}
    for name in CORNERS:
        figures = found[f"cap_{name}"][0]
        entry = {"mim": figures["mim"]}
        for rail in LOAD:
            entry[rail] = max(figures[tag] for r, _, _, tag in grid if r == rail)
        capacitance[name] = entry
    LOADS = {corner: (capacitance[name]["vgh"], capacitance[name]["vgl"]) for name, corner in CORNERS.items()}

    # second batch: transients, the gate load as capacitors unless the devices are there
    work = {}
    for name in plan["startup"]:
        for ramp in (1e-6, 100e-6):
            work[f"startup_{name}_{ramp * 1e6:g}us"] = startup_deck(CORNERS[name], ramp)
    work["shutdown_tt_1us"] = startup_deck(CORNERS["tt"], 1e-6, down=True)
    for name in CORNERS:
        work[f"step_{name}"] = step_deck(CORNERS[name])
    droop_tags = {}
    for name in plan["droop"]:
        deck, droop_tags[name] = droop_deck(CORNERS[name])
        work[f"droop_{name}"] = deck
    guard_levels = {}
    for name in plan["guard"]:
        deck, guard_levels[name] = guard_load_deck(CORNERS[name])
        work[f"guardload_{name}"] = deck
    vds = {}
    for name in plan["change"]:
        result = sweep_results(CORNERS[name], found[f"sweep_{name}"][1], [0])[0]
        vds[name] = (sum(result["vdh"]) / 2, sum(result["vdl"]) / 2)
        work[f"change_{name}"] = change_deck(study, design, name, vds[name])
    found.update(batch(work, jobs))

    report(found, capacitance, droop_tags, guard_levels, vds, plan)
    print(f"\n# run time {time.time() - began:.0f} s with {jobs} parallel ngspice runs")


def sweep_row(name, r, marks=("", "")):
    return (name, f"{r['vdh'][0]:.3f}-{r['vdh'][1]:.3f}", f"{r['vdl'][0]:.3f}-{r['vdl'][1]:.3f}",
            f"{mv(r['low_h'][0])}@{r['low_h'][1]:.2f}{marks[0]}", f"{mv(r['low_l'][0])}@{r['low_l'][1]:.2f}{marks[0]}",
            f"{mv(min(r['high_h'][0], r['high_l'][0]))}{marks[1]}")


SWEEP_COLUMNS = ("corner", "vd_h", "vd_l", "low_h", "low_l", "high")


def report(found, capacitance, droop_tags, guard_levels, vds, plan):
    print("# written by studies/rails_review.py (ngspice 45, kit models, unextracted kt_rails of specs/obs8.yaml,")
    print("# ideal sources for GUARD and IBIAS; every figure below comes from this run)")

    print("\n## corners")
    table(("name", "process", "vdd_v", "temp_c", "passives"),
          [(name, *corner) for name, corner in {**CORNERS, **EXTRA_CORNERS}.items()])

    print("\n## gate load of eight channels and the MIM decap, small-signal at 100 kHz (pF)")
    print("# load: largest over GUARD at 0, VDD/2 and VDD with the rail's gate from 0 to VDD in VDD/6 steps,")
    print("# sources and drains on GUARD, NMOS bulk on VSS, PMOS wells on GUARD;")
    print("# VGH: on NMOS 24 and 9 um at 0.13 um, seven off TG b PMOS 12 um at 0.25 um;")
    print("# VGL: on PMOS 18 um at 0.13 um and 12 um at 0.25 um, seven off TG b NMOS 9 um at 0.13 um")
    table(("corner", "vgh_load", "vgl_load", "mim"),
          [(name, f"{c['vgh'] * 1e12:.3f}", f"{c['vgl'] * 1e12:.3f}", f"{c['mim'] * 1e12:.3f}")
           for name, c in capacitance.items()])

    print("\n## static sweep of GUARD from 0 to VDD in 5 mV steps, IBIAS 1 uA")
    print("# vd_h, vd_l: VGH - GUARD and GUARD - VGL, min and max where the rail is at least 0.1 V from its supply (V)")
    print("# low_h, low_l: worst margin over the whole sweep to VGH >= min(VDD - 10 mV, GUARD + 0.65 V + |e|)")
    print("#   and to VGL <= max(VSS + 10 mV, GUARD - 0.65 V - |e|) (mV), at the GUARD after @ (V)")
    print("# high: worst margin to Vd + |e| <= 0.8 V, either rail (mV)")
    print("# clip_h: VDD - VGH at GUARD = VDD; clip_l: VGL at GUARD = 0 (mV)")
    print("# edge_h: GUARD from which VGH is within 10 mV of VDD (V)")
    print("# edge_l: GUARD up to which VGL is within 10 mV of VSS (V)")
    print("# guard: current that the guard buffer drives into the GUARD pin at GUARD = 0, VDD/2 and VDD (nA)")
    print("# idd: largest VDD current of kt_rails, IBIAS not included (nA); vbias: largest voltage at IBIAS (V)")
    print("# the window binds low_h and low_l at ss_hot and ff_cold (marked *) and high at ff_27 (marked +)")
    rows = []
    for name, corner in {**CORNERS, **EXTRA_CORNERS}.items():
        r = sweep_results(corner, found[f"sweep_{name}"][1], [0])[0]
        marks = ("*" if name in LOW_CORNERS else "", "+" if name in HIGH_CORNERS else "")
        rows.append(sweep_row(name, r, marks) + (
            mv(r["clip_h"]), mv(r["clip_l"]), f"{r['edge_h']:.3f}", f"{r['edge_l']:.3f}",
            "/".join(f"{value:.0f}" for value in r["guard_na"]), f"{r['supply_na']:.0f}", f"{r['ibias_v']:.3f}"))
    table(SWEEP_COLUMNS + ("clip_h", "clip_l", "edge_h", "edge_l", "guard", "idd", "vbias"), rows)

    print("\n## IBIAS at 0.8, 1.2 and 0 uA (the same sweep; vdh_free: VGH - GUARD at GUARD = 0.1 V,")
    print("## vdl_free: GUARD - VGL at GUARD = VDD - 0.1 V; other columns as above)")
    rows = []
    for name in ("ss_hot", "ff_cold", "ff_27", "ss_cold", "tt"):
        results = sweep_results(CORNERS[name], found[f"sweep_{name}"][1], range(len(BIAS_SCALES)))
        for scale, r in zip(BIAS_SCALES, results):
            rows.append(sweep_row(name, r) + (f"{scale * IBIAS * 1e6:.1f}", f"{r['vd_free'][0]:.3f}",
                                              f"{r['vd_free'][1]:.3f}",
                                              "/".join(f"{value:.0f}" for value in r["guard_na"]),
                                              f"{r['supply_na']:.0f}"))
    table(SWEEP_COLUMNS + ("ibias_ua", "vdh_free", "vdl_free", "guard", "idd"), rows)

    print(f"\n## mismatch: {SAMPLES} samples of kt_rails in one run (kit mismatch sections, seed fixed per corner, so")
    print("## both IBIAS runs of a corner hold the same samples); GUARD from 0 to VDD in 10 mV steps; worst sample")
    print("## of each column; guard_mid: range over the samples of the GUARD current at VDD/2 (nA);")
    print("## sigma_h, sigma_l: standard deviation of vdh_free and vdl_free (mV)")
    rows = []
    for name, scale in MISMATCH:
        results = sweep_results(CORNERS[name], found[f"mismatch_{name}_{scale:g}"][1], range(SAMPLES))
        middle = [r["guard_na"][1] for r in results]
        worst = {"vdh": (min(r["vdh"][0] for r in results), max(r["vdh"][1] for r in results)),
                 "vdl": (min(r["vdl"][0] for r in results), max(r["vdl"][1] for r in results))}
        for key in ("low_h", "low_l", "high_h", "high_l"):
            worst[key] = min(r[key] for r in results)
        rows.append(sweep_row(name, worst) + (f"{scale * IBIAS * 1e6:.1f}", SEEDS[name],
                                              f"{min(middle):.1f}..{max(middle):.1f}",
                                              mv(stdev([r["vd_free"][0] for r in results])),
                                              mv(stdev([r["vd_free"][1] for r in results]))))
    table(SWEEP_COLUMNS + ("ibias_ua", "seed", "guard_mid", "sigma_h", "sigma_l"), rows)

    print(f"\n## trial: the mirror ratio at {TRIAL_RATIO} instead of the specification's, "
          f"{IBIAS / TRIAL_RATIO * 1e9:.0f} nA in each rail;")
    print("## the sweeps above without mismatch, and the mismatch samples above (same seeds) at the IBIAS that")
    print("## squeezes each end of the window")
    rows = []
    for name in ("ss_hot", "ff_cold", "ff_27"):
        results = sweep_results(CORNERS[name], found[f"trial_{name}"][1], range(len(BIAS_SCALES) - 1))
        for scale, r in zip(BIAS_SCALES, results):
            rows.append(sweep_row(name, r) + (f"{scale * IBIAS * 1e6:.1f}", "none"))
    for name, scale in TRIAL_MISMATCH:
        results = sweep_results(CORNERS[name], found[f"trial_mismatch_{name}_{scale:g}"][1], range(SAMPLES))
        worst = {"vdh": (min(r["vdh"][0] for r in results), max(r["vdh"][1] for r in results)),
                 "vdl": (min(r["vdl"][0] for r in results), max(r["vdl"][1] for r in results))}
        for key in ("low_h", "low_l", "high_h", "high_l"):
            worst[key] = min(r[key] for r in results)
        rows.append(sweep_row(name, worst) + (f"{scale * IBIAS * 1e6:.1f}", f"{SAMPLES} samples"))
    table(SWEEP_COLUMNS + ("ibias_ua", "mismatch"), rows)

    print("\n## on-resistance of the design point (TG a 24/18 um, TG b 9/12 um at 0.13/0.25 um), worst from 0 to 1.2 V")
    print("# in 50 mV steps over both signs of the guard error table (ohm), and the input where it falls (V)")
    print("# ideal: behavioural rails at the window's low end, Vd = 0.65 V + |e|, the deck of studies/switch_drive.py")
    print("# rails: the gates driven by kt_rails, IBIAS 1 uA, and with IBIAS 0.8 uA")
    rows = []
    for name in plan["ron"]:
        ideal, rails = found[f"ron_ideal_{name}"], found[f"ron_rails_{name}"]
        low = found.get(f"ron_rails_low_{name}")
        rows.append((name, f"{ideal[0]['ron_ohm']:.0f}", f"{worst_input(ideal[1]):.2f}",
                     f"{rails[0]['ron_ohm']:.0f}", f"{worst_input(rails[1]):.2f}",
                     f"{low[0]['ron_ohm']:.0f}" if low else "not run"))
    table(("corner", "ideal", "at", "rails", "at", "rails_0.8ua"), rows)

    print("\n## start-up: VDD from 0 in 1 us and 100 us (shutdown: from VDD to 0 in 1 us), GUARD at VSS (lo) or")
    print("## following VDD (hi), gate load as capacitors")
    print("# settle: time after VDD reaches its level until both rails stay within 10 mV of their final value (us)")
    print("# forward: largest forward bias of any rail junction during the run (V), and that junction")
    print("# guard_peak: largest GUARD current (uA)")
    rows = []
    for key in sorted(key for key in found if key.startswith(("startup", "shutdown"))):
        data = found[key][1]
        ramp = 1e-6 if key.endswith("_1us") else 100e-6
        start = ramp if key.startswith("startup") else 1e-6 + ramp
        stop = data["time"][-1]
        for tag in ("lo", "hi"):
            t_h, final_h = settle(data["time"], data[f"v(vgh_{tag})"], start, stop)
            t_l, final_l = settle(data["time"], data[f"v(vgl_{tag})"], start, stop)
            bias, junction = forward(data, tag)
            peak = max(abs(value) for value in data[f"i(vg_{tag})"])
            rows.append((key, tag, f"{max(t_h, t_l) * 1e6:.1f}", f"{final_h:.3f}", f"{final_l:.3f}", f"{bias:.3f}",
                         junction, f"{peak * 1e6:.3f}"))
    table(("run", "guard", "settle_us", "vgh_end", "vgl_end", "forward_v", "junction", "guard_peak_ua"), rows)

    print(f"\n## GUARD step from 0 to min(1.2 V, VDD) at {STEP_UP * 1e6:g} us and back at {STEP_DOWN * 1e6:g} us, "
          f"{EDGE * 1e9:g} ns edges")
    print("# slow: the rail that only the 100 nA mirror can move; dv: its move (V)")
    print("# settle: time from the edge until the rail stays within 10 mV of its value 60 us later (us), with the gate")
    print("#   load as capacitors (cap) and as devices (mos); estimate: (C_mim + C_load) dv / 100 nA (us)")
    print("# fast: settle of the other rail (us), capacitors")
    print("# gap: largest GUARD - VGH after the rising edge and VGL - GUARD after the falling edge (V), the gate")
    print("#   drive that turns the seven off TG b on")
    print("# charge: charge that the guard buffer drives into the GUARD pin in the 5 us after the edge (pC);")
    print("#   peak: largest GUARD current (uA)")
    rows = []
    for name in CORNERS:
        data = found[f"step_{name}"][1]
        times = data["time"]
        c = capacitance[name]
        for edge, stop, rail, label in ((STEP_UP, STEP_DOWN, "vgh", "up"), (STEP_DOWN, STEP_STOP, "vgl", "down")):
            t_cap, final = settle(times, data[f"v({rail}_c)"], edge, stop)
            t_mos, _ = settle(times, data[f"v({rail}_d)"], edge, stop)
            before = interpolate(times, data[f"v({rail}_c)"], edge)
            other = "vgl" if rail == "vgh" else "vgh"
            t_other, _ = settle(times, data[f"v({other}_c)"], edge, stop)
            estimate = (c["mim"] + c[rail]) * abs(final - before) / MIRROR
            if rail == "vgh":
                gap = max(g - h for t, g, h in zip(times, data["v(g_c)"], data["v(vgh_c)"]) if edge <= t < stop)
            else:
                gap = max(l - g for t, g, l in zip(times, data["v(g_c)"], data["v(vgl_c)"]) if edge <= t < stop)
            window = [(t, i) for t, i in zip(times, data["i(vg_c)"]) if edge <= t <= edge + 5e-6]
            charge = sum((t1 - t0) * (i0 + i1) / 2 for (t0, i0), (t1, i1) in zip(window, window[1:]))
            peak = max(abs(i) for _, i in window)
            rows.append((name, label, rail, f"{abs(final - before):.3f}", f"{t_cap * 1e6:.2f}", f"{t_mos * 1e6:.2f}",
                         f"{estimate * 1e6:.2f}", f"{t_other * 1e6:.2f}", f"{gap:.3f}", f"{charge * 1e12:.3f}",
                         f"{peak * 1e6:.1f}"))
    table(("corner", "edge", "slow", "dv_v", "settle_cap", "settle_mos", "estimate", "fast", "gap_v", "charge_pc",
           "peak_ua"), rows)
    worst = max(forward(found[f"step_{name}"][1], tag) for name in CORNERS for tag in ("c", "d"))
    print(f"# largest forward bias of a rail junction in the step runs: {worst[0]:.3f} V ({worst[1]})")

    print("\n## the same steps as a channel change: the source through 10 or 100 kOhm, OUT into 2 pF, one selected and")
    print("## seven off channels of the design point (off inputs on VSS), GUARD = OUT plus and minus the error table")
    print("## through 1 ns; gates from kt_rails (kt) or from ideal rails at the corner's mid-range Vd (ideal_vd)")
    print("# worst |OUT - source| over both signs of the guard error at the times after each edge (mV)")
    times_after = (0.5e-6, 2e-6, 5e-6, 10e-6, 20e-6)
    rows = []
    for name in plan["change"]:
        data = found[f"change_{name}"][1]
        times = data["time"]
        for edge, label in ((STEP_UP, "up"), (STEP_DOWN, "down")):
            for rails, source in itertools.product(("kt", "ideal"), SOURCES_OHM):
                errors = []
                for after in times_after:
                    at = edge + after
                    level = interpolate(times, data["v(src)"], at)
                    errors.append(max(abs(interpolate(times, data[f"v(out_{rails}{sign}{source / 1e3:g}k)"], at)
                                          - level) for sign in ("p", "m")))
                rows.append((name, label, f"{source / 1e3:g}", rails, f"{vds[name][0]:.3f}/{vds[name][1]:.3f}")
                            + tuple(mv(value) for value in errors))
    table(("corner", "edge", "source_kohm", "rails", "ideal_vd") + tuple(f"{after * 1e6:g}us" for after in times_after),
          rows)

    print(f"\n## {CHARGE * 1e15:.0f} fC drawn off (off) or pushed onto (on) a rail in 10 ns at {PULSE * 1e6:g} us,")
    print("## with the MIM decap and the gate load (cap) or the gate load alone (bare)")
    print("# guard: free (VGH with GUARD = 0.15 V, VGL with GUARD = VDD - 0.15 V)")
    print("#   or clip (VGH with GUARD = VDD - 0.1 V, VGL with GUARD = 0.1 V)")
    print("# dev: largest move of the rail (mV); recover: time until it stays within 10 mV of its value before (us)")
    print("# free rows: worst Vd - |e| (against 0.65 V) and worst Vd + |e| (against 0.8 V), |e| = 50 mV (V);")
    print("# clip rows: worst distance of the rail from its supply (mV)")
    rows = []
    for name, tags in droop_tags.items():
        data = found[f"droop_{name}"][1]
        times = data["time"]
        vdd = CORNERS[name][1]
        for tag, rail, level, direction, bare, scale, guard in tags:
            trace = data[f"v({rail}_{tag})"]
            before = interpolate(times, trace, PULSE - 0.1e-6)
            after = [(t, v) for t, v in zip(times, trace) if t >= PULSE]
            deviation = max(abs(v - before) for _, v in after)
            last = max((t for t, v in after if abs(v - before) > CLIP), default=PULSE)
            if level == "free":
                e = error(guard, vdd)
                vd = [(v - guard) if rail == "vgh" else (guard - v) for _, v in after]
                check = f"{min(vd) - e:.3f}/{max(vd) + e:.3f}"
            else:
                supply = vdd if rail == "vgh" else 0.0
                check = mv(max(abs(v - supply) for _, v in after))
            rows.append((name, rail, level, direction, "bare" if bare else "cap", f"{scale * IBIAS * 1e6:.1f}",
                         mv(deviation), f"{(last - PULSE) * 1e6:.2f}", check))
    table(("corner", "rail", "guard", "charge", "decap", "ibias_ua", "dev_mv", "recover_us", "check"), rows)

    print("\n## small-signal load of the rails on GUARD, gate load on: C = Im(Y)/w (pF) and R = 1/Re(Y) (Mohm)")
    rows = []
    for name, levels in guard_levels.items():
        figures = found[f"guardload_{name}"][0]
        for index, level in enumerate(levels):
            rows.append((name, f"{level:.2f}") + tuple(
                f"{figures[f'c_{index}_{f:g}'] * 1e12:.3f}/{figures[f'r_{index}_{f:g}'] / 1e6:.2f}"
                for f in FREQUENCIES))
    table(("corner", "guard_v") + tuple(f"{f:.0e}_hz" for f in FREQUENCIES), rows)


def stdev(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


if __name__ == "__main__":
    main()
