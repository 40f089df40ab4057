#!/bin/sh
# ullscf_cal through the kit's OpenROAD-flow-scripts (ihp-sg13g2), then its figures:
# setup_slack_ns, hold_slack_ns (worst of the slow and fast corners, 5 % derate) and
# drc_violations (left after detailed routing). Work folder: $SIGNOFF_DIR/flow or build/flow.
set -eu
cd "$(dirname "$0")/.."
root=$(pwd)
: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts' flow folder}"
for tool in openroad yosys python3 timeout; do
  command -v $tool >/dev/null || { echo "flow: $tool is not installed" >&2; exit 1; }
done
work=${SIGNOFF_DIR:-$root/build}/flow
rm -rf "$work"; mkdir -p "$work/platform"
# the platform as the kit has it, plus the derate that load.tcl sources after each read_sdc
for f in "$FLOW_HOME"/platforms/ihp-sg13g2/*; do ln -s "$f" "$work/platform/"; done
cp flow/derate.tcl "$work/platform/derate.tcl"
export TMPDIR=/tmp
mk="make -C $FLOW_HOME -f $FLOW_HOME/Makefile DESIGN_CONFIG=$root/flow/config.mk FLOW_DIR=$root/flow \
PLATFORM_DIR=$work/platform WORK_HOME=$work NUM_CORES=${FLOW_CORES:-2}"
timeout ${FLOW_MINUTES:-30}m $mk >"$work/make.log" 2>&1 || { tail -30 "$work/make.log" >&2; echo "flow: the flow failed or timed out ($work/make.log)" >&2; exit 1; }
results=$work/results/ihp-sg13g2/ullscf_cal/base
SCRIPTS_DIR=$FLOW_HOME/scripts RESULTS_DIR=$results PLATFORM_DIR=$work/platform \
SLOW_LIB=$work/platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib FAST_LIB=$work/platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib \
  timeout 10m openroad -no_init -exit flow/report.tcl >"$work/timing.log" 2>&1 || { cat "$work/timing.log" >&2; echo "flow: timing report failed" >&2; exit 1; }
python3 flow/figures.py "$work/timing.log" "$work/logs/ihp-sg13g2/ullscf_cal/base/5_2_route.log"
