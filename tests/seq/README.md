# Sequencer quick benches

Run from the project's root.

- `tb_jarrow_seq.sv`: self-checking Icarus bench of `rtl/jarrow_seq.sv`: reset, wake count,
  entry edge by edge, PD withdrawn at E0, E1, E2 and in Park, PD during the wake count,
  reset in every state, unused state codes, then 20,000 random cycles of PD and RSTN against a
  reference model at N = 2, 3, 4; prints `failures` and `reset_unknowns`.
- `tb_model.sv`: self-checking Icarus bench of the RTL inside the macro's real-number model
  (`model/jarrow.sv`: keeper, VDDL, array, Q): entry edge by edge with an access at E0, Park
  (Q and RDY at 0, isolated, header off, VOK low), wake with its count (RDY at the N-th edge
  after the wake reset's release, N = 2, ISO one edge before), PD withdrawn at E0, E1, E2 and in Park,
  RST_N low in every state, accesses while not ready ignored, data written before each
  power-down read back after every wake; then X on CE, WE, A, D, PD, RST_N and CLK must reach
  the outputs or words, and a reset must recover; prints `failures` and `reset_unknowns`.
- `model_typ.args`: the model's plusargs for `tb_model.sv`, one a line, passed as
  `vvp -n file.vvp $(cat tests/seq/model_typ.args)`. Representative values for the bench, not a
  characterisation: the characterised values come from the model's command bench at each corner.
- `run_icarus.sh`: runs `tb_jarrow_seq.sv` on the RTL and on `netlist/seq.sp` (through
  `sp2v.py`, on the kit's standard-cell Verilog models), then `tb_model.sv` around the model;
  exits non-zero on a failure.
- `sp2v.py`: writes a structural Verilog copy of a kit-cell SPICE subcircuit.
- `seq_tran.sp` (with `.spiceinit`): transistor-level ngspice run of `netlist/seq.sp` at
  typical, 1.2 V, 100 MHz: `SPICE_USERINIT_DIR=tests/seq ngspice -b tests/seq/seq_tran.sp`;
  prints `errors` (27 samples against the mode table), clock-to-output delays and the
  charge of a Ready cycle; exits 1 when errors is not 0. About 30 s.
- `test_seq.py`: pytest: `scripts/gen_seq.py --check` (the committed netlist equals a fresh
  generation) and `run_icarus.sh`.
