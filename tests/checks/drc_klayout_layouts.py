#!/usr/bin/env python3
"""The kit's KLayout deck over many layouts in one run, with its errors counted per layout.

Each layout (its own copy of every cell it uses) is placed in one GDS, 20 um above the one below
it, more than three times the deck's longest reach (dnwell.2, 6.3 um): no rule sees two layouts
at once, so each layout gets the errors a run of its own would give, and the deck's start-up
(most of a small layout's run) is paid once. An error is counted for the layout that owns the
cell it was found in, or, in the joining top cell, for the layout under it.
Prints per layout, in the order given: "KLAYOUT <top> <errors>" and "  <count> <rule>" per rule.
Exit 0 when no layout has an error, 1 when one has, 2 when the run itself fails.

usage: drc_klayout_layouts.py DECK OUTDIR LAYOUT.gds...   (the top cell of X.gds is X)
"""
import os
import subprocess
import sys
from collections import Counter

try:
    import klayout.db as db
    import klayout.rdb as rdb
except ImportError:
    sys.exit("drc_klayout_layouts: python module klayout is not installed (run make setup)")

GAP_UM = 20.0
JOINED = "drc_layouts"


def die(msg):
    print(f"drc_klayout_layouts: {msg}")
    sys.exit(2)


def join(paths, out_gds):
    """One GDS holding a copy of each layout, stacked GAP_UM apart; per layout its name, its box
    in the joined layout (um) and the names of its cells there."""
    joined = db.Layout()
    top = None
    layouts = []
    y = 0
    for path in paths:
        name = os.path.basename(path)[:-len(".gds")]
        src = db.Layout()
        try:
            src.read(path)
        except Exception as e:  # klayout raises RuntimeError with its own text
            die(f"{path}: cannot read GDS ({str(e).splitlines()[0]})")
        if top is None:
            joined.dbu = src.dbu
            top = joined.create_cell(JOINED)
        elif abs(src.dbu - joined.dbu) > 1e-12:
            die(f"{path}: database unit {src.dbu} um, not {joined.dbu} um like the others")
        if src.cell(name) is None:
            die(f"{path}: no top cell {name}")
        copy = joined.create_cell(name)
        copy.copy_tree(src.cell(name))  # its cells copied under names of their own (inv_1$3)
        b = copy.bbox()
        t = db.Trans(0, y - b.bottom)
        top.insert(db.CellInstArray(copy.cell_index(), t))
        cells = {joined.cell(ci).name for ci in copy.called_cells()} | {copy.name}
        layouts.append((name, b.transformed(t).to_dtype(joined.dbu), cells))
        y += b.height() + int(round(GAP_UM / joined.dbu))
    joined.write(out_gds)
    return layouts


def item_box(item):
    """Box of an item's geometry (um) in the coordinates of its cell."""
    box = db.DBox()
    for v in item.each_value():
        for is_kind, get in ((v.is_box, v.box), (v.is_edge_pair, v.edge_pair), (v.is_polygon, v.polygon),
                             (v.is_edge, v.edge), (v.is_path, v.path), (v.is_text, v.text)):
            if is_kind():
                box += get().bbox()
    return box


def main():
    if len(sys.argv) < 4:
        die("usage: drc_klayout_layouts.py DECK OUTDIR LAYOUT.gds...")
    deck, out, paths = sys.argv[1], os.path.abspath(sys.argv[2]), sys.argv[3:]
    os.makedirs(out, exist_ok=True)
    gds, report, log = (os.path.join(out, JOINED + ext) for ext in (".gds", ".lyrdb", ".klayout.log"))
    layouts = join(paths, gds)
    with open(log, "w") as f:
        rc = subprocess.run(["klayout", "-b", "-r", deck, "-rd", f"input={gds}", "-rd", f"top_cell={JOINED}",
                             "-rd", f"report={report}", "-rd", "feol=true", "-rd", "beol=true",
                             "-rd", "offgrid=true", "-rd", "thr=1"], stdout=f, stderr=subprocess.STDOUT).returncode
    if rc != 0 or not os.path.isfile(report):
        die(f"KLayout failed (exit {rc}) or wrote no report, see {log}")
    results = rdb.ReportDatabase("")
    results.load(report)
    owner = {c: name for name, _, cells in layouts for c in cells}
    found = {name: Counter() for name, _, _ in layouts}
    for item in results.each_item():
        cell = results.cell_by_id(item.cell_id()).name()
        rule = results.category_by_id(item.category_id()).name()
        if cell == JOINED:  # in the joining top cell (its coordinates): the layout under the error
            at = item_box(item).center()
            name = next((n for n, b, _ in layouts if b.enlarged(GAP_UM / 2, GAP_UM / 2).contains(at)), None)
        else:
            name = owner.get(cell)
        if name is None:
            die(f"error '{rule}' in cell {cell} at {item_box(item)} lies in no layout, see {report}")
        found[name][rule] += 1
    for name, _, _ in layouts:
        print(f"KLAYOUT {name} {sum(found[name].values())}")
        for rule, n in sorted(found[name].items()):
            print(f"  {n} {rule}")
    return 1 if any(found.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
