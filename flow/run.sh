#!/usr/bin/env bash
# trim_sar through the stock ORFS flow, then its sign-off figures on stdout
set -euo pipefail

root=$(pwd)
flow_dir="$root/flow"
[[ -f "$root/rtl/trim_sar.sv" && -f "$flow_dir/config.mk" ]] || {
  echo "run.sh: start in the project's root" >&2
  exit 1
}

export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
run_dir=${SIGNOFF_DIR:-$root/build/flow/trim_sar}
mkdir -p "$run_dir"
run_dir=$(cd "$run_dir" && pwd)
work="$run_dir/orfs"
rm -rf "$work" "$run_dir"/figures.txt "$run_dir"/final_*.rpt
mkdir -p "$work"

# Tool environment
# CI starts with an empty HOME and no TERM. Yosys's abc hangs without TERM
# when TMPDIR is a long path, so it gets a short one.
export HOME="$run_dir/home"
export XDG_RUNTIME_DIR="$HOME/runtime"
mkdir -p -m 700 "$HOME" "$XDG_RUNTIME_DIR"
export TMPDIR=/tmp
export NUM_CORES=2

# Corners
# The flow repairs at these two and the final report judges them.
platform="$FLOW_HOME/platforms/ihp-sg13g2"
export SLOW_LIB_FILES="$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib"
export FAST_LIB_FILES="$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib"

# Flow
flow_log="$run_dir/flow.log"
if ! make -C "$work" -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work" \
    finish >"$flow_log" 2>&1; then
  tail -n 40 "$flow_log" >&2
  echo "run.sh: the flow failed, see $flow_log" >&2
  exit 1
fi

# Figures
results="$work/results/ihp-sg13g2/trim_sar/base"
report_log="$run_dir/report.log"
if ! RESULTS_DIR="$results" SDC_FILE="$flow_dir/trim_sar.sdc" \
    FIGURES="$run_dir/figures.txt" \
    openroad -no_init -threads "$NUM_CORES" -exit "$flow_dir/report.tcl" \
    >"$report_log" 2>&1; then
  tail -n 20 "$report_log" >&2
  echo "run.sh: the final report failed, see $report_log" >&2
  exit 1
fi

figures="$run_dir/figures.txt"
number='-?[0-9]+\.[0-9]+'
for line in 'violations = [0-9]+' "setup_slack_ns = $number" "hold_slack_ns = $number"; do
  if [[ $(grep -cE "^$line\$" "$figures") -ne 1 ]]; then
    echo "run.sh: no single line '$line' in $figures" >&2
    exit 1
  fi
done
if [[ $(wc -l <"$figures") -ne 3 ]]; then
  echo "run.sh: $figures holds more than the three figures" >&2
  exit 1
fi
cat "$figures"

# CPU time of this run, for the CI table
sed 's/.*) //' /proc/$$/stat | awk -v tick="$(getconf CLK_TCK)" '{printf "cpu_s = %.2f\n", ($12 + $13 + $14 + $15) / tick}'
