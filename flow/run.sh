#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
kit_lib=${PDK_ROOT:-}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

fail() {
  echo "flow: $*" >&2
  exit 1
}

# TOOLS AND KIT
for tool in make openroad yosys python3; do
  command -v "$tool" >/dev/null || fail "missing tool: $tool"
done
[[ -n ${FLOW_HOME:-} && -f $FLOW_HOME/Makefile ]] || fail "FLOW_HOME does not point at OpenROAD-flow-scripts"
for corner in slow_1p08V_125C fast_1p32V_m40C; do
  [[ -f $kit_lib/sg13g2_stdcell_$corner.lib ]] || fail "missing Liberty: $kit_lib/sg13g2_stdcell_$corner.lib"
done

# FLOW
# Earlier results are removed, so make can't take a stale stage as done.
mkdir -p "$work"
cd "$work"
rm -rf logs objects reports results flow.log timing_*.rpt timing_*.log routed.rpt routed.log pamquad_seq_pg.v
start=$SECONDS
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish >flow.log 2>&1; then
  tail -n 20 flow.log >&2
  fail "the flow failed, see $work/flow.log"
fi
echo "flow: finished in $((SECONDS - start)) s" >&2

results=$work/results/ihp-sg13g2/pamquad_seq/base
for file in 6_final.odb 6_final.spef; do
  [[ -s $results/$file ]] || fail "the flow left no $results/$file"
done

# TIMING, ONE CORNER AT A TIME
declare -A liberty=(
  [slow]=$kit_lib/sg13g2_stdcell_slow_1p08V_125C.lib
  [fast]=$kit_lib/sg13g2_stdcell_fast_1p32V_m40C.lib
)
for corner in slow fast; do
  if ! FLOW_ODB=$results/6_final.odb FLOW_SPEF=$results/6_final.spef FLOW_SDC=$root/flow/constraint.sdc \
    FLOW_LIBERTY=${liberty[$corner]} FLOW_REPORT=$work/timing_$corner.rpt \
    openroad -no_init -no_splash -exit "$root/flow/timing.tcl" >"timing_$corner.log" 2>&1; then
    tail -n 20 "timing_$corner.log" >&2
    fail "timing at the $corner corner failed, see $work/timing_$corner.log"
  fi
done

# ROUTED DATABASE
if ! FLOW_ODB=$results/6_final.odb FLOW_REPORT=$work/routed.rpt FLOW_VERILOG=$work/pamquad_seq_pg.v \
  openroad -no_init -no_splash -exit "$root/flow/routed.tcl" >routed.log 2>&1; then
  tail -n 20 routed.log >&2
  fail "reading the routed database failed, see $work/routed.log"
fi

# FIGURES
python3 "$root/flow/reports.py" "$work" || fail "the reports in $work could not be read"
