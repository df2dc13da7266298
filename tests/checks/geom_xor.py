#!/usr/bin/env python3
"""Originality check: XOR each of our cells against every kit cell of a comparable width.

For each of our GDS files, the layers diff 65/20, tap 65/44, poly 66/20, li1 67/20 and
met1 68/20 are XORed against the cells of the reference kit GDS, with the kit cell
mirrored none / in X / in Y / both (about its own box) and its box aligned to ours on
each of the four corners.  A cell whose XOR is empty on all five layers for some kit
cell and placement is a copy: the check fails.  The closest kit cell (smallest summed
XOR area) per cell is written to the report.

Compared: the kit cells whose shapes on those five layers span a width within one site
(0.46 um, ours and the kit's) of our cell's.  This cannot miss a copy: an empty XOR means
the shapes are equal after a mirror and a shift, neither of which changes their extent, so
a copied, renamed or moved kit cell spans exactly the kit cell's width.  Heights are not
compared: every kit hd cell spans its 2.72 um row and every cell of ours our 4.08 um row,
so no kit cell would be left to report the closest of.

usage: geom_xor.py --kit KIT.gds --report OUT.txt (OURS.gds | GDSDIR)...
"""
import argparse
import os
import sys
import time

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "flow", "spec"))
import spec  # noqa: E402

try:
    import klayout.db as db
except ImportError:
    sys.exit("geom_xor: python module klayout.db is not installed (run make setup)")

LAYERS = [("diff", 65, 20), ("tap", 65, 44), ("poly", 66, 20), ("li1", 67, 20), ("met1", 68, 20)]
# Cell box: prBoundary (ours, 235/4), the kit's boundary layer (236/0), else areaid.sc.
BOX_LAYERS = [(235, 4), (236, 0), (81, 4)]
MIRRORS = ["none", "mirror-x", "mirror-y", "mirror-xy"]
CORNERS = ["ll", "lr", "ul", "ur"]
# How far a kit cell's width may be from ours for it to be compared: one site (um).
COMPARABLE_WIDTH_UM = 0.46


def die(msg):
    print("geom_xor: " + msg, file=sys.stderr)
    sys.exit(2)


def read_layout(path):
    if not os.path.isfile(path):
        die(f"{path}: file not found")
    ly = db.Layout()
    try:
        ly.read(path)
    except Exception as e:  # klayout raises RuntimeError with its own text
        die(f"{path}: cannot read GDS ({str(e).splitlines()[0]})")
    return ly


def cell_box(ly, cell):
    for l, d in BOX_LAYERS:
        li = ly.find_layer(l, d)
        if li is not None:
            b = db.Region(cell.begin_shapes_rec(li)).bbox()
            if not b.empty():
                return b
    return cell.bbox()


def cell_regions(ly, cell, scale):
    """Merged region per compared layer, in units of the reference dbu."""
    t = db.ICplxTrans(scale)
    out = []
    for _, l, d in LAYERS:
        li = ly.find_layer(l, d)
        r = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li))
        r = r.transformed(t)
        r.merge()
        out.append(r)
    return out, cell_box(ly, cell).transformed(t)


def shapes_width(regs):
    """Width spanned by the shapes of all compared layers (dbu)."""
    b = db.Box()
    for r in regs:
        b += r.bbox()
    return b.width()


def corner(b, c):
    return db.Point(b.left if c[1] == "l" else b.right, b.bottom if c[0] == "l" else b.top)


