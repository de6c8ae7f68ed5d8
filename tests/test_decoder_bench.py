import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from kirtile import compare

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "decoder.sp"
CONTROLS = ("CA", "CAN", "CB", "CBN", "CS", "CSN", "CW", "CWN")
NAMES = ("fwd_max_v", "overlap_channels", "charge_3_to_4_pc", "charge_4_to_0_pc", "charge_0_to_7_pc", "charge_pc",
         "off_b_ns", "off_a_ns", "off_well_ns", "off_s_ns", "on_s_ns", "on_b_ns", "on_a_ns", "on_a_nmos_us", "on_well_us",
         "order_off", "order_on")
VDD = 1.2
RAMP = 10e-12
FORWARD_LIMIT = 0.3

# gate levels with GUARD at VDD/2, where VGH and VGL clip at the supplies, so that TG b's
# off levels VGL and VGH are VSS and VDD
ON = {"CA": VDD, "CAN": 0.0, "CB": VDD, "CBN": 0.0, "CS": 0.0, "CSN": VDD, "CW": VDD, "CWN": 0.0}
OFF = {"CA": 0.0, "CAN": VDD, "CB": 0.0, "CBN": VDD, "CS": VDD, "CSN": 0.0, "CW": 0.0, "CWN": VDD}

# steps of the last channel after each EN edge, the gates each one moves, and when
OFF_STEPS = {"b": ("CB", "CBN"), "a": ("CA", "CAN"), "well": ("CW", "CWN"), "s": ("CS", "CSN")}
ON_STEPS = {"s": ("CS", "CSN"), "b": ("CB", "CBN"), "a": ("CAN",), "a_nmos": ("CA",), "well": ("CW", "CWN")}
OFF_DELAYS = {"b": 5e-9, "a": 15e-9, "well": 25e-9, "s": 35e-9}
ON_DELAYS = {"s": 5e-9, "b": 15e-9, "a": 25e-9, "a_nmos": 1.5e-6, "well": 2.5e-6}
MISSING = [("off", step) for step in OFF_STEPS] + [("on", step) for step in ON_STEPS]
PAIRS = [("off", first, second) for first, second in zip(OFF_STEPS, list(OFF_STEPS)[1:])]
PAIRS += [("on", first, second) for first, second in zip(ON_STEPS, list(ON_STEPS)[1:])]

# how far into its ramp each step crosses its threshold, by hand. GUARD, OUT and every MID sit
# at VDD/2 and IN7 at VDD, and the gates of a step ramp together between the tables' levels:
# TG b crosses where 0.6 V - 1.2 V x reaches 0.25 V, or 1.2 V x - 0.6 V does; TG a off where
# 1.2 V - 1.2 V x, its PMOS gate below IN7, reaches 0.25 V and on where 1.2 V x, CAN alone
# falling, does; TG s as TG b; TG a's NMOS at half of VGH and the well switch at half the supply
FRACTIONS = {("off", "b"): 0.35 / 1.2, ("off", "a"): 0.95 / 1.2, ("off", "well"): 0.5, ("off", "s"): 0.85 / 1.2,
             ("on", "s"): 0.35 / 1.2, ("on", "b"): 0.85 / 1.2, ("on", "a"): 0.25 / 1.2, ("on", "a_nmos"): 0.5,
             ("on", "well"): 0.5}
# the stand-in's gate ramps move in pieces no longer than this, as a simulator would resolve them
PIECE = 10e-12

CHANNEL = """.subckt kt_stand_in_channel GUARD VDD BUMP DIP
bmid mid 0 v = v(GUARD) + v(BUMP)
bwell well 0 v = v(VDD) - v(DIP)
.ends kt_stand_in_channel
.subckt kt_stand_in_no_well GUARD VDD BUMP DIP
bmid mid 0 v = v(GUARD) + v(BUMP)
.ends kt_stand_in_no_well
"""
PORTS = [f"IN{index}" for index in range(8)] + "OUT GUARD A0 A1 A2 EN VGH VGL IBIAS VDD VSS".split()


def pwl(start, changes, ramp=RAMP, pieces=1):
    """A level that starts at start and moves to each (time, level) within ramp, in as many
    straight pieces."""
    points = [(0.0, start)]
    for time, level in sorted(changes):
        before = points[-1][1]
        points += [(time + ramp * index / pieces, before + (level - before) * index / pieces)
                   for index in range(pieces + 1)]
    return "pwl(" + " ".join(f"{time:.12g} {value:.6g}" for time, value in points) + ")"


