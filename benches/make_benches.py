import sys
from pathlib import Path

CHANNELS = 8
CONTROLS = ("CA", "CAN", "CB", "CBN", "CS", "CSN", "CW", "CWN")

# both ends of the Vd window, with e the guard error bound at that level
ENDS = {"vdlow": "(0.65 + {error})", "vdhigh": "(0.8 - {error})"}
SIGNS = {"plus": "+", "minus": "-"}

STAND_IN = """* GUARD, VGH and VGL come from behavioural sources, since kt_channel holds no gate rails
* and kt_guard does not exist yet. GUARD is the followed node plus and minus the guard
* error bound (2 mV within 0.1 V of a rail, 50 mV elsewhere), clipped at the rails.
* VGH = min(VDD, GUARD + Vd) and VGL = max(VSS, GUARD - Vd), at both ends of the Vd
* window: Vd - |e| = 0.65 V (vdlow) and Vd + |e| = 0.8 V (vdhigh).
"""

RAILS_IN = """* GUARD comes from behavioural sources until kt_guard exists: the followed node plus and
* minus the guard error bound (2 mV within 0.1 V of a rail, 50 mV elsewhere), clipped at
* the rails. VGH and VGL come from each instance's own kt_rails, biased by 1 uA into IBIAS
* from an ideal source, and the channel controls are tied to them as the gate drivers will
* drive them.
"""


def error(node):
    return f"(2m + 48m*(v({node}) > 0.1001)*(v({node}) < v(vdd) - 0.1001))"


def drive(tag, node, end, sign):
    """Sources of GUARD, VGH and VGL for one sign of error and one end of the window."""
    vd = ENDS[end].format(error=error(node))
    return [f"bguard_{tag} guard_{tag} 0 v = max(0, min(v(vdd), v({node}) {SIGNS[sign]} {error(node)}))",
            f"bvgh_{tag} vgh_{tag} 0 v = min(v(vdd), v(guard_{tag}) + {vd})",
            f"bvgl_{tag} vgl_{tag} 0 v = max(0, v(guard_{tag}) - {vd})"]


def tags():
    return [(f"{end}_{sign}", end, sign) for end in ENDS for sign in SIGNS]


def guard(sign, node):
    """GUARD alone, for the benches whose gate rails are the block's own."""
    return f"bguard_{sign} guard_{sign} 0 v = max(0, min(v(vdd), v({node}) {SIGNS[sign]} {error(node)}))"


def levels(high, low, on, supply="vdd"):
    """Gate levels of one channel: TG a and TG b on at VGH and VGL, TG b off at VGL and VGH,
    TG s and the well switch at the supplies."""
    if on:
        return {"CA": high, "CAN": low, "CB": high, "CBN": low, "CS": "vss", "CSN": supply, "CW": supply, "CWN": "vss"}
    return {"CA": "vss", "CAN": supply, "CB": low, "CBN": high, "CS": supply, "CSN": "vss", "CW": "vss", "CWN": supply}


def mux(name, inputs, selected, out, sign):
    """One kt_mux8 with its bias source; its rails' nets carry the instance name."""
    rails = name[1:]
    controls = []
    for index in range(CHANNELS):
        table = levels(f"vgh_{rails}", f"vgl_{rails}", index == selected)
        controls += [table[control] for control in CONTROLS]
    nets = inputs + [out, f"guard_{sign}"] + controls + [f"vgh_{rails}", f"vgl_{rails}", f"ibias_{rails}", "vdd", "vss"]
    return [f"ibias_{rails} vdd ibias_{rails} 1u", f"{name} {' '.join(nets)} kt_mux8"]


def channel(name, inp, out, tag, on):
    table = levels(f"vgh_{tag}", f"vgl_{tag}", on)
    return f"{name} {inp} {out} guard_{tag} {' '.join(table[control] for control in CONTROLS)} vdd vss kt_channel"


def larger(result, first, second):
    return f"let {result} = ({first} + {second} + abs({first} - {second})) / 2"


