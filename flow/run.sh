#!/usr/bin/env bash
# sickle_seq through the stock OpenROAD flow (sky130hd), in build/flow.
# Prints the sign-off figures, each as "name = number":
#   setup_slack_ns  worst setup slack, ss_100C_1v60, 5 % derates, flow's SPEF
#   hold_slack_ns   worst hold slack, ff_n40C_1v95, the same
#   violations      routing DRC after detailed routing plus antenna nets
# Run from the project's root: bash flow/run.sh
set -euo pipefail

fail() { echo "flow: $*" >&2; exit 1; }

[ -f flow/config.mk ] || fail "run this from the project's root"
[ -f "${FLOW_HOME:-}/Makefile" ] || fail "FLOW_HOME does not hold OpenROAD-flow-scripts"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
LIBS=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
SLOW_LIB=$LIBS/sky130_fd_sc_hd__ss_100C_1v60.lib
FAST_LIB=$LIBS/sky130_fd_sc_hd__ff_n40C_1v95.lib
[ -f "$SLOW_LIB" ] && [ -f "$FAST_LIB" ] || fail "ss or ff Liberty missing under $LIBS"

ROOT=$(pwd)
# Under signoff the run folder is $SIGNOFF_DIR (one run folder a worker);
# by hand, build/flow.
WORK=${SIGNOFF_DIR:+$SIGNOFF_DIR/flow}
WORK=${WORK:-$ROOT/build/flow}
RESULTS=$WORK/results/sky130hd/sickle_seq/base
LOGS=$WORK/logs/sky130hd/sickle_seq/base
REPORTS=$WORK/reports/sky130hd/sickle_seq/base

# A fresh run every time: make alone would keep results older than config.mk.
rm -rf "$WORK"
mkdir -p "$WORK"
start=$(date +%s)

# The stock flow to the routed, extracted design (make's default target,
# synthesis to finish). It runs in build/flow, where its stray files land;
# an outer make's flags stay out of it.
echo "flow: ORFS synth .. finish in $WORK (log $WORK/flow.log)" >&2
if ! (cd "$WORK" && env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL \
        make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$ROOT/flow/config.mk" \
        WORK_HOME="$WORK" FLOW_VARIANT=base) > "$WORK/flow.log" 2>&1; then
    tail -n 30 "$WORK/flow.log" >&2
    fail "the stock flow failed ($WORK/flow.log)"
fi
for f in 6_final.odb 6_final.spef; do
    [ -s "$RESULTS/$f" ] || fail "the flow left no $f"
done

# Routing DRC after detailed routing: the router's metric, checked against
# the entries in its final report.
ROUTE_JSON=$LOGS/5_2_route.json
DRC_RPT=$REPORTS/5_route_drc.rpt
[ -s "$ROUTE_JSON" ] || fail "no detailed-routing metrics ($ROUTE_JSON)"
[ -f "$DRC_RPT" ] || fail "no detailed-routing DRC report ($DRC_RPT)"
drc=$(python3 -c 'import json,sys; print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))' \
      "$ROUTE_JSON") || fail "no DRC count in $ROUTE_JSON"
listed=$(grep -c 'violation type' "$DRC_RPT") || true
[ "$drc" -eq "$listed" ] || fail "DRC count $drc differs from the $listed entries in $DRC_RPT"

# Timing, one corner a session; antenna nets with the first.
corner_sta() {  # check, Liberty
    local out=$WORK/sta_$1.log
    if ! SEQ_LIB=$2 SEQ_ODB=$RESULTS/6_final.odb SEQ_SPEF=$RESULTS/6_final.spef \
         SEQ_SDC=$ROOT/flow/constraint.sdc SEQ_CHECK=$1 \
         SEQ_REPORT=$WORK/sta_$1.rpt \
         openroad -no_init -threads 2 -exit "$ROOT/flow/sta_report.tcl" > "$out" 2>&1; then
        tail -n 20 "$out" >&2
        fail "the $1 report failed ($WORK/sta_$1.log)"
    fi
}
figure() {  # log, name
    local v
    v=$(grep -E "^SEQ_FIGURE $2 " "$1" | tail -n 1 | awk '{print $3}') || true
    [ -n "$v" ] || fail "no $2 in $1"
    echo "$v"
}
corner_sta setup "$SLOW_LIB"
corner_sta hold "$FAST_LIB"
setup=$(figure "$WORK/sta_setup.log" setup_slack_ns)
hold=$(figure "$WORK/sta_hold.log" hold_slack_ns)
ant=$(figure "$WORK/sta_setup.log" antenna_nets)

echo "flow: done in $(( $(date +%s) - start )) s; paths in $WORK/sta_setup.rpt," \
     "sta_hold.rpt; $drc routing DRC, $ant antenna nets" >&2
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "violations = $(( drc + ant ))"
