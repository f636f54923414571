* write_driver: column write driver. Ports: BL BLB WEN DW DWB VVSS VSUB.
* While WEN is high, DW = 1 pulls BLB low (writes q = 1) and DW = 0 pulls BL low.
* Sources on VVSS, so that in retention (VVSS raised, WEN and data low) the stacks are cut off
* by a negative gate-source voltage (second review, case 5); bodies on VSUB (R3).
.subckt write_driver BL BLB WEN DW DWB VVSS VSUB
* series pairs 0.8u each: pull a 20 fF bitline below 0.1 V in about 0.2 ns at sf_cold (R2),
* against the precharge being off and one cell's weak pull-up
xn0 BL  WEN n0   VSUB sg13_lv_nmos w=0.8u l=0.13u
xn1 n0  DWB VVSS VSUB sg13_lv_nmos w=0.8u l=0.13u
xn2 BLB WEN n1   VSUB sg13_lv_nmos w=0.8u l=0.13u
xn3 n1  DW  VVSS VSUB sg13_lv_nmos w=0.8u l=0.13u
.ends write_driver
