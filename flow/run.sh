#!/bin/bash
# Prints setup_slack_ns, hold_slack_ns, violations, energy_pj, clock_to_output_ns and the read
# lines' spread after wl_en at each Liberty corner for the routed sequencer.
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
launch=$(figure clock_to_output_ns)
spread_slow=$(figure read_spread_slow_ns)
spread_fast=$(figure read_spread_fast_ns)
route=$(grep -c '^violation type' "$drc" || true)

printf 'setup_slack_ns = %.4f\n' "$setup"
printf 'hold_slack_ns = %.4f\n' "$hold"
echo "violations = $(( route + antenna ))"
# One access every 20 ns at 50 MHz.
awk -v power="$power" 'BEGIN { printf "energy_pj = %.4f\n", power * 20e-9 * 1e12 }'
printf 'clock_to_output_ns = %.4f\n' "$launch"
printf 'read_spread_slow_ns = %.4f\n' "$spread_slow"
printf 'read_spread_fast_ns = %.4f\n' "$spread_fast"

# READ WINDOW
# One SDC serves both corners and holds the slow corner's window, so the run fails here when the
# lines of either corner spread past the window that the macro has at that corner.
for corner in slow fast; do
  slack=$(figure read_window_slack_${corner}_ns)
  if awk -v slack="$slack" 'BEGIN { exit !(slack < 0) }'; then
    echo "read window missed at the $corner corner by ${slack#-} ns" >&2
    exit 1
  fi
done
