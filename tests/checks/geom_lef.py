#!/usr/bin/env python3
"""LEF-against-layout check.

For every MACRO of the LEF and its GDS (GDSDIR/<macro>.gds):
  - the set of macros equals the set of GDS files;
  - ORIGIN and FOREIGN offset are 0 0, FOREIGN names the cell;
  - SIZE equals the prBoundary (235/4), which sits at the origin;
  - every PIN PORT shape is covered by drawn shapes of its layer, and the connected drawn
    shape under it carries a label with the pin's name on that layer's label purposes;
  - PIN and OBS shapes lie inside the layout's extent;
  - drawn routing-layer shapes (li1, met1, ...) are all covered by PIN or OBS shapes of the
    macro, so a router sees every piece of metal in the cell;
  - every pin labelled in the GDS is a PIN of the macro.
usage: geom_lef.py [--report OUT.txt] LEF GDSDIR
"""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lefparse  # noqa: E402
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "flow", "spec"))
import spec  # noqa: E402

try:
    import klayout.db as db
except ImportError:
    sys.exit("geom_lef: python module klayout.db is not installed (run make setup)")

# LEF layer -> (drawn GDS layers, label GDS layers, routing layer?)
# pwell is not drawn in sky130 cells: its pin shape (122/16) stands for it, as in the kit.
LAYERS = {
    "nwell": ([(64, 20)], [(64, 5), (64, 16)], False),
    "pwell": ([(64, 44), (122, 16)], [(64, 59), (122, 16)], False),
    "li1": ([(67, 20)], [(67, 5), (67, 16)], True),
    "met1": ([(68, 20)], [(68, 5), (68, 16)], True),
    "met2": ([(69, 20)], [(69, 5), (69, 16)], True),
    "met3": ([(70, 20)], [(70, 5), (70, 16)], True),
    "met4": ([(71, 20)], [(71, 5), (71, 16)], True),
    "met5": ([(72, 20)], [(72, 5), (72, 16)], True),
}
PRBOUNDARY = (235, 4)


def die(msg):
    print("geom_lef: " + msg, file=sys.stderr)
    sys.exit(2)


def region(ly, cell, layers):
    r = db.Region()
    for l, d in layers:
        li = ly.find_layer(l, d)
        if li is not None:
            r += db.Region(cell.begin_shapes_rec(li))
    r.merge()
    return r


def labels(ly, cell, layers):
    """[(text, Point)] on the given layers."""
    out = []
    for l, d in layers:
        li = ly.find_layer(l, d)
        if li is None:
            continue
        it = cell.begin_shapes_rec(li)
        while not it.at_end():
            s = it.shape()
            if s.is_text():
                t = s.text.transformed(it.trans())
                out.append((t.string, db.Point(t.x, t.y)))
            it.next()
    return out


def lef_region(shape, dbu):
    v = [round(c / dbu) for c in shape.coords]
    if shape.kind == "RECT":
        return db.Region(db.Box(min(v[0], v[2]), min(v[1], v[3]), max(v[0], v[2]), max(v[1], v[3])))
    return db.Region(db.Polygon([db.Point(v[k], v[k + 1]) for k in range(0, len(v), 2)]))


def fmt(r, dbu):
    return str(r.bbox().to_dtype(dbu))


