* model_levels: the DC levels at the samplers' dq input with the DRAM driver held high and held low (the model's
* high_v and low_v)
* Needs cell odt, after the kit models, .temp and the corner's vdd/vddq parameters, and the bench model
* fixture/dq_link.sp (the model's fit includes it, through the lane's Runner).
* The link (fixture/dq_link.sp: DRAM N-over-N LVSTL driver, 200 fF pads at both ends, 6 dB channel) into the pad,
* terminated by the odt cell (enabled). At DC the samplers' dq inputs (gates and the cal switches' junctions) draw
* no current, so the pad's level is the samplers' level. The driver's pre-driver input is a static level (0 or
* vdd2 = vdd, through 50 ohm).
vvdd vdd 0 {vdd}
vvddq_dram vddq_dram 0 {vddq}
vvdd2 vdd2 0 {vdd}
vdin din_s 0 {vdd}
rdin din_s din 50
xl vddq_dram vdd2 0 din pad dq_link
xodt pad en 0 odt
ven en 0 {vdd}
.control
op
let vh = 1000 * v(pad)
echo "pad_high_mv = $&vh"
alter vdin dc = 0
op
let vl = 1000 * v(pad)
echo "pad_low_mv = $&vl"
.endc
.end
