#!/usr/bin/env bash
# Planted faults for report_indep.py: each case writes a damaged copy of a report under
# $BUILD/planted/report/CASE/ and runs the check on it through expect_fail.sh, which passes only
# when the check fails and prints the reason named here.
# usage: report_indep_planted.sh CASE [REPORT]
#   double           cs_dfbbp_1's hold D rise multiplied by 2          (REPORT default doc/report.md)
#   swap_clk2q       csl_dfbbp_1's CLK->Q rise and fall cells swapped  (REPORT default doc/report.md)
#   swap_static      dfrtp_1's static least and greatest cells swapped (REPORT default doc/report.md)
#   no_supply_table  the typical corner's Supply current table removed: exit 2 naming the table
#                    (REPORT default tests/cases/report/sample_report.md)
set -euo pipefail
case_=${1:?usage: report_indep_planted.sh CASE [REPORT]}
SH_TYPICAL=$(python3 flow/spec/spec.py corners --role typical)
export SH_TYPICAL
if [ "$case_" = no_supply_table ]; then src=${2:-tests/cases/report/sample_report.md}; else src=${2:-doc/report.md}; fi
d=${BUILD:-build}/planted/report/$case_
mkdir -p "$d"
python3 - "$case_" "$src" "$d/report.md" <<'PY'
# DELIBERATE TEST BUG: this code damages a copy of the report on purpose (a planted fault for
# tests/checks/report_indep.py); the copy is written under build/planted/report/ only.
import os, re, sys
case, src, dst = sys.argv[1:]
CORNER = "## " + os.environ["SH_TYPICAL"]
try:
    lines = open(src).read().split("\n")
except OSError as e:
    sys.exit(f"report_indep_planted: {src}: cannot read ({e.strerror})")


def cells(ln):
    return [c.strip() for c in ln.strip().strip("|").split("|")]


def section():
    s = next((i for i, ln in enumerate(lines) if ln.strip() == CORNER), None)
    if s is None:
        sys.exit(f"report_indep_planted: {src}: no section '{CORNER}' to damage")
    e = next((i for i in range(s + 1, len(lines)) if re.match(r"##\s", lines[i])), len(lines))
    return s, e


def table(title):
    """(heading line, first and last line of the subsection) of '### title' in the section."""
    s, e = section()
    h = next((i for i in range(s, e) if lines[i].strip() == f"### {title}"), None)
    if h is None:
        sys.exit(f"report_indep_planted: {src}: no table '### {title}' to damage")
    end = next((i for i in range(h + 1, e) if lines[i].startswith("#")), e)
    return h, end


def locate(title, flop, col):
    h, end = table(title)
    rows = [i for i in range(h + 1, end) if lines[i].strip().startswith("|")]
    head = cells(lines[rows[0]])
    if col not in head:
        sys.exit(f"report_indep_planted: {src}: '### {title}' has no column '{col}' to damage")
    hit = [i for i in rows[2:] if cells(lines[i])[0] == flop]
    if len(hit) != 1:
        sys.exit(f"report_indep_planted: {src}: '### {title}' has {len(hit)} rows {flop}")
    return hit[0], head.index(col)


def set_cell(i, k, text):
    c = cells(lines[i])
    c[k] = text
    lines[i] = "| " + " | ".join(c) + " |"


def swap(title, flop, a, b):
    i, ka = locate(title, flop, a)
    _, kb = locate(title, flop, b)
    c = cells(lines[i])
    if c[ka] == c[kb] or "-" in (c[ka], c[kb]):
        sys.exit(f"report_indep_planted: {src}: {flop} '{a}' / '{b}' ({c[ka]} / {c[kb]}): nothing to swap")
    set_cell(i, ka, c[kb])
    set_cell(i, kb, c[ka])


if case == "double":
    i, k = locate("Setup and hold (ps)", "cs_dfbbp_1", "hold D rise")
    t = cells(lines[i])[k]
    m = re.fullmatch(r"[-+]?\d*(?:\.(\d*))?", t)
    if not m or t in ("", "-", "0"):
        sys.exit(f"report_indep_planted: {src}: cs_dfbbp_1 hold D rise '{t}': nothing to double")
    set_cell(i, k, f"{2 * float(t):.{len(m.group(1) or '')}f}")
elif case == "swap_clk2q":
    swap("Delays (ps)", "csl_dfbbp_1", "CLK->Q rise", "CLK->Q fall")
elif case == "swap_static":
    swap("Supply current", "dfrtp_1", "static least uA", "static greatest uA")
elif case == "no_supply_table":
    h, end = table("Supply current")
    del lines[h:end]
else:
    sys.exit(f"report_indep_planted: unknown case {case}")
open(dst, "w").write("\n".join(lines))
print(f"report_indep_planted: {case}: damaged copy of {src} in {dst}")
PY
check=(python3 tests/checks/report_indep.py "$d/report.md" --work "$d/work")
case $case_ in
  double)      pats=(-p 'cs_dfbbp_1 hold D rise \(ps\): .*DISAGREES' -p 'report_indep: FAIL: .*cs_dfbbp_1 hold D rise');;
  swap_clk2q)  pats=(-p 'csl_dfbbp_1 CLK->Q rise \(ps\): .*DISAGREES' -p 'csl_dfbbp_1 CLK->Q fall \(ps\): .*DISAGREES');;
  swap_static) pats=(-p 'dfrtp_1 static least \(uA\): .*DISAGREES' -p 'dfrtp_1 static greatest \(uA\): .*DISAGREES');;
  no_supply_table)
    # the check must stop on the input (exit 2), naming the missing table, before simulating
    exec bash tests/checks/expect_fail.sh -p "report_indep: error: .*no table '### Supply current' in section '## $SH_TYPICAL'" \
      -p '^exit 2$' -- bash -c '"$@"; rc=$?; echo "exit $rc"; exit $rc' _ "${check[@]}";;
esac
exec bash tests/checks/expect_fail.sh "${pats[@]}" -- "${check[@]}"
