# design attempts on kt_guard against its failing requirements (design review DR31 to DR36 and DR41): each attempt
# is a set of GUARD entries run through the decks of studies/guard.py with the stack load, at four corners and
# IBIAS of 0.9, 1.0 and 1.1 uA, with 25 mismatch samples a corner under both signs of the DC load
import copy
import math
import os
import shutil
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import guard as study  # noqa: E402

from kirtile import sizing  # noqa: E402

CORNERS = tuple(study.CORNERS)
BIASES = (0.9e-6, 1.0e-6, 1.1e-6)
# DC load of studies/guard.txt (nA)
LOADS = {"tt": 260e-9, "ss_hot": 1060e-9, "ff_cold": 184e-9, "ff_27": 1056e-9}
# the schematic load holds 0.47 to 1.30 pF at GUARD, so a bus of 1.5 pF at least doubles the whole load
BUS_PF = 1.5
STUDY_BUS_PF = 0.1
SAMPLES = 25
SEEDS = {"tt": 7, "ss_hot": 8, "ff_cold": 9, "ff_27": 10}
ERROR_STEP = 0.001
LOW_STEP = 0.005
HIGH_STEP = 0.002
MARGIN_DEG = 45
GATE_PA = 100
# start-up: GUARD within this much of OUT at the end of the 60 us run from either rail (mV); it judges that the
# buffer leaves the rail and finds OUT, not its accuracy, which the error rows judge
START_MV = 10
# OUT during a channel change (design review DR41)
OUT_SLEW = 1.0

# the sizes of commit 12a85ed
TODAY = {
    "r": {"w": 0.5, "l": 43},
    "rfb": {"w": 0.5, "l": 43},
    "pair_p": {"w": 4, "l": 20, "ng": 2},
    "pair_n": {"w": 300, "l": 10, "ng": 10},
    "tap": {"w": 33, "l": 10, "ng": 1, "at": "inn"},
    "top": {"w": 8, "l": 40, "ng": 2},
    "pc": {"w": 4, "l": 1, "ng": 1},
    "bot": {"w": 12, "l": 100, "ng": 4},
    "nc": {"w": 4, "l": 1, "ng": 1},
    "abp": {"w": 1, "l": 2},
    "abn": {"w": 1, "l": 2},
    "op": {"w": 90, "l": 0.45, "ng": 6},
    "on": {"w": 90, "l": 0.45, "ng": 6},
    "cc": {"w": 26, "l": 26, "at": "gate"},
    "dpc": {"w": 1, "l": 10},
    "dnc": {"w": 0.5, "l": 10},
    "dnb": {"w": 9.6, "l": 100, "ng": 4},
    "rop": {"w": 18, "l": 0.45, "ng": 2},
    "rap": {"w": 2, "l": 2},
    "ron": {"w": 18, "l": 0.45, "ng": 2},
    "ran": {"w": 2, "l": 2},
}
FIRST = {
    "rfb": {"w": 0.5, "l": 4},
    "tap": {"w": 7, "l": 10, "ng": 1, "at": "inp"},
    "top": {"w": 16, "l": 40, "ng": 2},
    "bot": {"w": 36, "l": 100, "ng": 4},
    "cc": {"w": 26, "l": 26, "at": "cascode"},
    "dpc": {"w": 0.5, "l": 15},
    "dnc": {"w": 0.5, "l": 15},
    "dnb": {"w": 28.8, "l": 100, "ng": 4},
}
SECOND = {
    **FIRST,
    "tap": {"w": 6.5, "l": 10, "ng": 1, "at": "inp"},
    "bot": {"w": 48, "l": 100, "ng": 4},
    "cc": {"w": 18, "l": 18, "at": "cascode"},
    "dnb": {"w": 38.4, "l": 100, "ng": 4},
}
THIRD = {
    **SECOND,
    "cc": {"w": 13, "l": 13, "at": "cascode"},
    "rop": {"w": 4.5, "l": 0.45, "ng": 2},
    "ron": {"w": 4.5, "l": 0.45, "ng": 2},
}
FIFTH = {
    **THIRD,
    "pair_p": {"w": 8, "l": 40, "ng": 2},
    "cc": {"w": 16, "l": 16, "at": "cascode"},
}
# name: changes to the sizes of commit 12a85ed, what the attempt tries
ATTEMPTS = {
    "today": ({}, "the design of commit 12a85ed"),
    "first": (FIRST, "Miller capacitors to the cascode sources TP2 and BN2, top devices in saturation, R fb short, "
                     "the tap device beside xina as a width ratio"),
    "second": (SECOND, "the first with 0.5 pF Miller capacitors and wider bottom sources"),
    "third": (THIRD, "the second with 0.25 pF Miller capacitors and four times the output stage's quiescent current"),
    "fourth": (THIRD, "the third with a thick-oxide input pair on the VSS side and every branch biased 10/3 times higher "
                      "(bias mirror ratio 3), for the loop's bandwidth near VSS (studies/slice_ramp_guard.py)"),
    "fifth": (FIFTH, "the fourth with four times the area of the VSS-side pair for its mismatch and 0.38 pF Miller "
                     "capacitors for its phase margin"),
}
# attempts that change cells as well as sizes: pair types (cell: type) and bias mirrors (cell: kind, ratio, outputs)
CELLS = {
    "fourth": {"pairs": {"kt_guard_pair_ip": "p_hv"}, "mirrors": {"kt_guard_mirror_n": ("n", 3, 4)}},
    "fifth": {"pairs": {"kt_guard_pair_ip": "p_hv"}, "mirrors": {"kt_guard_mirror_n": ("n", 3, 4)}},
}