def charges(generator, amounts):
    """Current pulses of 1 us drawn from each newly selected input inside its window, amounts
    in pC in the order of the changes. pulses of 4 pC drawn before the first change, after
    EN falls, and from IN0 while IN4 is selected fall outside every window and must not count."""
    changes = generator.CHANGES
    pulses = {new: [] for _, _, new, _ in changes}
    for (start, _, new, _), amount in zip(changes, amounts):
        pulses[new].append((start + 2e-6, start + 3e-6, amount * 1e-6))
    pulses[changes[0][2]].append((0.2e-6, 0.7e-6, 8e-6))
    pulses[changes[1][2]].append((changes[0][0] + 4e-6, changes[0][0] + 4.5e-6, 8e-6))
    pulses[changes[-1][2]].append((generator.EN_OFF + 5e-6, generator.EN_OFF + 5.5e-6, 8e-6))
    return pulses


class StandIn:
    """A behavioural kt_mux8 whose waveforms are set here: the gates of every channel, MID
    (GUARD plus a bump) and WELL (VDD less a dip) of every channel instance, the current drawn
    from each input, VGH, and the level that holds OUT through 1 kOhm. GUARD follows OUT at
    VDD/2, so every MID sits between the inputs at VSS and those at VDD, and each gate table
    above conducts or not by the deck's rule as its name says. one channel at a time is
    connected along the deck's address changes, and the last one steps after each EN edge."""

    def __init__(self, generator, off_delays=OFF_DELAYS, on_delays=ON_DELAYS, amounts=(1.0, 2.0, 3.0), skipped=(),
                 vgh=VDD, on_levels=None):
        self.start = {(channel, control): OFF[control] for channel in range(8) for control in CONTROLS}
        self.gates = {key: [] for key in self.start}
        self.levels = {(kind, channel): 0.0 for kind in ("bump", "dip") for channel in range(8)}
        self.moves = {key: [] for key in self.levels}
        self.charges = charges(generator, amounts)
        self.hold, self.hold_moves = VDD / 2, []
        self.vgh = vgh
        self.ramp = RAMP
        self.no_well = set()
        self.missing = set()
        self.ports = PORTS

        changes = generator.CHANGES
        first = changes[0][1]
        for control in CONTROLS:
            self.start[first, control] = ON[control]
            self.gates[first, control].append((changes[0][0] + 10e-9, OFF[control]))
        for (start, _, new, _), (end, *_) in zip(changes[:-1], changes[1:]):
            self.connect(new, start + 0.5e-6, end + 10e-9)
        last = changes[-1][2]
        self.connect(last, changes[-1][0] + 0.5e-6)
        on_levels = dict(ON, **(on_levels or {}))
        for edge, steps, delays, level, time in (("off", OFF_STEPS, off_delays, OFF, generator.EN_OFF),
                                                  ("on", ON_STEPS, on_delays, on_levels, generator.EN_ON)):
            for step, controls in steps.items():
                if (edge, step) not in skipped:
                    for control in controls:
                        self.gates[last, control].append((time + delays[step], level[control]))

    def connect(self, channel, start, stop=None, controls=CONTROLS, levels=ON):
        for control in controls:
            self.gates[channel, control].append((start, levels[control]))
            if stop is not None:
                self.gates[channel, control].append((stop, OFF[control]))

    def pulse(self, kind, channel, volts, start=5e-6, stop=6e-6):
        self.moves[kind, channel] += [(start, volts), (stop, 0.0)]

    def text(self):
        lines = [f".subckt kt_mux8 {' '.join(self.ports)}", f"vhold hold 0 {pwl(self.hold, self.hold_moves, 1e-9)}",
                 "rhold OUT hold 1k", "rbias IBIAS VSS 1meg", f"vvgh VGH VSS {self.vgh:.6g}", "vvgl VGL VSS 0"]
        for (channel, control), changes in self.gates.items():
            if (channel, control) not in self.missing:
                net = f"{control.lower()}{channel}"
                pieces = math.ceil(self.ramp / PIECE - 1e-9)
                lines.append(f"v{net} {net} 0 {pwl(self.start[channel, control], changes, self.ramp, pieces)}")
        for channel, spans in self.charges.items():
            changes = [change for start, stop, amperes in spans for change in ((start, amperes), (stop, 0.0))]
            lines.append(f"idraw{channel} IN{channel} VSS {pwl(0.0, changes, 1e-9)}")
        for channel in range(8):
            for kind in ("bump", "dip"):
                lines.append(f"v{kind}{channel} {kind}{channel} 0 "
                             f"{pwl(self.levels[kind, channel], self.moves[kind, channel], 1e-9)}")
            cell = "kt_stand_in_no_well" if channel in self.no_well else "kt_stand_in_channel"
            lines.append(f"x{channel} GUARD VDD bump{channel} dip{channel} {cell}")
        return CHANNEL + "\n".join(lines + [".ends kt_mux8"]) + "\n"


