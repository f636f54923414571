* char_read: the model's third block run: a column's bitline split and its sense amplifier,
* output latch and Q driver, at three sense times. The array's 16 drawn columns (their
* extraction, as the macro holds them), on the row decoder's wordlines and the retention rail's
* footer, read their cells 14 (q = 1) and 15 (q = 0, the far end from the sense amplifier) in
* turn, so Q toggles at every read; SAE's source edge comes a set time after
* WLEN's (parameters tws1 to tws3, from model/characterise.py), two reads each. The sense amplifier's outputs
* drive the output latch; its QN drives the keeper's Q driver (kp_nor2q, ISO low) and 5 fF of
* wire; Q drives a kit inverter and 5 fF of wire, as in the macro benches.
* Column 15 is measured; each column's sense amplifier drives its output latch, and column
* 15's latch the Q driver. The wordlines come from the row decoder, PRE_N and SAE from kit
* buffers, each loaded by the 16 columns; VDD is the bench's source, and VDDL (precharge, sense amplifier, latch, Q driver) is at {vddl}, the
* header's output during reads (char_hdr); VDDL's droop within a read is not here.
* Read k starts at Tk = 5 + 10 (k - 1) ns: PRE_N rises (precharge off) at Tk, WLEN rises at
* Tk + 0.2 ns and falls 0.7 ns after SAE's source edge, SAE falls 1.5 ns after it rises and PRE_N
* falls 0.1 ns later.
* Prints, for each read k (1 to 6): t_ws_ns_k (WL 50% rising to SAE 50% rising), split_mv_k
* (|BL - BLB| at SAE 50%, at the sense amplifier's inputs), t_sae_q_ns_k (SAE 50% to Q 50%: Q
* rises on odd k, falls on even k), q_ok_k (1 when Q ended on the cell's value), and
* q_vddl_fc: the charge VDDL gives over reads 1 and 2 (5 to 25 ns), halved, in fC, and
* t_sae_abs_ns_1 (read 1's SAE); it writes VDDL's current to read_i.dat for char_hdr. About 40 s
* for two reads, 130 s for six, at slow.
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
* the array's virtual ground from the retention rail (footer on: AWAKE high from a kit buffer
* on VDD, as the keeper drives it): all 16 cells of the row sink their read current into it
xrail vvss awake vdd 0 rail
vawk awks 0 {vdd}
xbawk awake awks vbn 0 sg13g2_buf_2
vbn vbn 0 {vdd}
* the row decoder's supply: VDDL while the wordline rises ({vddl_wl})
vbw vbw 0 {vddl_wl}
* the 16 drawn columns on the row decoder's wordlines; column 15, the far one, is measured
xcol0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen dw dwb sae so0 sob0 vdd vddl vvss 0 column
xol0 so0 sob0 rstn qn0 vddl 0 output_latch
xwqn0 qn0 0 cparasitic c=5f
xcol1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen dw dwb sae so1 sob1 vdd vddl vvss 0 column
xol1 so1 sob1 rstn qn1 vddl 0 output_latch
xwqn1 qn1 0 cparasitic c=5f
xcol2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen dw dwb sae so2 sob2 vdd vddl vvss 0 column
xol2 so2 sob2 rstn qn2 vddl 0 output_latch
xwqn2 qn2 0 cparasitic c=5f
xcol3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen dw dwb sae so3 sob3 vdd vddl vvss 0 column
xol3 so3 sob3 rstn qn3 vddl 0 output_latch
xwqn3 qn3 0 cparasitic c=5f
xcol4 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen dw dwb sae so4 sob4 vdd vddl vvss 0 column
xol4 so4 sob4 rstn qn4 vddl 0 output_latch
xwqn4 qn4 0 cparasitic c=5f
xcol5 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen dw dwb sae so5 sob5 vdd vddl vvss 0 column
xol5 so5 sob5 rstn qn5 vddl 0 output_latch
xwqn5 qn5 0 cparasitic c=5f
xcol6 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen dw dwb sae so6 sob6 vdd vddl vvss 0 column
xol6 so6 sob6 rstn qn6 vddl 0 output_latch
xwqn6 qn6 0 cparasitic c=5f
xcol7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen dw dwb sae so7 sob7 vdd vddl vvss 0 column
xol7 so7 sob7 rstn qn7 vddl 0 output_latch
xwqn7 qn7 0 cparasitic c=5f
xcol8 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen dw dwb sae so8 sob8 vdd vddl vvss 0 column
xol8 so8 sob8 rstn qn8 vddl 0 output_latch
xwqn8 qn8 0 cparasitic c=5f
xcol9 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen dw dwb sae so9 sob9 vdd vddl vvss 0 column
xol9 so9 sob9 rstn qn9 vddl 0 output_latch
xwqn9 qn9 0 cparasitic c=5f
xcol10 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen dw dwb sae so10 sob10 vdd vddl vvss 0 column
xol10 so10 sob10 rstn qn10 vddl 0 output_latch
xwqn10 qn10 0 cparasitic c=5f
xcol11 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen dw dwb sae so11 sob11 vdd vddl vvss 0 column
xol11 so11 sob11 rstn qn11 vddl 0 output_latch
xwqn11 qn11 0 cparasitic c=5f
xcol12 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen dw dwb sae so12 sob12 vdd vddl vvss 0 column
xol12 so12 sob12 rstn qn12 vddl 0 output_latch
xwqn12 qn12 0 cparasitic c=5f
xcol13 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen dw dwb sae so13 sob13 vdd vddl vvss 0 column
xol13 so13 sob13 rstn qn13 vddl 0 output_latch
xwqn13 qn13 0 cparasitic c=5f
xcol14 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen dw dwb sae so14 sob14 vdd vddl vvss 0 column
xol14 so14 sob14 rstn qn14 vddl 0 output_latch
xwqn14 qn14 0 cparasitic c=5f
xcol15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen dw dwb sae so sob vdd vddl vvss 0 column
xol so sob rstn qn vddl 0 output_latch
xwqn qn 0 cparasitic c=5f
xq qn iso q vddl 0 kp_nor2q
xlq lq q vbn 0 sg13g2_inv_1
xwq q 0 cparasitic c=5f
* the top level's wire stubs on PRE_N, SAE and WEN (2 fF each)
xcpre pre_n 0 cparasitic c=2f
xcsae sae 0 cparasitic c=2f
xcwen wen 0 cparasitic c=2f
* held inputs: no write (WEN low), data 0 / 1, latch out of reset after 1 ns, ISO low
vwen wens 0 0
xbwen wen wens vbn 0 sg13g2_buf_2
vdw dws 0 0
xbdw dw dws vbn 0 sg13g2_buf_2
vdwb dwbs 0 {vdd}
xbdwb dwb dwbs vbn 0 sg13g2_buf_2
vrst rsts 0 pwl(0 0 1n 0 1.1n {vdd})
xbrst rstn rsts vbn 0 sg13g2_buf_2
viso isos 0 0
xbiso iso isos vbn 0 sg13g2_buf_2
* drivers: each read's edges (PWL), through kit buffers
vpres pres 0 pwl(0 0
+ 5n 0
+ 5.1n {vdd}
+ {5n+0.2n+tws1+1.6n} {vdd}
+ {5n+0.3n+tws1+1.6n} 0
+ 15n 0
+ 15.1n {vdd}
+ {15n+0.2n+tws1+1.6n} {vdd}
+ {15n+0.3n+tws1+1.6n} 0
+ 25n 0
+ 25.1n {vdd}
+ {25n+0.2n+tws2+1.6n} {vdd}
+ {25n+0.3n+tws2+1.6n} 0
+ 35n 0
+ 35.1n {vdd}
+ {35n+0.2n+tws2+1.6n} {vdd}
+ {35n+0.3n+tws2+1.6n} 0
+ 45n 0
+ 45.1n {vdd}
+ {45n+0.2n+tws3+1.6n} {vdd}
+ {45n+0.3n+tws3+1.6n} 0
+ 55n 0
+ 55.1n {vdd}
+ {55n+0.2n+tws3+1.6n} {vdd}
+ {55n+0.3n+tws3+1.6n} 0)
xbpre pre_n pres vbn 0 sg13g2_buf_8
* the wordlines come from the row decoder (its predecoders, row NANDs and drivers, on VDDL
* while the wordline rises: supply vbw at {vddl_wl}), A3 A2 A1 = 1 and A0 choosing row 14 or
* 15, WLEN from a kit buffer giving each read's wordline pulse
vwlens wlens 0 pwl(0 0
+ 5.2n 0
+ 5.3n {vdd}
+ {5n+0.2n+tws1+0.7n} {vdd}
+ {5n+0.3n+tws1+0.7n} 0
+ 15.2n 0
+ 15.3n {vdd}
+ {15n+0.2n+tws1+0.7n} {vdd}
+ {15n+0.3n+tws1+0.7n} 0
+ 25.2n 0
+ 25.3n {vdd}
+ {25n+0.2n+tws2+0.7n} {vdd}
+ {25n+0.3n+tws2+0.7n} 0
+ 35.2n 0
+ 35.3n {vdd}
+ {35n+0.2n+tws2+0.7n} {vdd}
+ {35n+0.3n+tws2+0.7n} 0
+ 45.2n 0
+ 45.3n {vdd}
+ {45n+0.2n+tws3+0.7n} {vdd}
+ {45n+0.3n+tws3+0.7n} 0
+ 55.2n 0
+ 55.3n {vdd}
+ {55n+0.2n+tws3+0.7n} {vdd}
+ {55n+0.3n+tws3+0.7n} 0)
xbwlen wlen wlens vbw 0 sg13g2_buf_2
va0s a0s 0 pwl(0 0
+ 14n 0
+ 14.1n {vdd}
+ 24n {vdd}
+ 24.1n 0
+ 34n 0
+ 34.1n {vdd}
+ 44n {vdd}
+ 44.1n 0
+ 54n 0
+ 54.1n {vdd})
xba0 a0 a0s vbw 0 sg13g2_buf_2
va1s a1s 0 {vddl_wl}
xba1 a1 a1s vbw 0 sg13g2_buf_2
xba2 a2 a1s vbw 0 sg13g2_buf_2
xba3 a3 a1s vbw 0 sg13g2_buf_2
xdec a0 a1 a2 a3 wlen pa0 pa1 pa2 pa3 pb0 pb1 pb2 pb3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vbw 0 row_decoder
* the top level's wire stubs on WLEN (4 fF) and the registered address (3 fF), and its
* estimates on the predecode lines (6 fF each), as netlist/jarrow.sp
xcpa0 pa0 0 cparasitic c=6f
xcpa1 pa1 0 cparasitic c=6f
xcpa2 pa2 0 cparasitic c=6f
xcpa3 pa3 0 cparasitic c=6f
xcpb0 pb0 0 cparasitic c=6f
xcpb1 pb1 0 cparasitic c=6f
xcpb2 pb2 0 cparasitic c=6f
xcpb3 pb3 0 cparasitic c=6f
xcwlen wlen 0 cparasitic c=4f
xca0 a0 0 cparasitic c=3f
xca1 a1 0 cparasitic c=3f
xca2 a2 0 cparasitic c=3f
xca3 a3 0 cparasitic c=3f
vsaes saes 0 pwl(0 0
+ {5n+0.2n+tws1} 0
+ {5n+0.3n+tws1} {vdd}
+ {5n+0.2n+tws1+1.5n} {vdd}
+ {5n+0.3n+tws1+1.5n} 0
+ {15n+0.2n+tws1} 0
+ {15n+0.3n+tws1} {vdd}
+ {15n+0.2n+tws1+1.5n} {vdd}
+ {15n+0.3n+tws1+1.5n} 0
+ {25n+0.2n+tws2} 0
+ {25n+0.3n+tws2} {vdd}
+ {25n+0.2n+tws2+1.5n} {vdd}
+ {25n+0.3n+tws2+1.5n} 0
+ {35n+0.2n+tws2} 0
+ {35n+0.3n+tws2} {vdd}
+ {35n+0.2n+tws2+1.5n} {vdd}
+ {35n+0.3n+tws2+1.5n} 0
+ {45n+0.2n+tws3} 0
+ {45n+0.3n+tws3} {vdd}
+ {45n+0.2n+tws3+1.5n} {vdd}
+ {45n+0.3n+tws3+1.5n} 0
+ {55n+0.2n+tws3} 0
+ {55n+0.3n+tws3} {vdd}
+ {55n+0.2n+tws3+1.5n} {vdd}
+ {55n+0.3n+tws3+1.5n} 0)
xbsae sae saes vbn 0 sg13g2_buf_8
* every cell starts from a defined state, its high node at VDD (cell r holds 1 for r even)
.ic v(xcol0.xc0_q)={vdd} v(xcol1.xc0_q)={vdd} v(xcol2.xc0_q)={vdd} v(xcol3.xc0_q)={vdd} v(xcol4.xc0_q)={vdd} v(xcol5.xc0_q)={vdd} v(xcol6.xc0_q)={vdd} v(xcol7.xc0_q)={vdd} v(xcol8.xc0_q)={vdd} v(xcol9.xc0_q)={vdd} v(xcol10.xc0_q)={vdd} v(xcol11.xc0_q)={vdd} v(xcol12.xc0_q)={vdd} v(xcol13.xc0_q)={vdd} v(xcol14.xc0_q)={vdd} v(xcol15.xc0_q)={vdd}
.ic v(xcol0.xc1_qb)={vdd} v(xcol1.xc1_qb)={vdd} v(xcol2.xc1_qb)={vdd} v(xcol3.xc1_qb)={vdd} v(xcol4.xc1_qb)={vdd} v(xcol5.xc1_qb)={vdd} v(xcol6.xc1_qb)={vdd} v(xcol7.xc1_qb)={vdd} v(xcol8.xc1_qb)={vdd} v(xcol9.xc1_qb)={vdd} v(xcol10.xc1_qb)={vdd} v(xcol11.xc1_qb)={vdd} v(xcol12.xc1_qb)={vdd} v(xcol13.xc1_qb)={vdd} v(xcol14.xc1_qb)={vdd} v(xcol15.xc1_qb)={vdd}
.ic v(xcol0.xc2_q)={vdd} v(xcol1.xc2_q)={vdd} v(xcol2.xc2_q)={vdd} v(xcol3.xc2_q)={vdd} v(xcol4.xc2_q)={vdd} v(xcol5.xc2_q)={vdd} v(xcol6.xc2_q)={vdd} v(xcol7.xc2_q)={vdd} v(xcol8.xc2_q)={vdd} v(xcol9.xc2_q)={vdd} v(xcol10.xc2_q)={vdd} v(xcol11.xc2_q)={vdd} v(xcol12.xc2_q)={vdd} v(xcol13.xc2_q)={vdd} v(xcol14.xc2_q)={vdd} v(xcol15.xc2_q)={vdd}
.ic v(xcol0.xc3_qb)={vdd} v(xcol1.xc3_qb)={vdd} v(xcol2.xc3_qb)={vdd} v(xcol3.xc3_qb)={vdd} v(xcol4.xc3_qb)={vdd} v(xcol5.xc3_qb)={vdd} v(xcol6.xc3_qb)={vdd} v(xcol7.xc3_qb)={vdd} v(xcol8.xc3_qb)={vdd} v(xcol9.xc3_qb)={vdd} v(xcol10.xc3_qb)={vdd} v(xcol11.xc3_qb)={vdd} v(xcol12.xc3_qb)={vdd} v(xcol13.xc3_qb)={vdd} v(xcol14.xc3_qb)={vdd} v(xcol15.xc3_qb)={vdd}
.ic v(xcol0.xc4_q)={vdd} v(xcol1.xc4_q)={vdd} v(xcol2.xc4_q)={vdd} v(xcol3.xc4_q)={vdd} v(xcol4.xc4_q)={vdd} v(xcol5.xc4_q)={vdd} v(xcol6.xc4_q)={vdd} v(xcol7.xc4_q)={vdd} v(xcol8.xc4_q)={vdd} v(xcol9.xc4_q)={vdd} v(xcol10.xc4_q)={vdd} v(xcol11.xc4_q)={vdd} v(xcol12.xc4_q)={vdd} v(xcol13.xc4_q)={vdd} v(xcol14.xc4_q)={vdd} v(xcol15.xc4_q)={vdd}
.ic v(xcol0.xc5_qb)={vdd} v(xcol1.xc5_qb)={vdd} v(xcol2.xc5_qb)={vdd} v(xcol3.xc5_qb)={vdd} v(xcol4.xc5_qb)={vdd} v(xcol5.xc5_qb)={vdd} v(xcol6.xc5_qb)={vdd} v(xcol7.xc5_qb)={vdd} v(xcol8.xc5_qb)={vdd} v(xcol9.xc5_qb)={vdd} v(xcol10.xc5_qb)={vdd} v(xcol11.xc5_qb)={vdd} v(xcol12.xc5_qb)={vdd} v(xcol13.xc5_qb)={vdd} v(xcol14.xc5_qb)={vdd} v(xcol15.xc5_qb)={vdd}
.ic v(xcol0.xc6_q)={vdd} v(xcol1.xc6_q)={vdd} v(xcol2.xc6_q)={vdd} v(xcol3.xc6_q)={vdd} v(xcol4.xc6_q)={vdd} v(xcol5.xc6_q)={vdd} v(xcol6.xc6_q)={vdd} v(xcol7.xc6_q)={vdd} v(xcol8.xc6_q)={vdd} v(xcol9.xc6_q)={vdd} v(xcol10.xc6_q)={vdd} v(xcol11.xc6_q)={vdd} v(xcol12.xc6_q)={vdd} v(xcol13.xc6_q)={vdd} v(xcol14.xc6_q)={vdd} v(xcol15.xc6_q)={vdd}
.ic v(xcol0.xc7_qb)={vdd} v(xcol1.xc7_qb)={vdd} v(xcol2.xc7_qb)={vdd} v(xcol3.xc7_qb)={vdd} v(xcol4.xc7_qb)={vdd} v(xcol5.xc7_qb)={vdd} v(xcol6.xc7_qb)={vdd} v(xcol7.xc7_qb)={vdd} v(xcol8.xc7_qb)={vdd} v(xcol9.xc7_qb)={vdd} v(xcol10.xc7_qb)={vdd} v(xcol11.xc7_qb)={vdd} v(xcol12.xc7_qb)={vdd} v(xcol13.xc7_qb)={vdd} v(xcol14.xc7_qb)={vdd} v(xcol15.xc7_qb)={vdd}
.ic v(xcol0.xc8_q)={vdd} v(xcol1.xc8_q)={vdd} v(xcol2.xc8_q)={vdd} v(xcol3.xc8_q)={vdd} v(xcol4.xc8_q)={vdd} v(xcol5.xc8_q)={vdd} v(xcol6.xc8_q)={vdd} v(xcol7.xc8_q)={vdd} v(xcol8.xc8_q)={vdd} v(xcol9.xc8_q)={vdd} v(xcol10.xc8_q)={vdd} v(xcol11.xc8_q)={vdd} v(xcol12.xc8_q)={vdd} v(xcol13.xc8_q)={vdd} v(xcol14.xc8_q)={vdd} v(xcol15.xc8_q)={vdd}
.ic v(xcol0.xc9_qb)={vdd} v(xcol1.xc9_qb)={vdd} v(xcol2.xc9_qb)={vdd} v(xcol3.xc9_qb)={vdd} v(xcol4.xc9_qb)={vdd} v(xcol5.xc9_qb)={vdd} v(xcol6.xc9_qb)={vdd} v(xcol7.xc9_qb)={vdd} v(xcol8.xc9_qb)={vdd} v(xcol9.xc9_qb)={vdd} v(xcol10.xc9_qb)={vdd} v(xcol11.xc9_qb)={vdd} v(xcol12.xc9_qb)={vdd} v(xcol13.xc9_qb)={vdd} v(xcol14.xc9_qb)={vdd} v(xcol15.xc9_qb)={vdd}
.ic v(xcol0.xc10_q)={vdd} v(xcol1.xc10_q)={vdd} v(xcol2.xc10_q)={vdd} v(xcol3.xc10_q)={vdd} v(xcol4.xc10_q)={vdd} v(xcol5.xc10_q)={vdd} v(xcol6.xc10_q)={vdd} v(xcol7.xc10_q)={vdd} v(xcol8.xc10_q)={vdd} v(xcol9.xc10_q)={vdd} v(xcol10.xc10_q)={vdd} v(xcol11.xc10_q)={vdd} v(xcol12.xc10_q)={vdd} v(xcol13.xc10_q)={vdd} v(xcol14.xc10_q)={vdd} v(xcol15.xc10_q)={vdd}
.ic v(xcol0.xc11_qb)={vdd} v(xcol1.xc11_qb)={vdd} v(xcol2.xc11_qb)={vdd} v(xcol3.xc11_qb)={vdd} v(xcol4.xc11_qb)={vdd} v(xcol5.xc11_qb)={vdd} v(xcol6.xc11_qb)={vdd} v(xcol7.xc11_qb)={vdd} v(xcol8.xc11_qb)={vdd} v(xcol9.xc11_qb)={vdd} v(xcol10.xc11_qb)={vdd} v(xcol11.xc11_qb)={vdd} v(xcol12.xc11_qb)={vdd} v(xcol13.xc11_qb)={vdd} v(xcol14.xc11_qb)={vdd} v(xcol15.xc11_qb)={vdd}
.ic v(xcol0.xc12_q)={vdd} v(xcol1.xc12_q)={vdd} v(xcol2.xc12_q)={vdd} v(xcol3.xc12_q)={vdd} v(xcol4.xc12_q)={vdd} v(xcol5.xc12_q)={vdd} v(xcol6.xc12_q)={vdd} v(xcol7.xc12_q)={vdd} v(xcol8.xc12_q)={vdd} v(xcol9.xc12_q)={vdd} v(xcol10.xc12_q)={vdd} v(xcol11.xc12_q)={vdd} v(xcol12.xc12_q)={vdd} v(xcol13.xc12_q)={vdd} v(xcol14.xc12_q)={vdd} v(xcol15.xc12_q)={vdd}
.ic v(xcol0.xc13_qb)={vdd} v(xcol1.xc13_qb)={vdd} v(xcol2.xc13_qb)={vdd} v(xcol3.xc13_qb)={vdd} v(xcol4.xc13_qb)={vdd} v(xcol5.xc13_qb)={vdd} v(xcol6.xc13_qb)={vdd} v(xcol7.xc13_qb)={vdd} v(xcol8.xc13_qb)={vdd} v(xcol9.xc13_qb)={vdd} v(xcol10.xc13_qb)={vdd} v(xcol11.xc13_qb)={vdd} v(xcol12.xc13_qb)={vdd} v(xcol13.xc13_qb)={vdd} v(xcol14.xc13_qb)={vdd} v(xcol15.xc13_qb)={vdd}
.ic v(xcol0.xc14_q)={vdd} v(xcol1.xc14_q)={vdd} v(xcol2.xc14_q)={vdd} v(xcol3.xc14_q)={vdd} v(xcol4.xc14_q)={vdd} v(xcol5.xc14_q)={vdd} v(xcol6.xc14_q)={vdd} v(xcol7.xc14_q)={vdd} v(xcol8.xc14_q)={vdd} v(xcol9.xc14_q)={vdd} v(xcol10.xc14_q)={vdd} v(xcol11.xc14_q)={vdd} v(xcol12.xc14_q)={vdd} v(xcol13.xc14_q)={vdd} v(xcol14.xc14_q)={vdd} v(xcol15.xc14_q)={vdd}
.ic v(xcol0.xc15_qb)={vdd} v(xcol1.xc15_qb)={vdd} v(xcol2.xc15_qb)={vdd} v(xcol3.xc15_qb)={vdd} v(xcol4.xc15_qb)={vdd} v(xcol5.xc15_qb)={vdd} v(xcol6.xc15_qb)={vdd} v(xcol7.xc15_qb)={vdd} v(xcol8.xc15_qb)={vdd} v(xcol9.xc15_qb)={vdd} v(xcol10.xc15_qb)={vdd} v(xcol11.xc15_qb)={vdd} v(xcol12.xc15_qb)={vdd} v(xcol13.xc15_qb)={vdd} v(xcol14.xc15_qb)={vdd} v(xcol15.xc15_qb)={vdd}
* reads simulated: {nreads} (6, or 2 for the first pass, which only wants VDDL's current)
.csparam nreads={nreads}
* KLU: the default sparse solver's pivot order made char_read at fs_hot take 870 s against
* 83 s with KLU, with the same iterations and the same 64 figures (design notes, note 67)
.options klu
.tran 10p {10n*nreads+6n} 0 0.2n
.control
run
let half = @vbn[dc] / 2
* VDDL's charge over reads 1 and 2 (5 to 25 ns), per read
meas tran qv integ i(vddl) from=5n to=25n
let q_vddl_fc = -qv * 1e15 / 2
meas tran tsae_abs1 when v(sae)=$&half rise=1 from=5n to=15n
let t_sae_abs_ns_1 = tsae_abs1 * 1e9
print q_vddl_fc t_sae_abs_ns_1
set wr_singlescale
wrdata read_i.dat -i(vddl)
* odd reads: cell 14 (q = 1) on WL14, Q rises; even reads: cell 15 (q = 0) on WL15, Q falls
foreach k 1 3 5
  if $k le nreads
    let t0 = 5e-9 + 10e-9 * ($k - 1)
    let t1 = t0 + 10e-9
    let t2 = t0 + 9.5e-9
    meas tran twl$k when v(wl14)=$&half rise=1 from=$&t0 to=$&t1
    meas tran tsae$k when v(sae)=$&half rise=1 from=$&t0 to=$&t1
    meas tran bl$k find v(xcol15.bl) when v(sae)=$&half rise=1 from=$&t0 to=$&t1
    meas tran blb$k find v(xcol15.blb) when v(sae)=$&half rise=1 from=$&t0 to=$&t1
    meas tran tq$k when v(q)=$&half rise=1 from=$&t0 to=$&t2
    meas tran qe$k find v(q) at=$&t2
    let t_ws_ns_$k = (tsae$k - twl$k) * 1e9
    let split_mv_$k = abs(bl$k - blb$k) * 1e3
    let t_sae_q_ns_$k = (tq$k - tsae$k) * 1e9
    let q_ok_$k = qe$k gt half
    print t_ws_ns_$k split_mv_$k t_sae_q_ns_$k q_ok_$k
  end
end
foreach k 2 4 6
  if $k le nreads
    let t0 = 5e-9 + 10e-9 * ($k - 1)
    let t1 = t0 + 10e-9
    let t2 = t0 + 9.5e-9
    meas tran twl$k when v(wl15)=$&half rise=1 from=$&t0 to=$&t1
    meas tran tsae$k when v(sae)=$&half rise=1 from=$&t0 to=$&t1
    meas tran bl$k find v(xcol15.bl) when v(sae)=$&half rise=1 from=$&t0 to=$&t1
    meas tran blb$k find v(xcol15.blb) when v(sae)=$&half rise=1 from=$&t0 to=$&t1
    meas tran tq$k when v(q)=$&half fall=1 from=$&t0 to=$&t2
    meas tran qe$k find v(q) at=$&t2
    let t_ws_ns_$k = (tsae$k - twl$k) * 1e9
    let split_mv_$k = abs(bl$k - blb$k) * 1e3
    let t_sae_q_ns_$k = (tq$k - tsae$k) * 1e9
    let q_ok_$k = qe$k lt half
    print t_ws_ns_$k split_mv_$k t_sae_q_ns_$k q_ok_$k
  end
end
.endc
.end
