#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run_bench.sh  Build and run the FSM bench around the model
# ---------------------------------------------------------------------------
# usage: tests/fsm/run_bench.sh [WORK_DIR]

set -euo pipefail

work=${1:-${SIGNOFF_DIR:-build/fsm/bench}}
mkdir -p "$work"
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
params=tests/cases/model_params_tt.txt

sources=(tests/fsm/fsm_bench.sv model/aurvex_detector.sv model/aurvex_crystal.sv
         rtl/aurvex_fsm.sv rtl/aurvex_aon.sv rtl/aurvex_logic.sv
         "$cells/sg13g2_udp.v" "$cells/sg13g2_stdcell.v")
for source in "${sources[@]}" tests/fsm/check_tasks.svh "$params"; do
  [[ -s $source ]] || { echo "fsm_bench: $source missing" >&2; exit 1; }
done

failures=0
checks=0
misses=0
landings=0

# Case sets and their detector steps in ns
for set in short:20 long:1000; do
  name=${set%%:*}
  step=${set##*:}

  # Icarus skips the timing paths of the kit models, whose ifnone on edge
  # paths it reports once per cell.
  iverilog -g2012 -gno-specify -I tests/fsm -s fsm_bench -Pfsm_bench.DETECTOR_STEP_NS=$step \
    -o "$work/fsm_bench_$name.vvp" "${sources[@]}" > "$work/build_$name.log" 2>&1 \
    || { grep -v 'sorry: ifnone' "$work/build_$name.log" >&2; exit 1; }

  # The crystal model only lends its drive table to the bench, so either
  # bench crystal will do.
  vvp -n "$work/fsm_bench_$name.vvp" +params=$params +crystal=q400 +cases=$name \
    > "$work/$name.log" 2>&1 || { cat "$work/$name.log" >&2; exit 1; }
  grep '^FAIL' "$work/$name.log" || true
  grep '^landing ' "$work/$name.log" || true

  failed=$(awk '$1 == "failures" && $2 == "=" { print $3 }' "$work/$name.log")
  made=$(awk '$1 == "checks" && $2 == "=" { print $3 }' "$work/$name.log")
  missed=$(awk '$1 == "landing_misses" && $2 == "=" { print $3 }' "$work/$name.log")
  landed=$(awk '$1 == "landing_cases" && $2 == "=" { print $3 }' "$work/$name.log")
  if [[ -z $failed || -z $made || -z $missed || -z $landed ]]; then
    echo "fsm_bench: the $name cases printed no result" >&2
    exit 1
  fi
  echo "$name cases: $made checks, $failed failed, $landed landings, $missed outside the window"
  failures=$(( failures + failed ))
  checks=$(( checks + made ))
  misses=$(( misses + missed ))
  landings=$(( landings + landed ))
done

echo "failures = $failures"
echo "checks = $checks"
echo "landing_misses = $misses"
echo "landing_cases = $landings"
