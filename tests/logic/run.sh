#!/usr/bin/env bash
# Controller reset test and testbench around the model
set -uo pipefail

root=$(pwd)
work=$root/build/logic
parameters=$root/tests/cases/model_tt.args
mkdir -p "$work"
status=0

# Read the model's fitted parameters as plusargs, leaving out the comment lines
plusargs=()
if [[ -r $parameters ]]; then
    mapfile -t plusargs < <(grep -E '^\+[A-Za-z_][A-Za-z0-9_]*=' "$parameters")
fi
if (( ${#plusargs[@]} == 0 )); then
    echo "logic: no model parameters in $parameters (make model-args writes them)"
    status=1
fi

# Run one Icarus simulation and pass its figures on
run() {
    local name=$1 figure=$2 sources=$3
    shift 3
    echo "logic: $name"
    if ! iverilog -g2012 -Wall -o "$work/$name.vvp" rtl/ctrl.sv $sources > "$work/$name.compile.log" 2>&1; then
        cat "$work/$name.compile.log"
        echo "logic: $name does not compile"
        status=1
        return
    fi
    if ! vvp -n "$work/$name.vvp" "$@" > "$work/$name.log" 2>&1; then
        tail -20 "$work/$name.log"
        echo "logic: $name crashed"
        status=1
        return
    fi
    grep -E "^(FAIL|FATAL|unknown|release|first burst|PD released|code [0-9]: [0-9]+ bursts)" "$work/$name.log"
    grep -E "^(samples|bits|ones|entry_ones|checks) = [0-9]+$" "$work/$name.log"
    local line
    line=$(grep -E "^$figure = [0-9]+$" "$work/$name.log" | tail -1)
    if [[ -z $line ]]; then
        echo "logic: $name printed no $figure"
        status=1
        return
    fi
    echo "$line"
}

run reset reset_unknowns tests/logic/ctrl_reset_test.sv

# The model's own testbench is left out, because it is a second top level
model_sources=$(ls model/*.sv | grep -v '/barzel_tb\.sv$' | tr '\n' ' ')
if (( ${#plusargs[@]} > 0 )); then
    run bench failures "$model_sources tests/logic/ctrl_tb.sv" "${plusargs[@]}"
fi
exit $status
