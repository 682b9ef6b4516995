# Igmara

Igmara is the read DQ slice of an LPDDR4X-style memory controller PHY on SKY130 (VDD 1.8 V, VDDQ 0.6 V, both
+-5 %, 0 to 95 C). It captures 2 Gb/s single-ended NRZ from a DRAM's 40 ohm N-over-N LVSTL driver through a 6 dB
channel, terminates it with 60 ohm of ODT to ground, slices it against a 6-bit Vref with four quarter-rate
PMOS-input double-tail samplers that carry a direct 1-tap DFE and a capacitive offset trim, and clocks them from the
forwarded 1 GHz strobe through a receiver, a switched-load delay line and a 4-phase divider. SR latches and a 1:2
demux hand the logic an 8-bit word at 250 MHz.

## Block diagram

```
 bench models (fixture/)                          |  Igmara IP (cells/, spice/igmara_rx.sp)
                                                  |
 PRBS7 -> dram_drv -- pad_cap - channel - pad_cap -+-> DQ ----+-- odt
 2 Gb/s   40 ohm LVSTL         6 dB @ 1 GHz        |          +--> sampler x4 (dq) --> srlatch x4 --> demux12 --> word[7:0]
                                                  |   vref_ladder (6 b, VDDQ) --> sampler x4 (vref)  |               wclk 250 MHz
                                                  |          DFE: sampler k decision -> sampler k+1  |
 1 GHz -> dram_drv x2 -- pads + channel x2 --------+-> DQS_t/DQS_c -- odt x2                          | ph0..ph270
                                                  |          +-> dqs_rx -> dly_line (6 b) -> div4ph -> clkbuf x4
```

Sampler k takes phase k as its clock and phase k+2 as its complement; its decision feeds sampler k+1's DFE input.

## Status

Every block of the data and strobe paths is transistors on the SKY130 kit (xschem leaf cells in cells/, drawn by
hand; the receiver top in spice/igmara_rx.sp); the sampler is also drawn as a layout. The SystemVerilog logic (rtl/) trains the lane: at each
corner the lane script fits the Python peak-distortion model (model/) from block simulations at that corner,
chooses the DFE code by the budget (docs/dfe-budget.md), runs the logic's own training on the model (Icarus through
cocotb: offset calibration, the joint Vref and strobe-delay search that writes the margin map, the centre, the word
alignment), and then runs the whole transistor lane with the codes that the logic found, comparing every captured
bit with those sent, and measuring the vertical sampling margin on transistors against the model's. The model
carries the samplers' DFE tap and threshold against their input common mode (vref) and per DFE code, from
steady-state block simulations. The logic goes through the kit's stock OpenROAD flow (sky130hd; flow/run.sh, bench
`flow`). The sampler is drawn in Magic (layout/sampler.tcl, `make layout`: one compact hand-painted cell of
861.8 um2, DRC clean on the kit's rules that signoff's drc check runs, which leave out antennas and, for a cell not marked a finished tile, density: neither was checked on it; LVS clean), judged alone by signoff/sampler.toml, and its extraction (capacitance only) is
what the lane, the model's fit and every sampler bench of signoff/igmara.toml simulate; the other cells are
schematics with estimated wire loads, so signoff calls those rows "met on the schematic". signoff/pending lists
everything that is not met or not built, and CI prints it. docs/datasheet.md has the block
figures; docs/design-notes.md the failures met and their fixes, with each block's record in docs/notes/.

![Channel loss](docs/plots/channel_loss.png)

## Results

