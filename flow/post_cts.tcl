# hold and setup repair once the tree is built, with the SDC's propagated clock
set ::clock_tree_built 1
source $::env(ANSWER_SDC)
repair_timing_helper
detailed_placement
