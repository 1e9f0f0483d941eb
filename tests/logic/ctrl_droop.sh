#!/bin/bash
# Icarus self-checking bench: DROOP raises the code in every mode (tests/logic/ctrl_droop_tb.sv).
# Prints checked_<mode> = N and droop_misses = N. Exits non-zero when the compile or the run
# fails, when no figure is printed, or when a check missed.
set -euo pipefail
ROOT="$(cd "$(dirname "$0")/../.." && pwd)"
RTL="${1:-$ROOT/rtl/elbow_rail_ctrl.sv}"
OUT="$ROOT/build/logic"
mkdir -p "$OUT"
iverilog -g2012 -o "$OUT/ctrl_droop.vvp" "$ROOT/tests/logic/ctrl_droop_tb.sv" "$RTL" 2> "$OUT/ctrl_droop.iverilog.log" \
  || { cat "$OUT/ctrl_droop.iverilog.log"; exit 1; }
vvp -n "$OUT/ctrl_droop.vvp" | tee "$OUT/ctrl_droop.log"
grep -q '^droop_misses = 0$' "$OUT/ctrl_droop.log"
