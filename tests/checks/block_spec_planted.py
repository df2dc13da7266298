#!/usr/bin/env python3
"""block_spec_planted: planted copies of the spec, each with one value one step off, must each
make block_spec fail naming that value, and only it.

usage: block_spec_planted.py [USED.json]   (default $BUILD/block/used.json)

A step is one unit in the last digit the spec writes (10.0 -> 9.9 and 10.1; 10 -> 9 and 11).
Planted: every key of spec/block.txt up and down; for every corner with a Liberty (uses char)
its RC pair moved to each neighbouring kit RC corner, and its VDD and temperature up and down.
Each copy is $BUILD/planted/block_spec/<case>/spec, read by block_spec through SH_SPEC_ROOT;
block_spec compares it with the one real run's used values (no place and route here). Every case
goes through expect_fail.sh: a non-zero exit alone (a crash) is not a catch.
"""
import os
import re
import shutil
import subprocess
import sys
from decimal import Decimal

REPO = os.environ.get("REPO", os.path.abspath(os.path.join(os.path.dirname(__file__), "..", "..")))
BUILD = os.environ.get("BUILD", os.path.join(REPO, "build"))
sys.path.insert(0, os.path.join(REPO, "flow", "spec"))
import spec  # noqa: E402

# The kit's OpenRCX rule sets (rules.openrcx.<pdk>.<rc>.calibre) from least to most wire RC.
RC_ORDER = ("min", "nom", "max")


def steps(text):
    """The value one unit in its last written digit below and above."""
    d = Decimal(text)
    one = Decimal(1).scaleb(d.as_tuple().exponent)
    return [("down", str(d - one)), ("up", str(d + one))]


def neighbours(rc):
    if rc not in RC_ORDER:
        sys.exit(f"block_spec_planted: RC corner {rc!r} is not one of {', '.join(RC_ORDER)}")
    i = RC_ORDER.index(rc)
    return [("rc_" + r, r) for r in (RC_ORDER[i - 1:i] if i else ()) + RC_ORDER[i + 1:i + 2]]


def replace_column(path, first, col, new):
    """spec file `path` with column `col` of the row whose first column is `first` set to `new`."""
    with open(path) as f:
        lines = f.readlines()
    for i, ln in enumerate(lines):
        body = re.split(r"[#|]", ln, 1)[0]
        cols = list(re.finditer(r"\S+", body))
        if cols and cols[0].group() == first:
            m = cols[col]
            lines[i] = ln[:m.start()] + new + ln[m.end():]
            with open(path, "w") as f:
                f.writelines(lines)
            return
    sys.exit(f"block_spec_planted: {path}: no row {first}")


def plant(case, file, first, col, new):
    root = os.path.join(BUILD, "planted", "block_spec", case)
    shutil.rmtree(root, ignore_errors=True)
    shutil.copytree(os.path.join(REPO, "spec"), os.path.join(root, "spec"))
    if file:
        replace_column(os.path.join(root, "spec", file), first, col, new)
    return root


def block_spec(root, used, expect_fail_key=None):
    cmd = [sys.executable, os.path.join(REPO, "tests", "checks", "block_spec.py"), used]
    if expect_fail_key:
        # The key named, and no other difference.
        cmd = ["bash", os.path.join(REPO, "tests", "checks", "expect_fail.sh"),
               "-p", f"^block_spec: {re.escape(expect_fail_key)}: ",
               "-p", r"^block_spec: 1 difference\(s\)", "--"] + cmd
    p = subprocess.run(cmd, env=dict(os.environ, SH_SPEC_ROOT=root), capture_output=True, text=True)
    return p.returncode, p.stdout + p.stderr


def main(argv):
    used = argv[0] if argv else os.path.join(BUILD, "block", "used.json")
    s = spec.load()
    rc, out = block_spec(plant("unchanged", None, None, None, None), used)
    if rc != 0:
        print(out, end="")
        print("block_spec_planted: block_spec fails on an unchanged copy of the spec; nothing to plant against")
        return 1
    cases = []
    for key, (value, _) in s.block.items():
        for way, v in steps(value):
            cases.append((f"{key}_{way}", "block.txt", key, 1, value, v, key))
    for c in s.corners_for("char"):
        for tag, r in neighbours(c.rc):
            cases.append((f"{c.name}_{tag}", "corners.txt", c.name, 4, c.rc, r, f"{c.name} rc"))
        row = next(r for _, r, _ in spec.rows(os.path.join(s.dir, "corners.txt"), 7) if r[0] == c.name)
        for col, field in ((2, "temp"), (3, "vdd")):
            for way, v in steps(row[col]):
                cases.append((f"{c.name}_{field}_{way}", "corners.txt", c.name, col, row[col], v, f"{c.name} {field}"))
    missed = []
    for case, file, first, col, old, new, key in cases:
        rc, out = block_spec(plant(case, file, first, col, new), used, key)
        verdict = "caught" if rc == 0 else "NOT caught"
        print(f"block_spec_planted: {file} {first} {old} -> {new}: {verdict}")
        if rc != 0:
            print("  " + out.strip().replace("\n", "\n  "))
            missed.append(case)
    if missed:
        print(f"block_spec_planted: {len(missed)} of {len(cases)} planted values not caught: {' '.join(missed)}")
        return 1
    print(f"block_spec_planted: all {len(cases)} planted values caught, each named")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
