#!/usr/bin/env bash
# Controller place and route
set -euo pipefail

root=$(pwd)
work=$root/build/flow
results=$work/results/sky130hd/ctrl/base
reports=$work/reports/sky130hd/ctrl/base
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CTRL_ROOT=$root

# Start clean so that every figure comes from this run
rm -rf "$work"
mkdir -p "$work"

# Synthesise the netlist that the transistor benches simulate
echo "flow: synthesising the controller (make ctrl), whose ctrl_flow.v is routed"
make -s ctrl > "$work/synth.log" 2>&1 || {
    cat "$work/synth.log"
    echo "flow: the controller's synthesis failed"
    exit 1
}

# Run the stock flow to the routed layout
echo "flow: synthesis to routing in $work"
start=$(date +%s)
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish > "$work/flow.log" 2>&1 || {
    tail -30 "$work/flow.log"
    echo "flow: the stock flow failed, see $work/flow.log"
    exit 1
}
echo "flow: routed in $(( $(date +%s) - start )) s"
echo "flow: routed cells $(grep -oE "sky130_fd_sc_hd__[a-z0-9_]+" "$results/6_final.v" | grep -cvE "fill|decap|tapvpwr") (fillers, decaps and taps left out)"

# Check the GDS with the flow's KLayout deck on one thread
sed 's/^threads([0-9]*)/threads(1)/' "$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc" > "$work/drc.lydrc"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" KLAYOUT_DRC_FILE="$work/drc.lydrc" drc > "$work/drc.log" 2>&1 || {
    tail -30 "$work/drc.log"
    echo "flow: KLayout DRC failed, see $work/drc.log"
    exit 1
}
test -f "$reports/6_drc_count.rpt" || { echo "flow: no KLayout DRC count"; exit 1; }
klayout_drc=$(cat "$reports/6_drc_count.rpt")
echo "flow: KLayout DRC markers $klayout_drc"

# Count routing DRC markers
drc_report=$reports/5_route_drc.rpt
test -f "$drc_report" || { echo "flow: no routing DRC report"; exit 1; }
drc=$(grep -c "violation type" "$drc_report" || true)
echo "flow: routing DRC markers $drc"

# Time each corner alone
setup=""
hold=""
antenna_worst=0
for corner in slow fast; do
    case $corner in
        slow) lib=$lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
        fast) lib=$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
    esac
    log=$work/report_$corner.log
    CTRL_RESULTS=$results CTRL_LIB=$lib CTRL_CORNER=$corner \
        openroad -no_init -no_splash -exit "$root/flow/report.tcl" > "$log" 2>&1 || {
        tail -20 "$log"
        echo "flow: the $corner report failed"
        exit 1
    }
    corner_setup=$(sed -n 's/^setup_slack_ns = //p' "$log")
    corner_hold=$(sed -n 's/^hold_slack_ns = //p' "$log")
    antenna=$(sed -n 's/^antenna_nets = //p' "$log")
    if [[ -z $corner_setup || -z $corner_hold || -z $antenna ]]; then
        echo "flow: the $corner report has no slack or antenna count"
        exit 1
    fi
    echo "flow: $corner setup $corner_setup ns, hold $corner_hold ns, antenna nets $antenna"
    setup=$(python3 -c "print(min(float(x) for x in '$setup $corner_setup'.split()))")
    hold=$(python3 -c "print(min(float(x) for x in '$hold $corner_hold'.split()))")
    (( antenna > antenna_worst )) && antenna_worst=$antenna
done

echo "violations = $(( drc + klayout_drc + antenna_worst ))"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
