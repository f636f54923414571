* row_decoder: 4-to-16 static row decoder with wordline drivers, on the logic supply.
* Ports: A0 A1 A2 A3 WLEN PA0..PA3 PB0..PB3 WL0..WL15 VDD VSS (VDD is VDDL at the top). The
* predecode lines PA and PB are ports so that their wire (about 30 um each, running along the 16
* row drivers) is estimated at the level above, where a drawn decoder's extraction replaces it
* (design review R18).
* Predecode A1A0 into PA0..PA3 gated by WLEN (NAND3 + inverter), A3A2 into PB0..PB3 (NAND2 +
* inverter); row r = 4j + i is WL = not(nand(PA_i, PB_j)) through its driver. WLEN arrives last,
* so the wordline rises only once the address has settled, and falls with WLEN.
* Wordlines are parked at VSS in retention by the keeper's park devices (on the WL nets at the top).
.subckt rd_inv A Y VDD VSS wp=0.6u wn=0.3u
xp Y A VDD VDD sg13_lv_pmos w=wp l=0.13u
xn Y A VSS VSS sg13_lv_nmos w=wn l=0.13u
.ends rd_inv
.subckt rd_nand2 A B Y VDD VSS
* 0.5u pull-ups, 0.6u series pull-downs: about equal rise and fall into one driver
xpa Y A VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xpb Y B VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xna Y A m VSS sg13_lv_nmos w=0.6u l=0.13u
xnb m B VSS VSS sg13_lv_nmos w=0.6u l=0.13u
.ends rd_nand2
.subckt rd_nand3 A B C Y VDD VSS
* 0.5u pull-ups, 0.9u series pull-downs (three in series)
xpa Y A VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xpb Y B VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xpc Y C VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xna Y A m1 VSS sg13_lv_nmos w=0.9u l=0.13u
xnb m1 B m2 VSS sg13_lv_nmos w=0.9u l=0.13u
xnc m2 C VSS VSS sg13_lv_nmos w=0.9u l=0.13u
.ends rd_nand3

.subckt row_decoder A0 A1 A2 A3 WLEN PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS
* address complements: minimum inverters, each drives two predecode NANDs
xia0 A0 A0N VDD VSS rd_inv
xia1 A1 A1N VDD VSS rd_inv
xia2 A2 A2N VDD VSS rd_inv
xia3 A3 A3N VDD VSS rd_inv
* predecode A1A0 with WLEN: each PA line drives 4 row NANDs and about 30 um of wire (its
* estimate at the level above)
xpa0 A0N A1N WLEN PAN0 VDD VSS rd_nand3
xpai0 PAN0 PA0 VDD VSS rd_inv wp=1.2u wn=0.6u
xpa1 A0 A1N WLEN PAN1 VDD VSS rd_nand3
xpai1 PAN1 PA1 VDD VSS rd_inv wp=1.2u wn=0.6u
xpa2 A0N A1 WLEN PAN2 VDD VSS rd_nand3
xpai2 PAN2 PA2 VDD VSS rd_inv wp=1.2u wn=0.6u
xpa3 A0 A1 WLEN PAN3 VDD VSS rd_nand3
xpai3 PAN3 PA3 VDD VSS rd_inv wp=1.2u wn=0.6u
* predecode A3A2: same load as PA
xpb0 A2N A3N PBN0 VDD VSS rd_nand2
xpbi0 PBN0 PB0 VDD VSS rd_inv wp=1.2u wn=0.6u
xpb1 A2 A3N PBN1 VDD VSS rd_nand2
xpbi1 PBN1 PB1 VDD VSS rd_inv wp=1.2u wn=0.6u
xpb2 A2N A3 PBN2 VDD VSS rd_nand2
xpbi2 PBN2 PB2 VDD VSS rd_inv wp=1.2u wn=0.6u
xpb3 A2 A3 PBN3 VDD VSS rd_nand2
xpbi3 PBN3 PB3 VDD VSS rd_inv wp=1.2u wn=0.6u
* rows: NAND2 and a wordline driver for 32 access gates and the drawn row's wire (57 fF
* extracted, 70 fF in all). PMOS 1.5u: the keeper's 0.6u park devices must hold a row against
* a half-powered driver during the VDDL ramp, so it stays. NMOS 1.2u (was 0.6u, sized for a
* 10 fF estimate): the wordline's fall ends the read, and with 0.6u it took 0.44 ns from WLEN
* while the low bitline went on discharging to 0 V (design notes)
xrn0 PA0 PB0 WLN0 VDD VSS rd_nand2
xwd0 WLN0 WL0 VDD VSS rd_inv wp=1.5u wn=1.2u
xrn1 PA1 PB0 WLN1 VDD VSS rd_nand2
xwd1 WLN1 WL1 VDD VSS rd_inv wp=1.5u wn=1.2u
xrn2 PA2 PB0 WLN2 VDD VSS rd_nand2
xwd2 WLN2 WL2 VDD VSS rd_inv wp=1.5u wn=1.2u
xrn3 PA3 PB0 WLN3 VDD VSS rd_nand2
xwd3 WLN3 WL3 VDD VSS rd_inv wp=1.5u wn=1.2u
xrn4 PA0 PB1 WLN4 VDD VSS rd_nand2
xwd4 WLN4 WL4 VDD VSS rd_inv wp=1.5u wn=1.2u
xrn5 PA1 PB1 WLN5 VDD VSS rd_nand2
xwd5 WLN5 WL5 VDD VSS rd_inv wp=1.5u wn=1.2u
xrn6 PA2 PB1 WLN6 VDD VSS rd_nand2
xwd6 WLN6 WL6 VDD VSS rd_inv wp=1.5u wn=1.2u
xrn7 PA3 PB1 WLN7 VDD VSS rd_nand2
xwd7 WLN7 WL7 VDD VSS rd_inv wp=1.5u wn=1.2u
xrn8 PA0 PB2 WLN8 VDD VSS rd_nand2
xwd8 WLN8 WL8 VDD VSS rd_inv wp=1.5u wn=1.2u
xrn9 PA1 PB2 WLN9 VDD VSS rd_nand2
xwd9 WLN9 WL9 VDD VSS rd_inv wp=1.5u wn=1.2u
xrn10 PA2 PB2 WLN10 VDD VSS rd_nand2
xwd10 WLN10 WL10 VDD VSS rd_inv wp=1.5u wn=1.2u
xrn11 PA3 PB2 WLN11 VDD VSS rd_nand2
xwd11 WLN11 WL11 VDD VSS rd_inv wp=1.5u wn=1.2u
xrn12 PA0 PB3 WLN12 VDD VSS rd_nand2
xwd12 WLN12 WL12 VDD VSS rd_inv wp=1.5u wn=1.2u
xrn13 PA1 PB3 WLN13 VDD VSS rd_nand2
xwd13 WLN13 WL13 VDD VSS rd_inv wp=1.5u wn=1.2u
xrn14 PA2 PB3 WLN14 VDD VSS rd_nand2
xwd14 WLN14 WL14 VDD VSS rd_inv wp=1.5u wn=1.2u
xrn15 PA3 PB3 WLN15 VDD VSS rd_nand2
xwd15 WLN15 WL15 VDD VSS rd_inv wp=1.5u wn=1.2u
.ends row_decoder
