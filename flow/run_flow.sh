#!/usr/bin/env bash
# =============================================================================
# run_flow.sh  Sequencer through the stock flow, and its figures
# =============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"
platform=$FLOW_HOME/platforms/ihp-sg13g2
work=$root/build/flow
results=$work/results/ihp-sg13g2/sar_sequencer/base
own=$work/own
sdc=$root/flow/sar_sequencer.sdc

# yosys-abc hangs with a long TMPDIR
export TMPDIR=/tmp

# Always from scratch: products of an earlier run would pass for this one.
rm -rf "$work"
mkdir -p "$own"

# -----------------------------------------------------------------------------
# Stock flow, up to the final report (its LVS step is not run)
# -----------------------------------------------------------------------------
start=$(date +%s)
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES=2 finish > "$work/flow.log" 2>&1; then
    tail -30 "$work/flow.log" >&2
    echo "run_flow: the flow failed, see $work/flow.log" >&2
    exit 1
fi
echo "flow_seconds = $(( $(date +%s) - start ))"

for file in 6_final.odb 6_final.spef 6_final.v; do
    test -s "$results/$file" || { echo "run_flow: $file is missing" >&2; exit 1; }
done

# openroad prints its banner and INFO lines on stdout; keep the figures
figures() {
    grep -E '^[a-z_0-9]+ = |^corner_timing:|^power:|^route_checks:' "$1" || true
}

run_openroad() {
    local log=$1 script=$2
    if ! openroad -no_init -exit "$script" > "$log" 2>&1; then
        tail -20 "$log" >&2
        echo "run_flow: $script failed, see $log" >&2
        exit 1
    fi
    figures "$log"
}

# -----------------------------------------------------------------------------
# Size, route DRC and antennas
# -----------------------------------------------------------------------------
RESULTS=$results REPORT=$own/route \
    run_openroad "$own/route_checks.log" "$root/flow/route_checks.tcl"

# -----------------------------------------------------------------------------
# Slack, windows and routed delays at each library corner, one corner loaded
# -----------------------------------------------------------------------------
# Slack and windows at the slow and fast corners with 5 % derate; the
# typical corner, without derate, gives the whole-circuit benches' delays alone.
for corner in slow fast typ; do
    case $corner in
        slow) lib=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib derate=0.05 figures=all ;;
        fast) lib=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib derate=0.05 figures=all ;;
        typ)  lib=$platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib   derate=0    figures=route ;;
    esac
    RESULTS=$results CORNER=$corner LIB=$lib SDC=$sdc REPORT=$own/timing_$corner.rpt \
        DERATE=$derate FIGURES=$figures \
        run_openroad "$own/timing_$corner.log" "$root/flow/corner_timing.tcl"
done

# -----------------------------------------------------------------------------
# Power: gate-level activity of the routed netlist converting
# -----------------------------------------------------------------------------
# The kit's cell models are zero-delay here; the bench checks every code, so
# a race in the clock tree would show as code errors.
sim=$own/activity
mkdir -p "$sim"
iverilog -g2012 -o "$sim/activity.vvp" "$platform/verilog/sg13g2_stdcell.v" \
    "$results/6_final.v" "$root/flow/conversion_activity.sv" > "$sim/iverilog.log" 2>&1 \
    || { tail -20 "$sim/iverilog.log" >&2; exit 1; }
(cd "$sim" && vvp -n activity.vvp > vvp.log 2>&1) \
    || { tail -20 "$sim/vvp.log" >&2; echo "run_flow: the activity run failed" >&2; exit 1; }
figures "$sim/vvp.log"
grep -q '^code_errors = 0$' "$sim/vvp.log" \
    || { echo "run_flow: the routed netlist converted wrongly, see $sim/vvp.log" >&2; exit 1; }
test -s "$sim/conversion_activity.vcd" || { echo "run_flow: no VCD" >&2; exit 1; }

echo "logic power: routed netlist (6_final.odb, flow SPEF), typical library, gate-level activity of the routed netlist"
RESULTS=$results LIB=$platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib SDC=$sdc \
    VCD=$sim/conversion_activity.vcd SCOPE=conversion_activity/dut REPORT=$own/power.rpt \
    run_openroad "$own/power.log" "$root/flow/power.tcl"
