#!/bin/sh
set -eu

fail() {
  echo "error: $*" >&2
  exit 1
}

root=${ROOT:-$(cd "$(dirname "$0")/.." && pwd)}
[ -f "$root/rtl/leoci_encoder.sv" ] || fail "no project at $root (rtl/leoci_encoder.sv missing)"
root=$(cd "$root" && pwd)

for tool in make yosys openroad sta klayout python3; do
  command -v $tool >/dev/null || fail "$tool is not installed"
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the flow"
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/ihp-sg13g2" ] || fail "PDK_ROOT does not hold ihp-sg13g2"

out=$root/build/flow
rm -rf "$out"
mkdir -p "$out/sta"

# flow
# make runs in the output folder so that nothing is written into FLOW_HOME
echo "flow: make finish in $out"
if ! make -C "$out" -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$root/flow/config.mk" ROOT="$root" \
  WORK_HOME="$out" FLOW_VARIANT=base NUM_CORES=2 \
  finish >"$out/make.log" 2>&1; then
  tail -n 40 "$out/make.log" >&2
  fail "the flow stopped, see $out/make.log"
fi

stage=ihp-sg13g2/leoci_encoder/base
results=$out/results/$stage
reports=$out/reports/$stage
logs=$out/logs/$stage
for file in "$results/6_final.v" "$results/6_final.spef" "$results/6_final.gds" "$results/6_final.odb" \
  "$logs/5_2_route.json" "$logs/6_report.json"; do
  [ -s "$file" ] || fail "the flow left no $file"
done

# one line "name = number" from a log, exactly once
figure() {
  value=$(sed -n "s/^$1 = //p" "$2")
  [ -n "$value" ] || fail "no $1 in $2"
  [ "$(printf '%s\n' "$value" | wc -l)" -eq 1 ] || fail "$1 appears more than once in $2"
  printf '%s\n' "$value" | grep -Eq '^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$' || fail "$1 in $2 is not a number: $value"
  printf '%s\n' "$value"
}

# timing, one corner at a time
lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
figures=$out/sta/figures.txt
: >"$figures"
for corner in slow fast; do
  case $corner in
    slow) liberty=$lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  [ -f "$liberty" ] || fail "no $liberty"
  log=$out/sta/$corner.log
  if ! STA_LIBERTY=$liberty STA_NETLIST=$results/6_final.v STA_SPEF=$results/6_final.spef \
    STA_SDC=$root/flow/leoci_encoder.sdc \
    sta -no_init -no_splash -exit "$root/flow/sta.tcl" >"$log" 2>&1; then
    tail -n 20 "$log" >&2
    fail "sta stopped at the $corner corner, see $log"
  fi

  # sta goes on after most errors, and check_setup reports as warnings
  if grep -Eq '^(Error|Warning)' "$log"; then
    grep -E '^(Error|Warning)' "$log" >&2
    fail "sta reported problems at the $corner corner, see $log"
  fi

  for name in setup_slack hold_slack; do
    value=$(figure ${name}_ns "$log")
    echo "${name}_${corner}_ns = $value" >>"$figures"
  done
  for name in slew_violations capacitance_violations fanout_violations; do
    value=$(figure $name "$log")
    echo "${name}_$corner = $value" >>"$figures"
  done
done
worst=$(awk '/^(setup|hold)_slack_/ { if (n == 0 || $3 < low) low = $3; n++ }
  END { if (n == 4) printf "%.4f\n", low }' "$figures")
[ -n "$worst" ] || fail "four slack figures expected in $figures"

# routing and size from the flow's metrics
metric() {
  python3 -c '
import json, sys
data = json.load(open(sys.argv[1]))
if sys.argv[2] not in data:
    sys.exit("no %s in %s" % (sys.argv[2], sys.argv[1]))
value = data[sys.argv[2]]
if isinstance(value, bool) or not isinstance(value, (int, float)):
    sys.exit("%s in %s is not a number" % (sys.argv[2], sys.argv[1]))
print(value)
' "$1" "$2" || fail "metric $2 unreadable"
}
route_violations=$(metric "$logs/5_2_route.json" detailedroute__route__drc_errors)
if [ -f "$reports/5_route_drc.rpt" ]; then
  listed=$(grep -c '^violation type' "$reports/5_route_drc.rpt" || true)
  [ "$listed" -eq "$route_violations" ] ||
    fail "5_route_drc.rpt lists $listed violations and the metrics $route_violations"
elif [ "$route_violations" -ne 0 ]; then
  fail "the router counted $route_violations violations and wrote no report"
fi
cells=$(metric "$logs/6_report.json" finish__design__instance__count__stdcell)
area=$(metric "$logs/6_report.json" finish__design__instance__area__stdcell)

echo "cells = $cells"
echo "cell_area_um2 = $area"
cat "$figures"
echo "worst_slack_ns = $worst"
echo "route_violations = $route_violations"
