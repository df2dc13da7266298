#!/usr/bin/env bash
# block_drc_klayout.sh [LYRDB]: the kit KLayout deck (feol, beol, offgrid) found nothing.
db=${1:-$BUILD/block/drc_klayout.lyrdb}
[ -r "$db" ] || { echo "block_drc_klayout: $db: missing (run make block)"; exit 1; }
grep -q '<report-database>' "$db" || { echo "block_drc_klayout: $db: not a KLayout report"; exit 1; }
n=$(grep -c '<item>' "$db")
if [ "$n" != 0 ]; then
  echo "block_drc_klayout: $n items in the block:"
  python3 - "$db" <<'PY'
import sys, re, collections
t = open(sys.argv[1]).read()
for items in re.findall(r"<items>(.*?)</items>", t, re.S):
    c = collections.Counter(re.findall(r"<category>'?([^<']*)'?</category>", items))
    for k, v in c.most_common():
        print(f"  {v} x {k}")
PY
  exit 1
fi
echo "block_drc_klayout: 0 items ($db)"
