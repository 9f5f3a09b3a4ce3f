#!/bin/bash
# Prints setup_slack_ns, hold_slack_ns, violations and energy_pj of the routed sequencer.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
rm -rf "$work"
mkdir -p "$work"

# FLOW
start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow failed, see $work/flow.log" >&2
  exit 1
fi
echo "flow took $(( $(date +%s) - start )) s" >&2

# FIGURES
reports=$work/reports/sky130hd/sram_seq/base
figures=$work/figures.txt
drc=$reports/5_route_drc.rpt
for file in "$figures" "$drc"; do
  [[ -f $file ]] || { echo "missing $file" >&2; exit 1; }
done

figure() {
  local value
  value=$(awk -v key="$1" '$1 == key { print $2 }' "$figures")
  [[ $value =~ ^-?[0-9.]+([eE][-+]?[0-9]+)?$ ]] || { echo "no $1 in $figures" >&2; exit 1; }
  echo "$value"
}

setup=$(figure setup_slack_ns)
hold=$(figure hold_slack_ns)
antenna=$(figure antenna_nets)
power=$(figure power_w)
route=$(grep -c '^violation type' "$drc" || true)

printf 'setup_slack_ns = %.4f\n' "$setup"
printf 'hold_slack_ns = %.4f\n' "$hold"
echo "violations = $(( route + antenna ))"
# One access every 10 ns at 100 MHz.
awk -v power="$power" 'BEGIN { printf "energy_pj = %.4f\n", power * 10e-9 * 1e12 }'
