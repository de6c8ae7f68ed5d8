# the slow ramp of TG a's PMOS gate in kt_slice against kt_guard itself: the starved chain's length
# (the timer's copy of the chain follows it) against the slope of OUT and the forward bias of the
# switches' junctions at a channel change. studies/slice_ramp.py chose four devices with GUARD from
# a behavioural source at 2 V/us; kt_guard rises at 0.14 to 0.34 V/us (doc/guard.rst, Bench).
# schematic devices, kt_channel, kt_rails, kt_slice and kt_guard as drawn, ideal IBIAS of 1 uA into
# the block and 1 uA into kt_guard, 7.8 pF on OUT, 1.5 pF on GUARD for the bus and the wells
import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import guard as guard_study  # noqa: E402
from slice_ramp import CHANGE, CORNERS, block, simulate  # noqa: E402

from kirtile import netlist, sizing  # noqa: E402
from kirtile import spec as specification  # noqa: E402

FIGURES = ("forward", "rise_us", "slope", "well_us", "guard_slope", "gap_us", "out_wake")


def guard_cells(spec, changes=None, kinds=None, ratios=None):
    """kt_guard's subcircuit with its cells, with the GUARD entries in changes, the pair types in kinds (cell: type)
    and the bias mirror ratios in ratios (cell: ratio) replaced for the run."""
    mirrors = {name: (sizing.GUARD_MIRRORS[name][0], ratio, sizing.GUARD_MIRRORS[name][2])
               for name, ratio in (ratios or {}).items()}
    with guard_study.changed_cells(kinds, mirrors, changes):
        return netlist.cells(spec)["kt_guard"]


def changes_of(text):
    """GUARD changes from 'key:w/l/ng,key:w/l' (um), as entries of sizing.GUARD."""
    changes = {}
    for item in filter(None, text.split(",")):
        key, sizes = item.split(":")
        numbers = [float(value) for value in sizes.split("/")]
        entry = {"w": numbers[0], "l": numbers[1]}
        if len(numbers) > 2:
            entry["ng"] = int(numbers[2])
        changes[key] = entry
    return changes


