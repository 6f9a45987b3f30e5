#!/usr/bin/env bash
# logic bench of the sign-off (command, no corners): the Icarus reset test of sar_ctrl, on the RTL
# and on its sky130_fd_sc_hd cell netlist (kit Verilog models, unit delays). Each run prints
# 'unknown_outputs = N' (output bits seen unknown after reset); signoff judges both values.
# Builds in $SIGNOFF_DIR (or a temporary folder); exits non-zero when a compile or a run fails or
# prints no figure. The self-checking bench around the model (figure 'failures') is not here: the
# model is not built.
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
out=${SIGNOFF_DIR:-$(mktemp -d)}
sc=${PDK_ROOT:?PDK_ROOT unset}/sky130A/libs.ref/sky130_fd_sc_hd
cd "$root"
make --no-print-directory -s build/logic/sar_ctrl_cells.v >&2
ivl="iverilog -g2012 -Wall -Wno-timescale"
$ivl -s tb_reset -o "$out/tb_reset.vvp" tests/logic/tb_reset.sv rtl/sar_icg.sv rtl/sar_ctrl.sv >&2
$ivl -Wno-portbind -Wno-implicit -DFUNCTIONAL -DUNIT_DELAY=#1 -s tb_reset -o "$out/gl_reset.vvp" \
  tests/logic/tb_reset.sv build/logic/sar_ctrl_cells.v "$sc/verilog/primitives.v" \
  "$sc/verilog/sky130_fd_sc_hd.v" >&2
for t in tb_reset gl_reset; do
  vvp -n "$out/$t.vvp" > "$out/$t.log"
  line=$(grep -E '^unknown_outputs = [0-9]+$' "$out/$t.log" | tail -1) \
    || { echo "$t: no unknown_outputs line" >&2; exit 1; }
  echo "$line"
done
