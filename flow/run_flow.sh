#!/bin/sh
# rt_search through the stock ORFS sky130hd flow: synthesis, floorplan, placement, clock tree,
# global and detailed routing, fill and the final GDS ($FLOW_HOME's `make finish`, with
# flow/config.mk and flow/rt_search.sdc), then the final layout's timing at the slow and fast
# corners with the SDC's 5% derate (flow/sta.tcl), the GDS through the kit's KLayout DRC deck
# (sky130A_mr.drc, front and back end, one thread), and its figures from the reports
# (flow/flow_report.py): setup_slack_ns, hold_slack_ns (worst of both corners) and each corner's,
# route_violations (the router's own), route_drc_errors (the kit's deck).
# Everything goes under build/flow/, emptied first. Two threads (NUM_CORES) for the flow, one for
# the DRC. Limits are counts: the detailed router stops after DETAILED_ROUTE_END_ITERATION
# iterations (flow/config.mk) and reports what is left. Exits non-zero when any step fails or a
# report does not parse.
set -eu

ROOT=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME (the ORFS flow folder) is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
for tool in make openroad yosys klayout python3; do
    command -v "$tool" >/dev/null 2>&1 || { echo "run_flow: $tool is missing" >&2; exit 1; }
done
[ -f "$FLOW_HOME/Makefile" ] || { echo "run_flow: no Makefile in FLOW_HOME=$FLOW_HOME" >&2; exit 1; }

WORK="$ROOT/build/flow"
rm -rf "$WORK"
mkdir -p "$WORK/sta"

export RT_ROOT="$ROOT"
NUM_CORES=${NUM_CORES:-2}

start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$WORK" \
        NUM_CORES="$NUM_CORES" finish > "$WORK/make.log" 2>&1; then
    tail -n 40 "$WORK/make.log" >&2
    echo "run_flow: the ORFS flow failed (build/flow/make.log)" >&2
    exit 1
fi

RES="$WORK/results/sky130hd/rt_search/base"
REP="$WORK/reports/sky130hd/rt_search/base"
LOG="$WORK/logs/sky130hd/rt_search/base"

# the corners' libraries and the extraction rules, as the flow itself used them
vars=$(make -s -C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$WORK" \
        print-SLOW_LIB_FILES print-FAST_LIB_FILES print-RCX_RULES)
SLOW_LIB_FILES=$(printf '%s\n' "$vars" | sed -n 's/^SLOW_LIB_FILES: //p')
FAST_LIB_FILES=$(printf '%s\n' "$vars" | sed -n 's/^FAST_LIB_FILES: //p')
RCX_RULES=$(printf '%s\n' "$vars" | sed -n 's/^RCX_RULES: //p')
[ -n "$SLOW_LIB_FILES" ] && [ -n "$FAST_LIB_FILES" ] && [ -n "$RCX_RULES" ] || {
    echo "run_flow: could not read the corners' libraries or RCX_RULES from the flow" >&2; exit 1; }
export SLOW_LIB_FILES FAST_LIB_FILES RCX_RULES
export RT_ODB="$RES/6_final.odb"
export RT_SDC="$ROOT/flow/rt_search.sdc"
export RT_SPEF="$WORK/sta/rt_search.spef"
export RT_WRITTEN_SDC="$WORK/sta/rt_search_timed.sdc"
[ -f "$RT_ODB" ] || { echo "run_flow: no final database $RT_ODB" >&2; exit 1; }
GDS="$RES/6_final.gds"
DECK="$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc"
[ -f "$GDS" ] || { echo "run_flow: no final GDS $GDS" >&2; exit 1; }
[ -f "$DECK" ] || { echo "run_flow: the kit's DRC deck $DECK is missing" >&2; exit 1; }

if ! openroad -no_splash -threads "$NUM_CORES" -exit "$ROOT/flow/sta.tcl" > "$WORK/sta/sta.log" 2>&1; then
    tail -n 40 "$WORK/sta/sta.log" >&2
    echo "run_flow: the timing run failed (build/flow/sta/sta.log)" >&2
    exit 1
fi

mkdir -p "$WORK/drc"
if ! klayout -b -rd input="$GDS" -rd top_cell=rt_search -rd report="$WORK/drc/rt_search_drc.lyrdb" \
        -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=1 -r "$DECK" > "$WORK/drc/drc.log" 2>&1; then
    tail -n 40 "$WORK/drc/drc.log" >&2
    echo "run_flow: the kit's DRC run failed (build/flow/drc/drc.log)" >&2
    exit 1
fi
echo "run_flow: flow, timing and DRC took $(( $(date +%s) - start )) s" >&2

python3 "$ROOT/flow/flow_report.py" "$WORK/sta/sta.log" "$REP/5_route_drc.rpt" "$LOG/5_2_route.log" \
    "$WORK/drc/rt_search_drc.lyrdb" "$WORK/drc/drc.log"
