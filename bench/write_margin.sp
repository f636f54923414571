* write_margin: write margin of the column at one corner, one mismatch sample (design review R2)
*
* One column (16 bitcells, precharge-equalize, write driver, sense amplifier; the drawn one,
* extracted), the row decoder driving its wordlines, the retention rail's footer on, the header
* feeding VDDL, and the output latch as the sense amplifier's load. Cell 0 holds 0, is written
* to 1, the bitlines are precharged again, and it is written back to 0; the wordline and WEN
* stay up 3 ns each time, far longer than a write needs, so that the flip time is the cell's own.
* The write pulse of the macro outlasts DONE by the control's write delay, a kit delay cell
* (architecture, Timing and split: at least three times the cell's flip time at sf_cold); its
* delay is measured here too, on the same kit cells with the control's load on their output.
* Prints t_flip1_ps and t_flip0_ps (WL0 rising through 50% to the cell's nodes crossing),
* t_wdly_ps (the three delay cells, 50% to 50%) and wm_ratio = t_wdly_ps / the slower flip.
* Run by `make write-margin` at sf_cold with 30 mismatch samples; recorded in runs/.
.include netlist/column.sp

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

* the logic supply through the macro's header (SLEEP low), and the array's ground through the
* retention rail with its footer on (AWAKE high)
xhdr vddl sleep vdd 0 header
xrail vvss awake vdd 0 rail

* inputs from PWL sources through kit buffers on the bench's own supply
vsl sls 0 0
xbsl sleep sls vddb 0 sg13g2_buf_2
vaw aws 0 {vdd}
xbaw awake aws vddb 0 sg13g2_buf_2
va a0s 0 0
xba0 a0 a0s vddb 0 sg13g2_buf_2
* WLEN and WEN: up from 1.2 to 4.2 ns (write 1) and from 6.2 to 9.2 ns (write 0)
vwlen wlens 0 pwl(0 0 1.2n 0 1.3n {vdd} 4.2n {vdd} 4.3n 0 6.2n 0 6.3n {vdd} 9.2n {vdd} 9.3n 0)
xbwlen wlen wlens vddb 0 sg13g2_buf_4
vwen wens 0 pwl(0 0 1.2n 0 1.3n {vdd} 4.2n {vdd} 4.3n 0 6.2n 0 6.3n {vdd} 9.2n {vdd} 9.3n 0)
xbwen wen wens vddb 0 sg13g2_buf_8
* PRE_N high (precharge off) around each write
vpre pres 0 pwl(0 0 1.0n 0 1.1n {vdd} 4.4n {vdd} 4.5n 0 6.0n 0 6.1n {vdd} 9.4n {vdd} 9.5n 0)
xbpre pre_n pres vddb 0 sg13g2_buf_8
* data: 1 for the first write, 0 for the second
vdw dws 0 pwl(0 0 0.5n 0 0.6n {vdd} 5.0n {vdd} 5.1n 0)
xbdw dw dws vddb 0 sg13g2_buf_2
xbdwb dwb dw vddb 0 sg13g2_inv_2
vsae saes 0 0
xbsae sae saes vddb 0 sg13g2_buf_2
vrst rsts 0 pwl(0 0 0.3n 0 0.4n {vdd})
xbrst rstn rsts vddb 0 sg13g2_buf_2

* the row decoder (address 0), its wordlines on the column, its predecode lines with the top
* level's estimates (6 fF each, as netlist/jarrow.sp)
xcpa0 pa0 0 cparasitic c=6f
xcpa1 pa1 0 cparasitic c=6f
xcpa2 pa2 0 cparasitic c=6f
xcpa3 pa3 0 cparasitic c=6f
xcpb0 pb0 0 cparasitic c=6f
xcpb1 pb1 0 cparasitic c=6f
xcpb2 pb2 0 cparasitic c=6f
xcpb3 pb3 0 cparasitic c=6f
xdec a0 a0 a0 a0 wlen pa0 pa1 pa2 pa3 pb0 pb1 pb2 pb3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vddl 0 row_decoder
* the other 15 columns' access gates on WL0 and their wordline wire as drawn (3.54 fF a
* column extracted, 53 fF for 15; the drawn column here brings its own)
xgl 0 wl0 0 0 sg13_lv_nmos w=0.2u l=0.13u m=30
xwwl0 wl0 0 cparasitic c=53f

* the column (drawn: signoff simulates its extraction, bitline wire included) and the sense
* amplifier's next stage
xcol wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen dw dwb sae so sob vdd vddl vvss 0 column
xol so sob rstn qn vddl 0 output_latch
xlq lq qn vddb 0 sg13g2_inv_1

* the control's write delay: its write gate (DONE and WER, WER high on a write) and three kit
* delay cells in series, driven as in the control, into the control's END gate (o21ai) input
vdly dlys 0 pwl(0 0 1.2n 0 1.3n {vdd})
xbdly dlyin dlys vddb 0 sg13g2_buf_2
xdlyg dlyg dlyin vddl vddl 0 sg13g2_and2_1
xdly0 dlymid dlyg vddl 0 sg13g2_dlygate4sd3_1
xdly1 dlymid2 dlymid vddl 0 sg13g2_dlygate4sd3_1
xdly2 dlyout dlymid2 vddl 0 sg13g2_dlygate4sd3_1
xdlyl dlyl vddl dlyout vddl vddl 0 sg13g2_o21ai_1

* start: cell 0 holds 0 (qb high); the other cells hold 1; the operating point solves the rest
* (the drawn column is simulated flat: cell r's nodes are xcR_q and xcR_qb)
.ic v(xcol.xc0_qb)={vdd} v(xcol.xc1_q)={vdd} v(xcol.xc2_q)={vdd} v(xcol.xc3_q)={vdd}
.ic v(xcol.xc4_q)={vdd} v(xcol.xc5_q)={vdd} v(xcol.xc6_q)={vdd} v(xcol.xc7_q)={vdd}
.ic v(xcol.xc8_q)={vdd} v(xcol.xc9_q)={vdd} v(xcol.xc10_q)={vdd} v(xcol.xc11_q)={vdd}
.ic v(xcol.xc12_q)={vdd} v(xcol.xc13_q)={vdd} v(xcol.xc14_q)={vdd} v(xcol.xc15_q)={vdd}

.save v(wl0) v(xcol.xc0_q) v(xcol.xc0_qb) v(dlyin) v(dlyout)
.tran 5p 10n

.control
run
let dq = v(xcol.xc0_q) - v(xcol.xc0_qb)
let hv = @vdd[dc]/2
meas tran twl1 when v(wl0)=hv rise=1
meas tran tfl1 when dq=0 rise=1
meas tran twl0 when v(wl0)=hv rise=2
meas tran tfl0 when dq=0 fall=1
meas tran tdi when v(dlyin)=hv rise=1
meas tran tdo when v(dlyout)=hv rise=1
let t_flip1_ps = (tfl1 - twl1)*1e12
let t_flip0_ps = (tfl0 - twl0)*1e12
let t_wdly_ps = (tdo - tdi)*1e12
let slow_ps = t_flip1_ps
if t_flip0_ps gt t_flip1_ps
  let slow_ps = t_flip0_ps
end
let wm_ratio = t_wdly_ps / slow_ps
print t_flip1_ps t_flip0_ps t_wdly_ps wm_ratio
.endc
.end
