# Igmara logic (igmara_logic): timing constraints for the stock OpenROAD flow (flow/config.mk) and for the bench's
# one-corner timing of the routed block (flow/sta_corner.tcl). Units are the Liberty's: ns and pF.
# Port budgets on clk count from the mean clock arrival at the registers (/opt/signoff/sdc.tcl's at_mean_arrival:
# '-clock clk' before the tree is built, '-clock clk -reference_pin PIN' once ::clock_tree_built is 1): the
# controller's own registers sit on a tree balanced with this one. The flow reads this file again after clock tree
# synthesis (flow/post_cts.tcl), and the bench reads it on the routed block.
current_design igmara_logic
source /opt/signoff/sdc.tcl

# ---- Clocks ----
# clk: 125 MHz from the controller; every register but the gearbox's capture and FIFO write side runs on it.
create_clock -name clk -period 8.0 [get_ports clk]
# wclk: 250 MHz, demux12's word clock (ph0 of the forwarded strobe divided by 2 in the analog slice); it clocks
# only rx_gearbox's capture, pairing and FIFO write side.
create_clock -name wclk -period 4.0 [get_ports wclk]

# Jitter and margin: 0.2 ns against setup, 0.05 ns against hold, on both clocks.
set_clock_uncertainty -setup 0.20 [get_clocks {clk wclk}]
set_clock_uncertainty -hold  0.05 [get_clocks {clk wclk}]

# The two clocks are asynchronous: wclk comes from the DRAM's read strobe, whose phase against the controller's
# clk is unknown and drifts (it is frequency-locked on the average only: one 16-bit word per clk cycle). The
# RTL crosses it in one place, rx_gearbox's 8-entry FIFO: the write and read pointers cross as Gray codes into
# two flip-flops each, the overflow flag (sticky, one bit) into two flip-flops of clk, and a memory entry is
# read only after its write pointer has crossed (stable for two clk cycles or more). So no edge relation is
# timed between the clocks; each crossing path keeps a bound instead of being cut: at most one wclk period
# (4 ns) of data path with the clock latencies left out, so that the Gray pointers' bits arrive within one
# write-clock cycle of one another and the memory's data long before its pointer. Hold is not a check on an
# asynchronous crossing (the synchronisers take any arrival).
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks wclk] -to [get_clocks clk]
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks clk] -to [get_clocks wclk]
set_false_path -hold -from [get_clocks wclk] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks wclk]
# rst_n into the gearbox's wclk reset synchroniser (the only wclk registers that it clears directly): its release
# is asynchronous to wclk and the synchroniser takes any arrival; one clk period (8 ns) bounds it, so that the
# two domains leave reset within a clk cycle of each other.
set_max_delay 8.0 -ignore_clock_latency -from [get_ports rst_n] -to [get_clocks wclk]

# On-chip variation: 5 % early and late, on cell and net delays, data and clock paths.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ---- Ports: drive and load ----
# Every input, the clocks too, is driven by a kit buffer of moderate strength (the controller's or demux12's
# output stage); every output drives 20 fF (a short wire and a few gates in the next block).
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.020 [all_outputs]

# ---- Inputs ----
# word[7:0] from demux12 on wclk: its W flip-flops change the word one clock-to-q after wclk's rising edge and
# the logic captures it at the next one. demux12 launches on wclk as it reaches this block's pin (it has no tree
# of this block's), so these budgets count from the pin, not from the mean arrival. -max 1.0 ns: demux12's
# clock-to-q, the wire and the skew between demux12's wclk and this pin, with room; -min 0.0 ns: no credit for
# demux12's clock-to-q, so the word may change right at the edge at the pin, and the flow's hold repair covers
# this block's whole wclk tree.
set_input_delay -clock wclk -max 1.0 [get_ports {word[*]}]
set_input_delay -clock wclk -min 0.0 [get_ports {word[*]}]

# The APB bus (psel penable pwrite paddr pwdata) from the controller's flip-flops on clk: 2.0 ns (a quarter of
# the period) for their clock-to-q and the wire; -min 0.0 ns: no credit for either.
set at_clk [at_mean_arrival clk]
# rst_n: asserted asynchronously; its release reaches every clk register through a two-flip-flop synchroniser
# (igmara_logic's rst_clk_n, and the gearbox's own on its clk side), and the wclk ones through the gearbox's wclk
# synchroniser (bounded above). The release into the clk synchronisers is still timed as an input on clk from the
# controller's flip-flop (recovery and removal of those synchronisers' flip-flops): a check the synchronisers do
# not need, kept so that rst_n's path stays timed.
set apb_in [get_ports {psel penable pwrite paddr[*] pwdata[*] rst_n}]
set_input_delay {*}$at_clk -max 2.0 $apb_in
set_input_delay {*}$at_clk -min 0.0 $apb_in

# ---- Outputs ----
# prdata, pready, pslverr to the controller's flip-flops on clk, and pat_sel to its command layer: 2.0 ns (a
# quarter of the period) for the wire and the capturing flip-flop's setup; -min 0.0 ns: its hold at the pin.
set_output_delay {*}$at_clk -max 2.0 [get_ports {prdata[*] pready pslverr pat_sel[*]}]
set_output_delay {*}$at_clk -min 0.0 [get_ports {prdata[*] pready pslverr pat_sel[*]}]
# The codes to the analog slice (vref_code dly_code dfe_code trim0..trim3 cal odt_en): the slice has no clock;
# each code comes straight from a flip-flop on clk and is used only after the training's settle wait (SETTLE:
# 16, 32 and 64 clk cycles after reset). Half a period (4.0 ns) keeps every code's bits within one cycle of their edge.
set codes [get_ports {vref_code[*] dly_code[*] dfe_code[*] trim0[*] trim1[*] trim2[*] trim3[*] cal odt_en}]
set_output_delay {*}$at_clk -max 4.0 $codes
set_output_delay {*}$at_clk -min 0.0 $codes
