# channel changes of the decoder bench with kt_guard on GUARD in place of the 2 V/us source: forward
# bias of the switches' junctions, how long GUARD lags OUT, and the charge drawn from the new input.
# the deck is the decoder bench's, taken from benches/make_benches.py with the changes spread out so
# that GUARD settles between them, and each variant is run by signoff sim on the extracted cells
import argparse
import importlib.util
import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "studies" / "guard_decoder"
CORNERS = ("tt", "ss_hot", "ff_cold")

# start, old channel, new channel, order of the address bits: the bench's changes, spread out
CHANGES = ((1e-6, 3, 4, (2, 0, 1)), (51e-6, 4, 0, (2,)), (81e-6, 0, 7, (0, 1, 2)))
EN_OFF = 131e-6
EN_ON = 133e-6
END = 143e-6
# the guard error table's bound near the rails, where every change ends
SETTLED = 2e-3

# variant: GUARD source, its slew in V/s for the behavioural one
VARIANTS = {"source": ("source", 2e6), "guard": ("guard", None)}
PROBES = {"source_1": ("source", 1e6), "source_0p5": ("source", 0.5e6), "source_0p2": ("source", 0.2e6)}

GUARD_LINES = ["ibias_guard vdd ibias_guard 1u", "xguard out guard_out ibias_guard vdd vss kt_guard"]

# class of each junction of the bench, in its order: OUT and GUARD, then four a channel
JUNCTION_CLASSES = ["out_guard", "guard_vdd"] + ["a_in_well", "a_mid_well", "mid_guard", "well_vdd"] * 8


def generator():
    spec = importlib.util.spec_from_file_location("make_benches", ROOT / "benches" / "make_benches.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def deck(kind, slew):
    benches = generator()
    benches.CHANGES, benches.EN_OFF, benches.EN_ON, benches.DECODER_END = CHANGES, EN_OFF, EN_ON, END
    if slew is not None:
        benches.GUARD_SLEW = slew
    lines = benches.decoder_deck().splitlines()

    # own title and header, the bench's circuit and readings below it
    body = lines[lines.index(""):]
    title = [f"kt_mux8 channel changes with GUARD from {'kt_guard' if kind == 'guard' else 'a slewed source'}",
             "* written by studies/guard_decoder.py from the decoder bench of benches/make_benches.py"]
    if kind == "guard":
        body = [line for line in body if not line.startswith(("cguard_out ", "bguard_out "))]
        place = body.index(next(line for line in body if line.startswith("xmux ")))
        body[place:place] = GUARD_LINES

    extra = [f"echo \"junction{index} = $&junction{index}\"" for index in range(len(JUNCTION_CLASSES))]
    ends = [start for start, _, _, _ in CHANGES[1:]] + [EN_OFF]
    for index, ((start, old, new, _), end) in enumerate(zip(CHANGES, ends)):
        sense = "rise" if benches.DECODER_INPUTS[new] == "vdd" else "fall"
        extra += benches.crossing(f"out_half{index}", "v(out) - supply / 2", sense, start, end)
        extra += benches.crossing(f"guard_half{index}", "v(guard_out) - supply / 2", sense, start, end)
        extra += [f"let window{index} = (time gt {start:.9g}) * (time lt {end:.9g})",
                  f"let gap{index} = (v(out) - v(guard_out)) * window{index}",
                  f"let gap_high{index} = 1e3 * vecmax(gap{index})",
                  f"let gap_low{index} = 1e3 * vecmin(gap{index})",
                  f"let apart{index} = (abs(v(out) - v(guard_out)) gt {SETTLED:g}) * window{index}",
                  f"let guard_settled{index} = 1e6 * (vecmax(time * apart{index}) - {start:.9g})",
                  f"let away{index} = (abs(v(out) - v(in{new})) gt {SETTLED:g}) * window{index}",
                  f"let out_settled{index} = 1e6 * (vecmax(time * away{index}) - {start:.9g})",
                  f"let lag{index} = 1e6 * (guard_half{index} - out_half{index})",
                  f"let out_half_us{index} = 1e6 * (out_half{index} - {start:.9g})",
                  f"let peak_ua{index} = 1e6 * vecmax(abs(i(vin{new})) * window{index})"]
        for name in ("gap_high", "gap_low", "guard_settled", "out_settled", "lag", "out_half_us", "peak_ua"):
            extra.append(f'echo "{name}{index} = $&{name}{index}"')
    closing = body.index(".endc")
    body[closing:closing] = extra
    return "\n".join(title + body) + "\n"


def config(name, bench):
    """signoff/obs8.toml's cells and extraction, with this study's bench alone."""
    text = (ROOT / "signoff" / "obs8.toml").read_text()
    head = text[:text.index("[[bench]]")]
    head = re.sub(r'^name = ".*"$', f'name = "{name}"', head, count=1, flags=re.M)
    return head + f'[[bench]]\nname = "guard_decoder"\ndeck = "{bench}"\n'


def prepare(variant, kind, slew):
    folder = WORK / variant
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck(kind, slew))
    (folder / "scratch.toml").write_text(config(f"guard_decoder_{variant}", (folder / "run.sp").relative_to(ROOT)))


