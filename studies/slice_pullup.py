# the pull-ups of CAN and the timer node X in kt_slice against the starved chains, at the fast and
# hot crossings of the ranges and at the corners. two parts, both on schematic devices:
# - the block: DC operating point of eight channels, their slices, kt_addr and kt_rails (as in
#   studies/slice_ramp.py) with channel 3 selected, its input at 0.3 V, 1 uA forced into OUT and
#   GUARD on OUT through an ideal follower, for the drawn slice and for the slice before it, whose
#   pull-ups of CAN and X were 1/0.13 um devices from VDD
# - the balance: the off current of X's pull-up, gate and source at VDD, drain at 0.1 V, drawn and
#   before, against the current of one chain of four starved devices with its gates at the IBIAS
#   reference that the block run found and its top at 0.1 V. the timer ends only while the chain
#   sinks more than the pull-up leaks. CAN's pull-up takes its source from PS, which sits at VSS
#   while the channel is on, so in the drawn slice it does not pull CAN up
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import slice_ramp  # noqa: E402

from kirtile import sizing  # noqa: E402
from kirtile import spec as specification  # noqa: E402

# name, MOS corner, passive corner, supply, temperature, IBIAS (uA)
CASES = (("ff_hot_low", "ff", "bcs", 1.08, 125, 1.0), ("ff_hot", "ff", "bcs", 1.32, 125, 1.0),
         ("ff_hot_ibias_low", "ff", "bcs", 1.32, 125, 0.9), ("ff_hot_low_ibias_low", "ff", "bcs", 1.08, 125, 0.9),
         ("ff_105", "ff", "bcs", 1.32, 105, 1.0), ("tt", "tt", "typ", 1.2, 27, 1.0), ("ss_hot", "ss", "wcs", 1.08, 125, 1.0),
         ("ff_cold", "ff", "bcs", 1.32, -40, 1.0))
INPUT = 0.3
DRAIN = 0.1
# X's pull-up of the slice before this design: the drivers' size
BEFORE = {"w": 1.0, "l": 0.13}
DESIGNS = ("before", "drawn")


def block(spec, design):
    """The block's netlist as drawn, or with the pull-ups of the slice before: CAN's 1/0.13 um
    pull-up from VDD, no PS, and X's pull-up at 1/0.13 um."""
    if design not in DESIGNS:
        raise ValueError(f"no pull-up design {design!r}")
    text = slice_ramp.block(spec, sizing.STARVE["series"])
    if design == "drawn":
        return text
    pullup = sizing.TIMER_PULLUP
    edits = {"xpull PS SEL AP VDD VSS sg13g2_nand2_2\n": "",
             "xcanp CAN AP PS VDD sg13_lv_pmos w=1u l=0.13u ng=1\n": "xcanp CAN AP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1\n",
             f"xtimerr X AP VDD VDD sg13_lv_pmos w={pullup['w']:g}u l={pullup['l']:g}u ng=1\n":
             f"xtimerr X AP VDD VDD sg13_lv_pmos w={BEFORE['w']:g}u l={BEFORE['l']:g}u ng=1\n"}
    for old, new in edits.items():
        if text.count(old) != 1:
            raise RuntimeError(f"the slice does not hold {old.strip()!r} once")
        text = text.replace(old, new)
    return text


