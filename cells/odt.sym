v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 20 -10 140 -10 {}
L 4 20 70 140 70 {}
L 4 20 -10 20 70 {}
L 4 140 -10 140 70 {}
B 5 -2.5 -2.5 2.5 2.5 {name=pad dir=inout}
L 4 0 0 20 0 {}
T {pad} 25 -6 0 0 0.2 0.2 {}
B 5 -2.5 17.5 2.5 22.5 {name=en dir=in}
L 4 0 20 20 20 {}
T {en} 25 14 0 0 0.2 0.2 {}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
L 4 0 40 20 40 {}
T {vss} 25 34 0 0 0.2 0.2 {}
