#!/usr/bin/env bash
# Trim logic testbench in Icarus, run from the project root
set -euo pipefail

run_dir="${SIGNOFF_DIR:-build/sar_bench}"
mkdir -p "$run_dir"

iverilog -g2012 -s sar_bench -o "$run_dir/sar_bench.vvp" \
  rtl/trim_sar.sv model/kernbalance.sv benches/sar_bench.sv

vvp -n "$run_dir/sar_bench.vvp" | tee "$run_dir/sar_bench.log"

# A run cut short prints no figures, which must not read as a pass.
grep -q '^failures = [0-9]' "$run_dir/sar_bench.log"
grep -q '^reset_unknowns = [0-9]' "$run_dir/sar_bench.log"

# CPU time of this run, for the CI table
sed 's/.*) //' /proc/$$/stat | awk -v tick="$(getconf CLK_TCK)" '{printf "cpu_s = %.2f\n", ($12 + $13 + $14 + $15) / tick}'
