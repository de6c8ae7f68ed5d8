import json
import os
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from kirtile import spec

ROOT = Path(__file__).resolve().parent.parent
DEFAULT = ROOT / "specs" / "obs8.yaml"
CASES = Path(__file__).resolve().parent / "cases" / "spec"
SHORT = CASES / "short_obs8.yaml"
MISSING = object()


def variant(tmp_path, key, value, base=DEFAULT):
    data = yaml.safe_load(base.read_text())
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
    ("switch.l_um", MISSING, "switch.l_um: missing; allowed 0.13 to 10"),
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


def keys(node, prefix=""):
    found = set()
    for key, value in node.items():
        found.add(spec.dotted(prefix, key))
        if isinstance(value, dict):
            found |= keys(value, spec.dotted(prefix, key))
    return found


def test_design_values_are_those_of_the_default():
    full = yaml.safe_load(DEFAULT.read_text())
    design = spec.design()
    assert keys(design) == {"switch", "rails"} | {f"switch.{key}" for key in ("b_wn_um", "b_wp_um", "b_ln_um", "b_lp_um")} \
        | {f"rails.{key}" for key in full["rails"]}
    assert design["switch"] == {key: full["switch"][key] for key in design["switch"]}
    assert design["rails"] == full["rails"]


def test_short_form_builds_the_default():
    short = yaml.safe_load(SHORT.read_text())
    assert "rails" not in short and not any(key.startswith("b_") for key in short["switch"])
    assert spec.load(SHORT) == spec.load(DEFAULT)


@pytest.mark.parametrize("case", [SHORT, ROOT / "tests" / "cases" / "short.yaml"], ids=["short_obs8", "short"])
def test_cli_short_form_records_every_key(tmp_path, case):
    out = tmp_path / "build" / "short" / "spec.json"
    result = run_cli(case, "--out", out)
    assert result.returncode == 0, result.stderr
    written = json.loads(out.read_text())
    assert keys(written) == keys(spec.load(DEFAULT))
    assert written["switch"]["b_lp_um"] == 0.25
    assert written["rails"]["ratio"] == 10


@pytest.mark.parametrize("key, value", [
    ("switch.b_wn_um", 6),
    ("switch.b_lp_um", 0.5),
    ("rails.ratio", 6),
    ("rails.decap_pf", 1.8),
])
def test_one_key_of_a_group_keeps_the_rest_at_design(tmp_path, key, value):
    section, _, last = key.partition(".")
    data = yaml.safe_load(SHORT.read_text())
    data.setdefault(section, {})[last] = value
    path = tmp_path / "spec.yaml"
    path.write_text(yaml.safe_dump(data))

    loaded = spec.load(path)
    design = spec.design()[section]
    assert {name: loaded[section][name] for name in design} == dict(design, **{last: value})
    other = "rails" if section == "switch" else "switch"
    assert {name: loaded[other][name] for name in spec.design()[other]} == spec.design()[other]


def test_given_values_override_every_design_value():
    case = ROOT / "tests" / "cases" / "size_odd.yaml"
    given = yaml.safe_load(case.read_text())
    loaded = spec.load(case)
    assert loaded["switch"] == given["switch"]
    assert loaded["rails"] == given["rails"]
    assert loaded["switch"]["b_wn_um"] != spec.design()["switch"]["b_wn_um"]


def test_empty_rails_take_design(tmp_path):
    path = tmp_path / "spec.yaml"
    path.write_text(SHORT.read_text() + "rails: {}\n")
    assert spec.load(path)["rails"] == spec.design()["rails"]


def test_rails_without_a_mapping_fail(tmp_path):
    path = tmp_path / "spec.yaml"
    path.write_text(SHORT.read_text() + "rails:\n")
    with pytest.raises(spec.SpecError, match=r"^rails: None is not a mapping of diode_w_um, "):
        spec.load(path)


