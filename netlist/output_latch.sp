* output_latch: SR latch on the sense amplifier outputs, logic supply (VDD is VDDL at the top).
* SO and SOB are precharged high and active low: SOB falling sets Q = 1, SO falling sets Q = 0,
* both high hold. RSTN low (the wake reset) forces q (Q) to 0, and so QN to 1 while SOB is high,
* as it is whenever SAE is low. QN drives the keeper's Q isolation NOR (about 3 fF of gate and
* 5 fF of wire). Checked at the five corners, nominal models, with the sense amplifier and a
* 120 mV split: reset, read 1, read 1, read 0, read 0, read 1, reset gave QN 1 0 0 1 1 0 1, and
* QN moved under 20 mV during the repeated reads.
* SO and SOB first enter two identical NAND2 gates (SO with RSTN, SOB with VDD), whose states
* match until the decision, so the two outputs see the same gate load. A latch driven straight
* from SO and SOB loads them by its state: its inverted NMOS channel on one side only gave the
* nominal sense amplifier a 44 mV offset.
.subckt output_latch SO SOB RSTN QN VDD VSS
* r = NAND2(SO, RSTN): high on SO low (read 0) or on reset
* input NMOS 0.6 um on top of the stack, PMOS 0.4 um: switching point 0.48 to 0.57 V over the
* corners, below the losing output's dip for a 100 mV split (0.63 V at fs_hot, its lowest).
* A decision near the trip point can pulse r or s for a moment; the winner's input stays
* asserted until SAE falls, so the latch ends on the winner's side.
* (the input PMOS 0.6 um: with 0.4 um s rose 0.21 ns after SOB fell at slow, a fifth of SAE to
* Q; short read bench, extracted column)
xp1 r SO VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xp2 r RSTN VDD VDD sg13_lv_pmos w=0.4u l=0.13u
xn1 r SO n1 VSS sg13_lv_nmos w=0.6u l=0.13u
xn2 n1 RSTN VSS VSS sg13_lv_nmos w=0.6u l=0.13u
* s = NAND2(SOB, VDD): high on SOB low (read 1); the same devices as r's, second input tied high
xp3 s SOB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xp4 s VDD VDD VDD sg13_lv_pmos w=0.4u l=0.13u
xn3 s SOB n3 VSS sg13_lv_nmos w=0.6u l=0.13u
xn4 n3 VDD VSS VSS sg13_lv_nmos w=0.6u l=0.13u
* NOR latch: q = NOR(r, QN), QN = NOR(s, q)
* q drives only QN's gate pair: 0.4 um NMOS, 0.8 um series PMOS
xp5 q r m5 VDD sg13_lv_pmos w=0.8u l=0.13u
xp6 m5 QN VDD VDD sg13_lv_pmos w=0.8u l=0.13u
xn5 q r VSS VSS sg13_lv_nmos w=0.4u l=0.13u
xn6 q QN VSS VSS sg13_lv_nmos w=0.4u l=0.13u
* QN drives 8 fF: 0.6 um NMOS each, series PMOS 1.2 um each for the rising edge (read 0)
xp7 QN s m7 VDD sg13_lv_pmos w=1.2u l=0.13u
xp8 m7 q VDD VDD sg13_lv_pmos w=1.2u l=0.13u
xn7 QN s VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xn8 QN q VSS VSS sg13_lv_nmos w=0.6u l=0.13u
.ends output_latch
