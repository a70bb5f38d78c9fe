# SDC_FILE is no longer set at this stage, so the constraints come from BOBSLED_SDC.
set ::clock_tree_built 1
read_sdc $::env(BOBSLED_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
