import sys
from pathlib import Path

CHANNELS = 8
CONTROLS = ("CA", "CAN", "CB", "CBN", "CS", "CSN", "CW", "CWN")

# both ends of the Vd window, with e the guard error bound at that level
ENDS = {"vdlow": "(0.65 + {error})", "vdhigh": "(0.8 - {error})"}
SIGNS = {"plus": "+", "minus": "-"}

STAND_IN = """* GUARD, VGH and VGL come from behavioural sources until kt_guard and kt_rails exist.
* GUARD is the followed node plus and minus the guard error bound (2 mV within 0.1 V of
* a rail, 50 mV elsewhere), clipped at the rails. VGH = min(VDD, GUARD + Vd) and
* VGL = max(VSS, GUARD - Vd), at both ends of the Vd window: Vd - |e| = 0.65 V (vdlow)
* and Vd + |e| = 0.8 V (vdhigh).
"""


def error(node):
    return f"(2m + 48m*(v({node}) > 0.1001)*(v({node}) < v(vdd) - 0.1001))"


def drive(tag, node, end, sign):
    """Sources of GUARD, VGH and VGL for one sign of error and one end of the window."""
    vd = ENDS[end].format(error=error(node))
    return [f"bguard_{tag} guard_{tag} 0 v = max(0, min(v(vdd), v({node}) {SIGNS[sign]} {error(node)}))",
            f"bvgh_{tag} vgh_{tag} 0 v = min(v(vdd), v(guard_{tag}) + {vd})",
            f"bvgl_{tag} vgl_{tag} 0 v = max(0, v(guard_{tag}) - {vd})"]


def levels(tag, on):
    """Gate levels of one channel: series gates on at VGH and VGL, TG b off at VGL and VGH,
    TG s and the well switch at the rails."""
    if on:
        return {"CA": f"vgh_{tag}", "CAN": f"vgl_{tag}", "CB": f"vgh_{tag}", "CBN": f"vgl_{tag}",
                "CS": "vss", "CSN": "vdd", "CW": "vdd", "CWN": "vss"}
    return {"CA": "vss", "CAN": "vdd", "CB": f"vgl_{tag}", "CBN": f"vgh_{tag}",
            "CS": "vdd", "CSN": "vss", "CW": "vss", "CWN": "vdd"}


def tags():
    return [(f"{end}_{sign}", end, sign) for end in ENDS for sign in SIGNS]


def mux(name, inputs, selected, out, tag):
    controls = []
    for index in range(CHANNELS):
        table = levels(tag, index == selected)
        controls += [table[control] for control in CONTROLS]
    return f"{name} {' '.join(inputs + [out, f'guard_{tag}'] + controls + ['vdd', 'vss'])} kt_mux8"


def channel(name, inp, out, tag, on):
    table = levels(tag, on)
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
""" + STAND_IN + """* each channel is selected in its own pair of instances, held 1 mV above and below the
* input, so Ron is read small-signal and DC leakage cancels. off inputs sit at VSS.
* GUARD follows the input.

""" + SUPPLY + "vin in 0 0\n"


def ron_deck():
    lines = [RON_HEAD]
    analysis = [".control", "set num_threads=1", "dc vin 0 1.2 0.05"]
    for tag, end, sign in tags():
        lines += drive(tag, "in", end, sign)
    for selected in range(CHANNELS):
        for tag, _, _ in tags():
            for offset, value in (("plus", "1m"), ("minus", "-1m")):
                lines.append(f"v{offset}{selected}_{tag} out{selected}_{tag}_{offset} in {value}")
                inputs = ["in" if index == selected else "vss" for index in range(CHANNELS)]
                lines.append(mux(f"x{selected}_{tag}_{offset}", inputs, selected, f"out{selected}_{tag}_{offset}", tag))
            analysis.append(f"let ron{selected}_{tag} = 2e-3 / abs(i(vplus{selected}_{tag}) - i(vminus{selected}_{tag}))")

    # worst over signs and channels, at each end and over both
    for end in ENDS:
        names = [f"ron{selected}_{end}_{sign}" for selected in range(CHANNELS) for sign in SIGNS]
        analysis += worst_of(f"worst_{end}", names)
        analysis += [f"let top = vecmax(worst_{end})", f'echo "max_{end}_ohm = $&top"']
    for selected in range(CHANNELS):
        names = [f"ron{selected}_{tag}" for tag, _, _ in tags()]
        analysis += worst_of("channel", names) + ["let top = vecmax(channel)", f'echo "channel{selected}_max_ohm = $&top"']
    analysis += worst_of("worst", [f"worst_{end}" for end in ENDS])
    analysis += ["let ron_max = vecmax(worst)", 'echo "max_ohm = $&ron_max"',
                 "let ron_mid = worst[12]", 'echo "mid_ohm = $&ron_mid"', ".endc", ".end"]
    return "\n".join(lines) + "\n\n" + "\n".join(analysis) + "\n"


ISOLATION_HEAD = """kt_mux8 adjacent-channel isolation at 1 MHz
* written by benches/make_benches.py; edit that script, not this file
""" + STAND_IN + """* here GUARD follows VSS, the DC level of OUT. each instance selects one channel, whose
* input sits on 10 kOhm to VSS, and drives one neighbour through 10 kOhm with 1 V at 1 MHz.
* OUT is left unloaded, which is the worst case.