def placements(kbox, obox):
    """(label, Trans) taking the kit cell onto our cell: mirror about its box, then align a corner."""
    sx, sy = kbox.left + kbox.right, kbox.bottom + kbox.top
    mir = {
        "none": db.Trans(),
        "mirror-x": db.Trans(db.Trans.M90, sx, 0),   # x -> -x
        "mirror-y": db.Trans(db.Trans.M0, 0, sy),    # y -> -y
        "mirror-xy": db.Trans(db.Trans.R180, sx, sy),
    }
    seen = set()
    for m in MIRRORS:
        for c in CORNERS:
            d = corner(obox, c) - corner(kbox, c)
            t = db.Trans(d) * mir[m]
            if t.to_s() in seen:
                continue
            seen.add(t.to_s())
            yield f"{m}, {c} corners aligned", t


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--kit", required=True)
    ap.add_argument("--report", required=True)
    ap.add_argument("ours", nargs="+")
    a = ap.parse_args()
    t0 = time.time()
    ours = []
    for p in a.ours:
        if os.path.isdir(p):
            found = sorted(os.path.join(p, f) for f in os.listdir(p) if f.endswith(".gds"))
            if not found:
                die(f"{p}: no .gds files in this folder")
            try:
                want = [c.name for c in spec.load().cells if c.has("mag")]
            except spec.SpecError as e:
                die(str(e))
            lost = [n for n in want if not os.path.isfile(os.path.join(p, n + ".gds"))]
            if lost:
                die(f"FAIL {p}/{lost[0]}.gds: missing, but spec/cells.txt says its layout is built"
                    + (f" ({len(lost) - 1} more)" if len(lost) > 1 else ""))
            ours += found
        else:
            ours.append(p)
    a.ours = ours

    kit = read_layout(a.kit)
    kit_cells = []
    ref_dbu = None
    for c in kit.each_cell():
        if c.is_top():
            kit_cells.append(c)
    if not kit_cells:
        die(f"{a.kit}: no cells")
    ref_dbu = kit.dbu
    kit_data = []
    for c in sorted(kit_cells, key=lambda c: c.name):
        regs, box = cell_regions(kit, c, 1.0)
        kit_data.append((c.name, regs, [r.area() for r in regs], box, shapes_width(regs)))
    print(f"geom_xor: {len(kit_data)} kit cells loaded from {a.kit} ({time.time() - t0:.1f} s)", flush=True)

    lines = [f"# closest {os.path.basename(a.kit)} cell per cell, among those within one site of its width (XOR of "
             + ", ".join(f"{n} {l}/{d}" for n, l, d in LAYERS) + "; areas in um^2)"]
    copies = []
    for i, path in enumerate(a.ours, 1):
        ly = read_layout(path)
        name = os.path.basename(path)[:-4] if path.endswith(".gds") else os.path.basename(path)
        cell = ly.cell(name)
        if cell is None:
            tops = [c.name for c in ly.each_cell() if c.is_top()]
            if len(tops) != 1:
                die(f"{path}: no cell named {name} and {len(tops)} top cells")
            cell = ly.cell(tops[0])
            name = tops[0]
        regs, obox = cell_regions(ly, cell, ly.dbu / ref_dbu)
        areas = [r.area() for r in regs]
        width = shapes_width(regs)
        comparable = [k for k in kit_data if abs(k[4] - width) * ref_dbu <= COMPARABLE_WIDTH_UM + 1e-9]
        if not comparable:
            lines.append(f"{name}: no kit cell within one site of its width "
                         f"({width * ref_dbu:.3f} um): none can equal it")
            print(f"geom_xor: cell {i} of {len(a.ours)} {name}: no kit cell of a comparable width "
                  f"({time.time() - t0:.1f} s)", flush=True)
            continue
        best = None  # (total, kitname, placement, per-layer)
        # Sum of |area differences| is a lower bound of the XOR area: try the
        # likeliest kit cells first and skip those that cannot beat the best so far.
        order = sorted(comparable, key=lambda k: sum(abs(x - y) for x, y in zip(areas, k[2])))
        for kname, kregs, kareas, kbox, _ in order:
            bound = sum(abs(x - y) for x, y in zip(areas, kareas))
            if best is not None and bound >= best[0]:
                break
            for label, t in placements(kbox, obox):
                per = []
                total = 0
                for o, k in zip(regs, kregs):
                    x = (o ^ k.transformed(t)).area()
                    per.append(x)
                    total += x
                    if best is not None and total >= best[0]:
                        break
                if best is None or total < best[0]:
                    best = (total, kname, label, per)
        um2 = (ref_dbu ** 2)
        total, kname, label, per = best
        detail = ", ".join(f"{n} {v * um2:.4f}" for (n, _, _), v in zip(LAYERS, per))
        own = sum(areas) * um2
        lines.append(f"{name}: closest {kname} of {len(comparable)} within one site of its width "
                     f"({label}) XOR {total * um2:.4f} um^2 of own {own:.4f} um^2 [{detail}]")
        print(f"geom_xor: cell {i} of {len(a.ours)} {name}: closest {kname} XOR "
              f"{total * um2:.4f} um^2 ({time.time() - t0:.1f} s)", flush=True)
        if total == 0:
            copies.append(f"{name} ({path}) equals kit cell {kname} ({label}) on all compared layers")

    os.makedirs(os.path.dirname(os.path.abspath(a.report)), exist_ok=True)
    tmp = a.report + ".tmp"
    with open(tmp, "w") as f:
        f.write("\n".join(lines) + "\n")
        for c in copies:
            f.write("COPY: " + c + "\n")
    os.replace(tmp, a.report)
    for c in copies:
        print("geom_xor: FAIL: " + c)
    if copies:
        return 1
    print(f"geom_xor: PASS: no cell equals a kit cell; report {a.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
