* precharge: precharge-equalize for one bitline pair. Ports: BL BLB PRE_N VDD VNW.
* PRE_N low precharges the bitlines to VDD, the source port; VNW is the PMOS n-well.
* The column puts VDD on the logic domain VDDL and VNW on the macro's VDD. In retention (PRE_N
* held low by the keeper, VDDL collapsed behind the header) the bitlines then float a little above
* VDDL, and nothing on them sees VDD:
* - the sense amplifiers' input gates (3u x 0.2u, on the bitlines) no longer tunnel: with the
*   bitlines at VDD over a collapsed SA they took about 2.9 nA each at ff, 1.32 V, 125 C, 95 nA
*   for the 32;
* - the n-well on VDD reverse-biases the PMOS (source on VDDL near 0 V), so a bitline can rise
*   about 0.1 V before the precharge conducts it down to VDDL; with the well on VDDL it sat at
*   50 mV, and the access devices of the cells storing 1 (WL at 0 V, bitline near 0 V) leaked
*   from VDD: per column at fast, VVSS 0.6 V (DC): 13.9 nA with the well on VDDL, 7.5 nA with it
*   on VDD (bitlines at 0.13 V), 11.8 nA with everything on VDD (bitlines at VDD), 6.2 nA for the
*   cells alone.
* Awake, VDDL is within tens of mV of VDD, so the well's reverse bias is small.
.subckt precharge BL BLB PRE_N VDD VNW
* 0.6u: restores a written-low bitline (about 20 fF) from 0 V to within 50 mV of VDD in under 1 ns at slow
xp0  BL  PRE_N VDD VNW sg13_lv_pmos w=0.6u l=0.13u
xp1  BLB PRE_N VDD VNW sg13_lv_pmos w=0.6u l=0.13u
* equalizer: 0.4u, half the pull-ups' width is enough to null the residual split
xeq  BL  PRE_N BLB VNW sg13_lv_pmos w=0.4u l=0.13u
.ends precharge
