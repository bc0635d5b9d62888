# Routed timing at one library corner

foreach library $::env(CLKDIV_LIBS) {
    read_liberty $library
}
read_verilog $::env(CLKDIV_NETLIST)
link_design incilock_clkdiv
read_sdc $::env(CLKDIV_SDC)
read_spef $::env(CLKDIV_SPEF)
set_propagated_clock [all_clocks]

# Stop on an unconstrained endpoint, an unclocked register or a loop
if {![check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks]} {
    puts "error: check_setup found gaps in the constraints"
    exit 1
}

report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
puts "worst setup [format %.3f [worst_slack -max]] hold [format %.3f [worst_slack -min]]"
