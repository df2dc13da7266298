#!/usr/bin/env python3
"""OpenSTA reads each Liberty file and times a path through a chain of one of its
single-input cells; then, for every flop of the file, a register-to-register path
(flop -> inverter chain -> the same flop) whose setup check must use the flop's
CLK->Q arc and its library setup time, and whose hold check its hold time. Fails if sta
cannot read the file or report the paths.
usage: char_sta.py LIB.lib... (scratch in $BUILD/char_checks/sta)"""
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.join(os.environ.get("REPO", "."), "flow", "char"))
import liberty  # noqa: E402
sys.path.insert(0, os.path.join(os.environ.get("REPO", "."), "flow", "machine"))
import hang_guard  # noqa: E402

N = 4  # chain length


def check(path, scratch):
    lib = liberty.parse(path)
    name = lib.args[0]
    cell = None
    for cname, c in liberty.cells(lib).items():
        ins = [p.args[0] for p in c.sub("pin") if p.attrs.get("direction") == "input"]
        outs = [p.args[0] for p in c.sub("pin") if p.attrs.get("direction") == "output"]
        if len(ins) == 1 and len(outs) == 1 and liberty.arcs(lib, c):
            cell, a, y = cname, ins[0], outs[0]
            break
    if cell is None:
        return f"{path}: no single-input cell with a timing arc to build a chain from"
    os.makedirs(scratch, exist_ok=True)
    v = os.path.join(scratch, "chain.v")
    with open(v, "w") as f:
        f.write("module chain (a, y);\n  input a;\n  output y;\n")
        f.write("".join(f"  wire n{i};\n" for i in range(1, N)))
        for i in range(N):
            src = "a" if i == 0 else f"n{i}"
            dst = "y" if i == N - 1 else f"n{i + 1}"
            f.write(f"  {cell} u{i} (.{a}({src}), .{y}({dst}));\n")
        f.write("endmodule\n")
    tcl = os.path.join(scratch, "sta.tcl")
    with open(tcl, "w") as f:
        f.write(f"read_liberty {os.path.abspath(path)}\nread_verilog {v}\nlink_design chain\n"
                "create_clock -name vclk -period 10\n"
                "set_input_delay 0 -clock vclk [get_ports a]\nset_output_delay 0 -clock vclk [get_ports y]\n"
                "set_input_transition 0.1 [get_ports a]\nset_load 0.005 [get_ports y]\n"
                "report_checks -path_delay max -digits 4\n")
    try:
        p = hang_guard.run(["sta", "-no_splash", "-exit", tcl], f"sta on {tcl}", capture_output=True, text=True)
    except OSError as e:
        return f"{path}: cannot run sta ({e})"
    out = p.stdout + p.stderr
    with open(os.path.join(scratch, "sta.log"), "w") as f:
        f.write(out)
    errs = [ln for ln in out.splitlines() if re.search(r"\b(Error|Warning)\b", ln)]
    if p.returncode != 0 or errs:
        return f"{path}: sta failed (exit {p.returncode}): {errs[0] if errs else out.strip()[-200:]}"
    m = re.search(r"^\s*(-?[0-9.]+)\s+data arrival time", out, re.M)
    if not m or "slack" not in out:
        return f"{path}: sta printed no timed path (see {scratch}/sta.log)"
    arrival = float(m.group(1))
    missing = [f"u{i}/{y}" for i in range(N) if f"u{i}/{y} ({cell})" not in out]
    if missing:
        return f"{path}: path does not go through {' '.join(missing)}"
    if not arrival > 0:
        return f"{path}: data arrival time {arrival} is not positive"
    print(f"{name}: {N} x {cell} chain, arrival {arrival:.4f} ns")
    for fname, fc in liberty.cells(lib).items():
        if not fc.sub("ff"):
            continue
        err = flop_path(path, name, fname, fc, cell, a, y, scratch)
        if err:
            return err
    return None


def flop_path(path, name, fname, fc, inv, a, y, scratch):
    ff = fc.one("ff")
    clk, d = ff.attrs["clocked_on"].strip('"'), ff.attrs["next_state"].strip('"')
    q = [p.args[0] for p in fc.sub("pin") if p.attrs.get("direction") == "output"
         and p.attrs.get("function", "").strip('"') == ff.args[0]][0]
    asyncs = [ff.attrs[k].strip('"!') for k in ("clear", "preset") if k in ff.attrs]
    ties = "".join(f", .{p}(1'b1)" for p in asyncs)
    v = os.path.join(scratch, f"{fname}.v")
    with open(v, "w") as f:
        f.write("module regpath (clk, d, q);\n  input clk, d;\n  output q;\n  wire q0, n1, n2;\n")
        f.write(f"  {fname} r0 (.{clk}(clk), .{d}(d), .{q}(q0){ties});\n")
        f.write(f"  {inv} u0 (.{a}(q0), .{y}(n1));\n  {inv} u1 (.{a}(n1), .{y}(n2));\n")
        f.write(f"  {fname} r1 (.{clk}(clk), .{d}(n2), .{q}(q){ties});\nendmodule\n")
    tcl = os.path.join(scratch, f"{fname}.tcl")
    with open(tcl, "w") as f:
        f.write(f"read_liberty {os.path.abspath(path)}\nread_verilog {v}\nlink_design regpath\n"
                "create_clock -name clk -period 5 [get_ports clk]\nset_input_transition 0.1 [all_inputs]\n"
                "set_input_delay 0 -clock clk [get_ports d]\nset_output_delay 0 -clock clk [get_ports q]\n"
                "report_checks -from [get_pins r0/" + clk + "] -to [get_pins r1/" + d + "] -path_delay max -digits 4\n"
                "report_checks -from [get_pins r0/" + clk + "] -to [get_pins r1/" + d + "] -path_delay min -digits 4\n")
    try:
        p = hang_guard.run(["sta", "-no_splash", "-exit", tcl], f"sta on {tcl}", capture_output=True, text=True)
    except OSError as e:
        return f"{path}: cannot run sta ({e})"
    out = p.stdout + p.stderr
    with open(os.path.join(scratch, f"{fname}.log"), "w") as f:
        f.write(out)
    errs = [ln for ln in out.splitlines() if re.search(r"\b(Error|Warning)\b", ln)]
    if p.returncode != 0 or errs:
        return f"{path}: sta failed on the {fname} register path (exit {p.returncode}): {errs[0] if errs else out.strip()[-200:]}"
    need = ["library setup time", "library hold time", f"r0/{q} ({fname})", f"r1/{d} ({fname})"]
    miss = [x for x in need if x not in out]
    if miss:
        return f"{path}: {fname} register path: sta report lacks {miss} (see {scratch}/{fname}.log)"
    m = re.search(r"^\s*(-?[0-9.]+)\s+-?[0-9.]+\s+library setup time", out, re.M)
    setup = float(m.group(1)) if m else float("nan")
    print(f"{name}: {fname} -> 2 x {inv} -> {fname}, setup check uses library setup time {setup:.4f}")
    return None


def main():
    if len(sys.argv) < 2:
        print("usage: char_sta.py LIB.lib...", file=sys.stderr)
        return 2
    base = os.path.join(os.environ.get("BUILD", "build"), "char_checks", "sta")
    bad = 0
    for path in sys.argv[1:]:
        try:
            err = check(path, os.path.join(base, os.path.splitext(os.path.basename(path))[0]))
        except liberty.LibertyError as e:
            err = str(e)
        if err:
            print("FAIL " + err)
            bad += 1
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(hang_guard.exit_on_fault(main))