def test_plain_short_form_records_tg_b_at_design(tmp_path):
    loaded = spec.load(variant(tmp_path, "switch.topology", "plain", base=SHORT))
    assert loaded["switch"]["topology"] == "plain"
    assert {key: loaded["switch"][key] for key in spec.design()["switch"]} == spec.design()["switch"]


def test_plain_still_checks_tg_b(tmp_path):
    path = variant(tmp_path, "switch.topology", "plain", base=SHORT)
    data = yaml.safe_load(path.read_text())
    data["switch"]["b_wn_um"] = 100.01
    path.write_text(yaml.safe_dump(data))
    with pytest.raises(spec.SpecError, match=r"^switch\.b_wn_um: 100\.01 is outside 0\.15 to 100$"):
        spec.load(path)


@pytest.mark.parametrize("key, expected", [
    ("name", "name: missing; allowed a name matching ^[a-z][a-z0-9_]{0,31}$"),
    ("kit", "kit: missing; allowed one of ihp-sg13g2"),
    ("channels", "channels: missing; allowed 2 to 16"),
    ("switch", "switch: missing; allowed a mapping of topology, wn_um, wp_um, l_um, b_wn_um,"),
    ("switch.topology", "switch.topology: missing; allowed one of tee, plain"),
    ("switch.wn_um", "switch.wn_um: missing; allowed 0.15 to 100"),
    ("switch.wp_um", "switch.wp_um: missing; allowed 0.15 to 100"),
    ("switch.l_um", "switch.l_um: missing; allowed 0.13 to 10"),
    ("esd_fingers", "esd_fingers: missing; allowed 1 to 12"),
    ("ring", "ring: missing; allowed a mapping of style, tap_pitch_um"),
    ("ring.style", "ring.style: missing; allowed one of ptap, nwell, both"),
    ("ring.tap_pitch_um", "ring.tap_pitch_um: missing; allowed 0.68 to 12"),
])
def test_short_form_without_a_user_key_fails(tmp_path, key, expected):
    with pytest.raises(spec.SpecError) as error:
        spec.load(variant(tmp_path, key, MISSING, base=SHORT))
    assert str(error.value).startswith(expected)


def written(folder):
    return sorted(str(path.relative_to(folder)) for path in folder.rglob("*"))


def make_spec(case, build):
    """The Makefile's spec step alone, into a build folder of the test's own."""
    command = ["make", "--no-print-directory", "-o", ".venv/ready", f"PYTHON={sys.executable}", f"SPEC={case}",
               f"BUILD={build}", f"{build}/spec.json"]

    # under make test the outer make's flags and variables would reach this one
    environment = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)


SHORT_BAD = [
    ("esd_fingers", 0, "esd_fingers: 0 is outside 1 to 12"),
    ("esd_fingers", 13, "esd_fingers: 13 is outside 1 to 12"),
    ("ring.tap_pitch_um", 0, "ring.tap_pitch_um: 0 is outside 0.68 to 12"),
    ("ring.tap_pitch_um", 12.01, "ring.tap_pitch_um: 12.01 is outside 0.68 to 12"),
    ("channels", 1, "channels: 1 is outside 2 to 16"),
    ("channels", 17, "channels: 17 is outside 2 to 16"),
    ("switch.wn_um", 0.149, "switch.wn_um: 0.149 is outside 0.15 to 100"),
    ("switch.wn_um", 100.01, "switch.wn_um: 100.01 is outside 0.15 to 100"),
    ("switch.b_wn_um", 0.149, "switch.b_wn_um: 0.149 is outside 0.15 to 100"),
    ("rails.ratio", 17, "rails.ratio: 17 is outside 1 to 16"),
    ("ring.style", "pwell", "ring.style: 'pwell' is not one of ptap, nwell, both"),
]

