* Stand-ins for the cells of benches/sampler_offset.sp, for tests/test_sampler_offset.py (written for this project):
* ideal behavioural samplers whose thresholds are known, so that the deck's control section (its trim search, its
* threshold searches, its figures) can be checked against answers worked out by hand. Not a model of the real
* cells: no kit, no timing beyond what the deck's stops need.
*
* sampler: pins as cells/sampler.sch. At clk's rise it decides 1 when its input exceeds its threshold, holds the
* decision on outp (outn its complement) while clk is high, and both outputs are low while clk is low.
* Input: dq - vref with cal low, 0 with cal high (both inputs on vref). Threshold (V):
*   cal low:  o  + h (previous sampler's outp high, dfep) or o - h (low), + g * s, + m or - m (own last decision 1 or 0)
*   cal high: oc + g * s, + m or - m (own last decision; the DFE off)
* s: the trim pins' signed value (trim4 high: +magnitude, low: -magnitude; magnitude = 8 trim3 + 4 trim2 + 2 trim1
* + trim0). stuck = 1: outp never rises (a sampler that never decides 1).
.subckt sampler vdd vss dq vref cal clk clkb dfep dfen dfe2 dfe1 dfe0 trim4 trim3 trim2 trim1 trim0 outp outn
+ o=0 oc=0 g=2m h=0 m=0 stuck=0
bsv sv vss v = ((v(trim4) > 0.9) ? 1 : -1) * (8 * (v(trim3) > 0.9) + 4 * (v(trim2) > 0.9) + 2 * (v(trim1) > 0.9) + (v(trim0) > 0.9))
bth th vss v = ((v(cal) > 0.9) ? oc : (o + h * ((v(dfep) > 0.9) ? 1 : -1))) + g * v(sv) + m * ((v(prev) > 0.9) ? 1 : -1)
bin vin vss v = (v(cal) > 0.9) ? 0 : (v(dq) - v(vref))
bcmp cmp vss v = 0.9 + 0.9 * tanh((v(vin) - v(th)) / 10u) - 0.9 * stuck * (1 + tanh((v(vin) - v(th)) / 10u))
* track while clk is low, hold while it is high; prev takes the held decision while clk is high and keeps it while
* clk is low, through a buffer (the switch into hold opens below the level at which the switch into prev closes)
s1 cmp hold vdd clk swlo
ch hold vss 10f
bhb hb vss v = v(hold)
s2 hb prev clk vss swhi
cp prev vss 10f
bop outp vss v = 1.8 * (0.5 + 0.5 * tanh((v(hold) - 0.9) * 50)) * (0.5 + 0.5 * tanh((v(clk) - 0.9) * 50))
bon outn vss v = 1.8 * (0.5 - 0.5 * tanh((v(hold) - 0.9) * 50)) * (0.5 + 0.5 * tanh((v(clk) - 0.9) * 50))
.model swlo sw vt=1.2 vh=0.02 ron=100 roff=1e12
.model swhi sw vt=1.2 vh=0.02 ron=100 roff=1e12
.ends
* clkbuf: a non-inverting buffer with 150 ps of delay (a matched lossless line), so that the clock pin's edge
* comes about 180 ps after the deck's source edge, as the real cells' 190..240 ps, where dq has settled
.subckt clkbuf vdd vss in out
b1 o1 vss v = 0.9 + 0.9 * tanh((v(in) - 0.9) * 20)
r1 o1 o2 50
t1 o2 vss o3 vss z0=50 td=150p
r2 o3 vss 50
b2 out vss v = 0.9 + 0.9 * tanh((2 * v(o3) - 0.9) * 20)
.ends
* vref_ladder: 177.4 mV (the ladder's code-28 level at tt) through 3 kohm
.subckt vref_ladder vdd vddq vss c5 c4 c3 c2 c1 c0 vref
vt t vss 0.1774
rt t vref 3k
.ends
* srlatch: loads only (the deck reads the samplers' outp)
.subckt srlatch vdd vss s r q qb
cs s vss 1f
cr r vss 1f
rq q vss 10k
rqb qb vss 10k
.ends
* the kit's transistors in the deck's clock drivers and loads: level-1 devices
.subckt sky130_fd_pr__nfet_01v8 d g s b L=0.15 W=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0
m1 d g s b nstd l={L * 1e-6} w={W * 1e-6}
.model nstd nmos level=1 vto=0.5 kp=300u
.ends
.subckt sky130_fd_pr__pfet_01v8 d g s b L=0.15 W=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0
m1 d g s b pstd l={L * 1e-6} w={W * 1e-6}
.model pstd pmos level=1 vto=-0.5 kp=120u
.ends
