import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
ON = {"CA": "vgh", "CAN": "vgl", "CB": "vgh", "CBN": "vgl", "CS": "vss", "CSN": "vdd", "CW": "vdd", "CWN": "vss"}
OFF = {"CA": "vss", "CAN": "vdd", "CB": "vgl", "CBN": "vgh", "CS": "vdd", "CSN": "vss", "CW": "vss", "CWN": "vdd"}
CONTROLS = ("CA", "CAN", "CB", "CBN", "CS", "CSN", "CW", "CWN")
TAGS = {"vdlow_plus", "vdlow_minus", "vdhigh_plus", "vdhigh_minus"}
SIGNS = {"plus", "minus"}


@pytest.fixture(scope="module")
def generator():
    spec = importlib.util.spec_from_file_location("make_benches", ROOT / "benches" / "make_benches.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def instances(deck, cell="kt_mux8"):
    lines = (ROOT / "benches" / deck).read_text().splitlines()
    return [line.split() for line in lines if line.startswith("x") and line.split()[-1] == cell]


def expected(levels, tag):
    return [levels[control] if levels[control] in ("vss", "vdd") else f"{levels[control]}_{tag}" for control in CONTROLS]


def tag_of(words):
    found = re.search(r"guard_(?:on_|off_)?(vd\w+?_(?:plus|minus))$", words[3])
    assert found, words
    return found.group(1)


def mux_parts(deck, words):
    """Inputs, guard net, controls and rail nets of one kt_mux8 line, its bias source checked."""
    assert len(words) == 1 + 8 + 2 + 64 + 5 + 1, words[0]
    rails = words[0][1:]
    assert words[75:78] == [f"vgh_{rails}", f"vgl_{rails}", f"ibias_{rails}"] and words[78:80] == ["vdd", "vss"]
    assert f"ibias_{rails} vdd ibias_{rails} 1u" in (ROOT / "benches" / deck).read_text()
    found = re.fullmatch(r"guard_(plus|minus)", words[10])
    assert found, words[10]
    return words[1:9], found.group(1), words[11:75], rails


def test_benches_are_their_generator_output(generator):
    assert set(generator.DECKS) == {"channel.sp", "ron.sp", "isolation.sp", "mux_leakage.sp", "rails.sp"}
    for deck, make in generator.DECKS.items():
        assert (ROOT / "benches" / deck).read_text() == make(), deck


def test_ron_bench_selects_each_channel_once_per_offset_and_sign():
    found = instances("ron.sp")
    assert len(found) == 8 * 2 * 2
    seen = set()
    for words in found:
        selected = int(words[0][1:].split("_")[0])
        inputs, sign, controls, rails = mux_parts("ron.sp", words)
        assert inputs.count("in") == 1 and inputs[selected] == "in"
        for channel in range(8):
            levels = ON if channel == selected else OFF
            assert controls[8 * channel:8 * channel + 8] == expected(levels, rails), (words[0], channel)
        seen.add((selected, sign, words[0].rsplit("_", 1)[1]))
    assert seen == {(selected, sign, offset) for selected in range(8) for sign in SIGNS for offset in ("plus", "minus")}


def test_isolation_bench_drives_a_neighbour_of_the_selected_channel():
    text = (ROOT / "benches" / "isolation.sp").read_text()
    found = instances("isolation.sp")
    assert len(found) == 4 * 2
    for words in found:
        selected, neighbour = (int(part) for part in words[0][1:].split("_")[:2])
        assert abs(selected - neighbour) == 1
        inputs, _, controls, rails = mux_parts("isolation.sp", words)
        assert inputs[selected].startswith("selected") and inputs[neighbour].startswith("driven")
        assert sum(net != "vss" for net in inputs) == 2
        assert controls[8 * selected:8 * selected + 8] == expected(ON, rails)
        assert f"rselected{selected}_{neighbour} selected{selected}_{neighbour} 0 10k" in text
        assert f"rsource{selected}_{neighbour} source{selected}_{neighbour} driven{selected}_{neighbour} 10k" in text


def test_leakage_bench_leaves_the_selected_input_open():
    found = instances("mux_leakage.sp")
    assert len(found) == 2 * 2
    cases = set()
    for words in found:
        inputs, sign, controls, rails = mux_parts("mux_leakage.sp", words)
        assert inputs[0].startswith("open_") and len(set(inputs[1:])) == 1
        assert controls[:8] == expected(ON, rails)
        for channel in range(1, 8):
            assert controls[8 * channel:8 * channel + 8] == expected(OFF, rails)
        cases.add((inputs[1], sign))
    assert cases == {(level, sign) for level in ("vss", "vdd") for sign in SIGNS}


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