Run: `/usr/bin/time -v bash .ci/run` on a clean clone with an empty HOME at commit 3c90136, 2026-12-21, beside a copy
of shared/, on this 8-core machine with nothing else running, from 23:26 to 01:06 UTC: 99.5 minutes of wall time and
38,557 CPU seconds (user 38,092.6, system 464.6), exit 1. `make test` 670 passed. signoff/igmara.toml: lock PASS,
spec PASS (31 of 31 items, 4,410 s), faults FAIL (2 of 3, 1,338 s): the ODT fault was then held on eye_height, and at
ss the fit stopped on the slipped circuit's pulse, so the row had no value there and signoff counted no catch (a
crash is no catch); verdict **SIGNOFF FAIL**. signoff/sampler.toml: lock, DRC, LVS, pex, spec (dfe_race_extracted at
tt, ss and ff) and faults PASS; verdict **SIGNOFF PASS**. Only SIGNOFF PASS is signed off. After the run the ODT
fault went back to odt_resistance, as in the clean-clone CI at b02e846 that ended SIGNOFF PASS on both
configurations (bench odt on a patched copy: 10.4778 ohm, the row's 54 to 66); the model row's fault is open
(signoff/pending `fault_model_row`). No CI has run on the commits after 3c90136: the fault's entry, documents and
signoff/pending.

Release run: `signoff run signoff/sampler.toml --release` in a clean clone at 202ccd8 (2026-12-21, 12:16 to 12:23
UTC, after `make netlist layout`): **SIGNOFF PASS** (lock, DRC, LVS, pex, spec with dfe_race_extracted at tt, ss and
ff, faults). The release run of signoff/igmara.toml was not made (it costs about what a CI run does, two hours on this
machine).

Where the figures come from: the sampler is drawn, and every bench of signoff/igmara.toml that holds it (the lane,
the model's fit, sampler_offset, sampler_dfe, sampler_race) simulates its extraction (capacitance only); the other
cells are xschem schematics with kit devices and estimated wire loads, so signoff calls those rows "met on the
schematic" (a mix: the extracted sampler among schematic cells). signoff/sampler.toml's row is on the extracted
sampler with schematic clock buffers and latches. The eye and margin rows are from the model, its parameters fitted
at each corner from block simulations of the extracted sampler, the channel's far tail charged (the pulse's window
240 UI); the logic rows from the RTL in Icarus; the flow rows from the routed logic (OpenROAD, OpenSTA with one
corner's Liberty at a time). Every bench and fault copy simulated all that it reports: benches `model` and `lane`
each ran their own fit at each corner (1,439 to 1,622 CPU s a fit in this run). The lane's 288 bits with no error at each corner prove no low error rate
(`make long-lane`: 0 errors in 2,008 bits at tt, on the extracted sampler at fe0635c, docs/sweeps/long_lane_tt.txt), and the
1e-12 margins are estimates with the model's stated noise (a kT/C estimate) and jitter (an assumed 5 ps rms)
(docs/datasheet.md).

| Row | Limit | Figure in this run (signoff's text: the value at the named corner; the range over corners or samples) | Unit | Status |
|---|---|---|---|---|
| Channel trace insertion loss at 1 GHz, -20 log10 |S21| between 50 ohm ports, pads excluded (channel model) | at least 5.9, at most 6.1 | 6.000133 dB (at least 5.9, at most 6.1) at tt; 2 values from 6.0001 to 6.0001 | dB | pass |
| DRAM LVSTL driver pull-up impedance, 40 ohm nominal (bench model, transistors) | at least 36, at most 44 | 39.8396 ohm (at least 36, at most 44) at tt | ohm | pass |
| DRAM LVSTL driver pull-down impedance, 40 ohm nominal (bench model, transistors) | at least 36, at most 44 | 39.8955 ohm (at least 36, at most 44) at tt | ohm | pass |
| Receiver ODT to ground, 60 ohm nominal, kit resistors and enable switch (transistors) | at least 54, at most 66 | 59.9397 ohm (at least 54, at most 66) at tt | ohm | pass |
| PRBS7 bit errors at 2 Gb/s with trained codes, typical corner (transistors) | at most 0 | 0 bits (at most 0) at tt | bits | pass |
| PRBS7 bits compared with those sent, typical corner (transistors) | at least 254 | 288 bits (at least 254) at tt | bits | pass |
| PRBS7 bit errors at 2 Gb/s with trained codes, every corner (transistors) | at most 0 | 0 bits (at most 0) at tt; 3 values from 0 to 0 | bits | pass |
| PRBS7 bits compared with those sent, every corner (transistors) | at least 254 | 288 bits (at least 254) at tt; 3 values from 288 to 288 | bits | pass |
| Pad crossing of a word's last bit to the valid 8-bit word (transistors) | at most 6 | 3.3152 ns (at most 6) at ss | ns | pass |
| Receiver, Vref and the whole strobe path, clock buffers included (transistors) | at most 12 | 3.0908 pJ/bit (at most 12) at tt | pJ/bit | pass |
| Model against transistors on the eye or the sampling margin | at most 20 | 8.54 % (at most 20) at ss; 3 values from 3.28 to 8.54 | % | pass |
| Worst-case eye height at the sampler input after DFE (model) | at least 60 | 157.402 mV (at least 60) at ss; 3 values from 157.4 to 175.78 | mV | pass |
| Worst-case eye width at the sampler input after DFE (model) | at least 0.4 | 0.86123 UI (at least 0.4) at ff; 3 values from 0.86123 to 0.88566 | UI | pass |
| Timing margin at a 1e-12 error rate, an estimate with the model's stated noise and jitter (model) | no limit (stretch) | 0.744974 UI at tt; 3 values from 0.72054 to 0.74497 (signoff's note) | UI | measured (stretch) |
| Voltage margin at a 1e-12 error rate, an estimate with the model's stated noise and jitter (model) | no limit (stretch) | 170.677 mV at tt; 3 values from 154.22 to 173.29 (signoff's note) | mV | measured (stretch) |
| Residual input offset after trim, magnitude, every fixed-seed mismatch sample (transistors) | at most 12 | 5.0625 mV (at most 12) at tt sample 9; 20 values from 0.5625 to 5.0625 | mV | pass |
| 20 mV input decided and its DFE tap settled at the next sampler (extracted sampler, transistors) | at most 450 | 419.863 ps (at most 450) at ss | ps | pass |
| Input-referred DFE tap range over its 8 codes (transistors) | at least 80 | 129.785 mV (at least 80) at ss; 3 values from 129.78 to 156.37 | mV | pass |
| Smallest DFE tap step between adjacent codes; positive means monotonic (transistors) | at least 1 | 16.4063 mV (at least 1) at ss; 3 values from 16.406 to 21.68 | mV | pass |
| Largest strobe delay step between adjacent codes (transistors) | at most 31 | 22.4 ps (at most 31) at ss | ps | pass |
| Strobe delay range over all codes (transistors) | at least 500 | 590.883 ps (at least 500) at ff | ps | pass |
| Smallest strobe delay step between adjacent codes; positive means monotonic (transistors) | at least 1 | 6.2 ps (at least 1) at ff; 3 values from 6.2 to 11.26 | ps | pass |
| Failed cases of the self-checking logic bench closed around the model (logic) | at most 0 | 0 cases (at most 0) at tt | cases | pass |
| Cases run by the logic bench, one of them a calibration that can't succeed (logic) | at least 2 | 38 cases (at least 2) at tt | cases | pass |
| Outputs unknown after reset in the Icarus reset test (logic) | at most 0 | 0 outputs (at most 0) at tt | outputs | pass |
| Clock period that the flow times the logic at, 125 MHz (logic, routed) | at most 8 | 8 ns (at most 8) at tt | ns | pass |
| On-chip variation derate, early and late, in the flow's timing (logic, routed) | at least 5 | 5 % (at least 5) at tt | % | pass |
| Worst setup slack, slow corner, 5 % derate (logic, routed) | at least 0 | 0.2026 ns (at least 0) at tt | ns | pass |
| Worst hold slack, slow corner, 5 % derate (logic, routed) | at least 0 | 0.2583 ns (at least 0) at tt | ns | pass |
| Worst setup slack, fast corner, 5 % derate (logic, routed) | at least 0 | 2.1957 ns (at least 0) at tt | ns | pass |
| Worst hold slack, fast corner, 5 % derate (logic, routed) | at least 0 | 0.0992 ns (at least 0) at tt | ns | pass |
| Detailed-route DRC markers of the routed logic (logic, routed) | at most 0 | 0 markers (at most 0) at tt | markers | pass |
| Antenna violations of the routed logic (logic, routed) | at most 0 | 0 nets (at most 0) at tt | nets | pass |
| (signoff/sampler.toml) 20 mV input decided and its DFE tap settled at the next sampler, extracted sampler alone (transistors, layout) | at most 450 | 419.863 ps (at most 450) at ss; 3 values from 263.63 to 419.86 | ps | pass |

"pass" is signoff's: for a bench that holds the extracted sampler with schematic cells beside it, signoff says "met
on the schematic".

Model against transistors (row model_agreement): the vertical sampling margin at the trained delay, each edge apart
(the larger of model less transistors at the lowest and at the highest passing vref, over the transistors' margin),
from 5 margin tests a corner (bound 14), each test four runs from the operating point in one ngspice process, judged
at the samplers' latches (docs/notes/lane.md, "Margin search"): tt 13..42 on transistors (150.96 mV) against the
model's 13..43, edge errors -0.61 / +4.95 mV, 3.28 %; ss 13..38 (123.61 mV) against 11..39, -10.56 / +4.62 mV, 8.54 %;
ff 14..43 (158.50 mV) against 14..44, -0.60 / +5.24 mV, 3.31 %: the same edges and errors as in the CI at b02e846,
with one test fewer a corner. The memoryless model's errors are the same. The horizontal check is no longer part of
bench lane: `make hmargin` at tt (a69b152) found transistors passing delay codes 28..58 at vref code 28 against the
model's 25..55 (10.17 %; signoff/pending `hmargin`).

CI's costs in this run (.ci/run prints them: its wall time, bash's `times`, the CPU seconds by bench and corner sampled
every 5 s from its processes by .ci/cpu_by_bench.py, and the memory in use): 99.5 minutes, 38,557 CPU s (643 CPU
minutes), memory peak 16.87 GB (MemTotal less MemAvailable). The goals (30 minutes, 200 CPU minutes, 16 GB) are not
met: signoff/pending `ci_time`. On two cores it would take at least its CPU time over two, 321 minutes (an estimate;
no two-core run was made). CPU s by part, sampled (38,010 of the 38,557):

| part | tt | ss | ff | all |
|---|---|---|---|---|
| bench lane (its own fit 1,540 / 1,439 / 1,622, three PRBS runs 1,475 / 1,491 / 1,584, 5 margin tests 1,563 / 1,385 / 1,650) | 4,682 | 4,413 | 4,963 | 14,058 |
| bench model (its own fit 1,551 / 1,451 / 1,601) | 1,661 | 1,568 | 1,722 | 4,951 |
| sampler_offset, 20 samples (181 to 212 each) | 3,916 | | | 3,916 |
| flow (8 threads, 13.8 minutes of its 827 s run alone at the end of the spec step) | 3,136 | | | 3,136 |
| sampler_race (igmara.toml's row at ss and sampler.toml's three corners) | 568 | 1,128 | 567 | 2,263 |
| sampler_dfe | 616 | 599 | 668 | 1,883 |
| strobe_delay | 540 | 696 | 565 | 1,801 |
| logic bench | 700 | | | 700 |
| faults: odt_leg_count on eye_height (bench model at three corners), dly_line_bits_swapped (strobe_delay at ss), logic_trim_sign | 1,636 + 282 | 867 + 646 | 1,621 | 5,052 |
| build, make test, signoff's own work (sampled) | | | | about 250 |

The spec step took 73.5 minutes and the faults 22.3 (the ODT fault's three fits, two at a time on its share of
signoff's jobs). With the ODT fault back on bench odt (seconds), the faults step is about strobe_delay's one run at
ss. docs/design-notes.md, "CI", records what was cut, what each cut gave and what is left.

The sampler's figures on its schematic, for comparison (cells/sampler.sch of 313683e, `signoff sim
signoff/igmara.toml BENCH --corner C --schematic`, 2026-12-20, the bench decks before this run's cheaper forms,
their headers): dfe_race 269.2 / 338.6 / 217.3 ps at tt / ss / ff (extracted, this run: 328.2 / 419.9 / 263.6);
DFE tap range 138.4 / 125.8 / 151.1 mV and least step 19.3 / 16.4 / 21.1 mV (extracted: 142.6 / 129.8 / 156.4 and
18.2 / 16.4 / 21.7); tap_wire_sens_pct +2.8 / +4.4 / +5.9 % (extracted: +4.5 / +6.0 / +4.6). The residual offset was
not run on the schematic of this circuit over 20 samples.

## Commands

Set-up and the main job on a fresh machine (the lane at the typical corner: the model's fit, the logic's training
on it, then the transistor lane with the trained codes and the margin runs; it prints the codes, the bits counted,
the bit errors, the latency, the energy per bit and the model's error against the transistors):

    make lane CORNER=tt

It prints a line as each stage starts (the fit's block runs as they finish, with their CPU seconds, the training,
the PRBS runs, each round of margin tests), then signoff's summary of the rows, and ends with status 0 whenever the
lane ran and compared its bits. How long: `signoff sim signoff/igmara.toml lane --corner tt` at a5fd91d (the lane's
code as committed; 2026-12-21, three cores of this 8-core machine, load average 8 to 9) took 33.5 minutes of wall time
and 4,050 CPU s: the fit 1,147 CPU s, the three PRBS runs side by side 1,351 CPU s and 7.7 minutes, the margin search
(5 tests) 1,433 CPU s and 11.6 minutes. Since then the fit runs its trim and race decks as runs side by side (bench
model at tt: 12.8 minutes against 21.9; docs/notes/model.md, "The fit's decks in runs side by side"). No run has a
time limit of its own; the bench's bound in signoff/igmara.toml is 110 minutes.

The tests:

    make test

Longer sweeps than CI's, each writing its result under docs/sweeps/ (committed, failures too): `make long-lane`
(the tt lane with the trained codes and at least 2,000 PRBS7 bits, one ngspice run: on the extracted sampler at
fe0635c, 2026-12-21, 0 errors in 2,008 bits, 7,268 CPU s for 2,054 bit times, docs/sweeps/long_lane_tt.txt; the
cells before the srlatch's Cw_qb, the dqs_ck route and the vref route counted once) and
`make offset-corners JOBS=4` (offset_residual's 20 mismatch samples at ss and at ff; signoff runs them at tt only;
on the extracted sampler at fe0635c, 2026-12-21: worst 3.9375 mV at ss and 2.8125 at ff, no calibration failure,
docs/sweeps/offset_ss_ff.txt), `make div4ph-codestep` (the delay code changed at 16 or 8 instants over a divider
period for several code pairs at ss and ff, each phase's identity checked: a fall from 63 to 0 at ss leaves the
phases slipped by 180 degrees at 9 of 16 instants, signoff/pending `div4ph_codestep_slip`,
docs/sweeps/div4ph_codestep.txt), `make margin-map` (the transistor margin map at tt at every fourth delay code,
drawn on the model's map: docs/sweeps/margin_map_tt.txt, docs/notes/lane.md "Transistor margin map"; 5 of its 10
columns run at 976445d), `make hmargin` (the horizontal check at the trained vref, no longer in bench lane: transistors
pass delay codes 28..58 against the model's 25..55 at tt, a69b152, docs/sweeps/hmargin_tt.txt)
and `make strobe-corners` (benches strobe_delay and model at tt 95 C, sf and fs, on sweeps/strobe_corners.toml, which
no signoff run takes: docs/sweeps/strobe_corners.txt, docs/notes/strobe.md "Beyond the signed corners"; on a shared
machine hold it to two cores with taskset -c).

`make bench BENCH=odt CORNER=tt` runs one bench at one corner; `make signoff` runs `signoff run` on each
configuration in signoff/; `make model CORNER=tt` runs the model bench alone (fit, training, eye); `make
model-params` regenerates model/params/tt.json (the logic bench's parameters) from the model bench at tt. The
Makefile netlists every xschem cell into build/xschem/ first and makes the Python environment (.venv, pinned:
numpy 2.4.6, scipy 1.17.1, matplotlib 3.11.2, pytest 9.2.0, cocotb 2.1.0) if it is missing.

## Tools the project needs

ngspice, xschem and the SKY130 kit under $PDK_ROOT, Icarus Verilog (the logic bench, through cocotb), Verilator and
Yosys (the logic's lint and synthesis tests), Magic (the drawn sampler, `make layout`), OpenROAD, OpenSTA and the
OpenROAD flow scripts in $FLOW_HOME (bench `flow`), KLayout's Python module in $PYTHON_EXE (the layout plots), Python
3 with venv, `patch` (signoff's fault check), and `signoff`, the sign-off command of this machine. `signoff run signoff/igmara.toml` judges every row of the specification; its last line is the verdict, and
only SIGNOFF PASS is signed off (SIGNOFF OPEN means that everything that failed is on signoff/pending, which CI
prints).

## Layout of the repository

- `cells/` xschem leaf cells (.sch and .sym), one block a file, with their sub-cells (NAME_unit); `spice/igmara_rx.sp`
  the level above them; `spice/standin/` the behavioural models that the lane was first closed on (development
  only).
- `rtl/` the logic (SystemVerilog, one module a file); `rtl/bench/` its self-checking bench closed around the
  model, its reset test and the training on the model that the lane uses.
- `model/` the peak-distortion model: parameters and their checks, the equations, the DFE budget, the fit from block
  simulations, the model stage of benches `model` and `lane`, the waveform reader; `model/params/tt.json` the logic
  bench's parameters (generated by `make model-params`). It imports nothing of `lane/` or `rtl/bench/`: the stage
  takes the runner and the training as arguments.
- `lane/` the lane's Python, a package (`python -m lane model|lane`, benches `model` and `lane`): the ngspice runner
  and the machine-wide pool of ngspice slots that its runs take (lane/slots.py),
  the lane's decks and stimuli, the capture and compare code, the PRBS run's figures, the margin search, the
  transistor margin map of `make margin-map`, the stage's wiring and the command.
- `fixture/` bench models (DRAM driver, channel, pads) and the circuits that several decks share (the strobe path
  loaded as in the receiver; the samplers' surroundings: clocks, the vref ladder's Thevenin network, latches), not IP.
- `benches/` ngspice decks, one a bench (block benches, and the model's characterization decks model_*.sp).
- `posts/` the readers that a deck's bench hands its waveforms to (signoff's `post`): bench div4ph_codestep's.
- `sweeps/` the longer sweeps' scripts (`make long-lane`, `make offset-corners`, `make strobe-corners` with its
  configuration strobe_corners.toml, `make div4ph-codestep`, `make margin-map`, `make hmargin`); their results in
  `docs/sweeps/`.
- `layout/` the drawn sampler's Magic script, its plot script and a single-sampler bench; `flow/` the OpenROAD flow
  script, its configuration and constraints, and bench `flow` with its report readers.
- `.ci/run` the CI script; `.ci/cpu_by_bench.py` samples CI's processes for its CPU seconds by bench and corner.
- `signoff/` the sign-off configurations (igmara.toml, every row; sampler.toml, the drawn sampler alone), the locked
  limits (copies, never edited) and the pending list.
- `docs/` datasheet, design notes, DFE budget and plots; `tests/` the project's tests, with `cases/` (inputs
  written here) and `fixtures/` (files from elsewhere).
