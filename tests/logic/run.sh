#!/usr/bin/env bash
# Sequencer logic bench and reset test
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
rtl=${1:-$root/rtl/sequencer.sv}
out=${2:-$root/build/logic}
mkdir -p "$out"

# Compile both benches from source
echo "logic: compiling $(basename "$rtl")"
iverilog -g2012 -Wall -s sequencer_tb -o "$out/sequencer_tb.vvp" "$rtl" "$root/tests/logic/sequencer_tb.sv"
iverilog -g2012 -Wall -s reset_tb -o "$out/reset_tb.vvp" "$rtl" "$root/tests/logic/reset_tb.sv"

# Run a bench and keep its log
simulate() {
  local name=$1
  echo "logic: running $name"
  if ! vvp -n "$out/$name.vvp" > "$out/$name.log" 2>&1; then
    cat "$out/$name.log"
    echo "logic: $name stopped with an error" >&2
    exit 1
  fi
  grep -v '^[a-z_]* = ' "$out/$name.log" || true
}

simulate sequencer_tb
simulate reset_tb

# Take each figure from the last line that gives it
figure() {
  local value
  value=$(sed -n "s/^$1 = \([0-9][0-9]*\)\$/\1/p" "$out/$2.log" | tail -n 1)
  if [[ -z $value ]]; then
    echo "logic: $2 printed no $1" >&2
    exit 1
  fi
  echo "$value"
}

failures=$(figure failures sequencer_tb)
unknown=$(figure unknown_outputs reset_tb)
echo "failures = $failures"
echo "unknown_outputs = $unknown"
