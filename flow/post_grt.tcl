# After global routing (POST_GLOBAL_ROUTE_TCL): the flow's antenna repair once more, with a margin of
# IGMARA_GRT_ANTENNA_MARGIN percent on the antenna ratios (repair_antennas -ratio_margin), jumpers first and diodes
# where those do not do. Global routing's check counts on its own routes, and detailed routing's wires come out
# longer on some nets; each net that breaks the rule after detailed routing costs a whole route again with pin access
# computed afresh (flow/post_drt.tcl). The rule itself is the kit's, and the checks after detailed routing
# (repair and route again while check_antennas finds a violation, then detail_route.tcl's check_antennas) are
# unchanged. docs/notes/flow.md, "The flow's CPU time".
foreach var {IGMARA_GRT_ANTENNA_MARGIN MAX_REPAIR_ANTENNAS_ITER_GRT} {
  if {![info exists ::env($var)] || $::env($var) eq ""} { error "post_grt.tcl: $var is not set" }
}
if {$::env(SKIP_ANTENNA_REPAIR)} {
  error "post_grt.tcl: SKIP_ANTENNA_REPAIR is set; the margin's repair would be the only one"
}
log_cmd repair_antennas -iterations $::env(MAX_REPAIR_ANTENNAS_ITER_GRT) -ratio_margin $::env(IGMARA_GRT_ANTENNA_MARGIN)
check_placement -verbose
log_cmd check_antennas
