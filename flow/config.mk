# Igmara logic (top igmara_logic) in the kit's stock OpenROAD flow scripts, sky130hd.
# Read by $(FLOW_HOME)/Makefile through DESIGN_CONFIG; flow/run.sh sets IGMARA_ROOT (the repository's root) and
# runs the flow in a work folder under build/. Nothing of the flow is copied into the repository.

export DESIGN_NAME     = igmara_logic
export DESIGN_NICKNAME = igmara_logic
export PLATFORM        = sky130hd

# The SystemVerilog as it is: Yosys's built-in slang front end reads all of rtl/ at once (SYNTH_HDL_FRONTEND).
export VERILOG_FILES      = $(sort $(wildcard $(IGMARA_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(IGMARA_ROOT)/flow/constraint.sdc

# -noabc: Yosys's own generic abc pass stays out of `synth` (the flow maps with its abc speed script afterwards);
# without it the counters' adders on sky130hd come out as slow ripple chains.
export SYNTH_ARGS = -noabc

# Two corners, each repaired by the flow: slow for setup, fast for hold. Both bracket the specification's
# supplies and temperatures (VDD 1.8 V +-5 %, 0 to 95 C): ss at 1.60 V and 100 C is slower than its ss corner
# (1.71 V, 95 C), ff at 1.95 V and -40 C faster than its ff corner (1.89 V, 0 C). The kit's Liberty lies in
# libs.ref; the platform keeps only the typical one (LIB_FILES, which synthesis maps to).
SKY130HD_LIB           = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair targets beyond zero: the bench re-times the routed block one corner at a time with the kit's min and
# max RC rules (flow/sta_corner.tcl), not the flow's typical ones, so the flow keeps some slack in hand.
export SETUP_SLACK_MARGIN = 0.10
export HOLD_SLACK_MARGIN  = 0.10
export TNS_END_PERCENT    = 100

# Floorplan and placement: a small block, room for hold buffers and the router.
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY     = 0.60

# conb_1 (tie cell) next to some cells breaks the kit's npc.2 rule: padding of one site on each side before each
# legalisation (detailed placement, CTS, global route's repairs).
export PRE_DETAIL_PLACE_TCL = $(IGMARA_ROOT)/flow/pad_conb.tcl
export PRE_CTS_TCL          = $(IGMARA_ROOT)/flow/pad_conb.tcl
export PRE_GLOBAL_ROUTE_TCL = $(IGMARA_ROOT)/flow/pad_conb.tcl

# Port budgets follow the tree: the flow's own repair after CTS is skipped, and flow/post_cts.tcl reads the SDC again
# with the tree built (its clk budgets then count from the mean arrival) before it repairs. SDC_FILE is unset by
# then, so the path goes under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(IGMARA_ROOT)/flow/post_cts.tcl
export IGMARA_SDC             = $(SDC_FILE)

# The only seed of the flow (detailed routing); fixed so that a run repeats.
export OR_SEED = 1

# ---- CPU time (bench flow; docs/notes/flow.md, "The flow's CPU time": 5,388 CPU s before these, 3,998 after) ----
# No report_metrics at the end of each step (timing, power, area and skew reports in reports/, read by neither the
# bench nor the flow): every stage's ODB up to CTS came out the same to the checksum without them.
export SKIP_REPORT_METRICS = 1
# Pin access once: global routing's pin_access leaves its access points in the database (ORFS runs it before
# global_route, and the repairs after it keep them up to date), and the first detailed route takes them
# (-no_pin_access) instead of computing them all again (513 CPU s on 2 threads). From the same 5_1_grt.odb its
# iterations gave the same violation counts as with its own pin access, 4897 down to 0.
# DETAILED_ROUTE_ARGS replaces ORFS's own arguments, so it repeats them: -or_seed, -droute_end_iter 64
# (DETAILED_ROUTE_END_ITERATION's default), -verbose 1, -drc_report_iter_step 5. The antenna repair after detailed
# routing is flow/post_drt.tcl's: ORFS's loop would route again with -no_pin_access, and a diode added then has no
# access point; each route after a repair computes them all again (about 500 CPU s).
export DETAILED_ROUTE_ARGS          = -or_seed $(OR_SEED) -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
export POST_DETAIL_ROUTE_TCL        = $(IGMARA_ROOT)/flow/post_drt.tcl
# Antennas repaired once more at global routing with a margin on the ratios (flow/post_grt.tcl). At 20 %: 9 more
# nets repaired there (5 jumpers, 4 diodes); detailed routing then left 5 nets to repair, one route again with pin
# access computed afresh (about 840 CPU s on 2 threads), where it had left 7 and then 1 more without the margin, two
# routes again. At 50 % (the logic's flow notes, "Threads, OpenMP's wait and the antenna margin", one run at 07daf50):
# 75 nets repaired there (66 jumpers, 50 diodes), and detailed routing still left 1 net to repair, so one route again
# still, and the first route took one more iteration: no gain shown, so the margin stays at 20 %. The kit's rule and
# every check after detailed routing are unchanged.
export POST_GLOBAL_ROUTE_TCL        = $(IGMARA_ROOT)/flow/post_grt.tcl
export IGMARA_GRT_ANTENNA_MARGIN    = 20
