# error over OUT in 1 mV steps: spec corners with IBIAS 0.7/1.0/1.3 uA, and supply/temperature ends
import json, math, sys
from common import *

CASES = {
    # name: process, vdd, temp, passive, load key, in spec
    "tt": ("tt", 1.2, 27, "typ", "tt"),
    "ss_hot": ("ss", 1.08, 125, "wcs", "ss"),
    "ff_cold": ("ff", 1.32, -40, "bcs", "ff"),
    "ff_27": ("ff", 1.32, 27, "typ", "ff"),
    "tt_108": ("tt", 1.08, 27, "typ", "tt"),
    "tt_132": ("tt", 1.32, 27, "typ", "tt"),
    "ss_cold": ("ss", 1.08, -40, "wcs", "ss"),
    "ss_27": ("ss", 1.08, 27, "wcs", "ss"),
    "ss_hot_132": ("ss", 1.32, 125, "wcs", "ss"),
    "ff_hot": ("ff", 1.32, 125, "bcs", "ff"),
    "ff_cold_108": ("ff", 1.08, -40, "bcs", "ff"),
}
SCALES = (0.7, 1.0, 1.3)


def deck(case):
    process, vdd, temp, passive, key = CASES[case]
    load = LOADS[key]
    lines = header("error over OUT, IBIAS scaled", process, vdd, temp, passive) + ["vout out 0 0"]
    tags = []
    for scale in (SCALES if case in ("tt", "ss_hot", "ff_cold", "ff_27") else (1.0,)):
        for sign in (0, 1, -1):
            tag = f"i{int(scale*100)}_{'zero' if sign == 0 else 'sink' if sign > 0 else 'source'}"
            lines += [f"vin_{tag} out in_{tag} 0", f"ib_{tag} vb ib_{tag} {scale * 1e-6}",
                      f"xg_{tag} in_{tag} g_{tag} ib_{tag} vdd 0 kt_guard"]
            if sign:
                lines.append(f"iload_{tag} g_{tag} 0 {sign * load}")
            tags.append(tag)
    analysis = [f"dc vout 0 {vdd} 0.001"]
    for tag in tags:
        analysis += [f"let e_{tag} = v(g_{tag}) - v(out)", f"let ig_{tag} = i(vin_{tag})"]
    analysis.append("wrdata out.txt " + " ".join(f"e_{t} ig_{t}" for t in tags))
    return study.control(analysis) and lines + study.control(analysis)


if __name__ == "__main__":
    prepare()
    work = {f"dc_{c}": deck(c) for c in CASES}
    results = run_all(work)
    summary = {}
    for case in CASES:
        vdd = CASES[case][1]
        _, data = results[f"dc_{case}"]
        out = data["v-sweep"]
        rows = {}
        for key in data:
            if not key.startswith("e_"):
                continue
            tag = key[2:]
            error = data[key]
            b = study.bands(out, error, vdd)
            jump = max(abs(error[k + 1] - error[k]) for k in range(len(error) - 1)) * 1e3
            at = max(range(len(error) - 1), key=lambda k: abs(error[k + 1] - error[k]))
            gate = max(abs(x) for x in data["ig_" + tag]) * 1e12
            rows[tag] = {**{k: [round(v, 3) for v in val] for k, val in b.items()}, "jump_mv": round(jump, 3),
                         "jump_at": round(out[at], 3), "gate_pa": round(gate, 2)}
        summary[case] = rows
    json.dump(summary, open(str(Path(__file__).resolve().parent / "runs" / "dc_sweep.json"), "w"), indent=1)
    for case, rows in summary.items():
        for tag, r in rows.items():
            print(f"{case:12s} {tag:12s} low {r['low'][0]:7.3f} {r['low'][1]:7.3f} high {r['high'][0]:7.3f} "
                  f"{r['high'][1]:7.3f} mid {r['mid'][0]:8.3f} {r['mid'][1]:8.3f} vdd {r['vdd'][0]:7.3f} "
                  f"{r['vdd'][1]:7.3f} jump {r['jump_mv']:6.3f}@{r['jump_at']:.3f} gate {r['gate_pa']:7.2f}")
