* model_vref: vref at every code of the real vref_ladder, DC (the model's vref_v)
* Needs cell vref_ladder, after the kit models, .temp and the corner's vdd and vddq parameters.
* Part 1 of benches/vref_ladder.sp alone: code[5:0] as static CMOS levels, each bit driven by a kit inverter
* (N 0.42 / P 0.84, a logic output); an operating point at each code 0..63 prints vref_c{code}_mv. The four
* samplers' vref inputs are MOS gates and switch junctions: at DC they draw only leakage, so they are left out
* here (benches/vref_ladder.sp loads vref with them and reads the same DC values with its clocks static); the
* kickback of the clocked samplers is a transient effect that benches/vref_ladder.sp measures (about 1 mV peak
* to peak, a mean shift of a few tenths of a mV) and the model does not carry. reltol 1e-5 for the operating
* points (the default left up to 0.1 mV of error on vref: docs/notes/odt_vref_demux.md).
vsup vdd 0 {vdd}
vq vddq 0 {vddq}
xdut vdd vddq 0 c5 c4 c3 c2 c1 c0 vref vref_ladder
cw_vref vref 0 25f
vcb0 cb0 0 dc 0
vcb1 cb1 0 dc 0
vcb2 cb2 0 dc 0
vcb3 cb3 0 dc 0
vcb4 cb4 0 dc 0
vcb5 cb5 0 dc 0
xi0n c0 cb0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xi0p c0 cb0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
xi1n c1 cb1 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xi1p c1 cb1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
xi2n c2 cb2 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xi2p c2 cb2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
xi3n c3 cb3 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xi3p c3 cb3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
xi4n c4 cb4 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xi4p c4 cb4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
xi5n c5 cb5 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xi5p c5 cb5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
.control
save vref vdd
option reltol=1e-5
op
let vd = v(vdd)
set vdv = "$&vd"
set cc = 0
repeat 64
  let c = $cc
  let k = 0
  while k lt 6
    let bit = floor(c / 2^k) - 2 * floor(c / 2^(k + 1))
    let lev = $vdv * (1 - bit)
    if k = 0
      alter vcb0 dc = $&lev
    end
    if k = 1
      alter vcb1 dc = $&lev
    end
    if k = 2
      alter vcb2 dc = $&lev
    end
    if k = 3
      alter vcb3 dc = $&lev
    end
    if k = 4
      alter vcb4 dc = $&lev
    end
    if k = 5
      alter vcb5 dc = $&lev
    end
    let k = k + 1
  end
  op
  let vr_mv = 1e3 * v(vref)
  echo "vref_c{$cc}_mv = $&vr_mv"
  let cn = c + 1
  set cc = "$&cn"
end
.endc
.end
