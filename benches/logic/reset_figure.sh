#!/usr/bin/env bash
# Reset figure of sar_ctrl
set -euo pipefail
cd "$(dirname "$0")/../.."

# run the Icarus reset test on the RTL and the kit-cell netlist
rm -f build/logic/tb_reset.log build/logic/gl_reset.log
make --no-print-directory -s logic-reset >&2

# print each run's figure; a log without one fails
for t in tb_reset gl_reset; do
  grep -E '^unknown_outputs = [0-9]+$' "build/logic/$t.log" | tail -1 \
    || { echo "$t: no unknown_outputs line" >&2; exit 1; }
done
