# where to break the loop of kt_guard: the voltage injection at R fb of studies/guard.py alone, Middlebrook's
# double injection there with the stack's devices or with their capacitance at 100 kHz as the load, and the loop
# gain read from the closed loop as v(INN) / (v(INP) - v(INN)); schematic devices, the decks of studies/guard.py
import cmath
import math
import os
import shutil
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import guard as study  # noqa: E402
import make_benches  # noqa: E402

from kirtile import loopgain  # noqa: E402

CORNERS = ("tt", "ss_hot", "ff_cold")
SWEEP = "ac dec 20 10 100meg"
METHODS = ("voltage", "devices", "capacitance", "closed")


def tags(corner):
    vdd = study.CORNERS[corner][1]
    return [(f"{level}_{case}", value, sign) for level, value in study.levels(vdd).items()
            for case, sign in (("sink", 1), ("source", -1))]


def deck(corner):
    load = make_benches.GUARD_LOADS[corner][2]
    capacitance = dict(zip(study.LOAD_POINTS, make_benches.GUARD_LOAD_PF[corner]))
    lines = study.header("loop gain broken four ways", corner)
    for tag, value, sign in tags(corner):
        level = tag.split("_")[0]
        # opened at R fb with the stack's devices, and with their capacitance
        for kind in ("devices", "capacitance"):
            name = f"{kind}_{tag}"
            lines += [f"vout_{name} out_{name} 0 {value}", f"ib_{name} vb ib_{name} {study.IBIAS}",
                      f"xg_{name} out_{name} g_{name} ib_{name} vdd 0 f_{name} kt_guard_open",
                      f"vx_{name} g_{name} j_{name} 0", f"iz_{name} 0 j_{name} dc 0 ac 0",
                      f"vz_{name} j_{name} f_{name} dc 0 ac 1", f"iload_{name} g_{name} 0 {sign * load}"]
            if kind == "devices":
                lines += study.rails(name, f"g_{name}") + study.channels(name, f"g_{name}", f"out_{name}")
            else:
                lines.append(f"cload_{name} g_{name} 0 {capacitance[level]}p")
        # closed, driven at OUT
        name = f"closed_{tag}"
        lines += [f"vout_{name} out_{name} 0 dc {value} ac 1", f"ib_{name} vb ib_{name} {study.IBIAS}",
                  f"xg_{name} out_{name} g_{name} ib_{name} vdd 0 kt_guard", f"iload_{name} g_{name} 0 {sign * load}"]
        lines += study.rails(name, f"g_{name}") + study.channels(name, f"g_{name}", f"out_{name}")

    names = [tag for tag, _, _ in tags(corner)]
    opened = [f"{kind}_{tag}" for kind in ("devices", "capacitance") for tag in names]
    analysis = [SWEEP,
                "wrdata voltage.txt " + " ".join(f"v(g_{name}) v(f_{name})" for name in opened)
                + " " + " ".join(f"v(xg_closed_{tag}.inn) v(xg_closed_{tag}.inp)" for tag in names)]
    for name in opened:
        analysis += [f"alter @vz_{name}[acmag] = 0", f"alter @iz_{name}[acmag] = 1"]
    analysis += [SWEEP, "wrdata current.txt " + " ".join(f"i(vx_{name}) i(vz_{name})" for name in opened)]
    return lines + study.control(analysis)


def closed_margin(frequencies, gains):
    """The closed-loop reading is dominated by common-mode gain at low frequency, where its phase
    turns by more than 90 degrees, so its margin is read at the first fall through unity above
    1 kHz, at the last point above unity and from the phase there alone."""
    for index in range(len(gains) - 1):
        if frequencies[index] >= 1e3 and abs(gains[index]) >= 1 > abs(gains[index + 1]):
            return frequencies[index], 180 + math.degrees(cmath.phase(gains[index]))
    raise loopgain.LoopError("closed-loop reading never falls through unity")


def margins(folder, corner):
    work = Path(folder, f"break_{corner}")
    voltage = loopgain.read_wrdata(work / "voltage.txt")
    current = loopgain.read_wrdata(work / "current.txt")
    frequencies = voltage["frequency"]
    found = {}
    for tag, _, _ in tags(corner):
        gains = {}
        for kind in ("devices", "capacitance"):
            name = f"{kind}_{tag}"
            series = [-g / f for g, f in zip(voltage[f"v(g_{name})"], voltage[f"v(f_{name})"])]
            shunt = [-x / z for x, z in zip(current[f"i(vx_{name})"], current[f"i(vz_{name})"])]
            gains[kind] = [loopgain.return_ratio(v, i) for v, i in zip(series, shunt)]
            if kind == "devices":
                gains["voltage"] = series
        gains["closed"] = [n / (p - n) for n, p in zip(voltage[f"v(xg_closed_{tag}.inn)"],
                                                         voltage[f"v(xg_closed_{tag}.inp)"])]
        found[tag] = {method: loopgain.margin(frequencies, gains[method]) for method in METHODS[:3]}
        found[tag]["closed"] = closed_margin(frequencies, gains["closed"])
    return found


def main():
    folder = tempfile.mkdtemp(prefix="guard_break.")
    try:
        study.library(folder)
        with ThreadPoolExecutor(int(os.environ.get("JOBS", "2"))) as pool:
            list(pool.map(lambda corner: study.run(f"break_{corner}", deck(corner), folder), CORNERS))
        results = {corner: margins(folder, corner) for corner in CORNERS}
    finally:
        shutil.rmtree(folder, ignore_errors=True)

    print("# written by studies/guard_break.py (ngspice, kit models, schematic devices; the decks and load of")
    print("# studies/guard.py with the DC load and load capacitance of Guard buffer, Load)")
    print()
    print("## phase margin (deg) / unity-gain frequency (kHz) of the loop broken at R fb: voltage injection alone")
    print("## with the stack's devices as the load; Middlebrook's double injection with the devices and with their")
    print("## capacitance at 100 kHz; and read from the closed loop as v(INN) / (v(INP) - v(INN)) with the devices")
    print(f"{'corner':8s} {'point':12s} " + " ".join(f"{method:>15s}" for method in METHODS))
    for corner, found in results.items():
        for tag, methods in found.items():
            cells = [f"{methods[method][1]:6.2f} / {methods[method][0] / 1e3:6.1f}" for method in METHODS]
            print(f"{corner:8s} {tag:12s} " + " ".join(f"{cell:>15s}" for cell in cells))


if __name__ == "__main__":
    main()
