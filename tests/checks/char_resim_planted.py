#!/usr/bin/env python3
"""Planted faults for char_resim, each on a copy of the typical corner's Liberty file (in $BUILD)
that must fail the re-simulation check:
  halved_delay   the first combinational cell_rise table, every value halved;
  halved_clk2q   a flop's CLK->Q cell_rise table, every value halved;
  early_setup    a flop's setup tables lowered by 0.1 ns (optimistic setup)."""
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.join(os.environ.get("REPO", os.getcwd()), "flow", "machine"))
from hang_guard import MACHINE_FAULT_EXIT  # noqa: E402
sys.path.insert(0, os.path.join(os.environ.get("REPO", os.getcwd()), "flow", "spec"))
import spec  # noqa: E402

try:
    src = f"lib/sky130_sh_sc_12t__{spec.load().typical().name}.lib"
except spec.SpecError as e:
    sys.exit(f"char_resim_planted: {e}")
FLOP = "sky130_sh_sc_12t__dfrtp_1"
dst_dir = os.path.join(os.environ.get("BUILD", "build"), "char_planted")
NUM = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
try:
    text = open(src).read()
except OSError as e:
    sys.exit(f"char_resim_planted: {src}: cannot read ({e.strerror})")


def damage(text, pattern, start, f):
    """Apply f to every number in the values() of the first table matching pattern at/after start."""
    m = re.compile(pattern, re.S).search(text, start)
    if not m:
        sys.exit(f"char_resim_planted: {src}: no table matching {pattern!r} to damage")
    new = re.sub(NUM, lambda n: f"{f(float(n.group())):.6g}", m.group(1))
    return text[:m.start(1)] + new + text[m.end(1):]


flop_at = text.find(f'cell ("{FLOP}")')
if flop_at < 0:
    sys.exit(f"char_resim_planted: {src}: no cell {FLOP}")
q_at = text.find('pin ("Q")', flop_at)
d_at = text.find('pin ("D")', flop_at)
comb = r"timing_type : combinational;.*?cell_rise \([^)]*\) \{.*?values\((.*?)\);"
first_comb = re.compile(r'cell \("([^"]+)"\)((?:(?!\n  cell \().)*?)timing_type : combinational;', re.S).search(text)
if not first_comb:
    sys.exit(f"char_resim_planted: {src}: no combinational cell")
faults = {
    "halved_delay": damage(text, comb, 0, lambda v: v / 2),
    "halved_clk2q": damage(text, r"timing_type : rising_edge;.*?cell_rise \([^)]*\) \{.*?values\((.*?)\);", q_at, lambda v: v / 2),
}
early = text
for edge in ("rise_constraint", "fall_constraint"):
    early = damage(early, r"timing_type : setup_rising;.*?" + edge + r" \([^)]*\) \{.*?values\((.*?)\);", d_at, lambda v: v - 0.1)
faults["early_setup"] = early
os.makedirs(dst_dir, exist_ok=True)
rc = 0
for name, t in faults.items():
    if t == text:
        print(f"char_resim_planted: could not plant {name}")
        rc = 1
        continue
    dst = os.path.join(dst_dir, name + ".lib")
    with open(dst, "w") as f:
        f.write(t)
    cell = first_comb.group(1) if name == "halved_delay" else FLOP  # re-simulate the damaged cell only
    got = subprocess.run([sys.executable, "tests/checks/char_resim.py", "--only", cell, dst], capture_output=True, text=True)
    if got.returncode == MACHINE_FAULT_EXIT:  # a hang guard stopped it: neither a catch nor a miss
        print(f"char_resim_planted: {name}: {got.stdout.strip()}")
        sys.exit(MACHINE_FAULT_EXIT)
    if got.returncode == 0:
        print(f"char_resim_planted: re-simulation check passed on {name} (should fail)")
        rc = 1
    else:
        print(f"char_resim_planted: {name} caught")
sys.exit(rc)
