# switch drive study of the guarded T-switch: wells, on levels, off levels, sizes
# unextracted devices; ideal behavioural sources stand in for the gate rails and the guard buffer
import argparse
import math
import os
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace

CORNERS = {
    "tt": ("tt", 1.2, 27),
    "ss_hot": ("ss", 1.08, 125),
    "ff_cold": ("ff", 1.32, -40),
    "ss_cold": ("ss", 1.08, -40),
}
LEAK_PROCESS = "ff"
LEAK_VDD = 1.32
WINDOW = (0.65, 0.80)
OFF_CHANNELS = 7


@dataclass(frozen=True)
class Point:
    label: str
    wells: str = "follow"   # vdd, or follow (TG b and TG s on GUARD, TG a on GUARD while on)
    drive: str = "guard"    # on levels at the rails, or guard (VGH and VGL)
    off: str = "rails"      # off levels at the rails, b (TG b at VGL and VGH) or bs (TG b and TG s)
    vd: object = "window"   # a fixed Vd, or window: Ron at Vd - |e| = 0.65 V, currents at Vd + |e| = 0.8 V
    a: tuple = (6, 12, 0.13)
    b: tuple = (6, 12, 0.13, 0.13)
    temps: tuple = (27,)


def fingers(width):
    return max(1, math.ceil(width / 3 - 1e-9))


def nmos(name, d, g, s, width, length):
    return f"{name} {d} {g} {s} 0 sg13_lv_nmos w={width}u l={length}u ng={fingers(width)}"


def pmos(name, d, g, s, b, width, length):
    return f"{name} {d} {g} {s} {b} sg13_lv_pmos w={width}u l={length}u ng={fingers(width)}"


def subcircuits(point):
    wn_a, wp_a, l_a = point.a
    wn_b, wp_b, ln_b, lp_b = point.b
    return "\n".join([
        ".subckt sel in out guard non pon noff poff nsoff psoff wella wellb",
        nmos("xna", "in", "non", "mid", wn_a, l_a),
        pmos("xpa", "in", "pon", "mid", "wella", wp_a, l_a),
        nmos("xnb", "mid", "non", "out", wn_b, ln_b),
        pmos("xpb", "mid", "pon", "out", "wellb", wp_b, lp_b),
        nmos("xns", "mid", "nsoff", "guard", 0.15, 0.13),
        pmos("xps", "mid", "psoff", "guard", "wellb", 0.15, 0.13),
        ".ends sel",
        ".subckt off in out guard noff poff wellb vdd",
        nmos("xna", "in", "0", "mid", wn_a, l_a),
        pmos("xpa", "in", "vdd", "mid", "vdd", wp_a, l_a),
        nmos("xnb", "mid", "noff", "out", wn_b, ln_b),
        pmos("xpb", "mid", "poff", "out", "wellb", wp_b, lp_b),
        nmos("xns", "mid", "vdd", "guard", 0.15, 0.13),
        pmos("xps", "mid", "0", "guard", "wellb", 0.15, 0.13),
        ".ends off",
    ])


def error(node, model):
    """Bound of the guard error at the level of node: the plan's table, or 2 mV everywhere."""
    if model == "flat":
        return "2m"
    return f"(2m + 48m*(v({node}) > 0.1001)*(v({node}) < vdd - 0.1001))"


def vd_value(point, node, model, end):
    if point.vd != "window":
        return str(point.vd)
    low, high = WINDOW
    return f"({low} + {error(node, model)})" if end == "low" else f"({high} - {error(node, model)})"


def drive(point, tag, node, model, end, sign):
    """Sources of GUARD, VGH and VGL following node, and the nets each gate and well takes."""
    vd = vd_value(point, node, model, end)
    lines = [f"bguard_{tag} guard_{tag} 0 v = max(0, min(vdd, v({node}) {sign} {error(node, model)}))",
             f"bvgh_{tag} vgh_{tag} 0 v = min(vdd, v(guard_{tag}) + {vd})",
             f"bvgl_{tag} vgl_{tag} 0 v = max(0, v(guard_{tag}) - {vd})"]
    guarded = (f"vgl_{tag}", f"vgh_{tag}")
    nets = {
        "guard": f"guard_{tag}",
        "on": (f"vgh_{tag}", f"vgl_{tag}") if point.drive == "guard" else ("vdd", "0"),
        "off_b": guarded if point.off in ("b", "bs") else ("0", "vdd"),
        "off_s": guarded if point.off == "bs" else ("0", "vdd"),
        "wells": (f"guard_{tag}",) * 2 if point.wells == "follow" else ("vdd", "vdd"),
    }
    return lines, nets


