#!/usr/bin/env python3
"""Planted faults for the func checks: make a damaged copy under build/func_fault/<kind>/,
run the check on it, and pass (exit 0) only if the check reports the failure (exit 1 with
the expected message). An error of the check itself (exit 2) or of making the copy fails.

usage: func_faults.py KIND
  verilog_inv   Verilog copy with inv_1's function inverted (Y = A); func_spice must
                report MISMATCH for inv_1.
  netlist_gate  copy of the extracted inv_1 netlist with the nfet's gate moved from its
                input net to VGND; func_spice must report MISMATCH for inv_1.
  dfbbp_setreset  copy of the extracted netlist of dfbbp_1 with SET_B and RESET_B swapped on
                every device; func_spice must report MISMATCH for dfbbp_1.
  cs_dfbbp_setreset  the same for the CS-CMOS cs_dfbbp_1 (biased from an extracted
                biasmirror_1); func_spice must report MISMATCH for cs_dfbbp_1.
  csl_dfbbp_setreset, cbl_dfbbp_setreset  the same for the CSL and CBL dfbbp_1 (on the hand
                schematic while the cell's layout is pending).
  csl_weak_load, cbl_weak_load  copy of the extracted csl_inv_1 / cbl_inv_1 (its hand schematic
                while its layout is pending) with the load
                pfet (the one device from VPWR to Y) made 4x longer, so its current, and
                with it the high level (the diode's VGS at that current), drops below the
                stated swing; func_spice must report MISMATCH for that cell.
  dfrtp_dclk    copy of the extracted netlist of dfrtp_1 with D and CLK swapped on every
                device; func_spice must report MISMATCH for dfrtp_1.
  ports         Verilog copy with the VBP port dropped from inv_1's port list;
                func_verilog_ports must report it.
  fresh         copy of the committed Verilog with one expression changed;
                func_verilog_fresh must report the difference.
"""
import os
import re
import subprocess
import sys

REPO = os.environ.get("REPO", os.getcwd())
BUILD = os.environ.get("BUILD", os.path.join(REPO, "build"))
LIB = "sky130_sh_sc_12t"
INV = f"{LIB}__inv_1"
CHECKS = os.path.join(REPO, "tests", "checks")
sys.path.insert(0, os.path.join(REPO, "flow", "machine"))
from hang_guard import MACHINE_FAULT_EXIT  # noqa: E402
sys.path.insert(0, os.path.join(REPO, "flow", "spec"))
import spec  # noqa: E402


def die(msg):
    print(f"func_faults: {msg}")
    sys.exit(1)


def read(path):
    try:
        with open(path) as f:
            return f.read()
    except OSError as e:
        die(f"{path}: cannot read ({e.strerror})")


def typical_section():
    try:
        return spec.load().typical().section
    except spec.SpecError as e:
        die(str(e))


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as f:
        f.write(text)


def invert_inv_verilog(text):
    """Inside module INV only, turn every `~A` of an assign into `A`."""
    m = re.search(rf"^module {INV} \(.*?^endmodule", text, re.S | re.M)
    if not m:
        die(f"lib/{LIB}.v: no module {INV}")
    body = m.group(0)
    new = re.sub(r"(assign Y = .*?)~A", r"\1A", body)
    if new == body:
        die(f"lib/{LIB}.v: no 'assign Y = ... ~A' in {INV} to invert")
    return text[:m.start()] + new + text[m.end():]


def drop_inv_vbp(text):
    m = re.search(rf"^module {INV} \(.*?\);", text, re.S | re.M)
    if not m or not re.search(r",\n\s*VBP\n", m.group(0)):
        die(f"lib/{LIB}.v: no VBP port at the end of {INV}'s port list")
    new = re.sub(r",\n\s*VBP\n", "\n", m.group(0))
    return text[:m.start()] + new + text[m.end():]


def move_nfet_gate(text, path):
    lines = text.splitlines()
    for i, ln in enumerate(lines):
        tok = ln.split()
        if tok and tok[0][0] in "Xx" and len(tok) > 5 and "nfet" in tok[5]:
            if tok[2] == "VGND":
                die(f"{path}: nfet gate already on VGND")
            tok[2] = "VGND"
            lines[i] = " ".join(tok)
            return "\n".join(lines) + "\n"
    die(f"{path}: no nfet instance line")


def swap_nets(text, path, a, b):
    """Exchange nets a and b on every device line inside the subckt (the port list stays,
    so the bench, which connects by pin name, drives the swapped wires)."""
    out, n, inside = [], 0, False
    for ln in text.splitlines():
        tok = ln.split()
        if tok and tok[0].lower() == ".subckt":
            inside = True
        elif tok and tok[0].lower() == ".ends":
            inside = False
        elif inside and tok and tok[0][0] in "XxMm":
            new = [b if t == a else a if t == b else t for t in tok]
            if new != tok:
                n += 1
                ln = " ".join(new)
        out.append(ln)
    if not n:
        die(f"{path}: no device on {a} or {b}")
    return "\n".join(out) + "\n"


