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
* SLEEP falls, S falls, AWAKE rises; VDDL valid: VB falls, VOK rises, RSTN_SEQ rises) acts on
* PD's level at once, whatever CLK does, so the wake reset lands at any phase of CLK; the worst
* phase (just after an edge) costs rst + 1 ns + (N + 1) T + first access (design review R17;
* scripts/pattern.py), so every ns of the reset path is a ns of wake-up. The reset may not come
* before the replica's DONE pulse of the VDDL ramp has ended (design note 72: SAE = DONE and the
* reset would fire once and set the output latches); that pulse ends when VDDL is about 0.73 V
* at slow and 0.63 V at fs_hot (hand runs of the wake deck's first 45 ns, design notes), so at
* slow the reset waits for VDDL's ramp itself: with the old header and keeper VDDL reached 50%
* 4.9 ns after PD and 70% 10.3 ns, DONE's pulse ended at 8.6 ns and the reset came at 10.1 ns.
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
* NAND3 on VDDL (the wake reset's first stage): inputs at VDD levels, 1u devices
.subckt kp_nand3l A B C Y VDDL VSS
xpa Y A VDDL VDDL sg13_lv_pmos w=1u l=0.13u
xpb Y B VDDL VDDL sg13_lv_pmos w=1u l=0.13u
xpc Y C VDDL VDDL sg13_lv_pmos w=1u l=0.13u
xna Y A m1 VSS sg13_lv_nmos w=1u l=0.13u
xnb m1 B m2 VSS sg13_lv_nmos w=1u l=0.13u
xnc m2 C VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends kp_nand3l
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
* OAI21: Y = not((A1 or A2) and B). The B PMOS is the wake path's (PD), sized by the instance
.subckt kp_oai21 A1 A2 B Y VDD VSS wpb=0.3u lpb=0.5u
xp1 m  A1 VDD VDD sg13_lv_pmos w=0.15u l=2u
xp2 Y  A2 m   VDD sg13_lv_pmos w=0.15u l=2u
xpb Y  B  VDD VDD sg13_lv_pmos w=wpb l=lpb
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
* Parked: SN = 0 (its PMOS off), S = 1 (its NMOS off: three in series). PD's PMOS starts the
* whole wake path: 0.6u x 0.35u (about 1.2 nA off at fast, against 0.4 nA for the old 0.3u x
* 0.5u) raises SN 0.25 ns after PD at slow, against 0.54 ns (hand runs, design notes)
xs0 PARK S PD SN VDD VSS kp_oai21 wpb=0.6u lpb=0.35u
xs1 SN S VDD VSS kp_inv3n wp=0.3u lp=0.5u
* header gate (13u x 0.35u PMOS, 4.6 um2, about 45 fF): SLEEP = not SN, one stage. Parked high:
* its NMOS is off, two 1u in series (about 1.6 nA at fast), which pull SLEEP to 10% 0.89 ns after
* PD at slow (two 0.5u against the old 8 um2 header: 2.43 ns; hand runs, design notes)
xsl SN SLEEP VDD VSS kp_inv2n wp=1u lp=0.13u wn=1u
* footer gate (two 16u NMOS, about 40 fF): AWAKE = not S, one stage. Parked low: its PMOS is
* off, 0.5u x 1u (about 0.8 nA); it turns the footer on within a few ns at wake-up, long before
* the first read
xaw S AWAKE VDD VSS kp_inv wp=0.5u lp=1u wn=0.5u
* VDDL detector: a high-threshold inverter (three 0.3u minimum-L NMOS in series against a 1u
* PMOS) gives VB = 1 while VDDL is low; one inverter on VDD makes VOK. Parked: VB = 1 (the NMOS
* stack off, about 0.8 nA at fast), VOK = 0 (its 0.3u x 0.35u PMOS off, about 0.6 nA). Once VOK
* rises, xv0f shorts the stack's top device, so VB falls the rest of the way at once and stays
* down while VDDL droops in reads (hysteresis); parked, xv0f is off under two off devices. At slow
* VB falls through 50% at VDDL 0.65 V and VOK rises 0.84 ns later (hand run, design notes). The
* old detector (0.5u PMOS, three 0.15u NMOS) fell at 0.64 V, and its VOK stage (a 0.15u x 1u
* PMOS, for 0.24 nA) took 1.3 ns. Two more slow stages once stood here and two in the reset's
* buffer, for no function: the flip-flops leave reset on their own supply VDDL, and the wake
* count's first edge changes one flip-flop only (rtl/jarrow_seq.sv), so a first edge on a VDDL
* still rising can delay the count by an edge but not corrupt it; RDY comes N - 1 edges after the
* reset at the earliest, by when VDDL is above 90% (the wake bench's vddl_rdy_min_pct).
xv0p VB VDDL VDD VDD sg13_lv_pmos w=1u l=0.13u
xv0a VB VDDL v1 VSS sg13_lv_nmos w=0.3u l=0.13u
xv0b v1 VDDL v2 VSS sg13_lv_nmos w=0.3u l=0.13u
xv0c v2 VDDL VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xv0f VB VOK v1 VSS sg13_lv_nmos w=0.3u l=0.13u
xv1 VB VOK VDD VSS kp_inv wp=0.3u lp=0.35u wn=0.3u
* wake reset: RSTN_SEQ = RST_N and VOK and SN; drives the sequencer's, the control's and the 16
* output latches' reset pins and its wire. Both stages sit on VDDL: RSTN_SEQ resets only logic
* on VDDL, so it need not rise before VDDL does, and a stage on VDDL draws nothing from VDD in
* retention but its gates' tunnelling (each input at VDD or VSS over a collapsed stage).
* Parked: VOK = 0 and SN = 0, RPL and RSTN_SEQ at the collapsed VDDL. The NAND3 takes VOK, SN and
* RST_N at VDD levels, so its 1u NMOS stack pulls RPL down hard; the inverter's 6u PMOS, on a
* VDDL of about 0.7 V then, raises RSTN_SEQ through 0.5 V 0.76 ns after VOK at slow (hand run):
* the reset comes 7.55 ns after PD, 0.57 ns after DONE's ramp pulse has ended (10.09 and 1.47 ns
* with the old header and keeper).
* The old path (a NAND3 on VDD with 0.3u devices, then a 2u PMOS on VDDL) took 2.0 ns from VOK,
* and with a 1u x 1u PMOS on VDD for the last stage the reset once rose 16.3 ns after PD at slow
* (design notes)
xr0 VOK SN RST_N RPL VDDL VSS kp_nand3l
xr3 RPL RSTN_SEQ VDDL VSS kp_inv wp=6u lp=0.13u wn=1u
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
