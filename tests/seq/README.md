# Sequencer quick benches

Run from the project's root.

- `tb_jarrow_seq.sv`: self-checking Icarus bench of `rtl/jarrow_seq.sv`: reset, wake count,
  entry edge by edge, PD withdrawn at E0, E1, E2 and in Park, PD during the wake count,
  reset in every state, unused state codes, then 20,000 random cycles of PD and RSTN against a
  reference model at N = 2, 3, 4; prints `failures` and `reset_unknowns`.
- `run_icarus.sh`: runs that bench on the RTL and on `netlist/seq.sp` (through `sp2v.py`, on
  the kit's standard-cell Verilog models); exits non-zero on a failure.
- `sp2v.py`: writes a structural Verilog copy of a kit-cell SPICE subcircuit.
- `seq_tran.sp` (with `.spiceinit`): transistor-level ngspice run of `netlist/seq.sp` at
  typical, 1.2 V, 100 MHz: `SPICE_USERINIT_DIR=tests/seq ngspice -b tests/seq/seq_tran.sp`;
  prints `errors` (27 samples against the mode table), clock-to-output delays and the
  charge of a Ready cycle; exits 1 when errors is not 0. About 30 s.
- `test_seq.py`: pytest: `scripts/gen_seq.py --check` (the committed netlist equals a fresh
  generation) and `run_icarus.sh`.
