* model_pulse: the link's single-bit pulse response at the samplers' dq input (the model's pulse_v, pulse_t0_s)
* Needs every leaf cell of spice/igmara_rx.sp (the receiver) after the kit models, .temp and the corner's vdd/vddq
* parameters, and the bench models fixture/dq_link.sp and the level spice/igmara_rx.sp (the model's fit includes
* them, through the lane's Runner, as the lane's own decks do).
* Set-up as the lane's: three fixture links (fixture/dq_link.sp: DRAM N-over-N LVSTL driver, 200 fF pads at both
* ends, 6 dB channel), for DQ, DQS_t and DQS_c, into the receiver igmara_rx (spice/igmara_rx.sp: the odt cells, the
* four samplers' dq inputs with their clocks running from the real strobe path, the 25 fF dq route, the strobe
* path, latches and demux), each driver's pre-driver input a source with 60 ps edges (0 to 100 %) through 50 ohm.
* Bit k occupies [0.1 ns + k UI, 0.1 ns + (k+1) UI); DQS is edge-aligned (an edge centred on every bit boundary,
* DQS_t high in even bits) from t = 0; DQ is low except for bit 32 (a lone 1 from 16.1 ns). Codes, static through
* 1 kohm (the logic's drivers): vref code 28, delay code 0, DFE code 3, trims 16 (s = 0), odt on, cal low; rstb
* released at 6 ns (as the lane: the divider starts after the first strobe pulses). The demux's word outputs carry
* the logic's inputs (5 fF each, 10 fF on wclk).
* Output: wrdata pulse.txt with v(dq), v(dqs_t), v(dqs_c) and sampler 0's clock pin v(xrx.ck0). model/fit.py reads
* it: the DQS pad crossing at bit 32's leading boundary, and the pulse as v(dq)(t) - v(dq)(t - 6 ns) (the same
* phase of the samplers' clocks three periods earlier, DQ settled low: the clocks' periodic kickback on dq is
* taken out) from 1 UI before to 9 UI after that crossing. No figure is printed here.
vvdd vdd 0 {vdd}
vvddq vddq 0 {vddq}
vvddq_dram vddq_dram 0 {vddq}
vvdd2 vdd2 0 {vdd}
vdin din_dq_s 0 pwl(0 0 16.07n 0 16.13n {vdd} 16.57n {vdd} 16.63n 0)
rdin din_dq_s din_dq 50
vdqst din_dqst_s 0 pulse({vdd} 0 0.57n 60p 60p 440p 1n)
rdqst din_dqst_s din_dqst 50
vdqsc din_dqsc_s 0 pulse(0 {vdd} 0.57n 60p 60p 440p 1n)
rdqsc din_dqsc_s din_dqsc 50
xl_dq vddq_dram vdd2 0 din_dq dq dq_link
xl_t vddq_dram vdd2 0 din_dqst dqs_t dq_link
xl_c vddq_dram vdd2 0 din_dqsc dqs_c dq_link
* code levels from the logic (1 kohm each): vref 28 = 011100, delay 0, DFE 3 = 011, trims 10000
vhi hi 0 {vdd}
rodt odt_en hi 1k
rcal cal 0 1k
rvr5 vr5 0 1k
rvr4 vr4 hi 1k
rvr3 vr3 hi 1k
rvr2 vr2 hi 1k
rvr1 vr1 0 1k
rvr0 vr0 0 1k
rdl5 dl5 0 1k
rdl4 dl4 0 1k
rdl3 dl3 0 1k
rdl2 dl2 0 1k
rdl1 dl1 0 1k
rdl0 dl0 0 1k
rdf2 df2 0 1k
rdf1 df1 hi 1k
rdf0 df0 hi 1k
rta4 ta4 hi 1k
rta3 ta3 0 1k
rta2 ta2 0 1k
rta1 ta1 0 1k
rta0 ta0 0 1k
rtb4 tb4 hi 1k
rtb3 tb3 0 1k
rtb2 tb2 0 1k
rtb1 tb1 0 1k
rtb0 tb0 0 1k
rtc4 tc4 hi 1k
rtc3 tc3 0 1k
rtc2 tc2 0 1k
rtc1 tc1 0 1k
rtc0 tc0 0 1k
rtd4 td4 hi 1k
rtd3 td3 0 1k
rtd2 td2 0 1k
rtd1 td1 0 1k
rtd0 td0 0 1k
vrstb rstb_s 0 pwl(0 0 6n 0 6.1n {vdd})
rrstb rstb_s rstb 1k
xrx vdd vddq 0 dq dqs_t dqs_c odt_en rstb cal vr5 vr4 vr3 vr2 vr1 vr0 dl5 dl4 dl3 dl2 dl1 dl0
+ df2 df1 df0 ta4 ta3 ta2 ta1 ta0 tb4 tb3 tb2 tb1 tb0 tc4 tc3 tc2 tc1 tc0 td4 td3 td2 td1 td0
+ w7 w6 w5 w4 w3 w2 w1 w0 wclk igmara_rx
cl_w7 w7 0 5f
cl_w6 w6 0 5f
cl_w5 w5 0 5f
cl_w4 w4 0 5f
cl_w3 w3 0 5f
cl_w2 w2 0 5f
cl_w1 w1 0 5f
cl_w0 w0 0 5f
cl_wclk wclk 0 10f
.control
tran 2p 21.5n 0 10p
set wr_singlescale
set wr_vecnames
wrdata pulse.txt v(dq) v(dqs_t) v(dqs_c) v(xrx.ck0)
.endc
.end
