v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=in dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=out dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=sense dir=out}
B 5 -102.5 -22.5 -97.5 -17.5 {name=pb dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=vcasn dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=vcasp dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
L 4 -100 -60 -80 -60
T {in} -75 -66 0 0 0.2 0.2 {}
L 4 80 -60 100 -60
T {out} 75 -66 0 1 0.2 0.2 {}
L 4 80 -20 100 -20
T {sense} 75 -26 0 1 0.2 0.2 {}
L 4 -100 -20 -80 -20
T {pb} -75 -26 0 0 0.2 0.2 {}
L 4 -100 20 -80 20
T {vcasn} -75 14 0 0 0.2 0.2 {}
L 4 -100 60 -80 60
T {vcasp} -75 54 0 0 0.2 0.2 {}
L 4 0 -100 0 -80
T {vdd} 5 -78 0 0 0.2 0.2 {}
L 4 0 80 0 100
T {vss} 5 64 0 0 0.2 0.2 {}
L 4 -80 -80 80 -80
L 4 -80 80 80 80
L 4 -80 -80 -80 80
L 4 80 -80 80 80
T {@symname} -80 -104 0 0 0.3 0.3 {}
T {@name} 50 84 0 0 0.2 0.2 {}
