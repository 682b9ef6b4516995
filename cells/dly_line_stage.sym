v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
L 4 -50 -40 -50 0 {}
L 4 -50 -40 -20 -20 {}
L 4 -50 0 -20 -20 {}
L 4 -60 -20 -50 -20 {}
L 4 -16 -20 10 -20 {}
L 4 10 -40 10 0 {}
L 4 10 -40 40 -20 {}
L 4 10 0 40 -20 {}
L 4 44 -20 60 -20 {}
L 4 0 -20 0 -70 {}
B 5 -42.5 -72.5 -37.5 -67.5 {name=vdd dir=inout}
L 4 -40 -70 -40 -50 {}
T {vdd} -36 -48 0 0 0.12 0.12 {}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
L 4 0 50 0 70 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=in dir=in}
L 4 -80 -20 -60 -20 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=mid dir=inout}
T {mid} 4 -48 0 0 0.12 0.12 {}
B 5 77.5 -22.5 82.5 -17.5 {name=out dir=out}
L 4 60 -20 80 -20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=c5 dir=in}
L 4 -80 20 -60 20 {}
T {c5} -56 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=c5b dir=in}
L 4 -80 40 -60 40 {}
T {c5b} -56 34 0 0 0.15 0.15 {}
T {+ 2 units} 4 10 0 0 0.15 0.15 {}
T {@name} 64 -66 0 0 0.2 0.2 {}
T {@symname} 64 34 0 0 0.15 0.15 {}
