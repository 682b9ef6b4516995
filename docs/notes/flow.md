# The logic through the kit's stock OpenROAD flow (bench `flow`)

The Igmara logic (rtl/*.sv, top `igmara_logic`) goes from SystemVerilog to a routed GDS through the installed
OpenROAD-flow-scripts ($FLOW_HOME = /opt/orfs/flow, platform sky130hd), by one short script, and bench `flow` times
the routed block at the slow and fast corners, each alone, with a 5 % derate. Every figure below comes from the
routed layout of the logic (OpenROAD's own extraction), never from a model or a schematic.

## The script

| file | what |
|---|---|
| flow/run.sh | `flow/run.sh [WORK] [TARGET...]`: runs `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=WORK` (default WORK build/flow, never committed), from an empty WORK for the whole flow; TMPDIR=/tmp, NUM_CORES (default 3). Nothing of the flow is copied into the repository, and the flow writes nothing outside WORK. |
| flow/config.mk | the design's ORFS variables (below) |
| flow/constraint.sdc | clocks, crossings, derate, port budgets (below) |
| flow/post_cts.tcl | POST_CTS_TCL: reads the SDC again with the tree built, then the post-CTS repair and legalisation |
| flow/pad_conb.tcl | PRE_DETAIL_PLACE_TCL, PRE_CTS_TCL, PRE_GLOBAL_ROUTE_TCL: one site of padding each side of conb_1 |
| flow/sta_corner.tcl | the bench's one-corner timing on the routed block |
| flow/flow_report.py | the bench's readers of the reports (tests/test_flow.py, cases in tests/cases/flow/) |
| flow/flow_bench.py | bench `flow` |
| docs/plots/plot_layout.py | docs/plots/logic_layout.png from the GDS |

config.mk, and why:
- Verilog input: the SystemVerilog itself, read by Yosys's built-in slang front end (`SYNTH_HDL_FRONTEND = slang`,
  which ORFS's synth_preamble.tcl turns into `read_slang ... --top igmara_logic` over all of rtl/*.sv). No
  pre-converted netlist.
- `SYNTH_ARGS = -noabc` (Yosys's generic abc pass stays out of `synth`; the flow maps with its own abc script after).
- `CORNERS = slow fast`, `SLOW_LIB_FILES` = sky130_fd_sc_hd__ss_100C_1v60.lib, `FAST_LIB_FILES` =
  sky130_fd_sc_hd__ff_n40C_1v95.lib, from $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib (the platform keeps only
  the typical Liberty, which synthesis maps to). They bracket the specification's supplies and temperatures (VDD
  1.8 V +-5 %, 0 to 95 C: slow 1.71 V at 95 C, fast 1.89 V at 0 C): the kit has no Liberty at those points, and
  these two are the nearest that lie outside them (slower and faster). The flow repairs both.
- `SETUP_SLACK_MARGIN = HOLD_SLACK_MARGIN = 0.10` ns: the bench re-times with the kit's min/max RC rules, not the
  flow's typical ones, so the flow keeps some slack in hand.
- `SKIP_CTS_REPAIR_TIMING = 1` and `POST_CTS_TCL = flow/post_cts.tcl` (with `IGMARA_SDC`, the SDC's path: the flow
  unsets SDC_FILE at CTS): the clk port budgets count from the tree's mean arrival, which exists only after CTS, so
  the SDC is read again there before the repair (`signoff help closing`, "Port budgets follow the tree").
- conb_1 padding hooks (`signoff help closing`: conb_1 beside some cells breaks npc.2).
- `CORE_UTILIZATION = 40`, `PLACE_DENSITY = 0.60`, `OR_SEED = 1` (the flow's only seed, detailed routing).
- CPU time ("The flow's CPU time" below): `SKIP_REPORT_METRICS = 1`; `DETAILED_ROUTE_ARGS` with `-no_pin_access`
  (the first detailed route takes global routing's access points), `SKIP_ANTENNA_REPAIR_POST_DRT = 1` and
  `POST_DETAIL_ROUTE_TCL = flow/post_drt.tcl` (ORFS's antenna loop after detailed routing, each route after a
  repair with its own pin access); `POST_GLOBAL_ROUTE_TCL = flow/post_grt.tcl` with `IGMARA_GRT_ANTENNA_MARGIN = 50`
  (the antenna repair once more at global routing with a 50 % margin on the ratios; 20 % until 3b5c6ce).
- The bench (flow/flow_bench.py) gives the flow NUM_CORES = the cores that it may use, at most 2 (FLOW_THREADS), and
  OMP_WAIT_POLICY=PASSIVE ("Threads, OpenMP's wait and the antenna margin").

## Constraints and their reasons (flow/constraint.sdc)

- clk 8 ns (125 MHz, the controller's clock) and wclk 4 ns (250 MHz, demux12's word clock, the strobe divided).
  Uncertainty 0.2 ns setup, 0.05 ns hold on both.
- The clocks are asynchronous, as rx_gearbox's crossing really is: wclk comes from the DRAM's read strobe, whose phase
  against clk is unknown and drifts (equal rates on the average only). Every path between them is the FIFO's: Gray
  write and read pointers into two flip-flops each, the sticky overflow flag into two flip-flops, and a FIFO entry
  read only after its write pointer has crossed. So no edge relation is timed between them, but no path is cut
  either: `set_max_delay 4.0 -ignore_clock_latency` both ways (one wclk period: the pointers' bits arrive within one
  write-clock cycle of one another, the memory's data long before its pointer) and `set_false_path -hold` both ways
  (a synchroniser takes any arrival). rst_n into the wclk reset synchroniser: `set_max_delay 8.0
  -ignore_clock_latency` (one clk period).
- `set_timing_derate -early 0.95` and `-late 1.05`: cell and net delays, data and clock paths. The flow reads the
  SDC at synthesis and writes it on from stage to stage (OpenSTA's write_sdc keeps the derate: it is in the flow's
  6_final.sdc, from which the bench reads derate_pct), so every timing step of the flow, its repairs included, and
  both corner sessions of the bench are derated.
- Ports: every input driven by sky130_fd_sc_hd__buf_4, every output loaded with 20 fF.
- word[7:0] on wclk, counted from the pin (demux12 launches on wclk as it reaches this block, with no tree of this
  block's): -max 1.0 ns (demux12's clock-to-q, wire, and skew between its wclk and this pin, with room), -min 0.0 ns
  (no credit for demux12's clock-to-q: the flow's hold repair covers this block's whole wclk tree).
- APB inputs (psel, penable, pwrite, paddr, pwdata) and rst_n on clk, counted from the mean clock arrival at the
  registers (/opt/signoff/sdc.tcl's `at_mean_arrival`: the controller's registers sit on a tree balanced with
  this one): -max 2.0 ns (a quarter period: the controller's clock-to-q and wire), -min 0.0 ns. rst_n is asserted
  asynchronously and released by the controller from a flip-flop on clk, so its release is timed as an input
  (recovery and removal of the clk registers that it clears directly).
- prdata, pready, pslverr and pat_sel to the controller on clk: -max 2.0 ns (wire and the capturing register's
  setup), -min 0.0 ns. The codes to the analog slice (vref_code, dly_code, dfe_code, trim0..3, cal, odt_en): -max
  4.0 ns (half a period: the slice has no clock and uses a code only after the training's settle wait), -min 0.0.
- No multicycle path, no clock group, no case analysis.

## Bench `flow` (flow/flow_bench.py)

1. `flow/run.sh WORK route` on an emptied work folder ($SIGNOFF_DIR/flow under signoff, else build/flow): ORFS's
   `route` target, synthesis to detailed routing and filler cells (5_route.odb, 5_route.sdc). ORFS's `finish`
   (6_1_fill, the GDS merge, the final report's extraction, IR drop and images) is not run; `flow/run.sh` with no
   target still runs it (the GDS for docs/plots/plot_layout.py).
2. flow/sta_corner.tcl on the flow's 5_route.odb, once per corner, each in its own openroad session with that
   corner's Liberty alone: parasitics extracted afresh by OpenRCX with sky130A's rules (slow: rules.openrcx.sky130A.
   max.calibre, fast: min.calibre), the committed SDC with `::clock_tree_built` 1 (port budgets from the mean
   arrival), propagated clocks, the SPEF read again after the SDC's set_load.
3. Figures, from the reports (flow/flow_report.py): `period_ns` (clk's period, alike at both corners),
   `derate_pct` (the smaller of the early and late derates, from the flow's 5_route.sdc and from both corner
   sessions' constraints as read: the smallest), `setup_slack_slow_ns`, `hold_slack_slow_ns`, `setup_slack_fast_ns`,
   `hold_slack_fast_ns` (OpenSTA's `report_worst_slack -max` and `-min`: setup, recovery and max_delay; hold and
   removal), `route_violations` (the router's last "Number of violations" in 5_2_route.log, which must equal the
   markers in 5_route_drc.rpt), `antenna_violations` (the last check_antennas count in 5_2_route.log after detailed
   routing, checked against drt_antennas.log), and `period_wclk_ns` beside them (no row). A missing report or an
   unread line fails the bench (non-zero exit, that figure not printed); so does a flow that fails.
4. Each corner's `check_setup -verbose` (between the log's `check_setup:` and `check_setup end` lines) is read by
   flow_report.check_setup_findings: every finding ("Warning: There are N unconstrained endpoints." and the others:
   ports without their delay, unclocked register pins, loops) with its N names, the count checked against the list.
   Any finding fails the bench (non-zero exit), its names printed; a clean section prints "check_setup: no
   unconstrained endpoint, no other finding" for each corner. Before, the findings went to the log unread.

The readers' tests (tests/test_flow.py) use typed excerpts in tests/cases/flow/: known answers, garbled lines,
missing sections, the derate's worst in both orders, the antenna count's last check in both orders. Each test was
run once on a deliberately broken copy of flow_report.py (27 mutants, one change each: sides swapped, a check
removed, the first count taken for the last, the derate's larger taken, and so on): every test failed on at least
one of them.

The [[bench]] entry (its integration into signoff/igmara.toml is done elsewhere):

```toml
# ---- The logic through the kit's stock OpenROAD flow (sky130hd): flow/run.sh, then each corner timed alone ----
# flow/flow_bench.py runs the whole flow in $SIGNOFF_DIR/flow (NUM_CORES: the cores it may use), then OpenSTA on the
# routed block with the slow Liberty alone (max RC) and the fast one alone (min RC).
# At 10164a7: 17 minutes on 3 cores, 23 held to 2 (docs/notes/flow.md).
[[bench]]
name = "flow"
command = ".venv/bin/python flow/flow_bench.py"
no_corners = "the flow script times its own slow and fast corners (ss_100C_1v60 and ff_n40C_1v95 Liberty, each alone, with max and min RC); routing has no process corner"
minutes = 45
```

## Results

Run: `SIGNOFF_DIR=$PWD/build/bench_flow NUM_CORES=3 .venv/bin/python flow/flow_bench.py` from the project's root (the
environment that signoff gives a command bench: SIGNOFF_DIR set, started in the root), at commit 10164a7, 2026-12-19
23:02 UTC, on 3 cores of the shared 8-core machine. Routed layout, OpenROAD's extraction (OpenRCX with the kit's
calibre rules), OpenSTA one corner at a time: no model, no schematic.

| figure | value | row |
|---|---|---|
| period_ns | 8 | flow_period, max 8 |
| derate_pct | 5 | flow_derate, min 5 |
| setup_slack_slow_ns | 0.1199 | setup_slack_slow, min 0 |
| hold_slack_slow_ns | 0.2581 | hold_slack_slow, min 0 |
| setup_slack_fast_ns | 2.1429 | setup_slack_fast, min 0 |
| hold_slack_fast_ns | 0.0928 | hold_slack_fast, min 0 |
| route_violations | 0 | route_violations, max 0 |
| antenna_violations | 0 | antenna_violations, max 0 |
| period_wclk_ns | 4 | (no row) |

The same figures, to the last digit, came from the development run just before it (same files, build/flow): the
flow repeats with OR_SEED fixed. Both corner sessions' check_setup found nothing (no unconstrained endpoint, no
loop, no unclocked register) and report_check_types no slew, capacitance or fanout violation. The slow corner's
worst setup path is APB's read in the access phase (paddr_q[6], picking one of the four registered map candidates,
through the read mux to prdata[0] and its 2 ns output budget); the worst hold, 0.093 ns at the fast corner, is
pwdata[25] into the TRIM register (an APB input with its -min 0 budget, after the flow's hold repair).

Time: the bench took 1024 s wall and 2446 s of CPU (user 2403 s, sys 43 s) on 3 cores; the flow's own stages 981 s,
of which detailed routing 650 s and global routing with its repair 170 s; the two corner timings about 6 s.
Held to two cores (`taskset -c 0,1`, NUM_CORES unset, so the bench gave the flow the 2 cores it may use; SIGNOFF_DIR
build/bench_flow2, same commit, 23:20 UTC): 1359 s wall, 2452 s CPU (user 2405 s, sys 46 s), the same figures to the
last digit. `minutes = 45` leaves twice that.

## The routed block

![igmara_logic routed, sky130hd](../plots/logic_layout.png)

docs/plots/logic_layout.png is drawn by docs/plots/plot_layout.py (`$PYTHON_EXE docs/plots/plot_layout.py
build/bench_flow/flow/results/sky130hd/igmara_logic/base/6_final.gds`, KLayout's Python module) from the GDS of the
run above. Die 455.975 x 455.975 um (0.208 mm2). The flow's cell report (6_report.log): 6100 cells besides fill and
taps (1727 flip-flops, 3287 multi-input gates, 139 inverters, 597 timing-repair buffers, 242 clock buffers, 103
clock inverters, 5 antenna diodes), 2688 tap cells and 17166 fill cells; cell area 96 909 um2 with the taps, 47 %
of the core. Synthesis gave 5476 cells and 82 438 um2 before placement (typical Liberty).

## Not done

- `make lvs` and KLayout's DRC of the GDS were not run (the flow's `make lvs` fails as installed; no row asks for
  them here); route_violations is the detailed router's own DRC.
- The flow repairs with the platform's typical RC rules (rcx_patterns.rules for its final SPEF, setRC.tcl before);
  only the bench's corner timing uses the kit's min and max calibre rules.
- No gate-level simulation of the routed netlist, no equivalence check (EQUIVALENCE_CHECK is off).

## Flow failures met (cause, fix)

Development runs of flow/run.sh on 3 cores (NUM_CORES=3), 2026-12-19, from the RTL at c1f2983 on; each failing run
was stopped once its cause was clear.

1. First run, port budgets counted from the clk pin (`-clock clk`), RTL as at c1f2983: after CTS the slow corner's
   worst setup slack was -4.6 ns (74 endpoints): prbs7_check's error counter (a full-adder chain counting 16 wrong
   bits, then the 24-bit add, 12 ns of logic), the APB read (paddr through the address decode and the map's 64-way
   mux to prdata, 8.4 ns), eye_search's centre (d*, the map read and v* to vref, -4.1 ns), the PRBS7 checker's lock
   logic (-3.0 ns) and APB register writes (-1.0 ns). The hold repair had put about 6 ns of delay cells on rst_n
   and 1 to 3 ns on APB inputs (their -min 0 against the pin, with 2 ns of clk tree), and those delay cells sat in
   setup paths too. Fixes: the clk port budgets count from the mean clock arrival at the registers (the SDC's
   at_mean_arrival, read again after CTS by flow/post_cts.tcl, with SKIP_CTS_REPAIR_TIMING = 1), which removed the
   hold chains; word[7:0] stays counted from the wclk pin (demux12 launches there); RTL pipelining (below).
2. With prbs7_check and eye_search pipelined (and, for that run only, a multicycle path of 2 from APB's
   setup-phase inputs to prdata and pslverr): after CTS -1.35 ns on prdata from train_seq's state, through busy's
   decode and the shared map read port's select into the 64-way mux; -0.18 ns on rst_n into the gearbox's wclk reset
   synchroniser, which the 4 ns clk-to-wclk bound covered with the input's 2 ns budget in it. Fixes: two map read
   ports (the APB's, the centre's); rst_n into wclk bounded by one clk period (8 ns) of its own.
3. Routed (0 DRC markers, 0 antenna nets), bench timing at the slow corner: setup -0.079 ns, from map_vld through
   three mux4 to prdata (a register-to-output path with the 2 ns output budget), and -0.03 to -0.05 ns on APB
   register writes (paddr through the address decode to the write enables, with the 2 ns input budget). Fix:
   reg_block registers paddr, pwrite and pwdata's time-out check at every edge and decodes those in the access phase
   (APB holds them through both phases), and registers the map entry; the multicycle path was dropped (no path
   needed it any more).
4. After global-route repair: -0.09 ns on paddr through three mux4 into the registered map entry, and -0.25 ns on
   train_seq's check step (`wcnt + 1 >= chk_words`: an incrementer ahead of the compare). Fixes: chk_words - 1 and
   chk_words == 0 registered; the map entry first as a one-hot AND-OR read, which met timing but took Yosys's
   generic count to 8251 cells, past tests/test_logic_rtl.py's bound of 8000 (`make test` failed): replaced by the
   APB read split over the two phases (the four candidates of paddr[5:2] registered at the setup phase's end,
   paddr_q[7:6] picking one in the access phase), 7739 generic cells.
5. Met: the run below.

Flow facts seen on the way: ORFS's floorplan repair_timing runs before any buffering and ran 1254 iterations on the
unbuffered rst_n (about 20 s, harmless); drt_antennas.log lists only violating nets and is empty when there are none,
so the antenna count is read from the route log's last check_antennas line (after detailed routing: the flow runs
one more check after repair_antennas); 5_route_drc.rpt is empty at 0 markers. No flow step crashed.

The RTL changes (rtl/, listed in docs/notes/logic.md, design failure 5): prbs7_check (the wrong-bit count over two
cycles, err_cnt one cycle after the word), train_seq (the check's final test with err_word; the compare from
registered chk_words - 1), eye_search (the centre over three states; training 2 cycles longer), reg_block (two map
read ports, the access phase decoded from registers, the APB's map read split over the two phases). The logic bench
(`.venv/bin/python benches/logic/run.py`, SIGNOFF_DIR set) before (c1f2983) and after: failures 0, cases 26,
unknown_outputs 0 both; nominal training 156433 cycles before, 156435 after, the same codes (vref 25, dly 40, slip
4); `make test` 379 passed.

## Later runs

- After 10164a7, igmara_logic got its clk-domain reset synchroniser (rst_clk_n; docs/notes/logic.md): `signoff sim
  signoff/igmara.toml flow` (2026-12-19 23:50 UTC, 5 cores) then missed setup at the slow corner by 0.151 ns on
  prbs7_check's nibble counts through their sum (a half adder and two full adders) into eye_search's counter. Fix:
  the training's pass test takes prbs7_check's registered err_any (a wrong bit in the word) in place of the sum's
  test against 0 (commit 089214c). The same command then: setup 0.1144 / 2.1966 ns, hold 0.2537 / 0.0956 ns (slow
  / fast), 0 route and 0 antenna violations, 923 s of flow on 5 cores.
- The CI run at cfdd77c (the README's table) gave the same eight figures.

## The flow on a loaded machine

`signoff sim signoff/igmara.toml flow -j 3` (rtl/ and flow/ as at 10164a7; 2026-12-20, 12:44 to 13:25 UTC, on 3
cores of the 8-core machine while 9 to 13 other simulations ran): the same figures to the last digit (setup slack
0.1144 / 2.1966 ns, hold 0.2537 / 0.0956 ns at slow / fast, 0 route and 0 antenna violations), but 40.8 minutes of
wall time and 5,128 CPU s (`/usr/bin/time -v`), against 17 minutes and 2,446 CPU s on an idle machine. From the
flow's own logs: global placement 445 CPU s (3:50), global route 749 CPU s (6:01, of which pin access 563 CPU s,
9:23 of CPU in 4:15), detailed route 3,570 CPU s (26:29: pin access again 10:12 of CPU, then iterations 0 to 4 at
10:11, 8:59, 8:15, 6:17 and 2:02 of CPU with 4,094, 1,621, 1,481, 326 and 60 violations, the guides iteration
to 0; after the antenna repair a second pass of 3 and then 0 violations). The same work takes about twice the CPU
on the loaded machine. Bench flow's `minutes` went from 45 to 90 (the one wall-clock bound, with room for a machine
at half the speed). Not tried: a lower placement density or utilisation for a lighter detailed route (it would move
every slack and needs a whole run to check).

## Run after the registered APB read word (rtl/ at c38f9f6)

`signoff sim signoff/igmara.toml flow --corner tt -j 2 --out build/signoff/flow_tt`, rtl/ as committed at c38f9f6
and flow/ as at 591ba61 (check_setup read), 2026-12-21 02:04 to 02:55 UTC. Routed layout, OpenRCX, OpenSTA one
corner at a time: no model, no schematic. The bench gave the flow NUM_CORES 8 (its default: the cores the process
may use; signoff's -j 2 does not narrow them), so the flow ran with up to 8 threads until its detailed route's third
iteration, then held to two cores (taskset on its process tree) for the rest: 2804 s wall, 5870 CPU s of user time
(the stages' own `time` lines), on a machine loaded with about 9 other runs.

| figure | value | row |
|---|---|---|
| period_ns | 8 | met |
| derate_pct | 5 | met |
| setup_slack_slow_ns | -0.0461 | setup_slack_slow, **missed** |
| hold_slack_slow_ns | 0.3309 | met |
| setup_slack_fast_ns | 2.2135 | met |
| hold_slack_fast_ns | 0.1066 | met |
| route_violations | 0 | met |
| antenna_violations | 0 | met |
| period_wclk_ns | 4 | (no row) |

Both corners' check_setup: no unconstrained endpoint, no other finding (read by the bench now). No path runs from an
APB input to prdata, pready or pslverr (each is a flip-flop's output). The one violating endpoint at the slow corner
(TNS -0.0461 ns) is prdata's flip-flop itself: paddr_q[4] (1.48 ns clock-to-q at a fanout of 16) through the
address decode of the error test (`bad`: known, aligned, writable, busy and is_map) into the select that gates the
whole read word (acc1 && !pwrite_q && !bad, buffered to 32 bits), then prdata[15]'s D: 7.6 ns of data path in the
8 ns cycle. Not fixed here (no second flow run fitted in the session). Next: the address part of that test (aligned
and known address, map or not, writable) registered at the setup phase's end from paddr, as tmo_ok_q already is,
so that the access phase's select starts from flip-flops; or the read word left ungated by the error test (APB
gives prdata no meaning with pslverr).

## The flow's CPU time

Bench `flow` run by hand as signoff runs it (SIGNOFF_DIR set, started in the root), held to two cores:
`SIGNOFF_DIR=$PWD/build/NAME NUM_CORES=2 taskset -c 3,4 /usr/bin/time -v .venv/bin/python flow/flow_bench.py`,
2026-12-21 (load average 0.4 as the first started; not recorded later). Before: commit b8d0f43 (rtl/ as at
a6dd095, flow/ as at 591ba61), 08:16 to 09:05 UTC. After: the tree committed as 14a5b31 (the same rtl/; only
comments in flow/config.mk and flow/post_grt.tcl were reworded after the run), 09:30 to 10:07 UTC. Routed layout,
OpenRCX, OpenSTA one corner at a time: no model, no schematic.

| | before (b8d0f43) | after (14a5b31) |
|---|---:|---:|
| CPU s (user + sys, /usr/bin/time) | 5,388 (5,330.5 + 57.7) | 3,998 (3,962.8 + 35.4) |
| wall | 49:54 | 36:18 |
| synthesis (1_*) | 31 CPU s | 32 |
| floorplan (2_*) | 25 | 14 |
| placement (3_*) | 177 | 122 |
| CTS | 52 | 32 |
| global route (5_1_grt) | 613 (pin access 443) | 706 (pin access 492, the margin's repair 35 s wall) |
| detailed route (5_2_route) | 4,380 | 3,041 |
| fill (5_3_fillcell) | 3 | 4 |
| finish (6_1_fill, 6_1_merge, 6_report) | 55 | not run |
| the two corner timings | 9 s wall | 12 s wall |
| die | 472.305 x 472.305 um (0.2231 mm2) | the same |
| period_ns | 8 | 8 |
| derate_pct | 5 | 5 |
| setup_slack_slow_ns | 0.2218 | 0.2026 |
| hold_slack_slow_ns | 0.2693 | 0.2583 |
| setup_slack_fast_ns | 2.1984 | 2.1957 |
| hold_slack_fast_ns | 0.1047 | 0.0992 |
| route_violations | 0 | 0 |
| antenna_violations | 0 | 0 |

Both runs: check_setup clean at both corners. The stages' CPU s are the flow's own `Elapsed time ... CPU time` lines.
The detailed route, before: pin access 513 CPU s, then iterations 0 to 9 with 4897, 2045, 1649, 357, 100, 24, 13, 1,
1 and 0 violations (2,251 CPU s with the pin access, 25:16 wall); then check_antennas found 7 nets, repair_antennas
added 7 diodes and the block was routed again (pin access 485 CPU s, iterations 172, 29, 17, 0); then 1 net, 1
diode, routed again (pin access 522 CPU s, iterations 46, 8, 5, 0). After: no pin access, iterations 0 to 6 with
4791, 2015, 1926, 293, 102, 5 and 0 violations (1,125 s wall); 5 nets, 5 diodes, routed again (pin access 589 CPU s,
iterations 67, 42, 28, 0); then no antenna violation. Pin access was 1,963 of the 5,388 CPU s before (four times
the whole block: global routing's and each detailed route's), 1,081 after (twice).

What each change does:
- `SKIP_REPORT_METRICS = 1`: every stage's ODB from synthesis to CTS had the same sha1 as before (the flow prints
  them); floorplan, placement and CTS about 86 CPU s less.
- `-no_pin_access` on the first detailed route: a development run of `flow/run.sh WORK do-5_2_route` on a copy of
  the before run's work folder (its 5_1_grt.odb) gave the first route's violation counts exactly as before (4897
  to 0), without its 513 CPU s of pin access (that run was stopped in its second route). In that run `pin_access`
  called again after repair_antennas, in the same session, took 563 CPU s: it recomputes every instance, so it
  saves nothing over a route with its own pin access, and flow/post_drt.tcl routes so.
- flow/post_grt.tcl: repair_antennas -ratio_margin 20 after the flow's own repair at global routing found 9 nets
  within 20 % of the rule, and put 5 jumpers and 4 diodes on them. Detailed routing then left 5 nets to repair
  (one route again) where it had left 7 and then 1 (two routes again, about 740 CPU s each). That is one run each
  way; the margin is the likely cause, not a proven one. It changes the routed block (the slacks moved by 3 to 19
  ps, all rows met); the antenna rule and every check after detailed routing are the kit's and the flow's.
- The bench's flow to ORFS's `route` target: on the before run's own work folder, flow/sta_corner.tcl on
  5_route.odb gave both corners' sta.log the same line for line as on 6_final.odb, and 5_route.sdc is 6_final.sdc
  byte for byte; 55 CPU s and about 50 s of wall less.

Not tried: a lower utilisation or placement density (it would move every slack, and each try is a whole run of
about 40 minutes on two cores), placement padding (CELL_PAD_IN_SITES_DETAIL_PLACEMENT, which would halve pin
access), a larger antenna margin, and fewer threads than the cores under CI (global placement took 445 CPU s in the
loaded run above against 108 here on 2 threads; NUM_CORES still defaults to the cores the process may use).

The same bench on eight cores (`signoff sim signoff/igmara.toml flow` in a clean clone at 1d62113, 2026-12-21,
nothing else running): 15.6 minutes of wall time and 4,005 CPU s (user), every row met with the same figures as the
two-core run (setup / hold slack 0.2026 / 0.2583 ns slow, 2.1957 / 0.0992 ns fast, 0 route and 0 antenna
violations).

## Threads, OpenMP's wait and the antenna margin (runs of 2026-12-21 evening)

Changes (flow/flow_bench.py, flow/config.mk):
- `FLOW_THREADS = 2`: with NUM_CORES unset, the bench gives the flow the cores that it may use, at most 2
  (flow_bench.flow_threads; NUM_CORES set by hand still wins). Before, it took every core that it might use (8 in CI).
- `OMP_WAIT_POLICY=PASSIVE` in the flow's environment (unless already set): libgomp's threads sleep at a barrier
  instead of spinning there. On a machine shared with other runs, a spinning thread burns CPU time while the thread
  it waits for is not running. The layout does not depend on it: in the runs below every stage's ODB up to CTS had
  the same sha1 with and without it (the flow prints them), and global placement's the same on 2, 4 and 8 threads.
- `IGMARA_GRT_ANTENNA_MARGIN` 20 -> 50 (flow/post_grt.tcl's repair at global routing), meant to leave detailed
  routing no net to repair. It did not (one net was left, below), and the route changed.

The runs: `/usr/bin/time -v taskset -c 6,7 signoff sim signoff/igmara.toml flow --out /tmp/flow_N`, 2026-12-21, on
cores 6 and 7 of the shared 8-core machine (AMD EPYC), which other runs shared too: load average 5 to 16 (`uptime`),
with two to three other single-threaded simulations pinned to cores 6 and 7, so that each flow stage got about one
core's time in all (the stages' own `CPU time ... (99%)` on 2 threads). Routed layout, OpenRCX, OpenSTA one corner
at a time: no model, no schematic. CPU s by stage are the flow's own `Elapsed time ... CPU time` lines (user).

- Run 1, commit ea5b36a (threads capped; the flow as at 14a5b31, so the same layout), 21:10 UTC, load 4.9 at the
  start and 9 to 16 after: stopped by hand after 41 minutes, in detailed routing's second iteration. It repeated
  14a5b31 where it got to (the antenna margin's repair at global routing: 9 nets, 5 jumpers, 4 diodes; detailed
  routing's iteration 0: 4,791 violations), so the rest would have repeated 14a5b31's; it was stopped to leave the
  session's time to run 2. Iteration 0's violations: met1 shorts 2,246, met1 spacing 940, met1 recheck 668, met2
  839 (short, spacing, recheck), the rest 98; global routing had left met1 at 36 % of its capacity and met3 at 19 %.
- Run 2, commit 07daf50 (threads capped, OMP_WAIT_POLICY PASSIVE, antenna margin 50), 21:52 to 22:54 UTC, load 9.5
  at the start, 7 to 12 during: every row met.

| | 14a5b31 (before; 09:30 UTC, load 0.4 at start) | run 1, ea5b36a (stopped) | run 2, 07daf50 |
|---|---:|---:|---:|
| CPU s, whole bench (user + sys, /usr/bin/time) | 3,998 | (not finished) | 3,722 (3,704.9 + 16.8) |
| wall | 36:18 | (41:12 when stopped) | 61:35 (about one core's time, above) |
| synthesis (1_*) | 32 | 28.8 | 30.3 |
| floorplan (2_*) | 14 | 9.9 | 11.9 |
| placement (3_*) | 122 | 163.0 (global placement 3_3: 120.7, 3:45 wall) | 64.1 (3_3: 46.9, 0:48 wall) |
| CTS | 32 | 22.3 | 14.2 |
| global route (5_1_grt) | 706 (pin access 492) | 737 (pin access 502) | 621 (pin access 422) |
| detailed route (5_2_route) | 3,041 | (iteration 0: 498) | 2,922 (first route 2,171; the route after the repair 682, of it pin access 497) |
| fill (5_3_fillcell) | 4 | (not reached) | 2 |
| antenna repair at global routing (the margin's) | 9 nets: 5 jumpers, 4 diodes | the same | 75 nets: 66 jumpers, 50 diodes |
| detailed route's iterations | 4791, 2015, 1926, 293, 102, 5, 0 | 4791, ... | 5016, 2113, 1894, 427, 75, 7, 7, 0 |
| nets left to repair after it | 5 (5 diodes), iterations 67, 42, 28, 0 | | 1 (1 diode), iterations 7, 0 |
| period_ns | 8 | | 8 |
| derate_pct | 5 | | 5 |
| setup_slack_slow_ns | 0.2026 | | 0.2105 |
| hold_slack_slow_ns | 0.2583 | | 0.2714 |
| setup_slack_fast_ns | 2.1957 | | 2.2006 |
| hold_slack_fast_ns | 0.0992 | | 0.1053 |
| route_violations | 0 | | 0 |
| antenna_violations | 0 | | 0 |

Both corners' check_setup: no unconstrained endpoint, no other finding (run 2). The bench printed `NUM_CORES 2,
OMP_WAIT_POLICY PASSIVE`.

What the runs show, and what they do not:
- The wait policy: runs 1 and 2 built the same ODB up to CTS (same sha1s), at about the same load; global placement
  took 120.7 CPU s and 3:45 of wall time with libgomp's spinning, 46.9 CPU s and 0:48 without; the first global
  placement (3_1) 26.5 against 4.7, CTS 22.3 against 14.2, global routing 737 against 621 (its repairs are partly
  different work after the margin, its pin access 502 against 422 is the same work, at about the same load). Global placement alone from run
  1's 3_2_place_iop.odb (`NUM_CORES=N taskset -c 6,7 flow/run.sh WORK do-3_3_place_gp`, 22:57 to 23:04 UTC, load 5
  to 9; the same sha1, 27596410f14c7285f7ed, at every thread count): see the table below. With more threads than the
  cores that the process may use, libgomp spins little of its own accord; with as many (2 threads on 2 cores, as
  under signoff now, or 8 on 8 in CI), it spins: 172.4 CPU s on 2 threads against 39.9 with PASSIVE. A CI run's
  1,056 CPU s of global placement on 8 threads of a loaded machine (against 108 CPU s on 2 threads of an idle one,
  "The flow's CPU time") is most likely that; that CI run's commit and load are not in these notes.
- The margin at 50 %: it did not leave detailed routing without a net to repair (1 net against 5), so the second
  route, with its pin access (497 CPU s), still ran. The first route took one iteration more (the eighth, 4:26 of
  CPU, to go from 7 violations to 0). Whether the margin saved CPU time or cost some is not shown: one run, confounded
  with the wait policy and the load. It changed the layout (the slacks above moved by 5 to 13 ps, all rows met);
  the kit's antenna rule and every check after detailed routing are as before.
- Wall time: neither 61:35 nor run 1's pace says what the flow takes on two free cores: each stage had about one
  core here. Run 2's 3,700 CPU s on 2 threads take at least 31 minutes of wall time even with both cores free (and
  pin access used little more than one thread in it: 422 CPU s in 423 s of wall time), so on 2 threads the flow
  cannot end inside 25 minutes; see "Threads" below.

Global placement alone (3_3_place_gp, taskset -c 6,7):

| threads | OMP_WAIT_POLICY | CPU s (user + sys) | wall |
|---:|---|---:|---:|
| 8 | unset (libgomp's spin) | 52.4 | 0:52 |
| 8 | PASSIVE | 44.2 | 0:44 |
| 4 | PASSIVE | 49.4 | 0:49 |
| 2 | unset (libgomp's spin) | 172.4 | 2:53 |
| 2 | PASSIVE | 39.9 | 0:40 |

(One run each, in that order from 22:57 to 23:04 UTC, load average 5.4 to 8.7; the same ODB from every run.)

Global routing alone with the margin at 20 % (the work of 14a5b31 and run 1), from run 1's 4_cts.odb:
`NUM_CORES=2 taskset -c 6,7 flow/run.sh WORK do-5_1_grt IGMARA_GRT_ANTENNA_MARGIN=20`, tree at 3e42381.

| OMP_WAIT_POLICY | when (UTC), load at start | CPU s (user) | of it pin access | wall |
|---|---|---:|---:|---:|
| unset (run 1, inside the whole flow) | 21:20, about 12 | 737.0 | 502 | 18:54 |
| PASSIVE | 23:04 to 23:14, 4.7 | 587.3 | 408 | 9:41 |
| unset | 23:15 to 23:20, 3.7 (0.3 at its end: the other runs had ended) | 548.8 | 382 | 5:04 |

The same repairs in all three (9 nets at the margin: 5 jumpers, 4 diodes). The two runs of global routing alone, with
and without PASSIVE, wrote the same 5_1_grt.odb (sha1 fa3d0d4dce8dd300a0de both): the wait policy does not change
it. Run 1's 5_1_grt.odb (d4d2cfac9e4e7a06cc16, made inside the whole flow) has the same size and the same DEF
(written from each by OpenROAD: placement, netlist, diodes; compared with diff), but differs from them in 350 bytes of
10.6 MB; what those bytes hold was not found. The CPU s of the three are not comparable as a measure of the wait
policy: the machine went from loaded to idle between them (on the idle machine libgomp's spinning cost little: 382
CPU s of pin access in 3:19 on 2 threads).

## Threads

On an idle machine the flow's CPU time hardly depends on its threads ("The flow's CPU time": 3,998 CPU s on 2
cores at 14a5b31, 4,005 on 8 at 1d62113, the same figures), and its wall time does (36.3 against 15.6 minutes). On a
loaded machine the extra threads' cost was libgomp's spinning, which OMP_WAIT_POLICY=PASSIVE now stops. The bench
keeps 2 threads (FLOW_THREADS) when NUM_CORES is unset. To end inside 25 minutes of wall time, run 2's 3,700 CPU s
need at least 2.5 busy cores throughout, and pin access keeps about one busy: 4 threads with PASSIVE (FLOW_THREADS =
4) is the likely setting, not measured here on a whole run.

## Not done (this session)

- A whole run with the margin back at 20 % and PASSIVE (the layout of 14a5b31 with the new wait policy): it would
  show the wait policy's saving in detailed routing alone. Not run (no time left in the session).
- A whole run on 3 or 4 threads with PASSIVE, and one on two free cores (the load above gave each stage about one).
- Fewer initial detailed-route violations (met1 shorts are most of them): met1's routing-layer adjustment (the
  platform's fastroute.tcl sets 0.2 on every layer), placement padding, density. Each changes the layout and needs a
  whole run.
- The route after the antenna repair without its full pin access: OpenROAD's router keeps access points up to date
  for new instances only where pin access ran in the same session (its dirty-instance update); the detailed-route
  session starts from 5_1_grt.odb without it, and no Tcl command updates a few instances alone.

### The settings taken into the product (3c90136)

- `FLOW_THREADS = 8` (not 2): with OpenMP's threads asleep at their barriers, threads on cores that other runs hold
  cost no CPU time, while a flow held to 2 threads needs at least 31 minutes of wall time on two free cores (run 2's
  3,722 CPU s) and took 61.6 on two shared ones; bench flow is the last bench that signoff starts in a CI run, so its
  wall time ends CI's spec step. The thread count does not change the layout (global placement's ODB the same on 2,
  4 and 8 threads above; the clean-clone CI at b02e846 on 8 threads gave 14a5b31's figures on 2).
- `OMP_WAIT_POLICY=PASSIVE` kept.
- `IGMARA_GRT_ANTENNA_MARGIN` back at 20: at 50 the repair at global routing touched 75 nets (66 jumpers, 50
  diodes) and detailed routing still left one net to repair, so the second route with its pin access still ran;
  no saving was shown.
- This combination (8 threads, PASSIVE, margin 20) was first run whole in the clean-clone CI at 3c90136; its
  figures and CPU seconds are in the README's CI table.