def block_deck(text, process, passive, vdd, temp, ibias):
    lines = ["slice pull-ups", ".options rshunt=1e12", f".lib cornerMOSlv.lib mos_{process}", f".lib cornerCAP.lib cap_{passive}",
             f".lib cornerRES.lib res_{passive}", f".temp {temp}", ".include sg13g2_stdcell.spice", text,
             f"vdd vdd 0 {vdd}", f"ibias vdd ibias {ibias}u", f"ven en 0 {vdd}", "vlow low 0 0", f"vin in3 0 {INPUT}",
             f"va0 a0 0 {vdd}", f"va1 a1 0 {vdd}", "va2 a2 0 0", "iout 0 out 1u", "eguard guard 0 out 0 1",
             "xblock low low low in3 low low low low out guard a0 a1 a2 en ibias vdd 0 block",
             ".control", "set num_threads=1", "op",
             'echo "figure $&v(xblock.xd3.x) $&v(xblock.can3) $&v(xblock.ca3) $&v(ibias) $&v(out)"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def balance_deck(process, vdd, temp, nb):
    """X's pull-up as drawn, as before, and one starved chain."""
    starve = sizing.STARVE
    lines = ["pull-up against chain", f".lib cornerMOSlv.lib mos_{process}", f".temp {temp}", f"vdd vdd 0 {vdd}",
             f"vnb nb 0 {nb}", f"vdrawn drawn 0 {DRAIN}", f"vbefore before 0 {DRAIN}", f"vchain chain 0 {DRAIN}",
             f"xdrawn drawn vdd vdd vdd sg13_lv_pmos w={sizing.TIMER_PULLUP['w']}u l={sizing.TIMER_PULLUP['l']}u ng=1",
             f"xbefore before vdd vdd vdd sg13_lv_pmos w={BEFORE['w']}u l={BEFORE['l']}u ng=1"]
    nodes = ["chain"] + [f"c{index}" for index in range(1, starve["series"])] + ["0"]
    for index in range(starve["series"]):
        lines.append(f"xs{index} {nodes[index]} nb {nodes[index + 1]} 0 sg13_lv_nmos w={starve['w']}u l={starve['l']}u ng=1")
    lines += [".control", "set num_threads=1", "op", "let drawn = 1e9 * i(vdrawn)", "let before = 1e9 * i(vbefore)",
              "let chain = -1e9 * i(vchain)", 'echo "figure $&drawn $&before $&chain"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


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
    texts = {design: block(spec, design) for design in DESIGNS}
    work = [(design, case) for design in DESIGNS for case in CASES]
    with ThreadPoolExecutor(int(os.environ.get("JOBS", "4"))) as pool:
        results = list(pool.map(lambda item: figures(block_deck(texts[item[0]], *item[1][1:]), spiceinit, 5), work))
        drawn = dict(zip(work, results))
        balances = list(pool.map(lambda case: figures(balance_deck(case[1], case[3], case[4], drawn["drawn", case][3]),
                                                      spiceinit, 3), CASES))
    pullup, chain = sizing.TIMER_PULLUP, sizing.STARVE
    print("# written by studies/slice_pullup.py (ngspice, kit models, schematic devices, ideal IBIAS, GUARD on OUT)")
    print(f"# block: channel 3 selected, input at {INPUT} V, 1 uA into OUT; X: the timer node, CAN and CA: TG a's gates,")
    print("# NB: the IBIAS reference at the chains' gates, Ron: (V(OUT) - input) / 1 uA. drawn: CAN's pull-up from PS, X's")
    print(f"# {pullup['w']:g}/{pullup['l']:g} um from VDD; before: both {BEFORE['w']:g}/{BEFORE['l']:g} um from VDD")
    print(f"{'design':7s} {'case':21s} {'vdd':>5s} {'temp':>5s} {'ibias':>5s} {'x_v':>6s} {'can_v':>6s} {'ca_v':>6s} {'nb_v':>6s} "
          f"{'ron_ohm':>10s}")
    for (design, case), (x, can, ca, nb, out) in zip(work, results):
        print(f"{design:7s} {case[0]:21s} {case[3]:5.2f} {case[4]:5d} {case[5]:5.2f} {x:6.3f} {can:6.3f} {ca:6.3f} {nb:6.3f} "
              f"{(out - INPUT) / 1e-6:10.0f}")
    print(f"# balance: off current of X's pull-up (gate and source at VDD, drain at {DRAIN} V) and the current of one chain "
          f"of {chain['series']}")
    print(f"# starved {chain['w']:g}/{chain['l']:g} um devices, gates at the block's NB, top at {DRAIN} V (nA); "
          "ratio: chain over pull-up")
    print(f"{'case':21s} {'chain_na':>9s} {'drawn_na':>9s} {'ratio':>6s} {'before_na':>9s} {'ratio':>6s}")
    for case, (leak, before, sink) in zip(CASES, balances):
        print(f"{case[0]:21s} {sink:9.3f} {leak:9.3f} {sink / leak:6.2f} {before:9.3f} {sink / before:6.2f}")


if __name__ == "__main__":
    main()
