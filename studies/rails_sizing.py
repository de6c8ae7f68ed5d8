# sizing study of the gate rails: the plan's follower prototype against the diode chains drawn
# schematic devices, ideal GUARD and IBIAS; Vd read where a rail lies at least 0.1 V inside the supplies
import os
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kirtile import netlist  # noqa: E402
from kirtile import spec as specification  # noqa: E402

CORNERS = {
    "ff_27": ("ff", 1.32, 27),
    "ss_hot": ("ss", 1.08, 125),
    "ff_cold": ("ff", 1.32, -40),
    "tt": ("tt", 1.2, 27),
}
BAND = 0.1


def followers(kind, width, length):
    """The plan's prototype: two series followers from GUARD at 100 nA, ideal current sources."""
    if kind == "p":
        return [f"xf1 0 guard f1 f1 sg13_lv_pmos w={width}u l={length}u ng=1", "if1 vdd f1 100n",
                f"xf2 0 f1 vgh vgh sg13_lv_pmos w={width}u l={length}u ng=1", "if2 vdd vgh 100n", "rother vgl 0 1"]
    return [f"xf1 vdd guard f1 0 sg13_lv_nmos w={width}u l={length}u ng=1", "if1 f1 0 100n",
            f"xf2 vdd f1 vgl 0 sg13_lv_nmos w={width}u l={length}u ng=1", "if2 vgl 0 100n", "rother vgh vdd 1"]


def chains(spec, length):
    """The drawn schematic of kt_rails with the diode length changed."""
    spec = {**spec, "rails": {**spec["rails"], "diode_l_um": length}}
    text = netlist.cells(spec)["kt_rails"]
    return [text, "ibias vdd ibias 1u", "xrails guard vgh vgl ibias vdd 0 kt_rails"]


def deck(body, corner):
    process, vdd, temp = CORNERS[corner]
    lines = ["rails sizing", f".lib cornerMOSlv.lib mos_{process}", ".lib cornerCAP.lib cap_typ", f".temp {temp}",
             f"vdd vdd 0 {vdd}", "vguard guard 0 0"] + body
    lines += [".control", "set num_threads=1", f"dc vguard 0 {vdd} 0.01",
              "let high = v(vgh) - v(guard)", "let low = v(guard) - v(vgl)",
              f"let free_high = v(vgh) lt ({vdd} - {BAND})", f"let free_low = v(vgl) gt {BAND}"]
    for rail in ("high", "low"):
        lines += [f"let count = mean(free_{rail}) * length(free_{rail})",
                  f"let least = vecmin({rail} * free_{rail} + 10 * (1 - free_{rail}))",
                  f"let most = vecmax({rail} * free_{rail} - 10 * (1 - free_{rail}))",
                  f'echo "figure {rail} $&count $&least $&most"']
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def run(text, spiceinit):
    folder = tempfile.mkdtemp(prefix="rails_sizing.")
    try:
        shutil.copy(spiceinit, os.path.join(folder, ".spiceinit"))
        Path(folder, "run.sp").write_text(text)
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=600,
                                env={**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"})
        found = {}
        for line in result.stdout.splitlines():
            words = line.split()
            if len(words) == 5 and words[0] == "figure":
                found[words[1]] = (int(float(words[2])), float(words[3]), float(words[4]))
        if result.returncode != 0 or set(found) != {"high", "low"}:
            raise RuntimeError("ngspice failed:\n" + "\n".join((result.stdout + result.stderr).splitlines()[-15:]))
        return found
    finally:
        shutil.rmtree(folder, ignore_errors=True)


def main():
    root = Path(__file__).resolve().parent.parent
    spiceinit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    spec = specification.load(root / "specs" / "obs8.yaml")
    points = [("prototype p followers 1/1", followers("p", 1, 1), "high"),
              ("prototype n followers 1/1", followers("n", 1, 1), "low"),
              ("n followers 0.5/8", followers("n", 0.5, 8), "low"),
              ("n followers 0.3/10", followers("n", 0.3, 10), "low")]
    points += [(f"diode chains 1/{length:g}", chains(spec, length), "both") for length in (3.0, 3.6, 4.0)]
    work = [(label, corner, deck(body, corner), rails) for label, body, rails in points for corner in CORNERS]
    with ThreadPoolExecutor(int(os.environ.get("JOBS", "4"))) as pool:
        results = list(pool.map(lambda item: run(item[2], spiceinit), work))

    print("# written by studies/rails_sizing.py (ngspice, kit models, schematic devices, ideal GUARD and IBIAS)")
    print(f"# Vd in V over GUARD 0 to VDD where the rail lies at least {BAND} V inside the supplies; points = sweep points in that range")
    print("# window: smallest Vd at least 0.70 V at ss_hot and ff_cold, largest at most 0.75 V at ff_27")
    print(f"{'point':28s} {'corner':8s} {'rail':5s} {'points':>6s} {'vd_min':>7s} {'vd_max':>7s}")
    for (label, corner, _, rails), found in zip(work, results):
        for rail in ("high", "low"):
            if rails != "both" and rail != rails:
                continue
            count, least, most = found[rail]
            name = "VGH" if rail == "high" else "VGL"
            print(f"{label:28s} {corner:8s} {name:5s} {count:6d} {least:7.3f} {most:7.3f}")


if __name__ == "__main__":
    main()
