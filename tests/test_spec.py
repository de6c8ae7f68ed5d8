import json
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from kirtile import spec

ROOT = Path(__file__).resolve().parent.parent
DEFAULT = ROOT / "specs" / "obs8.yaml"
CASES = Path(__file__).resolve().parent / "cases" / "spec"
MISSING = object()


def variant(tmp_path, key, value):
    data = yaml.safe_load(DEFAULT.read_text())
    *parents, last = key.split(".")
    node = data
    for part in parents:
        node = node[part]
    if value is MISSING:
        del node[last]
    else:
        node[last] = value

    path = tmp_path / "spec.yaml"
    path.write_text(yaml.safe_dump(data))
    return path


def run_cli(*args):
    command = [sys.executable, "-m", "kirtile.spec", *map(str, args)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def test_default_loads():
    loaded = spec.load(DEFAULT)
    assert loaded["name"] == "obs8"
    assert loaded["channels"] == 8
    assert loaded["switch"] == {"topology": "tee", "wn_um": 24, "wp_um": 18, "l_um": 0.13,
                                "b_wn_um": 9, "b_wp_um": 12, "b_ln_um": 0.13, "b_lp_um": 0.25}
    assert loaded["ring"] == {"style": "both", "tap_pitch_um": 5}


@pytest.mark.parametrize("key, value", [
    ("channels", 2),
    ("channels", 16),
    ("switch.wn_um", 0.15),
    ("switch.wn_um", 100),
    ("switch.wp_um", 0.15),
    ("switch.wp_um", 100),
    ("switch.l_um", 0.13),
    ("switch.l_um", 10),
    ("switch.b_wn_um", 0.15),
    ("switch.b_wn_um", 100),
    ("switch.b_wp_um", 0.15),
    ("switch.b_wp_um", 100),
    ("switch.b_ln_um", 0.13),
    ("switch.b_ln_um", 10),
    ("switch.b_lp_um", 0.13),
    ("switch.b_lp_um", 10),
    ("esd_fingers", 1),
    ("esd_fingers", 12),
    ("ring.tap_pitch_um", 0.68),
    ("ring.tap_pitch_um", 12),
    ("switch.topology", "plain"),
    ("ring.style", "ptap"),
    ("ring.style", "nwell"),
])
def test_limits_pass(tmp_path, key, value):
    loaded = spec.load(variant(tmp_path, key, value))
    section, _, last = key.rpartition(".")
    assert (loaded[section] if section else loaded)[last] == value


@pytest.mark.parametrize("key, value, expected", [
    ("channels", 1, "channels: 1 is outside 2 to 16"),
    ("channels", 17, "channels: 17 is outside 2 to 16"),
    ("switch.wn_um", 0.149, "switch.wn_um: 0.149 is outside 0.15 to 100"),
    ("switch.wn_um", 100.01, "switch.wn_um: 100.01 is outside 0.15 to 100"),
    ("switch.wp_um", 0.149, "switch.wp_um: 0.149 is outside 0.15 to 100"),
    ("switch.wp_um", 100.01, "switch.wp_um: 100.01 is outside 0.15 to 100"),
    ("switch.l_um", 0.129, "switch.l_um: 0.129 is outside 0.13 to 10"),
    ("switch.l_um", 10.01, "switch.l_um: 10.01 is outside 0.13 to 10"),
    ("switch.b_wn_um", 0.149, "switch.b_wn_um: 0.149 is outside 0.15 to 100"),
    ("switch.b_wn_um", 100.01, "switch.b_wn_um: 100.01 is outside 0.15 to 100"),
    ("switch.b_wp_um", 0.149, "switch.b_wp_um: 0.149 is outside 0.15 to 100"),
    ("switch.b_wp_um", 100.01, "switch.b_wp_um: 100.01 is outside 0.15 to 100"),
    ("switch.b_ln_um", 0.129, "switch.b_ln_um: 0.129 is outside 0.13 to 10"),
    ("switch.b_ln_um", 10.01, "switch.b_ln_um: 10.01 is outside 0.13 to 10"),
    ("switch.b_lp_um", 0.129, "switch.b_lp_um: 0.129 is outside 0.13 to 10"),
    ("switch.b_lp_um", 10.01, "switch.b_lp_um: 10.01 is outside 0.13 to 10"),
    ("esd_fingers", 0, "esd_fingers: 0 is outside 1 to 12"),
    ("esd_fingers", 13, "esd_fingers: 13 is outside 1 to 12"),
    ("ring.tap_pitch_um", 0.67, "ring.tap_pitch_um: 0.67 is outside 0.68 to 12"),
    ("ring.tap_pitch_um", 12.01, "ring.tap_pitch_um: 12.01 is outside 0.68 to 12"),
    ("switch.topology", "mesh", "switch.topology: 'mesh' is not one of tee, plain"),
    ("ring.style", "pwell", "ring.style: 'pwell' is not one of ptap, nwell, both"),
    ("switch.wd_um", 6, "switch.wd_um: unknown key"),
    ("switch.l_um", MISSING, "switch.l_um: missing"),
    ("switch.b_lp_um", MISSING, "switch.b_lp_um: missing"),
    ("channels", "8", "channels: '8' is not an int 2 to 16"),
    ("channels", True, "channels: True is not an int 2 to 16"),
    ("switch.l_um", True, "switch.l_um: True is not a number 0.13 to 10"),
    ("name", "Obs8", "name: 'Obs8' does not match"),
])
def test_bad_values_fail(tmp_path, key, value, expected):
    with pytest.raises(spec.SpecError) as error:
        spec.load(variant(tmp_path, key, value))
    assert str(error.value).startswith(expected)


@pytest.mark.parametrize("case, expected", [
    ("garbled.yaml", "garbled.yaml: not valid YAML (line 4"),
    ("nokit.yaml", "kit: unknown kit 'nokit'; known kits: ihp-sg13g2"),
    ("unknown_key.yaml", "supply_v: unknown key"),
    ("repeated_width.yaml", "switch.wn_um: given twice (lines 6 and 13)"),
    ("repeated_channels.yaml", "channels: given twice (lines 3 and 25)"),
])
def test_bad_files_fail(case, expected):
    with pytest.raises(spec.SpecError) as error:
        spec.load(CASES / case)
    assert expected in str(error.value)


def test_top_level_list_fails(tmp_path):
    path = tmp_path / "spec.yaml"
    path.write_text("- obs8\n- ihp-sg13g2\n")
    with pytest.raises(spec.SpecError, match="not a mapping"):
        spec.load(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(spec.SpecError, match="absent.yaml: no such file"):
        spec.load(tmp_path / "absent.yaml")


def test_cli_invalid_writes_nothing(tmp_path):
    out = tmp_path / "build" / "obs8" / "spec.json"
    result = run_cli(CASES / "nokit.yaml", "--out", out)
    assert result.returncode == 2
    assert result.stderr.startswith("spec: kit: unknown kit 'nokit'")
    assert not (tmp_path / "build").exists()


@pytest.mark.parametrize("case, expected", [
    ("repeated_width.yaml", "spec: switch.wn_um: given twice"),
    ("repeated_channels.yaml", "spec: channels: given twice"),
])
def test_cli_repeated_key_writes_nothing(tmp_path, case, expected):
    out = tmp_path / "build" / "obs8" / "spec.json"
    result = run_cli(CASES / case, "--out", out)
    assert result.returncode == 2
    assert result.stderr.startswith(expected), result.stderr
    assert not (tmp_path / "build").exists()


def test_cli_valid_writes_json(tmp_path):
    out = tmp_path / "build" / "obs8" / "spec.json"
    result = run_cli(DEFAULT, "--out", out)
    assert result.returncode == 0, result.stderr
    assert json.loads(out.read_text()) == spec.load(DEFAULT)
    assert out.read_text() == json.dumps(spec.load(DEFAULT), sort_keys=True, indent=2) + "\n"
    assert list(out.parent.iterdir()) == [out]
