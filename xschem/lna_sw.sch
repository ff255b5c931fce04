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
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CP1 model=cap_mim_m3_1 W=28.8 L=28.8 MF=1 spiceprefix=X}
N 0 -30 0 -50 {lab=ip}
C {devices/lab_pin.sym} 0 -50 0 1 {name=l1000 lab=ip}
N 0 30 0 50 {lab=swp}
C {devices/lab_pin.sym} 0 50 0 1 {name=l1001 lab=swp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 0 0 0 {name=CP2 model=cap_mim_m3_1 W=28.8 L=28.8 MF=1 spiceprefix=X}
N 150 -30 150 -50 {lab=ip}
C {devices/lab_pin.sym} 150 -50 0 1 {name=l1002 lab=ip}
N 150 30 150 50 {lab=swp}
C {devices/lab_pin.sym} 150 50 0 1 {name=l1003 lab=swp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=CP3 model=cap_mim_m3_1 W=28.8 L=28.8 MF=1 spiceprefix=X}
N 300 -30 300 -50 {lab=ip}
C {devices/lab_pin.sym} 300 -50 0 1 {name=l1004 lab=ip}
N 300 30 300 50 {lab=swp}
C {devices/lab_pin.sym} 300 50 0 1 {name=l1005 lab=swp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 0 0 0 {name=CP4 model=cap_mim_m3_1 W=28.8 L=28.8 MF=1 spiceprefix=X}
N 450 -30 450 -50 {lab=ip}
C {devices/lab_pin.sym} 450 -50 0 1 {name=l1006 lab=ip}
N 450 30 450 50 {lab=swp}
C {devices/lab_pin.sym} 450 50 0 1 {name=l1007 lab=swp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=CP5 model=cap_mim_m3_1 W=28.8 L=28.8 MF=1 spiceprefix=X}
N 600 -30 600 -50 {lab=ip}
C {devices/lab_pin.sym} 600 -50 0 1 {name=l1008 lab=ip}
N 600 30 600 50 {lab=swp}
C {devices/lab_pin.sym} 600 50 0 1 {name=l1009 lab=swp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 0 0 0 {name=CP6 model=cap_mim_m3_1 W=28.8 L=28.8 MF=1 spiceprefix=X}
N 750 -30 750 -50 {lab=ip}
C {devices/lab_pin.sym} 750 -50 0 1 {name=l1010 lab=ip}
N 750 30 750 50 {lab=swp}
C {devices/lab_pin.sym} 750 50 0 1 {name=l1011 lab=swp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=CP7 model=cap_mim_m3_1 W=28.8 L=28.8 MF=1 spiceprefix=X}
N 900 -30 900 -50 {lab=ip}
C {devices/lab_pin.sym} 900 -50 0 1 {name=l1012 lab=ip}
N 900 30 900 50 {lab=swp}
C {devices/lab_pin.sym} 900 50 0 1 {name=l1013 lab=swp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 0 0 0 {name=CP8 model=cap_mim_m3_1 W=28.8 L=28.8 MF=1 spiceprefix=X}
N 1050 -30 1050 -50 {lab=ip}
C {devices/lab_pin.sym} 1050 -50 0 1 {name=l1014 lab=ip}
N 1050 30 1050 50 {lab=swp}
C {devices/lab_pin.sym} 1050 50 0 1 {name=l1015 lab=swp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=CP9 model=cap_mim_m3_1 W=28.8 L=28.8 MF=1 spiceprefix=X}
N 1200 -30 1200 -50 {lab=ip}
C {devices/lab_pin.sym} 1200 -50 0 1 {name=l1016 lab=ip}
N 1200 30 1200 50 {lab=swp}
C {devices/lab_pin.sym} 1200 50 0 1 {name=l1017 lab=swp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1350 0 0 0 {name=CP10 model=cap_mim_m3_1 W=28.8 L=28.8 MF=1 spiceprefix=X}
N 1350 -30 1350 -50 {lab=ip}
C {devices/lab_pin.sym} 1350 -50 0 1 {name=l1018 lab=ip}
N 1350 30 1350 50 {lab=swp}
C {devices/lab_pin.sym} 1350 50 0 1 {name=l1019 lab=swp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 0 0 0 {name=CP11 model=cap_mim_m3_1 W=28.8 L=28.8 MF=1 spiceprefix=X}
N 1500 -30 1500 -50 {lab=ip}
C {devices/lab_pin.sym} 1500 -50 0 1 {name=l1020 lab=ip}
N 1500 30 1500 50 {lab=swp}
C {devices/lab_pin.sym} 1500 50 0 1 {name=l1021 lab=swp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1650 0 0 0 {name=CP12 model=cap_mim_m3_1 W=28.8 L=28.8 MF=1 spiceprefix=X}
N 1650 -30 1650 -50 {lab=ip}
C {devices/lab_pin.sym} 1650 -50 0 1 {name=l1022 lab=ip}
N 1650 30 1650 50 {lab=swp}
C {devices/lab_pin.sym} 1650 50 0 1 {name=l1023 lab=swp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 500 0 0 {name=CN1 model=cap_mim_m3_1 W=28.8 L=28.8 MF=1 spiceprefix=X}
N 0 470 0 450 {lab=in}
C {devices/lab_pin.sym} 0 450 0 1 {name=l1024 lab=in}
N 0 530 0 550 {lab=swn}
C {devices/lab_pin.sym} 0 550 0 1 {name=l1025 lab=swn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 500 0 0 {name=CN2 model=cap_mim_m3_1 W=28.8 L=28.8 MF=1 spiceprefix=X}
N 150 470 150 450 {lab=in}
C {devices/lab_pin.sym} 150 450 0 1 {name=l1026 lab=in}
N 150 530 150 550 {lab=swn}
C {devices/lab_pin.sym} 150 550 0 1 {name=l1027 lab=swn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 500 0 0 {name=CN3 model=cap_mim_m3_1 W=28.8 L=28.8 MF=1 spiceprefix=X}
N 300 470 300 450 {lab=in}
C {devices/lab_pin.sym} 300 450 0 1 {name=l1028 lab=in}
N 300 530 300 550 {lab=swn}
C {devices/lab_pin.sym} 300 550 0 1 {name=l1029 lab=swn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 500 0 0 {name=CN4 model=cap_mim_m3_1 W=28.8 L=28.8 MF=1 spiceprefix=X}
N 450 470 450 450 {lab=in}
C {devices/lab_pin.sym} 450 450 0 1 {name=l1030 lab=in}
N 450 530 450 550 {lab=swn}
C {devices/lab_pin.sym} 450 550 0 1 {name=l1031 lab=swn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 500 0 0 {name=CN5 model=cap_mim_m3_1 W=28.8 L=28.8 MF=1 spiceprefix=X}
N 600 470 600 450 {lab=in}
C {devices/lab_pin.sym} 600 450 0 1 {name=l1032 lab=in}
N 600 530 600 550 {lab=swn}
C {devices/lab_pin.sym} 600 550 0 1 {name=l1033 lab=swn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 500 0 0 {name=CN6 model=cap_mim_m3_1 W=28.8 L=28.8 MF=1 spiceprefix=X}
N 750 470 750 450 {lab=in}
C {devices/lab_pin.sym} 750 450 0 1 {name=l1034 lab=in}
N 750 530 750 550 {lab=swn}
C {devices/lab_pin.sym} 750 550 0 1 {name=l1035 lab=swn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 500 0 0 {name=CN7 model=cap_mim_m3_1 W=28.8 L=28.8 MF=1 spiceprefix=X}
N 900 470 900 450 {lab=in}
C {devices/lab_pin.sym} 900 450 0 1 {name=l1036 lab=in}
N 900 530 900 550 {lab=swn}
C {devices/lab_pin.sym} 900 550 0 1 {name=l1037 lab=swn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 500 0 0 {name=CN8 model=cap_mim_m3_1 W=28.8 L=28.8 MF=1 spiceprefix=X}
N 1050 470 1050 450 {lab=in}
C {devices/lab_pin.sym} 1050 450 0 1 {name=l1038 lab=in}
N 1050 530 1050 550 {lab=swn}
C {devices/lab_pin.sym} 1050 550 0 1 {name=l1039 lab=swn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 500 0 0 {name=CN9 model=cap_mim_m3_1 W=28.8 L=28.8 MF=1 spiceprefix=X}
N 1200 470 1200 450 {lab=in}
C {devices/lab_pin.sym} 1200 450 0 1 {name=l1040 lab=in}
N 1200 530 1200 550 {lab=swn}
C {devices/lab_pin.sym} 1200 550 0 1 {name=l1041 lab=swn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1350 500 0 0 {name=CN10 model=cap_mim_m3_1 W=28.8 L=28.8 MF=1 spiceprefix=X}
N 1350 470 1350 450 {lab=in}
C {devices/lab_pin.sym} 1350 450 0 1 {name=l1042 lab=in}
N 1350 530 1350 550 {lab=swn}
C {devices/lab_pin.sym} 1350 550 0 1 {name=l1043 lab=swn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 500 0 0 {name=CN11 model=cap_mim_m3_1 W=28.8 L=28.8 MF=1 spiceprefix=X}
N 1500 470 1500 450 {lab=in}
C {devices/lab_pin.sym} 1500 450 0 1 {name=l1044 lab=in}
N 1500 530 1500 550 {lab=swn}
C {devices/lab_pin.sym} 1500 550 0 1 {name=l1045 lab=swn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1650 500 0 0 {name=CN12 model=cap_mim_m3_1 W=28.8 L=28.8 MF=1 spiceprefix=X}
N 1650 470 1650 450 {lab=in}
C {devices/lab_pin.sym} 1650 450 0 1 {name=l1046 lab=in}
N 1650 530 1650 550 {lab=swn}
C {devices/lab_pin.sym} 1650 550 0 1 {name=l1047 lab=swn}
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
T {20 pF output coupling in twelve 28.8 um squares, since the MIM generator draws at most 30 um} -20 70 0 0 0.3 0.3 {}
T {4 ohm at ss_cold, where body effect leaves 0.14 V of overdrive} -20 320 0 0 0.3 0.3 {}
T {A narrower switch adds its own second harmonic at ss_cold.} -20 345 0 0 0.3 0.3 {}
T {20 pF output coupling in twelve 28.8 um parts, top plate on the stage node} -20 570 0 0 0.3 0.3 {}
