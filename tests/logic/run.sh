#!/usr/bin/env bash
# Controller reset test and testbench
set -uo pipefail

root=$(pwd)
work=$root/build/logic
mkdir -p "$work"
status=0

# Run one Icarus simulation and pass its figure on
run() {
    local name=$1 figure=$2
    shift 2
    echo "logic: $name"
    if ! iverilog -g2012 -Wall -o "$work/$name.vvp" rtl/ctrl.sv "$@" > "$work/$name.compile.log" 2>&1; then
        cat "$work/$name.compile.log"
        echo "logic: $name does not compile"
        status=1
        return
    fi
    if ! vvp -n "$work/$name.vvp" > "$work/$name.log" 2>&1; then
        tail -20 "$work/$name.log"
        echo "logic: $name crashed"
        status=1
        return
    fi
    grep -E "^(FAIL|unknown|release|PD released)" "$work/$name.log"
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
run bench failures tests/logic/ctrl_tb.sv
exit $status
