import math
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
ON = {"CA": "vgh", "CAN": "vgl", "CB": "vgh", "CBN": "vgl", "CS": "vss", "CSN": "vdd", "CW": "vdd", "CWN": "vss"}
OFF = {"CA": "vss", "CAN": "vdd", "CB": "vgl", "CBN": "vgh", "CS": "vdd", "CSN": "vss", "CW": "vss", "CWN": "vdd"}
CONTROLS = ("CA", "CAN", "CB", "CBN", "CS", "CSN", "CW", "CWN")
TAGS = {"vdlow_plus", "vdlow_minus", "vdhigh_plus", "vdhigh_minus"}
SIGNS = {"plus", "minus"}
EDGE = 100e-12


def instances(deck, cell="kt_mux8"):
    lines = (ROOT / "benches" / deck).read_text().splitlines()
    return [line.split() for line in lines if line.startswith("x") and line.split()[-1] == cell]


def expected(levels, tag):
    return [levels[control] if levels[control] in ("vss", "vdd") else f"{levels[control]}_{tag}" for control in CONTROLS]


def tag_of(words):
    found = re.search(r"guard_(?:on_|off_)?(vd\w+?_(?:plus|minus))$", words[3])
    assert found, words
    return found.group(1)


def own_rails(text, words):
    """Rails nets of one kt_mux8 line, named after the instance, and its 1 uA bias source."""
    rails = words[0][1:]
    assert words[15:18] == [f"vgh_{rails}", f"vgl_{rails}", f"ibias_{rails}"] and words[18:20] == ["vdd", "vss"]
    assert f"ibias_{rails} vdd ibias_{rails} 1u" in text.splitlines()
    # the rails' nets reach no other line than the instance and its bias source
    every = text.split()
    assert every.count(f"vgh_{rails}") == every.count(f"vgl_{rails}") == 1 and every.count(f"ibias_{rails}") == 3
    return rails


def mux_parts(deck, words):
    """Inputs, guard net and selected channel of one kt_mux8 line, its rails and bias checked."""
    assert len(words) == 1 + 8 + 2 + 4 + 5 + 1, words[0]
    text = (ROOT / "benches" / deck).read_text()
    own_rails(text, words)
    address, enable = words[11:14], words[14]
    assert set(address) <= {"vdd", "vss"} and enable == "vdd", words[0]
    selected = sum(1 << bit for bit, net in enumerate(address) if net == "vdd")
    return words[1:9], words[10], selected


def sign_of(guard):
    found = re.fullmatch(r"guard_(plus|minus)", guard)
    assert found, guard
    return found.group(1)


def test_benches_are_their_generator_output(generator):
    assert set(generator.DECKS) == {"channel.sp", "ron.sp", "isolation.sp", "mux_leakage.sp", "mux_leakage_guard.sp",
                                    "rails.sp", "decoder.sp", "turn_on.sp", "qinj.sp", "mux_bandwidth.sp", "guard.sp",
                                    "guard_step.sp", "guard_loop.sp"}
    for deck, make in generator.DECKS.items():
        assert (ROOT / "benches" / deck).read_text() == make(), deck


def ron_sources(text):
    """The B-source expressions of the ron bench's address bits and inputs, by net."""
    found = {}
    for line in text.splitlines():
        matched = re.fullmatch(r"b(a\d|in\d) (\S+) 0 v = (.*)", line)
        if matched:
            found[matched.group(2)] = matched.group(3)
    return found


def evaluate(expression, channel, swept=0.7, supply=1.2):
    """One B-source expression at a channel and input, in Python."""
    text = expression.replace("v(channel)", repr(float(channel))).replace("v(vdd)", repr(supply))
    text = text.replace("v(in)", repr(swept)).replace("floor", "math.floor")
    return eval(text, {"math": math, "abs": abs})


