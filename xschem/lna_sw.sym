v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=ip dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=in dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=outp dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=outn dir=out}
B 5 -102.5 17.5 -97.5 22.5 {name=lop dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=lon dir=in}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
L 4 -100 -60 -80 -60
T {ip} -75 -66 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20
T {in} -75 -26 0 0 0.2 0.2 {}
L 4 80 -60 100 -60
T {outp} 75 -66 0 1 0.2 0.2 {}
L 4 80 -20 100 -20
T {outn} 75 -26 0 1 0.2 0.2 {}
L 4 -100 20 -80 20
T {lop} -75 14 0 0 0.2 0.2 {}
L 4 -100 60 -80 60
T {lon} -75 54 0 0 0.2 0.2 {}
L 4 0 80 0 100
T {vss} 5 64 0 0 0.2 0.2 {}
L 4 -80 -80 80 -80
L 4 -80 80 80 80
L 4 -80 -80 -80 80
L 4 80 -80 80 80
T {@symname} -80 -104 0 0 0.3 0.3 {}
T {@name} 50 84 0 0 0.2 0.2 {}
