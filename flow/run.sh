#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${SIGNOFF_DIR:-$root/build/flow}" && cd "${SIGNOFF_DIR:-$root/build/flow}" && pwd)

# TOOLS
for tool in openroad yosys make; do
    command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done
[ -f "${FLOW_HOME:-/nonexistent}/Makefile" ] || { echo "missing OpenROAD flow: \$FLOW_HOME" >&2; exit 1; }

# FLOW
# Yosys's abc hangs with a long TMPDIR
export TMPDIR=/tmp
cd "$work"
rm -rf logs objects reports results
start=$(date +%s)
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        finish > flow.log 2>&1; then
    tail -n 40 flow.log >&2
    echo "the OpenROAD flow failed, see $work/flow.log" >&2
    exit 1
fi
echo "flow run time $(( $(date +%s) - start )) s"

results=$work/results/ihp-sg13g2/sar_control/base
logs=$work/logs/ihp-sg13g2/sar_control/base
reports=$work/reports/ihp-sg13g2/sar_control/base
platform=$FLOW_HOME/platforms/ihp-sg13g2

# TIMING
# One library corner a session, so that no clock latency mixes two corners
for corner in slow fast; do
    case $corner in
        slow) lib=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) lib=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    TIMING_CORNER=$corner TIMING_LIB=$lib TIMING_ODB=$results/6_final.odb \
    TIMING_SPEF=$results/6_final.spef TIMING_SDC=$root/flow/constraint.sdc \
    TIMING_REPORTS=$reports \
        openroad -no_init -no_splash -exit "$root/flow/timing.tcl" > "timing_$corner.log" 2>&1 || {
        tail -n 20 "timing_$corner.log" >&2
        echo "timing at the $corner corner failed" >&2
        exit 1
    }
    grep -E '^(setup|hold)_slack_[a-z]+_ns = ' "timing_$corner.log"
done

# ROUTING
python3 "$root/flow/route_report.py" "$logs/5_2_route.json" "$logs/6_report.json"