def test_ron_bench_sweeps_every_channel_through_four_instances():
    text = (ROOT / "benches" / "ron.sp").read_text()
    found = instances("ron.sp")
    assert len(found) == 2 * 2
    seen = set()
    for words in found:
        assert len(words) == 1 + 8 + 2 + 4 + 5 + 1, words[0]
        own_rails(text, words)
        assert words[1:9] == [f"in{index}" for index in range(8)]
        assert words[11:15] == ["a0", "a1", "a2", "vdd"]
        sign, offset = words[0][1:].split("_")
        assert words[10] == f"guard_{sign}" and words[9] == f"out_{sign}_{offset}"
        assert f"v{offset}_{sign} out_{sign}_{offset} in {'1m' if offset == 'plus' else '-1m'}" in text.splitlines()
        seen.add((sign, offset))
    assert seen == {(sign, offset) for sign in SIGNS for offset in ("plus", "minus")}

    # each channel in turn: its address on A0 to A2 and the swept input on its own input only
    sources = ron_sources(text)
    assert set(sources) == {"a0", "a1", "a2"} | {f"in{index}" for index in range(8)}
    for channel in range(8):
        address = sum(1 << bit for bit in range(3) if evaluate(sources[f"a{bit}"], channel) > 0.6)
        assert address == channel
        assert all(evaluate(sources[f"a{bit}"], channel) in (0.0, 1.2) for bit in range(3))
        assert [evaluate(sources[f"in{index}"], channel) for index in range(8)] == \
            [0.7 if index == channel else 0.0 for index in range(8)]

    # one sweep a channel, read from its own plot
    control = text[text.index(".control"):].splitlines()
    alters = [line for line in control if line.startswith(("alter", "dc "))]
    assert alters == [line for channel in range(8) for line in (f"alter vchannel = {channel}", "dc vin 0 1.2 0.1")]
    for channel in range(8):
        assert any(f"dc{channel + 1}.ron{channel}_plus" in line for line in control)
        assert any(f"dc{channel + 1}.ron{channel}_minus" in line for line in control)


def test_isolation_bench_drives_a_neighbour_of_the_selected_channel():
    text = (ROOT / "benches" / "isolation.sp").read_text()
    found = instances("isolation.sp")
    assert len(found) == 4 * 2
    pairs = set()
    for words in found:
        channel, neighbour = (int(part) for part in words[0][1:].split("_")[:2])
        assert abs(channel - neighbour) == 1
        inputs, guard, selected = mux_parts("isolation.sp", words)
        assert selected == channel, words[0]
        assert inputs[channel].startswith("selected") and inputs[neighbour].startswith("driven")
        assert sum(net != "vss" for net in inputs) == 2
        assert f"rselected{channel}_{neighbour} selected{channel}_{neighbour} 0 10k" in text
        assert f"rsource{channel}_{neighbour} source{channel}_{neighbour} driven{channel}_{neighbour} 10k" in text
        pairs.add((channel, neighbour, sign_of(guard)))
    assert pairs == {(channel, neighbour, sign) for channel, neighbour in ((3, 2), (3, 4), (0, 1), (7, 6)) for sign in SIGNS}


def test_leakage_bench_leaves_the_selected_input_open():
    found = instances("mux_leakage.sp")
    assert len(found) == 2 * 2
    cases = set()
    for words in found:
        inputs, guard, selected = mux_parts("mux_leakage.sp", words)
        assert selected == 0, words[0]
        assert inputs[0].startswith("open_") and len(set(inputs[1:])) == 1
        cases.add((inputs[1], sign_of(guard)))
    assert cases == {(level, sign) for level in ("vss", "vdd") for sign in SIGNS}

    # KLU with a 1000 TOhm shunt at every node: without the shunts KLU found the matrix singular
    # at ss_hot and ff_cold on the extraction of the slice with PS and xwelld
    lines = (ROOT / "benches" / "mux_leakage.sp").read_text().splitlines()
    assert lines.count(".options klu") == 1 and lines.count(".options rshunt=1e15") == 1


