#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# logic.sh    Logic bench around the model, and reset test
# ------------------------------------------------------------------------------
set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$work"
sources=$(ls "$root"/rtl/*.sv)

# ------------------------------------------------------------------------------
# Logic bench, once per line
# ------------------------------------------------------------------------------
# The tt line is the committed model include, and the others are made from
# it, except ss_corner, which the model bench's ss parameters give unchanged.
lines="fast narrow k28 k40 k10 top ss ff ss_k29 ss_k30 ss_k31 k28_narrow k36"
python3 "$root/scripts/logic_lines.py" "$root/model/model_params.svh" "$work/lines" $lines
python3 "$root/scripts/logic_lines.py" "$root/tests/cases/logic_params_ss.svh" "$work/lines" ss_corner
lines="$lines ss_corner"

# A failed case is judged by its figure, so only a run that did not finish stops here.
cases=0
failed=0
listed_missed=0
misses=$root/tests/cases/logic_listed_misses.txt
[ -f "$misses" ]
for line in tt $lines; do
  include=$work/lines/$line
  [ "$line" = tt ] && include=$root/model
  log=$work/logic_tb_$line.log
  iverilog -g2012 -DLOGIC_LINE="\"$line\"" -I"$include" -o "$work/logic_tb_$line.vvp" \
    "$root/model/aegdel_model.sv" "$root/tb/logic_tb.sv" $sources
  vvp -n "$work/logic_tb_$line.vvp" > "$log"
  tail -n 1 "$log" | grep -qxE 'BENCH (PASS|FAIL)'
  grep -qx "line = $line (.*)" "$log"
  line_cases=$(sed -n 's/^cases = \([0-9]\+\)$/\1/p' "$log")
  line_failed=$(sed -n 's/^failed_cases = \([0-9]\+\)$/\1/p' "$log")
  [ -n "$line_cases" ] && [ -n "$line_failed" ] && [ "$line_cases" -gt 0 ]
  grep -E '^missed cases:' "$log" | sed "s/^/$line /" || true
  missed=$(sed -n 's/^missed cases://p' "$log")

  # listed misses leave the count; a listed case that passes is a failure
  for listed in $(awk -v line="$line" '$1 == line { print $2 }' "$misses"); do
    if printf ' %s ' "$missed" | grep -q " $listed "; then
      line_failed=$((line_failed - 1))
      listed_missed=$((listed_missed + 1))
      echo "$line listed miss: $listed"
    else
      line_failed=$((line_failed + 1))
      echo "$line listed miss passes, take it off $misses: $listed"
    fi
  done
  cases=$((cases + line_cases))
  failed=$((failed + line_failed))
done
echo "cases = $cases"
echo "failed_cases = $failed"
echo "listed_misses = $listed_missed"

# ------------------------------------------------------------------------------
# Reset test: no unknown output after reset
# ------------------------------------------------------------------------------
iverilog -g2012 -o "$work/logic_reset_tb.vvp" "$root/tb/logic_reset_tb.sv" $sources
vvp -n "$work/logic_reset_tb.vvp" > "$work/logic_reset_tb.log"
grep -E '^unknown_outputs = ' "$work/logic_reset_tb.log"
tail -n 1 "$work/logic_reset_tb.log" | grep -qxE 'BENCH (PASS|FAIL)'