def run(variant, corner, core):
    folder = WORK / variant
    setup = folder / "scratch.toml"
    out = folder / corner
    command = ["taskset", "-c", str(core), "signoff", "sim", str(setup.relative_to(ROOT)), "guard_decoder",
               "--corner", corner, "-j", "1", "--out", str(out.relative_to(ROOT))]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=7200,
                            env={**os.environ, "OMP_NUM_THREADS": "1"})
    (folder / f"{corner}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"{variant} at {corner} failed:\n" + "\n".join(result.stdout.splitlines()[-20:]))
    return read(variant, corner)


def read(variant, corner):
    """Figures of one run from its own log, since signoff prints five digits."""
    logs = list((WORK / variant / corner).glob("spec/guard_decoder/*/run.log"))
    if len(logs) != 1:
        raise RuntimeError(f"{variant} at {corner} has {len(logs)} run logs")
    values = {}
    for line in logs[0].read_text().splitlines():
        found = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if found:
            values[found.group(1)] = float(found.group(2))
    missing = [name for name in ("fwd_max_v", "order_on", "lag2", "guard_settled2") if name not in values]
    if missing:
        raise RuntimeError(f"{variant} at {corner} printed no {', '.join(missing)}")
    return values


def worst_by_class(values):
    worst = {}
    for index, kind in enumerate(JUNCTION_CLASSES):
        worst[kind] = max(worst.get(kind, -9.0), values[f"junction{index}"])
    return worst


def report(results, order):
    lines = ["# written by studies/guard_decoder.py (signoff sim on the extracted cells of signoff/obs8.toml, through",
             "# a scratch configuration with the study's deck alone; kt_mux8 with capacitance only, kt_guard with",
             "# wire resistance; the decoder bench's changes at 1, 51 and 81 us, EN falling at 131 us and rising at",
             "# 133 us, 7.8 pF on OUT, IBIAS 1 uA into kt_mux8 and 1 uA into kt_guard from ideal sources)",
             "",
             "## worst forward bias of any p+ to NWell junction of the switches (V, fwd_max_v of the bench) and by",
             "## junction: out_guard = OUT side of TG b against its well on GUARD, mid_guard = mid node against GUARD",
             "## (TG b and TG s), a_in_well and a_mid_well = TG a's diffusions against its switched well, well_vdd =",
             "## the well switch's against VDD, guard_vdd = GUARD above VDD"]
    classes = list(dict.fromkeys(JUNCTION_CLASSES))
    lines.append(f"{'variant':<12}{'corner':<9}{'fwd_max':>9}" + "".join(f"{kind:>12}" for kind in classes))
    for variant, corner in order:
        values = results[(variant, corner)]
        worst = worst_by_class(values)
        lines.append(f"{variant:<12}{corner:<9}{values['fwd_max_v']:>9.3f}"
                     + "".join(f"{worst[kind]:>12.3f}" for kind in classes))

    lines += ["", "## each change: largest OUT - GUARD and its least (mV), GUARD's crossing of VDD/2 after OUT's (lag, us),",
              "## OUT's crossing of VDD/2 after the change, and the last time after the change at which OUT lay more",
              "## than 2 mV from its new input or GUARD more than 2 mV from OUT (us); charge drawn from the new input",
              "## over the change's window (pC) and the largest current from it (uA). with the source at 0.5 and",
              "## 0.2 V/us GUARD stays more than 2 mV from OUT to the window's end, likely because the source drives",
              "## at most 1 pF times its slew against GUARD's DC load; this was not traced"]
    lines.append(f"{'variant':<12}{'corner':<9}{'change':<8}{'gap_max':>9}{'gap_min':>9}{'lag':>8}{'out_half':>9}"
                 f"{'out_2mv':>9}{'guard_2mv':>10}{'charge':>9}{'peak_ua':>9}")
    names = {0: "3 to 4", 1: "4 to 0", 2: "0 to 7"}
    charges = {0: "charge_3_to_4_pc", 1: "charge_4_to_0_pc", 2: "charge_0_to_7_pc"}
    for variant, corner in order:
        values = results[(variant, corner)]
        for index in range(3):
            lines.append(f"{variant:<12}{corner:<9}{names[index]:<8}{values[f'gap_high{index}']:>9.1f}"
                         f"{values[f'gap_low{index}']:>9.1f}{values[f'lag{index}']:>8.2f}"
                         f"{values[f'out_half_us{index}']:>9.2f}{values[f'out_settled{index}']:>9.2f}"
                         f"{values[f'guard_settled{index}']:>10.2f}{values[charges[index]]:>9.2f}"
                         f"{values[f'peak_ua{index}']:>9.2f}")

    lines += ["", "## the bench's order rows and delays after EN (turn-on: TG a's PMOS in ns, NMOS and well in us)"]
    lines.append(f"{'variant':<12}{'corner':<9}{'order_off':>10}{'order_on':>9}{'on_a_ns':>9}{'on_a_nmos_us':>13}"
                 f"{'on_well_us':>11}{'overlap':>8}")
    for variant, corner in order:
        values = results[(variant, corner)]
        lines.append(f"{variant:<12}{corner:<9}{values['order_off']:>10.0f}{values['order_on']:>9.0f}"
                     f"{values['on_a_ns']:>9.1f}{values['on_a_nmos_us']:>13.4f}{values['on_well_us']:>11.4f}"
                     f"{values['overlap_channels']:>8.0f}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cores", default="7", help="cores to run on, one run a core")
    parser.add_argument("--run", default="", help="variant:corner pairs to run, with commas between them")
    parser.add_argument("--out", default=str(ROOT / "studies" / "guard_decoder.txt"))
    arguments = parser.parse_args()
    every = {**VARIANTS, **PROBES}
    jobs = [tuple(job.split(":")) for job in arguments.run.split(",") if job]
    for variant in dict.fromkeys(variant for variant, _ in jobs):
        prepare(variant, *every[variant])

    free = arguments.cores.split(",")
    lock = threading.Lock()

    def one(job):
        with lock:
            core = free.pop()
        try:
            return run(*job, core)
        finally:
            with lock:
                free.append(core)

    with ThreadPoolExecutor(len(free)) as pool:
        list(pool.map(one, jobs))

    # every run present, the study's variants first
    order = [(variant, corner) for variant in every for corner in CORNERS if (WORK / variant / corner).is_dir()]
    results = {job: read(*job) for job in order}
    Path(arguments.out).write_text(report(results, order))
    print(Path(arguments.out).read_text())


if __name__ == "__main__":
    main()