def selected(name, inp, out, nets):
    words = [name, inp, out, nets["guard"], *nets["on"], *nets["off_b"], *nets["off_s"], *nets["wells"], "sel"]
    return " ".join(words)


def header(title, process, vdd, temp):
    return [title, f".lib cornerMOSlv.lib mos_{process}", f".param vdd={vdd}", f".temp {temp}", f"vdd vdd 0 {vdd}"]


def ron_deck(point, corner):
    """Worst Ron from 0 to 1.2 V, small-signal from +1 mV and -1 mV, both signs of the table's error."""
    process, vdd, temp = CORNERS[corner]
    lines = header(f"ron {point.label} {corner}", process, vdd, temp) + [subcircuits(point), "vin in 0 0"]
    analysis = ["dc vin 0 1.2 0.05"]
    for sign, name in (("+", "plus"), ("-", "minus")):
        sources, nets = drive(point, name, "in", "table", "low", sign)
        lines += sources
        for offset, value in (("p", "1m"), ("m", "-1m")):
            lines.append(f"v{name}{offset} out_{name}{offset} in {value}")
            lines.append(selected(f"x{name}{offset}", "in", f"out_{name}{offset}", nets))
        analysis.append(f"let ron_{name} = 2e-3 / abs(i(v{name}p) - i(v{name}m))")
    analysis += ["let worst = vecmax((ron_plus + ron_minus + abs(ron_plus - ron_minus)) / 2)",
                 'echo "figure ron_ohm $&worst"']
    return "\n".join(lines + [".control", "set num_threads=1"] + analysis + [".endc", ".end"]) + "\n"


def leak_deck(point, temp):
    """One selected channel with its input open and seven off channels on one OUT, at ff and 1.32 V.

    OUT is swept from 0 to VDD in 50 mV steps and at VDD, the off inputs sit at VSS or VDD,
    and GUARD is OUT plus and minus the error bound of either model, clipped at the rails.
    """
    lines = header(f"leakage {point.label} {temp}", LEAK_PROCESS, LEAK_VDD, temp) + [subcircuits(point), "vout out 0 0"]
    tags = []
    for model in ("table", "flat"):
        for sign, name in (("+", "plus"), ("-", "minus")):
            for level in ("vss", "vdd"):
                tag = f"{model}_{level}_{name}"
                sources, nets = drive(point, tag, "out", model, "high", sign)
                lines += sources
                lines.append(f"vsel_{tag} out sel_{tag} 0")
                lines.append(selected(f"xsel_{tag}", f"open_{tag}", f"sel_{tag}", nets))
                lines.append(f"voff_{tag} out off_{tag} 0")
                node = "0" if level == "vss" else "vdd"
                for index in range(OFF_CHANNELS):
                    lines.append(f"xoff{index}_{tag} {node} off_{tag} {nets['guard']} {' '.join(nets['off_b'])} "
                                 f"{nets['wells'][1]} vdd off")
                tags.append(tag)

    def currents(prefix):
        found = []
        for tag in tags:
            found += [f"let {prefix}sel_{tag} = abs(i(vsel_{tag}))", f"let {prefix}off_{tag} = abs(i(voff_{tag}))",
                      f"let {prefix}tot_{tag} = abs(i(vsel_{tag}) + i(voff_{tag}))"]
        return found

    analysis = [f"dc vout 0 {LEAK_VDD} 0.05"] + currents("a") + [f"dc vout {LEAK_VDD} {LEAK_VDD} 0.05"] + currents("b")
    for quantity in ("sel", "off", "tot"):
        for model in ("table", "flat"):
            analysis.append("let w = 0")
            for tag in (tag for tag in tags if tag.startswith(model)):
                for vector in (f"dc1.a{quantity}_{tag}", f"b{quantity}_{tag}"):
                    analysis.append(f"let w = (w + vecmax({vector}) + abs(w - vecmax({vector}))) / 2")
            analysis += ["let w = 1e9 * w", f'echo "figure {quantity}_{model}_na $&w"']

    # OUT at VDD with GUARD 2 mV below it, where a real buffer can err
    analysis += ["let w = 1e9 * vecmax(btot_flat_vss_minus)", "let v = 1e9 * vecmax(btot_flat_vdd_minus)",
                 "let w = (w + v + abs(w - v)) / 2", 'echo "figure top_minus_na $&w"']
    return "\n".join(lines + [".control", "set num_threads=1"] + analysis + [".endc", ".end"]) + "\n"