class BenchFailed(Exception):
    pass


def run(tmp_path, stand_in, errors_fail=True, names=NAMES):
    """Printed figures of the deck around the stand-in; a log with an error is no result. the
    deck runs as written, its step and end time unchanged, and the stand-in keeps a run near 0.2 s."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    lines = DECK.read_text().splitlines()
    (tmp_path / "decoder.sp").write_text("\n".join(lines[:1] + [".param vdd=1.2", stand_in.text()] + lines[1:]) + "\n")
    result = subprocess.run(["ngspice", "-b", "decoder.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    (tmp_path / "decoder.log").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*(error|warning from checkvalid)", line, re.I)]
    if errors_fail and (result.returncode or errors):
        raise BenchFailed(f"exit code {result.returncode}: {errors[:3]}")
    return compare.printed_figures(result.stdout, names)


def delay(generator, edge, step, seconds, ramp=RAMP):
    # a step is found where it crosses its threshold inside its ramp, and read from the middle
    # of the EN edge
    return seconds + FRACTIONS[edge, step] * ramp - generator.EDGE / 2


def spaced(edge, first, second, gap):
    """Step delays of both edges with second crossing its threshold gap after first."""
    delays = {"off": dict(OFF_DELAYS), "on": dict(ON_DELAYS)}
    delays[edge][second] = delays[edge][first] + gap + (FRACTIONS[edge, first] - FRACTIONS[edge, second]) * RAMP
    return delays


def forward(stand_in, junction, volts, start=5e-6, stop=6e-6):
    """Forward-bias one p+ to NWell junction by volts for a while; GUARD sits at VDD/2."""
    if junction == "input_well":
        stand_in.pulse("dip", 4, volts, start, stop)
    elif junction == "mid_well":
        stand_in.pulse("dip", 0, VDD / 2 + volts, start, stop)
    elif junction == "mid_guard":
        stand_in.pulse("bump", 7, volts, start, stop)
    elif junction == "well_vdd":
        stand_in.pulse("dip", 2, -volts, start, stop)
    elif junction == "guard_vdd":
        # OUT, and GUARD with it, held above VDD throughout, each MID kept level with VDD
        stand_in.hold = VDD + volts
        for channel in range(8):
            stand_in.levels["bump", channel] = -volts
    return stand_in


@pytest.mark.parametrize("amounts", [(1.0, 2.0, 3.0), (3.0, 2.0, 1.0), (2.0, 3.0, 1.0)])
def test_decoder_bench_reads_known_steps_and_charges(tmp_path, generator, amounts):
    found = run(tmp_path, StandIn(generator, amounts=amounts))

    assert found["fwd_max_v"] == pytest.approx(0.0, abs=1e-6)
    assert found["overlap_channels"] == 1
    for name, charge in zip(("charge_3_to_4_pc", "charge_4_to_0_pc", "charge_0_to_7_pc"), amounts):
        assert found[name] == pytest.approx(charge, abs=1e-4), name
    assert found["charge_pc"] == pytest.approx(3.0, abs=1e-4)

    # to a tenth of a picosecond, so that a reading at either end of a 10 ps ramp is caught
    for step, seconds in OFF_DELAYS.items():
        assert found[f"off_{step}_ns"] == pytest.approx(1e9 * delay(generator, "off", step, seconds), abs=1e-4), step
    for step in ("s", "b", "a"):
        expected = 1e9 * delay(generator, "on", step, ON_DELAYS[step])
        assert found[f"on_{step}_ns"] == pytest.approx(expected, abs=1e-4), step
    for step in ("a_nmos", "well"):
        expected = 1e6 * delay(generator, "on", step, ON_DELAYS[step])
        assert found[f"on_{step}_us"] == pytest.approx(expected, abs=6e-6), step
    assert found["order_off"] == 1 and found["order_on"] == 1


@pytest.mark.parametrize("junction", ["input_well", "mid_well", "mid_guard", "well_vdd", "guard_vdd"])
@pytest.mark.parametrize("volts", [FORWARD_LIMIT - 0.01, FORWARD_LIMIT + 0.01])
def test_decoder_bench_reads_each_junction_either_side_of_the_limit(tmp_path, generator, junction, volts):
    # with OUT above VDD, TG b's PMOS gate at VDD lies more than 0.25 V below OUT, so TG b never
    # counts as open and the step times fail; the junction is read all the same
    voided = junction == "guard_vdd"
    found = run(tmp_path, forward(StandIn(generator), junction, volts), errors_fail=not voided, names=("fwd_max_v",))
    assert found["fwd_max_v"] == pytest.approx(volts, abs=1e-4)


@pytest.mark.parametrize("first, second", [(0.25, 0.29), (0.29, 0.25)])
def test_decoder_bench_takes_the_worst_junction_in_either_order(tmp_path, generator, first, second):
    stand_in = forward(StandIn(generator), "input_well", first)
    found = run(tmp_path, forward(stand_in, "mid_guard", second, 7e-6, 8e-6))
    assert found["fwd_max_v"] == pytest.approx(0.29, abs=1e-4)


def test_decoder_bench_watches_out_against_the_slewed_guard(tmp_path, generator):
    # OUT settles 0.5 V higher within some 40 ns, GUARD follows at 2 V/us and lags it by over 0.4 V
    stand_in = StandIn(generator)
    stand_in.hold_moves = [(5e-6, VDD / 2 + 0.5)]
    found = run(tmp_path, stand_in)
    assert 0.4 < found["fwd_max_v"] <= 0.5


@pytest.mark.parametrize("extras, overlap", [
    ([(2, 5e-6, 5.5e-6, CONTROLS)], 2),
    ([(2, 5e-6, 5.5e-6, ("CA", "CAN"))], 1),
    ([(2, 5e-6, 5.5e-6, ("CB", "CBN"))], 1),
    ([(2, 5e-6, 5.5e-6, ("CAN", "CB"))], 2),
    ([(5, 5e-6, 5.5e-6, ("CA", "CBN")), (6, 5.2e-6, 5.3e-6, CONTROLS)], 3),
])
def test_decoder_bench_counts_channels_connected_at_once(tmp_path, generator, extras, overlap):
    stand_in = StandIn(generator)
    for channel, start, stop, controls in extras:
        stand_in.connect(channel, start, stop, controls)
    assert run(tmp_path, stand_in)["overlap_channels"] == overlap


def test_decoder_bench_counts_a_make_before_break(tmp_path, generator):
    # the new channel connects 5 ns before the old one lets go
    stand_in = StandIn(generator)
    start, _, new, _ = generator.CHANGES[1]
    stand_in.connect(new, start + 5e-9, start + 0.4e-6)
    assert run(tmp_path, stand_in)["overlap_channels"] == 2


# TG a of channel 3 lies between IN3 at VSS and MID at VDD/2, that of channel 7 between
# MID and IN7 at VDD, so the lower and the higher terminal each come first once
@pytest.mark.parametrize("channel, control, level, overlap", [
    (3, "CA", 0.24, 1), (3, "CA", 0.26, 2), (7, "CA", 0.84, 1), (7, "CA", 0.86, 2),
    (3, "CAN", 0.36, 1), (3, "CAN", 0.34, 2), (7, "CAN", 0.96, 1), (7, "CAN", 0.94, 2),
])
def test_decoder_bench_counts_a_gate_from_either_side_of_its_threshold(tmp_path, generator, channel, control, level,
                                                                       overlap):
    stand_in = StandIn(generator)
    stand_in.connect(channel, 5e-6, 5.5e-6, ("CB", "CBN"))
    stand_in.connect(channel, 5e-6, 5.5e-6, (control,), {control: level})
    assert run(tmp_path, stand_in)["overlap_channels"] == overlap


@pytest.mark.parametrize("edge, first, second", PAIRS)
def test_decoder_bench_sees_two_steps_swapped(tmp_path, generator, edge, first, second):
    delays = {"off": dict(OFF_DELAYS), "on": dict(ON_DELAYS)}
    delays[edge][first], delays[edge][second] = delays[edge][second], delays[edge][first]
    found = run(tmp_path, StandIn(generator, off_delays=delays["off"], on_delays=delays["on"]))
    other = "on" if edge == "off" else "off"
    assert found[f"order_{edge}"] == 0 and found[f"order_{other}"] == 1


@pytest.mark.parametrize("edge, first, second", PAIRS)
@pytest.mark.parametrize("offset, order", [(2e-12, 1), (-2e-12, 0)])
def test_decoder_bench_holds_each_step_to_the_margin(tmp_path, generator, edge, first, second, offset, order):
    delays = spaced(edge, first, second, generator.LEAD + offset)
    found = run(tmp_path, StandIn(generator, off_delays=delays["off"], on_delays=delays["on"]))
    other = "on" if edge == "off" else "off"
    assert found[f"order_{edge}"] == order and found[f"order_{other}"] == 1


# two steps whose gates move on one edge of 1 ns, as a driver's, should count as out of order
TOGETHER = ("on one 1 ns edge the two gates cross their own thresholds 0.2 to 0.5 ns apart, more than the 0.1 ns "
            "margin, and the flags judge the crossings, not the drivers' edges")


@pytest.mark.parametrize("edge, first, second", [
    pytest.param("off", "b", "a", marks=pytest.mark.xfail(strict=True, reason=TOGETHER)),
    ("off", "a", "well"),
    pytest.param("off", "well", "s", marks=pytest.mark.xfail(strict=True, reason=TOGETHER)),
    pytest.param("on", "s", "b", marks=pytest.mark.xfail(strict=True, reason=TOGETHER)),
    ("on", "b", "a"),
    pytest.param("on", "a", "a_nmos", marks=pytest.mark.xfail(strict=True, reason=TOGETHER)),
    ("on", "a_nmos", "well"),
])
def test_decoder_bench_sees_two_steps_move_together(tmp_path, generator, edge, first, second):
    delays = {"off": dict(OFF_DELAYS), "on": dict(ON_DELAYS)}
    delays[edge][second] = delays[edge][first]
    stand_in = StandIn(generator, off_delays=delays["off"], on_delays=delays["on"])
    stand_in.ramp = 1e-9
    found = run(tmp_path, stand_in)
    other = "on" if edge == "off" else "off"
    assert found[f"order_{edge}"] == 0 and found[f"order_{other}"] == 1


def test_decoder_bench_fails_the_well_switch_moving_before_the_nmos_of_tg_a(tmp_path, generator):
    # 2 ns early, inside one 10 ns step of the deck's output
    delays = dict(ON_DELAYS, well=ON_DELAYS["a_nmos"] - 2e-9)
    found = run(tmp_path, StandIn(generator, on_delays=delays))
    assert found["on_well_us"] < found["on_a_nmos_us"]
    assert found["order_on"] == 0 and found["order_off"] == 1


def order_line(generator, edge):
    lines = (ROOT / "benches" / "decoder.sp").read_text().splitlines()
    (line,) = [line for line in lines if line.startswith(f"let order_{edge} = ")]
    return line.split("=", 1)[1].replace(" gt ", " > ").replace(" ge ", " >= ")


def times(edge, gap=1e-9, step=1e-12):
    """Crossings of one edge gap apart, each inside a time step of its own."""
    names = list(OFF_STEPS if edge == "off" else ON_STEPS)
    values = {}
    for index, name in enumerate(names):
        values.update({f"{edge}_{name}": index * gap, f"before_{edge}_{name}": index * gap - step / 2,
                       f"after_{edge}_{name}": index * gap + step / 2})
    return names, values


# the flag's own arithmetic, with the times and time points set here: two crossings 0.3 ns
# apart inside one time step of 1 ns, in time steps that touch, and in time steps apart
@pytest.mark.parametrize("edge", ["off", "on"])
@pytest.mark.parametrize("later_before, order", [(-0.2e-9, 0), (0.0, 1), (0.1e-9, 1)])
def test_decoder_bench_order_takes_no_two_steps_inside_one_time_step(generator, edge, later_before, order):
    names, values = times(edge)
    for first, second in zip(names, names[1:]):
        case = dict(values)
        case[f"{edge}_{second}"] = case[f"{edge}_{first}"] + 0.3e-9
        case[f"before_{edge}_{first}"] = case[f"{edge}_{first}"] - 0.5e-9
        case[f"after_{edge}_{first}"] = case[f"{edge}_{first}"] + 0.5e-9
        case[f"before_{edge}_{second}"] = case[f"after_{edge}_{first}"] + later_before
        case[f"after_{edge}_{second}"] = case[f"{edge}_{second}"] + 0.5e-9
        assert eval(order_line(generator, edge), {}, case) == order, (first, second)


@pytest.mark.parametrize("edge, first, second", PAIRS)
@pytest.mark.parametrize("gap, order", [(100.5e-12, 1), (99.5e-12, 0), (-100.5e-12, 0)])
def test_decoder_bench_order_takes_each_lead_past_the_margin(generator, edge, first, second, gap, order):
    _, values = times(edge)
    values[f"{edge}_{second}"] = values[f"{edge}_{first}"] + gap
    values[f"before_{edge}_{second}"] = values[f"{edge}_{second}"] - 0.5e-12
    values[f"after_{edge}_{second}"] = values[f"{edge}_{second}"] + 0.5e-12
    assert eval(order_line(generator, edge), {}, values) == order


# VGH at 1 V sets half of it apart from half the supply; below it the step never comes
def test_decoder_bench_reads_the_nmos_of_tg_a_against_half_of_vgh(tmp_path, generator):
    found = run(tmp_path, StandIn(generator, vgh=1.0, on_levels={"CA": 0.51}))
    assert found["order_on"] == 1 and found["order_off"] == 1
    with pytest.raises(BenchFailed, match="on_a_nmos"):
        run(tmp_path, StandIn(generator, vgh=1.0, on_levels={"CA": 0.49}))


def test_decoder_bench_fails_a_decoder_that_never_switches(tmp_path, generator):
    stand_in = StandIn(generator)
    stand_in.start = {key: OFF[key[1]] for key in stand_in.start}
    stand_in.gates = {key: [] for key in stand_in.gates}
    with pytest.raises(BenchFailed, match="off_b"):
        run(tmp_path, stand_in)
    assert run(tmp_path, stand_in, errors_fail=False, names=("overlap_channels",))["overlap_channels"] == 0
    for flag in ("order_off", "order_on"):
        with pytest.raises(compare.CompareError, match=flag):
            run(tmp_path, stand_in, errors_fail=False, names=(flag,))


# a step that never comes voids its time, and the run with it. without its PMOS ramp TG a
# conducts only once its NMOS gate rises, which the flag finds too late
@pytest.mark.parametrize("edge, step", MISSING)
def test_decoder_bench_order_fails_when_a_step_never_comes(tmp_path, generator, edge, step):
    stand_in = StandIn(generator, skipped=[(edge, step)])
    if (edge, step) == ("on", "a"):
        found = run(tmp_path, stand_in)
        assert 1e-3 * found["on_a_ns"] == pytest.approx(found["on_a_nmos_us"], abs=1e-4)
        assert found["order_on"] == 0 and found["order_off"] == 1
        return
    with pytest.raises(BenchFailed, match=f"{edge}_{step}"):
        run(tmp_path, stand_in)
    with pytest.raises(compare.CompareError, match=f"order_{edge}"):
        run(tmp_path, stand_in, errors_fail=False, names=(f"order_{edge}",))
    # a missing off step leaves its gates on, and the on edge finds them so at once
    if edge == "on":
        assert run(tmp_path, stand_in, errors_fail=False, names=("order_off",))["order_off"] == 1


@pytest.mark.parametrize("change, complaint", [("no_well", "xmux.x3.well"), ("no_control", "xmux.cw7"),
                                               ("no_port", "exit code [1-9]")])
def test_decoder_bench_fails_on_a_missing_net(tmp_path, generator, change, complaint):
    stand_in = StandIn(generator)
    if change == "no_well":
        stand_in.no_well = {3}
    elif change == "no_control":
        stand_in.missing = {(7, "CW")}
    else:
        stand_in.ports = [port for port in PORTS if port != "IBIAS"]
    with pytest.raises(BenchFailed, match=complaint):
        run(tmp_path, stand_in)


# after a failed let, ngspice goes on with the value the name held before
@pytest.mark.parametrize("change, figure", [("no_well", "fwd_max_v"), ("no_control", "off_well_ns"),
                                            ("no_control", "order_off")])
def test_decoder_bench_prints_no_figure_for_a_missing_net(tmp_path, generator, change, figure):
    stand_in = StandIn(generator)
    if change == "no_well":
        stand_in.no_well = {3}
    else:
        stand_in.missing = {(7, "CW")}
    with pytest.raises(compare.CompareError, match=figure):
        run(tmp_path, stand_in, errors_fail=False, names=(figure,))
