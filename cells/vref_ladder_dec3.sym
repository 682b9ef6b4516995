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
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
L 4 0 -70 0 -50 {}
T {vdd} 4 -48 0 0 0.2 0.2 {}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
L 4 0 50 0 70 {}
T {vss} 4 34 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=a[2:0] dir=in}
L 4 -80 0 -60 0 {}
T {a[2:0]} -56 -6 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=y[7:0] dir=out}
L 4 60 0 80 0 {}
T {y[7:0]} 56 -6 0 1 0.2 0.2 {}
T {3 to 8} -20 20 0 0 0.2 0.2 {}
T {@name} -60 -66 0 0 0.2 0.2 {}
