import pickle, sys
from pathlib import Path
which = sys.argv[1]
results, meta = pickle.load(open(Path(__file__).resolve().parent / "runs" / f"tran_{which}.pkl", "rb"))


def settle(t, y, t0, t1, final, tol):
    last = t0
    for a, b in zip(t, y):
        if t0 <= a <= t1 and abs(b - final) > tol:
            last = a
    return (last - t0) * 1e6


for name, (fig, data) in results.items():
    t = data["time"]
    if which == "small":
        for tag in meta[name]:
            g, o = data[f"v(g_{tag})"], data[f"v(out_{tag})"]
            i1 = max(k for k, a in enumerate(t) if a <= 29.9e-6); i0 = max(k for k, a in enumerate(t) if a <= 1.9e-6)
            lo, hi = g[i0], g[i1]
            up = [g[k] for k, a in enumerate(t) if 2e-6 <= a <= 30e-6]
            dn = [g[k] for k, a in enumerate(t) if 30e-6 <= a <= 58e-6]
            over_up = (max(up) - hi) / (hi - lo) * 100; over_dn = (lo - min(dn)) / (hi - lo) * 100
            s_up = settle(t, g, 2e-6, 29.9e-6, hi, 0.1e-3); s_dn = settle(t, g, 30e-6, 58e-6, g[-1], 0.1e-3)
            print(f"{name:14s} {tag:12s} overshoot up {over_up:5.1f} % down {over_dn:5.1f} %, settle to 0.1 mV {s_up:5.2f} / {s_dn:5.2f} us")
    elif which == "reversal" or which == "quiet":
        t_rev = (20e-6, 60e-6) if which == "reversal" else (100e-6, 200e-6)
        for tag in meta[name]:
            g, o = data[f"v(g_{tag})"], data[f"v(out_{tag})"]
            e = [a - b for a, b in zip(g, o)]
            for k0, (ta, tb) in enumerate(((t_rev[0], t_rev[1]), (t_rev[1], t[-1]))):
                seg = [k for k, a in enumerate(t) if ta <= a <= tb]
                before = e[seg[0] - 2]; after = e[seg[-1]]
                peak = max(seg, key=lambda k: abs(e[k] - after))
                s = settle(t, e, ta, tb, after, 0.1e-3)
                extra = ""
                if which == "quiet":
                    dev = max(abs(o[k] - o[seg[0] - 2]) for k in seg)
                    extra = f" OUT moves up to {dev*1e3:.3f} mV"
                print(f"{name:12s} {tag:5s} edge {k0}: error {before*1e3:7.3f} -> {after*1e3:7.3f} mV, peak {e[peak]*1e3:8.3f} mV, within 0.1 mV of final in {s:5.2f} us{extra}")
    elif which == "ramp":
        tags, r, stop = meta[name]
        for tag in tags:
            g, o = data[f"v(g_{tag})"], data[f"v(out_{tag})"]
            e = [a - b for a, b in zip(g, o)]
            s = settle(t, g, r * 1e-6, t[-1], g[-1], 1e-3)
            idx = [k for k, a in enumerate(t) if a >= r * 1e-6]
            worst = max(idx, key=lambda k: abs(e[k]))
            print(f"{name:16s} {tag:5s} error at end {e[-1]*1e3:7.3f} mV, GUARD within 1 mV of its end value {s:6.1f} us after the ramp; largest |error| after the ramp {e[worst]*1e3:8.1f} mV at {t[worst]*1e6:.1f} us; GUARD min {min(g):.3f} max {max(g):.3f}")
    elif which == "admit":
        f = data["frequency"]
        for tag in meta[name]:
            col = [k for k in data if k.startswith(f"i(vout_{tag})")]
            print(name, tag, col[:3])