def smaller(result, first, second):
    return f"let {result} = ({first} + {second} - abs({first} - {second})) / 2"


def worst_of(result, names, pick=larger):
    lines = [f"let {result} = {names[0]}"]
    lines += [pick(result, result, name) for name in names[1:]]
    return lines


SUPPLY = """vdd vdd 0 {vdd}
vss vss 0 0
"""

RON_HEAD = """kt_mux8 on-resistance, every channel selected in turn
* written by benches/make_benches.py; edit that script, not this file
""" + RAILS_IN + """* each channel is selected in its own pair of instances, held 1 mV above and below the
* input, so Ron is read small-signal and DC leakage cancels. off inputs sit at VSS.
* GUARD follows the input.

""" + SUPPLY + "vin in 0 0\n"


def ron_deck():
    lines = [RON_HEAD]
    analysis = [".control", "set num_threads=1", "dc vin 0 1.2 0.05"]
    lines += [guard(sign, "in") for sign in SIGNS]
    lines += ["* at -40 C the inner nodes of 32 gate rails carry femtoamperes, and the sweep's first",
              "* point does not converge at ss and 1.08 V without a shunt at every node",
              ".options rshunt=1e12"]
    for selected in range(CHANNELS):
        for sign in SIGNS:
            for offset, value in (("plus", "1m"), ("minus", "-1m")):
                lines.append(f"v{offset}{selected}_{sign} out{selected}_{sign}_{offset} in {value}")
                inputs = ["in" if index == selected else "vss" for index in range(CHANNELS)]
                lines += mux(f"x{selected}_{sign}_{offset}", inputs, selected, f"out{selected}_{sign}_{offset}", sign)
            analysis.append(f"let ron{selected}_{sign} = 2e-3 / abs(i(vplus{selected}_{sign}) - i(vminus{selected}_{sign}))")

    # worst over signs and channels
    for selected in range(CHANNELS):
        names = [f"ron{selected}_{sign}" for sign in SIGNS]
        analysis += worst_of("channel", names) + ["let top = vecmax(channel)", f'echo "channel{selected}_max_ohm = $&top"']
    analysis += worst_of("worst", [f"ron{selected}_{sign}" for selected in range(CHANNELS) for sign in SIGNS])
    analysis += ["let ron_max = vecmax(worst)", 'echo "max_ohm = $&ron_max"',
                 "let ron_mid = worst[12]", 'echo "mid_ohm = $&ron_mid"', ".endc", ".end"]
    return "\n".join(lines) + "\n\n" + "\n".join(analysis) + "\n"


ISOLATION_HEAD = """kt_mux8 adjacent-channel isolation at 1 MHz
* written by benches/make_benches.py; edit that script, not this file
""" + RAILS_IN + """* here GUARD follows VSS, the DC level of OUT. each instance selects one channel, whose
* input sits on 10 kOhm to VSS, and drives one neighbour through 10 kOhm with 1 V at 1 MHz.
* OUT is left unloaded, which is the worst case.

""" + SUPPLY

# selected channel and driven neighbour: both sides of a middle channel, and the end channels
PAIRS = ((3, 2), (3, 4), (0, 1), (7, 6))


def isolation_deck():
    lines = [ISOLATION_HEAD]
    analysis = [".control", "set num_threads=1", "ac lin 1 1meg 1meg"]
    lines += [guard(sign, "vss") for sign in SIGNS]
    for selected, neighbour in PAIRS:
        pair = f"{selected}_{neighbour}"
        lines.append(f"vsource{pair} source{pair} 0 dc 0 ac 1")
        lines.append(f"rsource{pair} source{pair} driven{pair} 10k")
        lines.append(f"rselected{pair} selected{pair} 0 10k")
        for sign in SIGNS:
            inputs = ["vss"] * CHANNELS
            inputs[selected] = f"selected{pair}"
            inputs[neighbour] = f"driven{pair}"
            lines += mux(f"x{pair}_{sign}", inputs, selected, f"out{pair}_{sign}", sign)
            analysis.append(f"let isolation{pair}_{sign} = -db(v(out{pair}_{sign}) / v(source{pair}))")
        analysis += worst_of(f"pair{pair}", [f"isolation{pair}_{sign}" for sign in SIGNS], smaller)
        analysis.append(f'echo "channel{selected}_from{neighbour}_db = $&pair{pair}"')
    analysis += worst_of("worst", [f"pair{selected}_{neighbour}" for selected, neighbour in PAIRS], smaller)
    analysis += ['echo "adjacent_db = $&worst"', ".endc", ".end"]
    return "\n".join(lines) + "\n\n" + "\n".join(analysis) + "\n"


