* rail: the array's retention rail. Ports: VVSS AWAKE VSS.
* A power-gated NMOS footer from VVSS to VSS, on while awake, and a diode-connected clamp that
* holds VVSS at a few hundred mV in retention (architecture, block 4). Bodies on VSS.
.subckt rail VVSS AWAKE VSS
* footer: two stacked NMOS, 16u each (8 fingers of 2u), minimum L: about 25 ohm on, for the
* 16 write drivers' peak; the stack cuts the off leakage several times against one 8u device
* (a longer NMOS leaks more in this kit, R6, so L stays minimum)
xf0 VVSS AWAKE nf  VSS sg13_lv_nmos w=16u l=0.13u ng=8
xf1 nf   AWAKE VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8
* clamp: diode-connected, minimum W and L (a longer sg13_lv NMOS has the lower threshold: at
* ff, 125 C a 0.15u x 1u diode carries about twice a 0.15u x 0.13u one). 0.3u held VVSS at
* 283 mV at fast with 262 nA through it; the narrower one lets VVSS rise further there
xcl VVSS VVSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends rail
