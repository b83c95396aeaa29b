#!/bin/bash
# Sequencer through the stock ORFS flow, then timed at the slow and fast corners
set -euo pipefail

root=$(pwd)
work=$root/build/flow
results=$work/results/ihp-sg13g2/sequencer/base
lib_dir=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
declare -A liberty=(
  [slow]=$lib_dir/sg13g2_stdcell_slow_1p08V_125C.lib
  [fast]=$lib_dir/sg13g2_stdcell_fast_1p32V_m40C.lib
)

fail() {
  echo "flow: $1, see build/flow/$2" >&2
  exit 1
}

# stock flow from an empty folder
rm -rf "$work"
mkdir -p "$work"
(cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME=. FLOW_VARIANT=base NUM_CORES="${NUM_CORES:-3}" OR_SEED=1 finish) \
  > "$work/flow.log" 2>&1 || fail "ORFS stopped" flow.log

# OpenSTA on the flow's netlist and SPEF, because OpenROAD's read_spef misses the clock
# buffers whose names carry the port's brackets (clkbuf_0_in_i[0])
for corner in slow fast; do
  LIBERTY=${liberty[$corner]} RESULTS=$results SDC=$root/flow/constraint.sdc \
    sta -no_init -no_splash -exit "$root/flow/timing.tcl" > "$work/timing_$corner.log" 2>&1 \
    || fail "timing at $corner stopped" "timing_$corner.log"
done

python3 "$root/flow/figures.py" "$work"
