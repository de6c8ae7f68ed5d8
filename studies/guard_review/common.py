# shared helpers for the review runs of kt_guard at commit 21e1d25
import os, shutil, sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))
sys.path.insert(0, str(HERE.parent))
import guard as study  # noqa: E402

FOLDER = HERE / "runs"
LOADS = {"tt": 260e-9, "ss": 1060e-9, "ff": 1056e-9}  # from studies/guard.txt


def prepare():
    FOLDER.mkdir(exist_ok=True)
    study.library(str(FOLDER))


def header(title, process, vdd, temp, passive, mismatch=False, seed=21, vbias=True):
    suffix = "_mismatch" if mismatch else ""
    lines = [f"* {title}", f".lib cornerMOSlv.lib mos_{process}{suffix}", f".lib cornerMOShv.lib mos_{process}{suffix}",
             f".lib cornerRES.lib res_{passive}{suffix}", f".lib cornerCAP.lib cap_{passive}",
             ".include guard.lib", ".include block.lib", f".temp {temp}"]
    if vbias:
        lines += [f"vdd vdd 0 {vdd}", f"vbias vb 0 {vdd}"]
    if mismatch:
        lines.append(f".options seed={seed}")
    return lines


def run(name, deck):
    path = FOLDER / name
    if path.exists():
        shutil.rmtree(path)
    Path(FOLDER, name + ".sp").write_text("\n".join(deck) + "\n")
    return study.run(name, deck, str(FOLDER))


def run_all(work, jobs=2):
    with ThreadPoolExecutor(jobs) as pool:
        return dict(zip(work, pool.map(lambda item: run(item[0], item[1]), work.items())))
