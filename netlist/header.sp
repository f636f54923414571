* header: the PMOS header of the logic domain, and its decoupling. Ports: VDDL SLEEP VDD VSS.
* SLEEP high (from the keeper) turns it off in retention; VDDL then collapses and everything on
* it (control, decoder, sense amplifiers, latches, sequencer) stops leaking (R6).
.subckt header VDDL SLEEP VDD VSS
* 13u (5 fingers of 2.6u) at L 0.35u. The header's on-current at slow against its off-current
* at fast is nearly the same from L 0.3u to 0.5u (one device alone, DC, VDD across it off,
* VDDL at 0.6 V on: 20.0 / 20.6 / 20.9 / 20.8 uA per nA at L 0.3 / 0.35 / 0.4 / 0.5u, 19.7 at
* 1u; two stacked devices gain under 4% at L 0.3u and lose at 0.13u), but its gate shrinks
* with L: 13u x 0.35u is 4.6 um2 where the old 16u x 0.5u was 8 um2. With the keeper's SLEEP
* driver twice as strong, SLEEP reaches 10% 0.89 ns after PD at slow, against 2.43 ns, and
* VDDL 70% 7.7 ns after PD, against 10.3 ns (hand runs of the wake deck's first 45 ns, design
* notes). Off: about 1.8 nA/um at ff, 125 C, 23.3 nA (the old one 22.3 nA; retention bench at
* fast); on: 11% more current than the old header at VDDL 0.6 V and 12% more at 1.0 V (DC,
* slow), so VDDL ramps faster at wake-up and droops less in a read (model bench at slow, char_hdr:
* VDDL 1.019 V before SAE, 0.909 V after, 0.862 V lowest, against 1.011, 0.899 and 0.851 V)
xh VDDL SLEEP VDD VDD sg13_lv_pmos w=13u l=0.35u ng=5
* decap: 2 pF of NMOS gate (about 9 fF/um2: 12 devices of 10u x 2u), holds VDDL within about
* 0.1 V while the 16 sense amplifiers fire (about 0.7 pC a read). A MOS decap rather than the
* kit's MIM: the MIM's 55 mOhm series resistance stalled the transient (design notes). Kept at
* 2 pF so that VDDL's sense-enable droop does not grow
xdc VSS VDDL VSS VSS sg13_lv_nmos w=10u l=2u m=12
.ends header
