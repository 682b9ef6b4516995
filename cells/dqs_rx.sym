v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {dqs_rx} 25 -30 0 0 0.2 0.2 {}
L 4 20 -10 160 -10 {}
L 4 20 90 160 90 {}
L 4 20 -10 20 90 {}
L 4 160 -10 160 90 {}
B 5 -2.5 -2.5 2.5 2.5 {name=vdd dir=inout}
L 4 0 0 20 0 {}
T {vdd} 25 -6 0 0 0.2 0.2 {}
B 5 -2.5 17.5 2.5 22.5 {name=vss dir=inout}
L 4 0 20 20 20 {}
T {vss} 25 14 0 0 0.2 0.2 {}
B 5 -2.5 37.5 2.5 42.5 {name=inp dir=in}
L 4 0 40 20 40 {}
T {inp} 25 34 0 0 0.2 0.2 {}
B 5 -2.5 57.5 2.5 62.5 {name=inn dir=in}
L 4 0 60 20 60 {}
T {inn} 25 54 0 0 0.2 0.2 {}
B 5 -2.5 77.5 2.5 82.5 {name=out dir=out}
L 4 0 80 20 80 {}
T {out} 25 74 0 0 0.2 0.2 {}
