# more mismatch samples, own seeds, every spec corner; error near the rails and the offset spread
import json, math, sys
from common import *

CASES = {
    "tt": ("tt", 1.2, 27, "typ", "tt", 1.0, 7),
    "ss_hot": ("ss", 1.08, 125, "wcs", "ss", 1.0, 8),
    "ff_cold": ("ff", 1.32, -40, "bcs", "ff", 1.0, 9),
    "ff_27": ("ff", 1.32, 27, "typ", "ff", 1.0, 10),
    "ss_hot_i70": ("ss", 1.08, 125, "wcs", "ss", 0.7, 8),
}
SAMPLES = 25


def deck(case):
    process, vdd, temp, passive, key, scale, seed = CASES[case]
    load = LOADS[key]
    lines = header("mismatch", process, vdd, temp, passive, mismatch=True, seed=seed) + ["vout out 0 0"]
    tags = []
    for sample in range(SAMPLES):
        for sign in (1, -1):
            tag = f"s{sample}_{'sink' if sign > 0 else 'source'}"
            lines += [f"vin_{tag} out in_{tag} 0", f"ib_{tag} vb ib_{tag} {scale * 1e-6}",
                      f"xg_{tag} in_{tag} g_{tag} ib_{tag} vdd 0 kt_guard", f"iload_{tag} g_{tag} 0 {sign * load}"]
            tags.append(tag)
    analysis = [f"dc vout 0 {vdd} 0.002"]
    for tag in tags:
        analysis += [f"let e_{tag} = v(g_{tag}) - v(out)"]
    analysis.append("wrdata out.txt " + " ".join(f"e_{t}" for t in tags))
    return lines + study.control(analysis)


if __name__ == "__main__":
    prepare()
    names = sys.argv[1:] or list(CASES)
    results = run_all({f"mc_{c}": deck(c) for c in names})
    for case in names:
        vdd = CASES[case][1]
        _, data = results[f"mc_{case}"]
        out = data["v-sweep"]
        def at(v):
            return min(range(len(out)), key=lambda k: abs(out[k] - v))
        low = [k for k, v in enumerate(out) if v <= 0.1 + 1e-9]
        high = [k for k, v in enumerate(out) if vdd - 0.1 - 1e-9 <= v <= vdd - 0.004]
        worst_low = (math.inf, -math.inf); worst_high = (math.inf, -math.inf); worst_mid = (math.inf, -math.inf)
        negative = 0
        rows = []
        for s in range(SAMPLES):
            e = {l: data[f"e_s{s}_{l}"] for l in ("sink", "source")}
            lo = min(min(e[l][k] for k in low) for l in e) * 1e3, max(max(e[l][k] for k in low) for l in e) * 1e3
            hi = min(min(e[l][k] for k in high) for l in e) * 1e3, max(max(e[l][k] for k in high) for l in e) * 1e3
            mid = [k for k in range(len(out)) if 0.1 < out[k] < vdd - 0.1]
            md = min(min(e[l][k] for k in mid) for l in e) * 1e3, max(max(e[l][k] for k in mid) for l in e) * 1e3
            argmin = min(high, key=lambda k: min(e[l][k] for l in e))
            worst_low = (min(worst_low[0], lo[0]), max(worst_low[1], lo[1]))
            worst_high = (min(worst_high[0], hi[0]), max(worst_high[1], hi[1]))
            worst_mid = (min(worst_mid[0], md[0]), max(worst_mid[1], md[1]))
            points = [1e3 * e["sink"][at(v)] for v in (0.05, vdd - 0.1, vdd - 0.05, vdd - 0.006)]
            rows.append((s, *lo, *hi, out[argmin], *points))
            if hi[0] < 0:
                negative += 1
        print(f"== {case} seed {CASES[case][6]} IBIAS x{CASES[case][5]} {SAMPLES} samples, loads sink/source")
        print("sample  low_min low_max high_min high_max at_V   e0.05 eVDD-0.1 eVDD-0.05 eVDD-0.006 (sink)")
        for r in rows:
            print(f"{r[0]:6d} {r[1]:7.3f} {r[2]:7.3f} {r[3]:8.3f} {r[4]:8.3f} {r[5]:.3f} {r[6]:7.3f} {r[7]:8.3f} {r[8]:8.3f} {r[9]:8.3f}")
        for col, name in ((6, "OUT=0.05"), (7, "VDD-0.1"), (8, "VDD-0.05"), (9, "VDD-0.006")):
            vals = [r[col] for r in rows]
            m = sum(vals) / len(vals); sd = math.sqrt(sum((v - m) ** 2 for v in vals) / (len(vals) - 1))
            print(f"offset at {name}: mean {m:.3f} sigma {sd:.3f} mean-3s {m-3*sd:.3f} mean+3s {m+3*sd:.3f}")
        print(f"worst low {worst_low[0]:.3f} {worst_low[1]:.3f} high (to VDD-4mV) {worst_high[0]:.3f} {worst_high[1]:.3f} mid {worst_mid[0]:.3f} {worst_mid[1]:.3f}; samples below 0 near VDD: {negative}")