SHORT_BAD_FILES = [
    ("short_unknown_key.yaml", "supply_v: unknown key; known keys: name, kit, channels, switch, rails, esd_fingers, ring"),
    ("short_repeated.yaml", "esd_fingers: given twice (lines 9 and 10); allowed once, 1 to 12"),
    ("short_nokit.yaml", "kit: unknown kit 'nokit'; known kits: ihp-sg13g2"),
    ("short_garbled.yaml", "short_garbled.yaml: not valid YAML (line 4"),
]


def short_bad(tmp_path, case):
    if isinstance(case, str):
        return CASES / case
    key, value = case
    section, _, last = key.rpartition(".")
    data = yaml.safe_load(SHORT.read_text())
    (data.setdefault(section, {}) if section else data)[last] = value
    path = tmp_path / "input" / "spec.yaml"
    path.parent.mkdir()
    path.write_text(yaml.safe_dump(data))
    return path


@pytest.mark.parametrize("case, expected", [((key, value), expected) for key, value, expected in SHORT_BAD] + SHORT_BAD_FILES,
                         ids=[f"{key}={value}" for key, value, _ in SHORT_BAD] + [case for case, _ in SHORT_BAD_FILES])
def test_short_form_bad_value_fails_by_name_and_writes_nothing(tmp_path, case, expected):
    path = short_bad(tmp_path, case)
    with pytest.raises(spec.SpecError) as error:
        spec.load(path)
    assert expected in str(error.value)

    build = tmp_path / "build" / "short"
    result = run_cli(path, "--out", build / "spec.json")
    assert result.returncode == 2
    assert result.stderr.startswith("spec: ") and expected in result.stderr, result.stderr
    assert not (tmp_path / "build").exists(), written(tmp_path / "build")

    result = make_spec(path, build)
    assert result.returncode != 0
    assert expected in result.stderr, result.stderr
    assert not (tmp_path / "build").exists(), written(tmp_path / "build")


def test_make_spec_step_writes_the_short_form(tmp_path):
    build = tmp_path / "build" / "short"
    result = make_spec(SHORT, build)
    assert result.returncode == 0, result.stderr
    assert written(build) == ["spec.json"]
    assert json.loads((build / "spec.json").read_text()) == spec.load(DEFAULT)


def test_readme_lists_the_design_values():
    text = (ROOT / "README.md").read_text()
    table = text[text.index("| Key | Allowed | Left out |"):].split("\n\n")[0].splitlines()[2:]
    rows = {}
    for line in table:
        names, _, left_out = (cell.strip() for cell in line.strip().strip("|").split("|"))
        rows[names] = left_out

    listed = {}
    for names, left_out in rows.items():
        if left_out == "refused":
            continue
        for name, value in zip(names.split(", "), left_out.split(" and ")):
            section, _, key = name.partition(".")
            listed.setdefault(section, {})[key] = float(value)
    assert listed == spec.design()
    assert sorted(name for names, left_out in rows.items() if left_out == "refused" for name in names.split(", ")) == sorted(
        {"name", "kit", "channels", "switch.topology", "switch.wn_um", "switch.wp_um", "switch.l_um", "esd_fingers",
         "ring.style", "ring.tap_pitch_um"})


@pytest.mark.parametrize("extra, expected", [
    ("supply_v: 1.2\nsupply_v: 1.3\n", "supply_v: unknown key, given twice (lines 13 and 14); known keys: name, kit,"),
    ("rails:\n  ratio: 10\n  ratio: 12\n", "rails.ratio: given twice (lines 14 and 15); allowed once, 1 to 16"),
    ("notes:\n  - {a: 1, a: 2}\n", "notes.0.a: given twice (lines 14 and 14)"),
])
def test_repeated_key_names_its_place(tmp_path, extra, expected):
    path = tmp_path / "spec.yaml"
    path.write_text(SHORT.read_text() + extra)
    with pytest.raises(spec.SpecError) as error:
        spec.load(path)
    assert str(error.value).startswith(expected), str(error.value)
