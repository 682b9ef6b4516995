v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -50 -40 50 -40 {}
L 4 -50 40 50 40 {}
L 4 -50 -40 -50 40 {}
L 4 50 -40 50 40 {}
T {@symname} -45 -35 0 0 0.15 0.15 {}
T {@name} -45 20 0 0 0.15 0.15 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
L 4 0 -60 0 -40 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
L 4 0 40 0 60 {}
B 5 -72.5 -12.5 -67.5 -7.5 {name=a dir=in}
L 4 -70 -10 -50 -10 {}
T {a} -45 -16 0 0 0.15 0.15 {}
B 5 -72.5 7.5 -67.5 12.5 {name=b dir=in}
L 4 -70 10 -50 10 {}
T {b} -45 4 0 0 0.15 0.15 {}
B 5 67.5 -2.5 72.5 2.5 {name=y dir=out}
L 4 50 0 70 0 {}
T {y} 45 -6 0 1 0.15 0.15 {}
