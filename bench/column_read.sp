* column_read: one column alone (as drawn and extracted, or its schematic) writes and reads
*
* The column's drivers are kit buffers from PWL sources, on a supply of the bench's own (vbn),
* with real edges; its sense amplifier drives its next stage, the output latch, whose QN drives
* a kit NOR2 gate and 5 fF of wire as in the macro. VDD, VDDL and VVSS are sources at {vdd},
* {vdd} and 0 V: the column alone, without the header, the rail and the replica.
* Sequence: cells 0 to 14 written to q = 1 and cell 15 (the far end from the sense amplifier) to
* q = 0, one word line at a time with WEN and a precharge between, then two reads: cell 15 (q = 0 among
* fifteen q = 1 on the same bitlines: BL falls, SO falls, QN high) and cell 0 (q = 1, next to
* the sense amplifier: BLB falls, SOB falls, QN low). Each read precharges, raises one word line
* and fires SAE a fixed time after it: tws from the word line's PWL edge to SAE's, set by each
* corner of signoff/column.toml to the design's WL-to-SAE time there (design review R18; the
* bench's WL 50% to SAE 50%, t_ws_ns, comes out 3 to 7 ps longer). 0.4 ns stands here for a run
* without the corner's setting.
* Figures:
*   bl_split_mv   the smaller bitline split |BL - BLB| at SAE 50% of the two reads, at the SA's
*                 inputs (the column's nets BL and BLB)
*   bl_split_far_mv, bl_split_near_mv   the same for each read
*   t_ws_ns       word line 50% to SAE 50% of the far read, as the buffers made it
*   read_errors   reads whose latch (QN) ended on the wrong side, or whose outputs did not
*                 separate (one above 80% of VDD, the other below 20%, 0.65 ns after SAE, while it is high)
* Run time: about a minute a corner with signoff's set-up (116 transistors and their wiring, 40 ns).
.param tws=0.4n
.param tr=50p

* supplies: the column's, and one for the bench's drivers and loads
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vvss vvss 0 0
vbn vbn 0 {vdd}

* word lines: one at a time, as the macro writes: cell i's word line is high from 2.3 + 2.0 i ns
* for 1 ns (cells 0 to 14 written q = 1, cell 15 q = 0); WL15 again for the far read (tr1) and
* WL0 for the near read (tr2)
.param tr1=35.5n
.param tr2=38.5n
vw0 wl0in 0 pwl(0 0 2.3n 0 {2.3n+tr} {vdd} 3.3n {vdd} {3.3n+tr} 0
+ {tr2} 0 {tr2+tr} {vdd} {tr2+tws+0.3n} {vdd} {tr2+tws+0.3n+tr} 0)
vw1 wl1in 0 pwl(0 0 4.3n 0 {4.3n+tr} {vdd} 5.3n {vdd} {5.3n+tr} 0)
vw2 wl2in 0 pwl(0 0 6.3n 0 {6.3n+tr} {vdd} 7.3n {vdd} {7.3n+tr} 0)
vw3 wl3in 0 pwl(0 0 8.3n 0 {8.3n+tr} {vdd} 9.3n {vdd} {9.3n+tr} 0)
vw4 wl4in 0 pwl(0 0 10.3n 0 {10.3n+tr} {vdd} 11.3n {vdd} {11.3n+tr} 0)
vw5 wl5in 0 pwl(0 0 12.3n 0 {12.3n+tr} {vdd} 13.3n {vdd} {13.3n+tr} 0)
vw6 wl6in 0 pwl(0 0 14.3n 0 {14.3n+tr} {vdd} 15.3n {vdd} {15.3n+tr} 0)
vw7 wl7in 0 pwl(0 0 16.3n 0 {16.3n+tr} {vdd} 17.3n {vdd} {17.3n+tr} 0)
vw8 wl8in 0 pwl(0 0 18.3n 0 {18.3n+tr} {vdd} 19.3n {vdd} {19.3n+tr} 0)
vw9 wl9in 0 pwl(0 0 20.3n 0 {20.3n+tr} {vdd} 21.3n {vdd} {21.3n+tr} 0)
vw10 wl10in 0 pwl(0 0 22.3n 0 {22.3n+tr} {vdd} 23.3n {vdd} {23.3n+tr} 0)
vw11 wl11in 0 pwl(0 0 24.3n 0 {24.3n+tr} {vdd} 25.3n {vdd} {25.3n+tr} 0)
vw12 wl12in 0 pwl(0 0 26.3n 0 {26.3n+tr} {vdd} 27.3n {vdd} {27.3n+tr} 0)
vw13 wl13in 0 pwl(0 0 28.3n 0 {28.3n+tr} {vdd} 29.3n {vdd} {29.3n+tr} 0)
vw14 wl14in 0 pwl(0 0 30.3n 0 {30.3n+tr} {vdd} 31.3n {vdd} {31.3n+tr} 0)
vw15 wl15in 0 pwl(0 0 32.3n 0 {32.3n+tr} {vdd} 33.3n {vdd} {33.3n+tr} 0
+ {tr1} 0 {tr1+tr} {vdd} {tr1+tws+0.3n} {vdd} {tr1+tws+0.3n+tr} 0)
xbw0 wl0 wl0in vbn 0 sg13g2_buf_4
xbw1 wl1 wl1in vbn 0 sg13g2_buf_4
xbw2 wl2 wl2in vbn 0 sg13g2_buf_4
xbw3 wl3 wl3in vbn 0 sg13g2_buf_4
xbw4 wl4 wl4in vbn 0 sg13g2_buf_4
xbw5 wl5 wl5in vbn 0 sg13g2_buf_4
xbw6 wl6 wl6in vbn 0 sg13g2_buf_4
xbw7 wl7 wl7in vbn 0 sg13g2_buf_4
xbw8 wl8 wl8in vbn 0 sg13g2_buf_4
xbw9 wl9 wl9in vbn 0 sg13g2_buf_4
xbw10 wl10 wl10in vbn 0 sg13g2_buf_4
xbw11 wl11 wl11in vbn 0 sg13g2_buf_4
xbw12 wl12 wl12in vbn 0 sg13g2_buf_4
xbw13 wl13 wl13in vbn 0 sg13g2_buf_4
xbw14 wl14 wl14in vbn 0 sg13g2_buf_4
xbw15 wl15 wl15in vbn 0 sg13g2_buf_4

* PRE_N high (precharge off) around each access and low (precharging) between them, as in the
* macro; WEN high with each write's word line; DW = 1 for cells 0 to 14, 0 for cell 15
vpre prein 0 pwl(0 0
+ 2.0n 0 {2.0n+tr} {vdd} 3.5n {vdd} {3.5n+tr} 0
+ 4.0n 0 {4.0n+tr} {vdd} 5.5n {vdd} {5.5n+tr} 0
+ 6.0n 0 {6.0n+tr} {vdd} 7.5n {vdd} {7.5n+tr} 0
+ 8.0n 0 {8.0n+tr} {vdd} 9.5n {vdd} {9.5n+tr} 0
+ 10.0n 0 {10.0n+tr} {vdd} 11.5n {vdd} {11.5n+tr} 0
+ 12.0n 0 {12.0n+tr} {vdd} 13.5n {vdd} {13.5n+tr} 0
+ 14.0n 0 {14.0n+tr} {vdd} 15.5n {vdd} {15.5n+tr} 0
+ 16.0n 0 {16.0n+tr} {vdd} 17.5n {vdd} {17.5n+tr} 0
+ 18.0n 0 {18.0n+tr} {vdd} 19.5n {vdd} {19.5n+tr} 0
+ 20.0n 0 {20.0n+tr} {vdd} 21.5n {vdd} {21.5n+tr} 0
+ 22.0n 0 {22.0n+tr} {vdd} 23.5n {vdd} {23.5n+tr} 0
+ 24.0n 0 {24.0n+tr} {vdd} 25.5n {vdd} {25.5n+tr} 0
+ 26.0n 0 {26.0n+tr} {vdd} 27.5n {vdd} {27.5n+tr} 0
+ 28.0n 0 {28.0n+tr} {vdd} 29.5n {vdd} {29.5n+tr} 0
+ 30.0n 0 {30.0n+tr} {vdd} 31.5n {vdd} {31.5n+tr} 0
+ 32.0n 0 {32.0n+tr} {vdd} 33.5n {vdd} {33.5n+tr} 0
+ {tr1-0.2n} 0 {tr1-0.2n+tr} {vdd} {tr1+tws+0.6n} {vdd} {tr1+tws+0.6n+tr} 0
+ {tr2-0.2n} 0 {tr2-0.2n+tr} {vdd} {tr2+tws+0.6n} {vdd} {tr2+tws+0.6n+tr} 0)
xbp pre_n prein vbn 0 sg13g2_buf_4
vwen wenin 0 pwl(0 0
+ 2.2n 0 {2.2n+tr} {vdd} 3.4n {vdd} {3.4n+tr} 0
+ 4.2n 0 {4.2n+tr} {vdd} 5.4n {vdd} {5.4n+tr} 0
+ 6.2n 0 {6.2n+tr} {vdd} 7.4n {vdd} {7.4n+tr} 0
+ 8.2n 0 {8.2n+tr} {vdd} 9.4n {vdd} {9.4n+tr} 0
+ 10.2n 0 {10.2n+tr} {vdd} 11.4n {vdd} {11.4n+tr} 0
+ 12.2n 0 {12.2n+tr} {vdd} 13.4n {vdd} {13.4n+tr} 0
+ 14.2n 0 {14.2n+tr} {vdd} 15.4n {vdd} {15.4n+tr} 0
+ 16.2n 0 {16.2n+tr} {vdd} 17.4n {vdd} {17.4n+tr} 0
+ 18.2n 0 {18.2n+tr} {vdd} 19.4n {vdd} {19.4n+tr} 0
+ 20.2n 0 {20.2n+tr} {vdd} 21.4n {vdd} {21.4n+tr} 0
+ 22.2n 0 {22.2n+tr} {vdd} 23.4n {vdd} {23.4n+tr} 0
+ 24.2n 0 {24.2n+tr} {vdd} 25.4n {vdd} {25.4n+tr} 0
+ 26.2n 0 {26.2n+tr} {vdd} 27.4n {vdd} {27.4n+tr} 0
+ 28.2n 0 {28.2n+tr} {vdd} 29.4n {vdd} {29.4n+tr} 0
+ 30.2n 0 {30.2n+tr} {vdd} 31.4n {vdd} {31.4n+tr} 0
+ 32.2n 0 {32.2n+tr} {vdd} 33.4n {vdd} {33.4n+tr} 0)
xbe wen wenin vbn 0 sg13g2_buf_2
vdw dwin 0 pwl(0 {vdd} 31.8n {vdd} {31.8n+tr} 0)
xbd dw dwin vbn 0 sg13g2_buf_2
xbdb dwb dw vbn 0 sg13g2_inv_2

* SAE fires tws after each read's word-line edge and falls with the precharge's return
vsae saein 0 pwl(0 0 {tr1+tws} 0 {tr1+tws+tr} {vdd} {tr1+tws+0.7n} {vdd} {tr1+tws+0.7n+tr} 0
+ {tr2+tws} 0 {tr2+tws+tr} {vdd} {tr2+tws+0.7n} {vdd} {tr2+tws+0.7n+tr} 0)
xbs sae saein vbn 0 sg13g2_buf_4
vrst rstin 0 pwl(0 0 0.3n 0 0.35n {vdd})
xbr rstn rstin vbn 0 sg13g2_buf_2

* the column, and its next stage: the output latch's schematic (not drawn; this row is on the
* column, extracted), whose QN drives a NOR2 gate and 5 fF of wire as in the macro
.include $ROOT/netlist/output_latch.sp
xcol wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen dw dwb sae so sob
+ vdd vddl vvss 0 column
xol so sob rstn qn vddl 0 output_latch
xld qnld qn 0 vbn 0 sg13g2_nor2_1
xcw qn 0 cparasitic c=5f

