* jarrow: the top of the macro. Ports: CLK CE WE A0..A3 D0..D15 PD RST_N Q0..Q15 RDY VDD VSS.
* One supply VDD (VSS is also the substrate). Inside: VDDL, the logic domain behind the PMOS
* header (off in retention); VVSS, the array's virtual ground on the retention rail.
* Domains (architecture, Domains and modes): array on VDD/VVSS with bodies on VSS; control,
* decoder, sense amplifiers, precharge, replica, output latches and sequencer on VDDL/VSS;
* keeper on VDD/VSS.
* Estimated wire loads (the kit's cparasitic, which follows the cap corner) are placed here,
* the level above each leaf. The column is drawn: its bitline wires come from its extraction.
*
* jarrow_core holds the whole macro with one VDD port for each supply branch, so that the
* retention bench can measure each branch on its own source: VDDA the array (the bitcells and
* the rail clamp's well), VDDK the keeper, VDDH the header (everything on VDDL). jarrow, the
* macro, ties the three to its one VDD pin.
.subckt jarrow_core CLK CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 PD RST_N Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 RDY VDDA VDDK VDDH VSS
* supplies
xhdr VDDL SLEEP VDDH VSS header
xrail VVSS AWAKE VDDA VSS rail
* the sequencer (kit cells, generated from the RTL) on VDDL
xseq CLK PD RSTN_SEQ RDY_SEQ ISO_SEQ PARK VDDL VSS seq
* the always-on keeper
xkeep PD RST_N PARK ISO_SEQ RDY_SEQ QN0 QN1 QN2 QN3 QN4 QN5 QN6 QN7 QN8 QN9 QN10 QN11 QN12 QN13 QN14 QN15 VDDL SLEEP AWAKE RSTN_SEQ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 RDY WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N VDDK VSS keeper
* control
xctl CLK CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 RDY_SEQ RSTN_SEQ DONE PRE_NR AR0 AR1 AR2 AR3 DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 DR8 DR9 DR10 DR11 DR12 DR13 DR14 DR15 DRB0 DRB1 DRB2 DRB3 DRB4 DRB5 DRB6 DRB7 DRB8 DRB9 DRB10 DRB11 DRB12 DRB13 DRB14 DRB15 PRE_N WLEN WEN SAE VDDL VSS control
* row decoder and wordline drivers
xdec AR0 AR1 AR2 AR3 WLEN PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDL VSS row_decoder
* replica column and DONE detector, on the logic domain (it keeps no data)
xrep WLEN PRE_N RWL RBL RBLB DONE PRE_NR VDDL VSS replica
* 16 columns and their output latches
xcol0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WEN DR0 DRB0 SAE SO0 SOB0 VDDA VDDL VVSS VSS column
xcol1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WEN DR1 DRB1 SAE SO1 SOB1 VDDA VDDL VVSS VSS column
xcol2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WEN DR2 DRB2 SAE SO2 SOB2 VDDA VDDL VVSS VSS column
xcol3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WEN DR3 DRB3 SAE SO3 SOB3 VDDA VDDL VVSS VSS column
xcol4 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WEN DR4 DRB4 SAE SO4 SOB4 VDDA VDDL VVSS VSS column
xcol5 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WEN DR5 DRB5 SAE SO5 SOB5 VDDA VDDL VVSS VSS column
xcol6 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WEN DR6 DRB6 SAE SO6 SOB6 VDDA VDDL VVSS VSS column
xcol7 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WEN DR7 DRB7 SAE SO7 SOB7 VDDA VDDL VVSS VSS column
xcol8 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WEN DR8 DRB8 SAE SO8 SOB8 VDDA VDDL VVSS VSS column
xcol9 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WEN DR9 DRB9 SAE SO9 SOB9 VDDA VDDL VVSS VSS column
xcol10 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WEN DR10 DRB10 SAE SO10 SOB10 VDDA VDDL VVSS VSS column
xcol11 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WEN DR11 DRB11 SAE SO11 SOB11 VDDA VDDL VVSS VSS column
xcol12 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WEN DR12 DRB12 SAE SO12 SOB12 VDDA VDDL VVSS VSS column
xcol13 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WEN DR13 DRB13 SAE SO13 SOB13 VDDA VDDL VVSS VSS column
xcol14 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WEN DR14 DRB14 SAE SO14 SOB14 VDDA VDDL VVSS VSS column
xcol15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WEN DR15 DRB15 SAE SO15 SOB15 VDDA VDDL VVSS VSS column
xol0 SO0 SOB0 RSTN_SEQ QN0 VDDL VSS output_latch
xol1 SO1 SOB1 RSTN_SEQ QN1 VDDL VSS output_latch
xol2 SO2 SOB2 RSTN_SEQ QN2 VDDL VSS output_latch
xol3 SO3 SOB3 RSTN_SEQ QN3 VDDL VSS output_latch
xol4 SO4 SOB4 RSTN_SEQ QN4 VDDL VSS output_latch
xol5 SO5 SOB5 RSTN_SEQ QN5 VDDL VSS output_latch
xol6 SO6 SOB6 RSTN_SEQ QN6 VDDL VSS output_latch
xol7 SO7 SOB7 RSTN_SEQ QN7 VDDL VSS output_latch
xol8 SO8 SOB8 RSTN_SEQ QN8 VDDL VSS output_latch
xol9 SO9 SOB9 RSTN_SEQ QN9 VDDL VSS output_latch
xol10 SO10 SOB10 RSTN_SEQ QN10 VDDL VSS output_latch
xol11 SO11 SOB11 RSTN_SEQ QN11 VDDL VSS output_latch
xol12 SO12 SOB12 RSTN_SEQ QN12 VDDL VSS output_latch
xol13 SO13 SOB13 RSTN_SEQ QN13 VDDL VSS output_latch
xol14 SO14 SOB14 RSTN_SEQ QN14 VDDL VSS output_latch
xol15 SO15 SOB15 RSTN_SEQ QN15 VDDL VSS output_latch
* estimated wire loads, on Metal2/Metal3 at about 0.2 fF/um
* wordlines: no estimate here. Each row's wire crosses the 16 drawn columns and comes from
* their extraction (about 3.5 fF a column, 57 fF a row); the decoder abuts the array.
* PRE_N, WEN, SAE: their run across the 16 columns comes from the columns' extraction (3.5 to
* 4.6 fF a column); here only the stubs from the control block to the array and the replica:
* about 10 um, 2 fF each
xwpre PRE_N VSS cparasitic c=2f
xwwen WEN VSS cparasitic c=2f
xwsae SAE VSS cparasitic c=2f
* the predecode lines, each from its predecoder along the 16 row drivers' NAND2 inputs (one
* 2.12 um slot a row): about 30 um, 6 fF (design review R18: modelled nowhere before)
xwpa0 PA0 VSS cparasitic c=6f
xwpa1 PA1 VSS cparasitic c=6f
xwpa2 PA2 VSS cparasitic c=6f
xwpa3 PA3 VSS cparasitic c=6f
xwpb0 PB0 VSS cparasitic c=6f
xwpb1 PB1 VSS cparasitic c=6f
xwpb2 PB2 VSS cparasitic c=6f
xwpb3 PB3 VSS cparasitic c=6f
* the replica's lines (design review R18: out of its leaf, so that a drawn replica replaces
* them). RWL: half a drawn row's wire, from the column's extraction (3.54 fF a column, of which
* 2.1 fF to the cells' qb nodes, taken here to VSS): 8 x 3.54 = 28.5 fF. With the first
* estimate (7 fF for a whole row) against the extracted rows' 57 fF, the replica fired before
* the wordline had risen and the far column split 14.9 mV at slow in the macro (design notes).
* RBL and RBLB: a drawn bitline's extracted wire (9.5 and 8.8 fF; the first estimate was 5 fF)
xwrwl RWL VSS cparasitic c=28.5f
xwrbl RBL VSS cparasitic c=9.5f
xwrblb RBLB VSS cparasitic c=9.5f
* WLEN to the 4 predecoders and the replica: 20 um
xwwlen WLEN VSS cparasitic c=4f
* DONE from the replica to the control block: 20 um
xwdone DONE VSS cparasitic c=4f
* PRE_NR from the replica to the control block's SAE gate: 20 um
xwprenr PRE_NR VSS cparasitic c=4f
* registered address to the decoder: 15 um each
xwa0 AR0 VSS cparasitic c=3f
xwa1 AR1 VSS cparasitic c=3f
xwa2 AR2 VSS cparasitic c=3f
xwa3 AR3 VSS cparasitic c=3f
* wake reset to the sequencer, the pulse flop and 16 output latches: 60 um
xwrst RSTN_SEQ VSS cparasitic c=12f
* each column's data pair from the control block, and each QN to the keeper: about 25 um, 5 fF
xwdr0 DR0 VSS cparasitic c=5f
xwdrb0 DRB0 VSS cparasitic c=5f
xwqn0 QN0 VSS cparasitic c=5f
xwdr1 DR1 VSS cparasitic c=5f
xwdrb1 DRB1 VSS cparasitic c=5f
xwqn1 QN1 VSS cparasitic c=5f
xwdr2 DR2 VSS cparasitic c=5f
xwdrb2 DRB2 VSS cparasitic c=5f
xwqn2 QN2 VSS cparasitic c=5f
xwdr3 DR3 VSS cparasitic c=5f
xwdrb3 DRB3 VSS cparasitic c=5f
xwqn3 QN3 VSS cparasitic c=5f
xwdr4 DR4 VSS cparasitic c=5f
xwdrb4 DRB4 VSS cparasitic c=5f
xwqn4 QN4 VSS cparasitic c=5f
xwdr5 DR5 VSS cparasitic c=5f
xwdrb5 DRB5 VSS cparasitic c=5f
xwqn5 QN5 VSS cparasitic c=5f
xwdr6 DR6 VSS cparasitic c=5f
xwdrb6 DRB6 VSS cparasitic c=5f
xwqn6 QN6 VSS cparasitic c=5f
xwdr7 DR7 VSS cparasitic c=5f
xwdrb7 DRB7 VSS cparasitic c=5f
xwqn7 QN7 VSS cparasitic c=5f
xwdr8 DR8 VSS cparasitic c=5f
xwdrb8 DRB8 VSS cparasitic c=5f
xwqn8 QN8 VSS cparasitic c=5f
xwdr9 DR9 VSS cparasitic c=5f
xwdrb9 DRB9 VSS cparasitic c=5f
xwqn9 QN9 VSS cparasitic c=5f
xwdr10 DR10 VSS cparasitic c=5f
xwdrb10 DRB10 VSS cparasitic c=5f
xwqn10 QN10 VSS cparasitic c=5f
xwdr11 DR11 VSS cparasitic c=5f
xwdrb11 DRB11 VSS cparasitic c=5f
xwqn11 QN11 VSS cparasitic c=5f
xwdr12 DR12 VSS cparasitic c=5f
xwdrb12 DRB12 VSS cparasitic c=5f
xwqn12 QN12 VSS cparasitic c=5f
xwdr13 DR13 VSS cparasitic c=5f
xwdrb13 DRB13 VSS cparasitic c=5f
xwqn13 QN13 VSS cparasitic c=5f
xwdr14 DR14 VSS cparasitic c=5f
xwdrb14 DRB14 VSS cparasitic c=5f
xwqn14 QN14 VSS cparasitic c=5f
xwdr15 DR15 VSS cparasitic c=5f
xwdrb15 DRB15 VSS cparasitic c=5f
xwqn15 QN15 VSS cparasitic c=5f
.ends jarrow_core

.subckt jarrow CLK CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 PD RST_N Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 RDY VDD VSS
xcore CLK CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 PD RST_N Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 RDY VDD VDD VDD VSS jarrow_core
.ends jarrow
