v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=gate dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=x dir=out}
B 5 97.5 17.5 102.5 22.5 {name=fb dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=pb_inv dir=in}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
L 4 -100 -20 -80 -20
T {gate} -75 -26 0 0 0.2 0.2 {}
L 4 80 -20 100 -20
T {x} 75 -26 0 1 0.2 0.2 {}
L 4 80 20 100 20
T {fb} 75 14 0 1 0.2 0.2 {}
L 4 -100 20 -80 20
T {pb_inv} -75 14 0 0 0.2 0.2 {}
L 4 0 -60 0 -40
T {vdd} 5 -38 0 0 0.2 0.2 {}
L 4 0 40 0 60
T {vss} 5 24 0 0 0.2 0.2 {}
L 4 -80 -40 80 -40
L 4 -80 40 80 40
L 4 -80 -40 -80 40
L 4 80 -40 80 40
T {@symname} -80 -64 0 0 0.3 0.3 {}
T {@name} 50 44 0 0 0.2 0.2 {}
