#!/bin/sh
# Runs from the project's root and prints unknown_outputs = N (output bits of sram_seq).
set -eu

mkdir -p build/seq
iverilog -g2012 -Wall -o build/seq/seq_reset.vvp rtl/sram_seq.sv benches/seq_reset.sv
vvp -n build/seq/seq_reset.vvp > build/seq/seq_reset.log
cat build/seq/seq_reset.log

# A run that ends without its figure has not run.
grep -q '^unknown_outputs = [0-9][0-9]*$' build/seq/seq_reset.log
