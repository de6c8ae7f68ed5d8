# Tests of studies/guard_supply.sh: it refuses a missing run folder and a netlist without kt_guard,
# and reads the three supply lines of a stand-in kt_guard whose current is known
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "studies" / "guard_supply.sh"

# a stand-in that draws 2 uA from VDD at rest plus 1 uA per volt of OUT, and sinks IBIAS to VSS
STAND_IN = """.subckt kt_guard OUT GUARD IBIAS VDD VSS
rbias IBIAS VSS 1k
gload VDD VSS value = {2u + 1u * v(OUT)}
rguard GUARD VSS 1e9
.ends kt_guard
"""


def run(folder):
    return subprocess.run([str(SCRIPT), str(folder)], capture_output=True, text=True, timeout=300,
                          env={**os.environ, "PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk")})


def test_a_missing_folder_fails(tmp_path):
    result = run(tmp_path / "none")
    assert result.returncode != 0
    assert "no extracted kt_guard" in result.stdout


def test_a_netlist_without_kt_guard_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt kt_other A B\nr1 A B 1k\n.ends kt_other\n")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "holds no kt_guard" in result.stdout


def test_the_stand_in_reads_its_known_current(tmp_path):
    (tmp_path / "cells.spice").write_text(STAND_IN)
    result = run(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    rows = {line.split()[0]: [float(value) for value in line.split()[1:]] for line in result.stdout.splitlines()
            if line and not line.startswith(("#", "corner"))}
    assert set(rows) == {"tt", "ss_hot", "ff_cold", "ff_27"}
    for name, vdd in (("tt", 1.2), ("ss_hot", 1.08), ("ff_cold", 1.32), ("ff_27", 1.32)):
        # OUT at 0.05 V, VDD/2 and VDD - 0.05 V; IBIAS comes from its own source and is not counted
        expected = [2 + 0.05, 2 + vdd / 2, 2 + vdd - 0.05]
        assert rows[name] == pytest.approx(expected, abs=2e-3), (name, rows[name])
