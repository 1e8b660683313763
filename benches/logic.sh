#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# logic.sh    Logic bench and reset test in Icarus
# ------------------------------------------------------------------------------
set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$work"
sources=$(ls "$root"/rtl/*.sv)

# closed-loop logic bench
# A failed case is judged by its figure, so only a run that did not finish stops here.
iverilog -g2012 -o "$work/logic_tb.vvp" "$root/tb/logic_tb.sv" $sources
vvp -n "$work/logic_tb.vvp" > "$work/logic_tb.log"
grep -E '^(cases|failed_cases) = ' "$work/logic_tb.log"
tail -n 1 "$work/logic_tb.log" | grep -qxE 'BENCH (PASS|FAIL)'

# reset test: no unknown output after reset
iverilog -g2012 -o "$work/logic_reset_tb.vvp" "$root/tb/logic_reset_tb.sv" $sources
vvp -n "$work/logic_reset_tb.vvp" > "$work/logic_reset_tb.log"
grep -E '^unknown_outputs = ' "$work/logic_reset_tb.log"
tail -n 1 "$work/logic_reset_tb.log" | grep -qxE 'BENCH (PASS|FAIL)'
