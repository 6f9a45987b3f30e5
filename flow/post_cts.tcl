# sar_ctrl after clock tree synthesis

# Re-read the constraints so that port budgets count from the built tree
set ::clock_tree_built 1
source $::env(SAR_CTRL_SDC)

# Repair setup and hold at both corners
repair_timing_helper
detailed_placement
check_placement -verbose
