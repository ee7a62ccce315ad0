# SDC_FILE is unset in this stage, so the constraints come from SEQUENCER_SDC
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
