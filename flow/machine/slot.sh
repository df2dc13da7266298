#!/usr/bin/env bash
# slot.sh DIR N CMD [ARG...]: run CMD holding one of N slots (lock files DIR/slot<i>), waiting
# for a free one. `make -j` runs jobs side by side on every core; this bounds how many of one
# memory-heavy kind (the layout generator, under 1 GiB each) run at once. Waiting is not
# timed and decides nothing: it only orders the jobs.
set -u
[ $# -ge 3 ] || { echo "usage: slot.sh DIR N CMD [ARG...]" >&2; exit 2; }
dir=$1 n=$2; shift 2
[[ $n =~ ^[1-9][0-9]*$ ]] || { echo "slot.sh: slot count '$n' is not a positive integer" >&2; exit 2; }
mkdir -p "$dir" || exit 2
while :; do
  for ((i = 0; i < n; i++)); do
    exec 9>>"$dir/slot$i"
    if flock -n 9; then
      "$@"
      exit $?
    fi
    exec 9>&-
  done
  sleep 1
done
