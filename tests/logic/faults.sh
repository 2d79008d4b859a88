#!/usr/bin/env bash
# Logic bench against the deliberate sequencer bugs
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=$root/build/logic/faults
missed=0
caught=0

for case in "$root"/tests/cases/sequencer_*.patch; do
  name=$(basename "$case" .patch)
  mkdir -p "$work/$name"

  # Patch a copy of the sequencer
  patch --quiet --output="$work/$name/sequencer.sv" "$root/rtl/sequencer.sv" < "$case"

  # Run both benches on it; a bug must raise a figure or stop a bench
  if "$root/tests/logic/run.sh" "$work/$name/sequencer.sv" "$work/$name" > "$work/$name/run.log" 2>&1; then
    failures=$(sed -n 's/^failures = //p' "$work/$name/run.log")
    unknown=$(sed -n 's/^unknown_outputs = //p' "$work/$name/run.log")
    if [[ $failures == 0 && $unknown == 0 ]]; then
      echo "faults: $name missed"
      missed=$((missed + 1))
      continue
    fi
    echo "faults: $name caught, $failures failed checks, $unknown unknown outputs"
  else
    echo "faults: $name caught, a bench stopped"
  fi
  caught=$((caught + 1))
done

echo "faults: $caught caught, $missed missed"
[[ $missed == 0 && $caught -gt 0 ]]
