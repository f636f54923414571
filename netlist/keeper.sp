* keeper: Jarrow's always-on keeper, on VDD/VSS, hand-written, no kit cells (R6).
* Ports: PD RST_N PARK ISO_SEQ RDY_SEQ QN0..QN15 VDDL | SLEEP AWAKE RSTN_SEQ Q0..Q15 RDY
*        WL0..WL15 PRE_N | VDD VSS
* State latch S: set by the sequencer's PARK while PD = 1, cleared by PD = 0, which dominates
*   (second review, case 4). S turns the header off (SLEEP) and the footer off (AWAKE low).
* Park latch I: set by S, cleared only once the sequencer is out of reset and drops ISO
*   (late in its wake count). I holds every wordline and PRE_N at VSS and clamps Q and RDY to 0,
*   so nothing is released while VDDL ramps (second review, case 2).
* Wake reset RSTN_SEQ = RST_N and VDDL valid and not S: the sequencer, the pulse logic and the
*   output latches start from reset whenever VDDL returns (second review, case 1).
*
* Retention leakage (budget 15 nA at ff, 1.32 V, 125 C). Every gate here leaks through the
* device that is off in the parked state, measured alone at that corner with VDD across it:
* NMOS 0.15u at minimum L 2.2 nA, two in series 0.69 nA, three 0.41 nA (a longer sg13_lv NMOS
* leaks more, R6: 0.15u x 0.3u 12.9 nA); PMOS 0.15u at L 0.5u 0.48 nA, L 1u 0.24 nA, L 2u
* 0.13 nA; 0.3u x 0.5u 0.66 nA. So each gate's off device in retention is a stack of minimum
* NMOS or a long PMOS (the state it parks in is named beside each gate), and only the few
* drivers of large loads keep some width. The first keeper drew 70 nA there: 17 nA in the Q
* and RDY drivers' isolation PMOS, 10 nA in one 0.6u minimum-L PMOS, about 2 nA in each
* minimum NMOS. The Q and RDY drivers now sit on VDDL (behind the header), clamped to 0 by the
* keeper's ISO_OUT, so they draw nothing from VDD in retention.
* Speed: the keeper acts once at entry and once at wake-up. The wake path (PD falls: SN rises,
* SLEEP falls, S falls, AWAKE rises; VDDL valid: VOK, RSTN_SEQ) acts on PD's level at once,
* whatever CLK does, so the wake reset lands at any phase of CLK; the worst phase (just after an
* edge) costs rst + (N + 1) T + first access (design review R17; scripts/pattern.py), so every ns
* of the reset path is a ns of wake-up. At slow VDDL itself sets most of it: 50% 4.9 ns after PD,
* 60% 6.3 ns, then slower while the NMOS decap's channel forms, 90% 15.4 ns (hand run of the wake
* deck's first 40 ns at slow, design notes).
*
* inverter: PMOS wp x lp, NMOS wn at minimum L
.subckt kp_inv A Y VDD VSS wp=0.3u lp=0.5u wn=0.15u
xp Y A VDD VDD sg13_lv_pmos w=wp l=lp
xn Y A VSS VSS sg13_lv_nmos w=wn l=0.13u
.ends kp_inv
* inverter whose NMOS is off in retention (output parked high): two NMOS in series
.subckt kp_inv2n A Y VDD VSS wp=0.3u lp=0.13u wn=0.15u
xp Y A VDD VDD sg13_lv_pmos w=wp l=lp
xn1 Y A m VSS sg13_lv_nmos w=wn l=0.13u
xn2 m A VSS VSS sg13_lv_nmos w=wn l=0.13u
.ends kp_inv2n
* the same with three NMOS in series, for nodes that need no speed
.subckt kp_inv3n A Y VDD VSS wp=0.3u lp=0.13u
xp Y A VDD VDD sg13_lv_pmos w=wp l=lp
xn1 Y A m1 VSS sg13_lv_nmos w=0.15u l=0.13u
xn2 m1 A m2 VSS sg13_lv_nmos w=0.15u l=0.13u
xn3 m2 A VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends kp_inv3n
.subckt kp_nand2 A B Y VDD VSS wp=0.3u lp=0.5u wn=0.15u
xpa Y A VDD VDD sg13_lv_pmos w=wp l=lp
xpb Y B VDD VDD sg13_lv_pmos w=wp l=lp
xna Y A m VSS sg13_lv_nmos w=wn l=0.13u
xnb m B VSS VSS sg13_lv_nmos w=wn l=0.13u
.ends kp_nand2
.subckt kp_nand3 A B C Y VDD VSS
xpa Y A VDD VDD sg13_lv_pmos w=0.3u l=0.5u
xpb Y B VDD VDD sg13_lv_pmos w=0.3u l=0.5u
xpc Y C VDD VDD sg13_lv_pmos w=0.3u l=0.5u
xna Y A m1 VSS sg13_lv_nmos w=0.3u l=0.13u
xnb m1 B m2 VSS sg13_lv_nmos w=0.3u l=0.13u
xnc m2 C VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends kp_nand3
* Q and RDY drivers: NOR2(XN, ISO), on VDDL. In retention VDDL has collapsed and ISO = 1
* holds Y at 0 through xni. The ISO PMOS (nearest VDDL) no longer leaks from VDD, so it is
* at minimum L (it was 0.3u x 0.5u on VDD, which made Q rise in about 1.5 ns at slow, design
* notes); the NMOS are sized for the pin load (a gate and about 5 fF of wire). The series
* PMOS were 0.6u and 1u: Q rose 0.36 ns after QN fell at slow, the largest stage of the
* access after the wordline driver (short read bench, extracted column), so 1.2u and 1.6u.
* The ISO PMOS adds 17 x 0.6 um of gate to ISO_OUT, which only moves at entry and wake-up.
.subckt kp_nor2q XN ISO Y VDDL VSS
xpi m  ISO VDDL VDDL sg13_lv_pmos w=1.2u l=0.13u
xpx Y  XN  m    VDDL sg13_lv_pmos w=1.6u l=0.13u
xnx Y  XN  VSS  VSS sg13_lv_nmos w=0.5u l=0.13u
xni Y  ISO VSS  VSS sg13_lv_nmos w=0.3u l=0.13u
.ends kp_nor2q
* NOR2 whose series PMOS are off in retention: 0.15u x 1u each
.subckt kp_nor2 A B Y VDD VSS
xpa m A VDD VDD sg13_lv_pmos w=0.15u l=1u
xpb Y B m   VDD sg13_lv_pmos w=0.15u l=1u
xna Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xnb Y B VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends kp_nor2
* OAI21: Y = not((A1 or A2) and B). The B PMOS is the wake path's (PD): 0.3u x 0.5u
.subckt kp_oai21 A1 A2 B Y VDD VSS
xp1 m  A1 VDD VDD sg13_lv_pmos w=0.15u l=2u
xp2 Y  A2 m   VDD sg13_lv_pmos w=0.15u l=2u
xpb Y  B  VDD VDD sg13_lv_pmos w=0.3u l=0.5u
xn1 Y  A1 n   VSS sg13_lv_nmos w=0.3u l=0.13u
xn2 Y  A2 n   VSS sg13_lv_nmos w=0.3u l=0.13u
xnb n  B  VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends kp_oai21
* AOI21: Y = not((A1 and A2) or B); all three PMOS are off in retention: 0.15u x 1u
.subckt kp_aoi21 A1 A2 B Y VDD VSS
xp1 m  A1 VDD VDD sg13_lv_pmos w=0.15u l=1u
xp2 m  A2 VDD VDD sg13_lv_pmos w=0.15u l=1u
xpb Y  B  m   VDD sg13_lv_pmos w=0.15u l=1u
xn1 Y  A1 n   VSS sg13_lv_nmos w=0.3u l=0.13u
xn2 n  A2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xnb Y  B  VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends kp_aoi21

