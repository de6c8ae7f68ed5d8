import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kirtile.models import package  # noqa: E402

CHANNELS = 8
BITS = 3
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
* the rails. each instance has its own kt_rails, biased by 1 uA into IBIAS from an ideal
* source, and selects its channel through A0 to A2 with EN high.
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


def address(selected):
    """Address pins and EN of a static selection."""
    return ["vdd" if (selected >> bit) & 1 else "vss" for bit in range(BITS)] + ["vdd"]


def mux(name, inputs, selected, out, sign, select=None, guard_net=None):
    """One kt_mux8 with its bias source; its rails' nets carry the instance name."""
    rails = name[1:]
    nets = inputs + [out, guard_net or f"guard_{sign}"] + (select or address(selected))
    nets += [f"vgh_{rails}", f"vgl_{rails}", f"ibias_{rails}", "vdd", "vss"]
    return [f"ibias_{rails} vdd ibias_{rails} 1u", f"{name} {' '.join(nets)} kt_mux8"]


def channel(name, inp, out, tag, on):
    table = levels(f"vgh_{tag}", f"vgl_{tag}", on)
    return f"{name} {inp} {out} guard_{tag} {' '.join(table[control] for control in CONTROLS)} vdd vss kt_channel"


def larger(result, first, second):
    return f"let {result} = ({first} + {second} + abs({first} - {second})) / 2"


def smaller(result, first, second):
    return f"let {result} = ({first} + {second} - abs({first} - {second})) / 2"


def worst_of(result, names, pick=larger):
    """The worst of names, through numbered partials, so that a name that failed to evaluate
    breaks the chain instead of leaving an earlier value in place."""
    lines = [f"let {result}_0 = {names[0]}"]
    lines += [pick(f"{result}_{index}", f"{result}_{index - 1}", name) for index, name in enumerate(names[1:], 1)]
    return lines + [f"let {result} = {result}_{len(names) - 1}"]


SUPPLY = """vdd vdd 0 {vdd}
vss vss 0 0
"""

RON_STEP = 0.1

RON_HEAD = """kt_mux8 on-resistance, every channel selected in turn
* written by benches/make_benches.py; edit that script, not this file
""" + RAILS_IN + """* four instances, held 1 mV above and below the input at both signs of the guard error,
* so Ron is read small-signal and DC leakage cancels. the control section selects every
* channel in turn through vchannel, which sets the address and routes the swept input to
* that channel, whose input is swept from 0 to 1.2 V in 0.1 V steps. off inputs sit at VSS.
* GUARD follows the input.

""" + SUPPLY + "vin in 0 0\nvchannel channel 0 0\n"


# KLU solves the DC and AC stack benches' large matrices several times faster than the default
# solver: benches/isolation.sp on the extracted kt_mux8 took 42 s at tt against about 3.5 minutes.
# the transient benches keep the default, since with KLU the time step collapsed in qinj.sp at
# ss_hot when the slices' timers ended, and so does benches/ron.sp, whose operating point KLU
# did not find with the ron_quarter fault at ss_hot
KLU = ".options klu"


def selector(bit):
    """Address bit of the channel that vchannel names."""
    value = "(v(channel) + 0.5)"
    return f"ba{bit} a{bit} 0 v = v(vdd) * (floor({value} / {2 ** bit}) - 2 * floor({value} / {2 ** (bit + 1)}))"


def ron_deck():
    lines = [RON_HEAD]
    lines += [selector(bit) for bit in range(BITS)]
    lines += [f"bin{index} in{index} 0 v = v(in) * (abs(v(channel) - {index}) < 0.5)" for index in range(CHANNELS)]
    lines += [guard(sign, "in") for sign in SIGNS]
    lines += ["* at -40 C the inner nodes of the gate rails carry femtoamperes, and the sweep's first",
              "* point does not converge at ss and 1.08 V without a shunt at every node",
              ".options rshunt=1e12"]
    inputs = [f"in{index}" for index in range(CHANNELS)]
    select = [f"a{bit}" for bit in range(BITS)] + ["vdd"]
    for sign in SIGNS:
        for offset, value in (("plus", "1m"), ("minus", "-1m")):
            lines.append(f"v{offset}_{sign} out_{sign}_{offset} in {value}")
            lines += mux(f"x{sign}_{offset}", inputs, 0, f"out_{sign}_{offset}", sign, select)

    # one sweep a channel, each in its own plot dc1 to dc8
    analysis = [".control", "set num_threads=1"]
    for selected in range(CHANNELS):
        analysis += [f"alter vchannel = {selected}", f"dc vin 0 1.2 {RON_STEP:g}"]
        analysis += [f"let ron{selected}_{sign} = 2e-3 / abs(i(vplus_{sign}) - i(vminus_{sign}))" for sign in SIGNS]

    # worst over signs and channels
    def swept(selected, sign):
        return f"dc{selected + 1}.ron{selected}_{sign}"

    for selected in range(CHANNELS):
        names = [swept(selected, sign) for sign in SIGNS]
        analysis += worst_of(f"channel{selected}", names) + [f"let top{selected} = vecmax(channel{selected})",
                                                             f'echo "channel{selected}_max_ohm = $&top{selected}"']
    analysis += worst_of("worst", [swept(selected, sign) for selected in range(CHANNELS) for sign in SIGNS])
    analysis += ["let ron_max = vecmax(worst)", 'echo "max_ohm = $&ron_max"',
                 f"let ron_mid = worst[{round(0.6 / RON_STEP)}]", 'echo "mid_ohm = $&ron_mid"', ".endc", ".end"]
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
    lines = [ISOLATION_HEAD, KLU]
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
    # without the shunts KLU found the matrix singular at ss_hot and ff_cold on the extraction of the
    # slice with PS and xwelld; the shunts add about 1 fA a node against the tenths of a nanoampere read
    lines = [LEAKAGE_HEAD, KLU, SHUNT]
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


LEAKAGE_GUARD_HEAD = """kt_mux8 leakage at OUT with kt_guard, seven channels off and the selected input open
* written by benches/make_benches.py; edit that script, not this file
* each kt_mux8 has its own kt_guard beside it, which senses OUT and drives GUARD, so no source
* sits on GUARD. kt_mux8 and kt_guard are each biased by 1 uA into IBIAS from an ideal source.
* channel 0 is selected with its input open, the seven off inputs sit at VSS or at VDD, and OUT
* is swept from 0 to VDD in 50 mV steps and at VDD itself. the current at OUT includes the
* guard's input current, which is also read on its own through vsense.

""" + SUPPLY + "vout sweep 0 0\n"


def guard_buffer(name, out, guard_net):
    """One kt_guard with its own 1 uA bias source."""
    return [f"ibias_{name} vdd ibias_{name} 1u", f"x{name} {out} {guard_net} ibias_{name} vdd vss kt_guard"]


