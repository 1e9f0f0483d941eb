#!/usr/bin/env bash
# Controller through the stock OpenROAD flow
set -euo pipefail
ROOT=$(cd "$(dirname "$0")/.." && pwd)
WORK=${FLOW_WORK:-$ROOT/build/flow}
: "${FLOW_HOME:?FLOW_HOME is not set}"
mkdir -p "$WORK"
cd "$WORK"
export TMPDIR=/tmp   # yosys-abc hangs where TMPDIR is long
NUM_CORES=${NUM_CORES:-$(nproc)}   # a NUM_CORES already set (a core share) is kept
export NUM_CORES

# Run the flow
log=$WORK/flow.log
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$ROOT/flow/config.mk" FLOW_DIR="$ROOT/flow" \
      WORK_HOME="$WORK" >"$log" 2>&1; then
  tail -n 40 "$log" >&2
  echo "flow: the OpenROAD flow failed (log $log)" >&2
  exit 1
fi
res=$WORK/results/ihp-sg13g2/elbow_rail_ctrl/base
logs=$WORK/logs/ihp-sg13g2/elbow_rail_ctrl/base
for f in "$res/6_final.odb" "$res/6_final.spef" "$res/6_final.v" "$logs/5_2_route.log"; do
  [ -s "$f" ] || { echo "flow: missing $f" >&2; exit 1; }
done

# The router prints its count after every iteration; the last one is the routed result.
viol=$(grep -o 'Number of violations = [0-9]*' "$logs/5_2_route.log" | tail -n 1 | grep -o '[0-9]*$' || true)
[ -n "$viol" ] || { echo "flow: no violation count in 5_2_route.log" >&2; exit 1; }
echo "route_violations = $viol"

# Flops and clock gates in the routed netlist, by the kit's cell names (df*, sdf*: the flops;
# lgcp: the latch clock gate)
flops=$(grep -cE '^\s*sg13g2_s?df[a-z]*_[0-9]+ ' "$res/6_final.v" || true)
gates=$(grep -cE '^\s*sg13g2_lgcp_[0-9]+ ' "$res/6_final.v" || true)
[ "${flops:-0}" -gt 0 ] || { echo "flow: no flop found in 6_final.v" >&2; exit 1; }
echo "flops = $flops"
echo "clock_gates = ${gates:-0}"

plat=$FLOW_HOME/platforms/ihp-sg13g2/lib
# Time each corner alone, with only its Liberty loaded
sta_corner() {  # $1 = liberty file; prints the worst of setup and hold slack in ns
  openroad -no_init -exit <<TCL 2>&1 | tee -a "$WORK/sta.log" | sed -n 's/^SLACK //p'
read_db $res/6_final.odb
read_liberty $1
read_sdc $ROOT/flow/constraint.sdc
read_spef $res/6_final.spef
set_propagated_clock [all_clocks]
# worst_slack_cmd answers in seconds
set s [sta::worst_slack_cmd max]
set h [sta::worst_slack_cmd min]
puts "SLACK [expr {min(\$s, \$h) * 1e9}]"
TCL
}
: > "$WORK/sta.log"
slow=$(sta_corner "$plat/sg13g2_stdcell_slow_1p08V_125C.lib")
fast=$(sta_corner "$plat/sg13g2_stdcell_fast_1p32V_m40C.lib")
for v in "$slow" "$fast"; do
  [[ $v =~ ^-?[0-9.]+(e[-+]?[0-9]+)?$ ]] || { echo "flow: unreadable slack '$v' (see $WORK/sta.log)" >&2; exit 1; }
done
echo "slack_slow_ns = $slow"
echo "slack_fast_ns = $fast"

# Report power at the typical corner, first with the flow's default activity, then with the
# activity of steady regulation at 50 uA: the routed netlist runs in the loop model, so every net
# of it is annotated. The Total row holds internal, switching, leakage, total (W) and share.
vcd=$WORK/steady_50ua.vcd
python3 "$ROOT/model/logic_bench.py" --netlist "$res/6_final.v" --vcd "$vcd" --out "$WORK/logic" >/dev/null \
  || { echo "flow: the loop model wrote no activity" >&2; exit 1; }
[ -s "$vcd" ] || { echo "flow: missing $vcd" >&2; exit 1; }
power() {  # $1 = extra Tcl before report_power; prints the total in uW
  openroad -no_init -exit <<TCL 2>&1 | tee -a "$WORK/sta.log" | awk '$1 == "Total" && NF >= 5 {printf "%.4g", $5 * 1e6}'
read_db $res/6_final.odb
read_liberty $plat/sg13g2_stdcell_typ_1p20V_25C.lib
read_sdc $ROOT/flow/constraint.sdc
read_spef $res/6_final.spef
set_propagated_clock [all_clocks]
$1
report_power
TCL
}
pw_default=$(power "")
pw=$(power "read_vcd -scope elbow_rail_loop/dut $vcd")
for v in "$pw_default" "$pw"; do
  [[ $v =~ ^[0-9.]+(e[-+]?[0-9]+)?$ ]] || { echo "flow: unreadable power '$v' (see $WORK/sta.log)" >&2; exit 1; }
done
# every net of the netlist must have taken its activity from the run, not the ports alone
pins=$(grep -o 'Annotated [0-9]* pin activities' "$WORK/sta.log" | tail -n 1 | grep -o '[0-9]*' || true)
[ -n "$pins" ] && [ "$pins" -gt 100 ] || { echo "flow: the activity reached ${pins:-no} pins (see $WORK/sta.log)" >&2; exit 1; }
echo "logic_power_default_uw = $pw_default"
echo "activity_pins = $pins"
echo "logic_power_uw = $pw"