LEAKAGE_HEAD = """kt_mux8 leakage at OUT, seven channels off and the selected input open
* written by benches/make_benches.py; edit that script, not this file
""" + RAILS_IN + """* here GUARD follows OUT. channel 0 is selected with its input open. the seven off inputs
* sit at VSS or at VDD, and OUT is swept from 0 to VDD in 50 mV steps and at VDD itself.

""" + SUPPLY + "vout sweep 0 0\n"

LEVELS = ("vss", "vdd")


def leakage_cases():
    return [(f"{level}_{sign}", level, sign) for level in LEVELS for sign in SIGNS]


def leakage_deck():
    lines = [LEAKAGE_HEAD]
    lines += [guard(sign, "sweep") for sign in SIGNS]
    for case, level, sign in leakage_cases():
        inputs = [f"open_{case}"] + [level] * (CHANNELS - 1)
        lines.append(f"vmeasure_{case} out_{case} sweep 0")
        lines += mux(f"x_{case}", inputs, 0, f"out_{case}", sign)

    def currents():
        found = [f"let leak_{case} = abs(i(vmeasure_{case}))" for case, _, _ in leakage_cases()]
        return found + worst_of("worst", [f"leak_{case}" for case, _, _ in leakage_cases()])

    analysis = [".control", "set num_threads=1", "let supply = @vdd[dc]", "dc vout 0 $&supply 0.05"] + currents()
    analysis += ["* the last 50 mV step stops short of VDD, so VDD is run on its own",
                 "dc vout $&supply $&supply 0.05"] + currents()
    analysis += ["let sweep = vecmax(dc1.worst)", "let top = vecmax(worst)", larger("total", "sweep", "top"),
                 "let total_na = 1e9 * total", 'echo "total_na = $&total_na"']
    analysis += ["let zero_na = 1e9 * dc1.worst[0]", 'echo "zero_na = $&zero_na"']
    minus = [f"leak_{case}" for case, _, sign in leakage_cases() if sign == "minus"]
    analysis += worst_of("below", minus) + ["let below_na = 1e9 * vecmax(below)",
                                            'echo "top_guard_below_na = $&below_na"', ".endc", ".end"]
    return "\n".join(lines) + "\n\n" + "\n".join(analysis) + "\n"


CHANNEL_HEAD = """kt_channel on-resistance and off leakage
* written by benches/make_benches.py; edit that script, not this file
""" + STAND_IN + """* Ron is read small-signal from two instances at +1 mV and -1 mV, so DC leakage cancels,
* with GUARD following the input. the off channel's OUT is swept from 0 to VDD with GUARD
* following OUT, and its input sits at VSS or VDD.

""" + SUPPLY


