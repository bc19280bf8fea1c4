# WE_PRBS_SER in OpenSTA with one corner's Liberty and SPEF (python -m welts.sta)
set sdc_file [file join [file dirname [info script]] constraint.sdc]
set sta_recovery_removal_checks_enabled 1

# the SDC at clk_period, or at its own period while clk_period is unset
proc welts_constrain {} {
    read_sdc $::sdc_file
    set_propagated_clock [all_clocks]
}

# worst setup and recovery slack at one period (ns)
proc welts_slack {period} {
    set ::clk_period $period
    welts_constrain
    puts [format "slack_ns %.9f" [worst_slack -max]]
}

proc welts_report {} {
    puts "== units"
    report_units
    puts "== annotation"
    report_parasitic_annotation -report_unannotated
    puts "== period"
    puts [format "period_ns %.6f" [get_property [get_clocks clk] period]]
    puts "== setup"
    report_checks -path_delay max -digits 4
    puts "== hold"
    report_checks -path_delay min -digits 4
}

# design
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design WE_PRBS_SER
welts_constrain
read_spef $::env(SPEF)

welts_report