def test_leakage_guard_bench_puts_kt_guard_on_guard_and_measures_its_input():
    text = (ROOT / "benches" / "mux_leakage_guard.sp").read_text()
    lines = text.splitlines()
    elements = [line.split() for line in lines if line[:1] not in ("", "*", ".") and not line.startswith(("let", "echo"))]
    elements = [words for words in elements if words[0] not in ("dc", "set")]
    found = instances("mux_leakage_guard.sp")
    buffers = instances("mux_leakage_guard.sp", "kt_guard")
    assert len(found) == 2 and len(buffers) == 2
    levels = set()
    for words in found:
        inputs, guard, selected = mux_parts("mux_leakage_guard.sp", words)
        level = inputs[1]
        assert selected == 0 and inputs == [f"open_{level}"] + [level] * 7, words[0]
        out = words[9]
        assert (out, guard) == (f"out_{level}", f"guard_{level}")

        # kt_guard senses OUT behind the measuring source and alone drives GUARD
        (buffer,) = [line for line in buffers if line[2] == guard]
        assert buffer == [f"xguard_{level}", f"sense_{level}", guard, f"ibias_guard_{level}", "vdd", "vss", "kt_guard"]
        assert f"ibias_guard_{level} vdd ibias_guard_{level} 1u" in lines
        assert f"vmeasure_{level} {out} sweep 0" in lines and f"vsense_{level} {out} sense_{level} 0" in lines
        assert [words[0] for words in elements if guard in words[1:]] == [words[0], buffer[0]]
        assert [words[0] for words in elements if out in words[1:]] == [f"vmeasure_{level}", f"vsense_{level}",
                                                                         words[0]]
        assert [words[0] for words in elements if f"sense_{level}" in words[1:]] == [f"vsense_{level}", buffer[0]]
        levels.add(level)
    assert levels == {"vss", "vdd"}
    assert not any(line.startswith("bguard") for line in lines)

    # OUT from 0 to VDD in 50 mV steps and VDD itself, figures read from both sweeps
    assert [line for line in lines if line.startswith("dc ")] == ["dc vout 0 $&supply 0.05", "dc vout $&supply $&supply 0.05"]
    for name in ("total_na", "guard_input_na", "guard_error_mv", "zero_na", "top_na"):
        assert sum(line.startswith(f'echo "{name} = ') for line in lines) == 1, name
    assert "let total_sweep = vecmax(dc1.worst)" in lines and "let total_top = vecmax(worst)" in lines
    assert lines.count(".options klu") == 1


def test_bandwidth_bench_drives_channel_0_through_r_sec_and_the_widest_pin(generator):
    from kirtile.models import package

    text = (ROOT / "benches" / "mux_bandwidth.sp").read_text()
    lines = text.splitlines()
    found = instances("mux_bandwidth.sp")
    assert len(found) == 3 * 2
    levels = {"low": "0.1", "mid": "{vdd/2}", "high": "{vdd-0.1}"}
    cases = set()
    for words in found:
        inputs, guard, selected = mux_parts("mux_bandwidth.sp", words)
        case = words[0][2:]
        level, sign = case.split("_")
        assert selected == 0 and inputs == [f"in_{case}"] + ["vss"] * 7 and words[9] == f"out_{case}"
        assert guard == f"guard_{case}"
        assert f"vin_{case} in_{case} 0 dc {levels[level]} ac 1" in lines
        # GUARD at the input's DC level and bound, and with OUT's ac part
        bound = f"(2m + 48m*(v(in_{case}) > 0.1001)*(v(in_{case}) < v(vdd) - 0.1001))"
        operator = "+" if sign == "plus" else "-"
        assert (f"bguard_{case} guard_{case} 0 v = max(0, min(v(vdd), v(in_{case}) {operator} {bound}))"
                f" + v(out_{case}) - v(in_{case})") in lines
        # R sec is the kit's rppd, then the pin and 2 pF, with nothing else on OUT or the pad
        assert f"xrsec_{case} out_{case} pad_{case} vss rppd w=2e-6 l=3.6e-6 b=0" in lines
        assert f"vpad_{case} pad_{case} die_{case} 0" in lines
        assert f"xpin_{case} die_{case} board_{case} 0 pga132_pin" in lines
        assert f"cboard_{case} board_{case} 0 2p" in lines
        for net, count in ((f"out_{case}", 2), (f"pad_{case}", 2), (f"die_{case}", 2), (f"board_{case}", 2)):
            elements = [line for line in lines if not line.startswith(("*", "let", "meas", "echo"))]
            assert sum(line.split().count(net) for line in elements) == count, net
        assert f"meas ac f3db_{case} when vdb(board_{case})=-3 fall=1" in lines
        cases.add((level, sign))
    assert cases == {(level, sign) for level in levels for sign in SIGNS}

    pin = package.largest_shunt(package.read_pins())
    assert pin.pins == (4, 31, 37, 64, 70, 97, 103, 130)
    assert package.pin_subcircuit("pga132_pin", pin, 5.0) in text + "\n"
    assert "ac dec 20 100k 100meg" in lines and lines.count(".options klu") == 1
    for name in ("f3db_low_mhz", "f3db_mid_mhz", "f3db_high_mhz", "f3db_mhz", "path_ohm", "ron_ohm", "rsec_ohm",
                 "cap_pf"):
        assert sum(line.startswith(f'echo "{name} = ') for line in lines) == 1, name