def check_macro(m, gds_path, lef_path):
    errs = []
    where = f"{lef_path}:{m.line} MACRO {m.name}"
    ly = db.Layout()
    try:
        ly.read(gds_path)
    except Exception as e:
        die(f"{gds_path}: cannot read GDS ({str(e).splitlines()[0]})")
    cell = ly.cell(m.name)
    if cell is None:
        return [f"{gds_path}: no cell named {m.name}"]
    dbu = ly.dbu
    if m.origin is None or any(abs(c) > 1e-9 for c in m.origin):
        errs.append(f"{where}: ORIGIN {m.origin} is not 0 0 (layout origin is the cell corner)")
    if m.foreign is None or m.foreign[0] != m.name or any(abs(c) > 1e-9 for c in m.foreign[1]):
        errs.append(f"{where}: FOREIGN {m.foreign} is not '{m.name} 0 0'")
    pr = region(ly, cell, [PRBOUNDARY])
    if pr.is_empty():
        errs.append(f"{gds_path}: no prBoundary {PRBOUNDARY[0]}/{PRBOUNDARY[1]}")
    elif m.size is None:
        errs.append(f"{where}: no SIZE")
    else:
        b = pr.bbox()
        want = db.Box(0, 0, round(m.size[0] / dbu), round(m.size[1] / dbu))
        if pr.count() != 1 or not pr[0].is_box() or b != want:
            errs.append(f"{where}: SIZE {m.size[0]:.3f} BY {m.size[1]:.3f} at 0 0 but prBoundary is "
                        f"{fmt(pr, dbu)}")
    extent = db.Region(cell.bbox())

    # Pins: covered by drawn shapes, label of the same name on the connected shape.
    cover = {}
    drawn_cache, label_cache = {}, {}
    for p in m.pins.values():
        if not p.shapes:
            errs.append(f"{lef_path}:{p.line} {m.name} PIN {p.name}: no PORT shapes")
        for s in p.shapes:
            tag = f"{lef_path}:{s.line} {m.name} PIN {p.name} {s.layer} {s.kind} {' '.join(f'{c:.3f}' for c in s.coords)}"
            if s.layer not in LAYERS:
                errs.append(f"{tag}: layer {s.layer} unknown to this check")
                continue
            drawn_l, label_l, _ = LAYERS[s.layer]
            if s.layer not in drawn_cache:
                drawn_cache[s.layer] = region(ly, cell, drawn_l)
                label_cache[s.layer] = labels(ly, cell, label_l)
            drawn = drawn_cache[s.layer]
            r = lef_region(s, dbu)
            cover.setdefault(s.layer, db.Region())
            cover[s.layer] += r
            if not (r - extent).is_empty():
                errs.append(f"{tag}: extends outside the layout extent {cell.dbbox()}")
            miss = r - drawn
            if not miss.is_empty():
                errs.append(f"{tag}: not covered by drawn {s.layer} "
                            f"({miss.area() * dbu * dbu:.4f} um^2 uncovered, around {fmt(miss, dbu)})")
                continue
            under = drawn.interacting(r)
            names = [t for t, pt in label_cache[s.layer] if any(poly.inside(pt) for poly in under.each())]
            if p.name not in names:
                errs.append(f"{tag}: the {s.layer} shape under it carries no label '{p.name}'"
                            + (f" (labels there: {', '.join(sorted(set(names)))})" if names else ""))
    for s in m.obs:
        r = lef_region(s, dbu)
        if s.layer in LAYERS:
            cover.setdefault(s.layer, db.Region())
            cover[s.layer] += r
        if not (r - extent).is_empty():
            errs.append(f"{lef_path}:{s.line} {m.name} OBS {s.layer} {s.kind} "
                        f"{' '.join(f'{c:.3f}' for c in s.coords)}: extends outside the layout extent {cell.dbbox()}")

    # Routing metal the LEF does not show.
    for lname, (drawn_l, label_l, routing) in LAYERS.items():
        if not routing:
            continue
        hidden = region(ly, cell, drawn_l) - cover.get(lname, db.Region())
        if not hidden.is_empty():
            errs.append(f"{where}: drawn {lname} not in any PIN or OBS ({hidden.area() * dbu * dbu:.4f} um^2, "
                        f"around {fmt(hidden, dbu)})")

    # Labelled pins of the layout must be LEF pins.
    all_labels = set()
    for lname, (_, label_l, _) in LAYERS.items():
        all_labels |= {t for t, _ in labels(ly, cell, label_l)}
    for t in sorted(all_labels - set(m.pins)):
        errs.append(f"{gds_path}: pin label '{t}' has no PIN in {where}")
    return errs


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--report")
    ap.add_argument("lef")
    ap.add_argument("gdsdir")
    a = ap.parse_args()
    try:
        macros = lefparse.parse(a.lef)
    except lefparse.LefError as e:
        die(str(e))
    if not os.path.isdir(a.gdsdir):
        die(f"{a.gdsdir}: GDS folder not found")
    if not macros:
        die(f"{a.lef}: no MACRO")
    gds = {f[:-4] for f in os.listdir(a.gdsdir) if f.endswith(".gds")}
    errs = []
    try:
        want = [c.name for c in spec.load().cells if c.has("lef")]
    except spec.SpecError as e:
        die(str(e))
    for n in want:
        if n not in macros:
            errs.append(f"{a.lef}: no MACRO {n}, but spec/cells.txt says its LEF view is built")
    for n in sorted(gds - set(macros)):
        errs.append(f"{a.gdsdir}/{n}.gds: no MACRO {n} in {a.lef}")
    names = sorted(macros)
    lines = []
    for k, n in enumerate(names, 1):
        if n not in gds:
            errs.append(f"{a.lef}:{macros[n].line} MACRO {n}: no {a.gdsdir}/{n}.gds")
            continue
        e = check_macro(macros[n], os.path.join(a.gdsdir, n + ".gds"), a.lef)
        shapes = sum(len(p.shapes) for p in macros[n].pins.values())
        status = "ok" if not e else f"{len(e)} error(s)"
        print(f"geom_lef: cell {k} of {len(names)} {n}: {len(macros[n].pins)} pins, {shapes} pin shapes, "
              f"{len(macros[n].obs)} OBS shapes: {status}", flush=True)
        lines.append(f"{n}: {status}")
        errs += e
    for e in errs:
        print("geom_lef: ERROR: " + e)
    if a.report:
        os.makedirs(os.path.dirname(os.path.abspath(a.report)), exist_ok=True)
        with open(a.report + ".tmp", "w") as f:
            f.write("\n".join(lines + ["ERROR: " + e for e in errs]) + "\n")
        os.replace(a.report + ".tmp", a.report)
    if errs:
        print(f"geom_lef: FAIL: {len(errs)} error(s)")
        return 1
    print(f"geom_lef: PASS: {len(names)} macros agree with their layouts")
    return 0


if __name__ == "__main__":
    sys.exit(main())
