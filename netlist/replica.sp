* replica: the replica column and its DONE detector (architecture, block 3; design review R1).
* Ports: WLEN PRE_N RWL RBL RBLB DONE PRE_NR VDDL VSS. PRE_NR (its precharge's gate, high
* from the start of an access's pulse to 0.4 ns after PRE_N falls) also gates the control's
* SAE (design review R20). RWL, RBL and RBLB are ports so that their wires
* (half a row's, and a bitline's) are estimated at the level above, where a drawn replica's
* extraction replaces them (design review R18). All of it is on the logic domain VDDL and VSS: the replica
* keeps no data, so it sits behind the header and draws nothing in retention.
* RWL is driven from WLEN through a copy of a row's NAND2 and a half-size copy of its wordline
* driver, and carries the 14 active replica cells' 28 access gates (a row has 32) and half a
* drawn row's extracted wire (28.5 fF of 57 fF; with K = 8 that was half a row's load, so that
* RWL rose and fell as a row's WL; K and the detector now set the split by simulation). RBL
* carries a real bitline's loads: 16 cells' access drains, a precharge-equalize, a write
* driver's drains, a sense-amplifier input gate, and the drawn bitline's extracted wire.
* Timing (short read bench, extracted column, nominal models): RWL leads a row's WL by the
* predecoder's two gates; K replica cells (K = 14), each with q tied low, pull RBL down about
* K times faster than a cell pulls its bitline, and the one-stage detector raises DONE once RBL
* has fallen by about a PMOS threshold, near WL 50%. The control's two SAE gates then set most
* of WL-to-SAE (0.20 ns at typical, 0.40 at slow): the far column's split at SAE, in a read
* right after a write and in a read after a read, is 237 / 314, 236 / 303, 197 / 276 and
* 208 / 271 mV at typical, slow, fast and sf_cold (short read bench, extracted column, commit
* 72bdf9a; with K = 8 and the 2u detector 404, 384 and 333 mV at typical, slow and sf_cold
* before the predecode wires). The first cut (K = 4, RWL through all four row gates, a
* three-stage detector, a four-inversion SAE path) gave 0.95 V (design notes).
.subckt rp_inv A Y VDD VSS wp=0.6u wn=0.3u
xp Y A VDD VDD sg13_lv_pmos w=wp l=0.13u
xn Y A VSS VSS sg13_lv_nmos w=wn l=0.13u
.ends rp_inv
.subckt rp_nand2 A B Y VDD VSS
xpa Y A VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xpb Y B VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xna Y A m VSS sg13_lv_nmos w=0.6u l=0.13u
xnb m B VSS VSS sg13_lv_nmos w=0.6u l=0.13u
.ends rp_nand2
.subckt rp_nand3 A B C Y VDD VSS
xpa Y A VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xpb Y B VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xpc Y C VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xna Y A m1 VSS sg13_lv_nmos w=0.9u l=0.13u
xnb m1 B m2 VSS sg13_lv_nmos w=0.9u l=0.13u
xnc m2 C VSS VSS sg13_lv_nmos w=0.9u l=0.13u
.ends rp_nand3
* NOR2 of the replica precharge's delay: 1u series pull-ups, 0.3u pull-downs
.subckt rp_nor2 A B Y VDD VSS
xpa m A VDD VDD sg13_lv_pmos w=1u l=0.13u
xpb Y B m VDD sg13_lv_pmos w=1u l=0.13u
xna Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xnb Y B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends rp_nor2
.subckt rep_cell RBL RBLB RWL VDD VVSS VSUB
* the bitcell's devices and sizes, with qb tied to VDD so that q is held at 0
xpd0 q   VDD VVSS VSUB sg13_lv_nmos w=0.36u l=0.13u
xpd1 VDD q   VVSS VSUB sg13_lv_nmos w=0.36u l=0.13u
xpg0 RBL  RWL q   VSUB sg13_lv_nmos w=0.2u l=0.13u
xpg1 RBLB RWL VDD VSUB sg13_lv_nmos w=0.2u l=0.13u
xpu0 q   VDD VDD VDD sg13_lv_pmos w=0.15u l=2u
xpu1 VDD q   VDD VDD sg13_lv_pmos w=0.15u l=2u
.ends rep_cell
.subckt replica WLEN PRE_N RWL RBL RBLB DONE PRE_NR VDDL VSS
* RWL path: the row driver's gates (NAND2 and a half-size wordline driver), fed by WLEN.
* The row decoder's predecode pair (NAND3 and inverter) is left out, so that RWL rises about
* two gate delays before a row's WL: the detector and SAE's two gates after RBL then end
* closer to WL (design notes)
* Half the row driver (0.75u/0.6u against 1.5u/1.2u) into half a row's load: the full copy
* charged a whole row's 70 fF again on every access, about 8 fC more than the half (read
* current, short read bench on the extracted column, design notes)
xr2 WLEN VDDL RWLN VDDL VSS rp_nand2
xr3 RWLN RWL VDDL VSS rp_inv wp=0.75u wn=0.6u
* K = 14 active replica cells (sets the split at sense enable: R1, tuned by simulation). K = 8
* gave a split of 277 / 314 / 287 mV at sf_cold / slow / fast on the short read with the
* predecode wires (design notes); the margin step sets it for 150 to 250 mV at the worst corner
xa0 RBL RBLB RWL VDDL VSS VSS rep_cell
xa1 RBL RBLB RWL VDDL VSS VSS rep_cell
xa2 RBL RBLB RWL VDDL VSS VSS rep_cell
xa3 RBL RBLB RWL VDDL VSS VSS rep_cell
xa4 RBL RBLB RWL VDDL VSS VSS rep_cell
xa5 RBL RBLB RWL VDDL VSS VSS rep_cell
xa6 RBL RBLB RWL VDDL VSS VSS rep_cell
xa7 RBL RBLB RWL VDDL VSS VSS rep_cell
xa8 RBL RBLB RWL VDDL VSS VSS rep_cell
xa9 RBL RBLB RWL VDDL VSS VSS rep_cell
xa10 RBL RBLB RWL VDDL VSS VSS rep_cell
xa11 RBL RBLB RWL VDDL VSS VSS rep_cell
xa12 RBL RBLB RWL VDDL VSS VSS rep_cell
xa13 RBL RBLB RWL VDDL VSS VSS rep_cell
* 2 idle replica cells: their access drains load RBL as the other cells of a column do
xi0 RBL RBLB VSS VDDL VSS VSS rep_cell
xi1 RBL RBLB VSS VDDL VSS VSS rep_cell
* RWL's wire (half a drawn row's, 28.5 fF) is estimated at the level above (netlist/jarrow.sp)
* RBL loads as a real bitline's: precharge-equalize, write driver (idle), sense-amplifier input
* the precharge-equalize's devices and sizes (its gate on the replica's PRE_NR)
xpp0 RBL  PRE_NR VDDL VDDL sg13_lv_pmos w=0.6u l=0.13u
xpp1 RBLB PRE_NR VDDL VDDL sg13_lv_pmos w=0.6u l=0.13u
xpeq RBL  PRE_NR RBLB VDDL sg13_lv_pmos w=0.4u l=0.13u
* the write driver's drain devices, held off
xwn0 RBL  VSS wn0 VSS sg13_lv_nmos w=0.8u l=0.13u
xwn1 wn0  VSS VSS VSS sg13_lv_nmos w=0.8u l=0.13u
xwn2 RBLB VSS wn1 VSS sg13_lv_nmos w=0.8u l=0.13u
xwn3 wn1  VSS VSS VSS sg13_lv_nmos w=0.8u l=0.13u
xsal VSS RBL VSS VSS sg13_lv_nmos w=3u l=0.2u ng=2
xsalb VSS RBLB VSS VSS sg13_lv_nmos w=3u l=0.2u ng=2
* RBL's and RBLB's wires (a drawn bitline's, 9.5 fF each) are estimated at the level above
* replica precharge: PRE_NR rises with PRE_N but falls about 0.4 ns after it, so that DONE
* (and the sense enable it makes) stays up while the sense amplifiers resolve and the output
* latches take the result
xd0 PRE_N PD1 VDDL VSS rp_inv wp=0.3u wn=0.15u
xd1 PD1 PD2 VDDL VSS rp_inv wp=0.3u wn=0.15u
xd2 PD2 PD3 VDDL VSS rp_inv wp=0.3u wn=0.15u
xd3 PD3 PD4 VDDL VSS rp_inv wp=0.3u wn=0.15u
xo0 PRE_N PD4 PRNN VDDL VSS rp_nor2
xo1 PRNN PRE_NR VDDL VSS rp_inv
* detector: one high-threshold inverter drives DONE, high when RBL is low. A 2 um PMOS
* against a 0.15 um NMOS trips while RBL is still high (about 0.7 V at slow), and its PMOS
* drives DONE's load (the control's NAND2 and END gates, about 4 fF of wire) in one stage.
* The first detector (1u/0.3u, then two more stages) tripped only at RBL about 0.35 V at slow
* and took 0.27 ns from RBL 50% to DONE 50% (design notes)
* The margin step widened the PMOS to 3u (trips at a higher RBL, so DONE comes sooner) with
* K = 14, to set the split (design notes)
xdt0 RBL DONE VDDL VSS rp_inv wp=3u wn=0.15u
.ends replica
