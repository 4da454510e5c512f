define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(RESULTS)/6_final.sdc
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef

puts "antenna_violations [check_antennas]"
foreach corner {slow fast} {
    puts "setup_slack_$corner [worst_slack -max -corner $corner]"
    puts "hold_slack_$corner [worst_slack -min -corner $corner]"
}
report_checks -path_delay min -corner fast -format full_clock_expanded
