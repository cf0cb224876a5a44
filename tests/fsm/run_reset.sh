#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run_reset.sh  Build and run the reset test on the synthesised netlist
# ---------------------------------------------------------------------------
# usage: tests/fsm/run_reset.sh [WORK_DIR]

set -euo pipefail

work=${1:-${SIGNOFF_DIR:-build/fsm/reset}}
mkdir -p "$work"
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

netlists=(build/fsm/aurvex_fsm_syn.v build/fsm/aurvex_aon_syn.v)
for netlist in "${netlists[@]}"; do
  [[ -s $netlist ]] || { echo "fsm_reset: $netlist missing, run make rtl" >&2; exit 1; }
done

# Icarus skips the timing paths of the kit models, whose ifnone on edge paths
# it reports once per cell.
iverilog -g2012 -gno-specify -s fsm_reset -o "$work/fsm_reset.vvp" \
  tests/fsm/fsm_reset.sv rtl/aurvex_logic.sv "${netlists[@]}" \
  "$cells/sg13g2_udp.v" "$cells/sg13g2_stdcell.v" > "$work/build.log" 2>&1 \
  || { grep -v 'sorry: ifnone' "$work/build.log" >&2; exit 1; }

total=0
for name in pd_high pd_and_reset reset_n bypass none; do
  vvp -n "$work/fsm_reset.vvp" +case=$name > "$work/$name.log" 2>&1 \
    || { cat "$work/$name.log" >&2; exit 1; }
  line=$(grep "^case $name " "$work/$name.log") \
    || { echo "fsm_reset: case $name printed no result" >&2; exit 1; }
  count=$(awk '{ print $4 }' <<< "$line")
  ready=$(awk '{ print $6 }' <<< "$line")
  echo "$line"

  # The case without a reset proves that unknowns are seen at all.
  if [[ $name == none ]]; then
    if (( count == 0 )); then
      echo "fsm_reset: no unknown output seen without a reset" >&2
      exit 1
    fi
  else
    # A netlist that never leaves reset would show no unknown either.
    if [[ $ready != 1 ]]; then
      echo "fsm_reset: case $name did not finish its search" >&2
      exit 1
    fi
    total=$(( total + count ))
  fi
done

echo "unknown_outputs = $total"