def cells_of(name):
    """The attempt's cell changes in kirtile.sizing while the block is open (studies/guard.py changed_cells)."""
    return study.changed_cells(**CELLS.get(name, {}))


def sizes_of(name):
    sizes = copy.deepcopy(TODAY)
    sizes.update(copy.deepcopy(ATTEMPTS[name][0]))
    sizing.guard_choices(sizes)
    with cells_of(name):
        sizing.guard_pairs(sizes)
    return sizes


# mismatch: the same samples (one seed a corner) under each load sign, OUT over the band near each rail

def mismatch_deck(corner, load, ibias, band):
    vdd = study.CORNERS[corner][1]
    old = study.SEED
    study.SEED = SEEDS[corner]
    lines = study.header("guard error under mismatch", corner, mismatch=True) + ["vout out 0 0"]
    study.SEED = old
    for sample in range(SAMPLES):
        lines += [f"vin_s{sample} out in_s{sample} 0", f"ib_s{sample} vb ib_s{sample} {ibias}",
                  f"xg_s{sample} in_s{sample} g_s{sample} ib_s{sample} vdd 0 kt_guard",
                  f"iload_s{sample} g_s{sample} 0 {load}"]
    sweep = f"dc vout 0 {study.BAND} {LOW_STEP}" if band == "low" else \
        f"dc vout {vdd - study.BAND + 0.001:.4f} {vdd - 0.001:.4f} {HIGH_STEP}"
    analysis = [sweep] + [f"let e_s{sample} = v(g_s{sample}) - v(out)" for sample in range(SAMPLES)]
    analysis.append("wrdata out.txt " + " ".join(f"e_s{sample}" for sample in range(SAMPLES)))
    return lines + study.control(analysis)


def spread(data):
    """Per OUT point: mean and sample sigma over the samples (mV)."""
    points = []
    for index, out in enumerate(data["v-sweep"]):
        values = [1e3 * data[f"e_s{sample}"][index] for sample in range(SAMPLES)]
        mean = sum(values) / len(values)
        sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
        points.append((out, mean, sigma))
    return points


def bias_deck(corner):
    """Operating point at OUT = VDD/2: the bottom sources' current, for the hand estimate of the rising slew."""
    vdd = study.CORNERS[corner][1]
    lines = study.header("operating point", corner) + [f"vout out 0 {vdd / 2}", f"ib vb ib {study.IBIAS}",
                                                       "xg out g ib vdd 0 kt_guard"]
    analysis = ["op", "let unit = @n.xg.xbot.xa_1.nsg13_lv_nmos[ids]", 'echo "figure bottom_unit $&unit"']
    return lines + study.control(analysis)


def decks(sizes):
    work = {}
    old = study.IBIAS, study.WIRE_PF, study.STEP
    try:
        for corner in CORNERS:
            load = LOADS[corner]
            for ibias in BIASES:
                tag = f"{corner}_{ibias * 1e7:.0f}"
                study.IBIAS, study.WIRE_PF, study.STEP = ibias, BUS_PF, ERROR_STEP
                work[f"loop_{tag}"] = study.loop_deck(corner, load)
                work[f"error_{tag}"] = study.error_deck(corner, load)
                for sign, name in ((1, "sink"), (-1, "source")):
                    for band in ("low", "high"):
                        work[f"mc_{tag}_{name}_{band}"] = (mismatch_deck(corner, sign * load, ibias, band), None)
            study.IBIAS, study.WIRE_PF = 1e-6, STUDY_BUS_PF
            work[f"loop_{corner}_study"] = study.loop_deck(corner, load)
            work[f"step_{corner}"] = study.step_deck(corner, load)
            work[f"start_{corner}"] = study.startup_deck(corner, load)
        work["bias_tt"] = (bias_deck("tt"), None)
    finally:
        study.IBIAS, study.WIRE_PF, study.STEP = old
    return work


