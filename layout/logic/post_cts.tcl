# TIMING REPAIR ON THE BUILT TREE
# SDC_FILE is unset at this stage, so the constraints come from LOGIC_SDC.
set ::clock_tree_built 1
source $::env(LOGIC_SDC)
estimate_parasitics -placement
repair_timing_helper

# LEGALISATION
detailed_placement
check_placement -verbose
