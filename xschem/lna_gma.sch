v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -700 -400 0 0 {name=p1 lab=in}
C {devices/opin.sym} -660 -360 0 0 {name=p2 lab=out}
C {devices/opin.sym} -660 -320 0 0 {name=p3 lab=sense}
C {devices/ipin.sym} -700 -280 0 0 {name=p4 lab=pb}
C {devices/ipin.sym} -700 -240 0 0 {name=p5 lab=vcasn}
C {devices/ipin.sym} -700 -200 0 0 {name=p6 lab=vcasp}
C {devices/iopin.sym} -660 -160 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -660 -120 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=P1
L=0.15
W=55
nf=11
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 20 -30 20 -50 {lab=vdd}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l1 lab=vdd}
N 20 30 20 50 {lab=pc1}
C {devices/lab_pin.sym} 20 50 0 1 {name=l2 lab=pc1}
N -20 0 -40 0 {lab=gp}
C {devices/lab_pin.sym} -40 0 0 0 {name=l3 lab=gp}
N 20 0 130 0 {lab=vdd}
C {devices/lab_pin.sym} 130 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=PC1
L=0.15
W=35
nf=7
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 20 220 20 200 {lab=pc1}
C {devices/lab_pin.sym} 20 200 0 1 {name=l5 lab=pc1}
N 20 280 20 300 {lab=out}
C {devices/lab_pin.sym} 20 300 0 1 {name=l6 lab=out}
N -20 250 -40 250 {lab=vcasp}
C {devices/lab_pin.sym} -40 250 0 0 {name=l7 lab=vcasp}
N 20 250 130 250 {lab=vdd}
C {devices/lab_pin.sym} 130 250 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=NC1
L=0.15
W=20
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 20 470 20 450 {lab=out}
C {devices/lab_pin.sym} 20 450 0 1 {name=l9 lab=out}
N 20 530 20 550 {lab=nc1}
C {devices/lab_pin.sym} 20 550 0 1 {name=l10 lab=nc1}
N -20 500 -40 500 {lab=vcasn}
C {devices/lab_pin.sym} -40 500 0 0 {name=l11 lab=vcasn}
N 20 500 130 500 {lab=vss}
C {devices/lab_pin.sym} 130 500 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 750 0 0 {name=N1
L=0.18
W=10
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 20 720 20 700 {lab=nc1}
C {devices/lab_pin.sym} 20 700 0 1 {name=l13 lab=nc1}
N 20 780 20 800 {lab=vss}
C {devices/lab_pin.sym} 20 800 0 1 {name=l14 lab=vss}
N -20 750 -40 750 {lab=in}
C {devices/lab_pin.sym} -40 750 0 0 {name=l15 lab=in}
N 20 750 130 750 {lab=vss}
C {devices/lab_pin.sym} 130 750 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=P2
L=0.15
W=55
nf=11
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 320 -30 320 -50 {lab=vdd}
C {devices/lab_pin.sym} 320 -50 0 1 {name=l17 lab=vdd}
N 320 30 320 50 {lab=pc2}
C {devices/lab_pin.sym} 320 50 0 1 {name=l18 lab=pc2}
N 280 0 260 0 {lab=gp}
C {devices/lab_pin.sym} 260 0 0 0 {name=l19 lab=gp}
N 320 0 430 0 {lab=vdd}
C {devices/lab_pin.sym} 430 0 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 250 0 0 {name=PC2
L=0.15
W=35
nf=7
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 320 220 320 200 {lab=pc2}
C {devices/lab_pin.sym} 320 200 0 1 {name=l21 lab=pc2}
N 320 280 320 300 {lab=out}
C {devices/lab_pin.sym} 320 300 0 1 {name=l22 lab=out}
N 280 250 260 250 {lab=vcasp}
C {devices/lab_pin.sym} 260 250 0 0 {name=l23 lab=vcasp}
N 320 250 430 250 {lab=vdd}
C {devices/lab_pin.sym} 430 250 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=NC2
L=0.15
W=20
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 320 470 320 450 {lab=out}
C {devices/lab_pin.sym} 320 450 0 1 {name=l25 lab=out}
N 320 530 320 550 {lab=nc2}
C {devices/lab_pin.sym} 320 550 0 1 {name=l26 lab=nc2}
N 280 500 260 500 {lab=vcasn}
C {devices/lab_pin.sym} 260 500 0 0 {name=l27 lab=vcasn}
N 320 500 430 500 {lab=vss}
C {devices/lab_pin.sym} 430 500 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 750 0 0 {name=N2
L=0.18
W=10
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 320 720 320 700 {lab=nc2}
C {devices/lab_pin.sym} 320 700 0 1 {name=l29 lab=nc2}
N 320 780 320 800 {lab=vss}
C {devices/lab_pin.sym} 320 800 0 1 {name=l30 lab=vss}
N 280 750 260 750 {lab=in}
C {devices/lab_pin.sym} 260 750 0 0 {name=l31 lab=in}
N 320 750 430 750 {lab=vss}
C {devices/lab_pin.sym} 430 750 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -600 0 0 0 {name=C1 model=cap_mim_m3_1 W=26.1 L=30 MF=1 spiceprefix=X}
N -600 -30 -600 -50 {lab=in}
C {devices/lab_pin.sym} -600 -50 0 1 {name=l33 lab=in}
N -600 30 -600 50 {lab=gp}
C {devices/lab_pin.sym} -600 50 0 1 {name=l34 lab=gp}
C {sky130_fd_pr/res_high_po_0p35.sym} -900 0 0 0 {name=R1
L=20
model=res_high_po_0p35
spiceprefix=X
mult=1}
N -900 -30 -900 -50 {lab=pb}
C {devices/lab_pin.sym} -900 -50 0 1 {name=l35 lab=pb}
N -900 30 -900 50 {lab=gp}
C {devices/lab_pin.sym} -900 50 0 1 {name=l36 lab=gp}
N -920 0 -940 0 {lab=vss}
C {devices/lab_pin.sym} -940 0 0 0 {name=l37 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 500 0 0 {name=RS
L=54
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 600 470 600 450 {lab=out}
C {devices/lab_pin.sym} 600 450 0 1 {name=l38 lab=out}
N 600 530 600 550 {lab=sense}
C {devices/lab_pin.sym} 600 550 0 1 {name=l39 lab=sense}
N 580 500 560 500 {lab=vss}
C {devices/lab_pin.sym} 560 500 0 0 {name=l40 lab=vss}
T {PMOS halves of 55 um, a finger over half a gmB unit, which moves the g2 null and holds IIP2 at ff_hot_high_passives} -20 70 0 0 0.3 0.3 {}
T {cascode on vcasp} -20 320 0 0 0.3 0.3 {}
T {cascode on vcasn} -20 570 0 0 0.3 0.3 {}
T {two halves of a gmB unit, 0.25 mA each at tt} -20 820 0 0 0.3 0.3 {}
T {1.57 pF, 16x the PMOS gates, larger than 1/10 of lna_gmb because the drawn gp node loads it, which moved the g2 null; top plate on in} -620 70 0 0 0.3 0.3 {}
T {bias feed, 21 kohm} -920 70 0 0 0.3 0.3 {}
T {sense, 50 kohm to the output loop} 580 570 0 0 0.3 0.3 {}
