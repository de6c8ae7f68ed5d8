# report of the mismatch runs from their tables (runs/mc_*/out.txt)
import math
from pathlib import Path
from mismatch import CASES, SAMPLES
for case in CASES:
    vdd = CASES[case][1]
    rows = Path(f"runs/mc_{case}/out.txt").read_text().split("\n")
    names = [n.lower() for n in rows[0].split()]
    table = [[float(x) for x in r.split()] for r in rows[1:] if r.strip()]
    data = {n: [r[i] for r in table] for i, n in enumerate(names)}
    out = data["v-sweep"]
    at = lambda v: min(range(len(out)), key=lambda k: abs(out[k] - v))
    low = [k for k, v in enumerate(out) if v <= 0.1 + 1e-9]
    high = [k for k, v in enumerate(out) if vdd - 0.1 - 1e-9 <= v <= vdd - 0.004]
    mid = [k for k, v in enumerate(out) if 0.1 < v < vdd - 0.1]
    res, negative, worst = [], [], {}
    for s in range(SAMPLES):
        e = {l: data[f"e_s{s}_{l}"] for l in ("sink", "source")}
        f = lambda idx, fn: fn(fn(e[l][k] for k in idx) for l in e) * 1e3
        r = {"low": (f(low, min), f(low, max)), "high": (f(high, min), f(high, max)), "mid": (f(mid, min), f(mid, max))}
        for key, (a, b) in r.items():
            w = worst.get(key, (math.inf, -math.inf)); worst[key] = (min(w[0], a), max(w[1], b))
        kmin = min(high, key=lambda k: min(e[l][k] for l in e))
        pts = [1e3 * min(e[l][at(v)] for l in e) for v in (0.05, vdd - 0.1, vdd - 0.05, vdd - 0.006)]
        res.append((s, r, out[kmin], pts))
        if r["high"][0] < 0 or abs(r["low"][0]) > 2 or r["low"][1] > 2 or r["high"][1] > 2:
            negative.append(s)
    print(f"== {case}: seed {CASES[case][6]}, IBIAS x{CASES[case][5]}, {SAMPLES} samples, DC load sinking and sourcing")
    for s, r, kv, pts in res:
        print(f"{s:3d} low {r['low'][0]:7.3f} {r['low'][1]:7.3f} high {r['high'][0]:7.3f} {r['high'][1]:7.3f} (min at {kv:.3f})"
              f" mid {r['mid'][0]:7.3f} {r['mid'][1]:7.3f} | lesser of both loads at 0.05 {pts[0]:7.3f} VDD-0.1 {pts[1]:7.3f} VDD-0.05 {pts[2]:7.3f} VDD-0.006 {pts[3]:7.3f}")
    for i, name in enumerate(("OUT=0.05", "VDD-0.1", "VDD-0.05", "VDD-0.006")):
        vals = [p[3][i] for p in res]
        m = sum(vals) / len(vals); sd = math.sqrt(sum((v - m) ** 2 for v in vals) / (len(vals) - 1))
        print(f"   {name:9s} mean {m:6.3f} sigma {sd:5.3f} mean-3sigma {m - 3*sd:7.3f} mean+3sigma {m + 3*sd:6.3f}")
    print(f"   worst: low {worst['low'][0]:.3f} to {worst['low'][1]:.3f}, high {worst['high'][0]:.3f} to {worst['high'][1]:.3f}, mid {worst['mid'][0]:.3f} to {worst['mid'][1]:.3f}; samples outside the table: {negative}")
