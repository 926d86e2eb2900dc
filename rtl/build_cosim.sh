#!/bin/sh
# Counter image for d_cosim (Icarus), loaded by the testmode bench
set -e
cd "$(dirname "$0")/.."
mkdir -p build/cosim
iverilog -g2012 -o build/cosim/counter.vvp rtl/counter.sv