def measure(name):
    sizes = sizes_of(name)
    work = decks(sizes)
    folder = tempfile.mkdtemp(prefix=f"attempt.{name}.")
    try:
        with cells_of(name):
            study.library(folder, sizes)
        jobs = int(os.environ.get("JOBS", "3"))
        with ThreadPoolExecutor(jobs) as pool:
            results = dict(zip(work, pool.map(lambda item: study.run(item[0], item[1][0], folder), work.items())))
    finally:
        shutil.rmtree(folder, ignore_errors=True)
    return sizes, work, results


def summary(name, sizes, work, results):
    """Every figure of one attempt, keyed for the report and the judgement."""
    found = {"loop": {}, "loop_study": {}, "error": {}, "gate": {}, "supply": {}, "mc": {}, "step": {}, "start": {}}
    for corner in CORNERS:
        vdd = study.CORNERS[corner][1]
        for ibias in BIASES:
            tag = f"{corner}_{ibias * 1e7:.0f}"
            figures, _ = results[f"loop_{tag}"]
            tags = work[f"loop_{tag}"][1]
            worst = min(tags, key=lambda key: figures[f"pm_{key}"])
            found["loop"][corner, ibias] = (figures[f"pm_{worst}"], worst, figures[f"ugb_{worst}"])
            _, data = results[f"error_{tag}"]
            out = data["v-sweep"]
            worst_bands = {}
            for copy_tag in work[f"error_{tag}"][1]:
                for key, (least, most) in study.bands(out, data[f"e_{copy_tag}"], vdd).items():
                    old = worst_bands.get(key, (math.inf, -math.inf))
                    worst_bands[key] = (min(old[0], least), max(old[1], most))
            found["error"][corner, ibias] = worst_bands
            found["gate"][corner, ibias] = max(abs(value) for value in data["ig_s0_zero"]) * 1e12
            found["supply"][corner, ibias] = max(data["supply"]) * 1e6
            bands = {}
            for band in ("low", "high"):
                least, most, at = math.inf, -math.inf, {}
                for load in ("sink", "source"):
                    points = spread(results[f"mc_{tag}_{load}_{band}"][1])
                    least = min(least, min(mean - 3 * sigma for _, mean, sigma in points))
                    most = max(most, max(mean + 3 * sigma for _, mean, sigma in points))
                    target = 0.05 if band == "low" else vdd - 0.05
                    at[load] = min(points, key=lambda point: abs(point[0] - target))[1:]
                bands[band] = (least, most, at)
            found["mc"][corner, ibias] = bands
        figures, _ = results[f"loop_{corner}_study"]
        tags = work[f"loop_{corner}_study"][1]
        worst = min(tags, key=lambda key: figures[f"pm_{key}"])
        found["loop_study"][corner] = (figures[f"pm_{worst}"], worst, figures[f"ugb_{worst}"])

        _, data = results[f"step_{corner}"]
        time = data["time"]
        top = min(study.STEP_TOP, vdd)
        rows = []
        for tag in work[f"step_{corner}"][1]:
            guard = data[f"v(g_{tag})"]
            end_rise = max(k for k, t in enumerate(time) if t <= 40.9e-6)
            high = guard[end_rise]
            peak = max(guard[k] for k, t in enumerate(time) if 1e-6 <= t <= 41e-6)
            rows.append((study.slew(time, guard, 1e-6, 0, top), study.slew(time, guard, 41e-6, top, 0),
                         study.settle(time, guard, 1e-6, 41e-6, high), study.settle(time, guard, 41e-6, 81e-6, guard[-1]),
                         1e3 * (peak - high)))
        found["step"][corner] = (min(row[0] for row in rows), min(row[1] for row in rows), max(row[2] for row in rows),
                                 max(row[3] for row in rows), max(row[4] for row in rows))

        _, data = results[f"start_{corner}"]
        found["start"][corner] = study.startup(data, work[f"start_{corner}"][1])
    figures, _ = results["bias_tt"]
    bottom = figures["bottom_unit"] * sizes["bot"]["ng"]
    plate = sizing.MIM_AREA_F * sizes["cc"]["w"] * sizes["cc"]["l"]
    charged = plate if sizes["cc"]["at"] == "cascode" else 2 * plate
    found["hand_slew"] = (bottom, charged, bottom / charged * 1e-6)
    return found


