#!/usr/bin/env bash
# LAHSH calibration logic flow
set -euo pipefail

flow_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(dirname "$flow_dir")
work=$root/build/flow
results=$work/work/results/sky130hd/lahsh_cal/base
logs=$work/work/logs/sky130hd/lahsh_cal/base
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
start=$(date +%s)

fail() { echo "flow: FAILED: $*" >&2; exit 1; }

# fresh run, so the layout always follows the RTL
rm -rf "$work/work"
mkdir -p "$work"
echo "flow: synthesis to GDS (log build/flow/flow.log)"
make -C "$FLOW_HOME" DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work/work" \
    > "$work/flow.log" 2>&1 || { tail -20 "$work/flow.log" >&2; fail "ORFS flow"; }

for file in 6_final.odb 6_final.spef 6_final.gds; do
    [[ -s $results/$file ]] || fail "missing $file"
done
[[ -s $logs/5_2_route.json ]] || fail "missing 5_2_route.json"

# routing DRC from the detailed router
drc=$(python3 -c "import json,sys; print(int(json.load(open(sys.argv[1]))['detailedroute__route__drc_errors']))" \
    "$logs/5_2_route.json") || fail "no routing DRC count"
echo "flow: routing DRC errors $drc"

# timing, one corner loaded at a time, 5% derate in the SDC
setup=""
hold=""
antenna=""
electrical=0
for corner in slow:ss_100C_1v60 fast:ff_n40C_1v95; do
    name=${corner%%:*}
    log=$work/sta_$name.log
    echo "flow: timing at $name (${corner#*:})"
    LAHSH_RESULTS=$results LAHSH_LIB=$lib_dir/sky130_fd_sc_hd__${corner#*:}.lib \
    LAHSH_SDC=$flow_dir/constraint.sdc LAHSH_CORNER=$name \
        openroad -exit -no_init "$flow_dir/sta.tcl" > "$log" 2>&1 || fail "timing at $name"
    s=$(awk '/^worst slack max/ {print $4}' "$log")
    h=$(awk '/^worst slack min/ {print $4}' "$log")
    [[ -n $s && -n $h ]] || fail "no slack in $log"
    grep -q "Warning: There" "$log" && fail "unconstrained timing at $name (see $log)"
    echo "flow: $name setup slack $s ns, hold slack $h ns"
    e=$(grep "VIOLATED" "$log" | grep -vc "slack" || true)
    echo "flow: $name max slew, capacitance and fanout violations $e"
    electrical=$(( electrical + e ))
    setup=$(python3 -c "import sys; v=[float(x) for x in sys.argv[1:] if x]; print(min(v))" $setup $s)
    hold=$(python3 -c "import sys; v=[float(x) for x in sys.argv[1:] if x]; print(min(v))" $hold $h)
    if [[ $name == slow ]]; then
        antenna=$(awk '/^sta antenna_nets/ {print $3}' "$log")
    fi
done
[[ -n $antenna ]] || fail "no antenna count"
echo "flow: antenna violations $antenna"
echo "flow: run time $(( $(date +%s) - start )) s"

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "violations = $(( drc + antenna + electrical ))"
