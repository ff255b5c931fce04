v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -700 -400 0 0 {name=p1 lab=ip}
C {devices/ipin.sym} -700 -360 0 0 {name=p2 lab=in}
C {devices/opin.sym} -660 -320 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -660 -280 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -700 -240 0 0 {name=p5 lab=lop}
C {devices/ipin.sym} -700 -200 0 0 {name=p6 lab=lon}
C {devices/iopin.sym} -660 -160 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CP1 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
N 0 -30 0 -50 {lab=ip}
C {devices/lab_pin.sym} 0 -50 0 1 {name=l1 lab=ip}
N 0 30 0 50 {lab=swp}
C {devices/lab_pin.sym} 0 50 0 1 {name=l2 lab=swp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 500 0 0 {name=CN1 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
N 0 470 0 450 {lab=in}
C {devices/lab_pin.sym} 0 450 0 1 {name=l3 lab=in}
N 0 530 0 550 {lab=swn}
C {devices/lab_pin.sym} 0 550 0 1 {name=l4 lab=swn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=CP2 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
N 300 -30 300 -50 {lab=ip}
C {devices/lab_pin.sym} 300 -50 0 1 {name=l5 lab=ip}
N 300 30 300 50 {lab=swp}
C {devices/lab_pin.sym} 300 50 0 1 {name=l6 lab=swp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 500 0 0 {name=CN2 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
N 300 470 300 450 {lab=in}
C {devices/lab_pin.sym} 300 450 0 1 {name=l7 lab=in}
N 300 530 300 550 {lab=swn}
C {devices/lab_pin.sym} 300 550 0 1 {name=l8 lab=swn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=CP3 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
N 600 -30 600 -50 {lab=ip}
C {devices/lab_pin.sym} 600 -50 0 1 {name=l9 lab=ip}
N 600 30 600 50 {lab=swp}
C {devices/lab_pin.sym} 600 50 0 1 {name=l10 lab=swp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 500 0 0 {name=CN3 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
N 600 470 600 450 {lab=in}
C {devices/lab_pin.sym} 600 450 0 1 {name=l11 lab=in}
N 600 530 600 550 {lab=swn}
C {devices/lab_pin.sym} 600 550 0 1 {name=l12 lab=swn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=CP4 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
N 900 -30 900 -50 {lab=ip}
C {devices/lab_pin.sym} 900 -50 0 1 {name=l13 lab=ip}
N 900 30 900 50 {lab=swp}
C {devices/lab_pin.sym} 900 50 0 1 {name=l14 lab=swp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 500 0 0 {name=CN4 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
N 900 470 900 450 {lab=in}
C {devices/lab_pin.sym} 900 450 0 1 {name=l15 lab=in}
N 900 530 900 550 {lab=swn}
C {devices/lab_pin.sym} 900 550 0 1 {name=l16 lab=swn}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=M1
L=0.15
W=800
nf=80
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
N 20 220 20 200 {lab=outp}
C {devices/lab_pin.sym} 20 200 0 1 {name=l17 lab=outp}
N 20 280 20 300 {lab=swp}
C {devices/lab_pin.sym} 20 300 0 1 {name=l18 lab=swp}
N -20 250 -40 250 {lab=lop}
C {devices/lab_pin.sym} -40 250 0 0 {name=l19 lab=lop}
N 20 250 130 250 {lab=vss}
C {devices/lab_pin.sym} 130 250 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 750 0 0 {name=M2
L=0.15
W=800
nf=80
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
N 20 720 20 700 {lab=outn}
C {devices/lab_pin.sym} 20 700 0 1 {name=l21 lab=outn}
N 20 780 20 800 {lab=swn}
C {devices/lab_pin.sym} 20 800 0 1 {name=l22 lab=swn}
N -20 750 -40 750 {lab=lon}
C {devices/lab_pin.sym} -40 750 0 0 {name=l23 lab=lon}
N 20 750 130 750 {lab=vss}
C {devices/lab_pin.sym} 130 750 0 1 {name=l24 lab=vss}
T {20 pF output coupling in four parts, top plate on the stage node} -20 70 0 0 0.3 0.3 {}
T {4 ohm at ss_cold, where body effect leaves 0.14 V of overdrive} -20 320 0 0 0.3 0.3 {}
T {A narrower switch adds its own second harmonic at ss_cold.} -20 345 0 0 0.3 0.3 {}
T {20 pF output coupling in four parts, top plate on the stage node} -20 570 0 0 0.3 0.3 {}
