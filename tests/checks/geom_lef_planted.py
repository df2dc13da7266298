#!/usr/bin/env python3
"""Planted fault for geom_lef.py: a LEF copy with one signal-pin rectangle moved off its shape.

The first RECT of the first signal pin (in LEF order) is moved right in a copy under
$BUILD/faults/geom_lef/, by the first multiple of 0.5 um that takes it clear of every shape of that
pin (a pin with a long wire would still cover a rectangle moved 0.5 um along it); passes only if
geom_lef.py fails and names that pin.
usage: geom_lef_planted.py LEF GDSDIR
"""
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lefparse  # noqa: E402

lef, gdsdir = sys.argv[1], sys.argv[2]
out = os.path.join(os.environ.get("BUILD", "build"), "faults", "geom_lef")
os.makedirs(out, exist_ok=True)
macros = lefparse.parse(lef)
target = next(((m, p, s) for m in macros.values() for p in m.pins.values() if p.use == "SIGNAL"
               for s in p.shapes if s.kind == "RECT"), None)
if target is None:
    sys.exit(f"geom_lef_planted: {lef}: no signal pin with a RECT to move")
m, p, s = target
with open(lef) as f:
    lines = f.read().split("\n")
x0, y0, x1, y1 = s.coords


def clear(dx):
    """The rectangle moved by dx touches no RECT of the pin on its layer."""
    return all(q.kind != "RECT" or q.layer != s.layer or x1 + dx < q.coords[0] or q.coords[2] < x0 + dx
               or y1 < q.coords[1] or q.coords[3] < y0 for q in p.shapes)


dx = next((k * 0.5 for k in range(1, 200) if clear(k * 0.5)), None)
if dx is None:
    sys.exit(f"geom_lef_planted: {lef}: no shift of {m.name} PIN {p.name} clears its shapes")
moved = f"RECT {x0 + dx:.3f} {y0:.3f} {x1 + dx:.3f} {y1:.3f} ;"
indent = lines[s.line - 1][:len(lines[s.line - 1]) - len(lines[s.line - 1].lstrip())]
assert lines[s.line - 1].strip().startswith("RECT"), lines[s.line - 1]
lines[s.line - 1] = indent + moved
bad = os.path.join(out, os.path.basename(lef))
with open(bad, "w") as f:
    f.write("\n".join(lines))
print(f"geom_lef_planted: moved {m.name} PIN {p.name} to '{moved}' in {bad}")
here = os.path.dirname(os.path.abspath(__file__))
r = subprocess.run([sys.executable, os.path.join(here, "geom_lef.py"), bad, gdsdir],
                   capture_output=True, text=True)
print(r.stdout + r.stderr)
ok = r.returncode == 1 and f"{m.name} PIN {p.name} " in r.stdout
print("geom_lef_planted: " + ("PASS: moved pin caught" if ok else f"FAIL: moved pin not caught (exit {r.returncode})"))
sys.exit(0 if ok else 1)