def judge(found):
    """Each requirement: met, and the figure that decides it."""
    high = [(found["mc"][key]["high"][0], found["mc"][key]["high"][1]) for key in found["mc"]]
    low = [(found["mc"][key]["low"][0], found["mc"][key]["low"][1]) for key in found["mc"]]
    nominal_high = [found["error"][key]["high"] for key in found["error"]]
    margin = min(value[0] for value in found["loop"].values())
    gate = max(value for (corner, _), value in found["gate"].items() if corner == "ff_27")
    # a rising step that never reaches 90 % gives no slew (nan), which must decide the row, not drop out of min()
    rises = {corner: value[0] for corner, value in found["step"].items()}
    unreached = sorted(corner for corner, value in rises.items() if math.isnan(value))
    rise = math.nan if unreached else min(rises.values())
    starts = [(abs(error), corner) for corner, cells in found["start"].items() for _, error in cells]
    start, start_at = max(starts)
    verdict = {
        "near VDD, 3 sigma in 0 to +2 mV": (min(value[0] for value in high) >= 0 and max(value[1] for value in high) <= 2,
                                            f"{min(v[0] for v in high):.3f} to {max(v[1] for v in high):.3f} mV"),
        "near VDD, nominal in 0 to +2 mV": (min(v[0] for v in nominal_high) >= 0 and max(v[1] for v in nominal_high) <= 2,
                                            f"{min(v[0] for v in nominal_high):.3f} to "
                                            f"{max(v[1] for v in nominal_high):.3f} mV"),
        "near VSS, 3 sigma within +-2 mV": (min(v[0] for v in low) >= -2 and max(v[1] for v in low) <= 2,
                                            f"{min(v[0] for v in low):.3f} to {max(v[1] for v in low):.3f} mV"),
        "mid-range within +-50 mV": (all(abs(v["mid"][0]) <= 50 and abs(v["mid"][1]) <= 50 for v in found["error"].values()),
                                     f"{min(v['mid'][0] for v in found['error'].values()):.3f} to "
                                     f"{max(v['mid'][1] for v in found['error'].values()):.3f} mV"),
        f"phase margin >= {MARGIN_DEG} deg, bus {BUS_PF} pF": (margin >= MARGIN_DEG, f"{margin:.1f} deg"),
        f"input current at ff, 27 C <= {GATE_PA} pA": (gate <= GATE_PA, f"{gate:.1f} pA"),
        f"rising slew >= {OUT_SLEW} V/us": (rise >= OUT_SLEW, f"{rise:.3f} V/us" if not unreached
                                            else f"90 % not reached at {', '.join(unreached)}"),
        f"starts from either rail, within {START_MV} mV at 60 us": (start <= START_MV,
                                                                   f"{start:.3f} mV at {start_at}"),
    }
    return verdict


