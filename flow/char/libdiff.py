#!/usr/bin/env python3
"""How far two Liberty files of this library differ: for every kind of entry (a table's
name under its group, or a simple numeric attribute), the largest change between the two
files, relative to the old value and absolute, with where it is. For a characterisation
change: how much the committed Liberty moved.

usage: libdiff.py OLD.lib NEW.lib
Exit 0; 2 when a file cannot be read or the two do not hold the same entries."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import liberty  # noqa: E402


def entries(g, path=()):
    """(kind, place, values) of every numeric table and attribute under group g."""
    name = g.kind + "(" + ",".join(g.args) + ")"
    if g.kind == "timing":  # a pin has several: name them by type and related pin
        name = f"timing({g.attrs.get('timing_type', 'combinational')},{g.attrs.get('related_pin', '')})"
    here = path + (name,)
    for k, v in g.attrs.items():
        if isinstance(v, str):
            try:
                yield k, here, [float(v)]
            except ValueError:
                pass
        elif k == "values":
            yield f"{g.kind}", here, liberty.nums(",".join(v))
    for s in g.groups:
        yield from entries(s, here)


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__.split("\n\n")[1])
    try:
        old, new = (liberty.parse(p) for p in sys.argv[1:])
    except (OSError, liberty.LibertyError) as e:
        print(f"libdiff: {e}", file=sys.stderr)
        return 2
    a = {(k, p): v for k, p, v in entries(old)}
    b = {(k, p): v for k, p, v in entries(new)}
    if a.keys() != b.keys():
        gone, added = sorted(a.keys() - b.keys()), sorted(b.keys() - a.keys())
        print(f"libdiff: entries differ: {len(gone)} only in {sys.argv[1]}, {len(added)} only in {sys.argv[2]}"
              f" (first: {(gone or added)[0]})", file=sys.stderr)
        return 2
    worst = {}
    for key, va in a.items():
        vb = b[key]
        if len(va) != len(vb):
            print(f"libdiff: {key}: {len(va)} values against {len(vb)}", file=sys.stderr)
            return 2
        for i, (x, y) in enumerate(zip(va, vb)):
            d = abs(y - x)
            r = d / abs(x) if x else (0.0 if d == 0 else float("inf"))
            w = worst.setdefault(key[0], {"abs": (0.0, None), "rel": (0.0, None)})
            if d > w["abs"][0]:
                w["abs"] = (d, (key[1], i, x, y))
            if r > w["rel"][0]:
                w["rel"] = (r, (key[1], i, x, y))
    print(f"| entry | largest change | where | old -> new | largest relative | where | old -> new |")
    print("|---|---|---|---|---|---|---|")
    for kind in sorted(worst):
        cells = []
        for m in ("abs", "rel"):
            v, at = worst[kind][m]
            if at is None:
                cells += ["0" if m == "abs" else "0 %", "", ""]
                continue
            place, i, x, y = at
            where = "/".join(p for p in place[1:] if not p.startswith("internal_power()"))
            cells += [f"{v:.4g}" if m == "abs" else f"{100 * v:.3g} %", f"{where}[{i}]", f"{x:.6g} -> {y:.6g}"]
        print(f"| {kind} | " + " | ".join(cells) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
