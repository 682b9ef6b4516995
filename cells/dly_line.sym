v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {dly_line} 25 -30 0 0 0.2 0.2 {}
L 4 20 -10 160 -10 {}
L 4 20 190 160 190 {}
L 4 20 -10 20 190 {}
L 4 160 -10 160 190 {}
B 5 -2.5 -2.5 2.5 2.5 {name=vdd dir=inout}
L 4 0 0 20 0 {}
T {vdd} 25 -6 0 0 0.2 0.2 {}
B 5 -2.5 17.5 2.5 22.5 {name=vss dir=inout}
L 4 0 20 20 20 {}
T {vss} 25 14 0 0 0.2 0.2 {}
B 5 -2.5 37.5 2.5 42.5 {name=in dir=in}
L 4 0 40 20 40 {}
T {in} 25 34 0 0 0.2 0.2 {}
B 5 -2.5 57.5 2.5 62.5 {name=out dir=out}
L 4 0 60 20 60 {}
T {out} 25 54 0 0 0.2 0.2 {}
B 5 -2.5 77.5 2.5 82.5 {name=code5 dir=in}
L 4 0 80 20 80 {}
T {code5} 25 74 0 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=code4 dir=in}
L 4 0 100 20 100 {}
T {code4} 25 94 0 0 0.2 0.2 {}
B 5 -2.5 117.5 2.5 122.5 {name=code3 dir=in}
L 4 0 120 20 120 {}
T {code3} 25 114 0 0 0.2 0.2 {}
B 5 -2.5 137.5 2.5 142.5 {name=code2 dir=in}
L 4 0 140 20 140 {}
T {code2} 25 134 0 0 0.2 0.2 {}
B 5 -2.5 157.5 2.5 162.5 {name=code1 dir=in}
L 4 0 160 20 160 {}
T {code1} 25 154 0 0 0.2 0.2 {}
B 5 -2.5 177.5 2.5 182.5 {name=code0 dir=in}
L 4 0 180 20 180 {}
T {code0} 25 174 0 0 0.2 0.2 {}
