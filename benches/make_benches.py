import sys
from pathlib import Path

CHANNELS = 8
CONTROLS = ("CA", "CAN", "CB", "CBN", "CS", "CSN")
ON = {"CA": "vdd", "CAN": "vss", "CB": "vdd", "CBN": "vss", "CS": "vss", "CSN": "vdd"}
OFF = {"CA": "vss", "CAN": "vdd", "CB": "vss", "CBN": "vdd", "CS": "vdd", "CSN": "vss"}

HEAD = """kt_mux8 on-resistance, every channel selected in turn
* written by benches/make_benches.py; edit that script, not this file
* GUARD is driven by the bench at the DC level of OUT until the guard buffer exists.
* each channel is selected in its own pair of instances, held 1 mV above and below
* the input, so Ron is read small-signal and DC leakage cancels. off inputs sit at VSS.

vdd vdd 0 {vdd}
vss vss 0 0
vin in 0 0
"""

RON_TAIL = """
.control
set num_threads=1
dc vin 0 1.2 0.05
{lets}
let ron_max = vecmax(worst)
echo "max_ohm = $&ron_max"
let ron_mid = worst[12]
echo "mid_ohm = $&ron_mid"
.endc
.end
"""


ISOLATION_HEAD = """kt_mux8 adjacent-channel isolation at 1 MHz
* written by benches/make_benches.py; edit that script, not this file
* GUARD is driven by the bench at the DC level of OUT (VSS here) until the guard buffer exists.
* each instance selects one channel, whose input sits on 10 kOhm to VSS, and drives one
* neighbour through 10 kOhm with 1 V at 1 MHz. OUT is left unloaded, which is the worst case.

vdd vdd 0 {vdd}
vss vss 0 0
"""

ISOLATION_TAIL = """
.control
set num_threads=1
ac lin 1 1meg 1meg
{lets}
echo "adjacent_db = $&worst"
.endc
.end
"""

# selected channel and driven neighbour: both sides of a middle channel, and the end channels
PAIRS = ((3, 2), (3, 4), (0, 1), (7, 6))


def mux(name, inputs, selected, out, guard):
    controls = []
    for index in range(CHANNELS):
        table = ON if index == selected else OFF
        controls += [table[control] for control in CONTROLS]
    return f"{name} {' '.join(inputs + [out, guard] + controls + ['vdd', 'vss'])} kt_mux8"


def isolation_deck():
    lines = [ISOLATION_HEAD]
    lets = []
    for selected, neighbour in PAIRS:
        tag = f"{selected}_{neighbour}"
        inputs = ["vss"] * CHANNELS
        inputs[selected] = f"selected{tag}"
        inputs[neighbour] = f"driven{tag}"
        lines.append(f"vsource{tag} source{tag} 0 dc 0 ac 1")
        lines.append(f"rsource{tag} source{tag} driven{tag} 10k")
        lines.append(f"rselected{tag} selected{tag} 0 10k")
        lines.append(mux(f"x{tag}", inputs, selected, f"out{tag}", "vss"))
        lets.append(f"let isolation{tag} = -db(v(out{tag}) / v(source{tag}))")
        lets.append(f'echo "channel{selected}_from{neighbour}_db = $&isolation{tag}"')
    first = f"{PAIRS[0][0]}_{PAIRS[0][1]}"
    lets.append(f"let worst = isolation{first}")
    for selected, neighbour in PAIRS[1:]:
        tag = f"{selected}_{neighbour}"
        lets.append(f"let worst = (worst + isolation{tag} - abs(worst - isolation{tag})) / 2")
    return "\n".join(lines) + ISOLATION_TAIL.format(lets="\n".join(lets))


LEAKAGE_HEAD = """kt_mux8 leakage at OUT, seven channels off and the selected input open
* written by benches/make_benches.py; edit that script, not this file
* GUARD is driven by the bench at OUT plus or minus 2 mV until the guard buffer exists.
* channel 0 is selected with its input open. the seven off inputs sit at VSS or at VDD,
* and OUT is swept from 0 to VDD in 50 mV steps and at VDD itself.

vdd vdd 0 {vdd}
vss vss 0 0
vout sweep 0 0
vguard_high guard_high sweep 2m
vguard_low guard_low sweep -2m
"""

LEAKAGE_TAIL = """
.control
set num_threads=1
let supply = @vdd[dc]
dc vout 0 $&supply 0.05
{sweep}
let sweep_worst = vecmax(worst)
let zero_worst = worst[0]

* the last 50 mV step stops short of VDD, so VDD is run on its own
dc vout $&supply $&supply 0.05
{sweep}
let top_worst = vecmax(worst)
let total = 1e9 * (dc1.sweep_worst + top_worst + abs(dc1.sweep_worst - top_worst)) / 2
let zero = 1e9 * dc1.zero_worst
echo "total_na = $&total"
echo "zero_na = $&zero"
.endc
.end
"""

# off-input level and guard side of each leakage instance
LEAKAGE_CASES = (("vss", "high"), ("vss", "low"), ("vdd", "high"), ("vdd", "low"))


def leakage_deck():
    lines = [LEAKAGE_HEAD]
    sweep = []
    for level, side in LEAKAGE_CASES:
        tag = f"{level}_{side}"
        inputs = ["open_" + tag] + [level] * (CHANNELS - 1)
        lines.append(f"vmeasure_{tag} out_{tag} sweep 0")
        lines.append(mux(f"x_{tag}", inputs, 0, f"out_{tag}", f"guard_{side}"))
        sweep.append(f"let leak_{tag} = abs(i(vmeasure_{tag}))")
    first = f"{LEAKAGE_CASES[0][0]}_{LEAKAGE_CASES[0][1]}"
    sweep.append(f"let worst = leak_{first}")
    for level, side in LEAKAGE_CASES[1:]:
        sweep.append(f"let worst = (worst + leak_{level}_{side} + abs(worst - leak_{level}_{side})) / 2")
    return "\n".join(lines) + LEAKAGE_TAIL.format(sweep="\n".join(sweep))


def instance(selected, sign):
    inputs = ["in" if index == selected else "vss" for index in range(CHANNELS)]
    return mux(f"x{selected}_{sign}", inputs, selected, f"out{selected}_{sign}", "in")


def ron_deck():
    lines = [HEAD]
    lets = []
    for selected in range(CHANNELS):
        lines.append(f"vplus{selected} out{selected}_plus in 1m")
        lines.append(f"vminus{selected} out{selected}_minus in -1m")
        lines.append(instance(selected, "plus"))
        lines.append(instance(selected, "minus"))
        lets.append(f"let ron{selected} = 2e-3 / abs(i(vplus{selected}) - i(vminus{selected}))")
        lets.append(f"let channel_max = vecmax(ron{selected})")
        lets.append(f'echo "channel{selected}_max_ohm = $&channel_max"')
    lets.append("let worst = ron0")
    for selected in range(1, CHANNELS):
        lets.append(f"let worst = (worst + ron{selected} + abs(worst - ron{selected})) / 2")
    return "\n".join(lines) + RON_TAIL.format(lets="\n".join(lets))


DECKS = {"ron.sp": ron_deck, "isolation.sp": isolation_deck, "mux_leakage.sp": leakage_deck}

if __name__ == "__main__":
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "benches")
    for name, make in DECKS.items():
        (folder / name).write_text(make())
