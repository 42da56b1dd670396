#!/bin/bash
# builds and runs the range_select testbenches under Icarus; exits non-zero only when a bench cannot run
set -u
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
work=${LOGIC_BUILD:-$root/build/logic}
mkdir -p "$work"

total=0
for bench in range_select_tb range_select_reset_tb; do
  if ! iverilog -g2012 -Wall -o "$work/$bench.vvp" -s "$bench" "$root/rtl/range_select.sv" "$here/$bench.sv" \
      > "$work/$bench.build.log" 2>&1; then
    cat "$work/$bench.build.log"
    echo "$bench: build failed" >&2
    exit 1
  fi
  vvp -n "$work/$bench.vvp" > "$work/$bench.log" 2>&1
  grep -v '^failures = ' "$work/$bench.log"
  count=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$work/$bench.log" | tail -1)
  if [ -z "$count" ]; then
    echo "$bench: no result" >&2
    exit 1
  fi
  total=$((total + count))
done

echo "failures = $total"
