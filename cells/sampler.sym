v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {sampler} 25 -30 0 0 0.2 0.2 {}
L 4 20 -10 160 -10 {}
L 4 20 370 160 370 {}
L 4 20 -10 20 370 {}
L 4 160 -10 160 370 {}
B 5 -2.5 -2.5 2.5 2.5 {name=vdd dir=inout}
L 4 0 0 20 0 {}
T {vdd} 25 -6 0 0 0.2 0.2 {}
B 5 -2.5 17.5 2.5 22.5 {name=vss dir=inout}
L 4 0 20 20 20 {}
T {vss} 25 14 0 0 0.2 0.2 {}
B 5 -2.5 37.5 2.5 42.5 {name=dq dir=in}
L 4 0 40 20 40 {}
T {dq} 25 34 0 0 0.2 0.2 {}
B 5 -2.5 57.5 2.5 62.5 {name=vref dir=in}
L 4 0 60 20 60 {}
T {vref} 25 54 0 0 0.2 0.2 {}
B 5 -2.5 77.5 2.5 82.5 {name=cal dir=in}
L 4 0 80 20 80 {}
T {cal} 25 74 0 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=clk dir=in}
L 4 0 100 20 100 {}
T {clk} 25 94 0 0 0.2 0.2 {}
B 5 -2.5 117.5 2.5 122.5 {name=clkb dir=in}
L 4 0 120 20 120 {}
T {clkb} 25 114 0 0 0.2 0.2 {}
B 5 -2.5 137.5 2.5 142.5 {name=dfep dir=in}
L 4 0 140 20 140 {}
T {dfep} 25 134 0 0 0.2 0.2 {}
B 5 -2.5 157.5 2.5 162.5 {name=dfen dir=in}
L 4 0 160 20 160 {}
T {dfen} 25 154 0 0 0.2 0.2 {}
B 5 -2.5 177.5 2.5 182.5 {name=dfe2 dir=in}
L 4 0 180 20 180 {}
T {dfe2} 25 174 0 0 0.2 0.2 {}
B 5 -2.5 197.5 2.5 202.5 {name=dfe1 dir=in}
L 4 0 200 20 200 {}
T {dfe1} 25 194 0 0 0.2 0.2 {}
B 5 -2.5 217.5 2.5 222.5 {name=dfe0 dir=in}
L 4 0 220 20 220 {}
T {dfe0} 25 214 0 0 0.2 0.2 {}
B 5 -2.5 237.5 2.5 242.5 {name=trim4 dir=in}
L 4 0 240 20 240 {}
T {trim4} 25 234 0 0 0.2 0.2 {}
B 5 -2.5 257.5 2.5 262.5 {name=trim3 dir=in}
L 4 0 260 20 260 {}
T {trim3} 25 254 0 0 0.2 0.2 {}
B 5 -2.5 277.5 2.5 282.5 {name=trim2 dir=in}
L 4 0 280 20 280 {}
T {trim2} 25 274 0 0 0.2 0.2 {}
B 5 -2.5 297.5 2.5 302.5 {name=trim1 dir=in}
L 4 0 300 20 300 {}
T {trim1} 25 294 0 0 0.2 0.2 {}
B 5 -2.5 317.5 2.5 322.5 {name=trim0 dir=in}
L 4 0 320 20 320 {}
T {trim0} 25 314 0 0 0.2 0.2 {}
B 5 -2.5 337.5 2.5 342.5 {name=outp dir=out}
L 4 0 340 20 340 {}
T {outp} 25 334 0 0 0.2 0.2 {}
B 5 -2.5 357.5 2.5 362.5 {name=outn dir=out}
L 4 0 360 20 360 {}
T {outn} 25 354 0 0 0.2 0.2 {}
