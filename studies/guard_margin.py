# phase margin of kt_guard against the sizes of the top mirror, R fb and the Miller capacitors, with what each
# change costs in offset near VDD and in slew; ss_hot, the study's load and decks (studies/guard.py)
import os
import re
import shutil
import sys
import tempfile
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import guard as study  # noqa: E402

from kirtile import sizing  # noqa: E402

CORNER = "ss_hot"
LOAD = 1060e-9
TOP = 1.08
# name: size changes, R fb length (um) or None for R in's
VARIANTS = {
    "as_designed": ({}, None),
    "top_2_10": ({"top": {"w": 2, "l": 10, "ng": 2}}, None),
    "top_2_10_rfb_4": ({"top": {"w": 2, "l": 10, "ng": 2}}, 4),
    "top_2_10_rfb_4_cc_2pf": ({"top": {"w": 2, "l": 10, "ng": 2}, "cc": {"w": 37, "l": 37}}, 4),
    "cc_0p5pf": ({"cc": {"w": 18, "l": 18}}, None),
    "cc_2pf": ({"cc": {"w": 37, "l": 37}}, None),
}
# the sizes are changed in place while one library is written, so the threads take turns
WRITING = threading.Lock()


def library(folder, changes, feedback):
    with WRITING:
        saved = {key: dict(value) for key, value in sizing.GUARD.items()}
        try:
            for key, value in changes.items():
                sizing.GUARD[key].update(value)
            study.library(folder)
        finally:
            for key, value in saved.items():
                sizing.GUARD[key] = value
    if feedback is not None:
        path = Path(folder, "guard.lib")
        text = path.read_text()
        text, count = re.subn(r"^(xrfb \S+ INN VSS rppd w=\S+ l=)\S+", rf"\g<1>{feedback}u", text, flags=re.M)
        if count != 2:
            raise RuntimeError(f"R fb found {count} times in the guard library, expected 2")
        path.write_text(text)


def measure(name):
    changes, feedback = VARIANTS[name]
    folder = tempfile.mkdtemp(prefix=f"margin.{name}.")
    try:
        library(folder, changes, feedback)
        deck, tags = study.loop_deck(CORNER, LOAD)
        loop, _ = study.run("loop", deck, folder)
        deck, copies = study.error_deck(CORNER, LOAD)
        _, error = study.run("error", deck, folder)
        deck, steps = study.step_deck(CORNER, LOAD)
        _, step = study.run("step", deck, folder)
    finally:
        shutil.rmtree(folder, ignore_errors=True)

    margin = min((loop[f"pm_{tag}"], tag, loop[f"ugb_{tag}"]) for tag in tags)
    high = [study.bands(error["v-sweep"], error[f"e_{tag}"], TOP)["high"] for tag in copies]
    time = step["time"] if "time" in step else next(iter(step.values()))
    slews = [study.slew(time, step[f"v(g_{tag})"], 1e-6, 0, TOP) for tag in steps]
    return margin, (min(low for low, _ in high), max(top for _, top in high)), min(slews)


def main():
    jobs = int(os.environ.get("JOBS", "2"))
    with ThreadPoolExecutor(jobs) as pool:
        results = dict(zip(VARIANTS, pool.map(measure, VARIANTS)))

    print("# written by studies/guard_margin.py (the decks of studies/guard.py at ss_hot with its DC load of 1060 nA;")
    print("# schematic devices, kt_rails and eight kt_channel as the load)")
    print()
    print("## worst phase margin over OUT low, mid and high and both load signs, with its unity-gain frequency;")
    print("## error near VDD (VDD - 0.1 V <= OUT < VDD, 5 mV steps, worst of no load and both signs); rising slew")
    print(f"{'variant':24s} {'pm_deg':>7s} {'at':>12s} {'ugb_khz':>8s} {'high_min':>9s} {'high_max':>9s} {'slew_up':>8s}")
    for name, ((margin, tag, ugb), (least, most), rise) in results.items():
        print(f"{name:24s} {margin:7.1f} {tag:>12s} {ugb / 1e3:8.0f} {least:9.3f} {most:9.3f} {rise:8.3f}")


if __name__ == "__main__":
    main()