OXIDE = (1.32, 1.0, 0.9, 0.8, 0.7, 0.6)


def tunnelling_deck():
    """Gate current per um of width of an on device, channel at 0 V, against oxide voltage, ff, 27 C."""
    lines = header("gate current per um", LEAK_PROCESS, LEAK_VDD, 27)
    lines += ["vgn gn 0 1.32", "xn 0 gn 0 0 sg13_lv_nmos w=1u l=0.13u ng=1",
              "vsp sp 0 1.32", "vgp gp 0 0", "xp sp gp sp sp sg13_lv_pmos w=1u l=0.13u ng=1",
              "vsl sl 0 1.32", "vgl gl 0 0", "xl sl gl sl sl sg13_lv_pmos w=1u l=0.25u ng=1"]
    analysis = [".control", "set num_threads=1"]
    for oxide in OXIDE:
        tag = f"{oxide:g}".replace(".", "p")
        analysis += [f"alter vgn dc={oxide}", f"alter vsp dc={oxide}", f"alter vsl dc={oxide}", "op",
                     f"let n = 1e12 * abs(i(vgn))", f"let p = 1e12 * abs(i(vgp))", f"let q = 1e12 * abs(i(vgl))",
                     f'echo "figure nmos_{tag} $&n"', f'echo "figure pmos_{tag} $&p"', f'echo "figure pmos_long_{tag} $&q"']
    return "\n".join(lines + analysis + [".endc", ".end"]) + "\n"


def run(deck, spiceinit):
    folder = tempfile.mkdtemp(prefix="switch_drive.")
    try:
        shutil.copy(spiceinit, os.path.join(folder, ".spiceinit"))
        with open(os.path.join(folder, "run.sp"), "w") as handle:
            handle.write(deck)
        environment = {**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=1200)
        log = result.stdout + result.stderr
        figures = {}
        for line in log.splitlines():
            words = line.split()
            if len(words) == 3 and words[0] == "figure":
                figures[words[1]] = float(words[2])
        errors = [line for line in log.splitlines() if line.lower().startswith("error")]
        if result.returncode != 0 or errors or not figures:
            raise RuntimeError(f"ngspice failed on '{deck.splitlines()[0]}':\n" + "\n".join(errors or log.splitlines()[-15:]))
        return figures
    finally:
        shutil.rmtree(folder, ignore_errors=True)


def describe(point):
    wn_a, wp_a, l_a = point.a
    wn_b, wp_b, ln_b, lp_b = point.b
    vd = f" vd={point.vd}" if point.drive == "guard" else ""
    return (f"wells={point.wells} on={point.drive} off={point.off}{vd} "
            f"a={wn_a}/{wp_a}/{l_a} b={wn_b}/{ln_b}+{wp_b}/{lp_b}")


COLUMNS = ("point", "tt", "ss_hot", "ff_cold", "ss_cold", "temp", "on path", "one off", "mux 2 mV", "mux table",
           "mux top-")


def row(point, figures, temp):
    rons = [f"{figures[f'ron {corner} ron_ohm']:.0f}" for corner in CORNERS]
    leak = [figures[f"leak {temp} {name}"] for name in ("sel_flat_na", "off_flat_na", "tot_flat_na", "tot_table_na",
                                                        "top_minus_na")]
    leak[1] /= OFF_CHANNELS
    return [point.label] + rons + [str(temp)] + [f"{value:.3f}" for value in leak]


