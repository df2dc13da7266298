#!/usr/bin/env python3
"""Planted fault for char_resim: a copy of the tt Liberty file (in $BUILD) whose first
cell_rise table has every value halved must fail the re-simulation check."""
import os
import re
import subprocess
import sys

src = "lib/sky130_sh_sc_12t__tt_025C_1v80.lib"
dst_dir = os.path.join(os.environ.get("BUILD", "build"), "char_planted")
try:
    text = open(src).read()
except OSError as e:
    sys.exit(f"char_resim_planted: {src}: cannot read ({e.strerror})")
m = re.search(r"cell_rise \([^)]*\) \{.*?values\((.*?)\);", text, re.S)
if not m:
    sys.exit(f"char_resim_planted: {src}: no cell_rise table to damage")
halved = re.sub(r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?", lambda n: f"{float(n.group()) / 2:.6g}", m.group(1))
os.makedirs(dst_dir, exist_ok=True)
dst = os.path.join(dst_dir, "halved_delay.lib")
with open(dst, "w") as f:
    f.write(text[:m.start(1)] + halved + text[m.end(1):])
rc = subprocess.run([sys.executable, "tests/checks/char_resim.py", dst]).returncode
if rc == 0:
    sys.exit("char_resim_planted: re-simulation check passed on a halved delay table (should fail)")
print("char_resim_planted: halved delay table caught")
