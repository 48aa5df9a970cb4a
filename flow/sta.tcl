# Timing of the routed slot_seq at ONE corner: the routed database, that corner's Liberty alone, the
# extracted SPEF and flow/constraint.sdc (propagated clocks, 5 % derate). Run by flow/run.py with
#   SEQ_ODB, SEQ_SPEF, SEQ_SDC, SEQ_LIB and SEQ_CORNER set. Prints the worst setup and hold slack
# (recovery and removal of rst_n included) and the number of nets that break the antenna rule.
read_liberty $::env(SEQ_LIB)
read_db $::env(SEQ_ODB)
set ::clock_tree_built 1
read_sdc $::env(SEQ_SDC)
read_spef $::env(SEQ_SPEF)

set corner $::env(SEQ_CORNER)
puts "corner $corner"
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
check_antennas
