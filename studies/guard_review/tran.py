# transients and operating points with the real stack load: supply ramp start-up, IBIAS absent,
# load reversal, small and large OUT steps, OUT on a 1 Mohm node, input admittance of the guard at OUT
import math, sys
from common import *

CORNERS = study.CORNERS
LOAD = {"tt": 260e-9, "ss_hot": 1060e-9, "ff_cold": 184e-9, "ff_27": 1056e-9}


def load(tag, guard, out, ibias="vb"):
    lines = [f"ibr_{tag} {ibias} ibr_{tag} 1u" if ibias == "vb" else f"ibr_{tag} vdd ibr_{tag} {ibias}",
             f"xrails_{tag} {guard} vgh_{tag} vgl_{tag} ibr_{tag} vdd 0 kt_rails"]
    return lines + study.channels(tag, guard, out)


def ramp_deck(corner, ramp_us):
    process, vdd, temp, passive = CORNERS[corner]
    lines = header("supply ramp start-up", process, vdd, temp, passive, vbias=False)
    r = ramp_us * 1e-6
    lines += [f"vdd vdd 0 pwl(0 0 {r} {vdd})"]
    tags = []
    for level in ("low", "mid", "high"):
        tag = level
        if level == "low":
            src = "0.05"
        elif level == "mid":
            src = f"pwl(0 0 {r} {vdd / 2})"
        else:
            src = f"pwl(0 0 {r} {vdd - 0.05})"
        ib = f"pwl(0 0 {r} 1u)"
        lines += [f"vout_{tag} out_{tag} 0 {src}", f"ib_{tag} vdd ib_{tag} {ib}",
                  f"xg_{tag} out_{tag} g_{tag} ib_{tag} vdd 0 kt_guard", f"iload_{tag} g_{tag} 0 {LOAD[corner]}"]
        lines += load(tag, f"g_{tag}", f"out_{tag}", ibias=f"pwl(0 0 {r} 1u)")
        tags.append(tag)
    stop = ramp_us + 200
    analysis = [f"tran 50n {stop}u uic", "wrdata out.txt " + " ".join(f"v(g_{t}) v(out_{t})" for t in tags) + " v(vdd)"]
    return lines + study.control(analysis), tags, stop


def nobias_deck(corner):
    process, vdd, temp, passive = CORNERS[corner]
    lines = header("IBIAS absent", process, vdd, temp, passive)
    lines += ["vout out 0 0", "vin out in 0", "xg in g 0 vdd 0 kt_guard"]
    lines += load("r", "g", "out")
    analysis = [f"dc vout 0 {vdd} 0.05", "let iout = -i(vout)", "let iin = -i(vin)",
                "wrdata out.txt v(g) iout iin i(vdd)"]
    return lines + study.control(analysis)


def reversal_deck(corner):
    process, vdd, temp, passive = CORNERS[corner]
    lines = header("load reversal", process, vdd, temp, passive)
    i = LOAD[corner]
    tags = []
    for level, value in study.levels(vdd).items():
        tag = level
        lines += [f"vout_{tag} out_{tag} 0 {value}", f"ib_{tag} vb ib_{tag} 1u",
                  f"xg_{tag} out_{tag} g_{tag} ib_{tag} vdd 0 kt_guard",
                  f"iload_{tag} g_{tag} 0 pwl(0 {i} 20u {i} 20.01u {-i} 60u {-i} 60.01u {i})"]
        lines += load(tag, f"g_{tag}", f"out_{tag}")
        tags.append(tag)
    analysis = ["tran 10n 100u", "wrdata out.txt " + " ".join(f"v(g_{t}) v(out_{t})" for t in tags)]
    return lines + study.control(analysis), tags


def small_step_deck(corner):
    process, vdd, temp, passive = CORNERS[corner]
    lines = header("small OUT steps", process, vdd, temp, passive)
    i = LOAD[corner]
    tags = []
    for level, value in study.levels(vdd).items():
        for sign in (1, -1):
            tag = f"{level}_{'sink' if sign > 0 else 'source'}"
            base = value - 0.01 if level == "high" else value
            lines += [f"vout_{tag} out_{tag} 0 pwl(0 {base} 2u {base} 2.01u {base + 0.01} 30u {base + 0.01} 30.01u {base})",
                      f"ib_{tag} vb ib_{tag} 1u", f"xg_{tag} out_{tag} g_{tag} ib_{tag} vdd 0 kt_guard",
                      f"iload_{tag} g_{tag} 0 {sign * i}"]
            lines += load(tag, f"g_{tag}", f"out_{tag}")
            tags.append(tag)
    analysis = ["tran 5n 58u", "wrdata out.txt " + " ".join(f"v(g_{t}) v(out_{t})" for t in tags)]
    return lines + study.control(analysis), tags


