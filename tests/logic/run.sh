#!/usr/bin/env bash
# Sequencer logic bench and reset test
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
rtl=${1:-$root/rtl/sequencer.sv}
out=${2:-$root/build/logic}
mkdir -p "$out"

model=$root/model
params=$model/params_tt.txt

# Read the slice model's parameters as plusargs
echo "logic: reading $params"
if ! plusargs=$(python3 -c '
import sys
sys.path.insert(0, sys.argv[1])
from model import params
try:
    print("\n".join(params.plusargs(params.read(sys.argv[2]))))
except params.ModelError as error:
    sys.exit(f"logic: {error}")
' "$root" "$params"); then
  echo "logic: cannot take the model parameters from $params" >&2
  exit 1
fi
mapfile -t model_args <<< "$plusargs"

# Compile both benches from source, the sequencer bench around the slice model
echo "logic: compiling $(basename "$rtl")"
iverilog -g2012 -Wall -s sequencer_tb -o "$out/sequencer_tb.vvp" "$rtl" \
  "$model/readout_model_pkg.sv" "$model/readout_slice_model.sv" "$root/tests/logic/sequencer_tb.sv"
iverilog -g2012 -Wall -s reset_tb -o "$out/reset_tb.vvp" "$rtl" "$root/tests/logic/reset_tb.sv"

# Run a bench and keep its log
simulate() {
  local name=$1
  shift
  echo "logic: running $name"
  if ! vvp -n "$out/$name.vvp" "$@" > "$out/$name.log" 2>&1; then
    cat "$out/$name.log"
    echo "logic: $name stopped with an error" >&2
    exit 1
  fi
  grep -v '^[a-z_]* = ' "$out/$name.log" || true
}

simulate sequencer_tb "${model_args[@]}"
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