def channel_deck():
    lines = [CHANNEL_HEAD, "vin in 0 0", "vout sweep 0 0"]
    for tag, end, sign in tags():
        lines += drive(f"on_{tag}", "in", end, sign) + drive(f"off_{tag}", "sweep", end, sign)

    # on channel
    ron = []
    for tag, _, _ in tags():
        for offset, value in (("plus", "1m"), ("minus", "-1m")):
            lines.append(f"v{offset}_{tag} out_{tag}_{offset} in {value}")
            lines.append(channel(f"x{offset}_{tag}", "in", f"out_{tag}_{offset}", f"on_{tag}", True))
        ron.append(f"let ron_{tag} = 2e-3 / abs(i(vplus_{tag}) - i(vminus_{tag}))")

    # off channel
    cases = [(f"{level}_{tag}", level, tag) for level in LEVELS for tag, _, _ in tags()]
    for case, level, tag in cases:
        lines.append(f"vmeasure_{case} out_{case} sweep 0")
        lines.append(channel(f"xoff_{case}", level, f"out_{case}", f"off_{tag}", False))

    analysis = [".control", "set num_threads=1", "let supply = @vdd[dc]", "dc vin 0 1.2 0.05"] + ron
    analysis += worst_of("ron", [f"ron_{tag}" for tag, _, _ in tags()])
    analysis += ["let ron_max = vecmax(ron)", "let ron_mid = ron[12]",
                 'echo "ron_max_ohm = $&ron_max"', 'echo "ron_mid_ohm = $&ron_mid"']
    leaks = [f"let leak_{case} = abs(i(vmeasure_{case}))" for case, _, _ in cases]
    leaks += worst_of("leak", [f"leak_{case}" for case, _, _ in cases])
    analysis += ["dc vout 0 $&supply 0.05"] + leaks
    analysis += ["* the last 50 mV step stops short of VDD, so VDD is run on its own",
                 "dc vout $&supply $&supply 0.05"] + leaks
    analysis += ["let sweep = vecmax(dc2.leak)", "let top = vecmax(leak)", larger("leak_max", "sweep", "top"),
                 "let leak_max_na = 1e9 * leak_max", "let leak_zero_na = 1e9 * dc2.leak[0]",
                 'echo "leakage_max_na = $&leak_max_na"', 'echo "leakage_zero_na = $&leak_zero_na"', ".endc", ".end"]
    return "\n".join(lines) + "\n\n" + "\n".join(analysis) + "\n"


RAILS_HEAD = """kt_rails gate levels, clipping, settling and supply current
* written by benches/make_benches.py; edit that script, not this file
* GUARD is an ideal source, swept from 0 to VDD in 10 mV steps, then stepped from 0 to VDD
* and back. IBIAS is 1 uA from its own supply and the load channels have theirs, so the VDD
* current is the cell's own. eight kt_channel instances load the rails as in kt_mux8, channel
* 0 on with its input and output at GUARD, seven off. Vd is read where a rail lies at least
* 0.1 V inside the supplies, the clipped levels at GUARD = VSS and GUARD = VDD, and the knee
* where GUARD -/+ the smallest Vd lies beyond the supply.
"""

# guard steps: up at STEP_UP, down at STEP_DOWN, each rail read just before the next edge
STEP_UP = 2e-6
STEP_DOWN = 47e-6
END = 92e-6
BAND = 0.1
SETTLED = 0.01


