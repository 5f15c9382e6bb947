#!/bin/sh
# Builds and runs the tdc_readout bench on a vector file (default: tests/cases/tdc_readout_vectors.txt)
set -eu
root=$(cd "$(dirname "$0")/../.." && pwd)
vectors=${1:-$root/tests/cases/tdc_readout_vectors.txt}
out=${TDC_RTL_BUILD:-$root/build/tdc/rtl}
mkdir -p "$out"
iverilog -g2012 -o "$out/tdc_readout_tb.vvp" "$root/rtl/tdc_readout.sv" "$root/tests/rtl/tdc_readout_tb.sv"
vvp -n "$out/tdc_readout_tb.vvp" +vectors="$vectors" | tee "$out/tdc_readout_tb.log"
grep -q "all match" "$out/tdc_readout_tb.log"
