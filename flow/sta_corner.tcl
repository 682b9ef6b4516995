# One corner alone on the routed block (openroad -exit -no_init flow/sta_corner.tcl), for bench `flow`:
# the flow's final ODB, that corner's Liberty and no other, parasitics extracted afresh by OpenRCX with the kit's
# rules for that corner (slow: max RC, fast: min RC; sky130A's *.calibre rules), then the committed SDC (clocks,
# port budgets from the mean clock arrival with the tree built, the 5 % derate) and propagated clocks.
# Environment: IGMARA_ODB, IGMARA_LIB, IGMARA_RCX, IGMARA_SDC, IGMARA_OUT (a folder for the SPEF and the SDC as read).
# Prints OpenSTA's reports, which flow/flow_report.py reads:
#   clock NAME period P          each clock's period (ns)
#   worst slack max S            worst setup-type slack: setup, recovery, max_delay (ns)
#   worst slack min S            worst hold-type slack: hold, removal (ns)
#   check_setup: ... check_setup end   check_setup -verbose's findings (unconstrained endpoints, missing port delays,
#                                     unclocked registers, loops), each with its names; the bench fails on any
# and report_check_types' findings for the log.
foreach var {IGMARA_ODB IGMARA_LIB IGMARA_RCX IGMARA_SDC IGMARA_OUT} {
  if {![info exists ::env($var)] || $::env($var) eq ""} { error "sta_corner.tcl: $var is not set" }
}
set out $::env(IGMARA_OUT)
file mkdir $out

read_liberty $::env(IGMARA_LIB)
read_db $::env(IGMARA_ODB)

# Parasitics: the kit's rules for this corner; written and read back as SPEF (OpenRCX's results reach OpenSTA so).
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(IGMARA_RCX)
write_spef $out/igmara_logic.spef
read_spef $out/igmara_logic.spef

# The SDC with the tree built: at_mean_arrival then gives the clk budgets their reference pin.
set ::clock_tree_built 1
read_sdc $::env(IGMARA_SDC)
set_propagated_clock [all_clocks]
# set_load in the SDC comes after the SPEF: read the SPEF again so that the ports' loads are timed.
read_spef $out/igmara_logic.spef
write_sdc -no_timestamp $out/constraints_as_read.sdc

foreach clock [all_clocks] {
  puts [format "clock %s period %.4f" [get_name $clock] [get_property $clock period]]
}
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_tns -digits 4
puts "check_setup:"
check_setup -verbose
puts "check_setup end"
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
