* model_pulse: the link's single-bit pulse response at the samplers' dq input, its near part (the model's pulse_v,
* pulse_t0_s, with benches/model_pulse_far.sp)
* Needs cells odt, vref_ladder, sampler and dqs_rx after the kit models, .temp and the corner's vdd/vddq parameters,
* and the bench model fixture/dq_link.sp (the model's fit includes them, through the lane's Runner).
* Links: three fixture links (fixture/dq_link.sp: DRAM N-over-N LVSTL driver, 200 fF pads at both ends, 6 dB
* channel), for DQ, DQS_t and DQS_c, each driver's pre-driver input a source with 60 ps edges (0 to 100 %) through
* 50 ohm. Bit k occupies [0.1 ns + k UI, 0.1 ns + (k+1) UI); DQ is low except for bit 25 (a lone 1 from 12.6 ns).
* DQS is edge-aligned (an edge centred on every bit boundary from 0.6 ns on, DQS_t high in odd bits); as in
* benches/strobe_delay.sp, both DQS inputs sit at vdd/2 until 0.36 ns (no differential at the operating point, the
* channel starting near its settled mean: started from one line high and one low, the channel's slow skin-loss tail
* holds the pad duty cycle off 50 % for tens of ns).
* Receiver input, as spice/igmara_rx.sp connects it: the DQ pad carries the odt cell (enabled), the four samplers'
* dq inputs and the 25 fF dq route (Cw_dq); each DQS pad its odt cell, the 8 fF route (Cw_dqst, Cw_dqsc) and
* dqs_rx (its output loaded by 9 fF: the 5 fF route to the delay line, Cw_dqsck, and about 4 fF for the line's input
* inverter, MN0/MP0 0.84 / 1.68 um, which is left out with the rest of the strobe path). The samplers take vref from
* the vref_ladder cell at code 28 (code bits from the logic through 1 kohm; 25 fF route Cw_vref), DFE code 3 from
* the previous sampler's outputs (sampler 3 feeds sampler 0, as in the receiver), trims 16 (s = 0), cal low. Their
* clocks run: four 500 MHz phases 500 ps apart, each a PWL with 50 ps edges through its own kit inverter pair
* (N 1/P 2 then N 2/P 4, a clock-buffer output stage) loaded by 10 fF more (route); sampler k takes phase k as clk
* and phase k+2 as clkb. Each sampler output carries 3.5 fF (its srlatch input) and 5 fF of route besides the next sampler's DFE
* gate. The strobe path past dqs_rx, the latches and the demux are left out: they do not load the dq pad (the
* samplers' clocks here are not timed from DQS, which the pulse does not need).
* Output: wrdata pulse.txt with v(dq), v(dqs_t), v(dqs_c) and sampler 0's clock v(ck0). model/fit.py reads it: the
* DQS pad crossing at bit 25's leading boundary, and the pulse as v(dq)(t) less v(dq) at the same phase of the
* samplers' clocks before the lone 1's launch (10 ns earlier, or a whole number of 2 ns clock periods more where
* that falls after the launch: DQ settled low, the clocks' periodic kickback on dq taken out), from 1 UI before to
* 20 UI after that crossing. No figure is printed here.
* Near and far: the pulse's window runs to 240 UI after the crossing (the channel's skin-effect tail: at tt its
* cursors beyond 60 UI sum to about 7 mV, beyond 200 UI to under 1 mV). The clocked samplers' input load and
* kickback shape the pulse's main part only: benches/model_pulse_far.sp (the DQ link, its ODT and its route alone,
* no samplers and no DQS, 50 ps steps) gives the rest. model/fit.py (pulse_from_runs) takes this record to 15 UI after
* the crossing (PULSE_SPLIT_UI) and the far record from there, and fails when the two differ by more than 0.1 mV
* (PULSE_STITCH_TOL_V) anywhere from 15 to 20 UI (PULSE_OVERLAP_UI). Against this circuit run to the whole window's
* end (136.7 ns, the clean-clone CI at 65ebc31, 2026-12-21, the extracted sampler), the far deck's pulse is within
* 78 uV from 4 UI after the crossing at tt, and within 8 / 6 / 33 uV at tt / ss / ff from 15 to 20 UI; before 4 UI
* the two differ by up to 7.5 mV at tt (the samplers' load and kickback). That whole-window run cost about 900 CPU s
* at tt (17,548 time points at the 10 ps step); this deck 163 / 141 / 178 CPU s at tt / ss / ff (through the fit's
* runner on that CI's netlists, three runs at once) and 157 CPU s at tt in make model-params at e6c6d96.
* End: 26.7 ns, model/fit.py's pulse_near_t_end(): 20 UI (the split and the overlap) after the latest DQS crossing
* that the fit takes (PULSE_MAX_DELAY, 4 ns after the lone 1's launch), plus 0.1 ns, so that the record holds the
* near part for any link delay that the fit accepts (the window itself starts at the crossing measured in this run).
* The deck ended at 136.7 ns while it carried the whole 240 UI window, at 25.2 ns while the window was 17 UI, and at
* 22 ns before that (enough for a delay of about 0.9 ns; the project's channel: 0.58 ns).
vvdd vdd 0 {vdd}
vvddq vddq 0 {vddq}
vvddq_dram vddq_dram 0 {vddq}
vvdd2 vdd2 0 {vdd}
vdin din_dq_s 0 pwl(0 0 12.57n 0 12.63n {vdd} 13.07n {vdd} 13.13n 0)
rdin din_dq_s din_dq 50
vdqst0 din_dqst_s dqst1 pwl(0 {vdd/2} 0.36n {vdd/2} 0.4n 0)
vdqst1 dqst1 0 pulse(0 {vdd} 0.57n 60p 60p 440p 1n)
rdqst din_dqst_s din_dqst 50
vdqsc0 din_dqsc_s dqsc1 pwl(0 {vdd/2} 0.36n {vdd/2} 0.4n {vdd})
vdqsc1 dqsc1 0 pulse(0 {-vdd} 0.57n 60p 60p 440p 1n)
rdqsc din_dqsc_s din_dqsc 50
xl_dq vddq_dram vdd2 0 din_dq dq dq_link
xl_t vddq_dram vdd2 0 din_dqst dqs_t dq_link
xl_c vddq_dram vdd2 0 din_dqsc dqs_c dq_link
* pads: termination, routes, the strobe receiver
vhi hi 0 {vdd}
rodt odt_en hi 1k
xodt_dq dq odt_en 0 odt
xodt_t dqs_t odt_en 0 odt
xodt_c dqs_c odt_en 0 odt
cw_dq dq 0 25f
cw_dqst dqs_t 0 8f
cw_dqsc dqs_c 0 8f
xdqsrx vdd 0 dqs_t dqs_c dqs_ck dqs_rx
cl_dqsck dqs_ck 0 9f
* reference: vref_ladder at code 28 = 011100
rvr5 vr5 0 1k
rvr4 vr4 hi 1k
rvr3 vr3 hi 1k
rvr2 vr2 hi 1k
rvr1 vr1 0 1k
rvr0 vr0 0 1k
xvref vdd vddq 0 vr5 vr4 vr3 vr2 vr1 vr0 vref vref_ladder
cw_vref vref 0 25f
* clocks
.subckt ckdrv in out vdd
xn1 m in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xp1 m in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xn2 out m 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xp2 out m vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
cr out 0 10f
.ends
v0 p0i 0 pulse(0 {vdd} 0.975n 50p 50p 950p 2n)
v180 p180i 0 pulse({vdd} 0 0.975n 50p 50p 950p 2n)
v90 p90i 0 pulse(0 {vdd} 1.475n 50p 50p 950p 2n)
v270 p270i 0 pulse({vdd} 0 1.475n 50p 50p 950p 2n)
xc0 p0i ck0 vdd ckdrv
xc90 p90i ck90 vdd ckdrv
xc180 p180i ck180 vdd ckdrv
xc270 p270i ck270 vdd ckdrv
* four samplers with the direct DFE from the previous one: DFE code 3 (011), trims 10000
rdf2 df2 0 1k
rdf1 df1 hi 1k
rdf0 df0 hi 1k
rt4 t4 hi 1k
xs0 vdd 0 dq vref 0 ck0 ck180 o3p o3n df2 df1 df0 t4 0 0 0 0 o0p o0n sampler
xs1 vdd 0 dq vref 0 ck90 ck270 o0p o0n df2 df1 df0 t4 0 0 0 0 o1p o1n sampler
xs2 vdd 0 dq vref 0 ck180 ck0 o1p o1n df2 df1 df0 t4 0 0 0 0 o2p o2n sampler
xs3 vdd 0 dq vref 0 ck270 ck90 o2p o2n df2 df1 df0 t4 0 0 0 0 o3p o3n sampler
* the samplers' output routes (outp/outn to the srlatch and to the next sampler's DFE inputs): 5 fF each, the
* estimate that the sampler cell held before it was drawn (a drawn cell holds only its own wiring)
Cw_o0p o0p 0 5f
Cw_o0n o0n 0 5f
Cw_o1p o1p 0 5f
Cw_o1n o1n 0 5f
Cw_o2p o2p 0 5f
Cw_o2n o2n 0 5f
Cw_o3p o3p 0 5f
Cw_o3n o3n 0 5f
cl0p o0p 0 3.5f
cl0n o0n 0 3.5f
cl1p o1p 0 3.5f
cl1n o1n 0 3.5f
cl2p o2p 0 3.5f
cl2n o2n 0 3.5f
cl3p o3p 0 3.5f
cl3n o3n 0 3.5f
.control
tran 2p 26.7n 0 10p
set wr_singlescale
set wr_vecnames
wrdata pulse.txt v(dq) v(dqs_t) v(dqs_c) v(ck0)
.endc
.end
