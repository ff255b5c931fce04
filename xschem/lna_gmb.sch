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
C {sky130_fd_pr/cap_mim_m3_1.sym} -600 0 0 0 {name=C1 model=cap_mim_m3_1 W=29.4 L=29.4 MF=1 spiceprefix=X}
N -600 -30 -600 -50 {lab=in}
C {devices/lab_pin.sym} -600 -50 0 1 {name=l1 lab=in}
N -600 30 -600 50 {lab=gp}
C {devices/lab_pin.sym} -600 50 0 1 {name=l2 lab=gp}
C {sky130_fd_pr/cap_mim_m3_1.sym} -750 0 0 0 {name=C2 model=cap_mim_m3_1 W=29.4 L=29.4 MF=1 spiceprefix=X}
N -750 -30 -750 -50 {lab=in}
C {devices/lab_pin.sym} -750 -50 0 1 {name=l3 lab=in}
N -750 30 -750 50 {lab=gp}
C {devices/lab_pin.sym} -750 50 0 1 {name=l4 lab=gp}
C {sky130_fd_pr/cap_mim_m3_1.sym} -900 0 0 0 {name=C3 model=cap_mim_m3_1 W=29.4 L=29.4 MF=1 spiceprefix=X}
N -900 -30 -900 -50 {lab=in}
C {devices/lab_pin.sym} -900 -50 0 1 {name=l5 lab=in}
N -900 30 -900 50 {lab=gp}
C {devices/lab_pin.sym} -900 50 0 1 {name=l6 lab=gp}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1050 0 0 0 {name=C4 model=cap_mim_m3_1 W=29.4 L=29.4 MF=1 spiceprefix=X}
N -1050 -30 -1050 -50 {lab=in}
C {devices/lab_pin.sym} -1050 -50 0 1 {name=l7 lab=in}
N -1050 30 -1050 50 {lab=gp}
C {devices/lab_pin.sym} -1050 50 0 1 {name=l8 lab=gp}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1200 0 0 0 {name=C5 model=cap_mim_m3_1 W=29.4 L=29.4 MF=1 spiceprefix=X}
N -1200 -30 -1200 -50 {lab=in}
C {devices/lab_pin.sym} -1200 -50 0 1 {name=l9 lab=in}
N -1200 30 -1200 50 {lab=gp}
C {devices/lab_pin.sym} -1200 50 0 1 {name=l10 lab=gp}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1350 0 0 0 {name=C6 model=cap_mim_m3_1 W=29.4 L=29.4 MF=1 spiceprefix=X}
N -1350 -30 -1350 -50 {lab=in}
C {devices/lab_pin.sym} -1350 -50 0 1 {name=l11 lab=in}
N -1350 30 -1350 50 {lab=gp}
C {devices/lab_pin.sym} -1350 50 0 1 {name=l12 lab=gp}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=P1
L=0.15
W=100
nf=20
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
C {devices/lab_pin.sym} 20 -50 0 1 {name=l13 lab=vdd}
N 20 30 20 50 {lab=pc1}
C {devices/lab_pin.sym} 20 50 0 1 {name=l14 lab=pc1}
N -20 0 -40 0 {lab=gp}
C {devices/lab_pin.sym} -40 0 0 0 {name=l15 lab=gp}
N 20 0 130 0 {lab=vdd}
C {devices/lab_pin.sym} 130 0 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=PC1
L=0.15
W=70
nf=14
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
C {devices/lab_pin.sym} 20 200 0 1 {name=l17 lab=pc1}
N 20 280 20 300 {lab=out}
C {devices/lab_pin.sym} 20 300 0 1 {name=l18 lab=out}
N -20 250 -40 250 {lab=vcasp}
C {devices/lab_pin.sym} -40 250 0 0 {name=l19 lab=vcasp}
N 20 250 130 250 {lab=vdd}
C {devices/lab_pin.sym} 130 250 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=NC1
L=0.15
W=40
nf=8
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
C {devices/lab_pin.sym} 20 450 0 1 {name=l21 lab=out}
N 20 530 20 550 {lab=nc1}
C {devices/lab_pin.sym} 20 550 0 1 {name=l22 lab=nc1}
N -20 500 -40 500 {lab=vcasn}
C {devices/lab_pin.sym} -40 500 0 0 {name=l23 lab=vcasn}
N 20 500 130 500 {lab=vss}
C {devices/lab_pin.sym} 130 500 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 750 0 0 {name=N1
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
N 20 720 20 700 {lab=nc1}
C {devices/lab_pin.sym} 20 700 0 1 {name=l25 lab=nc1}
N 20 780 20 800 {lab=vss}
C {devices/lab_pin.sym} 20 800 0 1 {name=l26 lab=vss}
N -20 750 -40 750 {lab=in}
C {devices/lab_pin.sym} -40 750 0 0 {name=l27 lab=in}
N 20 750 130 750 {lab=vss}
C {devices/lab_pin.sym} 130 750 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=P2
L=0.15
W=100
nf=20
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
C {devices/lab_pin.sym} 320 -50 0 1 {name=l29 lab=vdd}
N 320 30 320 50 {lab=pc2}
C {devices/lab_pin.sym} 320 50 0 1 {name=l30 lab=pc2}
N 280 0 260 0 {lab=gp}
C {devices/lab_pin.sym} 260 0 0 0 {name=l31 lab=gp}
N 320 0 430 0 {lab=vdd}
C {devices/lab_pin.sym} 430 0 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 250 0 0 {name=PC2
L=0.15
W=70
nf=14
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
C {devices/lab_pin.sym} 320 200 0 1 {name=l33 lab=pc2}
N 320 280 320 300 {lab=out}
C {devices/lab_pin.sym} 320 300 0 1 {name=l34 lab=out}
N 280 250 260 250 {lab=vcasp}
C {devices/lab_pin.sym} 260 250 0 0 {name=l35 lab=vcasp}
N 320 250 430 250 {lab=vdd}
C {devices/lab_pin.sym} 430 250 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=NC2
L=0.15
W=40
nf=8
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
C {devices/lab_pin.sym} 320 450 0 1 {name=l37 lab=out}
N 320 530 320 550 {lab=nc2}
C {devices/lab_pin.sym} 320 550 0 1 {name=l38 lab=nc2}
N 280 500 260 500 {lab=vcasn}
C {devices/lab_pin.sym} 260 500 0 0 {name=l39 lab=vcasn}
N 320 500 430 500 {lab=vss}
C {devices/lab_pin.sym} 430 500 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 750 0 0 {name=N2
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
N 320 720 320 700 {lab=nc2}
C {devices/lab_pin.sym} 320 700 0 1 {name=l41 lab=nc2}
N 320 780 320 800 {lab=vss}
C {devices/lab_pin.sym} 320 800 0 1 {name=l42 lab=vss}
N 280 750 260 750 {lab=in}
C {devices/lab_pin.sym} 260 750 0 0 {name=l43 lab=in}
N 320 750 430 750 {lab=vss}
C {devices/lab_pin.sym} 430 750 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=P3
L=0.15
W=100
nf=20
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
N 620 -30 620 -50 {lab=vdd}
C {devices/lab_pin.sym} 620 -50 0 1 {name=l45 lab=vdd}
N 620 30 620 50 {lab=pc3}
C {devices/lab_pin.sym} 620 50 0 1 {name=l46 lab=pc3}
N 580 0 560 0 {lab=gp}
C {devices/lab_pin.sym} 560 0 0 0 {name=l47 lab=gp}
N 620 0 730 0 {lab=vdd}
C {devices/lab_pin.sym} 730 0 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 250 0 0 {name=PC3
L=0.15
W=70
nf=14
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
N 620 220 620 200 {lab=pc3}
C {devices/lab_pin.sym} 620 200 0 1 {name=l49 lab=pc3}
N 620 280 620 300 {lab=out}
C {devices/lab_pin.sym} 620 300 0 1 {name=l50 lab=out}
N 580 250 560 250 {lab=vcasp}
C {devices/lab_pin.sym} 560 250 0 0 {name=l51 lab=vcasp}
N 620 250 730 250 {lab=vdd}
C {devices/lab_pin.sym} 730 250 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=NC3
L=0.15
W=40
nf=8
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
N 620 470 620 450 {lab=out}
C {devices/lab_pin.sym} 620 450 0 1 {name=l53 lab=out}
N 620 530 620 550 {lab=nc3}
C {devices/lab_pin.sym} 620 550 0 1 {name=l54 lab=nc3}
N 580 500 560 500 {lab=vcasn}
C {devices/lab_pin.sym} 560 500 0 0 {name=l55 lab=vcasn}
N 620 500 730 500 {lab=vss}
C {devices/lab_pin.sym} 730 500 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 750 0 0 {name=N3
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
N 620 720 620 700 {lab=nc3}
C {devices/lab_pin.sym} 620 700 0 1 {name=l57 lab=nc3}
N 620 780 620 800 {lab=vss}
C {devices/lab_pin.sym} 620 800 0 1 {name=l58 lab=vss}
N 580 750 560 750 {lab=in}
C {devices/lab_pin.sym} 560 750 0 0 {name=l59 lab=in}
N 620 750 730 750 {lab=vss}
C {devices/lab_pin.sym} 730 750 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=P4
L=0.15
W=100
nf=20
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
N 920 -30 920 -50 {lab=vdd}
C {devices/lab_pin.sym} 920 -50 0 1 {name=l61 lab=vdd}
N 920 30 920 50 {lab=pc4}
C {devices/lab_pin.sym} 920 50 0 1 {name=l62 lab=pc4}
N 880 0 860 0 {lab=gp}
C {devices/lab_pin.sym} 860 0 0 0 {name=l63 lab=gp}
N 920 0 1030 0 {lab=vdd}
C {devices/lab_pin.sym} 1030 0 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 250 0 0 {name=PC4
L=0.15
W=70
nf=14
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
N 920 220 920 200 {lab=pc4}
C {devices/lab_pin.sym} 920 200 0 1 {name=l65 lab=pc4}
N 920 280 920 300 {lab=out}
C {devices/lab_pin.sym} 920 300 0 1 {name=l66 lab=out}
N 880 250 860 250 {lab=vcasp}
C {devices/lab_pin.sym} 860 250 0 0 {name=l67 lab=vcasp}
N 920 250 1030 250 {lab=vdd}
C {devices/lab_pin.sym} 1030 250 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=NC4
L=0.15
W=40
nf=8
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
N 920 470 920 450 {lab=out}
C {devices/lab_pin.sym} 920 450 0 1 {name=l69 lab=out}
N 920 530 920 550 {lab=nc4}
C {devices/lab_pin.sym} 920 550 0 1 {name=l70 lab=nc4}
N 880 500 860 500 {lab=vcasn}
C {devices/lab_pin.sym} 860 500 0 0 {name=l71 lab=vcasn}
N 920 500 1030 500 {lab=vss}
C {devices/lab_pin.sym} 1030 500 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 750 0 0 {name=N4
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
N 920 720 920 700 {lab=nc4}
C {devices/lab_pin.sym} 920 700 0 1 {name=l73 lab=nc4}
N 920 780 920 800 {lab=vss}
C {devices/lab_pin.sym} 920 800 0 1 {name=l74 lab=vss}
N 880 750 860 750 {lab=in}
C {devices/lab_pin.sym} 860 750 0 0 {name=l75 lab=in}
N 920 750 1030 750 {lab=vss}
C {devices/lab_pin.sym} 1030 750 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=P5
L=0.15
W=100
nf=20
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
N 1220 -30 1220 -50 {lab=vdd}
C {devices/lab_pin.sym} 1220 -50 0 1 {name=l77 lab=vdd}
N 1220 30 1220 50 {lab=pc5}
C {devices/lab_pin.sym} 1220 50 0 1 {name=l78 lab=pc5}
N 1180 0 1160 0 {lab=gp}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l79 lab=gp}
N 1220 0 1330 0 {lab=vdd}
C {devices/lab_pin.sym} 1330 0 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 250 0 0 {name=PC5
L=0.15
W=70
nf=14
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
N 1220 220 1220 200 {lab=pc5}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l81 lab=pc5}
N 1220 280 1220 300 {lab=out}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l82 lab=out}
N 1180 250 1160 250 {lab=vcasp}
C {devices/lab_pin.sym} 1160 250 0 0 {name=l83 lab=vcasp}
N 1220 250 1330 250 {lab=vdd}
C {devices/lab_pin.sym} 1330 250 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=NC5
L=0.15
W=40
nf=8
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
N 1220 470 1220 450 {lab=out}
C {devices/lab_pin.sym} 1220 450 0 1 {name=l85 lab=out}
N 1220 530 1220 550 {lab=nc5}
C {devices/lab_pin.sym} 1220 550 0 1 {name=l86 lab=nc5}
N 1180 500 1160 500 {lab=vcasn}
C {devices/lab_pin.sym} 1160 500 0 0 {name=l87 lab=vcasn}
N 1220 500 1330 500 {lab=vss}
C {devices/lab_pin.sym} 1330 500 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 750 0 0 {name=N5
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
N 1220 720 1220 700 {lab=nc5}
C {devices/lab_pin.sym} 1220 700 0 1 {name=l89 lab=nc5}
N 1220 780 1220 800 {lab=vss}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l90 lab=vss}
N 1180 750 1160 750 {lab=in}
C {devices/lab_pin.sym} 1160 750 0 0 {name=l91 lab=in}
N 1220 750 1330 750 {lab=vss}
C {devices/lab_pin.sym} 1330 750 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=P6
L=0.15
W=100
nf=20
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
N 1520 -30 1520 -50 {lab=vdd}
C {devices/lab_pin.sym} 1520 -50 0 1 {name=l93 lab=vdd}
N 1520 30 1520 50 {lab=pc6}
C {devices/lab_pin.sym} 1520 50 0 1 {name=l94 lab=pc6}
N 1480 0 1460 0 {lab=gp}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l95 lab=gp}
N 1520 0 1630 0 {lab=vdd}
C {devices/lab_pin.sym} 1630 0 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 250 0 0 {name=PC6
L=0.15
W=70
nf=14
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
N 1520 220 1520 200 {lab=pc6}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l97 lab=pc6}
N 1520 280 1520 300 {lab=out}
C {devices/lab_pin.sym} 1520 300 0 1 {name=l98 lab=out}
N 1480 250 1460 250 {lab=vcasp}
C {devices/lab_pin.sym} 1460 250 0 0 {name=l99 lab=vcasp}
N 1520 250 1630 250 {lab=vdd}
C {devices/lab_pin.sym} 1630 250 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 500 0 0 {name=NC6
L=0.15
W=40
nf=8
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
N 1520 470 1520 450 {lab=out}
C {devices/lab_pin.sym} 1520 450 0 1 {name=l101 lab=out}
N 1520 530 1520 550 {lab=nc6}
C {devices/lab_pin.sym} 1520 550 0 1 {name=l102 lab=nc6}
N 1480 500 1460 500 {lab=vcasn}
C {devices/lab_pin.sym} 1460 500 0 0 {name=l103 lab=vcasn}
N 1520 500 1630 500 {lab=vss}
C {devices/lab_pin.sym} 1630 500 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 750 0 0 {name=N6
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
N 1520 720 1520 700 {lab=nc6}
C {devices/lab_pin.sym} 1520 700 0 1 {name=l105 lab=nc6}
N 1520 780 1520 800 {lab=vss}
C {devices/lab_pin.sym} 1520 800 0 1 {name=l106 lab=vss}
N 1480 750 1460 750 {lab=in}
C {devices/lab_pin.sym} 1460 750 0 0 {name=l107 lab=in}
N 1520 750 1630 750 {lab=vss}
C {devices/lab_pin.sym} 1630 750 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=P7
L=0.15
W=100
nf=20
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
N 1820 -30 1820 -50 {lab=vdd}
C {devices/lab_pin.sym} 1820 -50 0 1 {name=l109 lab=vdd}
N 1820 30 1820 50 {lab=pc7}
C {devices/lab_pin.sym} 1820 50 0 1 {name=l110 lab=pc7}
N 1780 0 1760 0 {lab=gp}
C {devices/lab_pin.sym} 1760 0 0 0 {name=l111 lab=gp}
N 1820 0 1930 0 {lab=vdd}
C {devices/lab_pin.sym} 1930 0 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 250 0 0 {name=PC7
L=0.15
W=70
nf=14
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
N 1820 220 1820 200 {lab=pc7}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l113 lab=pc7}
N 1820 280 1820 300 {lab=out}
C {devices/lab_pin.sym} 1820 300 0 1 {name=l114 lab=out}
N 1780 250 1760 250 {lab=vcasp}
C {devices/lab_pin.sym} 1760 250 0 0 {name=l115 lab=vcasp}
N 1820 250 1930 250 {lab=vdd}
C {devices/lab_pin.sym} 1930 250 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 500 0 0 {name=NC7
L=0.15
W=40
nf=8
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
N 1820 470 1820 450 {lab=out}
C {devices/lab_pin.sym} 1820 450 0 1 {name=l117 lab=out}
N 1820 530 1820 550 {lab=nc7}
C {devices/lab_pin.sym} 1820 550 0 1 {name=l118 lab=nc7}
N 1780 500 1760 500 {lab=vcasn}
C {devices/lab_pin.sym} 1760 500 0 0 {name=l119 lab=vcasn}
N 1820 500 1930 500 {lab=vss}
C {devices/lab_pin.sym} 1930 500 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 750 0 0 {name=N7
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
N 1820 720 1820 700 {lab=nc7}
C {devices/lab_pin.sym} 1820 700 0 1 {name=l121 lab=nc7}
N 1820 780 1820 800 {lab=vss}
C {devices/lab_pin.sym} 1820 800 0 1 {name=l122 lab=vss}
N 1780 750 1760 750 {lab=in}
C {devices/lab_pin.sym} 1760 750 0 0 {name=l123 lab=in}
N 1820 750 1930 750 {lab=vss}
C {devices/lab_pin.sym} 1930 750 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=P8
L=0.15
W=100
nf=20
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
N 2120 -30 2120 -50 {lab=vdd}
C {devices/lab_pin.sym} 2120 -50 0 1 {name=l125 lab=vdd}
N 2120 30 2120 50 {lab=pc8}
C {devices/lab_pin.sym} 2120 50 0 1 {name=l126 lab=pc8}
N 2080 0 2060 0 {lab=gp}
C {devices/lab_pin.sym} 2060 0 0 0 {name=l127 lab=gp}
N 2120 0 2230 0 {lab=vdd}
C {devices/lab_pin.sym} 2230 0 0 1 {name=l128 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 250 0 0 {name=PC8
L=0.15
W=70
nf=14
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
N 2120 220 2120 200 {lab=pc8}
C {devices/lab_pin.sym} 2120 200 0 1 {name=l129 lab=pc8}
N 2120 280 2120 300 {lab=out}
C {devices/lab_pin.sym} 2120 300 0 1 {name=l130 lab=out}
N 2080 250 2060 250 {lab=vcasp}
C {devices/lab_pin.sym} 2060 250 0 0 {name=l131 lab=vcasp}
N 2120 250 2230 250 {lab=vdd}
C {devices/lab_pin.sym} 2230 250 0 1 {name=l132 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 500 0 0 {name=NC8
L=0.15
W=40
nf=8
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
N 2120 470 2120 450 {lab=out}
C {devices/lab_pin.sym} 2120 450 0 1 {name=l133 lab=out}
N 2120 530 2120 550 {lab=nc8}
C {devices/lab_pin.sym} 2120 550 0 1 {name=l134 lab=nc8}
N 2080 500 2060 500 {lab=vcasn}
C {devices/lab_pin.sym} 2060 500 0 0 {name=l135 lab=vcasn}
N 2120 500 2230 500 {lab=vss}
C {devices/lab_pin.sym} 2230 500 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 750 0 0 {name=N8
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
N 2120 720 2120 700 {lab=nc8}
C {devices/lab_pin.sym} 2120 700 0 1 {name=l137 lab=nc8}
N 2120 780 2120 800 {lab=vss}
C {devices/lab_pin.sym} 2120 800 0 1 {name=l138 lab=vss}
N 2080 750 2060 750 {lab=in}
C {devices/lab_pin.sym} 2060 750 0 0 {name=l139 lab=in}
N 2120 750 2230 750 {lab=vss}
C {devices/lab_pin.sym} 2230 750 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=P9
L=0.15
W=100
nf=20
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
N 2420 -30 2420 -50 {lab=vdd}
C {devices/lab_pin.sym} 2420 -50 0 1 {name=l141 lab=vdd}
N 2420 30 2420 50 {lab=pc9}
C {devices/lab_pin.sym} 2420 50 0 1 {name=l142 lab=pc9}
N 2380 0 2360 0 {lab=gp}
C {devices/lab_pin.sym} 2360 0 0 0 {name=l143 lab=gp}
N 2420 0 2530 0 {lab=vdd}
C {devices/lab_pin.sym} 2530 0 0 1 {name=l144 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 250 0 0 {name=PC9
L=0.15
W=70
nf=14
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
N 2420 220 2420 200 {lab=pc9}
C {devices/lab_pin.sym} 2420 200 0 1 {name=l145 lab=pc9}
N 2420 280 2420 300 {lab=out}
C {devices/lab_pin.sym} 2420 300 0 1 {name=l146 lab=out}
N 2380 250 2360 250 {lab=vcasp}
C {devices/lab_pin.sym} 2360 250 0 0 {name=l147 lab=vcasp}
N 2420 250 2530 250 {lab=vdd}
C {devices/lab_pin.sym} 2530 250 0 1 {name=l148 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 500 0 0 {name=NC9
L=0.15
W=40
nf=8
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
N 2420 470 2420 450 {lab=out}
C {devices/lab_pin.sym} 2420 450 0 1 {name=l149 lab=out}
N 2420 530 2420 550 {lab=nc9}
C {devices/lab_pin.sym} 2420 550 0 1 {name=l150 lab=nc9}
N 2380 500 2360 500 {lab=vcasn}
C {devices/lab_pin.sym} 2360 500 0 0 {name=l151 lab=vcasn}
N 2420 500 2530 500 {lab=vss}
C {devices/lab_pin.sym} 2530 500 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 750 0 0 {name=N9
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
N 2420 720 2420 700 {lab=nc9}
C {devices/lab_pin.sym} 2420 700 0 1 {name=l153 lab=nc9}
N 2420 780 2420 800 {lab=vss}
C {devices/lab_pin.sym} 2420 800 0 1 {name=l154 lab=vss}
N 2380 750 2360 750 {lab=in}
C {devices/lab_pin.sym} 2360 750 0 0 {name=l155 lab=in}
N 2420 750 2530 750 {lab=vss}
C {devices/lab_pin.sym} 2530 750 0 1 {name=l156 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2700 0 0 0 {name=P10
L=0.15
W=100
nf=20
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
N 2720 -30 2720 -50 {lab=vdd}
C {devices/lab_pin.sym} 2720 -50 0 1 {name=l157 lab=vdd}
N 2720 30 2720 50 {lab=pc10}
C {devices/lab_pin.sym} 2720 50 0 1 {name=l158 lab=pc10}
N 2680 0 2660 0 {lab=gp}
C {devices/lab_pin.sym} 2660 0 0 0 {name=l159 lab=gp}
N 2720 0 2830 0 {lab=vdd}
C {devices/lab_pin.sym} 2830 0 0 1 {name=l160 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2700 250 0 0 {name=PC10
L=0.15
W=70
nf=14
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
N 2720 220 2720 200 {lab=pc10}
C {devices/lab_pin.sym} 2720 200 0 1 {name=l161 lab=pc10}
N 2720 280 2720 300 {lab=out}
C {devices/lab_pin.sym} 2720 300 0 1 {name=l162 lab=out}
N 2680 250 2660 250 {lab=vcasp}
C {devices/lab_pin.sym} 2660 250 0 0 {name=l163 lab=vcasp}
N 2720 250 2830 250 {lab=vdd}
C {devices/lab_pin.sym} 2830 250 0 1 {name=l164 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2700 500 0 0 {name=NC10
L=0.15
W=40
nf=8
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
N 2720 470 2720 450 {lab=out}
C {devices/lab_pin.sym} 2720 450 0 1 {name=l165 lab=out}
N 2720 530 2720 550 {lab=nc10}
C {devices/lab_pin.sym} 2720 550 0 1 {name=l166 lab=nc10}
N 2680 500 2660 500 {lab=vcasn}
C {devices/lab_pin.sym} 2660 500 0 0 {name=l167 lab=vcasn}
N 2720 500 2830 500 {lab=vss}
C {devices/lab_pin.sym} 2830 500 0 1 {name=l168 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2700 750 0 0 {name=N10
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
N 2720 720 2720 700 {lab=nc10}
C {devices/lab_pin.sym} 2720 700 0 1 {name=l169 lab=nc10}
N 2720 780 2720 800 {lab=vss}
C {devices/lab_pin.sym} 2720 800 0 1 {name=l170 lab=vss}
N 2680 750 2660 750 {lab=in}
C {devices/lab_pin.sym} 2660 750 0 0 {name=l171 lab=in}
N 2720 750 2830 750 {lab=vss}
C {devices/lab_pin.sym} 2830 750 0 1 {name=l172 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -600 250 0 0 {name=R1
L=20
model=res_high_po_0p35
spiceprefix=X
mult=1}
N -600 220 -600 200 {lab=pb}
C {devices/lab_pin.sym} -600 200 0 1 {name=l173 lab=pb}
N -600 280 -600 300 {lab=gp}
C {devices/lab_pin.sym} -600 300 0 1 {name=l174 lab=gp}
N -620 250 -640 250 {lab=vss}
C {devices/lab_pin.sym} -640 250 0 0 {name=l175 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -600 500 0 0 {name=RS
L=54
model=res_high_po_0p35
spiceprefix=X
mult=1}
N -600 470 -600 450 {lab=out}
C {devices/lab_pin.sym} -600 450 0 1 {name=l176 lab=out}
N -600 530 -600 550 {lab=sense}
C {devices/lab_pin.sym} -600 550 0 1 {name=l177 lab=sense}
N -620 500 -640 500 {lab=vss}
C {devices/lab_pin.sym} -640 500 0 0 {name=l178 lab=vss}
T {10 PMOS units of 100 um, current from pb} -20 70 0 0 0.3 0.3 {}
T {cascodes on vcasp} -20 320 0 0 0.3 0.3 {}
T {cascodes on vcasn, wide for a low V_DSAT} -20 570 0 0 0.3 0.3 {}
T {10 NMOS units of 20 um, 5.04 mA at tt} -20 820 0 0 0.3 0.3 {}
T {Keep one instance per device and unit, because m= would give the units one mismatch draw.} -20 845 0 0 0.3 0.3 {}
T {10.4 pF in six parts, 11x the PMOS row gate, top plate on in} -620 70 0 0 0.3 0.3 {}
T {bias feed, 21 kohm} -620 320 0 0 0.3 0.3 {}
T {sense, 50 kohm to the output loop} -620 570 0 0 0.3 0.3 {}
