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

First cut: every block of the data and strobe paths is schematic transistors on the SKY130 kit (xschem leaf cells
in cells/, the receiver top in spice/igmara_rx.sp), and the lane carries PRBS7 at 2 Gb/s from the DRAM driver
model through the channel and pads into them at each corner, comparing every captured bit with those sent. Not
built yet: the SystemVerilog logic, the peak-distortion model, the drawn sampler and the OpenROAD flow; the lane's
codes come from short searches on transistor benches at its corner, not yet from the logic trained on the model.
signoff/pending lists everything that is not met or not built, and CI prints it. docs/datasheet.md has the block
figures; docs/design-notes.md the failures met and their fixes, with each block's record in docs/notes/.

![Channel loss](docs/plots/channel_loss.png)

## Results

Run: `bash .ci/run` on a clean clone with an empty HOME at commit a05f0d0, 2026-12-19 (05:36 to 06:04 UTC, 28
minutes), held to two cores with `taskset -c 0,1` as on the CI machine (signoff takes its job count from the cores
that it may use), beside a copy of the locked files (lock compared: PASS); it ran `signoff run
signoff/igmara.toml` whole, and the table is its spec/table.md as written. Verdict: SIGNOFF OPEN (everything that
failed is on signoff/pending); only SIGNOFF PASS is signed off. Every transistor figure is from the schematic ("met
on the schematic": xschem netlists with kit devices and estimated wire loads; nothing is drawn or extracted yet);
channel and driver rows are bench models (fixture/); no figure is from the model, which is not built ("not
measured"). Where a row holds at every corner, "Worst" is its worst corner and "Least"/"Greatest" span the corners
(for the offset row, its 20 fixed-seed mismatch samples at tt, where signoff runs them). The lane's few hundred bits
with no error prove no low error rate. The run before it, at commit 92f1167 (the same circuits and benches; the
lane's delay reading not yet split out for its tests), gave the same table to the last digit in 29 minutes.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Channel trace insertion loss at 1 GHz, -20 log10 \|S21\| between 50 ohm ports, pads excluded (channel model) | at least 5.9, at most 6.1 | 6.0001 | dB | tt | 6.0001 | 6.0001 | met |
| DRAM LVSTL driver pull-up impedance, 40 ohm nominal (bench model, transistors) | at least 36, at most 44 | 39.84 | ohm | tt | 39.84 | 39.84 | met |
| DRAM LVSTL driver pull-down impedance, 40 ohm nominal (bench model, transistors) | at least 36, at most 44 | 39.895 | ohm | tt | 39.895 | 39.895 | met |
| Receiver ODT to ground, 60 ohm nominal, kit resistors and enable switch (transistors) | at least 54, at most 66 | 59.94 | ohm | tt | 59.94 | 59.94 | met on the schematic |
| PRBS7 bit errors at 2 Gb/s with trained codes, typical corner (transistors) | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| PRBS7 bits compared with those sent, typical corner (transistors) | at least 254 | 280 | bits | tt | 280 | 280 | met on the schematic |
| PRBS7 bit errors at 2 Gb/s with trained codes, every corner (transistors) | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| PRBS7 bits compared with those sent, every corner (transistors) | at least 254 | 280 | bits | tt | 280 | 288 | met on the schematic |
| Pad crossing of a word's last bit to the valid 8-bit word (transistors) | at most 6 | 3.3399 | ns | ss | 3.3399 | 3.3399 | met on the schematic |
| Receiver, Vref and the whole strobe path, clock buffers included (transistors) | at most 12 | 2.3328 | pJ/bit | tt | 2.3328 | 2.3328 | met on the schematic |
| Model against transistors on the eye or the sampling margin | at most 20 |  | % |  |  |  | not measured |
| Worst-case eye height at the sampler input after DFE (model) | at least 60 |  | mV |  |  |  | not measured |
| Worst-case eye width at the sampler input after DFE (model) | at least 0.4 |  | UI |  |  |  | not measured |
| Timing margin at a 1e-12 error rate, an estimate with the model's stated noise and jitter (model) | no limit |  | UI |  |  |  | not measured (stretch) |
| Voltage margin at a 1e-12 error rate, an estimate with the model's stated noise and jitter (model) | no limit |  | mV |  |  |  | not measured (stretch) |
| Residual input offset after trim, magnitude, every fixed-seed mismatch sample (transistors) | at most 12 | 2.915 | mV | tt sample 5 | 0.16113 | 2.915 | met on the schematic |
| 20 mV input decided and its DFE tap settled at the next sampler (extracted sampler, transistors) | at most 450 | 350.72 | ps | ss | 350.72 | 350.72 | met on the schematic |
| Input-referred DFE tap range over its 8 codes (transistors) | at least 80 | 104.3 | mV | ss | 104.3 | 140.19 | met on the schematic |
| Smallest DFE tap step between adjacent codes; positive means monotonic (transistors) | at least 1 | 12.305 | mV | ss | 12.305 | 16.553 | met on the schematic |
| Largest strobe delay step between adjacent codes (transistors) | at most 31 | 21.4 | ps | ss | 21.4 | 21.4 | met on the schematic |
| Strobe delay range over all codes (transistors) | at least 500 | 662.74 | ps | ff | 662.74 | 662.74 | met on the schematic |
| Smallest strobe delay step between adjacent codes; positive means monotonic (transistors) | at least 1 | 7.9 | ps | ff | 7.9 | 12.2 | met on the schematic |
| Failed cases of the self-checking logic bench closed around the model (logic) | at most 0 |  | cases |  |  |  | not measured |
| Cases run by the logic bench, one of them a calibration that can't succeed (logic) | at least 2 |  | cases |  |  |  | not measured |
| Outputs unknown after reset in the Icarus reset test (logic) | at most 0 |  | outputs |  |  |  | not measured |
| Clock period that the flow times the logic at, 125 MHz (logic, routed) | at most 8 |  | ns |  |  |  | not measured |
| On-chip variation derate, early and late, in the flow's timing (logic, routed) | at least 5 |  | % |  |  |  | not measured |
| Worst setup slack, slow corner, 5 % derate (logic, routed) | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack, slow corner, 5 % derate (logic, routed) | at least 0 |  | ns |  |  |  | not measured |
| Worst setup slack, fast corner, 5 % derate (logic, routed) | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack, fast corner, 5 % derate (logic, routed) | at least 0 |  | ns |  |  |  | not measured |
| Detailed-route DRC markers of the routed logic (logic, routed) | at most 0 |  | markers |  |  |  | not measured |
| Antenna violations of the routed logic (logic, routed) | at most 0 |  | nets |  |  |  | not measured |

## Commands

Set-up and the main job on a fresh machine (the lane at the typical corner: it prints the bits counted, the bit
errors, the latency and the energy per bit):

    make lane CORNER=tt

The tests:

    make test

`make bench BENCH=odt CORNER=tt` runs one bench at one corner; `make signoff` runs `signoff run` on each
configuration in signoff/. The Makefile netlists every xschem cell into build/xschem/ first and makes the Python
environment (.venv: numpy, scipy, matplotlib, pytest) if it is missing.

## Tools the project needs

ngspice, xschem and the SKY130 kit under $PDK_ROOT, Python 3 with venv, and `signoff`, the sign-off command of this
machine. `signoff run signoff/igmara.toml` judges every row of the specification; its last line is the verdict, and
only SIGNOFF PASS is signed off (SIGNOFF OPEN means that everything that failed is on signoff/pending, which CI
prints).

## Layout of the repository

- `cells/` xschem leaf cells (.sch and .sym), one block a file; `spice/igmara_rx.sp` the level above them.
- `fixture/` bench models (DRAM driver, channel, pads), not IP.
- `benches/` ngspice decks and the lane script; `benches/standin/` the behavioural models that the lane was first
  closed on (development only).
- `signoff/` the sign-off configuration, the locked limits (a copy, never edited) and the pending list.
- `docs/` datasheet, design notes, DFE budget and plots; `tests/` the project's tests, with `cases/` (inputs
  written here) and `fixtures/` (files from elsewhere).
