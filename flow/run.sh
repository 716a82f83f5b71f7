#!/usr/bin/env bash
# The logic through the stock OpenROAD flow, then its figures: violations, setup_slack_ns,
# hold_slack_ns. Run from the project's root; builds in build/flow.
set -euo pipefail

root=$(pwd)
work=$root/build/flow
design=sky130hd/alacount_logic/base
: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow}"
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"

# Yosys' abc can hang on a long TMPDIR, so the flow gets a fresh short one.
tmp=$(env -u TMPDIR mktemp -d)
trap 'rm -rf "$tmp"' EXIT

rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)
if ! (cd "$work" && TMPDIR=$tmp make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES=2 > flow.log 2>&1); then
  tail -40 "$work/flow.log"
  echo "the flow failed (build/flow/flow.log)"
  exit 1
fi
echo "flow time: $(( $(date +%s) - start )) s"

results=$work/results/$design
reports=$work/reports/$design
logs=$work/logs/$design
for f in "$results/6_final.odb" "$results/6_final.spef" "$results/6_final.gds" "$reports/5_route_drc.rpt" "$logs/5_2_route.json"; do
  [[ -s $f || $f == */5_route_drc.rpt && -e $f ]] || { echo "missing report: ${f#$root/}"; exit 1; }
done

# Each corner timed on its own from the final database and its extracted parasitics, with
# the committed constraints, and the antennas checked on the final routing.
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
cat > "$work/final_checks.tcl" <<TCL
define_corners slow fast
read_liberty -corner slow $liberty/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $results/6_final.odb
read_spef $results/6_final.spef
read_sdc $root/flow/alacount_logic.sdc
set_propagated_clock [all_clocks]
check_setup -verbose
foreach corner {slow fast} {
  foreach side {max min} {
    puts "corner \$corner \$side"
    report_checks -scenes \$corner -path_delay \$side -format slack_only
  }
}
check_antennas
TCL
openroad -exit -no_init "$work/final_checks.tcl" > "$work/final_checks.log" 2>&1 \
  || { tail -20 "$work/final_checks.log"; echo "the final checks failed"; exit 1; }
checks=$work/final_checks.log

# an unconstrained path would be missing from the slacks
if grep -q '^Warning' "$checks"; then
  grep -A3 '^Warning' "$checks"
  echo "the constraints leave paths out (build/flow/final_checks.tcl)"
  exit 1
fi

# worst slack of every path group, each corner and side
worst() {
  awk -v want="corner $1 $2" '
    /^corner / { on = ($0 == want); next }
    on && $NF ~ /^-?[0-9]+([.][0-9]+)?$/ { if (n++ == 0 || $NF < w) w = $NF }
    END { if (n) print w }' "$checks"
}
for corner in slow fast; do
  for side in max min; do
    value=$(worst $corner $side)
    [[ -n $value ]] || { echo "no $side slack at $corner in build/flow/final_checks.log"; exit 1; }
    printf -v "slack_${corner}_${side}" %s "$value"
  done
  echo "$corner corner: setup slack $(eval echo \$slack_${corner}_max) ns, hold slack $(eval echo \$slack_${corner}_min) ns"
done

# routing DRC: the router's report and its metric must agree
drc=$(grep -c 'violation type' "$reports/5_route_drc.rpt" || true)
drc_metric=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' "$logs/5_2_route.json")
[[ $drc == "$drc_metric" ]] || { echo "routing DRC: $drc in the report, $drc_metric in the metrics"; exit 1; }
antenna=$(sed -n 's/.*ANT-0002\] Found \([0-9]*\) net violations.*/\1/p' "$checks" | tail -1)
[[ -n $antenna ]] || { echo "no antenna result in build/flow/final_checks.log"; exit 1; }
echo "routing DRC $drc, antenna nets $antenna"

python3 - "$logs/6_report.json" <<'PY'
import json, sys
m = json.load(open(sys.argv[1]))
print("standard cells %d (%d flip-flops), cell area %.0f um2, core %.0f um2, die %.0f um2" % (
    m["finish__design__instance__count__stdcell"], m["finish__design__instance__count__class:sequential_cell"],
    m["finish__design__instance__area__stdcell"], m["finish__design__core__area"], m["finish__design__die__area"]))
PY

min() { awk -v a="$1" -v b="$2" 'BEGIN { print (a < b ? a : b) }'; }
echo "violations = $(( drc + antenna ))"
echo "setup_slack_ns = $(min "$slack_slow_max" "$slack_fast_max")"
echo "hold_slack_ns = $(min "$slack_slow_min" "$slack_fast_min")"
