#!/usr/bin/env bash
# A damaged copy of the product for a planted fault: copies the named top-level folders of the
# repository to DEST (made afresh) and applies PATCH there (patch -p1). The patch is a deliberate
# test bug, described in its first lines; the product itself has no option that plants one.
# usage: patched_copy.sh PATCH DEST DIR...      (DIR: flow, tool, spec, ... of this repository)
# Exit 2 with one line when a folder is missing or the patch does not apply (a check that cannot
# run fails).
set -uo pipefail
patchfile=${1:?usage: patched_copy.sh PATCH DEST DIR...}; dest=${2:?usage: patched_copy.sh PATCH DEST DIR...}; shift 2
[ $# -gt 0 ] || { echo "patched_copy: no folder to copy"; exit 2; }
repo=${REPO:-$(pwd)}
[ -f "$patchfile" ] || { echo "patched_copy: $patchfile: patch missing"; exit 2; }
patchfile=$(cd "$(dirname "$patchfile")" && pwd)/$(basename "$patchfile")
rm -rf "$dest"; mkdir -p "$dest" || exit 2
for d in "$@"; do
  [ -d "$repo/$d" ] || { echo "patched_copy: $repo/$d: folder missing"; exit 2; }
  cp -r "$repo/$d" "$dest/" || exit 2
done
out=$(cd "$dest" && patch -p1 --forward --batch -r - <"$patchfile" 2>&1) \
  || { echo "patched_copy: $patchfile: does not apply to a copy of this tree ($(echo "$out" | tail -1))"; exit 2; }
