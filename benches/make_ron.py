import sys
from pathlib import Path

CHANNELS = 8
CONTROLS = ("CA", "CAN", "CB", "CBN", "CS", "CSN")
ON = {"CA": "vdd", "CAN": "vss", "CB": "vdd", "CBN": "vss", "CS": "vss", "CSN": "vdd"}
OFF = {"CA": "vss", "CAN": "vdd", "CB": "vss", "CBN": "vdd", "CS": "vdd", "CSN": "vss"}

HEAD = """kt_mux8 on-resistance, every channel selected in turn
* written by benches/make_ron.py; edit that script, not this file
* GUARD is driven by the bench at the DC level of OUT until the guard buffer exists.
* each channel is selected in its own pair of instances, held 1 mV above and below
* the input, so Ron is read small-signal and DC leakage cancels. off inputs sit at VSS.

vdd vdd 0 {vdd}
vss vss 0 0
vin in 0 0
"""

TAIL = """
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


def instance(selected, sign):
    name = f"x{selected}_{sign}"
    inputs = ["in" if index == selected else "vss" for index in range(CHANNELS)]
    controls = []
    for index in range(CHANNELS):
        table = ON if index == selected else OFF
        controls += [table[control] for control in CONTROLS]
    nets = inputs + [f"out{selected}_{sign}", "in"] + controls + ["vdd", "vss"]
    return f"{name} {' '.join(nets)} kt_mux8"


def deck():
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
    return "\n".join(lines) + TAIL.format(lets="\n".join(lets))


if __name__ == "__main__":
    Path(sys.argv[1] if len(sys.argv) > 1 else "benches/ron.sp").write_text(deck())
