Second review of the plan
=========================

Five cases found by reading the plan, each checked against Jarrow's first circuit. In short,
in the project's own words:

1. **The sequencer came back from power-down in no defined state.** Its flip-flops sit on
   VDDL, which collapses while parked, and nothing pulled its reset as VDDL returned. The
   keeper now drives a wake reset (RST_N and VDDL valid and not parked) into the sequencer,
   the access-pulse flip-flop and the output latches, so the sequencer always starts at the
   beginning of its wake count.
2. **Wordline parks were released with the drivers still unpowered.** Clearing the keeper's
   state latch released the parks at once, while decoder outputs were undefined in the VDDL
   ramp. A second keeper latch now holds the parks, PRE_N and the Q and RDY clamps until the
   sequencer, out of reset, drops ISO one edge before RDY.
3. **A wake bench could pass without ever reaching retention.** A quiet-window rule accepts a
   slow linear VVSS ramp. The retention, wake and hold-SNM benches now start from the
   DC-solved retention state, and the retention bench refuses to print a current when VVSS or
   VDDL leaves its DC value by more than 2%.
4. **PD withdrawn during entry could hang the macro.** PD = 0 now dominates the keeper's state
   latch, and the sequencer goes back to its wake count whenever it samples PD = 0 in entry or
   park; its bench withdraws PD at each entry edge.
5. **The retention budget left out bitline leakage.** The precharge now stays on VDD with
   PRE_N held low by the keeper in retention, and the write drivers' sources return to VVSS, so
   their stacks are cut off; the bitline share is inside the measured retention current.
