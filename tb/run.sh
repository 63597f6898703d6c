#!/usr/bin/env bash
# Logic bench and reset test of the trim search, built and run in the folder given
set -euo pipefail
out=${1:?usage: tb/run.sh FOLDER}
mkdir -p "$out"

# build
iverilog -g2012 -Wall -s sar_bench -o "$out/sar_bench.vvp" tb/trim_model.sv tb/sar_bench.sv rtl/sar.sv
iverilog -g2012 -Wall -s sar_reset_test -o "$out/sar_reset_test.vvp" tb/sar_reset_test.sv rtl/sar.sv

# run
vvp -n "$out/sar_bench.vvp" | tee "$out/sar_bench.log"
vvp -n "$out/sar_reset_test.vvp" | tee "$out/sar_reset_test.log"

# exactly one figure line from each
test "$(grep -c '^failures = [0-9]\+$' "$out/sar_bench.log")" = 1 || { echo "run.sh: sar_bench printed no single failures line" >&2; exit 1; }
test "$(grep -c '^unknown_outputs = [0-9]\+$' "$out/sar_reset_test.log")" = 1 || { echo "run.sh: sar_reset_test printed no single unknown_outputs line" >&2; exit 1; }
