#!/usr/bin/env bash
# No result depends on seconds: finds every wall-clock limit written into the flow, the checks,
# the tool or CI, outside the one hang guard (flow/machine/hang_guard.py,
# tool/src/solve/hang_guard.hpp, and reproducible.hpp, which hands that guard to CP-SAT).
# Prints "WALL-CLOCK LIMIT file:line: text" for each and fails if there is any.
# usage: machine_no_wall_limits.sh [DIR_OR_FILE...]   (default: Makefile .ci flow tests tool/src)
set -uo pipefail
cd "${REPO:-.}"
[ $# -gt 0 ] || set -- Makefile .ci flow tests tool/src
# subprocess timeouts, Popen.communicate/wait timeouts, ctest TIMEOUT / --timeout, the coreutils
# `timeout` command, CP-SAT wall limits, hard-coded wall-clock safety nets.
pat='timeout *= *[0-9A-Za-z_]|TIMEOUT +[0-9]|--timeout|(^|[;&|({ ]|\$\()timeout +(-[a-z]+ +)*[0-9]|max_time_in_seconds|time_limit_s *= *[0-9]'
hits=$(grep -rnIE "$pat" "$@" \
  --exclude=hang_guard.py --exclude=hang_guard.hpp --exclude=reproducible.hpp \
  --exclude=machine_no_wall_limits.sh --exclude-dir=__pycache__ \
  $( [ "$*" = "Makefile .ci flow tests tool/src" ] && echo --exclude-dir=machine_planted ) || true)
if [ -n "$hits" ]; then
  while IFS= read -r h; do echo "WALL-CLOCK LIMIT $h"; done <<<"$hits"
  echo "machine_no_wall_limits: $(wc -l <<<"$hits") wall-clock limit(s): bound the work by counts, or use the hang guard"
  exit 1
fi
echo "machine_no_wall_limits: no wall-clock limit outside the hang guard in $*"
