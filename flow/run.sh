#!/usr/bin/env bash
# Sequencer through the stock ORFS flow on ihp-sg13g2, then its figures
set -euo pipefail

project=$(cd "$(dirname "$0")/.." && pwd)
work=$project/build/flow
design=sarsen_rail_seq
platform=ihp-sg13g2
results=$work/results/$platform/$design/base
reports=$work/reports/$platform/$design/base
logs=$work/logs/$platform/$design/base

# Two threads, held fixed like the router's seed so that every run routes alike
cores=2

: "${FLOW_HOME:?FLOW_HOME must point at the ORFS flow}"
for tool in make yosys openroad python3; do
  command -v "$tool" >/dev/null || { echo "flow: $tool is not on PATH" >&2; exit 1; }
done

fail() {
  echo "flow: $1" >&2
  if [[ -n ${2:-} && -f $2 ]]; then tail -n 40 "$2" >&2; fi
  exit 1
}

# Fresh run
# Make would keep stale results from an earlier run, so our own folders are emptied first.
rm -rf "$results" "$reports" "$logs" "$work/objects/$platform/$design"
mkdir -p "$work"

cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$project/flow/config.mk" \
  WORK_HOME="$work" NUM_CORES="$cores" finish >"$work/flow.log" 2>&1 \
  || fail "ORFS failed, see $work/flow.log" "$work/flow.log"

# One corner a session
for corner in slow fast typ; do
  case $corner in
    slow) lib=sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    typ) lib=sg13g2_stdcell_typ_1p20V_25C.lib ;;
  esac
  REPORT_ODB=$results/6_final.odb REPORT_SPEF=$results/6_final.spef \
    REPORT_LIB=$FLOW_HOME/platforms/$platform/lib/$lib \
    REPORT_SDC=$project/flow/$design.sdc REPORT_DIR=$reports \
    openroad -no_init -no_splash -exit -threads 1 "$project/flow/report.tcl" \
    >"$reports/final_$corner.rpt" 2>&1 \
    || fail "report at $corner failed" "$reports/final_$corner.rpt"
done

cd "$project"
python3 scripts/flow_figures.py \
  --route "$reports/5_route_drc.rpt" --route-log "$logs/5_2_route.log" \
  --slow "$reports/final_slow.rpt" --fast "$reports/final_fast.rpt" --typ "$reports/final_typ.rpt"
