#!/usr/bin/env python3
"""Makes a damaged copy of the cell folder for a planted-fault test.

  plant.py spacing SRC DST   inv_1: a lone li1 tab 0.11 um left of the input's li1
                             (li.3 is 0.17 um)
  plant.py contact SRC DST   inv_1: the only poly contact (gate node A) becomes
                             plain poly and li1, so A no longer reaches the gates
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


def main():
    if len(sys.argv) != 4 or sys.argv[1] not in ("spacing", "contact"):
        die("usage: plant.py spacing|contact SRC DST")
    kind, src, dst = sys.argv[1:]
    shutil.rmtree(dst, ignore_errors=True)
    shutil.copytree(src, dst)
    cell = f"{LIB}__inv_1"
    path = f"{dst}/{cell}/{cell}.mag"
    text = open(path).read()
    if kind == "spacing":
        a = label_rect(text, "A")
        # A lone li1 tab, wide (li.1) and large (li.6) enough on its own, 0.11 um left of
        # the input's li1: the one rule it breaks is li.3.
        tab = (a[0] - 22 - 34, a[1], a[0] - 22, a[1] + 68)
        text = add_rects(text, "locali", [tab])
    else:
        m = re.search(r"<< polycont >>\n((?:rect .*\n)+)", text)
        if not m:
            die(f"{path}: no poly contact")
        rects = [tuple(int(v) for v in l.split()[1:]) for l in m.group(1).splitlines()]
        if len(rects) != 1:
            die(f"{path}: expected the single poly contact of inv_1, found {len(rects)}")
        text = text.replace(m.group(0), "")
        text = add_rects(text, "poly", rects)
        text = add_rects(text, "locali", rects)
    open(path, "w").write(text)


if __name__ == "__main__":
    main()
