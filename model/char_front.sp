* char_front: the model's second block run: the read path from CLK to the wordline and from the
* wordline to SAE. Blocks: the control (clock gate, registers, the self-timed pulse), the row
* decoder with its wordline drivers and the replica column with its DONE detector, all as
* transistors, on a logic supply at {vddl}: the header's output during reads (char_hdr, from
* the domain's read current; the first pass runs at VDD to measure that current). Each line the 16 columns share carries 16 times one
* column's capacitance from char_loads (parameters c_wl, c_pre, c_wen, c_sae, c_dw, in F, written
* by model/characterise.py above this deck), as kit capacitors, plus the top level's wire stubs
* (netlist/jarrow.sp). Not here: the keeper's 16 wordline park drains and its PRE_N park drain
* (each a 0.6u NMOS drain, about 0.5 fF), and VDDL's droop within a read (16 sense amplifiers
* and the precharge draw their charge from the header's decap after SAE).
* Inputs through kit buffers from PWL sources on the bench's own supply (0.1 ns edges); RDY and
* RSTN, which the sequencer and keeper drive in the macro, come from kit buffers too.
* Sequence: RSTN low until 3 ns; edges at 5, 15 and 25 ns (10 ns period); CE from 10 ns: a read
* of row 0 at 15 ns, then of row 2 at 25 ns (a read after a read, as the macro bench's read 7).
* Prints, for each read k (1, 2): t_clk_wl_ns_k (CLK 50% to WL 50% rising), t_wl_sae_ns_k (WL
* 50% to SAE 50% rising), t_wl_fall_ns_k (SAE 50% to WL 50% falling), and q_vddl_fc: the
* charge VDDL gives over read 2's cycle (25 to 35 ns), in fC; it writes VDDL's current to
* front_i.dat for char_hdr. About 30 s a corner.
vddl VDDL 0 {vddl}
vddb vddb 0 {vdd}

xctl CLK CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 RDY RSTN DONE PRE_NR AR0 AR1 AR2 AR3 DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 DR8 DR9 DR10 DR11 DR12 DR13 DR14 DR15 DRB0 DRB1 DRB2 DRB3 DRB4 DRB5 DRB6 DRB7 DRB8 DRB9 DRB10 DRB11 DRB12 DRB13 DRB14 DRB15 PRE_N WLEN WEN SAE VDDL 0 control
xdec AR0 AR1 AR2 AR3 WLEN PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDL 0 row_decoder
xrep WLEN PRE_N RWL RBL RBLB DONE PRE_NR VDDL 0 replica
* the top level's estimates on the predecode lines (6 fF each) and the replica's lines (RWL
* 28.5 fF, RBL and RBLB 9.5 fF), as netlist/jarrow.sp
xcpa0 PA0 0 cparasitic c=6f
xcpa1 PA1 0 cparasitic c=6f
xcpa2 PA2 0 cparasitic c=6f
xcpa3 PA3 0 cparasitic c=6f
xcpb0 PB0 0 cparasitic c=6f
xcpb1 PB1 0 cparasitic c=6f
xcpb2 PB2 0 cparasitic c=6f
xcpb3 PB3 0 cparasitic c=6f
xcrwl RWL 0 cparasitic c=28.5f
xcrbl RBL 0 cparasitic c=9.5f
xcrblb RBLB 0 cparasitic c=9.5f
* PRE_NR to the control's SAE gate (4 fF, as netlist/jarrow.sp)
xcprenr PRE_NR 0 cparasitic c=4f
* loads: 16 columns on each shared line, and the top level's stubs (2 fF, 4 fF, 3 fF, 12 fF)
xcwl0 WL0 0 cparasitic c={16*c_wl}
xcwl1 WL1 0 cparasitic c={16*c_wl}
xcwl2 WL2 0 cparasitic c={16*c_wl}
xcwl3 WL3 0 cparasitic c={16*c_wl}
xcwl4 WL4 0 cparasitic c={16*c_wl}
xcwl5 WL5 0 cparasitic c={16*c_wl}
xcwl6 WL6 0 cparasitic c={16*c_wl}
xcwl7 WL7 0 cparasitic c={16*c_wl}
xcwl8 WL8 0 cparasitic c={16*c_wl}
xcwl9 WL9 0 cparasitic c={16*c_wl}
xcwl10 WL10 0 cparasitic c={16*c_wl}
xcwl11 WL11 0 cparasitic c={16*c_wl}
xcwl12 WL12 0 cparasitic c={16*c_wl}
xcwl13 WL13 0 cparasitic c={16*c_wl}
xcwl14 WL14 0 cparasitic c={16*c_wl}
xcwl15 WL15 0 cparasitic c={16*c_wl}
xcpre PRE_N 0 cparasitic c={16*c_pre+2f}
xcwen WEN 0 cparasitic c={16*c_wen+2f}
xcsae SAE 0 cparasitic c={16*c_sae+2f}
xcwlen WLEN 0 cparasitic c=4f
xcdone DONE 0 cparasitic c=4f
xca0 AR0 0 cparasitic c=3f
xca1 AR1 0 cparasitic c=3f
xca2 AR2 0 cparasitic c=3f
xca3 AR3 0 cparasitic c=3f
xcdr0 DR0 0 cparasitic c={c_dw+5f}
xcdrb0 DRB0 0 cparasitic c={c_dw+5f}
xcdr1 DR1 0 cparasitic c={c_dw+5f}
xcdrb1 DRB1 0 cparasitic c={c_dw+5f}
xcdr2 DR2 0 cparasitic c={c_dw+5f}
xcdrb2 DRB2 0 cparasitic c={c_dw+5f}
xcdr3 DR3 0 cparasitic c={c_dw+5f}
xcdrb3 DRB3 0 cparasitic c={c_dw+5f}
xcdr4 DR4 0 cparasitic c={c_dw+5f}
xcdrb4 DRB4 0 cparasitic c={c_dw+5f}
xcdr5 DR5 0 cparasitic c={c_dw+5f}
xcdrb5 DRB5 0 cparasitic c={c_dw+5f}
xcdr6 DR6 0 cparasitic c={c_dw+5f}
xcdrb6 DRB6 0 cparasitic c={c_dw+5f}
xcdr7 DR7 0 cparasitic c={c_dw+5f}
xcdrb7 DRB7 0 cparasitic c={c_dw+5f}
xcdr8 DR8 0 cparasitic c={c_dw+5f}
xcdrb8 DRB8 0 cparasitic c={c_dw+5f}
xcdr9 DR9 0 cparasitic c={c_dw+5f}
xcdrb9 DRB9 0 cparasitic c={c_dw+5f}
xcdr10 DR10 0 cparasitic c={c_dw+5f}
xcdrb10 DRB10 0 cparasitic c={c_dw+5f}
xcdr11 DR11 0 cparasitic c={c_dw+5f}
xcdrb11 DRB11 0 cparasitic c={c_dw+5f}
xcdr12 DR12 0 cparasitic c={c_dw+5f}
xcdrb12 DRB12 0 cparasitic c={c_dw+5f}
xcdr13 DR13 0 cparasitic c={c_dw+5f}
xcdrb13 DRB13 0 cparasitic c={c_dw+5f}
xcdr14 DR14 0 cparasitic c={c_dw+5f}
xcdrb14 DRB14 0 cparasitic c={c_dw+5f}
xcdr15 DR15 0 cparasitic c={c_dw+5f}
xcdrb15 DRB15 0 cparasitic c={c_dw+5f}
xcrst RSTN 0 cparasitic c=12f
* inputs
vces ces 0 pwl(0 0 10n 0 10.1n {vdd})
xbce CE ces vddb 0 sg13g2_buf_2
vwes wes 0 0
xbwe WE wes vddb 0 sg13g2_buf_2
va0s a0s 0 0
xba0 A0 a0s vddb 0 sg13g2_buf_2
va1s a1s 0 pwl(0 0 20n 0 20.1n {vdd})
xba1 A1 a1s vddb 0 sg13g2_buf_2
va2s a2s 0 0
xba2 A2 a2s vddb 0 sg13g2_buf_2
va3s a3s 0 0
xba3 A3 a3s vddb 0 sg13g2_buf_2
vds ds 0 0
xbd0 D0 ds vddb 0 sg13g2_buf_2
xbd1 D1 ds vddb 0 sg13g2_buf_2
xbd2 D2 ds vddb 0 sg13g2_buf_2
xbd3 D3 ds vddb 0 sg13g2_buf_2
xbd4 D4 ds vddb 0 sg13g2_buf_2
xbd5 D5 ds vddb 0 sg13g2_buf_2
xbd6 D6 ds vddb 0 sg13g2_buf_2
xbd7 D7 ds vddb 0 sg13g2_buf_2
xbd8 D8 ds vddb 0 sg13g2_buf_2
xbd9 D9 ds vddb 0 sg13g2_buf_2
xbd10 D10 ds vddb 0 sg13g2_buf_2
xbd11 D11 ds vddb 0 sg13g2_buf_2
xbd12 D12 ds vddb 0 sg13g2_buf_2
xbd13 D13 ds vddb 0 sg13g2_buf_2
xbd14 D14 ds vddb 0 sg13g2_buf_2
xbd15 D15 ds vddb 0 sg13g2_buf_2
vrdys rdys 0 {vdd}
xbrdy RDY rdys vddb 0 sg13g2_buf_2
vrsts rsts 0 pwl(0 0 3n 0 3.1n {vdd})
xbrst RSTN rsts vddb 0 sg13g2_buf_2
vclks clks 0 pulse(0 {vdd} 4.95n 0.1n 0.1n 4.9n 10n)
xbclk CLK clks vddb 0 sg13g2_buf_4
* KLU: the default sparse solver's pivot order made char_read at fs_hot take 870 s against
* 83 s with KLU, with the same iterations and the same 64 figures (design notes, note 67)
.options klu
.tran 10p 35n 0 0.2n
.control
run
let half = @vddb[dc] / 2
meas tran tclk1 when v(clk)=$&half rise=1 from=14n to=16n
meas tran twl1 when v(wl0)=$&half rise=1 from=15n to=25n
meas tran tsae1 when v(sae)=$&half rise=1 from=15n to=25n
meas tran twlf1 when v(wl0)=$&half fall=1 from=15n to=25n
meas tran tclk2 when v(clk)=$&half rise=1 from=24n to=26n
meas tran twl2 when v(wl2)=$&half rise=1 from=25n to=35n
meas tran tsae2 when v(sae)=$&half rise=1 from=25n to=35n
meas tran twlf2 when v(wl2)=$&half fall=1 from=25n to=35n
meas tran qv integ i(vddl) from=25n to=35n
let q_vddl_fc = -qv * 1e15
let t_edge_abs_ns_2 = tclk2 * 1e9
let t_sae_abs_ns_2 = tsae2 * 1e9
print t_edge_abs_ns_2 t_sae_abs_ns_2
set wr_singlescale
wrdata front_i.dat -i(vddl)
let t_clk_wl_ns_1 = (twl1 - tclk1) * 1e9
let t_wl_sae_ns_1 = (tsae1 - twl1) * 1e9
let t_wl_fall_ns_1 = (twlf1 - tsae1) * 1e9
let t_clk_wl_ns_2 = (twl2 - tclk2) * 1e9
let t_wl_sae_ns_2 = (tsae2 - twl2) * 1e9
let t_wl_fall_ns_2 = (twlf2 - tsae2) * 1e9
print t_clk_wl_ns_1 t_wl_sae_ns_1 t_wl_fall_ns_1 t_clk_wl_ns_2 t_wl_sae_ns_2 t_wl_fall_ns_2 q_vddl_fc
.endc
.end