@pytest.mark.parametrize("values", [(3.0, 2.0, 1.0), (1.0, 2.0, 3.0), (2.0, 1.0, 3.0), (2.0, 2.0, 5.0)])
def test_least_with_carries_the_companions_of_the_least(generator, values):
    names = {f"f{index}": value for index, value in enumerate(values)}
    companions = {"path": {f"p{index}": 10.0 * (index + 1) for index in range(3)}}
    lines = generator.least_with("least", list(names), {"path_at": list(companions["path"])})
    found = chain(lines, {**names, **companions["path"]})
    # a tie keeps the earlier
    picked = values.index(min(values))
    assert found["least"] == min(values) and found["path_at"] == 10.0 * (picked + 1)
    assert lines[-2:] == ["let least = least_2", "let path_at = path_at_2"]


@pytest.mark.parametrize("missing", ["f1", "p2"])
def test_least_with_fails_when_a_figure_or_companion_is_missing(generator, missing):
    values = {"f0": 2.0, "f1": 1.0, "f2": 3.0, "p0": 10.0, "p1": 20.0, "p2": 30.0}
    del values[missing]
    lines = generator.least_with("least", ["f0", "f1", "f2"], {"path_at": ["p0", "p1", "p2"]})
    # every partial reads its own name, so a failed measure leaves no earlier value as the result
    with pytest.raises(NameError):
        chain(lines, values)


def breakpoints(text, source):
    """(time, level in units of VDD) of a pwl source, each move a full swing within one edge."""
    line = next(line for line in text.splitlines() if line.split()[:1] == [source])
    words = re.fullmatch(r"\S+ \S+ 0 pwl\((.*)\)", line).group(1).split()
    points = []
    for time, level in zip(words[::2], words[1::2]):
        scaled = re.fullmatch(r"\{([01])\*vdd\}", level)
        points.append((float(time), float(scaled.group(1)) if scaled else {"0": 0.0, "{vdd}": 1.0}[level]))
    for (start, before), (end, after) in zip(points, points[1:]):
        assert before == after or (abs(before - after) == 1 and end - start == pytest.approx(EDGE, rel=1e-3)), line
    return points


def level_at(points, time):
    for (start, before), (end, after) in zip(points, points[1:]):
        if start <= time <= end:
            return before + (after - before) * (time - start) / (end - start) if end > start else after
    return points[-1][1]


def selections(deck):
    """(time, address, EN) at each edge of the address pins or EN that changes the selection."""
    text = (ROOT / "benches" / deck).read_text()
    sources = {name: breakpoints(text, name) for name in ("va0", "va1", "va2", "ven")}
    times = sorted({time for points in sources.values() for time, _ in points})
    found = []
    for time in times:
        after = {name: level_at(points, time + EDGE) > 0.5 for name, points in sources.items()}
        state = (sum(after[f"va{bit}"] << bit for bit in range(3)), int(after["ven"]))
        if not found or found[-1][1:] != state:
            found.append((time, *state))
    return found


def assert_selections(deck, expected):
    found = selections(deck)
    assert [state for _, *state in found] == [state for _, *state in expected]
    assert [time for time, *_ in found] == pytest.approx([time for time, *_ in expected], abs=1e-12)


