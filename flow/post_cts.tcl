# TIMING WITH THE BUILT TREE
# SDC_FILE is gone by this step, so the constraints come in under FIGRIX_SDC.
set ::clock_tree_built 1
source $::env(FIGRIX_SDC)
estimate_parasitics -placement
repair_timing_helper

# LEGALISATION
source $::env(FIGRIX_ROOT)/flow/pad_tie_cells.tcl
detailed_placement
check_placement -verbose
