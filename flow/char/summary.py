#!/usr/bin/env python3
"""Short characterisation report: a cell's delay at the middle point of its tables at the
typical corner (spec/corners.txt), next to the kit cell's delay interpolated at the same slew/load.
usage: summary.py OUT.txt OUR.lib CELL KIT.lib KITCELL   (both Liberty files of that corner)"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import liberty  # noqa: E402
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "spec"))
import spec  # noqa: E402


def delays(lib, cell, slew=None, load=None):
    c = liberty.cells(lib).get(cell)
    if c is None:
        raise liberty.LibertyError(f"no cell {cell} in library {lib.args[0]}")
    arcs = liberty.arcs(lib, c)
    if not arcs:
        raise liberty.LibertyError(f"cell {cell} has no timing arc")
    frm, to, tg = arcs[0]
    rise, fall = liberty.Table(lib, tg.one("cell_rise")), liberty.Table(lib, tg.one("cell_fall"))
    if slew is None:
        slew, load = rise.i1[len(rise.i1) // 2], rise.i2[len(rise.i2) // 2]
    return f"{frm}->{to}", slew, load, rise.at(slew, load), fall.at(slew, load)


def main():
    if len(sys.argv) != 6:
        print(__doc__, file=sys.stderr)
        return 2
    out, ours, cell, kit, kcell = sys.argv[1:]
    try:
        corner = spec.load().typical().name
        arc, slew, load, r, f = delays(liberty.parse(ours), cell)
        karc, _, _, kr, kf = delays(liberty.parse(kit), kcell, slew, load)
    except (liberty.LibertyError, spec.SpecError) as e:
        print(f"summary: {e}", file=sys.stderr)
        return 1
    text = (f"Characterisation summary ({corner}), middle table point: input slew {slew:g} ns, load {load:g} pF\n"
            f"{cell} {arc}: cell_rise {r * 1000:.1f} ps, cell_fall {f * 1000:.1f} ps, mean {(r + f) * 500:.1f} ps"
            f"  [{os.path.basename(ours)}]\n"
            f"{kcell} {karc}: cell_rise {kr * 1000:.1f} ps, cell_fall {kf * 1000:.1f} ps, mean {(kr + kf) * 500:.1f} ps"
            f"  [kit {os.path.basename(kit)}, bilinear interpolation]\n")
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    with open(out + ".tmp", "w") as fh:
        fh.write(text)
    os.replace(out + ".tmp", out)
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
