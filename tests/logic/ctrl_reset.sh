#!/bin/bash
# Icarus reset test of the controller; prints unknown_outputs = N (0 when no output is unknown
# after reset). Exits non-zero when the compile or the run fails or prints no figure.
set -euo pipefail
ROOT="$(cd "$(dirname "$0")/../.." && pwd)"
OUT="$ROOT/build/logic"
mkdir -p "$OUT"
iverilog -g2012 -o "$OUT/ctrl_reset.vvp" "$ROOT/tests/logic/ctrl_reset_tb.sv" "$ROOT/rtl/elbow_rail_ctrl.sv" "$ROOT/rtl/elbow_rail_cg.sv"
vvp -n "$OUT/ctrl_reset.vvp" | tee "$OUT/ctrl_reset.log"
grep -q '^unknown_outputs = [0-9]' "$OUT/ctrl_reset.log"
