# sizing study of the slow ramp of TG a's PMOS gate in kt_slice: the starved chain's length
# against the slope of OUT and the forward bias of the switches' junctions at a channel change
# schematic devices, kt_channel, kt_rails and kt_slice as drawn, ideal IBIAS, GUARD from a
# behavioural source that follows OUT at up to 2 V/us, 7.8 pF on OUT
import os
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kirtile import netlist, sizing  # noqa: E402
from kirtile import spec as specification  # noqa: E402

CORNERS = {"tt": ("tt", 1.2, 27), "ss_hot": ("ss", 1.08, 125), "ff_cold": ("ff", 1.32, -40)}
CONTROLS = ("CA", "CAN", "CB", "CBN", "CS", "CSN", "CW", "CWN")
CHANGE = 1e-6
END = 16e-6


def block(spec, series):
    """Eight channels, their slices, the address inverters and the rails, as the planner joins them."""
    saved = dict(sizing.STARVE)
    sizing.STARVE["series"] = series
    try:
        library = netlist.cells(spec)
    finally:
        sizing.STARVE.clear()
        sizing.STARVE.update(saved)
    text = "".join(library[name] for name in ("kt_channel", "kt_rails", "kt_slice", "kt_addr"))
    lines = [".subckt block " + " ".join(f"IN{index}" for index in range(8)) + " OUT GUARD A0 A1 A2 EN IBIAS VDD VSS",
             "xaddr A0 A1 A2 EN A0N A1N A2N A3N VDD VSS kt_addr", "xrails GUARD VGH VGL IBIAS VDD VSS kt_rails"]
    for index in range(8):
        bits = [f"A{bit}" if (index >> bit) & 1 else f"A{bit}N" for bit in range(3)]
        controls = [f"{control}{index}" for control in CONTROLS]
        lines.append(f"xd{index} {' '.join(bits)} EN EN IBIAS VGH VGL {' '.join(controls)} VDD VSS kt_slice")
        lines.append(f"x{index} IN{index} OUT GUARD {' '.join(controls)} VDD VSS kt_channel")
    return text + "\n".join(lines + [".ends block"]) + "\n"


def deck(spec, series, corner):
    process, vdd, temp = CORNERS[corner]
    lines = ["slice ramp", f".lib cornerMOSlv.lib mos_{process}", ".lib cornerCAP.lib cap_typ", f".temp {temp}",
             ".include sg13g2_stdcell.spice", block(spec, series), ".options method=gear",
             f"vdd vdd 0 {vdd}", "ibias vdd ibias 1u", f"ven en 0 {vdd}", "vlow low 0 0", f"vhigh high 0 {vdd}",
             f"va0 a0 0 pwl(0 0 {CHANGE:g} 0 {CHANGE + 1e-10:g} {vdd})", "va1 a1 0 0", "va2 a2 0 0",
             "cout out 0 7.8p", "cguard guard 0 1p", "bguard 0 guard i = 1p * 2e6 * tanh((v(out) - v(guard)) / 10m)",
             "xblock low high " + " ".join(["high"] * 6) + " out guard a0 a1 a2 en ibias vdd 0 block",
             ".control", "set num_threads=1", f"tran 20n {END:g}",
             "let forward = vecmax(v(out) - v(guard))"]
    for index in range(2):
        node = f"xblock.x{index}"
        for junction in (f"v({node}.mid) - v(guard)", f"v({node}.mid) - v({node}.well)"):
            lines += [f"let junction = vecmax({junction})", "let forward = (forward + junction + abs(forward - junction)) / 2"]
    lines += [f"meas tran low_time when v(out)={0.1 * vdd:g} rise=1", f"meas tran high_time when v(out)={0.9 * vdd:g} rise=1",
              f"meas tran well_time when v(xblock.cw1)={vdd / 2:g} rise=1",
              "let rise_us = 1e6 * (high_time - low_time)", f"let slope = 0.8 * {vdd} / rise_us",
              f"let well_us = 1e6 * (well_time - {CHANGE:g})",
              'echo "figure $&forward $&rise_us $&slope $&well_us"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(text, spiceinit, prefix="slice_ramp.", timeout=1800):
    """ngspice in batch mode on one deck, one thread, in a folder of its own that is removed afterwards."""
    folder = tempfile.mkdtemp(prefix=prefix)
    try:
        shutil.copy(spiceinit, os.path.join(folder, ".spiceinit"))
        Path(folder, "run.sp").write_text(text)
        return subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=timeout,
                              env={**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"})
    finally:
        shutil.rmtree(folder, ignore_errors=True)


def run(text, spiceinit):
    result = simulate(text, spiceinit)
    found = [line.split()[1:] for line in result.stdout.splitlines() if line.startswith("figure ")]
    if result.returncode != 0 or len(found) != 1 or len(found[0]) != 4:
        raise RuntimeError("ngspice failed:\n" + "\n".join((result.stdout + result.stderr).splitlines()[-15:]))
    return [float(value) for value in found[0]]


def main():
    root = Path(__file__).resolve().parent.parent
    spiceinit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    spec = specification.load(root / "specs" / "obs8.yaml")
    work = [(series, corner) for series in (1, 2, 4) for corner in CORNERS]
    with ThreadPoolExecutor(int(os.environ.get("JOBS", "3"))) as pool:
        results = list(pool.map(lambda item: run(deck(spec, *item), spiceinit), work))

    starve = sizing.STARVE
    print("# written by studies/slice_ramp.py (ngspice, kit models, schematic devices, ideal IBIAS, "
          "GUARD following OUT at up to 2 V/us, 7.8 pF on OUT)")
    print(f"# channel 0 (input at VSS) to channel 1 (input at VDD); each starved device {starve['w']:g}/{starve['l']:g} um")
    print("# forward: worst p+ to NWell forward bias of OUT and both channels' mid nodes; rise: OUT from 10 to 90 %;")
    print("# slope: 80 % of VDD over that time; well: the change to TG a's well switch on GUARD")
    print(f"{'series':>6s} {'corner':8s} {'forward_v':>9s} {'rise_us':>8s} {'slope_v_us':>10s} {'well_us':>8s}")
    for (series, corner), (forward, rise, slope, well) in zip(work, results):
        print(f"{series:6d} {corner:8s} {forward:9.3f} {rise:8.2f} {slope:10.2f} {well:8.2f}")


if __name__ == "__main__":
    main()