def leakage_guard_deck():
    lines = [LEAKAGE_GUARD_HEAD, KLU]
    for level in LEVELS:
        inputs = [f"open_{level}"] + [level] * (CHANNELS - 1)
        lines += [f"vmeasure_{level} out_{level} sweep 0", f"vsense_{level} out_{level} sense_{level} 0"]
        lines += mux(f"x_{level}", inputs, 0, f"out_{level}", None, guard_net=f"guard_{level}")
        lines += guard_buffer(f"guard_{level}", f"sense_{level}", f"guard_{level}")

    def currents():
        found = []
        for level in LEVELS:
            found += [f"let leak_{level} = abs(i(vmeasure_{level}))", f"let input_{level} = abs(i(vsense_{level}))",
                      f"let error_{level} = abs(v(guard_{level}) - v(sweep))"]
        found += worst_of("worst", [f"leak_{level}" for level in LEVELS])
        found += worst_of("input", [f"input_{level}" for level in LEVELS])
        return found + worst_of("error", [f"error_{level}" for level in LEVELS])

    analysis = [".control", "set num_threads=1", "let supply = @vdd[dc]", "dc vout 0 $&supply 0.05"] + currents()
    analysis += ["* the last 50 mV step stops short of VDD, so VDD is run on its own",
                 "dc vout $&supply $&supply 0.05"] + currents()
    for result, name, scale, unit in (("total", "worst", "1e9", "na"), ("guard_input", "input", "1e9", "na"),
                                      ("guard_error", "error", "1e3", "mv")):
        analysis += [f"let {result}_sweep = vecmax(dc1.{name})", f"let {result}_top = vecmax({name})",
                     larger(result, f"{result}_sweep", f"{result}_top"), f"let {result}_{unit} = {scale} * {result}",
                     f'echo "{result}_{unit} = $&{result}_{unit}"']
    analysis += ["let zero_na = 1e9 * dc1.worst[0]", 'echo "zero_na = $&zero_na"',
                 "let top_na = 1e9 * vecmax(worst)", 'echo "top_na = $&top_na"', ".endc", ".end"]
    return "\n".join(lines) + "\n\n" + "\n".join(analysis) + "\n"


def least_with(result, names, companions):
    """The least of names, through numbered partials as in worst_of, and for each companion
    (label and one value a name) the value that belongs to the least. a tie keeps the earlier."""
    lines = [f"let {result}_0 = {names[0]}"] + [f"let {label}_0 = {values[0]}" for label, values in companions.items()]
    for index, name in enumerate(names[1:], 1):
        take, before = f"{result}_take{index}", index - 1
        lines += [f"let {take} = {name} lt {result}_{before}",
                  f"let {result}_{index} = {take} * {name} + (1 - {take}) * {result}_{before}"]
        lines += [f"let {label}_{index} = {take} * {values[index]} + (1 - {take}) * {label}_{before}"
                  for label, values in companions.items()]
    last = len(names) - 1
    return lines + [f"let {result} = {result}_{last}"] + [f"let {label} = {label}_{last}" for label in companions]


BANDWIDTH_LEVELS = {"low": "0.1", "mid": "{vdd/2}", "high": "{vdd-0.1}"}
BANDWIDTH_CHANNEL = 0
BONDWIRE_MM = 5.0
BOARD_LOAD_PF = 2.0
# R sec of the pad cell, about 500 ohm at tt, until kt_pad12 draws its own
R_SEC = {"w": "2e-6", "l": "3.6e-6"}
# the path's resistance and capacitance are read where the load still draws little current
BANDWIDTH_SWEEP = "ac dec 20 100k 100meg"
BANDWIDTH_READ = 1e5


def ac_guard(tag, sign, source, out):
    """GUARD at the DC level of source plus or minus the error bound, and with the ac part of out."""
    return (f"bguard_{tag} guard_{tag} 0 v = max(0, min(v(vdd), v({source}) {SIGNS[sign]} {error(source)}))"
            f" + v({out}) - v({source})")


def package_pin():
    return package.largest_shunt(package.read_pins())


def bandwidth_cases():
    return [(f"{level}_{sign}", level, sign) for level in BANDWIDTH_LEVELS for sign in SIGNS]


def bandwidth_head():
    pin = package_pin()
    return """kt_mux8 -3 dB bandwidth through R sec and a package pin into 2 pF
* written by benches/make_benches.py; edit that script, not this file
""" + RAILS_IN + f"""* here GUARD follows OUT. nothing loads OUT at DC, so it sits at the input, and GUARD
* takes its DC level and error bound from the input and its ac part from OUT. read from
* OUT alone, the bound's step at 0.1 V lay at the low level's operating point, which was
* then not found. channel {BANDWIDTH_CHANNEL} is selected, its input driven by an ideal source at 0.1 V,
* VDD/2 or VDD - 0.1 V with 1 V of ac, one instance for each level and sign of the guard
* error. the off inputs sit at VSS. OUT reaches the pad through R sec, a kit rppd resistor
* of {float(R_SEC['w']) * 1e6:g} by {float(R_SEC['l']) * 1e6:g} um (about 500 ohm at tt) standing in for the pad cell's, then a {BONDWIRE_MM:g} mm
* bondwire at 1 nH/mm and the PGA132 pin with the largest C1 + C2, pins
* {' '.join(map(str, pin.pins))} of Table A-3 in "Substrate Noise Coupling Analysis in 0.18 um
* Silicon Germanium (SiGe) and Silicon on Insulator (SOI) Processes", and {BOARD_LOAD_PF:g} pF at the
* board end. the pad cell's ESD devices and the guard buffer's input are left out. f3db is
* read where the board end lies 3 dB below the input. at {BANDWIDTH_READ / 1e3:g} kHz the real part
* of the input less OUT over the input current gives Ron, OUT less PAD over the current
* into the pin gives R sec, and the imaginary part of the input current gives the
* capacitance that the input charges.

""" + SUPPLY


