#!/usr/bin/env bash
# crossings: each block's shortest bench (comp, array) and the whole-IP startup bench, once at each
# crossing corner of benches/crossings.toml (process, temperature and VIN crossed; passives against
# transistors). Not part of CI (the configuration lives outside signoff/). Three runs at a time, one
# ngspice thread each. Each run's folder: $OUT/<bench>_<corner>/ (signoff sim --out); each run's
# printout: $OUT/<bench>_<corner>.log, its wall time in $OUT/<bench>_<corner>.time.
# Exits non-zero if any run failed or gave no figure. Results are written up in doc/crossings.md.
#   usage: bash benches/crossings.sh [OUT] [JOBS]     (defaults build/crossings, 3)
set -u
cd "$(dirname "$0")/.."
OUT=${1:-build/crossings}
JOBS=${2:-3}
CONFIG=benches/crossings.toml
CORNERS="ss_hot_low ff_cold_high ff_hot_low sf fs ff_passives_wcs ss_passives_bcs"
BENCHES="startup comp array"
mkdir -p "$OUT"

run_one() {
  local bench=$1 corner=$2 out=$3 cfg=$4
  local name=${bench}_${corner}
  local t0 t1 rc
  t0=$(date +%s)
  signoff sim "$cfg" "$bench" --corner "$corner" --out "$out/$name" > "$out/$name.log" 2>&1
  rc=$?
  t1=$(date +%s)
  echo "$(( t1 - t0 ))" > "$out/$name.time"
  # a run that stopped or printed no figure fails, whatever the exit code
  if [ $rc -ne 0 ] || grep -qiE 'no value|not measured|timestep too small|error' "$out/$name.log"; then
    echo "FAIL $name (rc $rc, $(( t1 - t0 )) s): see $out/$name.log"
    return 1
  fi
  echo "ok   $name ($(( t1 - t0 )) s)"
}
export -f run_one

# the long runs first, so that the short ones fill the gaps
for b in $BENCHES; do for c in $CORNERS; do echo "$b $c"; done; done |
  xargs -P "$JOBS" -n 2 bash -c 'run_one "$0" "$1" "'"$OUT"'" "'"$CONFIG"'"'
rc=$?

echo "== figures"
for b in $BENCHES; do
  for c in $CORNERS; do
    f="$OUT/${b}_${c}.log"
    [ -f "$f" ] && grep -E "^$b $c:" "$f" | sed 's/^/  /'
  done
done
exit $rc
