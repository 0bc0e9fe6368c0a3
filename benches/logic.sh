#!/bin/sh
# compiles and runs one of the logic benches in Icarus; usage: logic.sh logic_tb|logic_reset
set -eu

folder=${SIGNOFF_DIR:-build/logic}
mkdir -p "$folder"

case "$1" in
    logic_tb)
        sources="rtl/wacmul_model.sv rtl/wacmul_core_model.sv rtl/wacmul_dac_model.sv rtl/wacmul_integ_model.sv
                 rtl/wacmul_comp_model.sv rtl/wacmul_cal.sv rtl/wacmul_clock_gate.sv benches/logic_tb.sv" ;;
    logic_reset)
        sources="rtl/wacmul_cal.sv rtl/wacmul_clock_gate.sv benches/logic_reset_tb.sv" ;;
    *)
        echo "logic.sh: unknown bench $1" >&2
        exit 2 ;;
esac

iverilog -g2012 -Wall -o "$folder/$1" $sources
vvp -n "$folder/$1"