def bandwidth_deck():
    pin = package_pin()
    lines = [bandwidth_head(), KLU, package.pin_subcircuit("pga132_pin", pin, BONDWIRE_MM).rstrip("\n")]
    for case, level, sign in bandwidth_cases():
        inputs = ["vss"] * CHANNELS
        inputs[BANDWIDTH_CHANNEL] = f"in_{case}"
        lines += [f"vin_{case} in_{case} 0 dc {BANDWIDTH_LEVELS[level]} ac 1",
                  ac_guard(case, sign, f"in_{case}", f"out_{case}")]
        lines += mux(f"x_{case}", inputs, BANDWIDTH_CHANNEL, f"out_{case}", sign, guard_net=f"guard_{case}")
        lines += [f"xrsec_{case} out_{case} pad_{case} vss rppd w={R_SEC['w']} l={R_SEC['l']} b=0",
                  f"vpad_{case} pad_{case} die_{case} 0",
                  f"xpin_{case} die_{case} board_{case} 0 pga132_pin",
                  f"cboard_{case} board_{case} 0 {BOARD_LOAD_PF:g}p"]

    # the sweep's first point lies at BANDWIDTH_READ
    analysis = [".control", "set num_threads=1", BANDWIDTH_SWEEP]
    for case, _, _ in bandwidth_cases():
        current = f"(-i(vin_{case}))"
        analysis += [f"meas ac f3db_{case} when vdb(board_{case})=-3 fall=1",
                     f"let switch_{case} = (v(in_{case}) - v(out_{case})) / {current}",
                     f"let secondary_{case} = (v(out_{case}) - v(pad_{case})) / i(vpad_{case})",
                     f"let admittance_{case} = {current} / v(in_{case})",
                     f"let ron_{case} = real(switch_{case}[0])",
                     f"let rsec_{case} = real(secondary_{case}[0])",
                     f"let path_{case} = ron_{case} + rsec_{case}",
                     f"let cap_{case} = imag(admittance_{case}[0]) / (2 * pi * {BANDWIDTH_READ:g})"]

    # worst over signs at each level, then over levels
    for level in BANDWIDTH_LEVELS:
        cases = [case for case, each, _ in bandwidth_cases() if each == level]
        analysis += worst_of(f"f3db_{level}", [f"f3db_{case}" for case in cases], smaller)
        analysis += [f"let f3db_{level}_mhz = 1e-6 * f3db_{level}", f'echo "f3db_{level}_mhz = $&f3db_{level}_mhz"']
    cases = [case for case, _, _ in bandwidth_cases()]
    analysis += least_with("least", [f"f3db_{case}" for case in cases],
                           {f"{kind}_at": [f"{kind}_{case}" for case in cases] for kind in ("path", "ron", "rsec", "cap")})
    analysis += ["let f3db_mhz = 1e-6 * least", 'echo "f3db_mhz = $&f3db_mhz"',
                 'echo "path_ohm = $&path_at"', 'echo "ron_ohm = $&ron_at"', 'echo "rsec_ohm = $&rsec_at"',
                 "let cap_pf = 1e12 * cap_at", 'echo "cap_pf = $&cap_pf"', ".endc", ".end"]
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
                "let high_max = vecmax(high * free_high - 10 * (1 - free_high))", 'echo "vgh_vd_max_v = $&high_max"',
                "let low_min = vecmin(low * free_low + 10 * (1 - free_low))", 'echo "vgl_vd_min_v = $&low_min"',
                "let low_max = vecmax(low * free_low - 10 * (1 - free_low))", 'echo "vgl_vd_max_v = $&low_max"',
                "let last = length(high) - 1",
                "let clip_high = 1000 * (supply - v(vgh)[last])", 'echo "vgh_clip_mv = $&clip_high"',
                "let clip_low = 1000 * v(vgl)[0]", 'echo "vgl_clip_mv = $&clip_low"',
                "* the knee: furthest from its supply where the rail would clip with its smallest Vd",
                "let clipped_high = (v(guard) + high_min) ge supply",
                "let knee_high = 1000 * vecmax((supply - v(vgh)) * clipped_high)", 'echo "vgh_knee_mv = $&knee_high"',
                "let clipped_low = (v(guard) - low_min) le 0",
                "let knee_low = 1000 * vecmax(v(vgl) * clipped_low)", 'echo "vgl_knee_mv = $&knee_low"',
                "* how far GUARD must pass the knee before the rail stays within 10 mV of its supply",
                f"let away_high = clipped_high * ((supply - v(vgh)) gt {SETTLED})",
                "let depth_high = 1000 * vecmax((v(guard) + high_min - supply) * away_high)",
                'echo "vgh_clip_depth_mv = $&depth_high"',
                f"let away_low = clipped_low * (v(vgl) gt {SETTLED})",
                "let depth_low = 1000 * vecmax((low_min - v(guard)) * away_low)", 'echo "vgl_clip_depth_mv = $&depth_low"',
                "let supply_current = 1e9 * vecmax(-i(vdd))", 'echo "supply_na = $&supply_current"',
                "let guard_current = 1e9 * vecmax(abs(i(vsense)))", 'echo "guard_load_na = $&guard_current"',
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
                         f"let window_{name} = (time gt {start:g}) * (time lt {end:g})",
                         f"let away_{name} = abs(v({rail}) - {name}_final) gt {SETTLED}",
                         f"let late_{name} = vecmax(time * window_{name} * away_{name}) - {start:g}",
                         larger(f"settle_{name}", f"late_{name}", "0")]
            settles.append(f"settle_{name}")
            drifts.append(f"drift_{name}")
    analysis += worst_of("settle", settles) + ["let settle_us = 1e6 * settle", 'echo "settle_us = $&settle_us"']
    analysis += worst_of("drift", drifts) + ['echo "final_drift_mv = $&drift"', ".endc", ".end"]
    return "\n".join(lines) + "\n\n" + "\n".join(analysis) + "\n"


def crossing(result, level, sense, start, end):
    """Time at which level first crosses zero in sense (rise or fall) between start and end,
    interpolated between the time points on either side, and the time step between them. a
    level that lies past zero already before start, or never gets there, divides by zero,
    which fails the line and every line that reads the result."""
    past, before_past = ("gt", "le") if sense == "rise" else ("lt", "ge")
    return [f"let level_{result} = {level}",
            f"let past_{result} = (level_{result} {past} 0) * (time gt {start:.9g}) * (time lt {end:.9g})",
            f"let after_{result} = vecmin(time * past_{result} + (1 - past_{result}))",
            f"let before_{result} = vecmax(time * (time lt after_{result}))",
            f"let late_{result} = mean(level_{result} * (time eq after_{result})) / mean(time eq after_{result})",
            f"let early_{result} = mean(level_{result} * (time eq before_{result})) / mean(time eq before_{result})",
            f"let span_{result} = after_{result} - before_{result}",
            f"let {result} = before_{result} + span_{result} * early_{result} / (early_{result} - late_{result})"
            f" / (early_{result} {before_past} 0)"]


def slewed_guard(tag, out):
    """GUARD following OUT within a few mV, its slew limited to 2 V/us."""
    return [f"cguard_{tag} guard_{tag} 0 1p",
            f"bguard_{tag} 0 guard_{tag} i = 1p * {GUARD_SLEW:g} * tanh((v({out}) - v(guard_{tag})) / 10m)"]


def overdrive(channel, gate, first_node, second_node, prefix="xmux."):
    """How far a transmission gate of a channel lies past conducting at all: the larger of its
    NMOS gate over the lower of its two terminals and the higher terminal over its PMOS gate,
    less 0.25 V. it is positive while the gate conducts."""
    low = f"(({first_node} + {second_node} - abs({first_node} - {second_node})) / 2)"
    high = f"(({first_node} + {second_node} + abs({first_node} - {second_node})) / 2)"
    nmos, pmos = (f"v({prefix}{control.lower()}{channel})" for control in GATE_PAIRS[gate])
    return (f"(({nmos} - {low} + {high} - {pmos} + abs({nmos} - {low} - {high} + {pmos})) / 2"
            f" - {ON_LEVEL})")


def conducts(channel, gate, first_node, second_node, prefix="xmux."):
    """1 while a transmission gate of a channel conducts at all."""
    return f"({overdrive(channel, gate, first_node, second_node, prefix)} gt 0)"


def terminals(channel, source, guard_net, out="v(out)", prefix="xmux."):
    """Nodes on either side of TG a, TG b and TG s of one channel."""
    mid = f"v({prefix}x{channel}.mid)"
    return {"a": (f"v({source})", mid), "b": (mid, out), "s": (mid, f"v({guard_net})")}


def connected(channel, source, guard_net):
    """1 while both series gates of a channel conduct at all."""
    nodes = terminals(channel, source, guard_net)
    return f"{conducts(channel, 'a', *nodes['a'])} * {conducts(channel, 'b', *nodes['b'])}"


def pwl(points):
    return "pwl(" + " ".join(f"{time:.9g} {value}" for time, value in points) + ")"


# the inner nodes of the starved chains carry almost no charge, and with the trapezoidal
# rule the time step collapsed at a decode glitch
GEAR = ".options method=gear"
GUARD_SLEW = 2e6
ON_LEVEL = 0.25
GATE_PAIRS = {"a": ("CA", "CAN"), "b": ("CB", "CBN"), "s": ("CS", "CSN")}
EDGE = 100e-12
SKEW = 2e-9
LEAD = 100e-12

DECODER_HEAD = """kt_mux8 decoder timing, channel changes and junction forward bias
* written by benches/make_benches.py; edit that script, not this file
* stand-ins until kt_guard and the pad cell exist: GUARD follows OUT through a behavioural
* source whose slew is limited to 2 V/us, and OUT carries 7.8 pF for the pad and its package
* pin. IBIAS is 1 uA from an ideal source. IN0 and IN3 sit at VSS, IN4 and IN7 at VDD and the
* others at VDD/2. the address moves from 3 to 4 (A2 first, through 7), from 4 to 0, and from
* 0 to 7 (A0 first, through 1 and 3), each bit 2 ns after the one before, then EN falls and
* rises again. a transmission gate conducts once its NMOS gate lies 0.25 V above the lower of
* its terminals or its PMOS gate 0.25 V below the higher. every p+ to NWell junction of the
* switches is watched: TG a's diffusions against its switched well, TG b's and TG s's against
* GUARD, and the well switch's against VDD. each step of the sequence is timed where it
* crosses its threshold, interpolated between time points: a gate's overdrive past 0.25 V,
* TG a's NMOS gate at half of VGH and the well switch's control at half the supply. each step
* must lead the next by more than 0.1 ns, and the time points on either side of its crossing
* must come no later than those around the next step's. chgtol and trtol are tightened so
* that the time step resolves the slice's last steps.
"""

