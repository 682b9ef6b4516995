v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
T {@symname} -55 -35 0 0 0.15 0.15 {}
T {@name} -55 20 0 0 0.15 0.15 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
L 4 0 -60 0 -40 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
L 4 0 40 0 60 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=q dir=in}
L 4 -80 0 -60 0 {}
T {q} -55 -6 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=ph dir=out}
L 4 60 0 80 0 {}
T {ph} 55 -6 0 1 0.15 0.15 {}
