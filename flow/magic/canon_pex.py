#!/usr/bin/env python3
"""Puts Magic's extracted netlist with parasitic C into one canonical order, in place.
ext2spice writes the coupling capacitors in hash-table order, which changes from run to
run; the element order changes ngspice's matrix order and so the last digits of every
result, enough to move a bisected setup time by a grid step. Each capacitor's two nodes
are sorted, the capacitor lines sorted by (node, node, value) and renumbered C0, C1, ...
Other lines keep their place. Usage: canon_pex.py FILE.pex.spice"""
import os
import re
import sys

CAP = re.compile(r"^C\d+\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def main():
    if len(sys.argv) != 2:
        print("usage: canon_pex.py FILE.pex.spice", file=sys.stderr)
        return 2
    path = sys.argv[1]
    try:
        lines = open(path).read().split("\n")
    except OSError as e:
        print(f"{path}: cannot read ({e.strerror})", file=sys.stderr)
        return 1
    caps, slots = [], []
    for i, ln in enumerate(lines):
        m = CAP.match(ln)
        if m:
            a, b = sorted((m.group(1), m.group(2)))
            caps.append((a, b, m.group(3)))
            slots.append(i)
    caps.sort()
    for n, (i, (a, b, v)) in enumerate(zip(slots, caps)):
        lines[i] = f"C{n} {a} {b} {v}"
    tmp = path + ".canon.tmp"
    with open(tmp, "w") as f:
        f.write("\n".join(lines))
    os.replace(tmp, path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
