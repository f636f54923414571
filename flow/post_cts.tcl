# After the clock tree: read the SDC again, so that its port delays count from the tree's mean
# arrival at the registers (at_mean_arrival), then repair setup and hold at both corners and
# legalise what the repair added. The flow's own repair here is off (SKIP_CTS_REPAIR_TIMING).
set ::clock_tree_built 1
read_sdc $::env(SEQ_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
