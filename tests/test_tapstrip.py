import json
import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from kirtile.checks import tapstrip

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "obs8"
PITCH = 5.0


def draw(path, kind="p", step=2.0, count=4, strips=1, label=None, implant=True, last=True, label_layer=True):
    """A tap strip drawn like kt_tap_strip, contacts 0.15 um from each end."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("strip")
    layer = {name: layout.layer(*numbers) for name, numbers in tapstrip.LAYERS.items()}
    length = 0.30 + step * (count - 1)

    for column in range(strips):
        left = column * 2.0
        cell.shapes(layer["Activ"]).insert(db.DBox(left, 0, left + 0.40, length))
        cell.shapes(layer["Metal1"]).insert(db.DBox(left + 0.02, 0.02, left + 0.38, length - 0.02))
        for index in range(count if last else count - 1):
            y = 0.15 + step * index
            cell.shapes(layer["Cont"]).insert(db.DBox(left + 0.12, y - 0.08, left + 0.28, y + 0.08))
        if label_layer:
            text = label or tapstrip.NETS[kind]
            cell.shapes(layer["Metal1.text"]).insert(db.DText(text, left + 0.20, length / 2))

    # implant
    right = (strips - 1) * 2.0 + 0.40
    if implant and kind == "p":
        cell.shapes(layer["pSD"]).insert(db.DBox(-0.03, -0.03, right + 0.03, length + 0.03))
    if implant and kind == "n":
        cell.shapes(layer["NWell"]).insert(db.DBox(-0.31, -0.31, right + 0.31, length + 0.31))

    layout.write(str(path))
    return path


def run_cli(path, kind="p", pitch=PITCH, *extra):
    command = [sys.executable, "-m", "kirtile.checks.tapstrip", str(path), "--kind", kind, "--pitch", str(pitch), *extra]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def findings(path, kind="p", pitch=PITCH):
    return "\n".join(tapstrip.check(path, kind, pitch))


@pytest.mark.parametrize("kind", ["p", "n"])
def test_clean_strip_passes(tmp_path, kind):
    result = run_cli(draw(tmp_path / "strip.gds", kind), kind)
    assert result.returncode == 0, result.stdout
    assert result.stdout.splitlines() == ["tapstrip: pass"]


@pytest.mark.parametrize("step, passes", [(PITCH - 0.01, True), (PITCH + 0.01, False)])
def test_contact_step_against_pitch(tmp_path, step, passes):
    found = findings(draw(tmp_path / "strip.gds", step=step, count=3))
    assert (found == "") == passes, found
    if not passes:
        assert "contact step 5.010 um" in found


@pytest.mark.parametrize("changes, expected", [
    ({"last": False}, "last contact 2.150 um from the end"),
    ({"count": 1, "last": False}, "no shapes on Cont (6/0)"),
    ({"implant": False}, "Activ not covered by pSD"),
    ({"kind": "n", "implant": False}, "Activ not inside NWell"),
    ({"strips": 2}, "2 nets, expected 1"),
    ({"label": "VDD"}, "carries VDD, expected VSS"),
    ({"label_layer": False}, "no shapes on Metal1.text (8/25)"),
])
def test_faults_fail(tmp_path, changes, expected):
    kind = changes.get("kind", "p")
    assert expected in findings(draw(tmp_path / "strip.gds", **changes), kind)


def test_n_check_on_p_strip_fails(tmp_path):
    found = findings(draw(tmp_path / "strip.gds", "p"), "n")
    assert "Activ under pSD" in found
    assert "Activ not inside NWell" in found


def test_fault_exits_1(tmp_path):
    result = run_cli(draw(tmp_path / "strip.gds", label="VDD"))
    assert result.returncode == 1
    assert result.stdout.splitlines()[-1] == "tapstrip: fail (1 findings)"


def test_unusable_input_exits_2(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(random.Random(8).randbytes(4096))
    clean = draw(tmp_path / "strip.gds")

    for result in (run_cli(garbled), run_cli(tmp_path / "absent.gds"), run_cli(clean, "p", PITCH, "--cell", "other")):
        assert result.returncode == 2, result.stdout
        assert result.stdout.splitlines()[-1] == "tapstrip: fail (1 findings)"


@pytest.mark.parametrize("kind", ["p", "n"])
def test_built_strips_pass(kind):
    path = BUILD / "cells" / f"kt_tap_strip_{kind}.gds"
    spec = BUILD / "spec.json"
    assert path.is_file() and spec.is_file(), f"{path} or {spec} is missing; run make first"

    pitch = json.loads(spec.read_text())["ring"]["tap_pitch_um"]
    result = run_cli(path, kind, pitch)
    assert result.returncode == 0, result.stdout
