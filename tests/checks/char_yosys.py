#!/usr/bin/env python3
"""Yosys reads each Liberty file and maps tests/cases/char/yosys_map.v to the library
(synth, dfflibmap, abc). Fails if Yosys errors, if any generic cell ($...) is left, or if
the mapped netlist lacks a reset flop (dfrtp) or a set flop (dfstp).
usage: char_yosys.py LIB.lib...   (scratch in $BUILD/char_checks/yosys)"""
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.join(os.environ.get("REPO", os.getcwd()), "flow", "machine"))
import hang_guard  # noqa: E402

DESIGN = os.path.join(os.environ.get("REPO", "."), "tests", "cases", "char", "yosys_map.v")
NEED = ("__dfrtp_1", "__dfstp_1")


def check(path, scratch):
    os.makedirs(scratch, exist_ok=True)
    lib, out = os.path.abspath(path), os.path.join(scratch, "mapped.v")
    script = (f"read_liberty -lib {lib}; read_verilog {os.path.abspath(DESIGN)}; synth -top yosys_map; "
              f"dfflibmap -liberty {lib}; abc -liberty {lib}; opt_clean; stat; write_verilog -noattr {out}")
    env = dict(os.environ, TMPDIR="/tmp")  # yosys-abc hangs with a long TMPDIR
    try:
        p = hang_guard.run(["yosys", "-p", script], f"yosys on {path}", capture_output=True, text=True, env=env)
    except OSError as e:
        return f"{path}: cannot run yosys ({e})"
    with open(os.path.join(scratch, "yosys.log"), "w") as f:
        f.write(p.stdout + p.stderr)
    if p.returncode != 0:
        err = [ln for ln in (p.stdout + p.stderr).splitlines() if "ERROR" in ln]
        return f"{path}: yosys failed: {err[0] if err else 'exit ' + str(p.returncode)}"
    text = open(out).read()
    cells = re.findall(r"^\s*(\S+)\s+\S+\s*\(\s*$", text, re.M)  # "  CELL NAME (" lines
    generic = sorted({c for c in cells if c.startswith("\\$") or c.startswith("$")})
    if generic:
        return f"{path}: unmapped generic cells left: {' '.join(generic)}"
    missing = [n for n in NEED if not any(c.endswith(n) for c in cells)]
    if missing:
        return f"{path}: mapped netlist has no {' '.join(missing)}"
    counts = {}
    for c in cells:
        if c not in ("module", "input", "output", "wire"):
            counts[c] = counts.get(c, 0) + 1
    print(f"{os.path.basename(path)}: " + ", ".join(f"{n} x {c.split('__')[-1]}" for c, n in sorted(counts.items())))
    return None


def main():
    if len(sys.argv) < 2:
        print("usage: char_yosys.py LIB.lib...", file=sys.stderr)
        return 2
    base = os.path.join(os.environ.get("BUILD", "build"), "char_checks", "yosys")
    bad = 0
    for path in sys.argv[1:]:
        err = check(path, os.path.join(base, os.path.splitext(os.path.basename(path))[0]))
        if err:
            print("FAIL " + err)
            bad += 1
    print(f"{len(sys.argv) - 1 - bad} passed, {bad} failed")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(hang_guard.exit_on_fault(main))