def quiet_deck(corner):
    """OUT on a 1 Mohm source with 7.8 pF; GUARD disturbed by the load reversal; with and without the guard input."""
    process, vdd, temp, passive = CORNERS[corner]
    lines = header("OUT on 1 Mohm", process, vdd, temp, passive)
    i = LOAD[corner]
    tags = []
    for level, value in study.levels(vdd).items():
        tag = level
        lines += [f"vs_{tag} s_{tag} 0 {value}", f"rs_{tag} s_{tag} out_{tag} 1meg", f"co_{tag} out_{tag} 0 7.8p",
                  f"ib_{tag} vb ib_{tag} 1u", f"xg_{tag} out_{tag} g_{tag} ib_{tag} vdd 0 kt_guard",
                  f"iload_{tag} g_{tag} 0 pwl(0 {i} 100u {i} 100.01u {-i} 200u {-i} 200.01u {i})"]
        lines += load(tag, f"g_{tag}", f"out_{tag}")
        tags.append(tag)
    analysis = ["tran 20n 300u", "wrdata out.txt " + " ".join(f"v(g_{t}) v(out_{t})" for t in tags)]
    return lines + study.control(analysis), tags


def admittance_deck(corner):
    process, vdd, temp, passive = CORNERS[corner]
    lines = header("input admittance at OUT", process, vdd, temp, passive)
    i = LOAD[corner]
    tags = []
    for level, value in study.levels(vdd).items():
        tag = level
        lines += [f"vout_{tag} out_{tag} 0 dc {value} ac 1", f"ib_{tag} vb ib_{tag} 1u",
                  f"xg_{tag} out_{tag} g_{tag} ib_{tag} vdd 0 kt_guard", f"iload_{tag} g_{tag} 0 {i}",
                  f"ir_{tag} vb ir_{tag} 1u", f"xrails_{tag} g_{tag} vgh_{tag} vgl_{tag} ir_{tag} vdd 0 kt_rails",
                  f"cw_{tag} g_{tag} 0 1p"]
        tags.append(tag)
    analysis = ["ac dec 2 1k 100meg", "wrdata out.txt " + " ".join(f"i(vout_{t})" for t in tags)]
    return lines + study.control(analysis), tags


if __name__ == "__main__":
    prepare()
    which = sys.argv[1]
    work, meta = {}, {}
    if which == "ramp":
        for corner in ("tt", "ss_hot", "ff_cold"):
            for r in (1, 20):
                d, tags, stop = ramp_deck(corner, r)
                work[f"ramp_{corner}_{r}"] = d; meta[f"ramp_{corner}_{r}"] = (tags, r, stop)
    elif which == "nobias":
        for corner in ("tt", "ss_hot", "ff_cold", "ff_27"):
            work[f"nobias_{corner}"] = nobias_deck(corner)
    elif which == "reversal":
        for corner in ("tt", "ss_hot", "ff_cold"):
            d, tags = reversal_deck(corner); work[f"rev_{corner}"] = d; meta[f"rev_{corner}"] = tags
    elif which == "small":
        for corner in ("tt", "ss_hot", "ff_cold"):
            d, tags = small_step_deck(corner); work[f"small_{corner}"] = d; meta[f"small_{corner}"] = tags
    elif which == "quiet":
        for corner in ("tt", "ss_hot"):
            d, tags = quiet_deck(corner); work[f"quiet_{corner}"] = d; meta[f"quiet_{corner}"] = tags
    elif which == "admit":
        for corner in ("tt", "ss_hot", "ff_cold"):
            d, tags = admittance_deck(corner); work[f"admit_{corner}"] = d; meta[f"admit_{corner}"] = tags
    results = run_all(work)
    import pickle
    pickle.dump((results, meta), open(Path(__file__).resolve().parent / "runs" / f"tran_{which}.pkl", "wb"))
    print("done", list(results))
