* TEST INPUT, NOT PRODUCT. A stand-in read column for the high-sigma evaluator's tests,
* written before netlist/column.sp existed. Same ports as the column contract:
*   column WL0..WL15 PRE_N WEN DW DWB SAE SO SOB VDD VDDL VVSS VSS
* 16 cells + 3 precharge + 4 write driver + 11 sense amplifier = 114 sg13_lv devices.
* Sizes are plausible, not designed: only the evaluator's plumbing is tested with it.

.subckt hs_cell BL BLB WL VDD VVSS VSUB
xpd0 q  qb VVSS VSUB sg13_lv_nmos w=0.36u l=0.13u
xpd1 qb q  VVSS VSUB sg13_lv_nmos w=0.36u l=0.13u
xpg0 BL  WL q  VSUB sg13_lv_nmos w=0.2u l=0.13u
xpg1 BLB WL qb VSUB sg13_lv_nmos w=0.2u l=0.13u
xpu0 q  qb VDD VDD sg13_lv_pmos w=0.15u l=0.2u
xpu1 qb q  VDD VDD sg13_lv_pmos w=0.15u l=0.2u
.ends hs_cell

* the accessed cell (row 0), sized so that a read flips it (test bug, see the patch)
.subckt hs_cell_weak BL BLB WL VDD VVSS VSUB
xpd0 q  qb VVSS VSUB sg13_lv_nmos w=0.15u l=1u
xpd1 qb q  VVSS VSUB sg13_lv_nmos w=1.5u l=0.13u
xpg0 BL  WL q  VSUB sg13_lv_nmos w=0.6u l=0.13u
xpg1 BLB WL qb VSUB sg13_lv_nmos w=0.2u l=0.13u
xpu0 q  qb VDD VDD sg13_lv_pmos w=0.15u l=0.2u
xpu1 qb q  VDD VDD sg13_lv_pmos w=0.15u l=2u
.ends hs_cell_weak

.subckt hs_pre BL BLB PRE_N VDD
xp0 BL  PRE_N VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xp1 BLB PRE_N VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xpeq BL PRE_N BLB VDD sg13_lv_pmos w=0.3u l=0.13u
.ends hs_pre

.subckt hs_wd BL BLB WEN DW DWB VSS
xn0 BL  WEN n0 VSS sg13_lv_nmos w=0.6u l=0.13u
xn1 n0  DWB VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xn2 BLB WEN n1 VSS sg13_lv_nmos w=0.6u l=0.13u
xn3 n1  DW  VSS VSS sg13_lv_nmos w=0.6u l=0.13u
.ends hs_wd

* StrongARM: SOB falls when BL > BLB.
.subckt hs_sa BL BLB SAE SO SOB VDD VSS
xtail tail SAE VSS VSS sg13_lv_nmos w=1u l=0.13u
xin0 x0 BL  tail VSS sg13_lv_nmos w=2.5u l=0.2u
xin1 x1 BLB tail VSS sg13_lv_nmos w=2.5u l=0.2u
xln0 SOB SO  x0 VSS sg13_lv_nmos w=0.5u l=0.13u
xln1 SO  SOB x1 VSS sg13_lv_nmos w=0.5u l=0.13u
xlp0 SOB SO  VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xlp1 SO  SOB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xpo0 SOB SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xpo1 SO  SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xpx0 x0  SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xpx1 x1  SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
.ends hs_sa

.subckt column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N WEN DW DWB SAE SO SOB VDD VDDL VVSS VSS
xc0  BL BLB WL0  VDD VVSS VSS hs_cell_weak
xc1  BL BLB WL1  VDD VVSS VSS hs_cell
xc2  BL BLB WL2  VDD VVSS VSS hs_cell
xc3  BL BLB WL3  VDD VVSS VSS hs_cell
xc4  BL BLB WL4  VDD VVSS VSS hs_cell
xc5  BL BLB WL5  VDD VVSS VSS hs_cell
xc6  BL BLB WL6  VDD VVSS VSS hs_cell
xc7  BL BLB WL7  VDD VVSS VSS hs_cell
xc8  BL BLB WL8  VDD VVSS VSS hs_cell
xc9  BL BLB WL9  VDD VVSS VSS hs_cell
xc10 BL BLB WL10 VDD VVSS VSS hs_cell
xc11 BL BLB WL11 VDD VVSS VSS hs_cell
xc12 BL BLB WL12 VDD VVSS VSS hs_cell
xc13 BL BLB WL13 VDD VVSS VSS hs_cell
xc14 BL BLB WL14 VDD VVSS VSS hs_cell
xc15 BL BLB WL15 VDD VVSS VSS hs_cell
xpre BL BLB PRE_N VDD hs_pre
xwd  BL BLB WEN DW DWB VSS hs_wd
xsa  BL BLB SAE SO SOB VDDL VSS hs_sa
* a bitline's wire, as an estimate for this stand-in only
xcbl  BL  VSS cparasitic c=20f
xcblb BLB VSS cparasitic c=20f
.ends column
