* column: one bit of the array, the drawn unit (architecture, Layout; layout/column.tcl): 16
* bitcells, precharge-equalize, write driver and sense amplifier. No wire load inside: the
* drawn column is LVS-clean against this, and its bitline wire comes from extraction (every
* bench that holds the column simulates the extracted one).
* Ports: WL0..WL15 PRE_N WEN DW DWB SAE SO SOB VDD VDDL VVSS VSS. VDD feeds the bitcells and the
* precharge's n-well; the precharge's source and the sense amplifier are on VDDL.
* Cells are separate instances, so each draws its own mismatch (copies made with m share one).
.subckt column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WEN DW DWB SAE SO SOB VDD VDDL VVSS VSS
xc0 BL BLB WL0 VDD VVSS VSS bitcell
xc1 BL BLB WL1 VDD VVSS VSS bitcell
xc2 BL BLB WL2 VDD VVSS VSS bitcell
xc3 BL BLB WL3 VDD VVSS VSS bitcell
xc4 BL BLB WL4 VDD VVSS VSS bitcell
xc5 BL BLB WL5 VDD VVSS VSS bitcell
xc6 BL BLB WL6 VDD VVSS VSS bitcell
xc7 BL BLB WL7 VDD VVSS VSS bitcell
xc8 BL BLB WL8 VDD VVSS VSS bitcell
xc9 BL BLB WL9 VDD VVSS VSS bitcell
xc10 BL BLB WL10 VDD VVSS VSS bitcell
xc11 BL BLB WL11 VDD VVSS VSS bitcell
xc12 BL BLB WL12 VDD VVSS VSS bitcell
xc13 BL BLB WL13 VDD VVSS VSS bitcell
xc14 BL BLB WL14 VDD VVSS VSS bitcell
xc15 BL BLB WL15 VDD VVSS VSS bitcell
* precharge-equalize: source on the logic domain VDDL, n-well on VDD (netlist/precharge.sp): in
* retention the bitlines float near VSS with VDDL, so the SA input gates do not tunnel
xpre BL BLB PRE_N VDDL VDD precharge
xwd BL BLB WEN DW DWB VVSS VSS write_driver
xsa BL BLB SAE SO SOB VDDL VSS sense_amp
.ends column