.control
save v(xcol.bl) v(xcol.blb) wl15 wl0 sae so sob qn
tran 2p 40n
let vh = @vdd[dc] / 2
let vdl = @vdd[dc]
meas tran twl1 when v(wl15)=vh rise=2
meas tran tsae1 when v(sae)=vh rise=1
meas tran twl2 when v(wl0)=vh rise=2
meas tran tsae2 when v(sae)=vh rise=2
meas tran bl1 find v(xcol.bl) at=tsae1
meas tran blb1 find v(xcol.blb) at=tsae1
meas tran bl2 find v(xcol.bl) at=tsae2
meas tran blb2 find v(xcol.blb) at=tsae2
let tc1 = tsae1 + 0.65e-9
let tc2 = tsae2 + 0.65e-9
meas tran so1 find v(so) at=tc1
meas tran sob1 find v(sob) at=tc1
meas tran qn1 find v(qn) at=tc1
meas tran so2 find v(so) at=tc2
meas tran sob2 find v(sob) at=tc2
meas tran qn2 find v(qn) at=tc2
let bl_split_far_mv = 1000 * (blb1 - bl1)
let bl_split_near_mv = 1000 * (bl2 - blb2)
let bl_split_mv = bl_split_far_mv
if bl_split_near_mv < bl_split_far_mv
  let bl_split_mv = bl_split_near_mv
end
let t_ws_ns = 1e9 * (tsae1 - twl1)
* read 1 (q = 0): SO low, SOB high, QN high; read 2 (q = 1): SOB low, SO high, QN low
let read_errors = 0
if (so1 > 0.2 * vdl) | (sob1 < 0.8 * vdl) | (qn1 < 0.8 * vdl)
  let read_errors = read_errors + 1
  echo "far read (cell 15, q = 0) wrong or undecided: SO $&so1 V, SOB $&sob1 V, QN $&qn1 V"
end
if (sob2 > 0.2 * vdl) | (so2 < 0.8 * vdl) | (qn2 > 0.2 * vdl)
  let read_errors = read_errors + 1
  echo "near read (cell 0, q = 1) wrong or undecided: SO $&so2 V, SOB $&sob2 V, QN $&qn2 V"
end
print bl_split_mv bl_split_far_mv bl_split_near_mv t_ws_ns read_errors
.endc
.end
