# After detailed routing (POST_DETAIL_ROUTE_TCL, with SKIP_ANTENNA_REPAIR_POST_DRT = 1): the flow's own antenna
# repair after detailed routing, as ORFS's detail_route.tcl runs it (repair_antennas, then detailed_route again while
# check_antennas finds a violation, at most MAX_REPAIR_ANTENNAS_ITER_DRT rounds), with one change: pin access.
# The first detailed_route (DETAILED_ROUTE_ARGS, flow/config.mk) runs with -no_pin_access: it takes the access points
# that global routing's pin_access left in the database (the repairs after it keep them up to date). A diode that
# repair_antennas adds here has none there, so each route after a repair runs without -no_pin_access, as ORFS's own
# loop does, and computes every access point again.
# The checks stay the flow's: detail_route.tcl's check_antennas -report_file after this script, and the DRC report
# that each detailed_route writes.
if {![info exists ::all_args]} {
  error "post_drt.tcl: detail_route.tcl's detailed_route arguments (all_args) are not there"
}
if {![info exists ::env(MAX_REPAIR_ANTENNAS_ITER_DRT)] || $::env(MAX_REPAIR_ANTENNAS_ITER_DRT) eq ""} {
  error "post_drt.tcl: MAX_REPAIR_ANTENNAS_ITER_DRT is not set"
}
set igmara_drt_args $::all_args
set igmara_i [lsearch -exact $igmara_drt_args -no_pin_access]
if {$igmara_i >= 0} {
  set igmara_drt_args [lreplace $igmara_drt_args $igmara_i $igmara_i]
}

set igmara_iters 1
if {[repair_antennas]} {
  puts "post_drt.tcl: diodes added; detailed_route again with pin access"
  log_cmd detailed_route {*}$igmara_drt_args
}
while {[check_antennas] && $igmara_iters < $::env(MAX_REPAIR_ANTENNAS_ITER_DRT)} {
  repair_antennas
  log_cmd detailed_route {*}$igmara_drt_args
  incr igmara_iters
}
