v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 -80 100 80 100 {}
L 4 -80 -100 -80 100 {}
L 4 80 -100 80 100 {}
T {@symname} -70 -95 0 0 0.2 0.2 {}
T {@name} -70 -80 0 0 0.2 0.2 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
L 4 0 -120 0 -100 {}
T {vdd} 5 -95 0 0 0.15 0.15 {}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
L 4 0 100 0 120 {}
T {vss} 5 85 0 0 0.15 0.15 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=d dir=in}
L 4 -100 -60 -80 -60 {}
T {d} -75 -66 0 0 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=c dir=in}
L 4 -100 -40 -80 -40 {}
T {c} -75 -46 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=cb dir=in}
L 4 -100 -20 -80 -20 {}
T {cb} -75 -26 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=gmn dir=in}
L 4 -100 20 -80 20 {}
T {gmn} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=gmp dir=in}
L 4 -100 40 -80 40 {}
T {gmp} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=gsn dir=in}
L 4 -100 60 -80 60 {}
T {gsn} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=gsp dir=in}
L 4 -100 80 -80 80 {}
T {gsp} -75 74 0 0 0.15 0.15 {}
B 5 97.5 -62.5 102.5 -57.5 {name=q dir=out}
L 4 80 -60 100 -60 {}
T {q} 75 -66 0 1 0.15 0.15 {}
B 5 97.5 -22.5 102.5 -17.5 {name=m dir=out}
L 4 80 -20 100 -20 {}
T {m} 75 -26 0 1 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=mc dir=out}
L 4 80 0 100 0 {}
T {mc} 75 -6 0 1 0.15 0.15 {}
