* bitcell: Jarrow's 6T SRAM cell (sg13_lv). Ports: BL BLB WL VDD VVSS VSUB.
* The pull-downs sit on the array's virtual ground VVSS; every NMOS body is VSUB (the substrate,
* tied to VSS at the top) so that a raised VVSS keeps its body effect (design review R3).
* Node q reads through xpg0 on BL: q = 1 leaves BL high.
* Junction areas: as/ad/ps/pd left 0, so the kit's subcircuit computes them from w and ng.
.subckt bitcell BL BLB WL VDD VVSS VSUB
* pull-downs: minimum L, since a longer sg13_lv NMOS leaks more (R6); W 0.36u gives a cell
* ratio of 1.8 over the access devices for read stability at fs_hot
xpd0 q  qb VVSS VSUB sg13_lv_nmos w=0.36u l=0.13u
xpd1 qb q  VVSS VSUB sg13_lv_nmos w=0.36u l=0.13u
* access devices: minimum L, W 0.2u (cell ratio 1.8); parked WL at VSS with the source on a
* raised VVSS gives them a negative gate-source voltage in retention
xpg0 BL  WL q  VSUB sg13_lv_nmos w=0.2u l=0.13u
xpg1 BLB WL qb VSUB sg13_lv_nmos w=0.2u l=0.13u
* pull-ups: minimum W, L 2u: the off pull-up is the cell's floor in retention whatever VVSS
* is. One cell at ff, 1.32 V, 125 C, WL at 0, bitlines at VDD, VVSS 0.7 V (DC): 0.30 nA at
* L 2u against 0.40 nA at L 1u (off pull-up 0.11 nA, off pull-down 0.17 nA); L 3u gives only
* 0.26 nA more cell area for it. Nominal hold SNM moves under 10 mV from L 1u. A weak pull-up
* also eases writes at sf_cold
xpu0 q  qb VDD VDD sg13_lv_pmos w=0.15u l=2u
xpu1 qb q  VDD VDD sg13_lv_pmos w=0.15u l=2u
.ends bitcell
