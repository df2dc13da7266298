#!/usr/bin/env python3
"""Planted fault for geom_xor.py: kit cells renamed as ours must be reported as copies.

Builds in $BUILD/faults/geom_xor/ two GDS files: the kit inv_1 copied verbatim under our
inv_1 name, and the kit nand2_1 mirrored in X and shifted (so only the mirrored,
corner-aligned comparison can see it) under our nand2_1 name.  Passes only if geom_xor.py
exits 1 and names both.
usage: geom_xor_planted.py KIT.gds
"""
import os
import subprocess
import sys

import klayout.db as db

kit_path = sys.argv[1]
build = os.environ.get("BUILD", "build")
out = os.path.join(build, "faults", "geom_xor")
os.makedirs(out, exist_ok=True)
kit = db.Layout()
kit.read(kit_path)

plants = [("sky130_fd_sc_hd__inv_1", "sky130_sh_sc_12t__inv_1", db.Trans()),
          ("sky130_fd_sc_hd__nand2_1", "sky130_sh_sc_12t__nand2_1",
           db.Trans(db.Trans.M90, 5000, 700))]
files = []
for src, dst, t in plants:
    ly = db.Layout()
    ly.dbu = kit.dbu
    c = ly.create_cell(dst)
    kc = kit.cell(src)
    if kc is None:
        sys.exit(f"geom_xor_planted: {kit_path}: no cell {src}")
    for li in kit.layer_indexes():
        info = kit.get_info(li)
        dl = ly.layer(info)
        c.shapes(dl).insert(db.Region(kc.begin_shapes_rec(li)).transformed(t))
        # boundary layer of the kit moves with the cell (used as its box)
    path = os.path.join(out, dst + ".gds")
    ly.write(path)
    files.append(path)

here = os.path.dirname(os.path.abspath(__file__))
r = subprocess.run([sys.executable, os.path.join(here, "geom_xor.py"), "--kit", kit_path,
                    "--report", os.path.join(out, "xor.txt")] + files,
                   capture_output=True, text=True)
print(r.stdout + r.stderr)
ok = r.returncode == 1 and all(f"FAIL: {dst} " in r.stdout and f"kit cell {src}" in r.stdout
                               for src, dst, _ in plants)
print("geom_xor_planted: " + ("PASS: both planted copies caught" if ok
                              else f"FAIL: planted copies not caught (exit {r.returncode})"))
sys.exit(0 if ok else 1)