.subckt keeper PD RST_N PARK ISO_SEQ RDY_SEQ QN0 QN1 QN2 QN3 QN4 QN5 QN6 QN7 QN8 QN9 QN10 QN11 QN12 QN13 QN14 QN15 VDDL SLEEP AWAKE RSTN_SEQ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 RDY WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N VDD VSS
* state latch: SN = not(PD and (PARK or S)), S = not SN; PD = 0 clears it whatever PARK does.
* Parked: SN = 0 (its PMOS off), S = 1 (its NMOS off: three in series)
xs0 PARK S PD SN VDD VSS kp_oai21
xs1 SN S VDD VSS kp_inv3n wp=0.3u lp=0.5u
* header gate (16u PMOS, about 25 fF): SLEEP = not SN, one stage. Parked high: its NMOS is off,
* two 0.5u in series (0.8 nA), which turn the header on quickly at wake-up
xsl SN SLEEP VDD VSS kp_inv2n wp=1u lp=0.13u wn=0.5u
* footer gate (two 16u NMOS, about 40 fF): AWAKE = not S, one stage. Parked low: its PMOS is
* off, 0.5u x 1u (about 0.8 nA); it turns the footer on within a few ns at wake-up, long before
* the first read
xaw S AWAKE VDD VSS kp_inv wp=0.5u lp=1u wn=0.5u
* VDDL detector: a high-threshold inverter (three minimum NMOS in series against a 0.5u PMOS)
* gives VB = 1 while VDDL is low (at slow it falls as VDDL passes about 0.6 V, 6.5 ns after PD);
* one inverter makes VOK. Parked: VB = 1, VOK = 0. Two more slow stages here (VOK1, VOKN) and
* two in the reset's buffer delayed the reset by 1.3 ns at slow for no function: the flip-flops
* leave reset on their own supply VDDL, and the wake count's first edge changes one flip-flop
* only (rtl/jarrow_seq.sv), so a first edge on a VDDL still rising can delay the count by an edge
* but not corrupt it; RDY comes N - 1 edges after the reset at the earliest, by when VDDL is
* above 90% (the wake bench's vddl_rdy_min_pct). Removing them also removed their off devices
* from the retention budget.
xv0p VB VDDL VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xv0a VB VDDL v1 VSS sg13_lv_nmos w=0.15u l=0.13u
xv0b v1 VDDL v2 VSS sg13_lv_nmos w=0.15u l=0.13u
xv0c v2 VDDL VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* VOK's PMOS is off in retention: 0.15u x 1u (0.24 nA at fast)
xv1 VB VOK VDD VSS kp_inv wp=0.15u lp=1u
* wake reset: RSTN_SEQ = RST_N and VOK and SN; drives the sequencer's, the control's and the 16
* output latches' reset pins and its wire, about 100 fF. Parked: RSTN_PRE = 1 (three NMOS in
* series off), RSTN_SEQ = 0. With a 1u x 1u PMOS on VDD for the last stage it rose 16.3 ns
* after PD at slow (design notes). The last stage sits on VDDL: RSTN_SEQ resets only logic on
* VDDL, so it need not rise before VDDL does, and a stage on VDDL draws nothing from VDD in
* retention (its PMOS gate at VDD over a collapsed well passes 0.04 nA for 3 um2 at fast); its
* 2u minimum-L PMOS drives the 100 fF in a fraction of a ns, and the NAND3's 0.3u NMOS stack
* drives its 0.4 um2 of gate directly (the two buffer stages that stood between them are gone)
xr0 RST_N VOK SN RSTN_PRE VDD VSS kp_nand3
xr3 RSTN_PRE RSTN_SEQ VDDL VSS kp_inv wp=2u lp=0.13u wn=1u
* park latch: I = S or (I and CLRN), CLRN = not(RSTN_SEQ and not ISO_SEQ). ISON comes from an
* inverter on VDDL: while VDDL is down ISON = 0 and CLRN = 1, so the latch stays parked.
* Parked: ISON = 0 (on VDDL), CLRN = 1 (NMOS stack off), IN = 0 (PMOS off), I = 1 (NMOS off)
xc0 ISO_SEQ ISON VDDL VSS kp_inv wp=0.3u lp=0.13u wn=0.15u
xc1 RSTN_SEQ ISON CLRN VDD VSS kp_nand2
xi0 I CLRN S IN VDD VSS kp_aoi21
xi1 IN I VDD VSS kp_inv3n wp=0.3u lp=0.5u
* isolation to the pins: ISO_OUT = I or ISO_SEQ. Parked: ISOB = 0 (series PMOS off),
* ISO_OUT = 1 (two 0.3u NMOS in series off); it drives 17 driver gates, about 25 fF
xo0 I ISO_SEQ ISOB VDD VSS kp_nor2
xo1 ISOB ISO_OUT VDD VSS kp_inv2n wp=1u lp=0.13u wn=0.3u
* park drive: WLPARK = I, buffered for 17 park gates (about 15 fF). Parked high: two 0.3u NMOS
* in series off
xw0 IN WLPARK VDD VSS kp_inv2n wp=1u lp=0.13u wn=0.3u
* park line wire to 16 wordline parks and PRE_N's: 40 um, 8 fF
xwpark WLPARK VSS cparasitic c=8f
* wordline parks: 0.6u, strong enough to hold a wordline against a half-powered 1.5u driver
* during the VDDL ramp; off (gate at VSS, WL at VSS) while awake. In retention their gates are at
* VDD over a channel at VSS: gate tunnelling, about 0.19 nA each at fast