# start, old channel, new channel, order of the address bits
CHANGES = ((1e-6, 3, 4, (2, 0, 1)), (11e-6, 4, 0, (2,)), (21e-6, 0, 7, (0, 1, 2)))
EN_OFF = 31e-6
EN_ON = 33e-6
DECODER_END = 43e-6
DECODER_INPUTS = {0: "vss", 3: "vss", 4: "vdd", 7: "vdd"}
# the slice's logic nodes hold about a femtocoulomb each, and with the default chgtol of 1e-14
# (and still at 3e-16) the time step crossed the timer's last edges, TG a's NMOS gate and the
# well switch, in one step of 4 ns at tt
DECODER_CHARGE = ".options chgtol=1e-16"
# even so, at ff_cold it crossed the squaring inverters, both delay cells, CA and CW in one step
# of 4 ns, and the interpolated crossings put the well switch 40 to 50 ps before TG a's NMOS gate.
# with trtol at 1 rather than 7 the steps there are 10 ps or less and the well follows by 0.5 ns
DECODER_STEP = ".options trtol=1"


def decoder_nets():
    """The net on each input of the decoder benches' kt_mux8: its own source, or VDD/2."""
    return [f"in{channel}" if channel in DECODER_INPUTS else "mid" for channel in range(CHANNELS)]


def decoder_sources():
    return [f"vin{channel} in{channel} 0 {{{'vdd' if level == 'vdd' else 0}}}" for channel, level in DECODER_INPUTS.items()]


def decoder_en(off, on):
    """EN high at the operating point, falling at off and rising again at on."""
    return ["ven en 0 " + pwl([(0, "{vdd}"), (off, "{vdd}"), (off + EDGE, 0), (on, 0), (on + EDGE, "{vdd}")])]


def decoder_mux():
    """kt_mux8 of the decoder benches, with 7.8 pF on OUT and GUARD following OUT."""
    select = [f"a{bit}" for bit in range(BITS)] + ["en"]
    return ["cout out 0 7.8p"] + slewed_guard("out", "out") + [
        f"xmux {' '.join(decoder_nets())} out guard_out {' '.join(select)} vgh vgl ibias vdd vss kt_mux8"]


def decoder_deck():
    first_channel = CHANGES[0][1]
    lines = [DECODER_HEAD, SUPPLY.rstrip("\n"), "vmid mid 0 {vdd/2}", "ibias vdd ibias 1u"]
    lines += decoder_sources()

    # address bits with their skew, and EN
    for bit in range(BITS):
        value = (first_channel >> bit) & 1
        points = [(0, value)]
        for start, old, new, order in CHANGES:
            if bit in order:
                time = start + SKEW * order.index(bit)
                value = (new >> bit) & 1
                points += [(time, 1 - value), (time + EDGE, value)]
        lines.append(f"va{bit} a{bit} 0 " + pwl([(time, f"{{{value}*vdd}}") for time, value in points]))
    lines += decoder_en(EN_OFF, EN_ON) + decoder_mux()

    analysis = [GEAR, DECODER_CHARGE, DECODER_STEP, ".control", "set num_threads=1", "let supply = @vdd[dc]",
                f"tran 10n {DECODER_END:g}"]

    # forward bias of every p+ to NWell junction
    nets = decoder_nets()
    junctions = ["v(out) - v(guard_out)", "v(guard_out) - v(vdd)"]
    for channel in range(CHANNELS):
        node = f"xmux.x{channel}"
        junctions += [f"v({nets[channel]}) - v({node}.well)", f"v({node}.mid) - v({node}.well)",
                      f"v({node}.mid) - v(guard_out)", f"v({node}.well) - v(vdd)"]
    names = []
    for index, junction in enumerate(junctions):
        analysis.append(f"let junction{index} = vecmax({junction})")
        names.append(f"junction{index}")
    analysis += worst_of("forward", names) + ['echo "fwd_max_v = $&forward"']

    # channels connected at once
    analysis.append("let count = " + " + ".join(connected(channel, nets[channel], "guard_out")
                                                 for channel in range(CHANNELS)))
    analysis += ["let most = vecmax(count)", 'echo "overlap_channels = $&most"']

    # charge drawn from the newly selected input
    charges = []
    ends = [start for start, _, _, _ in CHANGES[1:]] + [EN_OFF]
    for (start, old, new, _), end in zip(CHANGES, ends):
        if new in DECODER_INPUTS:
            name = f"charge{old}_{new}"
            analysis += [f"meas tran {name} integ i(vin{new}) from={start:g} to={end:g}",
                         f"let {name}_pc = 1e12 * abs({name})", f'echo "charge_{old}_to_{new}_pc = $&{name}_pc"']
            charges.append(f"{name}_pc")
    analysis += worst_of("charge", charges) + ['echo "charge_pc = $&charge"']

    # step delays of the last channel, from the EN edges
    channel = CHANGES[-1][2]
    analysis += sequence(channel, nets[channel], EN_OFF, EN_ON, DECODER_END)
    analysis += [".endc", ".end"]
    return "\n".join(lines) + "\n\n" + "\n".join(analysis) + "\n"


def sequence(channel, source, en_off, en_on, end):
    """Lines that time each step of one channel's turn-off and turn-on from the EN edges at
    en_off and en_on, up to end, and judge their order."""
    nodes = terminals(channel, source, "guard_out")
    drive = {gate: overdrive(channel, gate, *nodes[gate]) for gate in GATE_PAIRS}
    # TG a's NMOS joins at the top of the range too, where it cannot conduct, so its drive is read
    nmos_a = f"v(xmux.ca{channel}) - v(vgh) / 2"
    well = f"v(xmux.cw{channel}) - supply / 2"
    off = {"b": (drive["b"], "fall"), "a": (drive["a"], "fall"), "well": (well, "fall"), "s": (drive["s"], "rise")}
    on = {"s": (drive["s"], "fall"), "b": (drive["b"], "rise"), "a": (drive["a"], "rise"), "a_nmos": (nmos_a, "rise"),
          "well": (well, "rise")}
    analysis = []
    for edge, steps, time, stop in (("off", off, en_off, en_on), ("on", on, en_on, end)):
        for step, (level, sense) in steps.items():
            analysis += crossing(f"{edge}_{step}", level, sense, time, stop)
            unit, scale = ("us", 1e6) if step in ("well", "a_nmos") and edge == "on" else ("ns", 1e9)
            analysis += [f"let delay_{edge}_{step} = {scale:g} * ({edge}_{step} - {time + EDGE / 2:.9g})",
                         f'echo "{edge}_{step}_{unit} = $&delay_{edge}_{step}"']

    # each step must lead the next by the margin, and the time points around its crossing must
    # both come no later than the first point around the next one's. two steps inside one time
    # step would otherwise be ordered by the interpolation alone
    for edge, steps in (("off", off), ("on", on)):
        names = [f"{edge}_{step}" for step in steps]
        terms = [f"(({later} - {earlier}) gt {LEAD:g})" for earlier, later in zip(names, names[1:])]
        terms += [f"(before_{later} ge after_{earlier})" for earlier, later in zip(names, names[1:])]
        analysis += [f"let order_{edge} = " + " * ".join(terms), f'echo "order_{edge} = $&order_{edge}"']
    return analysis


