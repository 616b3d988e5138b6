# One corner of the routed trim search, with a 5% derate

read_liberty $::env(LIBERTY)
read_verilog $::env(RESULTS)/6_final.v
link_design trim_search
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
read_spef $::env(RESULTS)/6_final.spef

report_parasitic_annotation
report_checks -path_delay max -fields {slew cap} -digits 3
report_checks -path_delay min -fields {slew cap} -digits 3
puts "setup_slack [worst_slack -max]"
puts "hold_slack [worst_slack -min]"
