set ::clock_tree_built 1
source $::env(NESTA_SDC)

# Setup only: with both corners in one session the generated clocks' latencies mix the corners, and
# hold repair then chases misses that neither corner has on its own.
repair_timing_helper -setup
detailed_placement
check_placement -verbose
