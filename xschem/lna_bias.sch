v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/opin.sym} -660 -400 0 0 {name=p1 lab=pb_inv}
C {devices/opin.sym} -660 -360 0 0 {name=p2 lab=pb_a}
C {devices/opin.sym} -660 -320 0 0 {name=p3 lab=pb_b}
C {devices/opin.sym} -660 -280 0 0 {name=p4 lab=vcasn}
C {devices/opin.sym} -660 -240 0 0 {name=p5 lab=vcasp}
C {devices/ipin.sym} -660 -200 0 0 {name=p6 lab=sense_a}
C {devices/ipin.sym} -660 -160 0 0 {name=p7 lab=sense_b}
C {devices/iopin.sym} -660 -120 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -660 -80 0 0 {name=p9 lab=vss}
T {BETA MULTIPLIER} -60 -160 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=ref
L=1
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
N 20 -30 20 -50 {lab=ngate}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l1 lab=ngate}
N 20 30 20 50 {lab=vss}
C {devices/lab_pin.sym} 20 50 0 1 {name=l2 lab=vss}
N -20 0 -40 0 {lab=ngate}
C {devices/lab_pin.sym} -40 0 0 0 {name=l3 lab=ngate}
N 20 0 80 0 {lab=vss}
C {devices/lab_pin.sym} 80 0 0 1 {name=l4 lab=vss}
T {eight 5 um fingers, L = 1 um, moderate inversion} -40 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=multiplier
L=1
W=320
nf=64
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
N 440 -30 440 -50 {lab=pgate}
C {devices/lab_pin.sym} 440 -50 0 1 {name=l5 lab=pgate}
N 440 30 440 50 {lab=rsource}
C {devices/lab_pin.sym} 440 50 0 1 {name=l6 lab=rsource}
N 400 0 380 0 {lab=ref_fwd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l7 lab=ref_fwd}
N 440 0 500 0 {lab=vss}
C {devices/lab_pin.sym} 500 0 0 1 {name=l8 lab=vss}
T {eight times ref, gm of ref is ln(8)/R} 380 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 0 0 0 {name=gate_res
L=5
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 840 -30 840 -50 {lab=ngate}
C {devices/lab_pin.sym} 840 -50 0 1 {name=l9 lab=ngate}
N 840 30 840 50 {lab=ref_ret}
C {devices/lab_pin.sym} 840 50 0 1 {name=l10 lab=ref_ret}
N 820 0 800 0 {lab=vss}
C {devices/lab_pin.sym} 800 0 0 0 {name=l11 lab=vss}
T {gate resistor, gives the ref probe its own wire} 800 80 0 0 0.25 0.25 {}
C {devices/vsource.sym} 1260 0 0 0 {name=Vprobe_ref value="dc 0 ac 0"}
N 1260 -30 1260 -50 {lab=ref_fwd}
C {devices/lab_pin.sym} 1260 -50 0 1 {name=l12 lab=ref_fwd}
N 1260 30 1260 50 {lab=ref_ret}
C {devices/lab_pin.sym} 1260 50 0 1 {name=l13 lab=ref_ret}
T {Tian probe} 1220 80 0 0 0.25 0.25 {}
C {devices/isource.sym} 1680 0 0 0 {name=Iprobe_ref value="dc 0 ac 0"}
N 1680 -30 1680 -50 {lab=vss}
C {devices/lab_pin.sym} 1680 -50 0 1 {name=l14 lab=vss}
N 1680 30 1680 50 {lab=ref_ret}
C {devices/lab_pin.sym} 1680 50 0 1 {name=l15 lab=ref_ret}
T {Tian test current} 1640 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 0 0 0 {name=degeneration
L=7.2
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 2100 -30 2100 -50 {lab=rsource}
C {devices/lab_pin.sym} 2100 -50 0 1 {name=l16 lab=rsource}
N 2100 30 2100 50 {lab=vss}
C {devices/lab_pin.sym} 2100 50 0 1 {name=l17 lab=vss}
N 2080 0 2060 0 {lab=vss}
C {devices/lab_pin.sym} 2060 0 0 0 {name=l18 lab=vss}
T {sets 9 uA at tt, I falls as 1/R} 2060 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 420 0 0 {name=ref_source
L=1
W=10
nf=2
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
N 20 390 20 370 {lab=vdd}
C {devices/lab_pin.sym} 20 370 0 1 {name=l19 lab=vdd}
N 20 450 20 470 {lab=ngate}
C {devices/lab_pin.sym} 20 470 0 1 {name=l20 lab=ngate}
N -20 420 -40 420 {lab=pgate}
C {devices/lab_pin.sym} -40 420 0 0 {name=l21 lab=pgate}
N 20 420 80 420 {lab=vdd}
C {devices/lab_pin.sym} 80 420 0 1 {name=l22 lab=vdd}
T {two PMOS units, L = 1 um against DIBL} -40 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 420 0 0 {name=mirror_diode
L=1
W=10
nf=2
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
N 440 390 440 370 {lab=vdd}
C {devices/lab_pin.sym} 440 370 0 1 {name=l23 lab=vdd}
N 440 450 440 470 {lab=pgate}
C {devices/lab_pin.sym} 440 470 0 1 {name=l24 lab=pgate}
N 400 420 380 420 {lab=pgate}
C {devices/lab_pin.sym} 380 420 0 0 {name=l25 lab=pgate}
N 440 420 500 420 {lab=vdd}
C {devices/lab_pin.sym} 500 420 0 1 {name=l26 lab=vdd}
T {reference of every PMOS source} 380 500 0 0 0.25 0.25 {}
T {START-UP} -60 1260 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1420 0 0 {name=start
L=1
W=1
nf=1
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
N 20 1390 20 1370 {lab=pgate}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l27 lab=pgate}
N 20 1450 20 1470 {lab=vss}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l28 lab=vss}
N -20 1420 -40 1420 {lab=kick}
C {devices/lab_pin.sym} -40 1420 0 0 {name=l29 lab=kick}
N 20 1420 80 1420 {lab=vss}
C {devices/lab_pin.sym} 80 1420 0 1 {name=l30 lab=vss}
T {pulls pgate low while kick is high} -40 1500 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1420 0 0 {name=pullup
L=10
W=0.42
nf=1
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
N 440 1390 440 1370 {lab=vdd}
C {devices/lab_pin.sym} 440 1370 0 1 {name=l31 lab=vdd}
N 440 1450 440 1470 {lab=kick}
C {devices/lab_pin.sym} 440 1470 0 1 {name=l32 lab=kick}
N 400 1420 380 1420 {lab=vss}
C {devices/lab_pin.sym} 380 1420 0 0 {name=l33 lab=vss}
N 440 1420 500 1420 {lab=vdd}
C {devices/lab_pin.sym} 500 1420 0 1 {name=l34 lab=vdd}
T {1 to 2 uA, always on} 380 1500 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1420 0 0 {name=sense
L=1
W=15
nf=3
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
N 860 1390 860 1370 {lab=kick}
C {devices/lab_pin.sym} 860 1370 0 1 {name=l35 lab=kick}
N 860 1450 860 1470 {lab=vss}
C {devices/lab_pin.sym} 860 1470 0 1 {name=l36 lab=vss}
N 820 1420 800 1420 {lab=ngate}
C {devices/lab_pin.sym} 800 1420 0 0 {name=l37 lab=ngate}
N 860 1420 920 1420 {lab=vss}
C {devices/lab_pin.sym} 920 1420 0 1 {name=l38 lab=vss}
T {3/8 of ref, kick falls once ref passes about half its current} 800 1500 0 0 0.25 0.25 {}
T {SET LEVEL} -60 2260 0 0 0.5 0.5 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 2420 0 0 {name=set_upper
L=200
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 0 2390 0 2370 {lab=vdd}
C {devices/lab_pin.sym} 0 2370 0 1 {name=l39 lab=vdd}
N 0 2450 0 2470 {lab=vset}
C {devices/lab_pin.sym} 0 2470 0 1 {name=l40 lab=vset}
N -20 2420 -40 2420 {lab=vss}
C {devices/lab_pin.sym} -40 2420 0 0 {name=l41 lab=vss}
T {vset = vdd/2, 4 uA} -40 2500 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 420 2420 0 0 {name=set_lower
L=200
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 420 2390 420 2370 {lab=vset}
C {devices/lab_pin.sym} 420 2370 0 1 {name=l42 lab=vset}
N 420 2450 420 2470 {lab=vss}
C {devices/lab_pin.sym} 420 2470 0 1 {name=l43 lab=vss}
N 400 2420 380 2420 {lab=vss}
C {devices/lab_pin.sym} 380 2420 0 0 {name=l44 lab=vss}
T {matched to set_upper} 380 2500 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 2420 0 0 {name=set_cap model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
N 840 2390 840 2370 {lab=vset}
C {devices/lab_pin.sym} 840 2370 0 1 {name=l45 lab=vset}
N 840 2450 840 2470 {lab=vss}
C {devices/lab_pin.sym} 840 2470 0 1 {name=l46 lab=vss}
T {own decoupling of vset} 800 2500 0 0 0.25 0.25 {}
T {INVERTER CURRENT LOOP} -60 3260 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3420 0 0 {name=inv_target_source
L=1
W=40
nf=8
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
N 20 3390 20 3370 {lab=vdd}
C {devices/lab_pin.sym} 20 3370 0 1 {name=l47 lab=vdd}
N 20 3450 20 3470 {lab=inv_target}
C {devices/lab_pin.sym} 20 3470 0 1 {name=l48 lab=inv_target}
N -20 3420 -40 3420 {lab=pgate}
C {devices/lab_pin.sym} -40 3420 0 0 {name=l49 lab=pgate}
N 20 3420 80 3420 {lab=vdd}
C {devices/lab_pin.sym} 80 3420 0 1 {name=l50 lab=vdd}
T {four units, 36 uA, 1/60 of the inverter} -40 3500 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 3420 0 0 {name=inv_target
L=0.18
W=1.33
nf=1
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
N 440 3390 440 3370 {lab=inv_target}
C {devices/lab_pin.sym} 440 3370 0 1 {name=l51 lab=inv_target}
N 440 3450 440 3470 {lab=vss}
C {devices/lab_pin.sym} 440 3470 0 1 {name=l52 lab=vss}
N 400 3420 380 3420 {lab=inv_target}
C {devices/lab_pin.sym} 380 3420 0 0 {name=l53 lab=inv_target}
N 440 3420 500 3420 {lab=vss}
C {devices/lab_pin.sym} 500 3420 0 1 {name=l54 lab=vss}
T {inverter NMOS replica at 1/60} 380 3500 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 3420 0 0 {name=inv_replica_p
L=0.18
W=5
nf=1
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
N 860 3390 860 3370 {lab=vdd}
C {devices/lab_pin.sym} 860 3370 0 1 {name=l55 lab=vdd}
N 860 3450 860 3470 {lab=inv_ret}
C {devices/lab_pin.sym} 860 3470 0 1 {name=l56 lab=inv_ret}
N 820 3420 800 3420 {lab=pb_inv}
C {devices/lab_pin.sym} 800 3420 0 0 {name=l57 lab=pb_inv}
N 860 3420 920 3420 {lab=vdd}
C {devices/lab_pin.sym} 920 3420 0 1 {name=l58 lab=vdd}
T {one inverter PMOS finger, 1/60, at the real V_SD} 800 3500 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 3420 0 0 {name=inv_replica_n
L=0.18
W=1.33
nf=1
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
N 1280 3390 1280 3370 {lab=inv_ret}
C {devices/lab_pin.sym} 1280 3370 0 1 {name=l59 lab=inv_ret}
N 1280 3450 1280 3470 {lab=vss}
C {devices/lab_pin.sym} 1280 3470 0 1 {name=l60 lab=vss}
N 1240 3420 1220 3420 {lab=inv_ret}
C {devices/lab_pin.sym} 1220 3420 0 0 {name=l61 lab=inv_ret}
N 1280 3420 1340 3420 {lab=vss}
C {devices/lab_pin.sym} 1340 3420 0 1 {name=l62 lab=vss}
T {its drain sits at the level of x} 1220 3500 0 0 0.25 0.25 {}
C {devices/vsource.sym} 1680 3420 0 0 {name=Vprobe_inv value="dc 0 ac 0"}
N 1680 3390 1680 3370 {lab=inv_fwd}
C {devices/lab_pin.sym} 1680 3370 0 1 {name=l63 lab=inv_fwd}
N 1680 3450 1680 3470 {lab=inv_ret}
C {devices/lab_pin.sym} 1680 3470 0 1 {name=l64 lab=inv_ret}
T {Tian probe} 1640 3500 0 0 0.25 0.25 {}
C {devices/isource.sym} 2100 3420 0 0 {name=Iprobe_inv value="dc 0 ac 0"}
N 2100 3390 2100 3370 {lab=vss}
C {devices/lab_pin.sym} 2100 3370 0 1 {name=l65 lab=vss}
N 2100 3450 2100 3470 {lab=inv_ret}
C {devices/lab_pin.sym} 2100 3470 0 1 {name=l66 lab=inv_ret}
T {Tian test current} 2060 3500 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3840 0 0 {name=inv_tail
L=1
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
N 20 3810 20 3790 {lab=inv_tail}
C {devices/lab_pin.sym} 20 3790 0 1 {name=l67 lab=inv_tail}
N 20 3870 20 3890 {lab=vss}
C {devices/lab_pin.sym} 20 3890 0 1 {name=l68 lab=vss}
N -20 3840 -40 3840 {lab=ngate}
C {devices/lab_pin.sym} -40 3840 0 0 {name=l69 lab=ngate}
N 20 3840 80 3840 {lab=vss}
C {devices/lab_pin.sym} 80 3840 0 1 {name=l70 lab=vss}
T {error amplifier of the inverter current} -40 3920 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 3840 0 0 {name=inv_in_replica
L=1
W=4
nf=1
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
N 440 3810 440 3790 {lab=inv_mirror}
C {devices/lab_pin.sym} 440 3790 0 1 {name=l71 lab=inv_mirror}
N 440 3870 440 3890 {lab=inv_tail}
C {devices/lab_pin.sym} 440 3890 0 1 {name=l72 lab=inv_tail}
N 400 3840 380 3840 {lab=inv_fwd}
C {devices/lab_pin.sym} 380 3840 0 0 {name=l73 lab=inv_fwd}
N 440 3840 500 3840 {lab=vss}
C {devices/lab_pin.sym} 500 3840 0 1 {name=l74 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 3840 0 0 {name=inv_in_target
L=1
W=4
nf=1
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
N 860 3810 860 3790 {lab=pb_inv}
C {devices/lab_pin.sym} 860 3790 0 1 {name=l75 lab=pb_inv}
N 860 3870 860 3890 {lab=inv_tail}
C {devices/lab_pin.sym} 860 3890 0 1 {name=l76 lab=inv_tail}
N 820 3840 800 3840 {lab=inv_target}
C {devices/lab_pin.sym} 800 3840 0 0 {name=l77 lab=inv_target}
N 860 3840 920 3840 {lab=vss}
C {devices/lab_pin.sym} 920 3840 0 1 {name=l78 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1260 3840 0 0 {name=inv_load
L=1
W=4
nf=1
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
N 1280 3810 1280 3790 {lab=vdd}
C {devices/lab_pin.sym} 1280 3790 0 1 {name=l79 lab=vdd}
N 1280 3870 1280 3890 {lab=inv_mirror}
C {devices/lab_pin.sym} 1280 3890 0 1 {name=l80 lab=inv_mirror}
N 1240 3840 1220 3840 {lab=inv_mirror}
C {devices/lab_pin.sym} 1220 3840 0 0 {name=l81 lab=inv_mirror}
N 1280 3840 1340 3840 {lab=vdd}
C {devices/lab_pin.sym} 1340 3840 0 1 {name=l82 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1680 3840 0 0 {name=inv_out
L=1
W=4
nf=1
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
N 1700 3810 1700 3790 {lab=vdd}
C {devices/lab_pin.sym} 1700 3790 0 1 {name=l83 lab=vdd}
N 1700 3870 1700 3890 {lab=pb_inv}
C {devices/lab_pin.sym} 1700 3890 0 1 {name=l84 lab=pb_inv}
N 1660 3840 1640 3840 {lab=inv_mirror}
C {devices/lab_pin.sym} 1640 3840 0 0 {name=l85 lab=inv_mirror}
N 1700 3840 1760 3840 {lab=vdd}
C {devices/lab_pin.sym} 1760 3840 0 1 {name=l86 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 3840 0 0 {name=inv_cap model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 2100 3810 2100 3790 {lab=pb_inv}
C {devices/lab_pin.sym} 2100 3790 0 1 {name=l87 lab=pb_inv}
N 2100 3870 2100 3890 {lab=vdd}
C {devices/lab_pin.sym} 2100 3890 0 1 {name=l88 lab=vdd}
T {dominant pole of the inverter loop} 2060 3920 0 0 0.25 0.25 {}
T {OUTPUT LOOP A} -60 4680 0 0 0.5 0.5 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 4840 0 0 {name=a_filter model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 0 4810 0 4790 {lab=sense_a}
C {devices/lab_pin.sym} 0 4790 0 1 {name=l89 lab=sense_a}
N 0 4870 0 4890 {lab=vss}
C {devices/lab_pin.sym} 0 4890 0 1 {name=l90 lab=vss}
T {filters sense_a against RF} -40 4920 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 4840 0 0 {name=a_tail
L=1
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
N 440 4810 440 4790 {lab=a_tail}
C {devices/lab_pin.sym} 440 4790 0 1 {name=l91 lab=a_tail}
N 440 4870 440 4890 {lab=vss}
C {devices/lab_pin.sym} 440 4890 0 1 {name=l92 lab=vss}
N 400 4840 380 4840 {lab=ngate}
C {devices/lab_pin.sym} 380 4840 0 0 {name=l93 lab=ngate}
N 440 4840 500 4840 {lab=vss}
C {devices/lab_pin.sym} 500 4840 0 1 {name=l94 lab=vss}
T {tail, 9 uA, sets the slew of a_ret} 380 4920 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 4840 0 0 {name=a_in_set
L=8
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 860 4810 860 4790 {lab=a_mirror}
C {devices/lab_pin.sym} 860 4790 0 1 {name=l95 lab=a_mirror}
N 860 4870 860 4890 {lab=a_tail}
C {devices/lab_pin.sym} 860 4890 0 1 {name=l96 lab=a_tail}
N 820 4840 800 4840 {lab=vset}
C {devices/lab_pin.sym} 800 4840 0 0 {name=l97 lab=vset}
N 860 4840 920 4840 {lab=vss}
C {devices/lab_pin.sym} 920 4840 0 1 {name=l98 lab=vss}
T {lvt pair for headroom at 1.62 V} 800 4920 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 4840 0 0 {name=a_in_sense
L=8
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 1280 4810 1280 4790 {lab=a_ret}
C {devices/lab_pin.sym} 1280 4790 0 1 {name=l99 lab=a_ret}
N 1280 4870 1280 4890 {lab=a_tail}
C {devices/lab_pin.sym} 1280 4890 0 1 {name=l100 lab=a_tail}
N 1240 4840 1220 4840 {lab=sense_a}
C {devices/lab_pin.sym} 1220 4840 0 0 {name=l101 lab=sense_a}
N 1280 4840 1340 4840 {lab=vss}
C {devices/lab_pin.sym} 1340 4840 0 1 {name=l102 lab=vss}
T {L = 8 um lowers gm for a 0.1 MHz crossover} 1220 4920 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 4840 0 0 {name=a_load
L=2
W=4
nf=1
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
N 1700 4810 1700 4790 {lab=vdd}
C {devices/lab_pin.sym} 1700 4790 0 1 {name=l103 lab=vdd}
N 1700 4870 1700 4890 {lab=a_mirror}
C {devices/lab_pin.sym} 1700 4890 0 1 {name=l104 lab=a_mirror}
N 1660 4840 1640 4840 {lab=a_mirror}
C {devices/lab_pin.sym} 1640 4840 0 0 {name=l105 lab=a_mirror}
N 1700 4840 1760 4840 {lab=vdd}
C {devices/lab_pin.sym} 1760 4840 0 1 {name=l106 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 4840 0 0 {name=a_out
L=2
W=4
nf=1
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
N 2120 4810 2120 4790 {lab=vdd}
C {devices/lab_pin.sym} 2120 4790 0 1 {name=l107 lab=vdd}
N 2120 4870 2120 4890 {lab=a_ret}
C {devices/lab_pin.sym} 2120 4890 0 1 {name=l108 lab=a_ret}
N 2080 4840 2060 4840 {lab=a_mirror}
C {devices/lab_pin.sym} 2060 4840 0 0 {name=l109 lab=a_mirror}
N 2120 4840 2180 4840 {lab=vdd}
C {devices/lab_pin.sym} 2180 4840 0 1 {name=l110 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 5260 0 0 {name=a_comp model=cap_mim_m3_1 W=141.42 L=141.42 MF=1 spiceprefix=X}
N 0 5230 0 5210 {lab=a_ret}
C {devices/lab_pin.sym} 0 5210 0 1 {name=l111 lab=a_ret}
N 0 5290 0 5310 {lab=vss}
C {devices/lab_pin.sym} 0 5310 0 1 {name=l112 lab=vss}
T {40 pF, dominant pole of loop a} -40 5340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 5260 0 0 {name=a_floor
L=1
W=1
nf=1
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
N 440 5230 440 5210 {lab=vdd}
C {devices/lab_pin.sym} 440 5210 0 1 {name=l113 lab=vdd}
N 440 5290 440 5310 {lab=a_ret}
C {devices/lab_pin.sym} 440 5310 0 1 {name=l114 lab=a_ret}
N 400 5260 380 5260 {lab=vcasn}
C {devices/lab_pin.sym} 380 5260 0 0 {name=l115 lab=vcasn}
N 440 5260 500 5260 {lab=vss}
C {devices/lab_pin.sym} 500 5260 0 1 {name=l116 lab=vss}
T {holds a_ret near vcasn - V_th while ip is high at start-up} 380 5340 0 0 0.25 0.25 {}
C {devices/vsource.sym} 840 5260 0 0 {name=Vprobe_a value="dc 0 ac 0"}
N 840 5230 840 5210 {lab=a_fwd}
C {devices/lab_pin.sym} 840 5210 0 1 {name=l117 lab=a_fwd}
N 840 5290 840 5310 {lab=a_ret}
C {devices/lab_pin.sym} 840 5310 0 1 {name=l118 lab=a_ret}
T {Tian probe} 800 5340 0 0 0.25 0.25 {}
C {devices/isource.sym} 1260 5260 0 0 {name=Iprobe_a value="dc 0 ac 0"}
N 1260 5230 1260 5210 {lab=vss}
C {devices/lab_pin.sym} 1260 5210 0 1 {name=l119 lab=vss}
N 1260 5290 1260 5310 {lab=a_ret}
C {devices/lab_pin.sym} 1260 5310 0 1 {name=l120 lab=a_ret}
T {Tian test current} 1220 5340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 5260 0 0 {name=a_sink
L=1
W=16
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
N 1700 5230 1700 5210 {lab=pb_a}
C {devices/lab_pin.sym} 1700 5210 0 1 {name=l121 lab=pb_a}
N 1700 5290 1700 5310 {lab=a_src}
C {devices/lab_pin.sym} 1700 5310 0 1 {name=l122 lab=a_src}
N 1660 5260 1640 5260 {lab=a_fwd}
C {devices/lab_pin.sym} 1640 5260 0 0 {name=l123 lab=a_fwd}
N 1700 5260 1760 5260 {lab=vss}
C {devices/lab_pin.sym} 1760 5260 0 1 {name=l124 lab=vss}
T {trim share of the diode current} 1640 5340 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 5260 0 0 {name=a_sink_res
L=65
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 2100 5230 2100 5210 {lab=a_src}
C {devices/lab_pin.sym} 2100 5210 0 1 {name=l125 lab=a_src}
N 2100 5290 2100 5310 {lab=vss}
C {devices/lab_pin.sym} 2100 5310 0 1 {name=l126 lab=vss}
N 2080 5260 2060 5260 {lab=vss}
C {devices/lab_pin.sym} 2060 5260 0 0 {name=l127 lab=vss}
T {degeneration, lowers the loop gain} 2060 5340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 5680 0 0 {name=a_fixed
L=1
W=120
nf=24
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
N 20 5650 20 5630 {lab=pb_a}
C {devices/lab_pin.sym} 20 5630 0 1 {name=l128 lab=pb_a}
N 20 5710 20 5730 {lab=vss}
C {devices/lab_pin.sym} 20 5730 0 1 {name=l129 lab=vss}
N -20 5680 -40 5680 {lab=ngate}
C {devices/lab_pin.sym} -40 5680 0 0 {name=l130 lab=ngate}
N 20 5680 80 5680 {lab=vss}
C {devices/lab_pin.sym} 80 5680 0 1 {name=l131 lab=vss}
T {fixed share, about 80 percent of the diode current} -40 5760 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 5680 0 0 {name=a_diode
L=0.15
W=5
nf=1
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
N 440 5650 440 5630 {lab=vdd}
C {devices/lab_pin.sym} 440 5630 0 1 {name=l132 lab=vdd}
N 440 5710 440 5730 {lab=a_cas}
C {devices/lab_pin.sym} 440 5730 0 1 {name=l133 lab=a_cas}
N 400 5680 380 5680 {lab=pb_a}
C {devices/lab_pin.sym} 380 5680 0 0 {name=l134 lab=pb_a}
N 440 5680 500 5680 {lab=vdd}
C {devices/lab_pin.sym} 500 5680 0 1 {name=l135 lab=vdd}
T {one gmA PMOS finger, 1/14 of the stage} 380 5760 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 5680 0 0 {name=a_diode_cas
L=0.15
W=5
nf=1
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
N 860 5650 860 5630 {lab=a_cas}
C {devices/lab_pin.sym} 860 5630 0 1 {name=l136 lab=a_cas}
N 860 5710 860 5730 {lab=pb_a}
C {devices/lab_pin.sym} 860 5730 0 1 {name=l137 lab=pb_a}
N 820 5680 800 5680 {lab=vcasp}
C {devices/lab_pin.sym} 800 5680 0 0 {name=l138 lab=vcasp}
N 860 5680 920 5680 {lab=vdd}
C {devices/lab_pin.sym} 920 5680 0 1 {name=l139 lab=vdd}
T {one cascode finger on vcasp, same V_SD as the stage} 800 5760 0 0 0.25 0.25 {}
T {OUTPUT LOOP B} -60 6520 0 0 0.5 0.5 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 6680 0 0 {name=b_filter model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 0 6650 0 6630 {lab=sense_b}
C {devices/lab_pin.sym} 0 6630 0 1 {name=l140 lab=sense_b}
N 0 6710 0 6730 {lab=vss}
C {devices/lab_pin.sym} 0 6730 0 1 {name=l141 lab=vss}
T {filters sense_b against RF} -40 6760 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 6680 0 0 {name=b_tail
L=1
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
N 440 6650 440 6630 {lab=b_tail}
C {devices/lab_pin.sym} 440 6630 0 1 {name=l142 lab=b_tail}
N 440 6710 440 6730 {lab=vss}
C {devices/lab_pin.sym} 440 6730 0 1 {name=l143 lab=vss}
N 400 6680 380 6680 {lab=ngate}
C {devices/lab_pin.sym} 380 6680 0 0 {name=l144 lab=ngate}
N 440 6680 500 6680 {lab=vss}
C {devices/lab_pin.sym} 500 6680 0 1 {name=l145 lab=vss}
T {tail, 9 uA, sets the slew of b_ret} 380 6760 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 6680 0 0 {name=b_in_set
L=8
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 860 6650 860 6630 {lab=b_mirror}
C {devices/lab_pin.sym} 860 6630 0 1 {name=l146 lab=b_mirror}
N 860 6710 860 6730 {lab=b_tail}
C {devices/lab_pin.sym} 860 6730 0 1 {name=l147 lab=b_tail}
N 820 6680 800 6680 {lab=vset}
C {devices/lab_pin.sym} 800 6680 0 0 {name=l148 lab=vset}
N 860 6680 920 6680 {lab=vss}
C {devices/lab_pin.sym} 920 6680 0 1 {name=l149 lab=vss}
T {lvt pair for headroom at 1.62 V} 800 6760 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 6680 0 0 {name=b_in_sense
L=8
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 1280 6650 1280 6630 {lab=b_ret}
C {devices/lab_pin.sym} 1280 6630 0 1 {name=l150 lab=b_ret}
N 1280 6710 1280 6730 {lab=b_tail}
C {devices/lab_pin.sym} 1280 6730 0 1 {name=l151 lab=b_tail}
N 1240 6680 1220 6680 {lab=sense_b}
C {devices/lab_pin.sym} 1220 6680 0 0 {name=l152 lab=sense_b}
N 1280 6680 1340 6680 {lab=vss}
C {devices/lab_pin.sym} 1340 6680 0 1 {name=l153 lab=vss}
T {L = 8 um lowers gm for a 0.1 MHz crossover} 1220 6760 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 6680 0 0 {name=b_load
L=2
W=4
nf=1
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
N 1700 6650 1700 6630 {lab=vdd}
C {devices/lab_pin.sym} 1700 6630 0 1 {name=l154 lab=vdd}
N 1700 6710 1700 6730 {lab=b_mirror}
C {devices/lab_pin.sym} 1700 6730 0 1 {name=l155 lab=b_mirror}
N 1660 6680 1640 6680 {lab=b_mirror}
C {devices/lab_pin.sym} 1640 6680 0 0 {name=l156 lab=b_mirror}
N 1700 6680 1760 6680 {lab=vdd}
C {devices/lab_pin.sym} 1760 6680 0 1 {name=l157 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 6680 0 0 {name=b_out
L=2
W=4
nf=1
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
N 2120 6650 2120 6630 {lab=vdd}
C {devices/lab_pin.sym} 2120 6630 0 1 {name=l158 lab=vdd}
N 2120 6710 2120 6730 {lab=b_ret}
C {devices/lab_pin.sym} 2120 6730 0 1 {name=l159 lab=b_ret}
N 2080 6680 2060 6680 {lab=b_mirror}
C {devices/lab_pin.sym} 2060 6680 0 0 {name=l160 lab=b_mirror}
N 2120 6680 2180 6680 {lab=vdd}
C {devices/lab_pin.sym} 2180 6680 0 1 {name=l161 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 7100 0 0 {name=b_comp model=cap_mim_m3_1 W=141.42 L=141.42 MF=1 spiceprefix=X}
N 0 7070 0 7050 {lab=b_ret}
C {devices/lab_pin.sym} 0 7050 0 1 {name=l162 lab=b_ret}
N 0 7130 0 7150 {lab=vss}
C {devices/lab_pin.sym} 0 7150 0 1 {name=l163 lab=vss}
T {40 pF, dominant pole of loop b} -40 7180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 7100 0 0 {name=b_floor
L=1
W=1
nf=1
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
N 440 7070 440 7050 {lab=vdd}
C {devices/lab_pin.sym} 440 7050 0 1 {name=l164 lab=vdd}
N 440 7130 440 7150 {lab=b_ret}
C {devices/lab_pin.sym} 440 7150 0 1 {name=l165 lab=b_ret}
N 400 7100 380 7100 {lab=vcasn}
C {devices/lab_pin.sym} 380 7100 0 0 {name=l166 lab=vcasn}
N 440 7100 500 7100 {lab=vss}
C {devices/lab_pin.sym} 500 7100 0 1 {name=l167 lab=vss}
T {holds b_ret near vcasn - V_th while in is high at start-up} 380 7180 0 0 0.25 0.25 {}
C {devices/vsource.sym} 840 7100 0 0 {name=Vprobe_b value="dc 0 ac 0"}
N 840 7070 840 7050 {lab=b_fwd}
C {devices/lab_pin.sym} 840 7050 0 1 {name=l168 lab=b_fwd}
N 840 7130 840 7150 {lab=b_ret}
C {devices/lab_pin.sym} 840 7150 0 1 {name=l169 lab=b_ret}
T {Tian probe} 800 7180 0 0 0.25 0.25 {}
C {devices/isource.sym} 1260 7100 0 0 {name=Iprobe_b value="dc 0 ac 0"}
N 1260 7070 1260 7050 {lab=vss}
C {devices/lab_pin.sym} 1260 7050 0 1 {name=l170 lab=vss}
N 1260 7130 1260 7150 {lab=b_ret}
C {devices/lab_pin.sym} 1260 7150 0 1 {name=l171 lab=b_ret}
T {Tian test current} 1220 7180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 7100 0 0 {name=b_sink
L=1
W=16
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
N 1700 7070 1700 7050 {lab=pb_b}
C {devices/lab_pin.sym} 1700 7050 0 1 {name=l172 lab=pb_b}
N 1700 7130 1700 7150 {lab=b_src}
C {devices/lab_pin.sym} 1700 7150 0 1 {name=l173 lab=b_src}
N 1660 7100 1640 7100 {lab=b_fwd}
C {devices/lab_pin.sym} 1640 7100 0 0 {name=l174 lab=b_fwd}
N 1700 7100 1760 7100 {lab=vss}
C {devices/lab_pin.sym} 1760 7100 0 1 {name=l175 lab=vss}
T {trim share of the diode current} 1640 7180 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 7100 0 0 {name=b_sink_res
L=65
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 2100 7070 2100 7050 {lab=b_src}
C {devices/lab_pin.sym} 2100 7050 0 1 {name=l176 lab=b_src}
N 2100 7130 2100 7150 {lab=vss}
C {devices/lab_pin.sym} 2100 7150 0 1 {name=l177 lab=vss}
N 2080 7100 2060 7100 {lab=vss}
C {devices/lab_pin.sym} 2060 7100 0 0 {name=l178 lab=vss}
T {degeneration, lowers the loop gain} 2060 7180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 7520 0 0 {name=b_fixed
L=1
W=120
nf=24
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
N 20 7490 20 7470 {lab=pb_b}
C {devices/lab_pin.sym} 20 7470 0 1 {name=l179 lab=pb_b}
N 20 7550 20 7570 {lab=vss}
C {devices/lab_pin.sym} 20 7570 0 1 {name=l180 lab=vss}
N -20 7520 -40 7520 {lab=ngate}
C {devices/lab_pin.sym} -40 7520 0 0 {name=l181 lab=ngate}
N 20 7520 80 7520 {lab=vss}
C {devices/lab_pin.sym} 80 7520 0 1 {name=l182 lab=vss}
T {fixed share, about 80 percent of the diode current} -40 7600 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 7520 0 0 {name=b_diode
L=0.15
W=5
nf=1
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
N 440 7490 440 7470 {lab=vdd}
C {devices/lab_pin.sym} 440 7470 0 1 {name=l183 lab=vdd}
N 440 7550 440 7570 {lab=b_cas}
C {devices/lab_pin.sym} 440 7570 0 1 {name=l184 lab=b_cas}
N 400 7520 380 7520 {lab=pb_b}
C {devices/lab_pin.sym} 380 7520 0 0 {name=l185 lab=pb_b}
N 440 7520 500 7520 {lab=vdd}
C {devices/lab_pin.sym} 500 7520 0 1 {name=l186 lab=vdd}
T {one gmB PMOS finger, 1/154 of the stage} 380 7600 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 7520 0 0 {name=b_diode_cas
L=0.15
W=5
nf=1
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
N 860 7490 860 7470 {lab=b_cas}
C {devices/lab_pin.sym} 860 7470 0 1 {name=l187 lab=b_cas}
N 860 7550 860 7570 {lab=pb_b}
C {devices/lab_pin.sym} 860 7570 0 1 {name=l188 lab=pb_b}
N 820 7520 800 7520 {lab=vcasp}
C {devices/lab_pin.sym} 800 7520 0 0 {name=l189 lab=vcasp}
N 860 7520 920 7520 {lab=vdd}
C {devices/lab_pin.sym} 920 7520 0 1 {name=l190 lab=vdd}
T {one cascode finger on vcasp, same V_SD as the stage} 800 7600 0 0 0.25 0.25 {}
T {CASCODE GATES} -60 8360 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 8520 0 0 {name=casn_source
L=1
W=20
nf=4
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
N 20 8490 20 8470 {lab=vdd}
C {devices/lab_pin.sym} 20 8470 0 1 {name=l191 lab=vdd}
N 20 8550 20 8570 {lab=vcasn}
C {devices/lab_pin.sym} 20 8570 0 1 {name=l192 lab=vcasn}
N -20 8520 -40 8520 {lab=pgate}
C {devices/lab_pin.sym} -40 8520 0 0 {name=l193 lab=pgate}
N 20 8520 80 8520 {lab=vdd}
C {devices/lab_pin.sym} 80 8520 0 1 {name=l194 lab=vdd}
T {two units, 18 uA} -40 8600 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 8520 0 0 {name=casn_replica
L=0.15
W=1.28
nf=1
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
N 440 8490 440 8470 {lab=vcasn}
C {devices/lab_pin.sym} 440 8470 0 1 {name=l195 lab=vcasn}
N 440 8550 440 8570 {lab=casn_drop}
C {devices/lab_pin.sym} 440 8570 0 1 {name=l196 lab=casn_drop}
N 400 8520 380 8520 {lab=vcasn}
C {devices/lab_pin.sym} 380 8520 0 0 {name=l197 lab=vcasn}
N 440 8520 500 8520 {lab=vss}
C {devices/lab_pin.sym} 500 8520 0 1 {name=l198 lab=vss}
T {gmB NMOS cascode replica at the stage density} 380 8600 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 8520 0 0 {name=casn_res
L=25
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 840 8490 840 8470 {lab=casn_drop}
C {devices/lab_pin.sym} 840 8470 0 1 {name=l199 lab=casn_drop}
N 840 8550 840 8570 {lab=vss}
C {devices/lab_pin.sym} 840 8570 0 1 {name=l200 lab=vss}
N 820 8520 800 8520 {lab=vss}
C {devices/lab_pin.sym} 800 8520 0 0 {name=l201 lab=vss}
T {sets the main NMOS V_DS, about 0.4 V} 800 8600 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 8520 0 0 {name=casn_cap model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 1260 8490 1260 8470 {lab=vcasn}
C {devices/lab_pin.sym} 1260 8470 0 1 {name=l202 lab=vcasn}
N 1260 8550 1260 8570 {lab=vss}
C {devices/lab_pin.sym} 1260 8570 0 1 {name=l203 lab=vss}
T {AC ground for the cascode gate} 1220 8600 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 8520 0 0 {name=casp_sink
L=1
W=80
nf=16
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
N 1700 8490 1700 8470 {lab=vcasp}
C {devices/lab_pin.sym} 1700 8470 0 1 {name=l204 lab=vcasp}
N 1700 8550 1700 8570 {lab=vss}
C {devices/lab_pin.sym} 1700 8570 0 1 {name=l205 lab=vss}
N 1660 8520 1640 8520 {lab=ngate}
C {devices/lab_pin.sym} 1640 8520 0 0 {name=l206 lab=ngate}
N 1700 8520 1760 8520 {lab=vss}
C {devices/lab_pin.sym} 1760 8520 0 1 {name=l207 lab=vss}
T {two units, 18 uA} 1640 8600 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 8520 0 0 {name=casp_replica
L=0.15
W=2.24
nf=1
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
N 2120 8490 2120 8470 {lab=casp_drop}
C {devices/lab_pin.sym} 2120 8470 0 1 {name=l208 lab=casp_drop}
N 2120 8550 2120 8570 {lab=vcasp}
C {devices/lab_pin.sym} 2120 8570 0 1 {name=l209 lab=vcasp}
N 2080 8520 2060 8520 {lab=vcasp}
C {devices/lab_pin.sym} 2060 8520 0 0 {name=l210 lab=vcasp}
N 2120 8520 2180 8520 {lab=vdd}
C {devices/lab_pin.sym} 2180 8520 0 1 {name=l211 lab=vdd}
T {gmB PMOS cascode replica at the stage density} 2060 8600 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 8940 0 0 {name=casp_res
L=27
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 0 8910 0 8890 {lab=vdd}
C {devices/lab_pin.sym} 0 8890 0 1 {name=l212 lab=vdd}
N 0 8970 0 8990 {lab=casp_drop}
C {devices/lab_pin.sym} 0 8990 0 1 {name=l213 lab=casp_drop}
N -20 8940 -40 8940 {lab=vss}
C {devices/lab_pin.sym} -40 8940 0 0 {name=l214 lab=vss}
T {sets the PMOS V_SD, about 0.45 V} -40 9020 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 8940 0 0 {name=casp_cap model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 420 8910 420 8890 {lab=vcasp}
C {devices/lab_pin.sym} 420 8890 0 1 {name=l215 lab=vcasp}
N 420 8970 420 8990 {lab=vdd}
C {devices/lab_pin.sym} 420 8990 0 1 {name=l216 lab=vdd}
T {AC ground for the cascode gate} 380 9020 0 0 0.25 0.25 {}