def study(groups, jobs, spiceinit):
    work = []
    for _, points in groups:
        for point in points:
            work += [(point, f"ron {corner}", ron_deck(point, corner)) for corner in CORNERS]
            work += [(point, f"leak {temp}", leak_deck(point, temp)) for temp in point.temps]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda item: run(item[2], spiceinit), work))

    figures = {}
    for (point, what, _), found in zip(work, results):
        for name, value in found.items():
            figures.setdefault(point.label, {})[f"{what} {name}"] = value

    print("# Ron: worst over 0 to 1.2 V (ohm). Currents at ff and 1.32 V (nA), worst magnitude over OUT from 0 to VDD,")
    print("# off inputs at VSS and VDD, selected input open: on path alone, one off channel, the mux of both and")
    print("# seven off channels with GUARD 2 mV above and below OUT (mux 2 mV) and with the table's error")
    print("# (mux table), and the mux at OUT = VDD with GUARD 2 mV below OUT (mux top-).")
    for title, points in groups:
        print(f"\n## {title}")
        for point in points:
            print(f"# {point.label}: {describe(point)}")
        table = [COLUMNS] + [row(point, figures[point.label], temp) for point in points for temp in point.temps]
        widths = [max(len(line[index]) for line in table) for index in range(len(COLUMNS))]
        for line in table:
            print("  ".join(cell.rjust(width) for cell, width in zip(line, widths)))


def groups():
    base = Point("base")
    chosen = Point("design", off="b", a=(24, 18, 0.13), b=(9, 12, 0.13, 0.25), temps=(27, 85))
    found = [("approaches, 6/12 um gates", [
        Point("a_full_rail", wells="vdd", drive="rails", vd=2),
        Point("b_wells", wells="follow", drive="rails", vd=2),
        Point("c_levels", wells="vdd", drive="guard"),
        Point("d_both", wells="follow", drive="guard"),
    ])]
    found.append(("fixed Vd, wells following, guard-referenced on levels",
                  [replace(base, label=f"vd_{vd}", vd=vd) for vd in (0.6, 0.65, 0.7, 0.75, 0.8, 0.85)]))
    found.append(("TG b PMOS length",
                  [replace(base, label=f"lp_{lp}", b=(6, 12, 0.13, lp)) for lp in (0.13, 0.18, 0.2, 0.25, 0.3)]))
    found.append(("off levels of TG b and TG s, TG b PMOS at 0.2 um",
                  [replace(base, label=f"off_{off}", off=off, b=(6, 12, 0.13, 0.2), temps=(27, 85))
                   for off in ("rails", "b", "bs")]))
    sizes = []
    for a in ((6, 12), (8, 16), (12, 16), (16, 20), (18, 18), (21, 18), (24, 18), (20, 20), (21, 21), (20, 24)):
        for b in ((6, 12, 0.13, 0.2), (6, 12, 0.13, 0.25), (9, 12, 0.13, 0.25), (8, 14, 0.13, 0.25), (6, 10, 0.13, 0.2)):
            sizes.append(replace(base, label=f"a{a[0]}_{a[1]}_b{b[0]}_{b[1]}_{b[3]}", off="b", a=a + (0.13,), b=b))
    found.append(("TG a and TG b sizes, TG b off at VGL and VGH", sizes))
    found.append(("design point", [chosen]))
    return found


def main():
    parser = argparse.ArgumentParser(prog="python3 studies/switch_drive.py")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args()
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("PDK_ROOT is not set")
    spiceinit = os.path.join(root, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    print("# written by studies/switch_drive.py (ngspice 45, kit models, unextracted devices, ideal sources for the")
    print("# gate rails and the guard buffer)")
    print("\n## gate current per um of an on device, channel at 0 V, ff, 1.32 V, 27 C (pA/um)")
    found = run(tunnelling_deck(), spiceinit)
    print("oxide_v  nmos_0.13  pmos_0.13  pmos_0.25")
    for oxide in OXIDE:
        tag = f"{oxide:g}".replace(".", "p")
        print(f"{oxide:7g}  {found[f'nmos_{tag}']:9.2f}  {found[f'pmos_{tag}']:9.2f}  {found[f'pmos_long_{tag}']:9.2f}")
    print()
    study(groups(), args.jobs, spiceinit)


if __name__ == "__main__":
    main()
