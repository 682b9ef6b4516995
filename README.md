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

RESULTS_TABLE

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
