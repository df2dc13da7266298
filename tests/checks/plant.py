#!/usr/bin/env python3
"""Makes a damaged copy of the cell folder for a planted-fault test.

  plant.py spacing SRC DST   inv_1: a lone li1 tab 0.11 um left of the input's li1
                             (li.3 is 0.17 um)
  plant.py contact SRC DST   inv_1: the only poly contact (gate node A) becomes
                             plain poly and li1, so A no longer reaches the gates
  plant.py tie_low SRC DST   cbl_inv_1: the only poly contact of the load pfet's gate (the
                             tie-low node TL, the one pfet with L = 1.10) becomes plain poly
                             and li1, so the load's gate is cut from TL
"""
import re
import shutil
import sys

LIB = "sky130_sh_sc_12t"


def die(msg):
    print(f"plant: error: {msg}", file=sys.stderr)
    sys.exit(1)


def label_rect(text, name):
    m = re.search(r"flabel locali s (-?\d+) (-?\d+) (-?\d+) (-?\d+) .* %s\n" % re.escape(name), text)
    if not m:
        die(f"no li1 label {name}")
    return [int(v) for v in m.groups()]


def add_rects(text, layer, rects):
    body = "".join(f"rect {a} {b} {c} {d}\n" for a, b, c, d in rects)
    return text.replace("<< labels >>", f"<< {layer} >>\n{body}<< labels >>", 1)


def section_rects(text, layer, path):
    m = re.search(r"<< %s >>\n((?:rect .*\n)+)" % layer, text)
    if not m:
        die(f"{path}: no {layer}")
    return m, [tuple(int(v) for v in l.split()[1:]) for l in m.group(1).splitlines()]


def contact_to_plain(text, rect):
    """The poly contact `rect` becomes poly and li1 (the pad stays, the cut is gone)."""
    m = re.search(r"(<< polycont >>\n(?:rect .*\n)*?)rect %d %d %d %d\n" % rect, text)
    text = text[:m.start()] + m.group(1) + text[m.end():]
    text = text.replace("<< polycont >>\n<<", "<<", 1)
    return add_rects(add_rects(text, "poly", [rect]), "locali", [rect])


def main():
    if len(sys.argv) != 4 or sys.argv[1] not in ("spacing", "contact", "tie_low"):
        die("usage: plant.py spacing|contact|tie_low SRC DST")
    kind, src, dst = sys.argv[1:]
    shutil.rmtree(dst, ignore_errors=True)
    shutil.copytree(src, dst)
    cell = f"{LIB}__{'cbl_inv_1' if kind == 'tie_low' else 'inv_1'}"
    path = f"{dst}/{cell}/{cell}.mag"
    text = open(path).read()
    if kind == "spacing":
        a = label_rect(text, "A")
        # A lone li1 tab, wide (li.1) and large (li.6) enough on its own, 0.11 um left of
        # the input's li1: the one rule it breaks is li.3.
        tab = (a[0] - 22 - 34, a[1], a[0] - 22, a[1] + 68)
        text = add_rects(text, "locali", [tab])
    elif kind == "contact":
        _, rects = section_rects(text, "polycont", path)
        if len(rects) != 1:
            die(f"{path}: expected the single poly contact of inv_1, found {len(rects)}")
        text = contact_to_plain(text, rects[0])
    else:
        # The load: the one pfet of L 1.10 um (220 units of 5 nm at magscale 1 2), its gate
        # running down to a single poly contact inside its own width.
        _, loads = section_rects(text, "scpmos", path)
        loads = [r for r in loads if r[2] - r[0] == 220]
        if len(loads) != 1:
            die(f"{path}: expected one pfet of L 1.10 (the load), found {len(loads)}")
        x1, _, x2, _ = loads[0]
        _, cuts = section_rects(text, "polycont", path)
        cuts = [r for r in cuts if x1 <= (r[0] + r[2]) / 2 <= x2]
        if len(cuts) != 1:
            die(f"{path}: expected one poly contact on the load's gate, found {len(cuts)}")
        text = contact_to_plain(text, cuts[0])
    open(path, "w").write(text)


if __name__ == "__main__":
    main()
