* odt bench: DC resistance of the enabled ODT from DQ to ground at the DQ high level
* The DQ high level of ground-terminated LVSTL is the 40 ohm pull-up into the 60 ohm ODT:
* 0.6 x VDDQ (0.36 V at tt). The source forces that level on the pad with en at vdd; the
* resistance is v(dq) / i. The same cell also reports its small-signal pad capacitance at
* 1 GHz (c_pad_ff), the load it adds to the 200 fF pad and ESD.
xdut dq en 0 odt
ven en 0 {vdd}
vdq dq 0 dc {0.6*vddq} ac 1
.control
op
let idq = -i(vdq)
if idq <= 0
  echo "odt bench: no current into the ODT"
  quit 1
end
let r = v(dq) / idq
echo "r_ohm = $&r"
ac lin 1 1e9 1e9
let cpad = 1e15 * imag(-i(vdq)) / (2 * 3.141592653589793 * 1e9)
let cpadr = real(cpad)
echo "c_pad_ff = $&cpadr"
.endc
.end
