#!/usr/bin/env bash
# logic bench of the sign-off (command, no corners): the Icarus reset test of sar_ctrl on the RTL
# and on its sky130_fd_sc_hd cell netlist, as `make logic-reset` runs it (mk/logic.mk). Prints
# each run's 'unknown_outputs = N' line (output bits seen unknown after reset); signoff judges
# both values. Exits non-zero when the build or a run fails, or a log has no such line. The
# self-checking bench around the model (figure 'failures') is not here: the model is not built.
set -euo pipefail
cd "$(dirname "$0")/../.."
rm -f build/logic/tb_reset.log build/logic/gl_reset.log
make --no-print-directory -s logic-reset >&2
for t in tb_reset gl_reset; do
  grep -E '^unknown_outputs = [0-9]+$' "build/logic/$t.log" | tail -1 \
    || { echo "$t: no unknown_outputs line" >&2; exit 1; }
done