def test_decoder_bench_moves_the_address_one_bit_at_a_time(generator):
    expected = [(0, generator.CHANGES[0][1], 1)]
    for start, old, new, order in generator.CHANGES:
        address = old
        for index, bit in enumerate(order):
            address ^= 1 << bit
            expected.append((start + generator.SKEW * index, address, 1))
        assert address == new
    expected += [(generator.EN_OFF, expected[-1][1], 0), (generator.EN_ON, expected[-1][1], 1)]
    # the channels the deck's header names, 3 to 4 through 7, 4 to 0, 0 to 7 through 1 and 3
    assert [address for _, address, _ in expected[:-2]] == [3, 7, 6, 4, 0, 1, 3, 7]
    assert expected[-1][0] < generator.DECODER_END
    assert_selections("decoder.sp", expected)


def test_decoder_bench_drives_one_mux_with_its_guard_and_pad_load():
    text = (ROOT / "benches" / "decoder.sp").read_text()
    lines = text.splitlines()
    (words,) = instances("decoder.sp")
    assert words[0] == "xmux" and words[1:9] == ["in0", "mid", "mid", "in3", "in4", "mid", "mid", "in7"]
    assert words[9:20] == ["out", "guard_out", "a0", "a1", "a2", "en", "vgh", "vgl", "ibias", "vdd", "vss"]
    for line in ("ibias vdd ibias 1u", "vmid mid 0 {vdd/2}", "vin0 in0 0 {0}", "vin3 in3 0 {0}", "vin4 in4 0 {vdd}",
                 "vin7 in7 0 {vdd}", "cout out 0 7.8p", "cguard_out guard_out 0 1p",
                 "bguard_out 0 guard_out i = 1p * 2e+06 * tanh((v(out) - v(guard_out)) / 10m)"):
        assert line in lines, line


def test_only_the_transient_benches_use_gear(generator):
    assert generator.GEAR == ".options method=gear"
    for deck in generator.DECKS:
        lines = (ROOT / "benches" / deck).read_text().splitlines()
        assert lines.count(generator.GEAR) == (deck in ("decoder.sp", "turn_on.sp", "qinj.sp", "guard_step.sp")), deck


def test_transient_benches_run_past_their_last_reading(generator):
    text = (ROOT / "benches" / "decoder.sp").read_text()
    assert f"tran 10n {generator.DECODER_END:g}" in text.splitlines()
    assert generator.DECODER_END > generator.EN_ON + 2.5e-6


def test_channel_bench_holds_on_and_off_instances_at_every_tag():
    found = instances("channel.sp", "kt_channel")
    on = [words for words in found if words[0].startswith(("xplus", "xminus"))]
    off = [words for words in found if words[0].startswith("xoff")]
    assert len(on) == 8 and len(off) == 8
    for words in on:
        assert words[4:12] == expected(ON, "on_" + tag_of(words))
    for words in off:
        assert words[1] in ("vss", "vdd")
        assert words[4:12] == expected(OFF, "off_" + tag_of(words))


def test_rails_bench_loads_the_rails_with_eight_channels():
    text = (ROOT / "benches" / "rails.sp").read_text()
    assert "vsense guard guard_rails 0" in text and "xrails guard_rails vgh vgl ibias vdd vss kt_rails" in text
    assert "ibias bias ibias 1u" in text and "vbias bias 0 {vdd}" in text
    loads = instances("rails.sp", "kt_channel")
    assert len(loads) == 8
    for index, words in enumerate(loads):
        levels = ON if index == 0 else OFF
        wanted = [{"vdd": "vload"}.get(levels[control], levels[control]) for control in CONTROLS]
        assert words[4:12] == wanted, words[0]
        assert words[1] == ("guard" if index == 0 else "vss") and words[2:4] == ["guard", "guard"]
        assert words[12:14] == ["vload", "vss"]


def test_window_ends_and_error_bound(generator):
    # the low end puts Vd - |e| at 0.65 V and the high end Vd + |e| at 0.8 V
    lines = generator.drive("vdlow_minus", "in", "vdlow", "minus")
    assert "- (2m + 48m*(v(in) > 0.1001)*(v(in) < v(vdd) - 0.1001))" in lines[0]
    assert "(0.65 + (2m + 48m" in lines[1]
    lines = generator.drive("vdhigh_plus", "in", "vdhigh", "plus")
    assert "+ (2m + 48m" in lines[0]
    assert "(0.8 - (2m + 48m" in lines[1] and "max(0, v(guard_vdhigh_plus) - (0.8 - " in lines[2]


