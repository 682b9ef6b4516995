* igmara_rx: the Igmara read DQ slice, the level above the leaf cells (hand-written SPICE).
*
* Topology (blocks.md order): DQ pad -> odt and the four samplers' dq inputs; vref_ladder (6 b from VDDQ) -> the
* samplers' vref inputs; DQS_t/DQS_c pads -> odt each -> dqs_rx -> dly_line (dly_code) -> div4ph -> one clkbuf a
* phase. Sampler k takes phase k as clk and phase k+2 as clkb; its outp/outn set srlatch k and feed sampler k+1's
* DFE inputs (sampler 3 feeds sampler 0). srlatch k's q is demux12's d[k]; demux12 retimes them on ph0/ph180 and
* hands an 8-bit word with wclk (250 MHz) to the logic.
*
* Estimated wire loads (plain capacitors, the only ones at this level; each is a route, not a device):
*   Cw_dq    DQ from the pad to four samplers and the odt: ~150 um of metal2 at ~0.15 fF/um = 25 fF
*   Cw_vref  vref from the ladder to four samplers: ~150 um at ~0.15 fF/um = 25 fF (the route's one estimate:
*            cells/vref_ladder.sch holds no wire load of its own)
*   Cw_dqs*  pad to odt and dqs_rx: ~50 um each = 8 fF
*   Cw_dqsck dqs_rx out to dly_line in: ~30 um = 5 fF. The floorplan that these estimates assume puts the strobe
*            path in one column from the DQS pads: odt, dqs_rx (about 40 x 25 um), dly_line (its input inverter at
*            the end next to dqs_rx), div4ph, the clkbufs. dqs_rx's output stage is on its side away from the pads,
*            so the route crosses about half of dqs_rx's 40 um and the spacing to the line's input, as Cw_ckdly
*            crosses from the line's output to div4ph (the first 5 um inside dqs_rx are its own Cw_out)
*   Cw_ckdly dly_line out to div4ph: ~30 um = 5 fF
*   Cw_ph*   div4ph phase to its clkbuf: ~30 um = 5 fF each
*   Cw_o*    each sampler's outp and outn to its srlatch and the next sampler's DFE inputs: 5 fF (the estimate
*            moved out of the drawn sampler, which holds only its own wiring)
*   (clkbuf outputs and the demux's own nets carry their wire estimates inside their cells.)
*
* Dummy clock loads: demux12 hangs on ck0 and ck180 only, so ck90 and ck270 get an equal gate load: kit MOS
* gates with source, drain and body on their rail (Xdn*/Xdp*, nfet and pfet 6 x 1.68 um, L 0.15). Sized on
* benches/div4ph.sp at tt with these devices in place of its 22 fF dummy: largest phase-spacing error at the
* clkbuf outputs 6.0 ps with no dummy, 2.2 ps with 4 x 1.68 um (demux12's own 6.72 um of clock gates),
* 0.3 ps with 6 x 1.68 um, 1.7 ps with 8 x 1.68 um (the transmission gates' junctions add to their gates).
*
* Ports: supplies, the three pads, the codes that the logic drives (static levels), and the word to the logic.
.subckt igmara_rx vdd vddq vss dq dqs_t dqs_c odt_en rstb cal
+ vr5 vr4 vr3 vr2 vr1 vr0 dl5 dl4 dl3 dl2 dl1 dl0 df2 df1 df0
+ ta4 ta3 ta2 ta1 ta0 tb4 tb3 tb2 tb1 tb0 tc4 tc3 tc2 tc1 tc0 td4 td3 td2 td1 td0
+ w7 w6 w5 w4 w3 w2 w1 w0 wclk
* termination
xodt_dq dq odt_en vss odt
xodt_t dqs_t odt_en vss odt
xodt_c dqs_c odt_en vss odt
* reference
xvref vdd vddq vss vr5 vr4 vr3 vr2 vr1 vr0 vref vref_ladder
* strobe path
xdqsrx vdd vss dqs_t dqs_c dqs_ck dqs_rx
xdly vdd vss dqs_ck ck_dly dl5 dl4 dl3 dl2 dl1 dl0 dly_line
xdiv vdd vss ck_dly rstb p0 p90 p180 p270 div4ph
xcb0 vdd vss p0 ck0 clkbuf
xcb1 vdd vss p90 ck90 clkbuf
xcb2 vdd vss p180 ck180 clkbuf
xcb3 vdd vss p270 ck270 clkbuf
* four quarter-rate samplers with the direct DFE from the previous one
xs0 vdd vss dq vref cal ck0 ck180 o3p o3n df2 df1 df0 ta4 ta3 ta2 ta1 ta0 o0p o0n sampler
xs1 vdd vss dq vref cal ck90 ck270 o0p o0n df2 df1 df0 tb4 tb3 tb2 tb1 tb0 o1p o1n sampler
xs2 vdd vss dq vref cal ck180 ck0 o1p o1n df2 df1 df0 tc4 tc3 tc2 tc1 tc0 o2p o2n sampler
xs3 vdd vss dq vref cal ck270 ck90 o2p o2n df2 df1 df0 td4 td3 td2 td1 td0 o3p o3n sampler
* the samplers' output routes (outp/outn to the srlatch and to the next sampler's DFE inputs): 5 fF each, the
* estimate that the sampler cell held before it was drawn (a drawn cell holds only its own wiring)
Cw_o0p o0p vss 5f
Cw_o0n o0n vss 5f
Cw_o1p o1p vss 5f
Cw_o1n o1n vss 5f
Cw_o2p o2p vss 5f
Cw_o2n o2n vss 5f
Cw_o3p o3p vss 5f
Cw_o3n o3n vss 5f
* hold each decision through its sampler's reset
xl0 vdd vss o0p o0n q0 qb0 srlatch
xl1 vdd vss o1p o1n q1 qb1 srlatch
xl2 vdd vss o2p o2n q2 qb2 srlatch
xl3 vdd vss o3p o3n q3 qb3 srlatch
* retime and 1:2 demux to the 8-bit word
xdmx vdd vss q3 q2 q1 q0 ck0 ck180 w7 w6 w5 w4 w3 w2 w1 w0 wclk demux12
* dummy clock loads on ck90 and ck270, matching demux12's clock inputs on ck0 and ck180
Xdn90 vss ck90 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 m=6 ad=0 as=0 pd=0 ps=0
Xdp90 vdd ck90 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 m=6 ad=0 as=0 pd=0 ps=0
Xdn270 vss ck270 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 m=6 ad=0 as=0 pd=0 ps=0
Xdp270 vdd ck270 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 m=6 ad=0 as=0 pd=0 ps=0
* estimated wire loads
Cw_dq dq vss 25f
Cw_vref vref vss 25f
Cw_dqst dqs_t vss 8f
Cw_dqsc dqs_c vss 8f
Cw_dqsck dqs_ck vss 5f
Cw_ckdly ck_dly vss 5f
Cw_p0 p0 vss 5f
Cw_p90 p90 vss 5f
Cw_p180 p180 vss 5f
Cw_p270 p270 vss 5f
.ends igmara_rx
