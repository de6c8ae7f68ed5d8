import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

from . import Unusable, read_layout, report, span
from .tapstrip import LAYERS as STRIP_LAYERS

LAYERS = {
    **STRIP_LAYERS,
    "nSD.block": (7, 21),
    "PWell.block": (46, 21),
}
REQUIRED = ("Activ",)
# LU.b of the kit's design rules
TIE_REACH = 20.0
# the disc is drawn inside the circle, so a distance is never read short; at 64 sides it is read at most
# 0.12 % long (24 nm at 20 um)
SIDES = 64
RESOLUTION = 0.002
SEARCH_LIMIT = 2000.0


def regions(layout, cell):
    """N+ Activ and contacted substrate ties, both outside NWell and PWell blocks, merged and flat."""
    def layer(name):
        index = layout.find_layer(*LAYERS[name])
        if index is None:
            if name in REQUIRED:
                raise Unusable(f"{cell.name} has no {name} layer {LAYERS[name][0]}/{LAYERS[name][1]}")
            return db.Region()
        return db.Region(cell.begin_shapes_rec(index)).merged()

    activ, cont, psd = layer("Activ"), layer("Cont"), layer("pSD")
    substrate = db.Region(cell.bbox()) - layer("NWell") - layer("PWell.block")
    n_plus = (activ - psd - layer("nSD.block")) & substrate
    ties = ((activ & psd) & substrate).interacting(cont)
    return n_plus, ties


def disc(radius, dbu):
    steps = radius / dbu
    return db.Polygon([db.Point(round(steps * math.cos(2 * math.pi * k / SIDES)),
                                round(steps * math.sin(2 * math.pi * k / SIDES))) for k in range(SIDES)])


def reach(ties, radius, dbu):
    return ties.minkowski_sum(disc(radius, dbu)).merged() + ties


def beyond(n_plus, ties, radius, dbu):
    """Parts of n_plus further than radius from every tie."""
    if ties.is_empty():
        return n_plus.dup()
    return n_plus - reach(ties, radius, dbu)


def distance(n_plus, ties, dbu):
    """Greatest distance in um of any part of n_plus from its nearest tie, to RESOLUTION, and the parts that lie
    within RESOLUTION of it; inf with no tie."""
    if n_plus.is_empty():
        return 0.0, db.Region()
    if ties.is_empty():
        return math.inf, n_plus.dup()
    # N+ and ties never overlap, so every part of n_plus lies beyond radius 0
    near, far, worst = 0.0, TIE_REACH, n_plus
    while not (left := beyond(n_plus, ties, far, dbu)).is_empty():
        near, far, worst = far, 2 * far, left
        if far > SEARCH_LIMIT:
            raise Unusable(f"N+ Activ lies more than {SEARCH_LIMIT:g} um from every substrate tie")
    while far - near > RESOLUTION:
        middle = (near + far) / 2
        left = beyond(n_plus, ties, middle, dbu)
        if left.is_empty():
            far = middle
        else:
            near, worst = middle, left
    return far, worst


def check(path, cell_name=None):
    """Findings, the cell's name, the number of N+ regions, the worst distance in um and where it lies."""
    layout, cell = read_layout(path, cell_name)
    dbu = layout.dbu
    n_plus, ties = regions(layout, cell)
    worst, place = distance(n_plus, ties, dbu)

    # each region past the limit alone, so that a finding gives its own distance; the search in distance()
    # starts at the limit, so a worst figure within it means that nothing lies beyond
    findings = []
    past = beyond(n_plus, ties, TIE_REACH, dbu) if worst > TIE_REACH else db.Region()
    for polygon in n_plus.interacting(past).each():
        part = db.Region(polygon)
        figure, _ = distance(part, ties, dbu)
        shown = "no substrate tie" if math.isinf(figure) else f"up to {figure:.3f} um from a substrate tie"
        findings.append(f"LU.b: N+ Activ {span(polygon.bbox(), dbu)} lies {shown}, over "
                        f"{span((past & part).bbox(), dbu)} (limit {TIE_REACH:g} um)")
    shown = span(place.bbox(), dbu) if not place.is_empty() else "nowhere"
    return findings, cell.name, n_plus.count(), worst, shown


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kirtile.checks.rules")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--cell")
    args = parser.parse_args(argv)

    return report("rules", lambda: check(args.gds, args.cell),
                  lambda result: f" {result[1]} (LU.b: {result[2]} N+ regions, worst {result[3]:.3f} um, in {result[4]})")


if __name__ == "__main__":
    sys.exit(main())
