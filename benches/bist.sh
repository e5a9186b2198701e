#!/usr/bin/env bash
set -euo pipefail

work="${SIGNOFF_DIR:-build/bist}"
mkdir -p "$work"

cases=(clean stuck_at_0 stuck_at_1 stuck_at_x transition_up coupling_words coupling_bits final_read
       down_read_word_0 several_addresses)

iverilog -g2012 -o "$work/march_tb.vvp" model/retbit_model.sv rtl/march.sv benches/bist/march_tb.sv
iverilog -g2012 -o "$work/reset_tb.vvp" rtl/march.sv benches/bist/reset_tb.sv

# march runs, one simulation and a fresh macro for each case
failures=0
misses=()
for name in "${cases[@]}"; do
  log="$work/march_$name.log"
  if ! vvp -n "$work/march_tb.vvp" "+case=$name" > "$log" 2>&1; then
    cat "$log" >&2
    echo "bist: simulation of case $name failed" >&2
    exit 1
  fi
  if grep -q -i "error" "$log"; then
    cat "$log" >&2
    echo "bist: simulator error in case $name" >&2
    exit 1
  fi
  if grep -q "^run $name: timeout" "$log"; then
    cat "$log" >&2
    echo "bist: case $name timed out" >&2
    exit 1
  fi
  verdicts=$(grep -c -E "^run $name: (ok|wrong,.*)$" "$log" || true)
  if [[ "$verdicts" != 1 ]]; then
    cat "$log" >&2
    echo "bist: case $name printed $verdicts verdicts" >&2
    exit 1
  fi
  cat "$log"
  if ! grep -q "^run $name: ok$" "$log"; then
    failures=$((failures + 1))
    misses+=("$name")
  fi
done

# reset, with Q unknown
log="$work/reset.log"
if ! vvp -n "$work/reset_tb.vvp" > "$log" 2>&1; then
  cat "$log" >&2
  echo "bist: reset simulation failed" >&2
  exit 1
fi
if grep -q -i "error" "$log"; then
  cat "$log" >&2
  echo "bist: simulator error in the reset test" >&2
  exit 1
fi
unknown=$(sed -n -E 's/^unknown_outputs = ([0-9]+)$/\1/p' "$log")
if [[ -z "$unknown" || "$unknown" == *$'\n'* ]]; then
  cat "$log" >&2
  echo "bist: no single unknown_outputs line from the reset test" >&2
  exit 1
fi

if (( failures > 0 )); then
  echo "misses: ${misses[*]}"
fi
echo "failures = $failures"
echo "unknown_outputs = $unknown"