@pytest.mark.parametrize("first, second", [(1.0, 3.0), (3.0, 1.0), (-2.0, 0.5)])
def test_worst_picks_either_order(generator, first, second):
    def value(line):
        return eval(line.split("=", 1)[1], {"abs": abs}, {"a": first, "b": second})
    assert value(generator.larger("w", "a", "b")) == max(first, second)
    assert value(generator.smaller("w", "a", "b")) == min(first, second)


def chain(lines, values):
    """Names and values of a list of let lines, evaluated in turn."""
    for line in lines:
        found = re.fullmatch(r"let (\w+) = (.*)", line)
        assert found, line
        expression = found.group(2).replace(" lt ", " < ")
        values[found.group(1)] = eval(expression, {"abs": abs}, values)
    return values


@pytest.mark.parametrize("values", [(1.0, 2.0, 3.0), (3.0, 2.0, 1.0), (1.0, 3.0, 2.0), (-1.0, -3.0, -2.0)])
def test_worst_of_takes_every_name_through_numbered_partials(generator, values):
    names = {f"v{index}": value for index, value in enumerate(values)}
    for pick, expected in ((generator.larger, max(values)), (generator.smaller, min(values))):
        lines = generator.worst_of("w", list(names), pick)
        # each partial is set once, so a line that fails leaves no earlier value in its place
        assert [line.split()[1] for line in lines] == ["w_0", "w_1", "w_2", "w"]
        assert lines[-1] == "let w = w_2"
        assert chain(lines, dict(names))["w"] == expected


def test_worst_of_one_name(generator):
    assert generator.worst_of("w", ["v"]) == ["let w_0 = v", "let w = w_0"]


@pytest.mark.parametrize("sense, past, before", [("rise", "gt", "le"), ("fall", "lt", "ge")])
def test_crossing_keeps_its_names_apart_and_writes_the_window_in_full(generator, sense, past, before):
    lines = generator.crossing("on_a", "level", sense, 33.00005e-6, 43e-6)
    assert lines[:2] == ["let level_on_a = level",
                         f"let past_on_a = (level_on_a {past} 0) * (time gt 3.300005e-05) * (time lt 4.3e-05)"]
    assert lines[-1].endswith(f"/ (early_on_a {before} 0)")
    assert all(line.split()[1].endswith("on_a") for line in lines)


# a level sampled at points of a made-up time axis, with the deck's vector arithmetic in numpy
def crossing_value(generator, sense, times, levels, start, end):
    import numpy
    values = {"time": numpy.array(times), "level": numpy.array(levels)}
    functions = {"vecmin": numpy.min, "vecmax": numpy.max, "mean": numpy.mean}
    for line in generator.crossing("x", "level", sense, start, end):
        name, expression = re.fullmatch(r"let (\w+) = (.*)", line).groups()
        for word, operator in ((" gt ", " > "), (" lt ", " < "), (" le ", " <= "), (" ge ", " >= "), (" eq ", " == ")):
            expression = expression.replace(word, operator)
        with numpy.errstate(divide="raise", invalid="raise"):
            values[name] = eval(expression, functions, values) * 1.0
    return values["x"], values["span_x"]


@pytest.mark.parametrize("sense, levels, expected, span", [
    ("rise", [-1.0, -1.0, -0.6, 0.2, 1.0, 1.0], 3.5, 2.0),
    ("fall", [1.0, 1.0, 0.5, -1.5, -1.0, -1.0], 2.5, 2.0),
])
def test_crossing_interpolates_between_the_points_around_it(generator, sense, levels, expected, span):
    times = [0.0, 1e-6, 2e-6, 4e-6, 5e-6, 9e-6]
    assert crossing_value(generator, sense, times, levels, 0.5e-6, 8e-6) == pytest.approx((expected * 1e-6, span * 1e-6))


