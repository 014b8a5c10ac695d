# the SDC is read again once the tree is built, so that it sets propagated clocks, and the
# repair runs after that instead of inside the stock CTS step
set ::clock_tree_built 1
source $::env(VELRING_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
