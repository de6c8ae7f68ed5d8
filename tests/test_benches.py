import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def generator():
    spec = importlib.util.spec_from_file_location("make_benches", ROOT / "benches" / "make_benches.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def instances(deck):
    return [line.split() for line in (ROOT / "benches" / deck).read_text().splitlines() if line.startswith("x")]


def test_benches_are_their_generator_output(generator):
    assert set(generator.DECKS) == {"ron.sp", "isolation.sp", "mux_leakage.sp"}
    for deck, make in generator.DECKS.items():
        assert (ROOT / "benches" / deck).read_text() == make(), deck


def test_ron_bench_selects_each_channel_once_per_offset():
    instances_found = instances("ron.sp")
    assert len(instances_found) == 16
    for words in instances_found:
        inputs = words[1:9]
        selected = int(words[0][1:].split("_")[0])
        assert inputs.count("in") == 1 and inputs[selected] == "in"
        controls = words[11:59]
        for channel in range(8):
            expected = ["vdd", "vss", "vdd", "vss", "vss", "vdd"] if channel == selected else ["vss", "vdd", "vss", "vdd", "vdd", "vss"]
            assert controls[6 * channel:6 * channel + 6] == expected


def test_isolation_bench_drives_a_neighbour_of_the_selected_channel():
    text = (ROOT / "benches" / "isolation.sp").read_text()
    instances_found = instances("isolation.sp")
    assert len(instances_found) == 4
    for words in instances_found:
        selected, neighbour = (int(part) for part in words[0][1:].split("_"))
        assert abs(selected - neighbour) == 1
        inputs = words[1:9]
        assert inputs[selected].startswith("selected") and inputs[neighbour].startswith("driven")
        assert sum(net != "vss" for net in inputs) == 2
        assert words[10] == "vss"
        assert f"rselected{selected}_{neighbour} selected{selected}_{neighbour} 0 10k" in text
        assert f"rsource{selected}_{neighbour} source{selected}_{neighbour} driven{selected}_{neighbour} 10k" in text