""" + SUPPLY

# selected channel and driven neighbour: both sides of a middle channel, and the end channels
PAIRS = ((3, 2), (3, 4), (0, 1), (7, 6))


def isolation_deck():
    lines = [ISOLATION_HEAD]
    analysis = [".control", "set num_threads=1", "ac lin 1 1meg 1meg"]
    for tag, end, sign in tags():
        lines += drive(tag, "vss", end, sign)
    for selected, neighbour in PAIRS:
        pair = f"{selected}_{neighbour}"
        lines.append(f"vsource{pair} source{pair} 0 dc 0 ac 1")
        lines.append(f"rsource{pair} source{pair} driven{pair} 10k")
        lines.append(f"rselected{pair} selected{pair} 0 10k")
        for tag, _, _ in tags():
            inputs = ["vss"] * CHANNELS
            inputs[selected] = f"selected{pair}"
            inputs[neighbour] = f"driven{pair}"
            lines.append(mux(f"x{pair}_{tag}", inputs, selected, f"out{pair}_{tag}", tag))
            analysis.append(f"let isolation{pair}_{tag} = -db(v(out{pair}_{tag}) / v(source{pair}))")
        analysis += worst_of(f"pair{pair}", [f"isolation{pair}_{tag}" for tag, _, _ in tags()], smaller)
        analysis.append(f'echo "channel{selected}_from{neighbour}_db = $&pair{pair}"')
    for end in ENDS:
        names = [f"isolation{selected}_{neighbour}_{end}_{sign}" for selected, neighbour in PAIRS for sign in SIGNS]
        analysis += worst_of(f"worst_{end}", names, smaller) + [f'echo "adjacent_{end}_db = $&worst_{end}"']
    analysis += worst_of("worst", [f"worst_{end}" for end in ENDS], smaller)
    analysis += ['echo "adjacent_db = $&worst"', ".endc", ".end"]
    return "\n".join(lines) + "\n\n" + "\n".join(analysis) + "\n"


LEAKAGE_HEAD = """kt_mux8 leakage at OUT, seven channels off and the selected input open
* written by benches/make_benches.py; edit that script, not this file
""" + STAND_IN + """* here GUARD follows OUT. channel 0 is selected with its input open. the seven off inputs
* sit at VSS or at VDD, and OUT is swept from 0 to VDD in 50 mV steps and at VDD itself.

""" + SUPPLY + "vout sweep 0 0\n"

LEVELS = ("vss", "vdd")


def leakage_cases():
    return [(f"{level}_{tag}", level, tag) for level in LEVELS for tag, _, _ in tags()]


def leakage_deck():
    lines = [LEAKAGE_HEAD]
    for tag, end, sign in tags():
        lines += drive(tag, "sweep", end, sign)
    for case, level, tag in leakage_cases():
        inputs = [f"open_{case}"] + [level] * (CHANNELS - 1)
        lines.append(f"vmeasure_{case} out_{case} sweep 0")
        lines.append(mux(f"x_{case}", inputs, 0, f"out_{case}", tag))

    def currents():
        found = [f"let leak_{case} = abs(i(vmeasure_{case}))" for case, _, _ in leakage_cases()]
        for end in ENDS:
            found += worst_of(f"worst_{end}", [f"leak_{case}" for case, _, tag in leakage_cases() if tag.startswith(end)])
        return found

    analysis = [".control", "set num_threads=1", "let supply = @vdd[dc]", "dc vout 0 $&supply 0.05"] + currents()
    analysis += ["* the last 50 mV step stops short of VDD, so VDD is run on its own",
                 "dc vout $&supply $&supply 0.05"] + currents()
    for end in ENDS:
        analysis += [f"let sweep_{end} = vecmax(dc1.worst_{end})", f"let top_{end} = vecmax(worst_{end})",
                     larger(f"total_{end}", f"sweep_{end}", f"top_{end}"),
                     f"let total_{end}_na = 1e9 * total_{end}", f'echo "total_{end}_na = $&total_{end}_na"']
    analysis += [larger("total", "total_vdlow", "total_vdhigh"), "let total_na = 1e9 * total",
                 'echo "total_na = $&total_na"']
    analysis += [larger("zero", "dc1.worst_vdlow[0]", "dc1.worst_vdhigh[0]"), "let zero_na = 1e9 * zero",
                 'echo "zero_na = $&zero_na"']
    minus = [f"leak_{case}" for case, _, tag in leakage_cases() if tag.endswith("minus")]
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


DECKS = {"channel.sp": channel_deck, "ron.sp": ron_deck, "isolation.sp": isolation_deck, "mux_leakage.sp": leakage_deck}

if __name__ == "__main__":
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "benches")
    for name, make in DECKS.items():
        (folder / name).write_text(make())