TURN_ON_HEAD = """kt_mux8 turn-off and turn-on of one channel with IBIAS 10 % low
* written by benches/make_benches.py; edit that script, not this file
* for the rows at the fast and hot crossings of the ranges, where the starved chains' few
* nanoamperes meet the largest leakage of the slice's pull-ups. one kt_mux8 as in
* benches/decoder.sp (7.8 pF on OUT, GUARD following OUT at up to 2 V/us, IN0 and IN3 at VSS,
* IN4 and IN7 at VDD, the others at VDD/2), but IBIAS is 0.9 uA. channel 7 is selected with EN
* high at the operating point; EN falls at 0.2 us and rises again at 1.2 us, and the run ends
* 9 us later. each step of channel 7 is timed as in benches/decoder.sp, so a step that never
* comes, the end of the timer among them, fails its line and voids the run. the order rows
* hold each step to the same margin. x_end_v is the timer node at the end of the run. a shunt
* of 1 TOhm at every node lets the operating point converge at ss, 1.08 V and -40 C.
"""
TURN_ON_BIAS = "0.9u"
TURN_ON_CHANNEL = 7
TURN_ON_OFF = 0.2e-6
TURN_ON_ON = 1.2e-6
TURN_ON_END = TURN_ON_ON + 9e-6
# studies/crossings.sh runs this bench at the crossings of the ranges; at ss, 1.08 V and -40 C its operating
# point was not found (gmin and source stepping failed) without a shunt at every node, as in benches/ron.sp.
# 1 TOhm draws about 1 pA a node against the nanoamperes of the starved chains
TURN_ON_SHUNT = ".options rshunt=1e12"


def turn_on_deck():
    lines = [TURN_ON_HEAD, SUPPLY.rstrip("\n"), "vmid mid 0 {vdd/2}", f"ibias vdd ibias {TURN_ON_BIAS}"]
    lines += decoder_sources()
    lines += [f"va{bit} a{bit} 0 {{{(TURN_ON_CHANNEL >> bit) & 1}*vdd}}" for bit in range(BITS)]
    lines += decoder_en(TURN_ON_OFF, TURN_ON_ON) + decoder_mux()

    analysis = [GEAR, DECODER_CHARGE, DECODER_STEP, TURN_ON_SHUNT, ".control", "set num_threads=1",
                "let supply = @vdd[dc]", f"tran 10n {TURN_ON_END:g}"]
    analysis += sequence(TURN_ON_CHANNEL, decoder_nets()[TURN_ON_CHANNEL], TURN_ON_OFF, TURN_ON_ON, TURN_ON_END)
    analysis += [f"let x_end = v(xmux.xd{TURN_ON_CHANNEL}.x)[length(time) - 1]", 'echo "x_end_v = $&x_end"', ".endc", ".end"]
    return "\n".join(lines) + "\n\n" + "\n".join(analysis) + "\n"


QINJ_HEAD = """kt_mux8 charge injection into 1 pF
* written by benches/make_benches.py; edit that script, not this file
* stand-in until kt_guard exists: each GUARD follows its OUT through a behavioural source
* whose slew is limited to 2 V/us. IBIAS is 1 uA from an ideal source for each instance.
* three instances hold their inputs at VSS, VDD/2 and VDD, every input on its own source, so
* that OUT starts at its input and each input's charge is read apart. EN is low at the start
* with channel 3 addressed, and OUT is set to its input for the operating point only. EN
* rises at 0.2 us, the address moves to channel 4 at 10 us and EN falls at 20 us.
* each turn-on is read from 10 ns before its edge to 9 us after it, past the slice's last
* step (TG a's well to GUARD, 7 us after the edge at ss_hot). over that window the bench
* reads the charge drawn from the newly selected input, the charge returned into the
* deselected one, and the largest OUT less its input times 1 pF. a slice whose last step
* comes later than 8 us after the edge fails its measure. every charge includes the input's
* DC current (leakage and gate tunnelling) over the window, and the row takes it as drawn.
* its DC share, the input's mean current over the last 1 us of the window times the window,
* is printed beside it, and max_less_dc_fc is the worst with that share taken off. the
* charge drawn from 0.2 us before the last step to 0.2 us after it is printed as the step.
* after the falling EN OUT floats, and its step is the change from 10 ns before the edge to
* 0.5 us after it, with the leakage drift of the next 0.5 us printed beside it. max_fc is
* the largest magnitude of every step, charge and OUT less its input, drifts and DC shares
* left out. trtol is tightened as in benches/decoder.sp.
"""

QINJ_LEVELS = {"low": "0", "mid": "{vdd/2}", "high": "{vdd}"}
QINJ_FIRST = 3
QINJ_SECOND = 4
QINJ_ON = 0.2e-6
QINJ_CHANGE = 10e-6
QINJ_OFF = 20e-6
QINJ_LEAD = 10e-9
QINJ_WINDOW = 9e-6
QINJ_SETTLED = 1e-6
QINJ_STEP = 0.2e-6
QINJ_READ_FLOATING = 0.5e-6
QINJ_END = QINJ_OFF + 2 * QINJ_READ_FLOATING + 0.2e-6


