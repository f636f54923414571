* header: the PMOS header of the logic domain, and its decoupling. Ports: VDDL SLEEP VDD VSS.
* SLEEP high (from the keeper) turns it off in retention; VDDL then collapses and everything on
* it (control, decoder, sense amplifiers, latches, sequencer) stops leaking (R6).
.subckt header VDDL SLEEP VDD VSS
* 16u (8 fingers of 2u) at L 0.5u: about 1.4 nA/um off at ff, 125 C (R6), 22 nA; on, it
* carries the domain's 0.2 mA average with the decap below taking the sense-enable peaks
xh VDDL SLEEP VDD VDD sg13_lv_pmos w=16u l=0.5u ng=8
* decap: 2 pF of NMOS gate (about 9 fF/um2: 12 devices of 10u x 2u), holds VDDL within about
* 0.1 V while the 16 sense amplifiers fire (about 0.7 pC a read). A MOS decap rather than the
* kit's MIM: the MIM's 55 mOhm series resistance stalled the transient (design notes)
xdc VSS VDDL VSS VSS sg13_lv_nmos w=10u l=2u m=12
.ends header