xpk0 WL0 WLPARK VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xpk1 WL1 WLPARK VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xpk2 WL2 WLPARK VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xpk3 WL3 WLPARK VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xpk4 WL4 WLPARK VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xpk5 WL5 WLPARK VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xpk6 WL6 WLPARK VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xpk7 WL7 WLPARK VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xpk8 WL8 WLPARK VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xpk9 WL9 WLPARK VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xpk10 WL10 WLPARK VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xpk11 WL11 WLPARK VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xpk12 WL12 WLPARK VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xpk13 WL13 WLPARK VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xpk14 WL14 WLPARK VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xpk15 WL15 WLPARK VSS VSS sg13_lv_nmos w=0.6u l=0.13u
* PRE_N park: holds the precharge on in retention and through the VDDL ramp, so that the
* bitlines follow VDDL (down in retention, up at wake-up)
xpkp PRE_N WLPARK VSS VSS sg13_lv_nmos w=0.6u l=0.13u
* Q and RDY pins: clamped to 0 while isolated; the drivers are on VDDL
xq0 QN0 ISO_OUT Q0 VDDL VSS kp_nor2q
xq1 QN1 ISO_OUT Q1 VDDL VSS kp_nor2q
xq2 QN2 ISO_OUT Q2 VDDL VSS kp_nor2q
xq3 QN3 ISO_OUT Q3 VDDL VSS kp_nor2q
xq4 QN4 ISO_OUT Q4 VDDL VSS kp_nor2q
xq5 QN5 ISO_OUT Q5 VDDL VSS kp_nor2q
xq6 QN6 ISO_OUT Q6 VDDL VSS kp_nor2q
xq7 QN7 ISO_OUT Q7 VDDL VSS kp_nor2q
xq8 QN8 ISO_OUT Q8 VDDL VSS kp_nor2q
xq9 QN9 ISO_OUT Q9 VDDL VSS kp_nor2q
xq10 QN10 ISO_OUT Q10 VDDL VSS kp_nor2q
xq11 QN11 ISO_OUT Q11 VDDL VSS kp_nor2q
xq12 QN12 ISO_OUT Q12 VDDL VSS kp_nor2q
xq13 QN13 ISO_OUT Q13 VDDL VSS kp_nor2q
xq14 QN14 ISO_OUT Q14 VDDL VSS kp_nor2q
xq15 QN15 ISO_OUT Q15 VDDL VSS kp_nor2q
xrd0 RDY_SEQ RDYN VDDL VSS kp_inv wp=0.3u lp=0.13u wn=0.15u
xrd1 RDYN ISO_OUT RDY VDDL VSS kp_nor2q
.ends keeper
