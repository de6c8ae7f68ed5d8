import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_ron_bench_is_its_generator_output():
    spec = importlib.util.spec_from_file_location("make_ron", ROOT / "benches" / "make_ron.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    assert (ROOT / "benches" / "ron.sp").read_text() == module.deck()


def test_ron_bench_selects_each_channel_once_per_offset():
    text = (ROOT / "benches" / "ron.sp").read_text()
    instances = [line.split() for line in text.splitlines() if line.startswith("x")]
    assert len(instances) == 16
    for words in instances:
        inputs = words[1:9]
        selected = int(words[0][1:].split("_")[0])
        assert inputs.count("in") == 1 and inputs[selected] == "in"
        controls = words[11:59]
        for channel in range(8):
            expected = ["vdd", "vss", "vdd", "vss", "vss", "vdd"] if channel == selected else ["vss", "vdd", "vss", "vdd", "vdd", "vss"]
            assert controls[6 * channel:6 * channel + 6] == expected
