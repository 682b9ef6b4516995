* dram_driver bench: the DRAM LVSTL driver's pull-up and pull-down impedance, and its edges
*
* vddq from the corner ({vddq}); vdd2 is the 1.8 V core supply ({vdd}), see fixture/dram_drv.sp.
* Pull-up: din high, out loaded by a 60 ohm resistor to ground (the receiver's ODT), so the output
*   sits at the LVSTL high level (0.36 V at the typical corner):
*   ron_pu_ohm = (vddq - v(out)) / i,  i = v(out) / 60.
* Pull-down: din low, out loaded by 60 ohm to the LVSTL high level (0.6*vddq, 0.36 V at tt), the
*   level the line holds when the pull-down turns on; the output then sits at a low level (about 0.14 V):
*   ron_pd_ohm = v(out) / i,  i = (0.6*vddq - v(out)) / 60.
* Edges: a third driver drives 200 fF of pad capacitance and 60 ohm to ground (no channel); din is a
*   CMOS step of 50 ps edges through 100 ohm. Printed: 20-80 % rise and fall times at out, and the
*   delays from din's 50 % crossing to out's 50 % crossing for both edges.
.include fixture/dram_drv.sp
.include fixture/pad_cap.sp
.param vhi = {0.6*vddq}
vq  vddq 0 {vddq}
vd2 vdd2 0 {vdd}
vhi nhi 0 {vhi}
vdh dinh 0 {vdd}
* pull-up on, against 60 ohm to ground
xpu vddq vdd2 0 dinh opu dram_drv
rpu opu 0 60
* pull-down on, against 60 ohm to the high level
xpd vddq vdd2 0 0 opd dram_drv
rpd opd nhi 60
* edges
vstim stim 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0)
rstim stim dint 100
xtr vddq vdd2 0 dint otr dram_drv
xpc otr 0 pad_cap
rtr otr 0 60
.control
op
let voh = v(opu)
let vol = v(opd)
let ron_pu = (v(vddq) - v(opu)) / (v(opu)/60)
let ron_pd = v(opd) / ((v(nhi) - v(opd))/60)
echo "voh_v = $&voh"
echo "vol_v = $&vol"
echo "ron_pu_ohm = $&ron_pu"
echo "ron_pd_ohm = $&ron_pd"
* out's levels for the edges: 20/50/80 % of the high level (the low level into 60 ohm to ground is 0)
let v20 = 0.2*voh
let v50 = 0.5*voh
let v80 = 0.8*voh
let vd50 = 0.5*v(vdd2)
* control variables carry the levels into the transient's plot
set v20 = "$&v20"
set v50 = "$&v50"
set v80 = "$&v80"
set vd50 = "$&vd50"
tran 1p 5n
meas tran tr20 when v(otr)=$v20 rise=1
meas tran tr80 when v(otr)=$v80 rise=1
meas tran tf80 when v(otr)=$v80 fall=1
meas tran tf20 when v(otr)=$v20 fall=1
meas tran td_r trig v(dint) val=$vd50 rise=1 targ v(otr) val=$v50 rise=1
meas tran td_f trig v(dint) val=$vd50 fall=1 targ v(otr) val=$v50 fall=1
let rise_ps = (tr80 - tr20)*1e12
let fall_ps = (tf20 - tf80)*1e12
let dly_rise_ps = td_r*1e12
let dly_fall_ps = td_f*1e12
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "dly_rise_ps = $&dly_rise_ps"
echo "dly_fall_ps = $&dly_fall_ps"
.endc
.end