def rails_deck():
    lines = [RAILS_HEAD, "vdd vdd 0 {vdd}", "vss vss 0 0", "vload vload 0 {vdd}", "vbias bias 0 {vdd}",
             "ibias bias ibias 1u",
             f"vguard guard 0 dc 0 pwl(0 0 {STEP_UP:g} 0 {STEP_UP + 10e-9:g} {{vdd}} {STEP_DOWN:g} {{vdd}} "
             f"{STEP_DOWN + 10e-9:g} 0)",
             "* the rails' own guard current is read in vsense, apart from the load channels' leakage",
             "vsense guard guard_rails 0",
             "xrails guard_rails vgh vgl ibias vdd vss kt_rails"]
    for index in range(CHANNELS):
        on = index == 0
        table = levels("vgh", "vgl", on, "vload")
        source = "guard" if on else "vss"
        lines.append(f"xload{index} {source} guard guard {' '.join(table[control] for control in CONTROLS)} vload vss kt_channel")

    analysis = [".control", "set num_threads=1", "let supply = @vdd[dc]", "dc vguard 0 $&supply 0.01",
                "let high = v(vgh) - v(guard)", "let low = v(guard) - v(vgl)",
                f"let free_high = v(vgh) lt (supply - {BAND})", f"let free_low = v(vgl) gt {BAND}",
                "let high_min = vecmin(high * free_high + 10 * (1 - free_high))", 'echo "vgh_vd_min_v = $&high_min"',
                "let vd = vecmax(high * free_high - 10 * (1 - free_high))", 'echo "vgh_vd_max_v = $&vd"',
                "let low_min = vecmin(low * free_low + 10 * (1 - free_low))", 'echo "vgl_vd_min_v = $&low_min"',
                "let vd = vecmax(low * free_low - 10 * (1 - free_low))", 'echo "vgl_vd_max_v = $&vd"',
                "let last = length(high) - 1",
                "let clip = 1000 * (supply - v(vgh)[last])", 'echo "vgh_clip_mv = $&clip"',
                "let clip = 1000 * v(vgl)[0]", 'echo "vgl_clip_mv = $&clip"',
                "* the knee: furthest from its supply where the rail would clip with its smallest Vd",
                "let clipped_high = (v(guard) + high_min) ge supply",
                "let knee = 1000 * vecmax((supply - v(vgh)) * clipped_high)", 'echo "vgh_knee_mv = $&knee"',
                "let clipped_low = (v(guard) - low_min) le 0",
                "let knee = 1000 * vecmax(v(vgl) * clipped_low)", 'echo "vgl_knee_mv = $&knee"',
                "* how far GUARD must pass the knee before the rail stays within 10 mV of its supply",
                f"let away_high = clipped_high * ((supply - v(vgh)) gt {SETTLED})",
                "let depth = 1000 * vecmax((v(guard) + high_min - supply) * away_high)", 'echo "vgh_clip_depth_mv = $&depth"',
                f"let away_low = clipped_low * (v(vgl) gt {SETTLED})",
                "let depth = 1000 * vecmax((low_min - v(guard)) * away_low)", 'echo "vgl_clip_depth_mv = $&depth"',
                "let current = 1e9 * vecmax(-i(vdd))", 'echo "supply_na = $&current"',
                "let current = 1e9 * vecmax(abs(i(vsense)))", 'echo "guard_load_na = $&current"',
                f"tran 20n {END:g}"]

    # settling: the last time a rail lies more than 10 mV from its level before the next edge,
    # and how far that level still moves in the 4 us before it, which must stay small
    windows = {"up": (STEP_UP, STEP_DOWN - 1e-6), "down": (STEP_DOWN, END - 1e-6)}
    settles, drifts = [], []
    for rail in ("vgh", "vgl"):
        for edge, (start, end) in windows.items():
            name = f"{rail}_{edge}"
            analysis += [f"meas tran {name}_final find v({rail}) at={end:g}",
                         f"meas tran {name}_before find v({rail}) at={end - 4e-6:g}",
                         f"let drift_{name} = 1000 * abs({name}_final - {name}_before)",
                         f"let window = (time gt {start:g}) * (time lt {end:g})",
                         f"let away = abs(v({rail}) - {name}_final) gt {SETTLED}",
                         f"let late = vecmax(time * window * away) - {start:g}",
                         larger(f"settle_{name}", "late", "0")]
            settles.append(f"settle_{name}")
            drifts.append(f"drift_{name}")
    analysis += worst_of("settle", settles) + ["let settle_us = 1e6 * settle", 'echo "settle_us = $&settle_us"']
    analysis += worst_of("drift", drifts) + ['echo "final_drift_mv = $&drift"', ".endc", ".end"]
    return "\n".join(lines) + "\n\n" + "\n".join(analysis) + "\n"


DECKS = {"channel.sp": channel_deck, "ron.sp": ron_deck, "isolation.sp": isolation_deck, "mux_leakage.sp": leakage_deck,
         "rails.sp": rails_deck}

if __name__ == "__main__":
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "benches")
    for name, make in DECKS.items():
        (folder / name).write_text(make())
