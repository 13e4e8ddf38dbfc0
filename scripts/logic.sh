#!/usr/bin/env bash
set -euo pipefail

run=${SIGNOFF_DIR:?SIGNOFF_DIR must name the run folder}

# Compile and run one testbench, and insist on exactly one line of its figure
bench() {
    local name=$1 figure=$2
    iverilog -g2012 -Wall -o "$run/$name.vvp" rtl/sar_control.sv "benches/logic/$name.sv"
    vvp -n "$run/$name.vvp" > "$run/$name.log"
    cat "$run/$name.log"
    if [ "$(grep -c "^$figure = [0-9][0-9]*\$" "$run/$name.log")" != 1 ]; then
        echo "$name: no single '$figure = N' line in $run/$name.log" >&2
        exit 1
    fi
}

bench sar_control_tb failures
bench reset_test reset_unknown_bits