def deck(spec, series, corner, end, changes=None, ibias=1e-6, kinds=None, rails="drawn", offset=0.0, ratios=None):
    """Channel 0 (input at VSS) to channel 1 (input at VDD), with kt_guard on GUARD."""
    process, vdd, temp = CORNERS[corner]
    res = cap = guard_study.CORNERS[corner][3]
    text = block(spec, series)
    if rails == "ideal":
        # a probe: VGH and VGL from behavioural sources at GUARD plus and minus 0.75 V, clipped at the supplies, which
        # draw no current from GUARD; kt_rails pushes about 115 nA into GUARD near VSS (doc/rails.rst, Guard load)
        drawn = "xrails GUARD VGH VGL IBIAS VDD VSS kt_rails"
        if drawn not in text:
            raise RuntimeError("the block holds no kt_rails line")
        # kt_rails stays for its mirror reference at IBIAS, which biases the slices' starved chains, on a copy of GUARD
        text = text.replace(drawn, "xrails GUARD_COPY VGH_UNUSED VGL_UNUSED IBIAS VDD VSS kt_rails\n"
                            "eguard GUARD_COPY 0 GUARD 0 1\n"
                            "bvgh VGH 0 v = min(v(VDD), v(GUARD) + 0.75)\nbvgl VGL 0 v = max(0, v(GUARD) - 0.75)")
    guard = guard_cells(spec, changes, kinds, ratios)
    lines = ["slice ramp with kt_guard", f".lib cornerMOSlv.lib mos_{process}", f".lib cornerMOShv.lib mos_{process}",
             f".lib cornerRES.lib res_{res}", f".lib cornerCAP.lib cap_{cap}", f".temp {temp}",
             ".include sg13g2_stdcell.spice", text, guard, ".options method=gear",
             f"vdd vdd 0 {vdd}", "ibias vdd ibias 1u", f"ibias_guard vdd ibias_guard {ibias:g}", f"ven en 0 {vdd}",
             "vlow low 0 0", f"vhigh high 0 {vdd}",
             f"va0 a0 0 pwl(0 0 {CHANGE:g} 0 {CHANGE + 1e-10:g} {vdd})", "va1 a1 0 0", "va2 a2 0 0",
             "cout out 0 7.8p", "cguard guard 0 1.5p", *(["xguard out guard ibias_guard vdd 0 kt_guard"] if not offset else
               # a probe: kt_guard senses OUT plus an ideal offset
               [f"boffset sensed 0 v = v(out) + {offset:g}", "xguard sensed guard ibias_guard vdd 0 kt_guard"]),
             "xblock low high " + " ".join(["high"] * 6) + " out guard a0 a1 a2 en ibias vdd 0 block",
             ".control", "set num_threads=1", f"tran 20n {end:g}",
             "let forward = vecmax(v(out) - v(guard))"]
    for index in range(2):
        node = f"xblock.x{index}"
        for junction in (f"v({node}.mid) - v(guard)", f"v({node}.mid) - v({node}.well)"):
            lines += [f"let junction = vecmax({junction})", "let forward = (forward + junction + abs(forward - junction)) / 2"]
    lines += [f"meas tran low_time when v(out)={0.1 * vdd:g} rise=1", f"meas tran high_time when v(out)={0.9 * vdd:g} rise=1",
              f"meas tran glow_time when v(guard)={0.1 * vdd:g} rise=1",
              f"meas tran ghigh_time when v(guard)={0.9 * vdd:g} rise=1",
              f"meas tran well_time when v(xblock.cw1)={vdd / 2:g} rise=1",
              # GUARD leaving VSS: OUT when GUARD has risen 20 mV
              "meas tran wake_time when v(guard)=0.02 rise=1", "meas tran out_wake find v(out) at=wake_time",
              f"meas tran out_half when v(out)={vdd / 2:g} rise=1", f"meas tran guard_half when v(guard)={vdd / 2:g} rise=1",
              "let rise_us = 1e6 * (high_time - low_time)", f"let slope = 0.8 * {vdd} / rise_us",
              f"let guard_slope = 0.8 * {vdd} / (1e6 * (ghigh_time - glow_time))",
              f"let well_us = 1e6 * (well_time - {CHANGE:g})", "let gap_us = 1e6 * (guard_half - out_half)",
              'echo "figure $&forward $&rise_us $&slope $&well_us $&guard_slope $&gap_us $&out_wake"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def marked(text, spiceinit, mark):
    """ngspice on one deck: the words after mark on each line of its output that starts with mark, the log and its
    error lines, and ngspice's exit code."""
    result = simulate(text, spiceinit, "slice_ramp_guard.", 3600)
    log = result.stdout + result.stderr
    found = [line.split()[1:] for line in result.stdout.splitlines() if line.startswith(mark + " ")]
    errors = [line for line in log.splitlines() if line.lower().startswith("error")]
    return found, log, errors, result.returncode


def failed(log):
    return RuntimeError("ngspice failed:\n" + "\n".join(log.splitlines()[-15:]))


AC_LEVELS = (0.0, 0.005, 0.02, 0.1, 0.3, 0.6)


def ac_deck(spec, corner, ibias=1e-6, kinds=None, ratios=None, changes=None):
    """GUARD over OUT, small-signal, at DC levels of OUT near VSS: every channel off (EN low), OUT from a source
    with 1 V of AC, kt_rails and the eight channels as the load."""
    process, vdd, temp = CORNERS[corner]
    res = cap = guard_study.CORNERS[corner][3]
    lines = ["kt_guard closed-loop response near VSS", f".lib cornerMOSlv.lib mos_{process}", f".lib cornerMOShv.lib mos_{process}",
             f".lib cornerRES.lib res_{res}", f".lib cornerCAP.lib cap_{cap}", f".temp {temp}",
             ".include sg13g2_stdcell.spice", block(spec, 4), guard_cells(spec, changes, kinds, ratios),
             f"vdd vdd 0 {vdd}", "ibias vdd ibias 1u", f"ibias_guard vdd ibias_guard {ibias:g}", "ven en 0 0",
             "vlow low 0 0", f"vhigh high 0 {vdd}", "va0 a0 0 0", "va1 a1 0 0", "va2 a2 0 0",
             "vout out 0 dc 0 ac 1", "cguard guard 0 1.5p", "xguard out guard ibias_guard vdd 0 kt_guard",
             "xblock low high " + " ".join(["high"] * 6) + " out guard a0 a1 a2 en ibias vdd 0 block",
             ".control", "set num_threads=1"]
    for level in AC_LEVELS:
        lines += [f"alter vout dc = {level:g}", "ac dec 20 100 100meg", "let mag = abs(v(guard))",
                  "let low = mag[0]", "meas ac peak max mag", "let f3 = -1",
                  # the -3 dB point below the response at 100 Hz; -1 where the response never falls that far
                  "let index = 0", "while index < length(mag)",
                  "  if mag[index] < 0.7071 * low", "    let f3 = real(frequency[index])", "    break", "  end",
                  "  let index = index + 1", "end",
                  f'echo "level {level:g} $&low $&f3 $&peak"']
    return "\n".join(lines + [".endc", ".end"]) + "\n"


STEP_LEVELS = (0.05, 0.2, 0.3, 0.4)
STEP_V = 0.01


def step_levels(corner):
    return list(STEP_LEVELS) + [CORNERS[corner][1] / 2]


def step_deck(spec, corner, level, kinds=None, ratios=None, changes=None):
    """The AC deck's circuit with OUT stepped up by 10 mV from level at 20 us: GUARD's overshoot above its value
    at 39.9 us, as a fraction of the step."""
    text = ac_deck(spec, corner, 1e-6, kinds, ratios, changes)
    head = text[:text.index(".control")]
    source = "vout out 0 dc 0 ac 1"
    if head.count(source) != 1:
        raise RuntimeError("the AC deck holds no single OUT source")
    head = head.replace(source, f"vout out 0 pwl(0 {level:g} 20u {level:g} 20.01u {level + STEP_V:g})")
    analysis = [".control", "set num_threads=1", "tran 5n 40u", "meas tran top max v(guard) from=20u to=40u",
                "meas tran end find v(guard) at=39.9u", f"let over = (top - end) / {STEP_V:g}", 'echo "step $&over"',
                ".endc", ".end"]
    return head + "\n".join(analysis) + "\n"


def main_step(spec, spiceinit, corners, kinds, ratios, changes, jobs):
    work = [(corner, level) for corner in corners for level in step_levels(corner)]
    texts = [step_deck(spec, corner, level, kinds, ratios, changes) for corner, level in work]

    def one(text):
        found, log, errors, code = marked(text, spiceinit, "step")
        if code != 0 or errors or len(found) != 1 or len(found[0]) != 1:
            raise failed(log)
        return float(found[0][0])

    with ThreadPoolExecutor(jobs) as pool:
        results = dict(zip(work, pool.map(one, texts)))
    print("# written by studies/slice_ramp_guard.py --step (ngspice, kit models, schematic devices): the AC run's circuit,")
    print(f"# OUT stepped up by {STEP_V * 1e3:g} mV at 20 us from each level; GUARD's largest value over its value at 39.9 us,")
    print("# as a fraction of the step (0 for no overshoot)" + (
        "; pair types changed: " + ", ".join(f"{name} {kind}" for name, kind in kinds.items()) if kinds else ""))
    print(f"{'corner':8s} " + " ".join(f"{f'{level:g} V':>8s}" for level in STEP_LEVELS) + f" {'VDD/2':>8s}")
    for corner in corners:
        print(f"{corner:8s} " + " ".join(f"{results[corner, level]:8.3f}" for level in step_levels(corner)))


def run_ac(text, spiceinit):
    """The AC deck: (level, response at 100 Hz, -3 dB frequency, peak) by level, or an error."""
    found, log, errors, code = marked(text, spiceinit, "level")
    if code != 0 or errors or len(found) != len(AC_LEVELS) or any(len(row) != 4 for row in found):
        raise failed(log)
    return [[float(value) for value in row] for row in found]


def main_ac(spec, spiceinit, corners, ibias, kinds, ratios, changes, jobs):
    texts = [ac_deck(spec, corner, ibias, kinds, ratios, changes) for corner in corners]
    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(lambda text: run_ac(text, spiceinit), texts))
    print("# written by studies/slice_ramp_guard.py --ac (ngspice, kit models, schematic devices): kt_guard's GUARD over OUT,")
    print(f"# small-signal, with every channel off, kt_rails and 1.5 pF on GUARD, {ibias * 1e6:g} uA into kt_guard's IBIAS;")
    print("# low: the response at 100 Hz; f3db: where it has fallen 3 dB below that (Hz, -1 if never); peak: its largest value"
          + ("; pair types changed: " + ", ".join(f"{name} {kind}" for name, kind in kinds.items()) if kinds else "")
          + ("; mirror ratios changed: " + ", ".join(f"{name} {ratio}" for name, ratio in ratios.items()) if ratios else "")
          + ("; sizes changed (um): " + ", ".join(f"{key} {value['w']:g}/{value['l']:g}" for key, value in changes.items())
             if changes else ""))
    print(f"{'corner':8s} {'out_v':>6s} {'low':>7s} {'f3db_hz':>10s} {'peak':>6s}")
    for corner, rows in zip(corners, results):
        for level, low, f3, peak in rows:
            print(f"{corner:8s} {level:6.3f} {low:7.3f} {f3:10.3g} {peak:6.3f}")


