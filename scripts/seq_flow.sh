#!/usr/bin/env bash
# Harden rtl/gyrail_seq.sv through the stock OpenROAD flow and time it per corner.
# Usage: scripts/seq_flow.sh OUTDIR
set -euo pipefail

if [ $# -ne 1 ]; then
  echo "usage: $0 OUTDIR" >&2
  exit 2
fi

root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)

[ -n "${FLOW_HOME:-}" ] || { echo "seq_flow: FLOW_HOME is not set" >&2; exit 2; }
for tool in make openroad yosys python3; do
  command -v "$tool" >/dev/null || { echo "seq_flow: $tool is not on PATH" >&2; exit 2; }
done
[ -f "$FLOW_HOME/platforms/ihp-sg13g2/config.mk" ] || { echo "seq_flow: no ihp-sg13g2 platform in $FLOW_HOME" >&2; exit 2; }

cores=${SEQ_FLOW_CORES:-2}
results=$work/results/ihp-sg13g2/gyrail_seq/base
logs=$work/logs/ihp-sg13g2/gyrail_seq/base
lib=$FLOW_HOME/platforms/ihp-sg13g2/lib

# Flow from a clean folder, so that no stale stage is reused
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects" "$work/timing" "$work/xdg" "$work/gyrail_seq_routed.v"
mkdir -p -m 700 "$work/xdg"
start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="$cores" finish >"$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "seq_flow: the flow failed; see $work/flow.log" >&2
  exit 1
fi
flow_seconds=$(( $(date +%s) - start ))

for file in 6_final.odb 6_final.spef 6_final.v; do
  [ -s "$results/$file" ] || { echo "seq_flow: the flow left no $results/$file" >&2; exit 1; }
done
cp "$results/6_final.v" "$work/gyrail_seq_routed.v"

# One corner a session, one Liberty loaded
mkdir -p "$work/timing"
for corner in slow fast; do
  case $corner in
    slow) liberty=$lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  if ! GYRAIL_ODB="$results/6_final.odb" GYRAIL_SPEF="$results/6_final.spef" \
      GYRAIL_LIB="$liberty" GYRAIL_SDC="$root/flow/gyrail_seq.sdc" GYRAIL_CORNER=$corner \
      GYRAIL_OUT="$work/timing/$corner.txt" \
      openroad -no_init -no_splash -exit -threads 1 "$root/flow/time_corner.tcl" \
      >"$work/timing/$corner.log" 2>&1; then
    tail -n 20 "$work/timing/$corner.log" >&2
    echo "seq_flow: timing at $corner failed; see $work/timing/$corner.log" >&2
    exit 1
  fi
done

python3 "$root/scripts/flow_figures.py" "$logs/5_2_route.json" "$logs/6_report.json" "$work/timing/slow.txt" "$work/timing/fast.txt"
echo "# flow took $flow_seconds s on $cores cores"
echo "# routed netlist: $work/gyrail_seq_routed.v"
