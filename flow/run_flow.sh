#!/bin/bash
set -euo pipefail

flow=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
: "${FLOW_HOME:=/opt/orfs/flow}"
: "${PDK_ROOT:=/opt/pdk}"
export FLOW_HOME PDK_ROOT

if [ $# -ne 1 ]; then
  echo "usage: $0 RUN_FOLDER" >&2
  exit 2
fi
mkdir -p "$1"
work=$(cd "$1" && pwd)
cd "$work"
results=$work/results/ihp-sg13g2/trim_reg/base

fail() {
  tail -n 20 "$2" >&2
  echo "$1 (log $2)" >&2
  exit 1
}

# Every run starts from the RTL, because make would keep the stages of an earlier run.
rm -rf logs objects reports results drc sta
mkdir drc sta

# STOCK FLOW
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow/trim_reg/config.mk" WORK_HOME="$work" finish \
  > flow.log 2>&1 || fail "flow failed" "$work/flow.log"

# LAYOUT DRC
# The kit's density rules hold for a whole chip and are met by its fill, so they are left out here.
klayout -zz -rd in_gds="$results/6_final.gds" -rd report_file="$work/drc/trim_reg.lyrdb" \
  -rd densityRules=false \
  -r "$FLOW_HOME/platforms/ihp-sg13g2/drc/sg13g2_maximal.lydrc" \
  > drc/drc.log 2>&1 || fail "layout DRC failed" "$work/drc/drc.log"

# FINAL TIMING, one session for each corner
library=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
for corner in slow:sg13g2_stdcell_slow_1p08V_125C fast:sg13g2_stdcell_fast_1p32V_m40C; do
  name=${corner%%:*}
  LIBERTY=$library/${corner#*:}.lib RESULTS=$results SDC=$flow/trim_reg/constraint.sdc \
    REPORT=$work/sta/$name.rpt \
    openroad -no_init -no_splash -threads 1 -exit "$flow/final_sta.tcl" > "sta/$name.log" 2>&1 \
    || fail "final timing failed at $name" "$work/sta/$name.log"
done
