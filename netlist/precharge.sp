* precharge: precharge-equalize for one bitline pair, on VDD. Ports: BL BLB PRE_N VDD.
* PRE_N low precharges. It stays on VDD so that in retention (PRE_N held low by the keeper)
* the bitlines sit at VDD and the access devices of cells storing 1 see no drain-source voltage
* (second review, case 5).
.subckt precharge BL BLB PRE_N VDD
* 0.6u: restores a written-low bitline (about 20 fF) from 0 V to within 50 mV of VDD in under 1 ns at slow
xp0  BL  PRE_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xp1  BLB PRE_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u
* equalizer: 0.4u, half the pull-ups' width is enough to null the residual split
xeq  BL  PRE_N BLB VDD sg13_lv_pmos w=0.4u l=0.13u
.ends precharge
