#!/usr/bin/env bash
# DELIBERATE TEST BUG: this script writes damaged copies of spec/swings.txt (build/planted/report_swing/)
# on purpose, to show that the report bench fails a reduced-swing flop whose output misses its stated
# level, and passes one just inside it.
# usage: report_swing_planted.sh CASE
#   high_past    csl_dfbbp_1's Q voh_min at the typical corner 1 mV above the report's Q high level: must fail, naming Q
#   low_past     csl_dfbbp_1's Q_N vol_max at the typical corner 1 mV below the report's Q_N low level: must fail, naming Q_N
#   inside       both 1 mV inside the measured levels: must pass
# Only that one row changes: every other cell, pin and corner keeps its stated levels. The levels come
# from the committed doc/report.md (printed to 1 mV, so 1 mV from the printed value is on the named
# side of the measured one). The bench runs one step (held states and levels) of csl_dfbbp_1 at the
# typical corner.
set -euo pipefail
case_=${1:?usage: report_swing_planted.sh CASE}
typical=$(python3 flow/spec/spec.py corners --role typical)
build=${BUILD:-build}
d=$build/planted/report_swing/$case_
rm -rf "$d" && mkdir -p "$d"
cp -r spec "$d/spec"
python3 - "$case_" doc/report.md "$d/spec/swings.txt" "$typical" <<'PY'
import re, sys
case, report, swings, corner = sys.argv[1:]
cell = "csl_dfbbp_1"
try:
    text = open(report).read()
except OSError as e:
    sys.exit(f"report_swing_planted: {report}: cannot read ({e.strerror})")
sec = text.split(f"## {corner}\n", 1)
if len(sec) != 2 or "### Output levels (V)" not in sec[1]:
    sys.exit(f"report_swing_planted: {report}: no Output levels table at {corner}")
body = sec[1].split("### Output levels (V)", 1)[1]
row = next((ln for ln in body.splitlines() if ln.startswith(f"| {cell} |")), None)
if row is None:
    sys.exit(f"report_swing_planted: {report}: no row {cell} in the Output levels table at {corner}")
c = [x.strip() for x in row.strip("|").split("|")]
q_high, qn_low = float(c[1]), float(c[4])
rows = {"high_past": {"Q": ("voh", q_high + 0.001)}, "low_past": {"Q_N": ("vol", qn_low - 0.001)},
        "inside": {"Q": ("voh", q_high - 0.001), "Q_N": ("vol", qn_low + 0.001)}}[case]
out, hit = [], set()
for ln in open(swings).read().splitlines():
    f = ln.split()
    if len(f) == 5 and f[0] == cell and f[1] == corner and f[2] in rows:
        kind, v = rows[f[2]]
        f[3 if kind == "vol" else 4] = f"{v:.3f}"
        ln = "  ".join(f)
        hit.add(f[2])
    out.append(ln)
if hit != set(rows):
    sys.exit(f"report_swing_planted: {swings}: no row {cell} {corner} for {', '.join(sorted(set(rows) - hit))}")
open(swings, "w").write("\n".join(out) + "\n")
print(f"report_swing_planted: {case}: {', '.join(f'{p} {k} {v:.3f}' for p, (k, v) in rows.items())}")
PY
c=sky130_sh_sc_12t__csl_dfbbp_1
bench=(python3 flow/report/bench.py --corner "$typical" --out "$d/result.json" --work "$d/work" --steps 1
       --mirror "$build/ext/sky130_sh_sc_12t__biasmirror_1.pex.spice" --flop "$c=$build/ext/$c.pex.spice")
export SH_SPEC_ROOT=$d
case $case_ in
  high_past) exec bash tests/checks/expect_fail.sh -p "FAIL: .*csl_dfbbp_1 at $typical: Q swings .* at least 1\.[0-9]+ high" -- "${bench[@]}";;
  low_past)  exec bash tests/checks/expect_fail.sh -p "FAIL: .*csl_dfbbp_1 at $typical: Q_N swings .* at most 0\.[0-9]+ low" -- "${bench[@]}";;
  inside)    "${bench[@]}" && echo "report_swing_planted: inside: passed, as it must";;
  *) echo "report_swing_planted: unknown case $case_"; exit 2;;
esac
