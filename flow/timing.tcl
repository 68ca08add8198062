# one Liberty corner on the finished design, with the flow's own extraction
read_liberty $::env(LIBERTY)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

if { [llength [all_clocks]] != 2 } {
  error "expected the clocks clk_ref and carrier, found [llength [all_clocks]] clocks"
}

set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]

report_checks -path_delay max -group_path_count 3 -digits 3 > $::env(REPORT)
report_checks -path_delay min -group_path_count 3 -digits 3 >> $::env(REPORT)
report_check_types -max_slew -max_capacitance -max_fanout -min_pulse_width -violators \
  >> $::env(REPORT)
check_setup -verbose >> $::env(REPORT)

puts "worst slack $setup $hold"
