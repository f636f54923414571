* read_short: Jarrow's short read bench, the whole macro doing one write and two reads.
* Hand-written. The whole macro (control, decoder, replica, 16 columns, output latches,
* keeper, header, rail and sequencer) as in the macro bench, with the same drivers and loads,
* but only three accesses, so it runs in minutes: it sets and checks the read timing (design
* review R1) at one corner. Leaves out, against the macro bench: the other 77 accesses, the
* read-after-read current average over 32 cycles (here one read cycle), and so the
* worst pattern over the whole array.
*
* The array starts holding the checkerboard (word r bit b = (r + b) mod 2: rows 0 and 2 hold
* 0xAAAA). Edge k rises at 10k + 5 ns; RST_N is low for the first edge, as in the macro
* bench, and the sequencer raises RDY before edge 5.
*   edge 5 (55 ns): write row 0 with 0x5555, every bit flipped
*   edge 6 (65 ns): read row 0, 0x5555, right after a write (bitlines restored from 0 V);
*                   Q goes from 0 (reset) to 0x5555
*   edge 7 (75 ns): read row 2, 0xAAAA: every Q toggles; column 15 reads 0 then 1, so each
*                   bitline of the far column falls once
* Prints, per read r (6, 7):
*   t_wl_sae_ns_r   WL 50% rising to SAE 50% rising
*   t_sae_wloff_ns_r  SAE 50% rising to WL 50% falling
*   split_mv_r      |BL - BLB| of the far column 15 at SAE 50% rising (where the SA's inputs are)
*   t_rbl_done_ns_r  RBL 50% falling to DONE 50% rising (the detector)
*   t_done_sae_ns_r  DONE 50% rising to SAE 50% rising (the control's gate and buffer)
*   t_wl_rbl_ns_r   WL 50% rising to RBL 50% falling
* and over both reads: t_access_ns (worst, CLK 50% to each toggling Q 50%), bl_split_mv (the
* smallest split), errors (bits wrong 0.3 ns before the next edge), i_read_ua (the macro's VDD
* current averaged over edge 7's cycle, 75 to 85 ns: a read after a read).
.include netlist/column.sp
.include netlist/jarrow.sp
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
* the macro as jarrow_core with its three supply branches on the one VDD, as the jarrow
* wrapper ties them (as the macro bench does), so that probe paths and .ic read xdut.*: with
* the wrapper they would be xdut.xcore.*, and every .ic and measure missed its node
xdut CLK CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 PD RST_N
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 RDY vdd vdd vdd 0 jarrow_core

* inputs: PWL sources through kit buffers on the bench's own supply vddb (real edges, real
* source impedance); the macro's VDD carries only the macro. Changes at 10k ns, 0.1 ns edges.
vces ces 0 pwl(0 0 50n 0 50.1n {vdd} 80n {vdd} 80.1n 0)
xbce CE ces vddb 0 sg13g2_buf_2
vwes wes 0 pwl(0 0 50n 0 50.1n {vdd} 60n {vdd} 60.1n 0)
xbwe WE wes vddb 0 sg13g2_buf_2
va0s a0s 0 0
xba0 A0 a0s vddb 0 sg13g2_buf_2
va1s a1s 0 pwl(0 0 70n 0 70.1n {vdd})
xba1 A1 a1s vddb 0 sg13g2_buf_2
va2s a2s 0 0
xba2 A2 a2s vddb 0 sg13g2_buf_2
va3s a3s 0 0
xba3 A3 a3s vddb 0 sg13g2_buf_2
* data 0x5555 for the write at edge 5 (even bits 1), set at 50 ns as in the macro bench (set
* from time 0, the transient stopped at 11 to 12 ns on node VDDL while the wake reset rose)
vd0 dlo 0 0
vd1 dhi 0 pwl(0 0 50n 0 50.1n {vdd})
xbd0 D0 dhi vddb 0 sg13g2_buf_2
xbd1 D1 dlo vddb 0 sg13g2_buf_2
xbd2 D2 dhi vddb 0 sg13g2_buf_2
xbd3 D3 dlo vddb 0 sg13g2_buf_2
xbd4 D4 dhi vddb 0 sg13g2_buf_2
xbd5 D5 dlo vddb 0 sg13g2_buf_2
xbd6 D6 dhi vddb 0 sg13g2_buf_2
xbd7 D7 dlo vddb 0 sg13g2_buf_2
xbd8 D8 dhi vddb 0 sg13g2_buf_2
xbd9 D9 dlo vddb 0 sg13g2_buf_2
xbd10 D10 dhi vddb 0 sg13g2_buf_2
xbd11 D11 dlo vddb 0 sg13g2_buf_2
xbd12 D12 dhi vddb 0 sg13g2_buf_2
xbd13 D13 dlo vddb 0 sg13g2_buf_2
xbd14 D14 dhi vddb 0 sg13g2_buf_2
xbd15 D15 dlo vddb 0 sg13g2_buf_2
vrsts rsts 0 pwl(0 0 10n 0 10.1n {vdd})
xbrst RST_N rsts vddb 0 sg13g2_buf_2
vpds pds 0 0
xbpd PD pds vddb 0 sg13g2_buf_2
vclks clks 0 pulse(0 {vdd} 4.95n 0.1n 0.1n 4.9n 10n)
xbclk CLK clks vddb 0 sg13g2_buf_4

* each Q and RDY loaded by a kit inverter and 5 fF of wire
xlq0 lq0 Q0 vddb 0 sg13g2_inv_1
xwq0 Q0 0 cparasitic c=5f
xlq1 lq1 Q1 vddb 0 sg13g2_inv_1
xwq1 Q1 0 cparasitic c=5f
xlq2 lq2 Q2 vddb 0 sg13g2_inv_1
xwq2 Q2 0 cparasitic c=5f
xlq3 lq3 Q3 vddb 0 sg13g2_inv_1
xwq3 Q3 0 cparasitic c=5f
xlq4 lq4 Q4 vddb 0 sg13g2_inv_1
xwq4 Q4 0 cparasitic c=5f
xlq5 lq5 Q5 vddb 0 sg13g2_inv_1
xwq5 Q5 0 cparasitic c=5f
xlq6 lq6 Q6 vddb 0 sg13g2_inv_1
xwq6 Q6 0 cparasitic c=5f
xlq7 lq7 Q7 vddb 0 sg13g2_inv_1
xwq7 Q7 0 cparasitic c=5f
xlq8 lq8 Q8 vddb 0 sg13g2_inv_1
xwq8 Q8 0 cparasitic c=5f
xlq9 lq9 Q9 vddb 0 sg13g2_inv_1
xwq9 Q9 0 cparasitic c=5f
xlq10 lq10 Q10 vddb 0 sg13g2_inv_1
xwq10 Q10 0 cparasitic c=5f
xlq11 lq11 Q11 vddb 0 sg13g2_inv_1
xwq11 Q11 0 cparasitic c=5f
xlq12 lq12 Q12 vddb 0 sg13g2_inv_1
xwq12 Q12 0 cparasitic c=5f
xlq13 lq13 Q13 vddb 0 sg13g2_inv_1
xwq13 Q13 0 cparasitic c=5f
xlq14 lq14 Q14 vddb 0 sg13g2_inv_1
xwq14 Q14 0 cparasitic c=5f
xlq15 lq15 Q15 vddb 0 sg13g2_inv_1
xwq15 Q15 0 cparasitic c=5f
xlrdy lrdy RDY vddb 0 sg13g2_inv_1
xwrdy RDY 0 cparasitic c=5f

* a defined start for every bitcell, its high node at VDD (design notes, item 1): the
* checkerboard, row r bit b high when r + b is odd. Nodes as the drawn column's extraction names
* them (xcR_q, flat in the column), which signoff simulates; scripts that run the schematic
* column rename them (highsigma.readtiming.cell_nodes)
.ic v(xdut.xcol0.xc0_qb)={vdd} v(xdut.xcol1.xc0_q)={vdd} v(xdut.xcol2.xc0_qb)={vdd} v(xdut.xcol3.xc0_q)={vdd} v(xdut.xcol4.xc0_qb)={vdd} v(xdut.xcol5.xc0_q)={vdd} v(xdut.xcol6.xc0_qb)={vdd} v(xdut.xcol7.xc0_q)={vdd}
.ic v(xdut.xcol8.xc0_qb)={vdd} v(xdut.xcol9.xc0_q)={vdd} v(xdut.xcol10.xc0_qb)={vdd} v(xdut.xcol11.xc0_q)={vdd} v(xdut.xcol12.xc0_qb)={vdd} v(xdut.xcol13.xc0_q)={vdd} v(xdut.xcol14.xc0_qb)={vdd} v(xdut.xcol15.xc0_q)={vdd}
.ic v(xdut.xcol0.xc1_q)={vdd} v(xdut.xcol1.xc1_qb)={vdd} v(xdut.xcol2.xc1_q)={vdd} v(xdut.xcol3.xc1_qb)={vdd} v(xdut.xcol4.xc1_q)={vdd} v(xdut.xcol5.xc1_qb)={vdd} v(xdut.xcol6.xc1_q)={vdd} v(xdut.xcol7.xc1_qb)={vdd}
.ic v(xdut.xcol8.xc1_q)={vdd} v(xdut.xcol9.xc1_qb)={vdd} v(xdut.xcol10.xc1_q)={vdd} v(xdut.xcol11.xc1_qb)={vdd} v(xdut.xcol12.xc1_q)={vdd} v(xdut.xcol13.xc1_qb)={vdd} v(xdut.xcol14.xc1_q)={vdd} v(xdut.xcol15.xc1_qb)={vdd}
.ic v(xdut.xcol0.xc2_qb)={vdd} v(xdut.xcol1.xc2_q)={vdd} v(xdut.xcol2.xc2_qb)={vdd} v(xdut.xcol3.xc2_q)={vdd} v(xdut.xcol4.xc2_qb)={vdd} v(xdut.xcol5.xc2_q)={vdd} v(xdut.xcol6.xc2_qb)={vdd} v(xdut.xcol7.xc2_q)={vdd}
.ic v(xdut.xcol8.xc2_qb)={vdd} v(xdut.xcol9.xc2_q)={vdd} v(xdut.xcol10.xc2_qb)={vdd} v(xdut.xcol11.xc2_q)={vdd} v(xdut.xcol12.xc2_qb)={vdd} v(xdut.xcol13.xc2_q)={vdd} v(xdut.xcol14.xc2_qb)={vdd} v(xdut.xcol15.xc2_q)={vdd}
.ic v(xdut.xcol0.xc3_q)={vdd} v(xdut.xcol1.xc3_qb)={vdd} v(xdut.xcol2.xc3_q)={vdd} v(xdut.xcol3.xc3_qb)={vdd} v(xdut.xcol4.xc3_q)={vdd} v(xdut.xcol5.xc3_qb)={vdd} v(xdut.xcol6.xc3_q)={vdd} v(xdut.xcol7.xc3_qb)={vdd}
.ic v(xdut.xcol8.xc3_q)={vdd} v(xdut.xcol9.xc3_qb)={vdd} v(xdut.xcol10.xc3_q)={vdd} v(xdut.xcol11.xc3_qb)={vdd} v(xdut.xcol12.xc3_q)={vdd} v(xdut.xcol13.xc3_qb)={vdd} v(xdut.xcol14.xc3_q)={vdd} v(xdut.xcol15.xc3_qb)={vdd}
.ic v(xdut.xcol0.xc4_qb)={vdd} v(xdut.xcol1.xc4_q)={vdd} v(xdut.xcol2.xc4_qb)={vdd} v(xdut.xcol3.xc4_q)={vdd} v(xdut.xcol4.xc4_qb)={vdd} v(xdut.xcol5.xc4_q)={vdd} v(xdut.xcol6.xc4_qb)={vdd} v(xdut.xcol7.xc4_q)={vdd}
.ic v(xdut.xcol8.xc4_qb)={vdd} v(xdut.xcol9.xc4_q)={vdd} v(xdut.xcol10.xc4_qb)={vdd} v(xdut.xcol11.xc4_q)={vdd} v(xdut.xcol12.xc4_qb)={vdd} v(xdut.xcol13.xc4_q)={vdd} v(xdut.xcol14.xc4_qb)={vdd} v(xdut.xcol15.xc4_q)={vdd}
.ic v(xdut.xcol0.xc5_q)={vdd} v(xdut.xcol1.xc5_qb)={vdd} v(xdut.xcol2.xc5_q)={vdd} v(xdut.xcol3.xc5_qb)={vdd} v(xdut.xcol4.xc5_q)={vdd} v(xdut.xcol5.xc5_qb)={vdd} v(xdut.xcol6.xc5_q)={vdd} v(xdut.xcol7.xc5_qb)={vdd}
.ic v(xdut.xcol8.xc5_q)={vdd} v(xdut.xcol9.xc5_qb)={vdd} v(xdut.xcol10.xc5_q)={vdd} v(xdut.xcol11.xc5_qb)={vdd} v(xdut.xcol12.xc5_q)={vdd} v(xdut.xcol13.xc5_qb)={vdd} v(xdut.xcol14.xc5_q)={vdd} v(xdut.xcol15.xc5_qb)={vdd}
.ic v(xdut.xcol0.xc6_qb)={vdd} v(xdut.xcol1.xc6_q)={vdd} v(xdut.xcol2.xc6_qb)={vdd} v(xdut.xcol3.xc6_q)={vdd} v(xdut.xcol4.xc6_qb)={vdd} v(xdut.xcol5.xc6_q)={vdd} v(xdut.xcol6.xc6_qb)={vdd} v(xdut.xcol7.xc6_q)={vdd}
.ic v(xdut.xcol8.xc6_qb)={vdd} v(xdut.xcol9.xc6_q)={vdd} v(xdut.xcol10.xc6_qb)={vdd} v(xdut.xcol11.xc6_q)={vdd} v(xdut.xcol12.xc6_qb)={vdd} v(xdut.xcol13.xc6_q)={vdd} v(xdut.xcol14.xc6_qb)={vdd} v(xdut.xcol15.xc6_q)={vdd}
.ic v(xdut.xcol0.xc7_q)={vdd} v(xdut.xcol1.xc7_qb)={vdd} v(xdut.xcol2.xc7_q)={vdd} v(xdut.xcol3.xc7_qb)={vdd} v(xdut.xcol4.xc7_q)={vdd} v(xdut.xcol5.xc7_qb)={vdd} v(xdut.xcol6.xc7_q)={vdd} v(xdut.xcol7.xc7_qb)={vdd}
.ic v(xdut.xcol8.xc7_q)={vdd} v(xdut.xcol9.xc7_qb)={vdd} v(xdut.xcol10.xc7_q)={vdd} v(xdut.xcol11.xc7_qb)={vdd} v(xdut.xcol12.xc7_q)={vdd} v(xdut.xcol13.xc7_qb)={vdd} v(xdut.xcol14.xc7_q)={vdd} v(xdut.xcol15.xc7_qb)={vdd}
.ic v(xdut.xcol0.xc8_qb)={vdd} v(xdut.xcol1.xc8_q)={vdd} v(xdut.xcol2.xc8_qb)={vdd} v(xdut.xcol3.xc8_q)={vdd} v(xdut.xcol4.xc8_qb)={vdd} v(xdut.xcol5.xc8_q)={vdd} v(xdut.xcol6.xc8_qb)={vdd} v(xdut.xcol7.xc8_q)={vdd}
.ic v(xdut.xcol8.xc8_qb)={vdd} v(xdut.xcol9.xc8_q)={vdd} v(xdut.xcol10.xc8_qb)={vdd} v(xdut.xcol11.xc8_q)={vdd} v(xdut.xcol12.xc8_qb)={vdd} v(xdut.xcol13.xc8_q)={vdd} v(xdut.xcol14.xc8_qb)={vdd} v(xdut.xcol15.xc8_q)={vdd}
.ic v(xdut.xcol0.xc9_q)={vdd} v(xdut.xcol1.xc9_qb)={vdd} v(xdut.xcol2.xc9_q)={vdd} v(xdut.xcol3.xc9_qb)={vdd} v(xdut.xcol4.xc9_q)={vdd} v(xdut.xcol5.xc9_qb)={vdd} v(xdut.xcol6.xc9_q)={vdd} v(xdut.xcol7.xc9_qb)={vdd}
.ic v(xdut.xcol8.xc9_q)={vdd} v(xdut.xcol9.xc9_qb)={vdd} v(xdut.xcol10.xc9_q)={vdd} v(xdut.xcol11.xc9_qb)={vdd} v(xdut.xcol12.xc9_q)={vdd} v(xdut.xcol13.xc9_qb)={vdd} v(xdut.xcol14.xc9_q)={vdd} v(xdut.xcol15.xc9_qb)={vdd}
.ic v(xdut.xcol0.xc10_qb)={vdd} v(xdut.xcol1.xc10_q)={vdd} v(xdut.xcol2.xc10_qb)={vdd} v(xdut.xcol3.xc10_q)={vdd} v(xdut.xcol4.xc10_qb)={vdd} v(xdut.xcol5.xc10_q)={vdd} v(xdut.xcol6.xc10_qb)={vdd} v(xdut.xcol7.xc10_q)={vdd}
.ic v(xdut.xcol8.xc10_qb)={vdd} v(xdut.xcol9.xc10_q)={vdd} v(xdut.xcol10.xc10_qb)={vdd} v(xdut.xcol11.xc10_q)={vdd} v(xdut.xcol12.xc10_qb)={vdd} v(xdut.xcol13.xc10_q)={vdd} v(xdut.xcol14.xc10_qb)={vdd} v(xdut.xcol15.xc10_q)={vdd}
.ic v(xdut.xcol0.xc11_q)={vdd} v(xdut.xcol1.xc11_qb)={vdd} v(xdut.xcol2.xc11_q)={vdd} v(xdut.xcol3.xc11_qb)={vdd} v(xdut.xcol4.xc11_q)={vdd} v(xdut.xcol5.xc11_qb)={vdd} v(xdut.xcol6.xc11_q)={vdd} v(xdut.xcol7.xc11_qb)={vdd}
.ic v(xdut.xcol8.xc11_q)={vdd} v(xdut.xcol9.xc11_qb)={vdd} v(xdut.xcol10.xc11_q)={vdd} v(xdut.xcol11.xc11_qb)={vdd} v(xdut.xcol12.xc11_q)={vdd} v(xdut.xcol13.xc11_qb)={vdd} v(xdut.xcol14.xc11_q)={vdd} v(xdut.xcol15.xc11_qb)={vdd}
.ic v(xdut.xcol0.xc12_qb)={vdd} v(xdut.xcol1.xc12_q)={vdd} v(xdut.xcol2.xc12_qb)={vdd} v(xdut.xcol3.xc12_q)={vdd} v(xdut.xcol4.xc12_qb)={vdd} v(xdut.xcol5.xc12_q)={vdd} v(xdut.xcol6.xc12_qb)={vdd} v(xdut.xcol7.xc12_q)={vdd}
.ic v(xdut.xcol8.xc12_qb)={vdd} v(xdut.xcol9.xc12_q)={vdd} v(xdut.xcol10.xc12_qb)={vdd} v(xdut.xcol11.xc12_q)={vdd} v(xdut.xcol12.xc12_qb)={vdd} v(xdut.xcol13.xc12_q)={vdd} v(xdut.xcol14.xc12_qb)={vdd} v(xdut.xcol15.xc12_q)={vdd}
.ic v(xdut.xcol0.xc13_q)={vdd} v(xdut.xcol1.xc13_qb)={vdd} v(xdut.xcol2.xc13_q)={vdd} v(xdut.xcol3.xc13_qb)={vdd} v(xdut.xcol4.xc13_q)={vdd} v(xdut.xcol5.xc13_qb)={vdd} v(xdut.xcol6.xc13_q)={vdd} v(xdut.xcol7.xc13_qb)={vdd}
.ic v(xdut.xcol8.xc13_q)={vdd} v(xdut.xcol9.xc13_qb)={vdd} v(xdut.xcol10.xc13_q)={vdd} v(xdut.xcol11.xc13_qb)={vdd} v(xdut.xcol12.xc13_q)={vdd} v(xdut.xcol13.xc13_qb)={vdd} v(xdut.xcol14.xc13_q)={vdd} v(xdut.xcol15.xc13_qb)={vdd}
.ic v(xdut.xcol0.xc14_qb)={vdd} v(xdut.xcol1.xc14_q)={vdd} v(xdut.xcol2.xc14_qb)={vdd} v(xdut.xcol3.xc14_q)={vdd} v(xdut.xcol4.xc14_qb)={vdd} v(xdut.xcol5.xc14_q)={vdd} v(xdut.xcol6.xc14_qb)={vdd} v(xdut.xcol7.xc14_q)={vdd}
.ic v(xdut.xcol8.xc14_qb)={vdd} v(xdut.xcol9.xc14_q)={vdd} v(xdut.xcol10.xc14_qb)={vdd} v(xdut.xcol11.xc14_q)={vdd} v(xdut.xcol12.xc14_qb)={vdd} v(xdut.xcol13.xc14_q)={vdd} v(xdut.xcol14.xc14_qb)={vdd} v(xdut.xcol15.xc14_q)={vdd}
.ic v(xdut.xcol0.xc15_q)={vdd} v(xdut.xcol1.xc15_qb)={vdd} v(xdut.xcol2.xc15_q)={vdd} v(xdut.xcol3.xc15_qb)={vdd} v(xdut.xcol4.xc15_q)={vdd} v(xdut.xcol5.xc15_qb)={vdd} v(xdut.xcol6.xc15_q)={vdd} v(xdut.xcol7.xc15_qb)={vdd}
.ic v(xdut.xcol8.xc15_q)={vdd} v(xdut.xcol9.xc15_qb)={vdd} v(xdut.xcol10.xc15_q)={vdd} v(xdut.xcol11.xc15_qb)={vdd} v(xdut.xcol12.xc15_q)={vdd} v(xdut.xcol13.xc15_qb)={vdd} v(xdut.xcol14.xc15_q)={vdd} v(xdut.xcol15.xc15_qb)={vdd}
* the logic domain's supply already up and VVSS at VSS, as in the macro bench
.ic v(xdut.vddl)={vdd} v(xdut.vvss)=0

.save v(clk) v(xdut.wl0) v(xdut.wl2) v(xdut.sae) v(xdut.done) v(xdut.wlen) v(xdut.pre_n)
+ v(xdut.rwl) v(xdut.rbl) v(xdut.xrep.pre_nr) v(xdut.xcol15.bl)
+ v(xdut.xcol15.blb) v(xdut.so15) v(xdut.sob15) v(xdut.vddl) i(vdd)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
* KLU: the default sparse solver's pivot order made char_read at fs_hot take 870 s against
* 83 s with KLU, with the same iterations and the same 64 figures (design notes, note 67)
.options klu
* largest step 0.2 ns: with 1 ns the transient stopped on a too-small step at node VDDL at
* the clock edge at 14.95 ns at fast (design notes); the macro bench's 1 ns passes there
.tran 25p 86n 0 0.2n uic
.control
run
let half = @vdd[dc] / 2
* read 6 (row 0, WL0) and read 7 (row 2, WL2)
meas tran tclk6 when v(clk)=$&half rise=1 from=64n to=66n
meas tran tclk7 when v(clk)=$&half rise=1 from=74n to=76n
meas tran twl6 when v(xdut.wl0)=$&half rise=1 from=65n to=75n
meas tran twlf6 when v(xdut.wl0)=$&half fall=1 from=65n to=75n
meas tran tsae6 when v(xdut.sae)=$&half rise=1 from=65n to=75n
meas tran tdone6 when v(xdut.done)=$&half rise=1 from=65n to=75n
meas tran trbl6 when v(xdut.rbl)=$&half fall=1 from=65n to=75n
meas tran bl6 find v(xdut.xcol15.bl) when v(xdut.sae)=$&half rise=1 from=65n to=75n
meas tran blb6 find v(xdut.xcol15.blb) when v(xdut.sae)=$&half rise=1 from=65n to=75n
let t_wl_sae_ns_6 = (tsae6 - twl6) * 1e9
let t_sae_wloff_ns_6 = (twlf6 - tsae6) * 1e9
let t_wl_rbl_ns_6 = (trbl6 - twl6) * 1e9
let t_rbl_done_ns_6 = (tdone6 - trbl6) * 1e9
let t_done_sae_ns_6 = (tsae6 - tdone6) * 1e9
let split_mv_6 = abs(bl6 - blb6) * 1e3
print t_wl_sae_ns_6 t_sae_wloff_ns_6 t_wl_rbl_ns_6 t_rbl_done_ns_6 t_done_sae_ns_6 split_mv_6
meas tran twl7 when v(xdut.wl2)=$&half rise=1 from=75n to=85n
meas tran twlf7 when v(xdut.wl2)=$&half fall=1 from=75n to=85n
meas tran tsae7 when v(xdut.sae)=$&half rise=1 from=75n to=85n
meas tran tdone7 when v(xdut.done)=$&half rise=1 from=75n to=85n
meas tran trbl7 when v(xdut.rbl)=$&half fall=1 from=75n to=85n
meas tran bl7 find v(xdut.xcol15.bl) when v(xdut.sae)=$&half rise=1 from=75n to=85n
meas tran blb7 find v(xdut.xcol15.blb) when v(xdut.sae)=$&half rise=1 from=75n to=85n
let t_wl_sae_ns_7 = (tsae7 - twl7) * 1e9
let t_sae_wloff_ns_7 = (twlf7 - tsae7) * 1e9
let t_wl_rbl_ns_7 = (trbl7 - twl7) * 1e9
let t_rbl_done_ns_7 = (tdone7 - trbl7) * 1e9
let t_done_sae_ns_7 = (tsae7 - tdone7) * 1e9
let split_mv_7 = abs(bl7 - blb7) * 1e3
print t_wl_sae_ns_7 t_sae_wloff_ns_7 t_wl_rbl_ns_7 t_rbl_done_ns_7 t_done_sae_ns_7 split_mv_7
let bl_split_mv = split_mv_6
if split_mv_7 lt split_mv_6
  let bl_split_mv = split_mv_7
end
* access: read 6 raises the even bits from the reset 0; read 7 toggles every bit
let t_access_ns = 0
let errors = 0
foreach b 0 2 4 6 8 10 12 14
  meas tran ta6_$b when v(q$b)=$&half rise=1 from=65n to=74.7n
  let t_access_ns = max(t_access_ns, (ta6_$b - tclk6) * 1e9)
  meas tran ta7_$b when v(q$b)=$&half fall=1 from=75n to=84.7n
  let t_access_ns = max(t_access_ns, (ta7_$b - tclk7) * 1e9)
end
foreach b 1 3 5 7 9 11 13 15
  meas tran ta7_$b when v(q$b)=$&half rise=1 from=75n to=84.7n
  let t_access_ns = max(t_access_ns, (ta7_$b - tclk7) * 1e9)
end
* errors: each Q 0.3 ns before the next edge against 0x5555 (read 6) and 0xAAAA (read 7)
foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran qs6_$b find v(q$b) at=74.7n
  meas tran qs7_$b find v(q$b) at=84.7n
end
foreach b 0 2 4 6 8 10 12 14
  let errors = errors + (qs6_$b lt half) + (qs7_$b gt half)
end
foreach b 1 3 5 7 9 11 13 15
  let errors = errors + (qs6_$b gt half) + (qs7_$b lt half)
end
meas tran iavg avg i(vdd) from=75n to=85n
let i_read_ua = -iavg * 1e6
print t_access_ns bl_split_mv errors i_read_ua
set wr_singlescale
set wr_vecnames
option numdgt=5
wrdata read_short.dat v(clk) v(xdut.wl0) v(xdut.wl2) v(xdut.sae) v(xdut.done) v(xdut.wlen) v(xdut.pre_n) v(xdut.rwl) v(xdut.rbl) v(xdut.xcol15.bl) v(xdut.xcol15.blb) v(xdut.so15) v(xdut.sob15) v(xdut.vddl) v(q0) v(q15)
.endc
.end