def report(measured):
    print("# written by studies/guard_attempts.py (the decks of studies/guard.py: ngspice, kit models, schematic devices,")
    print("# kt_rails and eight kt_channel as the load of the loop, step and start-up runs; ideal sources for OUT,")
    print("# IBIAS, the supplies and the DC load)")
    for name, (sizes, work, results, found) in measured.items():
        print()
        print(f"## attempt {name}: {ATTEMPTS[name][1]}")
        if name in CELLS:
            print("cells changed: " + "; ".join(f"{cell} {value}" for kind in ("pairs", "mirrors")
                                                for cell, value in CELLS[name].get(kind, {}).items()))
        changes = {key: value for key, value in sizes.items() if TODAY.get(key) != value}
        print("sizes changed from commit 12a85ed (um): " + ("none" if not changes else "; ".join(
            f"{key} {' '.join(f'{k}={v}' for k, v in value.items())}" for key, value in changes.items())))
        print(f"worst phase margin over OUT low, mid and high and both load signs, bus {BUS_PF} pF, IBIAS 0.9 / 1.0 / 1.1 uA"
              f" (deg, where, unity-gain kHz); and with the study's {STUDY_BUS_PF} pF at 1.0 uA")
        for corner in CORNERS:
            cells = [f"{found['loop'][corner, ibias][0]:5.1f} {found['loop'][corner, ibias][1]:>11s} "
                     f"{found['loop'][corner, ibias][2] / 1e3:4.0f}" for ibias in BIASES]
            study_pm = found["loop_study"][corner]
            print(f"  {corner:8s} " + " | ".join(cells) + f" || {study_pm[0]:5.1f} {study_pm[1]:>11s}")
        print("error over OUT in 1 mV steps, worst of no load and both load signs (mV): low OUT <= 0.1 V, high VDD - 0.1 V"
              " <= OUT <= VDD - 1 mV, mid the rest; input current at OUT = 0 .. VDD, unloaded copy (pA); supply current,"
              " IBIAS excluded (uA)")
        for corner in CORNERS:
            for ibias in BIASES:
                bands = found["error"][corner, ibias]
                print(f"  {corner:8s} {ibias * 1e6:.1f} uA  low {bands['low'][0]:7.3f} {bands['low'][1]:7.3f}"
                      f"  high {bands['high'][0]:7.3f} {bands['high'][1]:7.3f}  mid {bands['mid'][0]:7.3f}"
                      f" {bands['mid'][1]:7.3f}  at VDD {bands['vdd'][0]:7.3f} {bands['vdd'][1]:7.3f}"
                      f"  input {found['gate'][corner, ibias]:6.1f}  supply {found['supply'][corner, ibias]:5.2f}")
        print(f"mismatch, {SAMPLES} samples a corner (seeds {', '.join(f'{c} {s}' for c, s in SEEDS.items())}), the same"
              " samples under both load signs: mean and sigma at OUT = 0.05 V and VDD - 0.05 V with the load sinking /"
              " sourcing, and mean -+ 3 sigma worst over each band (mV; the high band ends at VDD - 1 mV)")
        for corner in CORNERS:
            for ibias in BIASES:
                bands = found["mc"][corner, ibias]
                text = []
                for band in ("low", "high"):
                    least, most, at = bands[band]
                    text.append(f"{band} {at['sink'][0]:6.3f}/{at['sink'][1]:5.3f} {at['source'][0]:6.3f}/"
                                f"{at['source'][1]:5.3f} 3s {least:7.3f} {most:6.3f}")
                print(f"  {corner:8s} {ibias * 1e6:.1f} uA  " + "  ".join(text))
        print(f"OUT stepped 0 to min(1.2 V, VDD) and back, bus {STUDY_BUS_PF} pF, 1.0 uA, worst of both load signs: slew"
              " 10 to 90 % (V/us), settling within 1 mV (us), overshoot above the settled level (mV)")
        for corner in CORNERS:
            rise, fall, settle_up, settle_down, peak = found["step"][corner]
            print(f"  {corner:8s} up {rise:6.3f} down {fall:6.3f} settle up {settle_up:6.2f} down {settle_down:6.2f}"
                  f" overshoot {peak:7.1f}")
        bottom, charged, estimate = found["hand_slew"]
        print(f"hand estimate of the rising slew at tt: bottom current {bottom * 1e9:.0f} nA into {charged * 1e12:.2f} pF"
              f" of Miller plates (area x 1.5 fF/um2) = {estimate:.3f} V/us against {found['step']['tt'][0]:.3f}")
        print("start-up from VSS and VDD with OUT at 0.05 V, VDD/2 and VDD - 0.05 V: time to within 1 mV of the value at"
              " 60 us (us) and GUARD - OUT there (mV)")
        for corner in CORNERS:
            print(f"  {corner:8s} " + "  ".join(f"{time:5.1f} {error:+6.3f}" for time, error in found["start"][corner]))

    print()
    print("## requirements, each attempt: met (yes/no) and the deciding figure, over the four corners and IBIAS 0.9 to 1.1 uA")
    verdicts = {name: judge(entry[3]) for name, entry in measured.items()}
    rows = list(next(iter(verdicts.values())))
    print(f"{'requirement':42s} " + " ".join(f"{name:>26s}" for name in verdicts))
    for row in rows:
        print(f"{row:42s} " + " ".join(f"{('yes ' if verdicts[name][row][0] else 'no  ') + verdicts[name][row][1]:>26s}"
                                        for name in verdicts))


def main():
    names = sys.argv[1:] or list(ATTEMPTS)
    measured = {}
    for name in names:
        sizes, work, results = measure(name)
        measured[name] = (sizes, work, results, summary(name, sizes, work, results))
    report(measured)


if __name__ == "__main__":
    main()
