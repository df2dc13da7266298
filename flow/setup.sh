#!/usr/bin/env bash
# Installs what the project needs on a fresh machine of the `chip` kind.
# The EDA tools (magic, netgen, ngspice, klayout, openroad, sta, yosys, iverilog)
# and the PDK come with the machine; this checks them and adds the few packages it lacks.
set -euo pipefail
missing=0
for t in magic netgen ngspice klayout openroad sta yosys iverilog cmake g++ python3; do
  command -v "$t" >/dev/null || { echo "setup: required tool '$t' is not on PATH"; missing=1; }
done
[ -d "${PDK_ROOT:-/opt/pdk}/${PDK:-sky130A}" ] || { echo "setup: PDK not found at ${PDK_ROOT:-/opt/pdk}/${PDK:-sky130A}"; missing=1; }
[ $missing = 0 ] || exit 1
# Python packages the flow imports (klayout for GDS checks, matplotlib for plots).
need=()
python3 -c "import klayout.db" 2>/dev/null || need+=(klayout)
python3 -c "import matplotlib" 2>/dev/null || need+=(matplotlib)
python3 -c "import numpy" 2>/dev/null || need+=(numpy)
if [ ${#need[@]} -gt 0 ]; then
  echo "setup: pip install ${need[*]}"
  python3 -m pip install --quiet "${need[@]}"
fi
echo "setup: ok"