def qinj_deck():
    lines = [QINJ_HEAD, SUPPLY.rstrip("\n"), "vhalf half 0 {vdd/2}"]
    lines.append("ven en 0 " + pwl([(0, 0), (QINJ_ON, 0), (QINJ_ON + EDGE, "{vdd}"), (QINJ_OFF, "{vdd}"),
                                    (QINJ_OFF + EDGE, 0)]))
    for bit in range(BITS):
        before, after = (QINJ_FIRST >> bit) & 1, (QINJ_SECOND >> bit) & 1
        lines.append(f"va{bit} a{bit} 0 " + pwl([(0, f"{{{before}*vdd}}"), (QINJ_CHANGE, f"{{{before}*vdd}}"),
                                                  (QINJ_CHANGE + EDGE, f"{{{after}*vdd}}")]))
    select = [f"a{bit}" for bit in range(BITS)] + ["en"]
    for level, value in QINJ_LEVELS.items():
        inputs = [f"in_{level}_{channel}" for channel in range(CHANNELS)]
        lines += [f"vin_{level}_{channel} in_{level}_{channel} 0 {value}" for channel in range(CHANNELS)]
        lines += [f"cout_{level} out_{level} 0 1p", f".ic v(out_{level})={value}"]
        # the charge of inputs 3 and 4 accumulates on 1 pF, in mV per fC returned into the source.
        # integrating the source current afterwards was off by 4 fC across the timer's step,
        # since the capacitor is integrated by the simulator's own method and the vector is not
        for channel in (QINJ_FIRST, QINJ_SECOND):
            node = f"charge_{level}_{channel}"
            lines += [f"f{node} 0 {node} vin_{level}_{channel} 1", f"c{node} {node} 0 1p", f".ic v({node})=0"]
        lines += slewed_guard(level, f"out_{level}")
        lines += mux(f"x_{level}", inputs, QINJ_FIRST, f"out_{level}", level, select, f"guard_{level}")

    # at ff_cold, once two delay cells followed channel 4's squaring inverter, the default trtol
    # ended the run on a time step too small at 13.54 us
    analysis = [GEAR, DECODER_STEP, ".control", "set num_threads=1", f"tran 10n {QINJ_END:g}"]
    sizes, drawn, shares, peaks, net = [], [], [], [], []
    for level in QINJ_LEVELS:
        out = f"v(out_{level})"

        # turn-on edges, with OUT held by the new channel once it conducts
        for edge, time, new, old in (("on", QINJ_ON, QINJ_FIRST, None), ("change", QINJ_CHANGE, QINJ_SECOND, QINJ_FIRST)):
            name = f"{edge}_{level}"
            start, end = time - QINJ_LEAD, time + QINJ_WINDOW
            analysis += [f"meas tran {name}_last when v(x_{level}.cw{new})=v(half) rise=1 from={time:g}"
                         f" to={end - QINJ_SETTLED:g}",
                         f"let {name}_last_us = 1e6 * ({name}_last - {time:g})",
                         f'echo "{name}_last_us = $&{name}_last_us"']

            # charge from the sources, positive when drawn from the new input or returned into the old
            sources = [("drawn", new, -1)] + ([("returned", old, 1)] if old is not None else [])
            for measure, channel, sense in sources:
                node = f"v(charge_{level}_{channel})"
                analysis += [f"meas tran {name}_{measure}_start find {node} at={start:g}",
                             f"meas tran {name}_{measure}_settled find {node} at={end - QINJ_SETTLED:g}",
                             f"meas tran {name}_{measure}_end find {node} at={end:g}",
                             f"let {name}_{measure} = {sense}e3 * ({name}_{measure}_end - {name}_{measure}_start)",
                             f"let {name}_{measure}_dc = {sense}e3 * ({name}_{measure}_end - {name}_{measure}_settled)"
                             f" * {(end - start) / QINJ_SETTLED:g}",
                             f"let {name}_{measure}_less = {name}_{measure} - {name}_{measure}_dc",
                             f'echo "{name}_{measure}_fc = $&{name}_{measure}"',
                             f'echo "{name}_{measure}_dc_fc = $&{name}_{measure}_dc"']
                sizes.append(f"abs({name}_{measure})")
                net.append(f"abs({name}_{measure}_less)")
            # across TG a's NMOS step at the timer and the well switch after it
            node = f"v(charge_{level}_{new})"
            analysis += [f"let {name}_step_from = {name}_last - {QINJ_STEP:g}",
                         f"let {name}_step_to = {name}_last + {QINJ_STEP:g}",
                         f"meas tran {name}_step_start find {node} at=$&{name}_step_from",
                         f"meas tran {name}_step_end find {node} at=$&{name}_step_to",
                         f"let {name}_step = -1e3 * ({name}_step_end - {name}_step_start)",
                         f'echo "{name}_step_fc = $&{name}_step"']
            drawn.append(f"abs({name}_drawn)")
            shares.append(f"abs({name}_drawn_dc)")

            # OUT less the new input, its extreme of either sign
            analysis += [f"let {name}_gap = ({out} - v(in_{level}_{new})) * (time ge {start:g}) * (time le {end:g})",
                         f"let {name}_top = vecmax({name}_gap)",
                         f"let {name}_bottom = vecmin({name}_gap)",
                         f"let {name}_peak = 1e3 * ({name}_top * ({name}_top ge -{name}_bottom)"
                         f" + {name}_bottom * ({name}_top lt -{name}_bottom))",
                         f'echo "{name}_peak_fc = $&{name}_peak"']
            sizes.append(f"abs({name}_peak)")
            net.append(f"abs({name}_peak)")
            peaks.append(f"abs({name}_peak)")

        # falling EN, OUT floating
        read = QINJ_OFF + QINJ_READ_FLOATING
        analysis += [f"meas tran before_{level} find {out} at={QINJ_OFF - QINJ_LEAD:g}",
                     f"meas tran read_{level} find {out} at={read:g}",
                     f"meas tran later_{level} find {out} at={read + QINJ_READ_FLOATING:g}",
                     f"let off_{level} = 1e3 * (read_{level} - before_{level})",
                     f"let drift_{level} = 1e3 * (later_{level} - read_{level})",
                     f'echo "off_{level}_fc = $&off_{level}"', f'echo "drift_{level}_fc = $&drift_{level}"']
        sizes.append(f"abs(off_{level})")
        net.append(f"abs(off_{level})")

    # TG a's PMOS gate level on the turn-on at VDD, for the hand calculation
    analysis += [f"meas tran vgl_high find v(vgl__high) at={QINJ_ON + QINJ_WINDOW:g}", 'echo "vgl_high_v = $&vgl_high"']

    for result, names in (("largest", sizes), ("drawn_max", drawn), ("dc_max", shares), ("peak_max", peaks),
                          ("less_dc", net)):
        analysis += [f"let {result}_size{index} = {name}" for index, name in enumerate(names)]
        analysis += worst_of(result, [f"{result}_size{index}" for index in range(len(names))])
    analysis += ['echo "max_fc = $&largest"', 'echo "drawn_max_fc = $&drawn_max"', 'echo "dc_max_fc = $&dc_max"',
                 'echo "peak_max_fc = $&peak_max"', 'echo "max_less_dc_fc = $&less_dc"', ".endc", ".end"]
    return "\n".join(lines) + "\n\n" + "\n".join(analysis) + "\n"


GUARD_DC_HEAD = """kt_guard error over OUT and OUT-side input current
* written by benches/make_benches.py; edit that script, not this file
* three kt_guard instances follow one ideal source at OUT, each with 1 uA into IBIAS from its
* own ideal source. GUARD carries no load on the first, sinks the DC load on the second and
* sources it on the third. the DC load is ten times the input-side leakage of seven off
* channels plus 150 nA for kt_rails (Guard buffer, Load), keyed by supply and temperature:
{loads}
* any other supply and temperature gives no load, and the run fails. one dc sweep of an
* index sets OUT through a table, rising at every supply: from 0 in 1 mV steps to 5 mV and
* in 5 mV steps to 0.1 V, in 50 mV steps held at VDD - 0.1 V once a step reaches it, then in
* 5 mV steps and over the last 5 mV in 1 mV steps to VDD - 1 mV. separate sweeps would each
* start from an operating point of their own, which takes longer than the sweep. the error
* is GUARD - OUT, and its least and greatest are read near VSS (OUT <= 0.1 V), near VDD
* (VDD - 0.1 V <= OUT < VDD) and elsewhere, over every instance. a band without points
* fails the run. the input current is the current out of each OUT pin, worst magnitude over
* every point and instance, and input_zero_pa its signed value on the unloaded instance at
* OUT = 0. offset_low_mv and offset_high_mv are the unloaded instance's error at 0.05 V and
* VDD - 0.05 V.

"""

# supply, temperature and DC load (A) of the guard buffer, with the small-signal capacitance of
# the stack's load at 100 kHz, OUT low, mid and high (pF), both from Guard buffer, Load
GUARD_LOADS = {"tt": (1.2, 27, 260e-9), "ss_hot": (1.08, 125, 1060e-9), "ff_cold": (1.32, -40, 184e-9),
               "ff_27": (1.32, 27, 1056e-9)}
GUARD_LOAD_PF = {"tt": (1.10, 0.47, 1.01), "ss_hot": (0.91, 0.49, 0.82), "ff_cold": (1.30, 0.52, 1.23),
                 "ff_27": (1.12, 0.66, 1.06)}
GUARD_CASES = {"none": 0, "sink": 1, "source": -1}
GUARD_BANDS = ("low", "high", "mid")
GUARD_BAND = 0.1
# band edges are widened by 1 uV, so that a point that lands a rounding off an edge keeps its band
BAND_EDGE = 1e-6
GUARD_COARSE = 0.05
# at -40 C the guard's weak-inversion nodes carry femtoamperes, and without a shunt at every node
# the operating point at OUT = 0 was not found at ff_cold in one extraction of two, and in
# another a sweep point at 1 mV settled with GUARD 0.75 V above OUT. the shunts draw about 1 fA
SHUNT = ".options rshunt=1e15"
GUARD_TOP = 1.32
GUARD_CLOSEST = 0.001
GUARD_OFFSETS = {"low": (0.05, 0), "high": (-0.05, 1)}


