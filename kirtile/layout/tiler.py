import json
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))

from kirtile.layout.geometry import Canvas, db, um  # noqa: E402

VIA_METALS = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3"), "Via3": ("Metal3", "Metal4")}
STANDARD_CELL = "sg13g2_"


def transform(instance):
    x, y = (um(value) for value in instance["origin"])
    if instance["orientation"] == "R0":
        return db.Trans(db.Trans.R0, x, y)
    if instance["orientation"] == "MX":
        return db.Trans(db.Trans.M0, x, y)
    raise SystemExit(f"tiler: {instance['name']}: orientation {instance['orientation']} is not drawn")


def segment_box(start, end, width, extend_start=False, extend_end=False):
    """Box of one route segment; ends at a bend are carried on by half the width to fill the corner."""
    (x1, y1), (x2, y2) = start, end
    if x1 != x2 and y1 != y2:
        raise SystemExit(f"tiler: route segment {start} to {end} is not horizontal or vertical")
    half = width / 2
    if y1 == y2:
        low, high = (x1, x2) if x1 <= x2 else (x2, x1)
        low_out, high_out = (extend_start, extend_end) if x1 <= x2 else (extend_end, extend_start)
        return (low - half * low_out, y1 - half, high + half * high_out, y1 + half)
    low, high = (y1, y2) if y1 <= y2 else (y2, y1)
    low_out, high_out = (extend_start, extend_end) if y1 <= y2 else (extend_end, extend_start)
    return (x1 - half, low - half * low_out, x1 + half, high + half * high_out)


def same_drawing(layout, first, second):
    for index in layout.layer_indexes():
        own = db.Region(first.begin_shapes_rec(index))
        other = db.Region(second.begin_shapes_rec(index))
        if not (own ^ other).is_empty():
            return False
    return True


def merge_standard_cells(layout):
    """One copy of each kit standard cell: the renamed copies that later files brought are
    replaced by the first, so that checks find every instance under the kit's name."""
    for cell in list(layout.each_cell()):
        name, _, suffix = cell.name.partition("$")
        original = layout.cell(name) if name.startswith(STANDARD_CELL) and suffix else None
        if original is None:
            continue
        if not same_drawing(layout, original, cell):
            raise SystemExit(f"tiler: two different drawings of the standard cell {name}")
        # edits invalidate the instance references of a cell, so the arrays are copied out
        # first and placed again once the copy and its instances are gone
        moved = []
        for parent_index in cell.each_parent_cell():
            parent = layout.cell(parent_index)
            moved += [(parent, each.cell_inst) for each in parent.each_inst() if each.cell_index == cell.cell_index()]
        layout.delete_cell(cell.cell_index())
        for parent, array in moved:
            array.cell_index = original.cell_index()
            parent.insert(array)


def tile(placement, cells, out):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    names = sorted({instance["cell"] for instance in placement["instances"]})

    # each cell file carries its own copies of the kit's PCell variants, whose names can
    # repeat across files, so clashing cells are renamed rather than merged
    options = db.LoadLayoutOptions()
    options.cell_conflict_resolution = db.LoadLayoutOptions.CellConflictResolution.RenameCell
    for name in names:
        path = os.path.join(cells, name + ".gds")
        if not os.path.exists(path):
            raise SystemExit(f"tiler: {path} is missing")
        layout.read(path, options)
    merge_standard_cells(layout)
    top = layout.create_cell(placement["name"])
    canvas = Canvas(layout, top)

    # instances
    for instance in placement["instances"]:
        child = layout.cell(instance["cell"])
        top.insert(db.CellInstArray(child.cell_index(), transform(instance)))

    # routes and vias
    for route in placement["routes"]:
        points = [point for index, point in enumerate(route["path"]) if index == 0 or point != route["path"][index - 1]]
        last = len(points) - 2
        for index, (start, end) in enumerate(zip(points, points[1:])):
            canvas.box(route["layer"], *segment_box(start, end, route["width"], index > 0, index < last))
    for via in placement["vias"]:
        lower, upper = VIA_METALS[via["via"]]
        canvas.box(lower, *via["box"])
        canvas.box(upper, *via["box"])
        canvas.via_array(via["via"], *via["box"])

    # block pins
    for pin in placement["pins"]:
        left, bottom, right, top_edge = pin["box"]
        canvas.label(pin["layer"], pin["name"], (left + right) / 2, (bottom + top_edge) / 2, pin["box"])

    os.makedirs(out, exist_ok=True)
    path = os.path.join(out, placement["name"] + ".gds")
    layout.write(path + ".tmp", db.SaveLayoutOptions())
    os.replace(path + ".tmp", path)


if __name__ == "__main__":
    with open(placement_path) as handle:  # noqa: F821  (set by klayout -rd)
        tile(json.load(handle), cells, out)  # noqa: F821
