#!/usr/bin/env bash
# Trim search through the stock OpenROAD flow on sky130hd, timed at the slow and fast corners
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/logic_flow
results=$work/results/sky130hd/trim_search/base
logs=$work/logs/sky130hd/trim_search/base
lib=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/lib
slow_lib=$lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
fast_lib=$lib/sky130_fd_sc_hd__ff_100C_1v95.lib
export TMPDIR=/tmp

fail() {
    echo "logic_flow: $*" >&2
    exit 1
}

# tools and inputs
for tool in make yosys openroad sta python3; do
    command -v $tool >/dev/null || fail "$tool not found"
done
test -f "${FLOW_HOME:?FLOW_HOME is not set}/Makefile" || fail "no Makefile in $FLOW_HOME"
test -f "$slow_lib" && test -f "$fast_lib" || fail "slow or fast Liberty missing in $lib"

rm -rf "$work"
mkdir -p "$work"

# design config
cat > "$work/config.mk" <<EOF
export DESIGN_NAME = trim_search
export PLATFORM = sky130hd
export VERILOG_FILES = $root/rtl/trim_search.sv
export SDC_FILE = $root/scripts/logic_flow/trim_search.sdc
export SYNTH_HDL_FRONTEND = slang
export CORE_UTILIZATION = 30
export CORNERS = slow fast
export SLOW_LIB_FILES = $slow_lib
export FAST_LIB_FILES = $fast_lib
export HOLD_SLACK_MARGIN = 0.1
export PRE_DETAIL_PLACE_TCL = $root/scripts/logic_flow/conb_padding.tcl
export PRE_CTS_TCL = $root/scripts/logic_flow/conb_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $root/scripts/logic_flow/conb_padding.tcl
EOF

# Run from the work folder, because some steps write into the current one.
# The flow runs serially, with two threads inside OpenROAD.
(cd "$work" && make -f "$FLOW_HOME/Makefile" -j 1 DESIGN_CONFIG="$work/config.mk" \
    WORK_HOME="$work" NUM_CORES=2 finish) > "$work/flow.log" 2>&1 \
    || { tail -n 20 "$work/flow.log" >&2; fail "the flow failed (build/logic_flow/flow.log)"; }

# detailed-route violations
violations=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
    "$logs/5_2_route.json") || fail "no violation count in $logs/5_2_route.json"
[[ $violations =~ ^[0-9]+$ ]] || fail "violation count '$violations' is not a number"

# each corner in its own session
for corner in slow fast; do
    liberty=$slow_lib
    [ $corner = fast ] && liberty=$fast_lib
    LIBERTY=$liberty RESULTS=$results SDC=$root/scripts/logic_flow/trim_search.sdc \
        sta -no_init -no_splash -exit "$root/scripts/logic_flow/corner.tcl" > "$work/sta_$corner.log" 2>&1 \
        || fail "sta failed at the $corner corner (build/logic_flow/sta_$corner.log)"
done

# Worst of both corners. A missing or unconstrained (infinite) slack fails.
worst() {
    awk -v name="$1" '
        $1 == name && NF == 2 && $2 ~ /^-?[0-9.]+(e[-+]?[0-9]+)?$/ && $2 > -1000 && $2 < 1000 {
            found++
            if (found == 1 || $2 < least) least = $2
        }
        END { if (found != 2) exit 1; printf "%.3f\n", least }
    ' "$work/sta_slow.log" "$work/sta_fast.log"
}
setup=$(worst setup_slack) || fail "setup slack not read at both corners"
hold=$(worst hold_slack) || fail "hold slack not read at both corners"

echo "route_violations = $violations"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
