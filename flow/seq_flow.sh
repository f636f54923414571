#!/bin/sh
# The sequencer's flow run, a command bench of signoff/jarrow.toml: rtl/jarrow_seq.sv to a
# routed, filled layout with the stock OpenROAD flow (flow/config.mk), then, on 6_final.odb:
#   route_violations  the detailed router's violations after its last pass
#   slack_slow_ns     worst of setup, hold, recovery and removal slack: slow Liberty
#                     (1.08 V, 125 C), extracted RC scaled by 1.11
#   slack_fast_ns     the same with fast Liberty (1.32 V, -40 C) and RC scaled by 0.89
# (the kit's one RC rule set, moved as far as sign-off's max and min RC lie from nominal).
# Each corner is timed alone, in an OpenROAD session of its own, with the committed SDC (its 5%
# derate, port budgets from the tree's mean arrival). Exits non-zero if the flow or a
# measurement fails. Starts from a clean build/seq_flow. Run time: 55 s under signoff sim
# (NUM_CORES 4), the flow being most of it.
set -eu
cd "$(dirname "$0")/.."
: "${FLOW_HOME:?}" "${PDK_ROOT:?}"
W=build/seq_flow
OUT=${SIGNOFF_DIR:-$W}
rm -rf "$W"
mkdir -p "$W" "$OUT"

if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$PWD/flow/config.mk" >"$OUT/flow.log" 2>&1; then
  tail -n 30 "$OUT/flow.log"
  echo "seq_flow: the flow failed, see $OUT/flow.log" >&2
  exit 1
fi
RES=$W/results/ihp-sg13g2/jarrow_seq/base
METRICS=$W/logs/ihp-sg13g2/jarrow_seq/base/5_2_route.json

# The router's own count; a missing metric stops the script.
drc=$(python3 -c 'import json, sys; print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))' "$METRICS")

cat >"$OUT/sta.tcl" <<'TCL'
# One corner: its Liberty, fresh extraction with that corner's RC, then the SDC, read last so
# that the port budgets see the annotated tree.
read_db $env(RES)/6_final.odb
read_liberty $env(LIB)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $env(FLOW_HOME)/platforms/ihp-sg13g2/rcx_patterns.rules
adjust_rc -res_factor $env(RC) -cc_factor $env(RC) -gndc_factor $env(RC)
write_spef $env(OUT)/seq_$env(CORNER).spef
read_spef $env(OUT)/seq_$env(CORNER).spef
set ::clock_tree_built 1
read_sdc flow/constraint.sdc
set_propagated_clock [all_clocks]
# check_setup returns 1 when it finds nothing: no unclocked register, unconstrained end or loop.
if {![check_setup -verbose]} { error "check_setup found unconstrained or unclocked points" }
report_parasitic_annotation -report_unannotated
report_checks -path_delay min_max -group_path_count 5 -fields {slew cap}
set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
foreach s [list $setup $hold] { if {abs($s) > 1e3} { error "no timed path" } }
puts "RESULT setup $setup hold $hold"
TCL

# time_corner CORNER LIBERTY RC_SCALE: prints the worse of setup (with recovery) and hold (with
# removal); a failed session or an absent result line stops the script.
time_corner() {
  CORNER=$1 LIB=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/$2.lib RC=$3 RES=$RES OUT=$OUT \
    openroad -no_init -exit "$OUT/sta.tcl" >"$OUT/sta_$1.log" 2>&1 ||
    { tail -n 20 "$OUT/sta_$1.log" >&2; echo "seq_flow: STA at $1 failed" >&2; return 1; }
  awk '/^RESULT setup/ { printf "%.4f\n", ($3 < $5) ? $3 : $5; n++ } END { exit n != 1 }' "$OUT/sta_$1.log"
}
slack_slow=$(time_corner slow sg13g2_stdcell_slow_1p08V_125C 1.11)
slack_fast=$(time_corner fast sg13g2_stdcell_fast_1p32V_m40C 0.89)

echo "route_violations = $drc"
echo "slack_slow_ns = $slack_slow"
echo "slack_fast_ns = $slack_fast"
