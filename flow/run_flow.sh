#!/usr/bin/env bash
# The wake sequencer (rtl/wake_seq.sv) through OpenROAD-flow-scripts' stock flow on sky130hd, from
# synthesis to a routed, finished design (6_final.odb, 6_final.gds), then one timing run per corner on
# the routed design and its extracted parasitics, then flow/flow_report.py, which prints the figures
# (violations, period_ns, derate_pct, setup and hold slack at slow and fast) on stdout.
#
# Usage: flow/run_flow.sh [OUT]   OUT defaults to $SIGNOFF_DIR (when signoff runs it), else build/flow.
# Everything is written under OUT (WORK_HOME: results/, logs/, reports/, objects/); the flow's own output
# goes to OUT/flow.log, so stdout carries only the figures. Exits non-zero when any step fails.
# Also left in OUT: sta_slow.rpt, sta_fast.rpt (read), sta_*_paths.rpt (the worst paths in full),
# final_drc.rpt, antenna.rpt, and wake_seq_routed.png (the flow's picture of the routed block).
#
# Corners (flow/config.mk): slow = sky130_fd_sc_hd__ss_n40C_1v28, fast = sky130_fd_sc_hd__ff_n40C_1v95,
# the slowest and fastest Liberty of the kit's sky130_fd_sc_hd/lib (ccsnoise copies aside): timing this
# routed design with each of the kit's 16 Liberty files, clk to pre took 4.74 ns (longest path) at
# ss_n40C_1v28 against 3.50 at the next, ss_n40C_1v35, and 0.49 ns (shortest) at ff_n40C_1v95 against
# 0.52 at ff_100C_1v95. The slow corner lies outside the IP's box (1.62-1.98 V, -20 to 85 C): its 1.28 V
# judges setup harder than the IP needs. The fast one does not quite cover it: the kit has no Liberty
# above 1.95 V, so hold is judged at 1.95 V, not at the IP's 1.98 V.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out=${1:-${SIGNOFF_DIR:-$root/build/flow}}
mkdir -p "$out"
out=$(cd "$out" && pwd)
# OUT is emptied of the flow's folders below: never the project's root or one of its source folders
case "$out" in
  "$root"|"$root"/flow*|"$root"/rtl*|"$root"/tests*|"$root"/signoff*|"$root"/doc*)
    echo "run_flow.sh: OUT must be a build folder, not $out" >&2; exit 1 ;;
esac

: "${PDK_ROOT:?PDK_ROOT is not set (the kit, sky130A)}"
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export TMPDIR=/tmp
export NUM_CORES=2
for t in openroad yosys make python3; do
  command -v "$t" >/dev/null || { echo "run_flow.sh: missing tool: $t" >&2; exit 1; }
done
[ -f "$FLOW_HOME/Makefile" ] || { echo "run_flow.sh: no OpenROAD-flow-scripts at $FLOW_HOME" >&2; exit 1; }

lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
rcx=$PDK_ROOT/sky130A/libs.tech/openlane
results=$out/results/sky130hd/wake_seq/base
reports=$out/reports/sky130hd/wake_seq/base
log=$out/flow.log
: >"$log"

fail() { echo "run_flow.sh: $1 (log: $log)" >&2; tail -n 30 "$log" >&2; exit 1; }

t0=$(date +%s)
# a fresh run each time: the flow's make would otherwise keep stale results of an earlier run
rm -rf "$out/results" "$out/logs" "$out/reports" "$out/objects" "$out"/sta_* \
    "$out/final_drc.rpt" "$out/antenna.rpt"* "$out/wake_seq_routed.png"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" \
    FLOW_HOME="$FLOW_HOME" >>"$log" 2>&1 || fail "the flow failed"
for f in 6_final.odb 6_final.gds; do
  [ -s "$results/$f" ] || fail "the flow left no $f"
done
# the platform's KLayout DRC deck on 6_final.gds (the flow's own target)
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" \
    FLOW_HOME="$FLOW_HOME" drc >>"$log" 2>&1 || fail "the flow's KLayout DRC failed"
t1=$(date +%s)
# the flow's own picture of the routed block (its GUI, at the finish step), for a reader; not a check
if [ -f "$reports/final_all.webp.png" ]; then
  cp "$reports/final_all.webp.png" "$out/wake_seq_routed.png"
else
  echo "run_flow.sh: the flow left no picture of the routed block (final_all.webp.png)" >&2
fi

# one timing run per corner: the corner's Liberty and its RC rules (max RC at slow, min RC at fast)
run_sta() {
  FLOW_CORNER=$1 FLOW_LIB=$2 FLOW_RCX=$3 FLOW_ODB=$results/6_final.odb \
  FLOW_SDC=$root/flow/constraint.sdc FLOW_REPORT=$out/sta_$1.rpt FLOW_PATHS=$out/sta_$1_paths.rpt \
  FLOW_SPEF=$out/sta_$1.spef \
    openroad -no_init -no_splash -exit "$root/flow/sta.tcl" >>"$log" 2>&1 || fail "timing at $1 failed"
}
run_sta slow "$lib/sky130_fd_sc_hd__ss_n40C_1v28.lib" "$rcx/rules.openrcx.sky130A.max.calibre"
run_sta fast "$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib" "$rcx/rules.openrcx.sky130A.min.calibre"

# the router's DRC again and the antenna check, on the finished design
FLOW_ODB=$results/6_final.odb FLOW_FINAL_DRC=$out/final_drc.rpt FLOW_ANTENNA=$out/antenna.rpt \
  openroad -no_init -no_splash -exit "$root/flow/drc.tcl" >>"$log" 2>&1 || fail "the DRC check failed"
t2=$(date +%s)
echo "run_flow.sh: flow and KLayout DRC $((t1 - t0)) s, timing and checks $((t2 - t1)) s" | tee -a "$log" >&2

python3 "$root/flow/flow_report.py" \
    --route-drc "$reports/5_route_drc.rpt" --final-drc "$out/final_drc.rpt" \
    --klayout-drc "$reports/6_drc.lyrdb" --antenna "$out/antenna.rpt" \
    "$out/sta_slow.rpt" "$out/sta_fast.rpt"
