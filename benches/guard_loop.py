import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import make_benches  # noqa: E402
from kirtile import loopgain  # noqa: E402

DECK = ROOT / "benches" / "guard_loop.sp"


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise loopgain.LoopError(f"{name} is not set")
    return value


def deck(header, netlist, corner):
    if corner not in make_benches.GUARD_LOAD_PF:
        raise loopgain.LoopError(f"no load capacitance for corner {corner}")
    capacitances = dict(zip(make_benches.GUARD_LOOP_LEVELS, make_benches.GUARD_LOAD_PF[corner]))
    title, body = DECK.read_text().split("\n", 1)
    parameters = " ".join(f"cload_{level}={value:g}p" for level, value in capacitances.items())
    return "\n".join([title, f".include {header}", f".include {netlist}", ".include kt_guard_open.spice",
                      f".param {parameters}", body])


def simulate(folder):
    kit = Path(environment("PDK_ROOT")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copy(kit, folder / ".spiceinit")
    result = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, capture_output=True, text=True, timeout=1200,
                            env={**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"})
    log = result.stdout + result.stderr
    (folder / "loop.log").write_text(log)
    errors = [line for line in log.splitlines() if line.lower().startswith("error")]
    if result.returncode != 0 or errors:
        raise loopgain.LoopError(f"ngspice exit {result.returncode}:\n" + "\n".join(errors or log.splitlines()[-20:]))


def figures(folder):
    voltage = loopgain.read_wrdata(folder / "voltage.txt")
    current = loopgain.read_wrdata(folder / "current.txt")
    frequencies = voltage["frequency"]
    if current["frequency"] != frequencies:
        raise loopgain.LoopError("the two ac runs differ in frequency")
    margins = {}
    for tag, _, _ in make_benches.guard_loop_points():
        gains = []
        for guard, feedback, amplifier, resistor in zip(voltage[f"v(guard_{tag})"], voltage[f"v(gf_{tag})"],
                                                        current[f"i(vx_{tag})"], current[f"i(vz_{tag})"]):
            gains.append(loopgain.return_ratio(-guard / feedback, -amplifier / resistor))
        margins[tag] = loopgain.margin(frequencies, gains)
    worst = loopgain.least(margins)
    lines = [f"pm_{tag}_deg = {degrees:.6g}" for tag, (_, degrees) in margins.items()]
    lines += [f"ugf_{tag}_khz = {frequency / 1e3:.6g}" for tag, (frequency, _) in margins.items()]
    return lines + [f"pm_deg = {margins[worst][1]:.6g}", f"ugf_khz = {margins[worst][0] / 1e3:.6g}"]


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    netlist = Path(environment("SIGNOFF_NETLIST"))
    opened = loopgain.open_loop(netlist.read_text(), "kt_guard", "GUARD", "INN", "rppd", "GF")
    (folder / "kt_guard_open.spice").write_text(opened)
    (folder / "loop.sp").write_text(deck(environment("SIGNOFF_HEADER"), netlist, environment("SIGNOFF_CORNER")))
    simulate(folder)
    print("\n".join(figures(folder)))


if __name__ == "__main__":
    try:
        main()
    except (loopgain.LoopError, KeyError, OSError, subprocess.TimeoutExpired) as error:
        sys.exit(f"guard_loop: {error}")
