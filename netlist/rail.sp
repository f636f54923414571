* rail: the array's retention rail. Ports: VVSS AWAKE VDD VSS.
* A power-gated NMOS footer from VVSS to VSS, on while awake, and a diode-connected clamp that
* holds VVSS a few hundred mV up in retention (architecture, block 4). NMOS bodies on VSS.
*
* The clamp is a PMOS diode (source VVSS, gate and drain on VSS) in an n-well on VDD, not an
* NMOS diode. VVSS settles where the clamp's current meets the array's leakage, and the two
* must move together over the corners (design review R12). Measured with one cell against VVSS
* and each clamp alone (DC, nominal, 256 cells and the footer): an NMOS diode or a stack of them
* weakens more than the cells from fast to slow and far more to sf_cold (three stacked minimum
* diodes: VVSS 0.68 V at fast, 0.74 V at slow, 0.81 V at sf_cold), so VVSS is highest where the
* cells have least supply. A PMOS diode tracks the other way: it is fast at sf (sf_cold), and its
* well on VDD raises its threshold by body effect more at 1.32 V than at 1.08 V, so VVSS falls
* from fast to the 1.08 V corners. Its L sets VVSS at fast, where the retention current is set.
*   L (um)   VVSS at typ / slow / fast / sf_cold / fs_hot (V)   array at fast (nA)
*   8        0.43 / 0.47 / 0.62 / 0.39 / 0.54                    94
*   16       0.45 / 0.50 / 0.69 / 0.41 / 0.58                    80
*   32       0.47 / 0.53 / 0.77 / 0.42 / 0.62                    67
*   48       0.48 / 0.56 / 0.82 / 0.43 / 0.64                    61
* (hand DC estimates; the macro's retention bench puts VVSS 20 to 30 mV lower at fast, where the
* write drivers and the bitlines take some of the array's current.) 16 um gave 144.3 nA at fast
* in the retention bench, 5.7 nA under the row; 32 um raises VVSS at fast for margin. The
* retention bench at fast (signoff sim retention, extracted column), the array's share and VVSS:
*   L 32u: 94.5 nA, 726 mV;  48u: 88.6 nA, 765 mV;  64u: 85.0 nA, 793 mV (old header and keeper)
*   L 96u: 80.6 nA, 829 mV (with this change's header and keeper)
* so 96 um takes 14 nA off the array, which pays for the faster wake path (the header 1.0 nA
* more, the keeper 1.2 nA more) and brings the total from 129.5 to 117.8 nA (design notes). The hold SNM is lowest at fs_hot,
* where VVSS is highest for the least supply: worst of 30 mismatch samples 143.4 mV at 32 um
* (CI-424e059), 124.4 mV at 96 um (signoff sim hold_snm --corner fs_hot --samples 30; VVSS 657
* to 683 mV), against the 60 mV row and the 72 mV design target. At 0.62 V a cell's nominal hold
* SNM is about 170 mV (half-cell DC). A 0.15u x 96u device's threshold mismatch is under 2 mV, a
* few mV of VVSS.
.subckt rail VVSS AWAKE VDD VSS
* footer: two stacked NMOS, 16u each (8 fingers of 2u), minimum L: about 25 ohm on, for the
* 16 write drivers' peak; the stack cuts the off leakage several times against one 8u device
* (a longer NMOS leaks more in this kit, R6, so L stays minimum). Off, it carries 25 nA out of
* VVSS at fast (VVSS 0.83 V; 24.6 nA at the 32u clamp's 0.73 V) and under 1 pA at sf_cold
xf0 VVSS AWAKE nf  VSS sg13_lv_nmos w=16u l=0.13u ng=8
xf1 nf   AWAKE VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8
* clamp: PMOS diode, minimum W, L 96u (figures above), n-well on VDD
xcl VSS VSS VVSS VDD sg13_lv_pmos w=0.15u l=96u
.ends rail
