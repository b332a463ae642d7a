#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"

fail() {
    echo "seq_flow: $*" >&2
    exit 1
}

# the machine's installs, as the Makefile takes them
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export FLOW_HOME PDK_ROOT
[ -f "$FLOW_HOME/Makefile" ] || fail "no OpenROAD flow at FLOW_HOME=$FLOW_HOME"
[ -d "$PDK_ROOT/ihp-sg13g2" ] || fail "no ihp-sg13g2 under PDK_ROOT=$PDK_ROOT"

work=$root/build/flow
results=$work/results/ihp-sg13g2/wakeseq/base
logs=$work/logs/ihp-sg13g2/wakeseq/base
reports=$work/reports/ihp-sg13g2/wakeseq/base
netlist=build/wakeseq/wakeseq.v
lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# the filter's gate netlist
make -s build/wakeseq/wakeseq.json >&2 || fail "synthesis of rtl/wakeseq.sv failed"
[ -s "$netlist" ] || fail "$netlist is missing"

# stock flow from scratch
rm -rf "$work"
# klayout and the gui libraries write settings to HOME and XDG_RUNTIME_DIR, which are moved under build/flow
mkdir -p "$work/home" "$work/runtime"
chmod 700 "$work/runtime"
env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL HOME="$work/home" XDG_RUNTIME_DIR="$work/runtime" \
    make -C "$FLOW_HOME" FLOW_HOME="$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" \
    synth floorplan place cts route finish > "$work/flow.log" 2>&1 || {
    tail -n 20 "$work/flow.log" >&2
    fail "the flow stopped, see build/flow/flow.log"
}
[ -s "$results/6_final.odb" ] || fail "the flow left no 6_final.odb"

# synthesised cells kept as simulated
instances() { sed -nE 's/^\s*(sg13g2_\w+)\s+(\S+)\s*\(.*/\2 \1/p' "$1" | sort; }
changed=$(comm -23 <(instances "$netlist") <(instances "$results/6_final.v"))
[ -z "$changed" ] || fail "the routed netlist lost or resized cells of $netlist: $(echo $changed)"
added=$(comm -13 <(instances "$netlist") <(instances "$results/6_final.v") | awk '{print $2}' | sort | uniq -c)
echo "cells the flow added to $netlist:" $added >&2

# slack, one corner per session
slack() {
    env RESULTS_DIR="$results" WAKESEQ_SDC="$root/flow/wakeseq.sdc" CORNER_LIB="$lib/$2" \
        SLACK_SIDE="$3" FIGURE="$4" REPORT_FILE="$work/$1_$3.rpt" \
        openroad -no_init -no_splash -threads 1 -exit flow/report.tcl > "$work/$1_$3.log" 2>&1 ||
        fail "timing at the $1 corner failed, see build/flow/$1_$3.log"
    grep -E "^$4 = -?[0-9]+\.[0-9]+$" "$work/$1_$3.log" ||
        fail "no $4 in build/flow/$1_$3.log"
}
setup=$(slack slow sg13g2_stdcell_slow_1p08V_125C.lib max setup_slack_ns)
hold=$(slack fast sg13g2_stdcell_fast_1p32V_m40C.lib min hold_slack_ns)

# detailed-routing violations
violations=$(python3 - "$logs/5_2_route.json" <<'PY'
import json, sys
print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])
PY
) || fail "no detailed-routing violation count in $logs/5_2_route.json"
[[ $violations =~ ^[0-9]+$ ]] || fail "unreadable violation count '$violations'"
[ -f "$reports/5_route_drc.rpt" ] || fail "the detailed router left no 5_route_drc.rpt"
listed=$(grep -c "violation type" "$reports/5_route_drc.rpt" || true)
[ "$listed" -eq "$violations" ] ||
    fail "5_route_drc.rpt lists $listed violations against $violations in the route metrics"

echo "$setup"
echo "$hold"
echo "route_violations = $violations"
