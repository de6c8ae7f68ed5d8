import math
import shutil
import subprocess
from pathlib import Path

import pytest

from kirtile import compare

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "rails.sp"
NAMES = ("vgh_vd_min_v", "vgh_vd_max_v", "vgl_vd_min_v", "vgl_vd_max_v", "vgh_clip_mv", "vgl_clip_mv",
         "vgh_knee_mv", "vgl_knee_mv", "vgh_clip_depth_mv", "vgl_clip_depth_mv",
         "supply_na", "guard_load_na", "settle_us", "final_drift_mv")

# stand-ins with known answers: Vd moves at one sweep point just inside the 0.1 V band, which
# the bench must read, and at one just outside it, which it must not, and each rail settles
# through its own RC
STAND_INS = """
.subckt kt_rails GUARD VGH VGL IBIAS VDD VSS
bhigh high 0 v = min(v(VDD), v(GUARD) + 0.7 + 9m * (abs(v(GUARD) - 0.39) < 4m) + 5m * (abs(v(GUARD) - 0.4) < 4m))
+ - 15m * (v(GUARD) > 0.495) * (v(GUARD) < 0.555)
rhigh high VGH {high_ohm}
chigh VGH VSS 1p
blow low 0 v = max(0, v(GUARD) - 0.72 - 5m * (abs(v(GUARD) - 0.83) < 4m) + 5m * (abs(v(GUARD) - 0.81) < 4m))
+ + 5m * (v(GUARD) > 0.595) * (v(GUARD) < 0.715)
rlow low VGL {low_ohm}
clow VGL VSS 1p
rbias IBIAS VSS 1meg
rsupply VDD VSS 12meg
rguard GUARD VSS {guard_ohm}
.ends kt_rails
.subckt kt_channel IN OUT GUARD CA CAN CB CBN CS CSN CW CWN VDD VSS
rleak GUARD VSS {channel_ohm}
.ends kt_channel
"""


def run(tmp_path, high_ohm, low_ohm, guard_ohm="1e12", channel_ohm="1e12"):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    lines = DECK.read_text().replace("{vdd}", "1.2").splitlines()
    text = "\n".join(lines[:1] + [STAND_INS.format(high_ohm=high_ohm, low_ohm=low_ohm, guard_ohm=guard_ohm, channel_ohm=channel_ohm)] + lines[1:])
    (tmp_path / "rails.sp").write_text(text + "\n")
    result = subprocess.run(["ngspice", "-b", "rails.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return compare.printed_figures(result.stdout, NAMES)


@pytest.mark.parametrize("high_ohm, low_ohm, slow", [("1meg", "2meg", "low"), ("2meg", "1meg", "high")])
def test_rails_bench_reads_known_rails(tmp_path, high_ohm, low_ohm, slow):
    found = run(tmp_path, high_ohm, low_ohm)

    # VGH is 1.099 V at GUARD = 0.39 V, inside the band, and 1.105 V at 0.4 V, outside
    assert found["vgh_vd_min_v"] == pytest.approx(0.7, abs=1e-4)
    assert found["vgh_vd_max_v"] == pytest.approx(0.709, abs=1e-4)
    # VGL is 0.105 V at GUARD = 0.83 V, inside, and 0.095 V at 0.81 V, outside
    assert found["vgl_vd_min_v"] == pytest.approx(0.72, abs=1e-4)
    assert found["vgl_vd_max_v"] == pytest.approx(0.725, abs=1e-4)
    assert found["vgh_clip_mv"] == pytest.approx(0.0, abs=1e-3)
    assert found["vgl_clip_mv"] == pytest.approx(0.0, abs=1e-3)

    # knees: VGH 15 mV short of VDD from GUARD = 0.5 to 0.55 V, VGL 5 mV up from 0.6 to 0.71 V;
    # the knee of VGL ends where GUARD - 0.72 V reaches zero, and VGH is 10 mV short at 0.49 V,
    # just before its knee
    assert found["vgh_knee_mv"] == pytest.approx(15.0, abs=1e-3)
    assert found["vgl_knee_mv"] == pytest.approx(5.0, abs=1e-3)
    assert found["vgh_clip_depth_mv"] == pytest.approx(50.0, abs=1e-3)
    assert found["vgl_clip_depth_mv"] == pytest.approx(0.0, abs=1e-3)
    assert found["supply_na"] == pytest.approx(100.0, rel=1e-3)
    assert found["guard_load_na"] == pytest.approx(0.0, abs=0.01)

    # the slower rail sets the figure: 2 us times ln of its swing over 10 mV
    swing = {"high": 1.2 - 0.7, "low": 1.2 - 0.72}[slow]
    assert found["settle_us"] == pytest.approx(2 * math.log(swing / 0.01), abs=0.1)
    assert found["final_drift_mv"] < 0.1


def test_rails_bench_reads_guard_current(tmp_path):
    found = run(tmp_path, "1meg", "1meg", guard_ohm="12meg")
    assert found["guard_load_na"] == pytest.approx(100.0, rel=1e-3)


def test_rails_bench_leaves_out_the_load_channels_guard_current(tmp_path):
    # each load channel leaks 100 nA from GUARD, which is the guard buffer's load but not the rails'
    found = run(tmp_path, "1meg", "1meg", guard_ohm="24meg", channel_ohm="12meg")
    assert found["guard_load_na"] == pytest.approx(50.0, rel=1e-3)


def test_rails_bench_sees_a_rail_that_has_not_settled(tmp_path):
    # 20 us time constant: still 2 mV away 4 us before the next edge
    found = run(tmp_path, "20meg", "1meg")
    assert found["final_drift_mv"] > 1
