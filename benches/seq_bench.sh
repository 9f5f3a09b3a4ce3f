#!/bin/sh
# Runs from the project's root and prints failures = N for the sequencer inside the macro model.
set -eu

mkdir -p build/seq
iverilog -g2012 -Wall -o build/seq/seq_bench.vvp rtl/sram_seq.sv model/sram_model.sv benches/seq_bench.sv
vvp -n build/seq/seq_bench.vvp > build/seq/seq_bench.log
cat build/seq/seq_bench.log

# A run that ends without its figure has not run.
grep -q '^failures = [0-9][0-9]*$' build/seq/seq_bench.log
