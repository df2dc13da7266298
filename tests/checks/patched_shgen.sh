#!/usr/bin/env bash
# The layout generator built from a copy of tool/ with PATCH (a deliberate test bug, described in
# its first lines) applied: a planted layout fault is a patched copy, never an option of shgen.
# Prints the patched shgen's path. Built once per patch and tool source (a hash of both names
# the folder); checks that need the same patch wait on a lock and share the build.
# usage: patched_shgen.sh PATCH
# Exit 2 with one line when the patch does not apply or the build fails.
set -uo pipefail
patchfile=${1:?usage: patched_shgen.sh PATCH}
repo=${REPO:-$(pwd)}; build=${BUILD:-$repo/build}
[ -f "$patchfile" ] || { echo "patched_shgen: $patchfile: patch missing"; exit 2; }
key=$( { cat "$patchfile"; cd "$repo" && find tool spec -path tool/build -prune -o -type f -print | LC_ALL=C sort | xargs cat; } \
       | sha256sum | cut -c1-16)
dir=$build/planted/tools/$(basename "$patchfile" .patch)-$key
mkdir -p "$build/planted/tools"
exec 9>"$dir.lock"
flock 9
if [ ! -x "$dir/build/shgen" ]; then
  "$repo/tests/checks/patched_copy.sh" "$patchfile" "$dir" tool spec || exit 2
  { cmake -S "$dir/tool" -B "$dir/build" -DCMAKE_BUILD_TYPE=Release && cmake --build "$dir/build" --target shgen -j 2; } \
    >"$dir.log" 2>&1 || { echo "patched_shgen: building $dir failed (see $dir.log)"; rm -rf "$dir/build"; exit 2; }
fi
echo "$dir/build/shgen"
