#!/usr/bin/env bash
# Sequencer through OpenROAD-flow-scripts, then timing at the slow and fast corners
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
work=$root/build/flow
results=$work/results/ihp-sg13g2/sequencer/base
reports=$work/reports/ihp-sg13g2/sequencer/base
cores=$(nproc)
(( cores > 4 )) && cores=4
start=$SECONDS

# Start from an empty work folder
rm -rf "$work"
mkdir -p "$work"
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="$cores")

# Run the stock flow to the final layout
echo "flow: running the stock flow on $cores cores"
if ! "${orfs[@]}" finish > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log"
  echo "flow: the stock flow stopped, see build/flow/flow.log" >&2
  exit 1
fi
echo "flow: routed in $((SECONDS - start)) s"

# Run the kit's DRC deck on the GDS
echo "flow: running the KLayout DRC"
if ! "${orfs[@]}" drc > "$work/drc.log" 2>&1; then
  tail -n 30 "$work/drc.log"
  echo "flow: the KLayout DRC stopped, see build/flow/drc.log" >&2
  exit 1
fi

# Time the routed database and count antennas
echo "flow: timing 6_final.odb"
if ! FLOW_RESULTS=$results FLOW_OUT=$work FLOW_SDC=$root/flow/sequencer.sdc \
    openroad -exit -no_init "$root/flow/sta.tcl" > "$work/sta.log" 2>&1; then
  tail -n 30 "$work/sta.log"
  echo "flow: the timing run stopped, see build/flow/sta.log" >&2
  exit 1
fi
grep '^flow: ' "$work/sta.log"
if [[ -s $work/check_setup.rpt ]]; then
  echo "flow: check_setup lists unclocked or unconstrained items, see build/flow/check_setup.rpt"
fi

# Take a number from the timing run, or stop
take() {
  local value
  value=$(awk -v key="$1" '$1 == key { print $2 }' "$work/sta.txt")
  if [[ ! $value =~ ^-?[0-9.]+(e[-+]?[0-9]+)?$ ]]; then
    echo "flow: no $1 in the timing run" >&2
    exit 1
  fi
  echo "$value"
}

# Count router DRC markers, the deck's geometric errors, antennas and electrical limits
[[ -f $reports/5_route_drc.rpt ]] || { echo "flow: no router DRC report" >&2; exit 1; }
route_drc=$(grep -c 'violation type' "$reports/5_route_drc.rpt" || true)
deck_drc=$(python3 "$root/flow/drc_count.py" "$reports/6_drc.lyrdb")
antennas=$(take antennas)
electrical=$(take electrical)
slack_slow=$(take slack_slow)
slack_fast=$(take slack_fast)
echo "flow: $route_drc router DRC markers, $deck_drc KLayout DRC errors (density rules aside)"
echo "flow: done in $((SECONDS - start)) s"

echo "violations = $((route_drc + deck_drc + antennas + electrical))"
echo "slack_slow_ns = $slack_slow"
echo "slack_fast_ns = $slack_fast"
