from pathlib import Path

import klayout.db as db


class Unusable(Exception):
    pass


def read_layout(path, cell_name=None):
    """Layout and top cell as stored; Unusable for a missing or unreadable file or an unclear top cell."""
    path = Path(path)
    if not path.is_file():
        raise Unusable(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Unusable(f"{path}: not a readable layout ({str(error).splitlines()[0]})")

    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise Unusable(f"{path}: no cell {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(top.name for top in tops) or "none"
        raise Unusable(f"{path}: expected one top cell, found {names}; use --cell")
    return layout, tops[0]


def span(box, dbu):
    """A box in database units as its corners in um."""
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f})-({box.right * dbu:.3f}, {box.top * dbu:.3f})"


def report(tool, run, summary):
    """Print the findings of run() and the verdict line; exit code 0, 1, or 2 when the input is unusable."""
    try:
        result = run()
    except Unusable as error:
        print(f"{tool}: {error}")
        print(f"{tool}: fail (1 findings)")
        return 2

    findings = result[0] if isinstance(result, tuple) else result
    for finding in findings:
        print(f"{tool}: {finding}")
    print(f"{tool}: fail ({len(findings)} findings)" if findings else f"{tool}: pass{summary(result)}")
    return 1 if findings else 0
