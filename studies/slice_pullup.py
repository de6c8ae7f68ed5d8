# the pull-ups of CAN and the timer node X in kt_slice against the starved chains, at the fast and
# hot crossings of the ranges and at the corners: DC operating point of the schematic block
# (eight channels, their slices, kt_addr and kt_rails as in studies/slice_ramp.py) with channel 3
# selected, its input at 0.3 V, 1 uA forced into OUT and GUARD on OUT through an ideal follower.
# three pull-up designs: 'from VDD' (the slice before the mend: 1/0.13 um pull-ups from VDD),
# 'weak' (the same devices at 0.15/2 um) and 'drawn' (the template: pull-ups from PULL).
# also the off-state current of one 1/0.13 um PMOS from VDD, gate at VDD, drain at 1 V
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import slice_ramp  # noqa: E402

from kirtile import spec as specification  # noqa: E402

# name, MOS corner, passive corner, supply, temperature, IBIAS (uA)
CASES = (("ff_hot_low", "ff", "bcs", 1.08, 125, 1.0), ("ff_hot", "ff", "bcs", 1.32, 125, 1.0),
         ("ff_hot_ibias_low", "ff", "bcs", 1.32, 125, 0.9), ("ff_105", "ff", "bcs", 1.32, 105, 1.0),
         ("tt", "tt", "typ", 1.2, 27, 1.0), ("ss_hot", "ss", "wcs", 1.08, 125, 1.0), ("ff_cold", "ff", "bcs", 1.32, -40, 1.0))
INPUT = 0.3
DESIGNS = ("from VDD", "weak", "drawn")


def variant(text, design):
    """The block's netlist with the pull-ups of one design; refuses a netlist that does not hold the drawn one."""
    drawn = ("xtimerr X AP PULL VDD sg13_lv_pmos w=1u l=0.13u ng=1", "xcanp CAN AP PULL VDD sg13_lv_pmos w=1u l=0.13u ng=1",
             "xcanq CAN AP PULL VDD sg13_lv_pmos w=1u l=0.13u ng=1", "xpullp PULL AP VDD VDD", "xpullq PULL AP VDD VDD",
             "xpulln PULL AP VSS VSS")
    for line in drawn:
        if text.count(line) != 1:
            raise RuntimeError(f"the slice does not hold {line!r} once")
    if design == "drawn":
        return text
    size = "w=1u l=0.13u" if design == "from VDD" else "w=0.15u l=2u"
    kept = []
    for line in text.splitlines():
        if line.startswith(("xpullp ", "xpullq ", "xpulln ", "xcanq ")):
            continue
        if line.startswith(("xtimerr ", "xcanp ")):
            line = line.replace(" AP PULL VDD ", " AP VDD VDD ").replace("w=1u l=0.13u", size)
        kept.append(line)
    return "\n".join(kept) + "\n"


def deck(spec, design, process, passive, vdd, temp, ibias):
    block = variant(slice_ramp.block(spec, 4), design)
    lines = ["slice pull-ups", ".options rshunt=1e12", f".lib cornerMOSlv.lib mos_{process}", f".lib cornerCAP.lib cap_{passive}",
             f".lib cornerRES.lib res_{passive}", f".temp {temp}", ".include sg13g2_stdcell.spice", block,
             f"vdd vdd 0 {vdd}", f"ibias vdd ibias {ibias}u", f"ven en 0 {vdd}", "vlow low 0 0", f"vin in3 0 {INPUT}",
             f"va0 a0 0 {vdd}", f"va1 a1 0 {vdd}", "va2 a2 0 0", "iout 0 out 1u", "eguard guard 0 out 0 1",
             "xblock low low low in3 low low low low out guard a0 a1 a2 en ibias vdd 0 block",
             ".control", "set num_threads=1", "op",
             'echo "figure $&v(xblock.xd3.x) $&v(xblock.can3) $&v(xblock.ca3) $&v(ibias) $&v(out)"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def leakage_deck(process, vdd, temp):
    return "\n".join(["pull-up leakage", f".lib cornerMOSlv.lib mos_{process}", f".temp {temp}", f"vdd vdd 0 {vdd}",
                      "vd d 0 1.0", "xp d vdd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1", ".control", "set num_threads=1", "op",
                      "let leak = 1e9 * i(vd)", 'echo "figure $&leak"', ".endc", ".end"]) + "\n"


def figures(text, spiceinit, count):
    result = slice_ramp.simulate(text, spiceinit, prefix="slice_pullup.")
    found = [line.split()[1:] for line in result.stdout.splitlines() if line.startswith("figure ")]
    if result.returncode != 0 or len(found) != 1 or len(found[0]) != count or "error" in result.stdout.lower():
        raise RuntimeError("ngspice failed:\n" + "\n".join((result.stdout + result.stderr).splitlines()[-15:]))
    return [float(value) for value in found[0]]


def main():
    root = Path(__file__).resolve().parent.parent
    spiceinit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    spec = specification.load(root / "specs" / "obs8.yaml")
    work = [(design, case) for design in DESIGNS for case in CASES]
    with ThreadPoolExecutor(int(os.environ.get("JOBS", "4"))) as pool:
        results = list(pool.map(lambda item: figures(deck(spec, item[0], *item[1][1:]), spiceinit, 5), work))
        leaks = list(pool.map(lambda case: figures(leakage_deck(case[1], case[3], case[4]), spiceinit, 1)[0], CASES))
    print("# written by studies/slice_pullup.py (ngspice, kit models, schematic devices, ideal IBIAS, GUARD on OUT)")
    print(f"# channel 3 selected, input at {INPUT} V, 1 uA into OUT; X: the timer node, CAN and CA: TG a's gates, NB: the")
    print("# IBIAS reference at the chains' gates, Ron: (V(OUT) - input) / 1 uA; leak: one 1/0.13 um PMOS, gate and source at")
    print("# VDD, drain at 1 V, current out of the drain (nA)")
    print(f"{'design':9s} {'case':17s} {'vdd':>5s} {'temp':>5s} {'ibias':>5s} {'x_v':>6s} {'can_v':>6s} {'ca_v':>6s} {'nb_v':>6s} {'ron_ohm':>10s}")
    for (design, case), (x, can, ca, nb, out) in zip(work, results):
        print(f"{design:9s} {case[0]:17s} {case[3]:5.2f} {case[4]:5d} {case[5]:5.2f} {x:6.3f} {can:6.3f} {ca:6.3f} {nb:6.3f} "
              f"{(out - INPUT) / 1e-6:10.0f}")
    for case, leak in zip(CASES, leaks):
        print(f"leak {case[0]:17s} {leak:8.3f}")


if __name__ == "__main__":
    main()
