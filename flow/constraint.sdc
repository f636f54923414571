# jarrow_seq: timing constraints. CLK is the macro's clock, 100 MHz by the specification.
# The ports are the sequencer's links inside the macro, to registers on the same CLK, so their
# budgets count from the mean clock arrival at this block's registers (signoff help timing).

create_clock -name CLK -period 10.0 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# On-chip variation: 5% on every cell and net delay, early and late.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads: a buffer drives each input; each output drives a few gates (the keeper's
# and the control's clock-gate enable), 10 fF with their wire.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {CLK PD RSTN}]
set_load 0.010 [get_ports {RDY ISO PARK}]

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival CLK]

# PD comes from the control's register on CLK: the outside logic takes 20% of the period, and at
# the earliest it changes as the registers here are clocked.
# RSTN (asynchronous, active low) comes from the keeper; its release is timed against CLK by
# the flip-flops' recovery and removal checks, with the same budget.
set_input_delay {*}$outside -max 2.0 [get_ports {PD RSTN}]
set_input_delay {*}$outside -min 0.0 [get_ports {PD RSTN}]

# RDY, ISO and PARK go to the keeper and to the control's clock-gate enable, sampled at the next
# edge: the receivers take 20% of the period, and need them held until the registers' mean edge.
set_output_delay {*}$outside -max 2.0 [get_ports {RDY ISO PARK}]
set_output_delay {*}$outside -min 0.0 [get_ports {RDY ISO PARK}]
