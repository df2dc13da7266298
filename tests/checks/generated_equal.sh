#!/usr/bin/env bash
# Committed generated files (.mag, LEF, Liberty, CDL, READMEs, the comparison report) must equal what
# `make` just regenerated in the work tree. The committed text is read from git HEAD, or
# from OVERRIDE_ROOT/<path> where that file exists (planted-fault test). Not the Verilog
# (lib/*.v): func_verilog_fresh compares the committed one with a fresh generation, and no
# check repeats another's work.
# usage: generated_equal.sh [OVERRIDE_ROOT]
set -uo pipefail
repo=${REPO:-$(pwd)}; cd "$repo" || exit 1
override=${1:-}
git rev-parse HEAD >/dev/null 2>&1 || { echo "generated_equal: $repo is not a git checkout with a commit"; exit 1; }
files=$(git ls-files 'cells/*/*.mag' 'lib/*.lef' 'lib/*.lib' 'lib/*.cdl' 'cells/*/README.md' 'doc/library.md' 'doc/report.md')
[ -n "$files" ] || { echo "generated_equal: no committed generated files found"; exit 1; }
fail=0; n=0
for f in $files; do
  n=$((n+1))
  [ -f "$f" ] || { echo "generated_equal: $f: committed but not regenerated"; fail=1; continue; }
  if [ -n "$override" ] && [ -f "$override/$f" ]; then committed=$(cat "$override/$f"; echo x)
  else committed=$(git show "HEAD:$f"; echo x); fi
  now=$(cat "$f"; echo x)
  if [ "$committed" != "$now" ]; then
    echo "generated_equal: $f: regenerated file differs from the committed one"; fail=1
  fi
done
[ $fail -eq 0 ] && echo "generated_equal: $n committed generated files equal their regenerated text"
exit $fail