def guard_points():
    """OUT of each sweep point as (volts, multiple of VDD, least distance below VDD), in rising
    order at every supply: 1 mV, then 5 mV steps up to 0.1 V, 50 mV steps held at VDD - 0.1 V once
    they reach it, then 5 mV and over the last 5 mV 1 mV steps up to VDD - 1 mV."""
    edge = [0.001, 0.002, 0.003, 0.004] + [round(0.005 * step, 6) for step in range(1, 20)]
    coarse = [round(step * GUARD_COARSE, 6) for step in range(round(GUARD_BAND / GUARD_COARSE),
                                                              round(GUARD_TOP / GUARD_COARSE) + 1)]
    return ([(0.0, 0, GUARD_BAND)] + [(value, 0, GUARD_BAND) for value in edge + coarse]
            + [(-distance, 1, GUARD_CLOSEST) for distance in [GUARD_BAND] + edge[::-1]])


def pwl_table(points, column):
    pairs = [f"{index}, {point[column]:g}" for index, point in enumerate(points)]
    rows = [", ".join(pairs[start:start + 10]) for start in range(0, len(pairs), 10)]
    return ",\n+ ".join(rows)


def guard_out():
    """The source of OUT: guard_points over the index."""
    points = guard_points()
    return ["vindex index 0 0",
            f"bout out 0 v = min(pwl(v(index),\n+ {pwl_table(points, 0)})\n+ + v(vdd) * pwl(v(index),\n+ {pwl_table(points, 1)}),"
            f"\n+ v(vdd) - pwl(v(index),\n+ {pwl_table(points, 2)}))"]


def guard_load():
    """The DC load (V standing for A) at the supply and temperature of the run, zero elsewhere."""
    terms = [f"{load:g}*(abs(v(vdd) - {vdd:g}) < 1m)*(abs(temper - ({temp:g})) < 0.5)"
             for vdd, temp, load in GUARD_LOADS.values()]
    return "bload load 0 v = " + " + ".join(terms)


def guard_loads_comment():
    return "\n".join(f"* {corner}: {vdd:g} V, {temp:g} C, {load * 1e9:g} nA" for corner, (vdd, temp, load)
                     in GUARD_LOADS.items())


def loaded(case, guard_net, tag=None):
    """The DC load on one GUARD net, sinking for sink and sourcing for source."""
    sign = GUARD_CASES[case]
    if sign == 0:
        return []
    return [f"bload_{tag or case} {guard_net} 0 i = {sign} * v(load)"]


def guard_dc_deck():
    lines = [GUARD_DC_HEAD.format(loads=guard_loads_comment()) + KLU, SHUNT, SUPPLY.rstrip("\n"),
             "vbias bias 0 {vdd}", guard_load()] + guard_out()
    for case in GUARD_CASES:
        lines += [f"ibias_{case} bias ibias_{case} 1u", f"vsense_{case} out in_{case} 0",
                  f"x{case} in_{case} guard_{case} ibias_{case} vdd vss kt_guard"] + loaded(case, f"guard_{case}")

    points = guard_points()
    analysis = [".control", "set num_threads=1", "let supply = @vdd[dc]", f"dc vindex 0 {len(points) - 1} 1",
                "* a run at a supply and temperature with no load of its own stops here",
                "let load_na = 1e9 * v(load)[0] / (v(load)[0] gt 0)",
                f"let band_low = v(out) le {GUARD_BAND + BAND_EDGE:g}",
                f"let band_high = (v(out) ge (supply - {GUARD_BAND + BAND_EDGE:g})) * (v(out) lt (supply - {BAND_EDGE:g}))",
                "let band_mid = (1 - band_low) * (1 - band_high)"]
    parts = {(band, end): [] for band in GUARD_BANDS for end in ("min", "max")}
    for case in GUARD_CASES:
        analysis += [f"let error_{case} = v(guard_{case}) - v(out)", f"let input_{case} = -i(vsense_{case})",
                     f"let input_max_{case} = vecmax(abs(input_{case}))"]
        # dividing by the band's presence fails a band without points
        for band in GUARD_BANDS:
            mask = f"band_{band}"
            analysis += [f"let {band}_min_{case} = vecmin(error_{case} * {mask} + 10 * (1 - {mask})) / vecmax({mask})",
                         f"let {band}_max_{case} = vecmax(error_{case} * {mask} - 10 * (1 - {mask})) / vecmax({mask})"]
            parts[(band, "min")].append(f"{band}_min_{case}")
            parts[(band, "max")].append(f"{band}_max_{case}")

    for (band, end), names in parts.items():
        analysis += worst_of(f"{band}_{end}", names, smaller if end == "min" else larger)
        analysis += [f"let {band}_{end}_mv = 1000 * {band}_{end}", f'echo "{band}_{end}_mv = $&{band}_{end}_mv"']
    analysis += worst_of("input", [f"input_max_{case}" for case in GUARD_CASES])
    analysis += ["let input_pa = 1e12 * input", 'echo "input_pa = $&input_pa"',
                 "let input_zero_pa = 1e12 * input_none[0] / (abs(v(out)[0]) lt 1e-9)",
                 'echo "input_zero_pa = $&input_zero_pa"']
    for level, (value, multiple) in GUARD_OFFSETS.items():
        index = [point[:2] for point in points].index((value, multiple))
        analysis += [f"let offset_{level}_mv = 1000 * error_none[{index}]"
                     f" / (abs(v(out)[{index}] - ({value:g} + {multiple} * supply)) lt {BAND_EDGE:g})",
                     f'echo "offset_{level}_mv = $&offset_{level}_mv"']
    analysis += ['echo "load_na = $&load_na"', ".endc", ".end"]
    return "\n".join(lines) + "\n\n" + "\n".join(analysis) + "\n"


GUARD_STEP_HEAD = """kt_guard steps of OUT with the stack's load
* written by benches/make_benches.py; edit that script, not this file
* one kt_guard with 1 uA into IBIAS from an ideal source drives kt_rails (its own 1 uA) and
* eight kt_channel as in kt_mux8: channel 0 selected with its input on OUT, seven off with
* their inputs alternately at VSS and VDD, and 0.1 pF for the GUARD bus. GUARD also sinks
* the DC load of benches/guard.sp, and sources it in a second run. OUT steps from 0 to
* min(1.2 V, VDD) at {up:g} us and back at {down:g} us, each edge 10 ns. after each edge the
* settling time is the last time that GUARD lies more than 1 mV from its level at the next
* edge, and a step that has not settled {margin:g} us before that edge fails the run. the slew
* is 80 % of GUARD's swing over the time between its 10 % and 90 % crossings. figures are the
* worst of both runs.

"""

GUARD_STEP_UP = 1e-6
GUARD_STEP_DOWN = 61e-6
GUARD_STEP_END = 91e-6
GUARD_STEP_EDGE = 10e-9
GUARD_STEP_TOP = 1.2
GUARD_STEP_SETTLED = 1e-3
GUARD_STEP_MARGIN = 5e-6
GUARD_STEP_PRINT = 0.2e-6
# the run goes on past the last reading, which a measure cannot take at the run's very end
GUARD_STEP_STOP = GUARD_STEP_END + 1e-6


def guard_load_channels(out, guard):
    """kt_rails and eight kt_channel on GUARD, as the stack loads it."""
    lines = ["ibias_rails bias ibias_rails 1u", f"xrails {guard} vgh vgl ibias_rails vdd vss kt_rails"]
    for index in range(CHANNELS):
        on = index == 0
        table = levels("vgh", "vgl", on)
        source = out if on else ("vss" if index % 2 else "vdd")
        lines.append(f"xload{index} {source} {out} {guard} {' '.join(table[control] for control in CONTROLS)} vdd vss kt_channel")
    return lines + [f"cbus {guard} vss 0.1p"]


