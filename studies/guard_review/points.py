# error at fixed points near VDD from the 1 mV sweeps, and where it turns negative
import sys
from pathlib import Path
from dc_sweep import CASES
for case in CASES:
    vdd = CASES[case][1]
    rows = Path(f"runs/dc_{case}/out.txt").read_text().split("\n")
    names = rows[0].split()
    data = [[float(x) for x in r.split()] for r in rows[1:] if r.strip()]
    col = {n.lower(): i for i, n in enumerate(names)}
    out = [r[col["v-sweep"]] for r in data]
    for n in names:
        if not n.lower().startswith("e_"):
            continue
        e = [r[col[n.lower()]] for r in data]
        pts = []
        for v in (vdd - 0.1, vdd - 0.05, vdd - 0.005, vdd - 0.002, vdd - 0.001):
            k = min(range(len(out)), key=lambda i: abs(out[i] - v))
            pts.append(e[k] * 1e3)
        neg = [out[k] for k in range(len(out)) if out[k] > vdd - 0.1 and e[k] < 0]
        first = f"{vdd - min(neg):.4f}" if neg else "-"
        mn = min(range(len(out)), key=lambda k: e[k] if 0.1 < out[k] < vdd - 0.1 else 1)
        print(f"{case:12s} {n[2:]:12s} " + " ".join(f"{p:7.3f}" for p in pts) + f"  neg_within {first}")
