v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -700 -400 0 0 {name=p1 lab=gate}
C {devices/opin.sym} -660 -360 0 0 {name=p2 lab=x}
C {devices/iopin.sym} -660 -320 0 0 {name=p3 lab=fb}
C {devices/ipin.sym} -700 -280 0 0 {name=p4 lab=pb_inv}
C {devices/iopin.sym} -660 -240 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -660 -200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M5
L=0.18
W=400
nf=80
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
N 20 30 20 50 {lab=x}
C {devices/lab_pin.sym} 20 50 0 1 {name=l2 lab=x}
N -20 0 -40 0 {lab=gp}
C {devices/lab_pin.sym} -40 0 0 0 {name=l3 lab=gp}
N 20 0 130 0 {lab=vdd}
C {devices/lab_pin.sym} 130 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M1
L=0.18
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
N 20 470 20 450 {lab=x}
C {devices/lab_pin.sym} 20 450 0 1 {name=l5 lab=x}
N 20 530 20 550 {lab=vss}
C {devices/lab_pin.sym} 20 550 0 1 {name=l6 lab=vss}
N -20 500 -40 500 {lab=gate}
C {devices/lab_pin.sym} -40 500 0 0 {name=l7 lab=gate}
N 20 500 130 500 {lab=vss}
C {devices/lab_pin.sym} 130 500 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=M2
L=0.18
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
N 320 470 320 450 {lab=x}
C {devices/lab_pin.sym} 320 450 0 1 {name=l9 lab=x}
N 320 530 320 550 {lab=vss}
C {devices/lab_pin.sym} 320 550 0 1 {name=l10 lab=vss}
N 280 500 260 500 {lab=gate}
C {devices/lab_pin.sym} 260 500 0 0 {name=l11 lab=gate}
N 320 500 430 500 {lab=vss}
C {devices/lab_pin.sym} 430 500 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=M3
L=0.18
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
N 620 470 620 450 {lab=x}
C {devices/lab_pin.sym} 620 450 0 1 {name=l13 lab=x}
N 620 530 620 550 {lab=vss}
C {devices/lab_pin.sym} 620 550 0 1 {name=l14 lab=vss}
N 580 500 560 500 {lab=gate}
C {devices/lab_pin.sym} 560 500 0 0 {name=l15 lab=gate}
N 620 500 730 500 {lab=vss}
C {devices/lab_pin.sym} 730 500 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=M4
L=0.18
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
N 920 470 920 450 {lab=x}
C {devices/lab_pin.sym} 920 450 0 1 {name=l17 lab=x}
N 920 530 920 550 {lab=vss}
C {devices/lab_pin.sym} 920 550 0 1 {name=l18 lab=vss}
N 880 500 860 500 {lab=gate}
C {devices/lab_pin.sym} 860 500 0 0 {name=l19 lab=gate}
N 920 500 1030 500 {lab=vss}
C {devices/lab_pin.sym} 1030 500 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -600 0 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N -600 -30 -600 -50 {lab=gate}
C {devices/lab_pin.sym} -600 -50 0 1 {name=l21 lab=gate}
N -600 30 -600 50 {lab=gp}
C {devices/lab_pin.sym} -600 50 0 1 {name=l22 lab=gp}
C {sky130_fd_pr/cap_mim_m3_1.sym} -900 0 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N -900 -30 -900 -50 {lab=gate}
C {devices/lab_pin.sym} -900 -50 0 1 {name=l23 lab=gate}
N -900 30 -900 50 {lab=gp}
C {devices/lab_pin.sym} -900 50 0 1 {name=l24 lab=gp}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1200 0 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N -1200 -30 -1200 -50 {lab=gate}
C {devices/lab_pin.sym} -1200 -50 0 1 {name=l25 lab=gate}
N -1200 30 -1200 50 {lab=gp}
C {devices/lab_pin.sym} -1200 50 0 1 {name=l26 lab=gp}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1500 0 0 0 {name=C4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N -1500 -30 -1500 -50 {lab=gate}
C {devices/lab_pin.sym} -1500 -50 0 1 {name=l27 lab=gate}
N -1500 30 -1500 50 {lab=gp}
C {devices/lab_pin.sym} -1500 50 0 1 {name=l28 lab=gp}
C {sky130_fd_pr/res_high_po_0p35.sym} -600 250 0 0 {name=R1
L=20
model=res_high_po_0p35
spiceprefix=X
mult=1}
N -600 220 -600 200 {lab=pb_inv}
C {devices/lab_pin.sym} -600 200 0 1 {name=l29 lab=pb_inv}
N -600 280 -600 300 {lab=gp}
C {devices/lab_pin.sym} -600 300 0 1 {name=l30 lab=gp}
N -620 250 -640 250 {lab=vss}
C {devices/lab_pin.sym} -640 250 0 0 {name=l31 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 0 0 0 {name=R2
L=7.05
model=res_high_po_1p41
spiceprefix=X
mult=1}
N 600 -30 600 -50 {lab=x}
C {devices/lab_pin.sym} 600 -50 0 1 {name=l32 lab=x}
N 600 30 600 50 {lab=fb}
C {devices/lab_pin.sym} 600 50 0 1 {name=l33 lab=fb}
N 580 0 560 0 {lab=vss}
C {devices/lab_pin.sym} 560 0 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 900 0 0 0 {name=R3
L=7.05
model=res_high_po_1p41
spiceprefix=X
mult=1}
N 900 -30 900 -50 {lab=x}
C {devices/lab_pin.sym} 900 -50 0 1 {name=l35 lab=x}
N 900 30 900 50 {lab=fb}
C {devices/lab_pin.sym} 900 50 0 1 {name=l36 lab=fb}
N 880 0 860 0 {lab=vss}
C {devices/lab_pin.sym} 860 0 0 0 {name=l37 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 0 0 0 {name=R4
L=7.05
model=res_high_po_1p41
spiceprefix=X
mult=1}
N 1200 -30 1200 -50 {lab=x}
C {devices/lab_pin.sym} 1200 -50 0 1 {name=l38 lab=x}
N 1200 30 1200 50 {lab=fb}
C {devices/lab_pin.sym} 1200 50 0 1 {name=l39 lab=fb}
N 1180 0 1160 0 {lab=vss}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1500 0 0 0 {name=R5
L=7.05
model=res_high_po_1p41
spiceprefix=X
mult=1}
N 1500 -30 1500 -50 {lab=x}
C {devices/lab_pin.sym} 1500 -50 0 1 {name=l41 lab=x}
N 1500 30 1500 50 {lab=fb}
C {devices/lab_pin.sym} 1500 50 0 1 {name=l42 lab=fb}
N 1480 0 1460 0 {lab=vss}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l43 lab=vss}
T {2.29 mA at tt, set by pb_inv} -20 70 0 0 0.3 0.3 {}
T {four NMOS units of the gmA and gmB rows, one V_GS for all, 0.57 mA each at tt} -20 570 0 0 0.3 0.3 {}
T {7.2 pF in four squares, 17x the PMOS gate, top plate on gate} -620 70 0 0 0.3 0.3 {}
T {bias feed, 21 kohm} -620 320 0 0 0.3 0.3 {}
T {Rf, 475 ohm in four strips of five squares} 580 70 0 0 0.3 0.3 {}
T {Rf trades S11 against gm and noise. Five squares keep the contact heads near 15 %, so Rf follows the resistor corner.} 580 120 0 0 0.3 0.3 {}