def guard_step_deck():
    top = f"{{min(vdd, {GUARD_STEP_TOP:g})}}"
    lines = [GUARD_STEP_HEAD.format(up=GUARD_STEP_UP * 1e6, down=GUARD_STEP_DOWN * 1e6, margin=GUARD_STEP_MARGIN * 1e6) + SHUNT,
             SUPPLY.rstrip("\n"), "vbias bias 0 {vdd}", guard_load(), "vsign sign 0 1",
             "vout out 0 " + pwl([(0, 0), (GUARD_STEP_UP, 0), (GUARD_STEP_UP + GUARD_STEP_EDGE, top), (GUARD_STEP_DOWN, top),
                                  (GUARD_STEP_DOWN + GUARD_STEP_EDGE, 0)]),
             "ibias bias ibias 1u", "xguard out guard ibias vdd vss kt_guard", "bload_guard guard 0 i = v(sign) * v(load)"]
    lines += guard_load_channels("out", "guard")

    analysis = [GEAR, ".control", "set num_threads=1"]
    edges = {"rise": (GUARD_STEP_UP, GUARD_STEP_DOWN), "fall": (GUARD_STEP_DOWN, GUARD_STEP_END)}
    settles, slews = {edge: [] for edge in edges}, {edge: [] for edge in edges}
    for run, sign in (("sink", 1), ("source", -1)):
        analysis += [f"alter vsign dc = {sign}", f"tran {GUARD_STEP_PRINT:g} {GUARD_STEP_STOP:g}",
                     f"meas tran start_{run} find v(guard) at={GUARD_STEP_UP:g}"]
        before = f"start_{run}"
        for edge, (time, end) in edges.items():
            name = f"{edge}_{run}"
            analysis += [f"meas tran final_{name} find v(guard) at={end:g}",
                         f"let away_{name} = (abs(v(guard) - final_{name}) gt {GUARD_STEP_SETTLED:g}) * (time gt {time:g})"
                         f" * (time lt {end:g})",
                         f"let late_{name} = vecmax(time * away_{name}) - {time:g}",
                         f"let settle_{name} = late_{name} / (late_{name} lt {end - time - GUARD_STEP_MARGIN:g})"]
            swing = f"(final_{name} - {before})"
            for fraction in (10, 90):
                analysis += crossing(f"at{fraction}_{name}", f"v(guard) - {before} - {fraction / 100:g} * {swing}",
                                     edge, time, end)
            analysis += [f"let slew_{name} = 0.8 * abs({swing}) / (at90_{name} - at10_{name}) / 1e6"]
            settles[edge].append(f"settle_{name}")
            slews[edge].append(f"slew_{name}")
            before = f"final_{name}"

    for edge in edges:
        analysis += worst_of(f"settle_{edge}", [f"tran{index + 1}.{name}" for index, name in enumerate(settles[edge])])
        analysis += worst_of(f"slew_{edge}", [f"tran{index + 1}.{name}" for index, name in enumerate(slews[edge])],
                             smaller)
        analysis += [f"let settle_{edge}_us = 1e6 * settle_{edge}", f'echo "settle_{edge}_us = $&settle_{edge}_us"',
                     f'echo "slew_{edge}_v_per_us = $&slew_{edge}"']
    analysis += [".endc", ".end"]
    return "\n".join(lines) + "\n\n" + "\n".join(analysis) + "\n"


GUARD_LOOP_HEAD = """kt_guard loop gain, Middlebrook's double injection at the feedback resistor
* written by benches/make_benches.py; edit that script, not this file
* run by benches/guard_loop.py, which writes kt_guard_open, a copy of the extracted kt_guard
* whose feedback resistor R fb takes its GUARD end from the extra port GF, and sets the load
* capacitances for the corner. the loop is broken there by a voltage source in series, for
* Tv = -v(GUARD)/v(GF), and by a current injected at the break, for Ti = -i(vx)/i(vz), the
* current into GUARD's side over the current into R fb, each in its own ac run. the script
* takes the loop gain as (Tv Ti - 1)/(Tv + Ti + 2). neither source carries DC, so the loop
* is closed at the operating point. six instances hold OUT at 0.05 V, VDD/2 and VDD - 0.05 V
* with GUARD sinking and sourcing the DC load of benches/guard.sp. a command bench receives
* kt_guard's netlist alone, so the stack's load is the small-signal capacitance of kt_rails,
* eight kt_channel and 0.1 pF of bus at 100 kHz (Guard buffer, Load), one value for each
* level of OUT. on the schematic with Middlebrook's method, that capacitance in place of the
* devices gave phase margins at most 0.8 degrees lower with OUT low or mid, and up to 3.8
* degrees lower at VDD - 0.05 V, where the rails' decoupling is seen through their diodes.

"""

GUARD_LOOP_LEVELS = {"low": "0.05", "mid": "{vdd/2}", "high": "{vdd-0.05}"}
GUARD_LOOP_SWEEP = "ac dec 20 10 100meg"


def guard_loop_points():
    """(tag, level of OUT, load case) of each instance of the loop bench."""
    return [(f"{level}_{case}", level, case) for level in GUARD_LOOP_LEVELS for case in ("sink", "source")]


def guard_loop_deck():
    lines = [GUARD_LOOP_HEAD + KLU, SHUNT, SUPPLY.rstrip("\n"), "vbias bias 0 {vdd}", guard_load()]
    for tag, level, case in guard_loop_points():
        lines += [f"vout_{tag} out_{tag} 0 {GUARD_LOOP_LEVELS[level]}", f"ibias_{tag} bias ibias_{tag} 1u",
                  f"x{tag} out_{tag} guard_{tag} ibias_{tag} vdd vss gf_{tag} kt_guard_open",
                  f"vx_{tag} guard_{tag} inject_{tag} 0", f"iz_{tag} 0 inject_{tag} dc 0 ac 0",
                  f"vz_{tag} inject_{tag} gf_{tag} dc 0 ac 1", f"cload_{tag} guard_{tag} vss {{cload_{level}}}"]
        lines += loaded(case, f"guard_{tag}", tag)

    tags = [tag for tag, _, _ in guard_loop_points()]
    analysis = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", GUARD_LOOP_SWEEP,
                "wrdata voltage.txt " + " ".join(f"v(guard_{tag}) v(gf_{tag})" for tag in tags)]
    for tag in tags:
        analysis += [f"alter @vz_{tag}[acmag] = 0", f"alter @iz_{tag}[acmag] = 1"]
    analysis += [GUARD_LOOP_SWEEP, "wrdata current.txt " + " ".join(f"i(vx_{tag}) i(vz_{tag})" for tag in tags),
                 ".endc", ".end"]
    return "\n".join(lines) + "\n\n" + "\n".join(analysis) + "\n"


DECKS = {"channel.sp": channel_deck, "ron.sp": ron_deck, "isolation.sp": isolation_deck, "mux_leakage.sp": leakage_deck,
         "mux_leakage_guard.sp": leakage_guard_deck, "rails.sp": rails_deck, "decoder.sp": decoder_deck,
         "turn_on.sp": turn_on_deck,
         "qinj.sp": qinj_deck, "mux_bandwidth.sp": bandwidth_deck, "guard.sp": guard_dc_deck,
         "guard_step.sp": guard_step_deck, "guard_loop.sp": guard_loop_deck}

if __name__ == "__main__":
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "benches")
    for name, make in DECKS.items():
        (folder / name).write_text(make())
