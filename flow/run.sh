#!/usr/bin/env bash
# Stock OpenROAD flow for vitra_ctrl on sky130_fd_sc_hd, then its violations and slack
set -euo pipefail

fail() {
  echo "flow: $*" >&2
  exit 1
}

root=$(pwd)
work=$root/build/flow
[ -f "${FLOW_HOME:-}/Makefile" ] || fail "FLOW_HOME has no Makefile"
[ -d "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
for tool in make openroad yosys klayout python3 timeout; do
  command -v $tool > /dev/null || fail "$tool is missing"
done
export RTL_DIR=$(realpath -m "${RTL_DIR:-rtl}")
[ -f "$RTL_DIR/vitra_ctrl.sv" ] || fail "no vitra_ctrl.sv in $RTL_DIR"

# stock flow
# make runs in the work folder because extraction writes a file into the current folder.
# Under make test the outer make's flags and job server would reach the flow's own make,
# which then builds its stages out of order, so they are cleared.
unset MAKEFLAGS MFLAGS MAKELEVEL
rm -rf "$work"
mkdir -p "$work"
cd "$work"
timeout 1800 make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" NUM_CORES=2 finish > flow.log 2>&1 ||
  fail "make failed or timed out, see build/flow/flow.log"

results=$work/results/sky130hd/vitra_ctrl/base
reports=$work/reports/sky130hd/vitra_ctrl/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$results/6_final.gds"; do
  [ -s "$file" ] || fail "missing $file"
done
# both reports are empty when clean
for file in "$reports/5_route_drc.rpt" "$reports/drt_antennas.log"; do
  [ -f "$file" ] || fail "missing $file"
done

# slack, one corner a session as sign-off reads it
# the Liberty of config.mk's SLOW_LIB_FILES and FAST_LIB_FILES
corners="ss_100C_1v60 ff_n40C_1v95"
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd
for corner in $corners; do
  RESULTS=$results LIBERTY=${liberty}__$corner.lib TIMING_SDC_FILE=$root/flow/constraint.sdc \
    timeout 300 openroad -no_init -exit -threads 2 "$root/flow/slack.tcl" > "slack_$corner.log" 2>&1 ||
    fail "timing at $corner failed, see build/flow/slack_$corner.log"
done

python3 "$root/flow/flow_figures.py" "$work" $corners
