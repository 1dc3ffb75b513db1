# The SDC is read again so that the port delays take their reference pin
# from the built tree, and only then is timing repaired.
set ::clock_tree_built 1
source $::env(MENVIG_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
