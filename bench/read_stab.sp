* read_stab: read stability of the column's bitcells, one mismatch sample (design review R19)
*
* Four reads at once, each through its own column (netlist/column.sp; the drawn one, extracted,
* whose cell r's nodes are xcR_q and xcR_qb), each cell its own mismatch draw:
*   xcola  far cell (row 15, the top of the column: layout/column.tcl puts the sense amplifier,
*          write driver and precharge at the bottom and cell 0 lowest) holds 0, rows 0-14 hold 1
*   xcolb  far cell holds 1, the others 0
*   xcolc  near cell (row 0, next to the precharge) holds 0, rows 1-15 hold 1
*   xcold  near cell holds 1, the others 0
* Each column has its own drivers, the macro's: PRE_N from a kit buffer; WL from the row
* decoder's wordline driver (rd_inv 1.5u/1.2u of netlist/row_decoder.sp, on the logic supply,
* fed by a kit inverter), loaded by the other 15 columns' 30 access gates and their drawn
* wordline wire (53 fF; the drawn column brings its own 3.5 fF); SAE from the control's x8
* inverter (fed by a kit inverter, as by its NAND2) with the other 15 sense amplifiers' tail and
* reset gates and their SAE wire (71 fF; the column brings its own); SO and SOB each into a kit
* inverter. The unselected wordlines, WEN, DW and DWB sit at VSS from a kit buffer. Every source
* is a PWL into a kit buffer or inverter on the bench's own supply vddb.
* The other 12 columns of the array read the same row as column a through one more column
* (xcole, m=12: one mismatch draw for the 12, sense amplifiers not fired, drivers and loads x12),
* so that VVSS, the retention rail (footer on) shared by all, carries 16 read currents as in the
* macro. Nominal at fast it peaks at 61.0 mV (21.7 mV with the four columns alone); in the
* whole macro's short read at fast (below, VVSS saved) it peaked at 50.3 and 50.9 mV.
* VDDL is the supply itself: in that short read VDDL fell from 1.29 V to 1.055 and 1.039 V
* during the reads (architecture: 0.899 V after SAE at slow), which lowers the precharged
* bitlines and the wordline, so a full VDDL is the harder case for the cell.
*
* Timing, from bench/read_short.sp (the whole macro, extracted column, nominal models), run by
* highsigma.readtiming.run at fast and fs_hot on 2026-12-25 (commit 921d37e and the working tree
* of that day; the column extracted by `signoff sim signoff/column.toml column_read`):
*   WL pulse, 50% to 50%: fast 0.447 / 0.451 ns, fs_hot 0.903 / 0.917 ns (reads 6 / 7)
*   SAE 50% rising to WL 50% falling: fast 0.293 / 0.295 ns, fs_hot 0.558 / 0.564 ns
*   PRE_N rises 0.3 to 0.7 ns before WL and falls 0.2 to 0.4 ns after it; SAE falls 0.9 to 1.8
*   ns after WL.
*   Again at fs_hot after commit d151e13 (the replica cell's pull-ups at 2 um): WL pulse 0.903 /
*   0.916 ns, SAE to WL fall 0.558 / 0.564 ns.
* wl_ns is the wordline pulse at the source (PWL 50% points). The driver's rise is slower than
* its fall, the more so at 1.08 V, so the wordline's own pulse is shorter: with 0.95 ns it was
* 0.927 ns nominal at fast but 0.864 ns at fs_hot (first mismatch sample), under the macro's
* 0.917 ns. The default 1.02 ns gives 0.939 ns nominal at fs_hot, at least the longest pulse the
* macro has at either corner; a longer pulse is the harder case. The wordline's own pulse is
* printed (wl_pulse_ns, the shortest of the four). sae_wloff_ns: SAE's source edge before WL's
* source fall (0.564 ns, fs_hot's). Set either with `signoff sim ... --at wl_ns=X`.
*
* Static read SNM: one more bitcell (xrs), its own draw, on VDD and VSS, both bitlines and WL
* held at VDD. Its DC butterfly (two .dc sweeps after the transient): a 10 ohm conductance (a
* bench-only controlled source, as in bench/hold_snm.sp) forces q from 0 to VDD while qb answers,
* then qb while q answers; bench/read_stab_post.py takes the largest square in the smaller lobe
* with bench/hold_snm_post.py's snm() and prints read_snm_mv.
*
* Prints bump_far0_mv, bump_far1_mv, bump_near0_mv, bump_near1_mv (the highest voltage of each
* read cell's stored-0 node during the run), bump_max_mv, flips (read cells whose q - qb sign at
* the end, 5 ns or more after WL falls, differs from what they held), start_errors (read cells
* not holding their value before the read: must be 0), wl_pulse_ns, t_sae_wloff_ns (column a),
* vvss_max_mv. Run by `make read-stability` at fast and fs_hot with mismatch samples; recorded
* in runs/read_stability.csv.
.include netlist/column.sp
.include netlist/row_decoder.sp

.param wl_ns=1.02 sae_wloff_ns=0.564
.param t_pre=0.4n t_wl={t_pre + 0.3e-9} t_wlf={t_wl + wl_ns*1e-9}

vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vddb vddb 0 {vdd}

* levels: unselected wordlines, WEN, DW, DWB at VSS; AWAKE high (footer on)
vz z 0 0
xbwlp wlp z vddb 0 sg13g2_buf_2
xbper per z vddb 0 sg13g2_buf_2
vaw aws 0 {vdd}
xbaw awake aws vddb 0 sg13g2_buf_2
xrail vvss awake vdd 0 rail

* sources, 50 ps edges: PRE_N up 0.3 ns before WL and down 0.3 ns after it; SAE sae_wloff_ns
* before WL falls, down 1 ns after
vpre prein 0 pwl(0 0 {t_pre} 0 {t_pre + 50e-12} {vdd} {t_wlf + 0.3e-9} {vdd} {t_wlf + 0.35e-9} 0)
vwl wlin 0 pwl(0 0 {t_wl - 25e-12} 0 {t_wl + 25e-12} {vdd} {t_wlf - 25e-12} {vdd} {t_wlf + 25e-12} 0)
vsae saein 0 pwl(0 0 {t_wlf - sae_wloff_ns*1e-9 - 25e-12} 0 {t_wlf - sae_wloff_ns*1e-9 + 25e-12} {vdd} {t_wlf + 1e-9} {vdd} {t_wlf + 1.05e-9} 0)

* column a: far cell (row 15) reads 0
xbprea pre_na prein vddb 0 sg13g2_buf_4
xbwla wlna wlin vddb 0 sg13g2_inv_2
xwda wlna wla vddl 0 rd_inv wp=1.5u wn=1.2u
xwlga 0 wla 0 0 sg13_lv_nmos w=0.2u l=0.13u m=30
xwlwa wla 0 cparasitic c=53f
xbsaea saena saein vddb 0 sg13g2_inv_2
xdsaea saea saena vddl 0 sg13g2_inv_8
xsaena 0 saea 0 0 sg13_lv_nmos w=1u l=0.13u m=15
xsaepa vddl saea vddl vddl sg13_lv_pmos w=1.4u l=0.13u m=15
xsaewa saea 0 cparasitic c=71f
xcola wlp wlp wlp wlp wlp wlp wlp wlp wlp wlp wlp wlp wlp wlp wlp wla pre_na per per per saea soa soba vdd vddl vvss 0 column
xlsoa lsoa soa vddb 0 sg13g2_inv_1
xlsoba lsoba soba vddb 0 sg13g2_inv_1

* column b: far cell (row 15) reads 1
xbpreb pre_nb prein vddb 0 sg13g2_buf_4
xbwlb wlnb wlin vddb 0 sg13g2_inv_2
xwdb wlnb wlb vddl 0 rd_inv wp=1.5u wn=1.2u
xwlgb 0 wlb 0 0 sg13_lv_nmos w=0.2u l=0.13u m=30
xwlwb wlb 0 cparasitic c=53f
xbsaeb saenb saein vddb 0 sg13g2_inv_2
xdsaeb saeb saenb vddl 0 sg13g2_inv_8
xsaenb 0 saeb 0 0 sg13_lv_nmos w=1u l=0.13u m=15
xsaepb vddl saeb vddl vddl sg13_lv_pmos w=1.4u l=0.13u m=15
xsaewb saeb 0 cparasitic c=71f
xcolb wlp wlp wlp wlp wlp wlp wlp wlp wlp wlp wlp wlp wlp wlp wlp wlb pre_nb per per per saeb sob sobb vdd vddl vvss 0 column
xlsob lsob sob vddb 0 sg13g2_inv_1
xlsobb lsobb sobb vddb 0 sg13g2_inv_1

* column c: near cell (row 0) reads 0
xbprec pre_nc prein vddb 0 sg13g2_buf_4
xbwlc wlnc wlin vddb 0 sg13g2_inv_2
xwdc wlnc wlc vddl 0 rd_inv wp=1.5u wn=1.2u
xwlgc 0 wlc 0 0 sg13_lv_nmos w=0.2u l=0.13u m=30
xwlwc wlc 0 cparasitic c=53f
xbsaec saenc saein vddb 0 sg13g2_inv_2
xdsaec saec saenc vddl 0 sg13g2_inv_8
xsaenc 0 saec 0 0 sg13_lv_nmos w=1u l=0.13u m=15
xsaepc vddl saec vddl vddl sg13_lv_pmos w=1.4u l=0.13u m=15
xsaewc saec 0 cparasitic c=71f
xcolc wlc wlp wlp wlp wlp wlp wlp wlp wlp wlp wlp wlp wlp wlp wlp wlp pre_nc per per per saec soc sobc vdd vddl vvss 0 column
xlsoc lsoc soc vddb 0 sg13g2_inv_1
xlsobc lsobc sobc vddb 0 sg13g2_inv_1

* column d: near cell (row 0) reads 1
xbpred pre_nd prein vddb 0 sg13g2_buf_4
xbwld wlnd wlin vddb 0 sg13g2_inv_2
xwdd wlnd wld vddl 0 rd_inv wp=1.5u wn=1.2u
xwlgd 0 wld 0 0 sg13_lv_nmos w=0.2u l=0.13u m=30
xwlwd wld 0 cparasitic c=53f
xbsaed saend saein vddb 0 sg13g2_inv_2
xdsaed saed saend vddl 0 sg13g2_inv_8
xsaend 0 saed 0 0 sg13_lv_nmos w=1u l=0.13u m=15
xsaepd vddl saed vddl vddl sg13_lv_pmos w=1.4u l=0.13u m=15
xsaewd saed 0 cparasitic c=71f
xcold wld wlp wlp wlp wlp wlp wlp wlp wlp wlp wlp wlp wlp wlp wlp wlp pre_nd per per per saed sod sobd vdd vddl vvss 0 column
xlsod lsod sod vddb 0 sg13g2_inv_1
xlsobd lsobd sobd vddb 0 sg13g2_inv_1

* the other 12 columns of the array, reading the same row as column a (one instance with m=12,
* so one mismatch draw for the 12; their sense amplifiers do not fire): their read currents
* share VVSS with the four columns above, 16 reads as in the macro. Drivers and loads x12.
xbpree pre_ne prein vddb 0 sg13g2_buf_4 m=12
xbwle wlne wlin vddb 0 sg13g2_inv_2 m=12
xwde wlne wle vddl 0 rd_inv wp=1.5u wn=1.2u m=12
xwlge 0 wle 0 0 sg13_lv_nmos w=0.2u l=0.13u m=360
xwlwe wle 0 cparasitic c=636f
xcole wlp wlp wlp wlp wlp wlp wlp wlp wlp wlp wlp wlp wlp wlp wlp wle pre_ne per per per per soe sobe vdd vddl vvss 0 column m=12
xlsoe lsoe soe vddb 0 sg13g2_inv_1 m=12
xlsobe lsobe sobe vddb 0 sg13g2_inv_1 m=12

* the data: each read cell holds the value opposite to its column's other 15
.ic v(xcola.xc0_q)={vdd} v(xcola.xc0_qb)=0 v(xcola.xc1_q)={vdd} v(xcola.xc1_qb)=0 v(xcola.xc2_q)={vdd} v(xcola.xc2_qb)=0 v(xcola.xc3_q)={vdd} v(xcola.xc3_qb)=0
.ic v(xcola.xc4_q)={vdd} v(xcola.xc4_qb)=0 v(xcola.xc5_q)={vdd} v(xcola.xc5_qb)=0 v(xcola.xc6_q)={vdd} v(xcola.xc6_qb)=0 v(xcola.xc7_q)={vdd} v(xcola.xc7_qb)=0
.ic v(xcola.xc8_q)={vdd} v(xcola.xc8_qb)=0 v(xcola.xc9_q)={vdd} v(xcola.xc9_qb)=0 v(xcola.xc10_q)={vdd} v(xcola.xc10_qb)=0 v(xcola.xc11_q)={vdd} v(xcola.xc11_qb)=0
.ic v(xcola.xc12_q)={vdd} v(xcola.xc12_qb)=0 v(xcola.xc13_q)={vdd} v(xcola.xc13_qb)=0 v(xcola.xc14_q)={vdd} v(xcola.xc14_qb)=0 v(xcola.xc15_qb)={vdd} v(xcola.xc15_q)=0
.ic v(xcolb.xc0_qb)={vdd} v(xcolb.xc0_q)=0 v(xcolb.xc1_qb)={vdd} v(xcolb.xc1_q)=0 v(xcolb.xc2_qb)={vdd} v(xcolb.xc2_q)=0 v(xcolb.xc3_qb)={vdd} v(xcolb.xc3_q)=0
.ic v(xcolb.xc4_qb)={vdd} v(xcolb.xc4_q)=0 v(xcolb.xc5_qb)={vdd} v(xcolb.xc5_q)=0 v(xcolb.xc6_qb)={vdd} v(xcolb.xc6_q)=0 v(xcolb.xc7_qb)={vdd} v(xcolb.xc7_q)=0
.ic v(xcolb.xc8_qb)={vdd} v(xcolb.xc8_q)=0 v(xcolb.xc9_qb)={vdd} v(xcolb.xc9_q)=0 v(xcolb.xc10_qb)={vdd} v(xcolb.xc10_q)=0 v(xcolb.xc11_qb)={vdd} v(xcolb.xc11_q)=0
.ic v(xcolb.xc12_qb)={vdd} v(xcolb.xc12_q)=0 v(xcolb.xc13_qb)={vdd} v(xcolb.xc13_q)=0 v(xcolb.xc14_qb)={vdd} v(xcolb.xc14_q)=0 v(xcolb.xc15_q)={vdd} v(xcolb.xc15_qb)=0
.ic v(xcolc.xc0_qb)={vdd} v(xcolc.xc0_q)=0 v(xcolc.xc1_q)={vdd} v(xcolc.xc1_qb)=0 v(xcolc.xc2_q)={vdd} v(xcolc.xc2_qb)=0 v(xcolc.xc3_q)={vdd} v(xcolc.xc3_qb)=0
.ic v(xcolc.xc4_q)={vdd} v(xcolc.xc4_qb)=0 v(xcolc.xc5_q)={vdd} v(xcolc.xc5_qb)=0 v(xcolc.xc6_q)={vdd} v(xcolc.xc6_qb)=0 v(xcolc.xc7_q)={vdd} v(xcolc.xc7_qb)=0
.ic v(xcolc.xc8_q)={vdd} v(xcolc.xc8_qb)=0 v(xcolc.xc9_q)={vdd} v(xcolc.xc9_qb)=0 v(xcolc.xc10_q)={vdd} v(xcolc.xc10_qb)=0 v(xcolc.xc11_q)={vdd} v(xcolc.xc11_qb)=0
.ic v(xcolc.xc12_q)={vdd} v(xcolc.xc12_qb)=0 v(xcolc.xc13_q)={vdd} v(xcolc.xc13_qb)=0 v(xcolc.xc14_q)={vdd} v(xcolc.xc14_qb)=0 v(xcolc.xc15_q)={vdd} v(xcolc.xc15_qb)=0
.ic v(xcold.xc0_q)={vdd} v(xcold.xc0_qb)=0 v(xcold.xc1_qb)={vdd} v(xcold.xc1_q)=0 v(xcold.xc2_qb)={vdd} v(xcold.xc2_q)=0 v(xcold.xc3_qb)={vdd} v(xcold.xc3_q)=0
.ic v(xcold.xc4_qb)={vdd} v(xcold.xc4_q)=0 v(xcold.xc5_qb)={vdd} v(xcold.xc5_q)=0 v(xcold.xc6_qb)={vdd} v(xcold.xc6_q)=0 v(xcold.xc7_qb)={vdd} v(xcold.xc7_q)=0
.ic v(xcold.xc8_qb)={vdd} v(xcold.xc8_q)=0 v(xcold.xc9_qb)={vdd} v(xcold.xc9_q)=0 v(xcold.xc10_qb)={vdd} v(xcold.xc10_q)=0 v(xcold.xc11_qb)={vdd} v(xcold.xc11_q)=0
.ic v(xcold.xc12_qb)={vdd} v(xcold.xc12_q)=0 v(xcold.xc13_qb)={vdd} v(xcold.xc13_q)=0 v(xcold.xc14_qb)={vdd} v(xcold.xc14_q)=0 v(xcold.xc15_qb)={vdd} v(xcold.xc15_q)=0
.ic v(xcole.xc0_q)={vdd} v(xcole.xc0_qb)=0 v(xcole.xc1_q)={vdd} v(xcole.xc1_qb)=0 v(xcole.xc2_q)={vdd} v(xcole.xc2_qb)=0 v(xcole.xc3_q)={vdd} v(xcole.xc3_qb)=0
.ic v(xcole.xc4_q)={vdd} v(xcole.xc4_qb)=0 v(xcole.xc5_q)={vdd} v(xcole.xc5_qb)=0 v(xcole.xc6_q)={vdd} v(xcole.xc6_qb)=0 v(xcole.xc7_q)={vdd} v(xcole.xc7_qb)=0
.ic v(xcole.xc8_q)={vdd} v(xcole.xc8_qb)=0 v(xcole.xc9_q)={vdd} v(xcole.xc9_qb)=0 v(xcole.xc10_q)={vdd} v(xcole.xc10_qb)=0 v(xcole.xc11_q)={vdd} v(xcole.xc11_qb)=0
.ic v(xcole.xc12_q)={vdd} v(xcole.xc12_qb)=0 v(xcole.xc13_q)={vdd} v(xcole.xc13_qb)=0 v(xcole.xc14_q)={vdd} v(xcole.xc14_qb)=0 v(xcole.xc15_qb)={vdd} v(xcole.xc15_q)=0

* the read-SNM cell: bitlines and WL on VDD; the forcing ramp fr = rp * VDD (rp swept 0 to 1 by
* .dc) through a 0.1 S conductance on q (gq) or on qb (gqb), switched between the sweeps
xrs vdd vdd vdd vdd 0 0 bitcell
vrp rp 0 0
bfr fr 0 v = v(rp) * {vdd}
vgq gq 0 0.1
vgqb gqb 0 0
bq xrs.q 0 i = (v(xrs.q) - v(fr)) * v(gq)
bqb xrs.qb 0 i = (v(xrs.qb) - v(fr)) * v(gqb)

.options klu
.save v(wla) v(saea) v(vvss) v(xcola.xc15_q) v(xcola.xc15_qb) v(xcolb.xc15_q) v(xcolb.xc15_qb)
+ v(xcolc.xc0_q) v(xcolc.xc0_qb) v(xcold.xc0_q) v(xcold.xc0_qb) v(wlb) v(wlc) v(wld)
+ v(xrs.q) v(xrs.qb)
* 10 ns: at least 5 ns after the wordline falls for wl_ns up to 4 ns. Largest step 20 ps (the
* default is the 5 ps print step): nominal at fast the bumps moved under 0.1 mV against 5 ps
* (50 ps: 0.6 to 0.7 mV) and the run took about 10 s instead of 20 s
.tran 5p 10n 0 20p
.control
run
let half = @vdd[dc] / 2
let tend = time[length(time) - 1]
* the wordline pulse at each column's driver output; the read window ends when WL falls
meas tran twra when v(wla)=half rise=1
meas tran twfa when v(wla)=half fall=1
meas tran twrb when v(wlb)=half rise=1
meas tran twfb when v(wlb)=half fall=1
meas tran twrc when v(wlc)=half rise=1
meas tran twfc when v(wlc)=half fall=1
meas tran twrd when v(wld)=half rise=1
meas tran twfd when v(wld)=half fall=1
meas tran tsaea when v(saea)=half rise=1
let wl_pulse_ns = min(min(twfa - twra, twfb - twrb), min(twfc - twrc, twfd - twrd)) * 1e9
let t_sae_wloff_ns = (twfa - tsaea) * 1e9
let t_settle_ns = (tend - max(max(twfa, twfb), max(twfc, twfd))) * 1e9
* the stored-0 node of each read cell: its highest voltage over the run (from before PRE_N rises)
meas tran ba max v(xcola.xc15_q) from=0.3n to=$&tend
meas tran bb max v(xcolb.xc15_qb) from=0.3n to=$&tend
meas tran bc max v(xcolc.xc0_q) from=0.3n to=$&tend
meas tran bd max v(xcold.xc0_qb) from=0.3n to=$&tend
let bump_far0_mv = ba * 1e3
let bump_far1_mv = bb * 1e3
let bump_near0_mv = bc * 1e3
let bump_near1_mv = bd * 1e3
let bump_max_mv = max(max(ba, bb), max(bc, bd)) * 1e3
* q - qb before the read (0.3 ns) and at the end: stored 0 is q - qb < 0, stored 1 > 0
let da = v(xcola.xc15_q) - v(xcola.xc15_qb)
let db = v(xcolb.xc15_q) - v(xcolb.xc15_qb)
let dc = v(xcolc.xc0_q) - v(xcolc.xc0_qb)
let dd = v(xcold.xc0_q) - v(xcold.xc0_qb)
meas tran sa find da at=0.3n
meas tran sb find db at=0.3n
meas tran sc find dc at=0.3n
meas tran sd find dd at=0.3n
let ea = da[length(time) - 1]
let eb = db[length(time) - 1]
let ec = dc[length(time) - 1]
let ed = dd[length(time) - 1]
let start_errors = (sa gt 0) + (sb lt 0) + (sc gt 0) + (sd lt 0)
let flips = (ea gt 0) + (eb lt 0) + (ec gt 0) + (ed lt 0)
meas tran vvmax max v(vvss) from=0.3n to=$&tend
let vvss_max_mv = vvmax * 1e3
print flips start_errors bump_far0_mv bump_far1_mv bump_near0_mv bump_near1_mv bump_max_mv
print wl_pulse_ns t_sae_wloff_ns t_settle_ns vvss_max_mv
* the read-SNM cell's butterfly: q forced (qb answers), then qb forced (q answers)
set wr_singlescale
set wr_vecnames
option numdgt=6
dc vrp 0 1 0.005
wrdata read_snm_a.dat v(xrs.q) v(xrs.qb)
alter vgq dc = 0
alter vgqb dc = 0.1
dc vrp 0 1 0.005
wrdata read_snm_b.dat v(xrs.q) v(xrs.qb)
.endc
.end
