#!/usr/bin/env bash
# crossings: block benches at the crossing corners
set -u
cd "$(dirname "$0")/.."
OUT=${1:-build/crossings}
JOBS=${2:-3}
# Not part of CI: the configuration lives outside signoff/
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
  # A run that stopped or printed no figure fails, whatever its exit code.
  if [ $rc -ne 0 ] || grep -qiE 'no value|not measured|timestep too small|error' "$out/$name.log"; then
    echo "FAIL $name (rc $rc, $(( t1 - t0 )) s): see $out/$name.log"
    return 1
  fi
  echo "ok   $name ($(( t1 - t0 )) s)"
}
export -f run_one

# Run the long benches first, so the short ones fill the gaps
for b in $BENCHES; do for c in $CORNERS; do echo "$b $c"; done; done |
  xargs -P "$JOBS" -n 2 bash -c 'run_one "$0" "$1" "'"$OUT"'" "'"$CONFIG"'"'
rc=$?

# Collect the figures
echo "== figures"
for b in $BENCHES; do
  for c in $CORNERS; do
    f="$OUT/${b}_${c}.log"
    [ -f "$f" ] && grep -E "^$b $c:" "$f" | sed 's/^/  /'
  done
done
exit $rc
