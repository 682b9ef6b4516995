* model_pulse_far: the link's single-bit pulse response at the DQ pad, its far part (the model's pulse_v from 15 UI on)
* Needs cell odt after the kit models, .temp and the corner's vdd/vddq parameters, and the bench model
* fixture/dq_link.sp (the model's fit includes them, through the lane's Runner).
* What it is: benches/model_pulse.sp's DQ link alone (fixture/dq_link.sp, the same driver, pads and channel), the
* same stimulus at the same times (bit k occupies [0.1 ns + k UI, 0.1 ns + (k+1) UI); DQ low except for bit 25, a
* lone 1 from 12.6 ns, through the same 50 ohm), the DQ pad's ODT (the odt cell, enabled) and its 25 fF route
* (Cw_dq), run to the whole window's end. model/fit.py (pulse_from_runs) takes the pulse from 15 UI after the DQS
* crossing of benches/model_pulse.sp on (the two decks share the time axis) and checks it against that deck's record
* from 15 to 20 UI (within 0.1 mV, PULSE_STITCH_TOL_V, or the fit fails).
* Left out, and why (runs at tt through the fit's runner on the netlists of the clean-clone CI at 65ebc31, the
* extracted sampler, 2026-12-21, against benches/model_pulse.sp's circuit run to 136.7 ns in that CI, about 900 CPU s):
* - the four samplers: their clocked input load and kickback shape the pulse's main part, not its slow tail. With
*   this deck the pulse is within 78 uV of the whole circuit's from 4 UI after the crossing and within 8 uV from 15 to
*   20 UI (ss 6 uV, ff 33 uV); with the four samplers added on their vref ladder at code 28, clocks held static (clk
*   low, clkb high), it moved by at most 0.11 uV from 15 UI on and cost 73 CPU s against 2 s. The whole circuit's
*   record differs from this one by about +1 uV on average from 15 UI to the window's end: its baseline (dq before
*   the launch) still drifts by that much as the clocks' average kickback settles into the channel (dq's mean over
*   a clock period: -8.8, -3.5, -2.2, -1.5, -1.3 uV from 2.6 to 12.6 ns), which this deck, without clocks, has not:
*   that circuit with DQ held low (no lone 1) to 70 ns, read as the pulse is read, gave +0.4 to +1.0 uV on average
*   from 15 UI on (392 CPU s).
* - the DQS links and the strobe receiver: they do not load the DQ pad (the DQS crossing comes from
*   benches/model_pulse.sp).
* Time step: at most 50 ps, five times the near deck's 10 ps, where only the smooth tail is taken. Checked at tt
* against the same deck at 2 ps: within 1.2 uV from 15 UI on (10 ps: 0.3 uV); at 200 ps the run is unstable (the
* channel's lossless T line holds 100 ps of delay: steps longer than it are not usable). CPU: about 2 s a corner.
* End: 136.7 ns, model/fit.py's pulse_t_end(): the 240 UI window after the latest DQS crossing that the fit takes
* (PULSE_MAX_DELAY, 4 ns after the lone 1's launch), plus 0.1 ns.
* Output: wrdata pulse.txt with v(dq). No figure is printed here.
vvdd vdd 0 {vdd}
vvddq vddq 0 {vddq}
vvddq_dram vddq_dram 0 {vddq}
vvdd2 vdd2 0 {vdd}
vdin din_dq_s 0 pwl(0 0 12.57n 0 12.63n {vdd} 13.07n {vdd} 13.13n 0)
rdin din_dq_s din_dq 50
xl_dq vddq_dram vdd2 0 din_dq dq dq_link
* the pad: termination and route
vhi hi 0 {vdd}
rodt odt_en hi 1k
xodt_dq dq odt_en 0 odt
cw_dq dq 0 25f
.control
tran 2p 136.7n 0 50p
set wr_singlescale
set wr_vecnames
wrdata pulse.txt v(dq)
.endc
.end