def input_deck(spec, ibias, kinds=None, ratios=None):
    """kt_guard alone at ff, 1.32 V and 27 C, OUT swept from a source: the largest current from OUT into the guard's
    input and the largest supply current, as the input-current row of the plan reads them."""
    return "\n".join([
        "kt_guard input and supply current", ".lib cornerMOSlv.lib mos_ff", ".lib cornerMOShv.lib mos_ff",
        ".lib cornerRES.lib res_typ", ".lib cornerCAP.lib cap_typ", ".temp 27", guard_cells(spec, None, kinds, ratios),
        "vdd vdd 0 1.32", f"ibias vdd ibias {ibias:g}", "vout out 0 0", "cguard guard 0 1.5p",
        "xguard out guard ibias vdd 0 kt_guard", ".control", "set num_threads=1", "dc vout 0 1.32 0.02",
        "let iin = abs(i(vout))", "meas dc imax max iin", "let idd = -i(vdd)", "meas dc iddmax max idd",
        'echo "input $&imax $&iddmax"', ".endc", ".end"]) + "\n"


def main_input(spec, spiceinit, currents, kinds, ratios, jobs):
    texts = [input_deck(spec, current * 1e-6, kinds, ratios) for current in currents]

    def one(text):
        found, log, errors, code = marked(text, spiceinit, "input")
        if code != 0 or errors or len(found) != 1 or len(found[0]) != 2:
            raise failed(log)
        return [float(value) for value in found[0]]

    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(one, texts))
    print("# written by studies/slice_ramp_guard.py --input (ngspice, kit models, schematic devices): kt_guard alone at ff,")
    print("# 1.32 V and 27 C with 1.5 pF on GUARD, OUT from 0 to 1.32 V in 20 mV steps; input: the largest current from OUT")
    print("# (pA, the plan allows 100); supply: the largest supply current (uA)" + (
        "; pair types changed: " + ", ".join(f"{name} {kind}" for name, kind in kinds.items()) if kinds else "") + (
        "; mirror ratios changed: " + ", ".join(f"{name} {ratio}" for name, ratio in ratios.items()) if ratios else ""))
    print(f"{'ibias':>5s} {'input_pa':>9s} {'supply_ua':>9s}")
    for current, (largest, supply) in zip(currents, results):
        print(f"{current:5g} {largest * 1e12:9.1f} {supply * 1e6:9.2f}")


