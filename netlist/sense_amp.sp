* sense_amp: StrongARM latch sense amplifier for one column of Jarrow.
* Logic supply: VDD is VDDL at the top. INP is BL, INN is BLB; both are precharged to VDD and
* split downward, so the input common mode is VDD down to VDD - 0.2 V: an NMOS input pair.
* SAE low: the four reset PMOS hold SO, SOB, p and q at VDD. SAE high: the tail conducts; the
* input on the higher bitline discharges its drain node faster (INP: p), the cross-coupled NMOS
* above it pulls the opposite output down first (p: SOB), and the latch regenerates.
* INP > INN: SO stays high, SOB falls.
*
* Offset. With its gates near VDD the input pair falls into triode as soon as p and q drop, and
* the cross-coupled NMOS then steer the output currents. In a first sizing (cross-coupled NMOS
* 1 um x 0.13 um, tail 2 um, no p and q capacitors) a threshold step on xn1 moved the trip
* point 2.06 times as far as the same step on the input: 33 mV sigma estimated at typ. The
* input's lead is built while p and q still hold their first drop, so p and q carry NMOS
* capacitors (xc1, xc2) and the tail is kept moderate: with the former input pair (3 um x
* 0.2 um) and 0.6 um capacitors xn1's weight was 0.81 at typ (1.57 without xc1, xc2) and 1.05
* at fast. Weights from single threshold steps, nominal models, sa_offset bench; the offset
* sigma itself from that bench's mismatch runs.
* Budget at fast (the worst corner), schematic, nominal models in the sa_offset deck, the trip
* point's shift for +1 sigma of each of the kit's mismatch terms on one device of each pair
* (delvto, factuo taken as a W scale, dl 2 nm, dw 4 nm), summed in quadrature over both sides:
* with the input pair at 3 um x 0.2 um and xc at 0.6 um, input pair 7.8 mV (its 2 nm length
* term 2.05 mV a device), xn 8.7, xp 2.5, xc 2.1: 12.1 mV (the mismatch run: 13.2). With the
* input pair at 4.6 um x 0.13 um (the same 0.6 um2) and xc at 0.5 um: input pair 7.1, xn 7.3,
* xp 2.0, xc 1.3: 10.5 mV, at the same charge a decision and decision time; with xc at
* 0.45 um (below, for the drawn amplifier's wiring): 7.2, 7.6, 2.0, 1.3: 10.7 mV. The drawn amplifier, 50 samples: 8.2, 8.2, 10.0,
* 7.5 and 8.9 mV at typ, slow, fast, sf_cold and fs_hot, means 3.0, 2.0, 3.8, 2.3, 2.2 mV.
.subckt sense_amp INP INN SAE SO SOB VDD VSS
* tail: 1 um at minimum L; 2 um made SO and SOB 50% apart 76 ps sooner at slow but raised xn1's
* weight from 0.81 to 0.94 at typ
xtail tail SAE VSS VSS sg13_lv_nmos w=1u l=0.13u
* input pair: 4.6 um x 0.13 um = 0.6 um2 each, the largest area the plan allows; its threshold
* term alone is 7.1 mV sigma for the pair. At 3 um x 0.2 um (the same area) its 2 nm length
* term was 2.05 mV a device at fast and xn1's threshold weight 1.10; at minimum length and
* 4.6 um (xc at 0.5 um) the length term is 0.1 mV and the weight 0.93 (a higher W/L builds
* more of the lead before the latch takes over). Two fingers, drain on the shared middle
* diffusion at the tail and sources on the outer (larger) ones at p and q: capacitance moved
* from the tail node to p and q
xin1 tail INP p VSS sg13_lv_nmos w=4.6u l=0.13u ng=2
xin2 tail INN q VSS sg13_lv_nmos w=4.6u l=0.13u ng=2
* cross-coupled NMOS: 2 um x 0.25 um = 0.5 um2, the second-largest offset term (7.3 mV for the
* pair at fast in the budget above; 8.7 with the 3 um x 0.2 um input pair). Longer is worse:
* at 0.4 um and 0.5 um xn1's threshold weight at fast rose from 1.10 to 1.26 and 1.37 and xp1's
* from 0.22 to 0.49 and 0.77; wider costs charge (4 um, with the former input pair: 1.1 mV
* less in the budget for 10 fC more a decision at typ).
* Two fingers, outer diffusions on p and q
xn1 SOB SO p VSS sg13_lv_nmos w=2u l=0.25u ng=2
xn2 SO SOB q VSS sg13_lv_nmos w=2u l=0.25u ng=2
* cross-coupled PMOS: 0.6 um x 0.2 um; at 0.13 um their 2 nm length term alone was 2.1 mV per
* device at fast; now 0.8 mV sigma for the pair at typ
xp1 SOB SO VDD VDD sg13_lv_pmos w=0.6u l=0.2u
xp2 SO SOB VDD VDD sg13_lv_pmos w=0.6u l=0.2u
* output reset: 0.4 um brings an output back to 95% of VDD 0.42 ns after SAE falls, at slow;
* 0.3 um here with 0.25 um on p and q changed the charge by under 1 fC and raised xn1's
* weight from 0.81 to 0.86
xr1 SOB SAE VDD VDD sg13_lv_pmos w=0.4u l=0.13u
xr2 SO SAE VDD VDD sg13_lv_pmos w=0.4u l=0.13u
* internal-node reset: 0.3 um brought p and q back to 95% in 0.67 ns at slow (with the former
* input pair and 0.6 um capacitors); bench/sa_charge.sp at slow, drawn, SAE's fall to the later
* of p and q at 95%: 0.58 ns with the former sizes and wiring, 0.60 ns now (SO: 0.44, 0.45 ns)
xr3 p SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xr4 q SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
* p and q capacitors: NMOS gates, 0.45 um x 0.8 um (3/4 of the 0.6 um gate's 6 fF while p is
* above 0.8 V), which is when the input's lead is built. At 1 um they cost about 18 fC a decision at typ (with the
* output latch, 66 fC against 48 fC without them), 16 decisions a read, and the read current
* was over its limit. With the 3 um x 0.2 um input pair, at 0.6 um the offset sigma (sa_offset,
* 50 samples, schematic) was 10.3, 10.1, 13.2, 8.9 and 11.2 mV at typ, slow, fast, sf_cold and
* fs_hot (at 1 um: 9.5, 9.4, 12.0, 8.3, 10.3; at 0.5 um, 10.6 at typ and 13.7 at fast). With
* the 4.6 um x 0.13 um input pair, 0.45 um takes out the charge that the wider input's junctions
* and the drawn amplifier's mirrored wiring add: bench/sa_charge.sp at typ, a decision from the
* amplifier's supply 48.4 fC before (drawn, 3 um x 0.2 um input, 0.6 um here) and 47.4 fC
* after (drawn; schematic 40.4 and 39.0), SO falling 148 and 144 ps after SAE (slow: 42.7 and
* 42.3 fC, 240 and 235 ps). 0.5 um with the same input pair: 9.55 mV at fast (drawn, 50
* samples) against 9.98 mV at 0.45 um
xc1 VSS p VSS VSS sg13_lv_nmos w=0.45u l=0.8u
xc2 VSS q VSS VSS sg13_lv_nmos w=0.45u l=0.8u
.ends sense_amp
