#!/bin/sh
# Decoder testbench and reset test in Icarus
set -eu

out=${SIGNOFF_DIR:-build/decoder}
mkdir -p "$out"

for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || { echo "decoder: $tool is missing" >&2; exit 1; }
done
echo "decoder: $(iverilog -V 2>&1 | head -1)"

# Compile, run, and insist on the figure line
run() {
    top=$1
    figure=$2
    echo "decoder: compiling $top"
    iverilog -g2012 -Wall -Wno-timescale -o "$out/$top.vvp" -s "$top" rtl/decoder.sv "benches/$top.sv"
    echo "decoder: running $top"
    status=0
    vvp -N "$out/$top.vvp" +cases=tests/cases > "$out/$top.log" 2>&1 || status=$?
    cat "$out/$top.log"
    if [ "$status" -ne 0 ]; then
        echo "decoder: $top stopped with status $status" >&2
        exit 1
    fi
    grep -Eq "^$figure = [0-9]+$" "$out/$top.log" || { echo "decoder: $top printed no $figure" >&2; exit 1; }
}

run decoder_tb failures
run decoder_reset_tb reset_unknowns