@pytest.mark.parametrize("levels", [[1.0] * 6, [-1.0] * 6, [-1.0] * 5 + [1.0]])
def test_crossing_fails_a_level_already_past_or_never_there(generator, levels):
    times = [0.0, 1e-6, 2e-6, 4e-6, 5e-6, 9e-6]
    with pytest.raises(FloatingPointError):
        # the last case rises only after the window closes at 8 us
        crossing_value(generator, "rise", times, levels, 3e-6, 8e-6)


def test_decoder_bench_names_each_delay_and_reads_it_from_the_middle_of_the_edge(generator):
    lines = (ROOT / "benches" / "decoder.sp").read_text().splitlines()
    for edge, time, steps in (("off", generator.EN_OFF, ("b", "a", "well", "s")),
                              ("on", generator.EN_ON, ("s", "b", "a", "a_nmos", "well"))):
        middle = f"{time + generator.EDGE / 2:.9g}"
        for step in steps:
            found = [line for line in lines if line.startswith(f"let delay_{edge}_{step} = ")]
            assert len(found) == 1 and found[0].endswith(f"({edge}_{step} - {middle})"), (edge, step)
            (past,) = [line for line in lines if line.startswith(f"let past_{edge}_{step} = ")]
            assert f"(time gt {time:.9g})" in past
    # no name is set twice in the one transient plot
    names = [line.split()[1] for line in lines if line.startswith("let ")]
    assert len(names) == len(set(names))


def test_pwl_writes_times_in_full(generator):
    assert generator.pwl([(0, 0), (33.00005e-6, "{vdd}")]) == "pwl(0 0 3.300005e-05 {vdd})"
    assert generator.pwl([(1.0000001e-6, 1)]) == "pwl(1.0000001e-06 1)"


def test_the_turn_on_bench_runs_the_decoder_bench_s_block_with_ibias_10_percent_low(generator):
    decoder = (ROOT / "benches" / "decoder.sp").read_text().splitlines()
    turn_on = (ROOT / "benches" / "turn_on.sp").read_text().splitlines()
    mux = [line for line in decoder if line.startswith("xmux ")]
    assert mux and [line for line in turn_on if line.startswith("xmux ")] == mux
    assert "ibias vdd ibias 0.9u" in turn_on and "ibias vdd ibias 1u" in decoder
    for line in ("cout out 0 7.8p", generator.GEAR, generator.DECODER_CHARGE, generator.DECODER_STEP):
        assert line in turn_on, line
    # channel 7 stays addressed, and EN falls and rises once
    assert [line for line in turn_on if line.startswith("va")] == [f"va{bit} a{bit} 0 {{1*vdd}}" for bit in range(3)]
    assert len([line for line in turn_on if line.startswith("ven ")]) == 1
    # a 1 TOhm shunt at every node, for the operating point at ss, 1.08 V and -40 C; the decoder bench has none
    assert turn_on.count(".options rshunt=1e12") == 1 and not any("rshunt" in line for line in decoder)


def test_the_turn_on_bench_times_every_step_of_both_edges_and_their_order(generator):
    lines = (ROOT / "benches" / "turn_on.sp").read_text().splitlines()
    for name in ("off_b_ns", "off_a_ns", "off_well_ns", "off_s_ns", "on_s_ns", "on_b_ns", "on_a_ns", "on_a_nmos_us",
                 "on_well_us", "order_off", "order_on", "x_end_v"):
        assert any(line.startswith(f'echo "{name} = ') for line in lines), name
    # the on steps are read from the rising EN edge to the end of the run, the off steps up to it
    (past,) = [line for line in lines if line.startswith("let past_on_a = ")]
    assert f"(time gt {generator.TURN_ON_ON:.9g}) * (time lt {generator.TURN_ON_END:.9g})" in past
    (past,) = [line for line in lines if line.startswith("let past_off_a = ")]
    assert f"(time gt {generator.TURN_ON_OFF:.9g}) * (time lt {generator.TURN_ON_ON:.9g})" in past
    assert f"tran 10n {generator.TURN_ON_END:g}" in lines
    names = [line.split()[1] for line in lines if line.startswith("let ")]
    assert len(names) == len(set(names))
