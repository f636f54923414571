#!/bin/sh
# Icarus runs of the sequencer bench: the RTL, then the synthesised netlist/seq.sp
# on the kit's standard-cell Verilog models, then the RTL inside the macro's model
# (tb_model.sv, with the plusargs of model_typ.args). Runs from the project's root wherever it
# is called. Each run prints its `failures` and `reset_unknowns`, which signoff's seq rows and
# tests/seq/test_seq.py judge; a bench that finds failures says "not passed" (no $fatal), and the script
# still runs the others. Exits non-zero when a bench does not compile or a run prints no
# figures (a crash), never silently.
set -e
cd "$(dirname "$0")/../.."
V=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
W=$(mktemp -d /tmp/seq_icarus.XXXXXX)
trap 'rm -rf "$W"' EXIT
# run NAME VVP [ARGS...]: the run's output, and its figures checked for
run() {
  name=$1; shift
  vvp -n "$@" > "$W/$name.log" 2>&1 || true
  cat "$W/$name.log"
  grep -q '^failures = ' "$W/$name.log" && grep -q '^reset_unknowns = ' "$W/$name.log" ||
    { echo "run_icarus: the $name run printed no figures"; exit 1; }
}
echo "== RTL"
iverilog -g2012 -o "$W/rtl.vvp" rtl/jarrow_seq.sv tests/seq/tb_jarrow_seq.sv
run rtl "$W/rtl.vvp"
echo "== gate level (netlist/seq.sp)"
python3 tests/seq/sp2v.py netlist/seq.sp "$W/seq_gate.v"
# The kit models' conditional edge paths draw "sorry: ifnone" notes from Icarus;
# specify blocks are not used (zero-delay run).
iverilog -g2012 -DGATE -o "$W/gate.vvp" rtl/jarrow_seq.sv "$W/seq_gate.v" \
  "$V/sg13g2_udp.v" "$V/sg13g2_stdcell.v" tests/seq/tb_jarrow_seq.sv 2>"$W/iverilog.log" ||
  { cat "$W/iverilog.log"; exit 1; }
run gate "$W/gate.vvp"
echo "== around the model"
iverilog -g2012 -o "$W/model.vvp" rtl/jarrow_seq.sv model/jarrow.sv tests/seq/tb_model.sv
run model "$W/model.vvp" $(cat tests/seq/model_typ.args)
