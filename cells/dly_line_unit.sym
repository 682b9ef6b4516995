v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 -40 40 40 40 {}
L 4 -40 -40 -40 40 {}
L 4 40 -40 40 40 {}
L 4 -10 -8 10 -8 {}
L 4 -10 -2 10 -2 {}
L 4 0 -40 0 -8 {}
L 4 0 -2 0 40 {}
B 5 -22.5 -62.5 -17.5 -57.5 {name=vdd dir=inout}
L 4 -20 -60 -20 -40 {}
T {vdd} -18 -38 0 0 0.15 0.15 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
L 4 0 40 0 60 {}
B 5 17.5 -62.5 22.5 -57.5 {name=n dir=inout}
L 4 20 -60 20 -40 {}
L 4 20 -40 0 -30 {}
T {n} 24 -38 0 0 0.15 0.15 {}
B 5 -62.5 7.5 -57.5 12.5 {name=c dir=in}
L 4 -60 10 -40 10 {}
T {c} -36 4 0 0 0.15 0.15 {}
B 5 -62.5 27.5 -57.5 32.5 {name=cb dir=in}
L 4 -60 30 -40 30 {}
T {cb} -36 22 0 0 0.15 0.15 {}
T {@name} 44 -40 0 0 0.2 0.2 {}
T {@symname} 44 24 0 0 0.15 0.15 {}
