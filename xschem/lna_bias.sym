v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 97.5 -122.5 102.5 -117.5 {name=pb_inv dir=out}
B 5 97.5 -82.5 102.5 -77.5 {name=pb_a dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=pb_b dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=vcasn dir=out}
B 5 97.5 37.5 102.5 42.5 {name=vcasp dir=out}
B 5 97.5 77.5 102.5 82.5 {name=sense_a dir=in}
B 5 97.5 117.5 102.5 122.5 {name=sense_b dir=in}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
L 4 80 -120 100 -120 {}
T {pb_inv} 75 -126 0 1 0.2 0.2 {}
L 4 80 -80 100 -80 {}
T {pb_a} 75 -86 0 1 0.2 0.2 {}
L 4 80 -40 100 -40 {}
T {pb_b} 75 -46 0 1 0.2 0.2 {}
L 4 80 0 100 0 {}
T {vcasn} 75 -6 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
T {vcasp} 75 34 0 1 0.2 0.2 {}
L 4 80 80 100 80 {}
T {sense_a} 75 74 0 1 0.2 0.2 {}
L 4 80 120 100 120 {}
T {sense_b} 75 114 0 1 0.2 0.2 {}
L 4 0 -160 0 -140 {}
T {vdd} 5 -138 0 0 0.2 0.2 {}
L 4 0 140 0 160 {}
T {vss} 5 124 0 0 0.2 0.2 {}
L 4 -80 -140 80 -140 {}
L 4 -80 140 80 140 {}
L 4 -80 -140 -80 140 {}
L 4 80 -140 80 140 {}
T {@symname} -80 -164 0 0 0.3 0.3 {}
T {@name} 50 144 0 0 0.2 0.2 {}