def weaken_load(text, path):
    """Make every pfet between VPWR and Y (the family's load) 4x longer."""
    out, n = [], 0
    for ln in text.splitlines():
        tok = ln.split()
        if tok and tok[0][0] in "Xx" and len(tok) > 5 and "pfet" in tok[5] and {tok[1], tok[3]} == {"VPWR", "Y"}:
            new = []
            for t in tok:
                m = re.fullmatch(r"(l=)([0-9.eE+-]+)(u?)", t, re.I)
                new.append(f"{m.group(1)}{float(m.group(2)) * 4:g}{m.group(3)}" if m else t)
            if new == tok:
                die(f"{path}: load pfet line without l=: {ln.strip()}")
            n += 1
            ln = " ".join(new)
        out.append(ln)
    if not n:
        die(f"{path}: no pfet between VPWR and Y")
    return "\n".join(out) + "\n"


def dut_netlist(cell):
    """The netlist a fault is planted in: the cell's extraction, or its hand schematic while the
    spec has its layout pending (so no extraction)."""
    if spec.load().cell(cell).has("mag"):
        return os.path.join(BUILD, "ext", f"{cell}.pex.spice")
    return os.path.join(REPO, "cells", cell, f"{cell}.spice")


def run(cmd):
    print("running:", " ".join(cmd), flush=True)
    r = subprocess.run(cmd, cwd=REPO, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    print(r.stdout, end="")
    return r.returncode, r.stdout


def main():
    if len(sys.argv) != 2:
        die("usage: func_faults.py verilog_inv|netlist_gate|dfbbp_setreset|cs_dfbbp_setreset|csl_dfbbp_setreset|"
            "cbl_dfbbp_setreset|csl_weak_load|cbl_weak_load|dfrtp_dclk|ports|fresh")
    kind = sys.argv[1]
    d = os.path.join(BUILD, "func_fault", kind)
    good_v = os.path.join(REPO, "lib", f"{LIB}.v")
    spice = [sys.executable, os.path.join(CHECKS, "func_spice.py"), "--cells", "inv_1",
             "--out", os.path.join(d, "run")]
    if kind == "verilog_inv":
        bad = os.path.join(d, f"{LIB}.v")
        write(bad, invert_inv_verilog(read(good_v)))
        rc, out = run(spice + ["--verilog", bad])
        want = f"MISMATCH {INV}"
    elif kind == "netlist_gate":
        src = os.path.join(BUILD, "ext", f"{INV}.pex.spice")
        bad = os.path.join(d, f"{INV}.pex.spice")
        write(bad, move_nfet_gate(read(src), src))
        rc, out = run(spice + ["--netlist", f"inv_1={bad}"])
        want = f"MISMATCH {INV}"
    elif kind in ("csl_weak_load", "cbl_weak_load"):
        short = kind.split("_")[0] + "_inv_1"
        cell = f"{LIB}__{short}"
        src = dut_netlist(cell)
        bad = os.path.join(d, os.path.basename(src))
        write(bad, weaken_load(read(src), src))
        rc, out = run([sys.executable, os.path.join(CHECKS, "func_spice.py"),
                       "--cells", short, "--out", os.path.join(d, "run"), "--netlist", f"{short}={bad}"])
        want = f"MISMATCH {cell}"
    elif kind in ("dfbbp_setreset", "dfrtp_dclk", "cs_dfbbp_setreset", "csl_dfbbp_setreset", "cbl_dfbbp_setreset"):
        short, a, b = {"dfbbp_setreset": ("dfbbp_1", "SET_B", "RESET_B"),
                       "dfrtp_dclk": ("dfrtp_1", "D", "CLK"),
                       "cs_dfbbp_setreset": ("cs_dfbbp_1", "SET_B", "RESET_B"),
                       "csl_dfbbp_setreset": ("csl_dfbbp_1", "SET_B", "RESET_B"),
                       "cbl_dfbbp_setreset": ("cbl_dfbbp_1", "SET_B", "RESET_B")}[kind]
        cell = f"{LIB}__{short}"
        src = dut_netlist(cell)
        bad = os.path.join(d, os.path.basename(src))
        write(bad, swap_nets(read(src), src, a, b))
        # One corner is enough to catch a swap: the typical one (func_spice names corners by section).
        rc, out = run([sys.executable, os.path.join(CHECKS, "func_spice.py"), "--cells", short,
                       "--corners", typical_section(), "--out", os.path.join(d, "run"),
                       "--netlist", f"{short}={bad}"])
        want = f"MISMATCH {cell}"
    elif kind == "ports":
        bad = os.path.join(d, f"{LIB}.v")
        write(bad, drop_inv_vbp(read(good_v)))
        rc, out = run([sys.executable, os.path.join(CHECKS, "func_verilog_ports.py"), bad])
        want = f"PORTS {INV}"
    elif kind == "fresh":
        bad = os.path.join(d, f"{LIB}.v")
        write(bad, invert_inv_verilog(read(good_v)))
        rc, out = run(["bash", os.path.join(CHECKS, "func_verilog_fresh.sh"), bad])
        want = "differs from a fresh generation"
    else:
        die(f"unknown fault kind {kind}")
    if rc == MACHINE_FAULT_EXIT:  # a hang guard stopped the check: neither a catch nor a miss
        print(f"func_faults: {kind}: machine fault in the check (exit {rc}): not a catch")
        return rc
    if rc == 1 and want in out:
        print(f"func_faults: {kind}: planted fault caught")
        return 0
    die(f"{kind}: planted fault NOT caught (exit {rc}, expected 1 and '{want}')")


if __name__ == "__main__":
    sys.exit(main())
