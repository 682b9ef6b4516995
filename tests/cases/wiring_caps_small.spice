* A small extracted netlist for tests/test_wiring_caps.py, in the form that signoff extract writes
* (build/extracted/sampler.spice). Known totals (fF): dip 2.25, din_ 1.25, xp 1.00, xn 0.50, tail 1.50,
* vss 3.00, vdd 0.80; all the capacitors once 5.75.
.subckt sampler vdd vss dq vref
X0 dip din tail vdd sky130_fd_pr__pfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.3
X1 din_ dinr tail vdd sky130_fd_pr__pfet_01v8 ad=0.435 pd=3.29
+ as=0.435 ps=3.29 w=3 l=0.3
X2 xp xn yp vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15
Cw0 dip vss 1.5e-15
Cw1 dip din_ 2.5e-16
Cw2 din_
+ vss 1.0f
Cw3 dip tail 0.5fF
Cw4 xp xn 0.2f
Cw5 xp vdd 8e-16
Cw6 xn vss 3.0e-16
Cw7 tail tail 1e-15
Cw8 vss vss 0.2e-15
.ends sampler
