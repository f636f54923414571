* char_hdr: the model's supply block run: the header's output VDDL through a stream of reads.
* The header (its PMOS and 2 pF MOS decap, netlist/header.sp) is on, SLEEP low from a kit
* buffer; its load is the logic domain's read current as the block runs drew it: char_front's
* VDDL current (control, decoder, replica) plus char_read's (16 columns' precharge, sense
* amplifiers and output latches, one Q driver), shifted so that its SAE falls where
* char_front's does, written by model/characterise.py as a PWL current {iload_pwl} repeating
* every 10 ns after 20 ns at rest, three cycles: a bench load for the header alone, standing for
* the blocks it feeds. Prints, in the third cycle: vddl_front_v (VDDL averaged from the CLK edge
* to SAE), vddl_out_v (from SAE to SAE + t_out, while the sense amplifiers resolve and Q
* moves), vddl_min_v. Parameters t_edge (the third cycle's CLK edge), t_sae (its SAE), t_out.
* About 2 s.
vdd vdd 0 {vdd}
vbn vbn 0 {vdd}
xhdr vddl sleep vdd 0 header
vsls sls 0 0
xbsl sleep sls vbn 0 sg13g2_buf_2
.include iload.inc
.ic v(vddl)={vdd}
* KLU: the default sparse solver's pivot order made char_read at fs_hot take 870 s against
* 83 s with KLU, with the same iterations and the same 64 figures (design notes, note 67)
.options klu
.tran 10p 52n 0 0.1n uic
.meas tran vddl_front_v avg v(vddl) from={t_edge} to={t_sae}
.meas tran vddl_out_v avg v(vddl) from={t_sae} to={t_end}
.meas tran vddl_min_v min v(vddl) from={t_edge} to={t_end}
.end
