* char_loads: the model's first block run. One drawn column's input capacitance on each line it
* shares with the other 15 columns: a wordline, PRE_N, WEN, SAE and its write data DW, from the
* charge that each line's rising edge draws through a 0 V source (C = Q / VDD, gate and wire).
* The model's command bench (model/characterise.py) writes the corner's header and the cells
* above this deck; the next two decks load their lines with these figures times 15 or 16.
* Drivers: kit buffers from PWL sources on the bench's own supply vbn, 0.1 ns edges.
* Prints c_wl_ff c_pre_ff c_wen_ff c_sae_ff c_dw_ff. About 10 s a corner.
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vvss vvss 0 0
vbn vbn 0 {vdd}
xcol wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_n wen dw dwb sae so sob vdd vddl vvss 0 column
* the sense amplifier's next stage, the output latch, out of reset
xol so sob rstn qn vddl 0 output_latch
xwqn qn 0 cparasitic c=5f
vrst rsts 0 {vdd}
xbrst rstn rsts vbn 0 sg13g2_buf_2
* one line at a time: WL0 1-2 ns (precharge on), WEN 3-4 ns, SAE 5-6 ns, DW 7-8 ns, PRE_N
* rises at 9 ns (precharge off)
vwl wls 0 pwl(0 0 1n 0 1.1n {vdd} 2n {vdd} 2.1n 0)
vwen wens 0 pwl(0 0 3n 0 3.1n {vdd} 4n {vdd} 4.1n 0)
vsae saes 0 pwl(0 0 5n 0 5.1n {vdd} 6n {vdd} 6.1n 0)
vdw dws 0 pwl(0 0 7n 0 7.1n {vdd} 8n {vdd} 8.1n 0)
vdwb dwbs 0 {vdd}
vpre pres 0 pwl(0 0 9n 0 9.1n {vdd})
xbwl wld wls vbn 0 sg13g2_buf_4
xbwen wend wens vbn 0 sg13g2_buf_4
xbsae saed saes vbn 0 sg13g2_buf_4
xbdw dwd dws vbn 0 sg13g2_buf_4
xbdwb dwb dwbs vbn 0 sg13g2_buf_2
xbpre pred pres vbn 0 sg13g2_buf_4
* 0 V sources that carry each line's charge
vawl wld wl0 0
vawen wend wen 0
vasae saed sae 0
vadw dwd dw 0
vapre pred pre_n 0
* every cell starts from a defined state, its high node at VDD (cell r holds 1 for r even)
.ic v(xcol.xc0_q)={vdd}
.ic v(xcol.xc1_qb)={vdd}
.ic v(xcol.xc2_q)={vdd}
.ic v(xcol.xc3_qb)={vdd}
.ic v(xcol.xc4_q)={vdd}
.ic v(xcol.xc5_qb)={vdd}
.ic v(xcol.xc6_q)={vdd}
.ic v(xcol.xc7_qb)={vdd}
.ic v(xcol.xc8_q)={vdd}
.ic v(xcol.xc9_qb)={vdd}
.ic v(xcol.xc10_q)={vdd}
.ic v(xcol.xc11_qb)={vdd}
.ic v(xcol.xc12_q)={vdd}
.ic v(xcol.xc13_qb)={vdd}
.ic v(xcol.xc14_q)={vdd}
.ic v(xcol.xc15_qb)={vdd}
* KLU: the default sparse solver's pivot order made char_read at fs_hot take 870 s against
* 83 s with KLU, with the same iterations and the same 64 figures (design notes, note 67)
.options klu
.tran 5p 10n 0 0.1n
.control
run
meas tran qwl integ i(vawl) from=0.9n to=1.9n
meas tran qwen integ i(vawen) from=2.9n to=3.9n
meas tran qsae integ i(vasae) from=4.9n to=5.9n
meas tran qdw integ i(vadw) from=6.9n to=7.9n
meas tran qpre integ i(vapre) from=8.9n to=9.9n
let v = @vbn[dc]
let c_wl_ff = qwl / v * 1e15
let c_wen_ff = qwen / v * 1e15
let c_sae_ff = qsae / v * 1e15
let c_dw_ff = qdw / v * 1e15
let c_pre_ff = qpre / v * 1e15
print c_wl_ff c_pre_ff c_wen_ff c_sae_ff c_dw_ff
.endc
.end