def run(text, spiceinit):
    """One deck in a folder of its own: the figures of its 'figure' line, or None and the reason why ngspice
    gave none."""
    found, log, errors, code = marked(text, spiceinit, "figure")
    if code != 0 or errors or len(found) != 1 or len(found[0]) != len(FIGURES):
        stops = [log[log.index("doAnalyses"):].splitlines()[0]] if "doAnalyses" in log else []
        return None, (stops or errors or ["no figure line"])[0]
    return [float(value) for value in found[0]], ""


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--series", default="4,8,16", help="starved chain lengths, with commas")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--end", type=float, default=60e-6, help="end of each transient, s")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--pairs", default="", help="kt_guard pair types, cell:type with commas")
    parser.add_argument("--mirrors", default="", help="kt_guard bias mirror ratios, cell:ratio with commas")
    parser.add_argument("--rails", default="drawn", choices=("drawn", "ideal"),
                        help="kt_rails as drawn, or behavioural rails that draw nothing from GUARD (a probe)")
    parser.add_argument("--offset", type=float, default=0.0, help="an ideal offset added to OUT at kt_guard's input, V (a probe)")
    parser.add_argument("--ibias", default="1", help="currents into kt_guard's IBIAS, uA, with commas")
    parser.add_argument("--guard", default="", help="kt_guard changes, key:w/l/ng with commas (um)")
    parser.add_argument("--ac", action="store_true", help="the closed-loop response near VSS in place of the changes")
    parser.add_argument("--step", action="store_true", help="GUARD's overshoot after a small step of OUT near VSS")
    parser.add_argument("--input", action="store_true", help="kt_guard's input and supply current in place of the changes")
    arguments = parser.parse_args()
    root = Path(__file__).resolve().parent.parent
    spiceinit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    spec = specification.load(root / "specs" / "obs8.yaml")
    changes = changes_of(arguments.guard)
    kinds = dict(item.split(":") for item in filter(None, arguments.pairs.split(",")))
    ratios = {name: int(ratio) for name, ratio in (item.split(":") for item in filter(None, arguments.mirrors.split(",")))}
    if arguments.step:
        main_step(spec, spiceinit, arguments.corners.split(","), kinds, ratios, changes, arguments.jobs)
        return
    if arguments.ac:
        main_ac(spec, spiceinit, arguments.corners.split(","), float(arguments.ibias) * 1e-6, kinds, ratios, changes,
                arguments.jobs)
        return
    if arguments.input:
        main_input(spec, spiceinit, [float(value) for value in arguments.ibias.split(",")], kinds, ratios, arguments.jobs)
        return
    work = [(int(series), corner, float(ibias)) for ibias in arguments.ibias.split(",")
            for series in arguments.series.split(",") for corner in arguments.corners.split(",")]
    # the decks are written before the pool starts, since guard_cells changes sizing.GUARD while it runs
    texts = [deck(spec, series, corner, arguments.end, changes, ibias * 1e-6, kinds, arguments.rails, arguments.offset,
                  ratios) for series, corner, ibias in work]
    with ThreadPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(lambda text: run(text, spiceinit), texts))

    starve = sizing.STARVE
    print("# written by studies/slice_ramp_guard.py (ngspice, kit models, schematic devices, ideal IBIAS into the block "
          "and into kt_guard, kt_guard on GUARD with 1.5 pF, 7.8 pF on OUT)")
    print(f"# channel 0 (input at VSS) to channel 1 (input at VDD); each starved device {starve['w']:g}/{starve['l']:g} um;"
          " the timer's chain has the same length")
    if arguments.offset:
        print(f"# a probe: kt_guard senses OUT plus an ideal {arguments.offset * 1e3:g} mV")
    if arguments.rails == "ideal":
        print("# a probe: VGH and VGL from behavioural sources at GUARD +/- 0.75 V, clipped, drawing nothing from GUARD")
    if ratios:
        print("# kt_guard bias mirror ratios changed for this run: " + "; ".join(f"{name} {ratio}" for name, ratio in ratios.items()))
    if kinds:
        print("# kt_guard pair types changed for this run: " + "; ".join(f"{name} {kind}" for name, kind in kinds.items()))
    if changes:
        print("# kt_guard sizes changed for this run (um): " + "; ".join(
            f"{key} {value['w']:g}/{value['l']:g}" + (f", {value['ng']} fingers" if "ng" in value else "") for key, value in changes.items()))
    print("# forward: worst p+ to NWell forward bias of OUT and both channels' mid nodes (V); rise: OUT from 10 to 90 % (us);")
    print("# slope: 80 % of VDD over that time (V/us); well: the change to TG a's well switch on GUARD (us);")
    print("# guard_slope: the same slope of GUARD; gap: GUARD's crossing of VDD/2 after OUT's (us); ibias: the current")
    print("# into kt_guard's IBIAS (uA), whose mirrors scale every branch of the buffer with it (the design takes 1 uA);")
    print("# out_wake: OUT when GUARD has risen 20 mV from VSS (V)")
    print(f"{'ibias':>5s} {'series':>6s} {'corner':8s} {'forward_v':>9s} {'rise_us':>8s} {'slope_v_us':>10s} {'well_us':>8s} "
          f"{'guard_v_us':>10s} {'gap_us':>7s} {'out_wake':>8s}")
    for (series, corner, ibias), (values, reason) in zip(work, results):
        if values is None:
            print(f"{ibias:5g} {series:6d} {corner:8s} failed: {reason}")
            continue
        forward, rise, slope, well, guard_slope, gap, wake = values
        print(f"{ibias:5g} {series:6d} {corner:8s} {forward:9.3f} {rise:8.2f} {slope:10.3f} {well:8.2f} {guard_slope:10.3f} {gap:7.2f} {wake:8.3f}")


if __name__ == "__main__":
    main()
