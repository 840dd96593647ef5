#!/usr/bin/env bash
# ==============================================================================
# run.sh  sequencer through the stock flow, slack and violations
# ==============================================================================

set -u

root=$(pwd)
work=$root/build/flow
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export FLOW_HOME PDK_ROOT
if [ ! -f "$FLOW_HOME/Makefile" ] || [ ! -d "$PDK_ROOT/sky130A" ]; then
    echo "run.sh: no flow scripts in $FLOW_HOME or no sky130A in $PDK_ROOT" >&2
    exit 1
fi

# Yosys's abc stalls under a long TMPDIR.
export TMPDIR=/tmp

flow() {
    make -s -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" PROJECT_ROOT="$root" "$@"
}

setting() {
    flow "print-$1" | sed -n "s/^$1: //p"
}

# number after PATTERN on its last line in FILE, or a failed run
last_count() {
    local value
    value=$(sed -n "s/.*$1 *\([0-9][0-9]*\).*/\1/p" "$2" 2>/dev/null | tail -n 1)
    if [ -z "$value" ]; then
        echo "run.sh: no '$1' in $2" >&2
        exit 1
    fi
    echo "$value"
}

# ------------------------------------------------------------------------------
# Flow, from synthesis to the KLayout DRC of the final GDS
# ------------------------------------------------------------------------------
rm -rf "$work"
mkdir -p "$work"
if ! flow finish drc > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log"
    echo "run.sh: the flow failed, log in build/flow/flow.log" >&2
    exit 1
fi

results=$(setting RESULTS_DIR)
logs=$(setting LOG_DIR)
reports=$(setting REPORTS_DIR)

# ------------------------------------------------------------------------------
# Setup and hold at each corner, one corner a session
# ------------------------------------------------------------------------------
worst=""
for corner in slow fast; do
    upper=$(echo "$corner" | tr a-z A-Z)
    FLOW_RESULTS=$results TIMING_SDC=$root/flow/constraint.sdc TIMING_CORNER=$corner \
        TIMING_LIB=$(setting "${upper}_LIB_FILES") \
        openroad -exit -no_init "$root/flow/timing.tcl" > "$work/timing_$corner.log" 2>&1 \
        || { tail -n 20 "$work/timing_$corner.log"; exit 1; }
    line=$(grep "^timing $corner " "$work/timing_$corner.log" | tail -n 1)
    if [ -z "$line" ]; then
        echo "run.sh: no slack in build/flow/timing_$corner.log" >&2
        exit 1
    fi
    echo "$line"
    set -- $line
    setup=$4 hold=$6 endpoints=$8 untimed=${10}
    if [ "$endpoints" -eq 0 ] || [ "$untimed" -ne 0 ]; then
        echo "run.sh: $untimed untimed items of $endpoints endpoints at $corner" >&2
        exit 1
    fi
    worst=$(echo "$worst $setup $hold" | tr ' ' '\n' | sed '/^$/d' | sort -g | head -n 1)
done

# ------------------------------------------------------------------------------
# Routing, antenna and DRC violations
# ------------------------------------------------------------------------------
routing=$(last_count "Number of violations =" "$logs/5_2_route.log") || exit 1
antenna=$(last_count "ANT-0002\] Found" "$logs/5_2_route.log") || exit 1
drc=$(cat "$reports/6_drc_count.rpt" 2>/dev/null | tr -d ' \n')
case $drc in
    ''|*[!0-9]*) echo "run.sh: no DRC count in $reports/6_drc_count.rpt" >&2; exit 1 ;;
esac
echo "routing $routing antenna $antenna drc $drc"

echo "worst_slack_ns = $worst"
echo "violations = $((routing + antenna + drc))"
