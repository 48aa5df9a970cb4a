# POST_CTS_TCL: with the tree built, read the SDC again (propagated clocks), repair setup and hold at both
# corners, and legalise. SDC_FILE is no longer set at this step: the SDC comes as SEQ_SDC.
set ::clock_tree_built 1
source $::env(SEQ_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
