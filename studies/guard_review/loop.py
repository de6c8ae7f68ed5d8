# loop gain with the GUARD bus capacitance and IBIAS varied; the study's own loop deck
import sys
from common import *

CASES = {
    # name: corner, bus pF, IBIAS
    "ss_hot_c0": ("ss_hot", 0.0, 1e-6),
    "ss_hot_c1": ("ss_hot", 1.0, 1e-6),
    "ss_hot_c5": ("ss_hot", 5.0, 1e-6),
    "ss_hot_c20": ("ss_hot", 20.0, 1e-6),
    "ss_hot_i70": ("ss_hot", 0.1, 0.7e-6),
    "ss_hot_i130": ("ss_hot", 0.1, 1.3e-6),
    "tt_c5": ("tt", 5.0, 1e-6),
    "ff_cold_c0": ("ff_cold", 0.0, 1e-6),
    "ff_cold_c5": ("ff_cold", 5.0, 1e-6),
    "ff_cold_i130": ("ff_cold", 0.1, 1.3e-6),
}
LOAD = {"tt": 260e-9, "ss_hot": 1060e-9, "ff_cold": 184e-9}

if __name__ == "__main__":
    prepare()
    work, tags = {}, {}
    for name, (corner, pf, ibias) in CASES.items():
        study.WIRE_PF, study.IBIAS = pf, ibias
        deck, tags[name] = study.loop_deck(corner, LOAD[corner])
        work[f"loop_{name}"] = deck
    results = run_all(work)
    for name in CASES:
        figures, _ = results[f"loop_{name}"]
        cells = []
        for tag in tags[name]:
            pm = figures.get(f"pm_{tag}", float("nan")); ugb = figures.get(f"ugb_{tag}", float("nan"))
            cells.append(f"{tag} {pm:.1f}/{ugb/1e3:.0f}")
        worst = min(tags[name], key=lambda t: figures.get(f"pm_{t}", 999))
        print(f"{name:14s} worst {figures[f'pm_{worst}']:.1f} deg at {worst}; " + "  ".join(cells))
