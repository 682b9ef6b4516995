v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wn2=@wn2 wp2=@wp2"
template="name=x1 wn2=0.42 wp2=0.84"
}
V {}
S {}
E {}
L 4 -40 -50 40 -50 {}
L 4 -40 50 40 50 {}
L 4 -40 -50 -40 50 {}
L 4 40 -50 40 50 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
L 4 0 -70 0 -50 {}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
L 4 0 50 0 70 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=d dir=in}
L 4 -60 -20 -40 -20 {}
T {d} -36 -26 0 0 0.2 0.2 {}
B 5 -62.5 17.5 -57.5 22.5 {name=ck dir=in}
L 4 -60 20 -40 20 {}
L 4 -40 12 -30 20 {}
L 4 -30 20 -40 28 {}
B 5 -62.5 37.5 -57.5 42.5 {name=ckb dir=in}
L 4 -60 40 -40 40 {}
T {ckb} -36 32 0 0 0.15 0.15 {}
B 5 57.5 -22.5 62.5 -17.5 {name=q dir=out}
L 4 40 -20 60 -20 {}
T {q} 36 -26 0 1 0.2 0.2 {}
T {@name} -40 -66 0 0 0.2 0.2 {}
T {FF} -10 -10 0 0 0.2 0.2 {}
