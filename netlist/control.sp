* control: clock gating, input registers and the self-timed access pulse, of kit standard cells
* on the logic supply (VDD port = VDDL at the top).
* Ports: CLK CE WE A0..A3 D0..D15 RDY RSTN DONE PRE_NR | AR0..AR3 DR0..DR15 DRB0..DRB15 PRE_N WLEN WEN SAE
*        | VDD VSS
* An access is taken at a CLK edge where CE = 1 and RDY was already 1 (R4): the core clock GCLK
* goes through a latch-based gate (sg13g2_lgcp_1), so an enable from a flip-flop makes no runt.
* The 16 D registers have their own gate, open on writes only (R8).
* The pulse P: set by GCLK, ended by END. WLEN = P and P delayed (rises once the address has
* settled) and not END (falls with END itself, without the pulse flop's reset); PRE_N = P or P
* delayed (precharge off during the access, back on only after the wordline has fallen);
* WEN = WLEN and a write; SAE = DONE on a read. END = DONE on a read, DONE delayed by a write
* delay on a write, so reads and writes end WLEN, WEN and PRE_N from one event (R2). RSTN (the
* keeper's wake reset) holds the pulse idle and SAE low (second review, case 1).

.subckt control CLK CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 RDY RSTN DONE PRE_NR AR0 AR1 AR2 AR3 DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 DR8 DR9 DR10 DR11 DR12 DR13 DR14 DR15 DRB0 DRB1 DRB2 DRB3 DRB4 DRB5 DRB6 DRB7 DRB8 DRB9 DRB10 DRB11 DRB12 DRB13 DRB14 DRB15 PRE_N WLEN WEN SAE VDD VSS
* clock gates
xga GATE CE RDY VDD VSS sg13g2_and2_1
xicg GCLK CLK GATE VDD VSS sg13g2_lgcp_1
xgw WGATE CE RDY WE VDD VSS sg13g2_and3_1
xicgw DCLK CLK WGATE VDD VSS sg13g2_lgcp_1
* input registers: address and WE on GCLK
xra0 AR0 GCLK A0 RSTN VDD VSS sg13g2_dfrbpq_1
xra1 AR1 GCLK A1 RSTN VDD VSS sg13g2_dfrbpq_1
xra2 AR2 GCLK A2 RSTN VDD VSS sg13g2_dfrbpq_1
xra3 AR3 GCLK A3 RSTN VDD VSS sg13g2_dfrbpq_1
xrwe WER WERN GCLK WE RSTN VDD VSS sg13g2_dfrbp_1
* data registers on the write-only clock DCLK; Q and Q_N drive the column's write driver
xrd0 DR0 DRB0 DCLK D0 RSTN VDD VSS sg13g2_dfrbp_1
xrd1 DR1 DRB1 DCLK D1 RSTN VDD VSS sg13g2_dfrbp_1
xrd2 DR2 DRB2 DCLK D2 RSTN VDD VSS sg13g2_dfrbp_1
xrd3 DR3 DRB3 DCLK D3 RSTN VDD VSS sg13g2_dfrbp_1
xrd4 DR4 DRB4 DCLK D4 RSTN VDD VSS sg13g2_dfrbp_1
xrd5 DR5 DRB5 DCLK D5 RSTN VDD VSS sg13g2_dfrbp_1
xrd6 DR6 DRB6 DCLK D6 RSTN VDD VSS sg13g2_dfrbp_1
xrd7 DR7 DRB7 DCLK D7 RSTN VDD VSS sg13g2_dfrbp_1
xrd8 DR8 DRB8 DCLK D8 RSTN VDD VSS sg13g2_dfrbp_1
xrd9 DR9 DRB9 DCLK D9 RSTN VDD VSS sg13g2_dfrbp_1
xrd10 DR10 DRB10 DCLK D10 RSTN VDD VSS sg13g2_dfrbp_1
xrd11 DR11 DRB11 DCLK D11 RSTN VDD VSS sg13g2_dfrbp_1
xrd12 DR12 DRB12 DCLK D12 RSTN VDD VSS sg13g2_dfrbp_1
xrd13 DR13 DRB13 DCLK D13 RSTN VDD VSS sg13g2_dfrbp_1
xrd14 DR14 DRB14 DCLK D14 RSTN VDD VSS sg13g2_dfrbp_1
xrd15 DR15 DRB15 DCLK D15 RSTN VDD VSS sg13g2_dfrbp_1
* the pulse flop: D tied high, clocked by GCLK, reset by END or the wake reset
xth ONE VDD VSS sg13g2_tiehi
* (the x2 flop gave the same 0.42 ns from GCLK to P at slow as this x1: short read bench)
xp P GCLK ONE PRSTN VDD VSS sg13g2_dfrbpq_1
* END: ENDN = not(DONE and (not WE or DONE_D)); the write delay is three 4-stage kit delay
* cells in series, at least three times the cell's flip time at sf_cold (R2): one cell gave
* 372 ps against a 155 ps flip there on the schematic column, and two gave 754 ps against a
* 313 ps flip on the extracted column (write_margin bench, nominal; design notes)
* The delay line takes DONE only on a write (DONE_W = DONE and WER): on a read ENDN does not
* use DONE_D, and the three delay cells switching on every read cost 8.2 uA of the read current
* at typ (read_toggle bench, 254.9 to 246.8 uA; design notes)
xdwg DONE_W DONE WER VDD VSS sg13g2_and2_1
xdw0 DONE_D0 DONE_W VDD VSS sg13g2_dlygate4sd3_1
xdw1 DONE_D1 DONE_D0 VDD VSS sg13g2_dlygate4sd3_1
xdw2 DONE_D DONE_D1 VDD VSS sg13g2_dlygate4sd3_1
xen ENDN WERN DONE_D DONE VDD VSS sg13g2_o21ai_1
xpr PRSTN RSTN ENDN VDD VSS sg13g2_and2_1
* PRE_N: 16 precharge-equalizers, the replica's and the keeper's park drain, about 110 fF with
* the extracted column's PRE_N wire. It rises with P but falls a delay cell after P: with
* PRE_N = P the precharge turned on 0.6 ns before the wordline fell, against the cell pulling
* its bitline down, in every column (short read bench on the extracted column, design notes)
xpdl PDL P VDD VSS sg13g2_dlygate4sd1_1
xpor PRE_NP P PDL VDD VSS sg13g2_or2_1
xpre PRE_N PRE_NP VDD VSS sg13g2_buf_8
* WLEN: P and P delayed by a buffer (so that WLEN rises only once the address has settled at
* the predecoders), and ENDN: on a read the wordline falls 0.2 ns after DONE rather than after
* the pulse flop's reset (0.6 ns at typical), which kept every column's low bitline discharging
* to 0 V. At slow the registered address's complement (A1N) settled 0.46 ns before WLEN rose
* with two buffers, so one buffer went (0.12 ns; A1N still settles 0.38 ns before WLEN). A
* NAND3 and an x4 inverter in place of the AND3_2 took 0.35 ns from PD1 to WLEN against its
* 0.32 ns (short read bench, extracted column, slow)
xwd0 PD1 P VDD VSS sg13g2_buf_1
xwl WLEN P PD1 ENDN VDD VSS sg13g2_and3_2
* WEN: 16 write drivers' two 0.8u gates and the wire, about 40 fF
xwe0 WENP WLEN WER VDD VSS sg13g2_and2_1
xwe1 WEN WENP VDD VSS sg13g2_buf_8
* SAE: 16 sense-amplifier tails and resets and the wire, about 60 fF. Two stages, NAND2 and
* an x8 inverter: the first path (AND2 and an x8 buffer, four inversions) took 0.37 ns from
* DONE to SAE at slow, while a bitline falls about 1.3 V/ns there (design notes)
* SAE = DONE and not a write and not in the wake reset. While VDDL ramps at wake-up the
* replica's bitline lags VDDL behind its weak precharge and DONE pulses (at slow 5.5 to 7.8 ns
* after PD); ungated, SAE fired the 16 sense amplifiers under the reset, and with the reset
* released 0.6 ns after SAE fell, SOB was still low and the output latches took 1 (wake bench
* at slow, PD at 25.52 ns: Q 0xFFFF before the first read; design notes). The reset enters on
* the static input, so DONE's path to SAE keeps its two gates. That kept SAE from the ramp by
* timing only (the reset's release came 2.1 ns after DONE's pulse ended at slow; design review
* R20): the static input now also takes the replica's PRE_NR, high only from the start of an
* access's own pulse to 0.4 ns after PRE_N falls, and low whenever the pulse flop is in reset
* (PRE_N is then low, and the keeper parks it low from entry until late in the wake count).
* So SAE = DONE and PRE_NR and not a write and not in the wake reset: no ramp of DONE can
* reach the sense amplifiers. PRE_NR rises long before DONE in an access, and falls after
* PRE_N, about 0.9 ns after DONE at slow, after the output latches have taken the read
xsok SAEOK WERN RSTN PRE_NR VDD VSS sg13g2_and3_1
xsa0 SAEN DONE SAEOK VDD VSS sg13g2_nand2_2
* (an x16 in place of the x8 loaded the NAND2 so that DONE to SAE went from 0.34 to 0.42 ns
* at slow: short read bench, extracted column)
xsa1 SAE SAEN VDD VSS sg13g2_inv_8
.ends control
