#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run.sh  Stock OpenROAD flow of both logic parts
# ---------------------------------------------------------------------------
# usage: flow/run.sh [WORK_DIR [--spice]]

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:?no work folder given}/flow}
work=$(mkdir -p "$work" && cd "$work" && pwd)
spice=${2:-}

export TMPDIR=/tmp
export NUM_CORES=2

summary=$work/summary.txt
: > "$summary"

for part in fsm aon; do
  design=aurvex_$part
  results=$work/$part/results/ihp-sg13g2/$design/base
  logs=$work/$part/logs/ihp-sg13g2/$design/base

  # Clean run of the whole flow
  rm -rf "${work:?}/$part"
  mkdir -p "$work/$part"
  if ! (cd "$work/$part" && make -f "$FLOW_HOME/Makefile" \
          DESIGN_CONFIG="$root/flow/config_$part.mk" WORK_HOME="$work/$part" \
          > "$work/$design.log" 2>&1); then
    tail -n 30 "$work/$design.log"
    echo "flow: $design failed, log in $work/$design.log" >&2
    exit 1
  fi

  # Figures
  FLOW_PART=$design FLOW_RESULTS=$results FLOW_LOGS=$logs \
    openroad -no_init -no_splash -exit "$root/flow/report.tcl" \
    > "$work/${design}_report.log" 2>&1 \
    || { tail -n 20 "$work/${design}_report.log"; exit 1; }
  grep "^$design: " "$work/${design}_report.log"
  grep "^part $design " "$work/${design}_report.log" >> "$summary" \
    || { echo "flow: no figures for $design" >&2; exit 1; }

  # Routed subcircuit
  if [[ $spice == --spice ]]; then
    FLOW_PART=$design FLOW_RESULTS=$results FLOW_SPICE=$work/$design.sp \
      FLOW_SYNTH_SPICE=$root/build/fsm/$design.sp \
      openroad -no_init -no_splash -exit "$root/flow/spice.tcl" \
      > "$work/${design}_spice.log" 2>&1 \
      || { tail -n 20 "$work/${design}_spice.log"; exit 1; }
    grep "^$design: " "$work/${design}_spice.log"
  fi
done

# Worst of both parts
awk '
  $1 == "part" {
    parts++
    route += $4
    if (parts == 1 || $6 < setup)  setup  = $6
    if (parts == 1 || $8 < hold)   hold   = $8
    if (parts == 1 || $10 < derate) derate = $10
    decaps += $12
  }
  END {
    if (parts != 2) { print "flow: figures of " parts " parts" > "/dev/stderr"; exit 1 }
    if (decaps > 0) { print "flow: " decaps " decap cells placed" > "/dev/stderr"; exit 1 }
    printf "route_violations = %d\n", route
    printf "setup_slack_ns = %.3f\n", setup
    printf "hold_slack_ns = %.3f\n", hold
    printf "derate_pct = %.2f\n", derate
  }' "$summary"
