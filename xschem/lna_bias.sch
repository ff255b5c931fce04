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
C {sky130_fd_pr/res_high_po_1p41.sym} 2100 0 0 0 {name=degeneration
L=32.5
model=res_high_po_1p41
spiceprefix=X
mult=1}
N 2100 -30 2100 -50 {lab=rsource}
C {devices/lab_pin.sym} 2100 -50 0 1 {name=l16 lab=rsource}
N 2100 30 2100 50 {lab=vss}
C {devices/lab_pin.sym} 2100 50 0 1 {name=l17 lab=vss}
N 2080 0 2060 0 {lab=vss}
C {devices/lab_pin.sym} 2060 0 0 0 {name=l18 lab=vss}
T {1.41 um wide for matching, sets 9.4 uA at tt} 2060 80 0 0 0.25 0.25 {}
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
T {two PMOS fingers, 4.7 uA each, L = 1 um} -40 500 0 0 0.25 0.25 {}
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
W=60
nf=12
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
T {12 fingers, 56 uA, 1/30 of the inverter} -40 3500 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 3420 0 0 {name=inv_target
L=1
W=8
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
N 440 3390 440 3370 {lab=inv_target}
C {devices/lab_pin.sym} 440 3370 0 1 {name=l51 lab=inv_target}
N 440 3450 440 3470 {lab=vss}
C {devices/lab_pin.sym} 440 3470 0 1 {name=l52 lab=vss}
N 400 3420 380 3420 {lab=inv_target}
C {devices/lab_pin.sym} 380 3420 0 0 {name=l53 lab=inv_target}
N 440 3420 500 3420 {lab=vss}
C {devices/lab_pin.sym} 500 3420 0 1 {name=l54 lab=vss}
T {W/L 8, long enough to match, V_GS near x} 380 3500 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 3420 0 0 {name=inv_replica_p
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
T {two inverter PMOS fingers, 1/30, at the real V_SD} 800 3500 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 3420 0 0 {name=inv_replica_n
L=1
W=8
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
N 1280 3390 1280 3370 {lab=inv_ret}
C {devices/lab_pin.sym} 1280 3370 0 1 {name=l59 lab=inv_ret}
N 1280 3450 1280 3470 {lab=vss}
C {devices/lab_pin.sym} 1280 3470 0 1 {name=l60 lab=vss}
N 1240 3420 1220 3420 {lab=inv_ret}
C {devices/lab_pin.sym} 1220 3420 0 0 {name=l61 lab=inv_ret}
N 1280 3420 1340 3420 {lab=vss}
C {devices/lab_pin.sym} 1340 3420 0 1 {name=l62 lab=vss}
T {matched to inv_target} 1220 3500 0 0 0.25 0.25 {}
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
N 20 3810 20 3790 {lab=inv_tail}
C {devices/lab_pin.sym} 20 3790 0 1 {name=l67 lab=inv_tail}
N 20 3870 20 3890 {lab=vss}
C {devices/lab_pin.sym} 20 3890 0 1 {name=l68 lab=vss}
N -20 3840 -40 3840 {lab=ngate}
C {devices/lab_pin.sym} -40 3840 0 0 {name=l69 lab=ngate}
N 20 3840 80 3840 {lab=vss}
C {devices/lab_pin.sym} 80 3840 0 1 {name=l70 lab=vss}
T {28 uA, slews pb_inv and its gate filters fast} -40 3920 0 0 0.25 0.25 {}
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
T {FLOOR OF THE LOOP OUTPUTS} -60 4680 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 4840 0 0 {name=floor_source
L=1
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
N 20 4810 20 4790 {lab=vdd}
C {devices/lab_pin.sym} 20 4790 0 1 {name=l89 lab=vdd}
N 20 4870 20 4890 {lab=floor_ref}
C {devices/lab_pin.sym} 20 4890 0 1 {name=l90 lab=floor_ref}
N -20 4840 -40 4840 {lab=pgate}
C {devices/lab_pin.sym} -40 4840 0 0 {name=l91 lab=pgate}
N 20 4840 80 4840 {lab=vdd}
C {devices/lab_pin.sym} 80 4840 0 1 {name=l92 lab=vdd}
T {one finger, 4.7 uA} -40 4920 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 4840 0 0 {name=floor_top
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
N 440 4810 440 4790 {lab=floor_ref}
C {devices/lab_pin.sym} 440 4790 0 1 {name=l93 lab=floor_ref}
N 440 4870 440 4890 {lab=floor_mid}
C {devices/lab_pin.sym} 440 4890 0 1 {name=l94 lab=floor_mid}
N 400 4840 380 4840 {lab=floor_ref}
C {devices/lab_pin.sym} 380 4840 0 0 {name=l95 lab=floor_ref}
N 440 4840 500 4840 {lab=vss}
C {devices/lab_pin.sym} 500 4840 0 1 {name=l96 lab=vss}
T {copy of the floor follower at its own current} 380 4920 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 4840 0 0 {name=floor_sink
L=1
W=24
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
N 860 4810 860 4790 {lab=floor_mid}
C {devices/lab_pin.sym} 860 4790 0 1 {name=l97 lab=floor_mid}
N 860 4870 860 4890 {lab=floor_src}
C {devices/lab_pin.sym} 860 4890 0 1 {name=l98 lab=floor_src}
N 820 4840 800 4840 {lab=floor_mid}
C {devices/lab_pin.sym} 800 4840 0 0 {name=l99 lab=floor_mid}
N 860 4840 920 4840 {lab=vss}
C {devices/lab_pin.sym} 920 4840 0 1 {name=l100 lab=vss}
T {three trim sinks in parallel} 800 4920 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1260 4840 0 0 {name=floor_res
L=9.33
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 1260 4810 1260 4790 {lab=floor_src}
C {devices/lab_pin.sym} 1260 4790 0 1 {name=l101 lab=floor_src}
N 1260 4870 1260 4890 {lab=vss}
C {devices/lab_pin.sym} 1260 4890 0 1 {name=l102 lab=vss}
N 1240 4840 1220 4840 {lab=vss}
C {devices/lab_pin.sym} 1220 4840 0 0 {name=l103 lab=vss}
T {a third of the trim resistor} 1220 4920 0 0 0.25 0.25 {}
T {OUTPUT LOOP A} -60 5680 0 0 0.5 0.5 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 5840 0 0 {name=a_filter model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 0 5810 0 5790 {lab=sense_a}
C {devices/lab_pin.sym} 0 5790 0 1 {name=l104 lab=sense_a}
N 0 5870 0 5890 {lab=vss}
C {devices/lab_pin.sym} 0 5890 0 1 {name=l105 lab=vss}
T {filters sense_a against RF} -40 5920 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 5840 0 0 {name=a_tail_set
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
model=nfet_01v8
spiceprefix=X
}
N 440 5810 440 5790 {lab=a_src_set}
C {devices/lab_pin.sym} 440 5790 0 1 {name=l106 lab=a_src_set}
N 440 5870 440 5890 {lab=vss}
C {devices/lab_pin.sym} 440 5890 0 1 {name=l107 lab=vss}
N 400 5840 380 5840 {lab=ngate}
C {devices/lab_pin.sym} 380 5840 0 0 {name=l108 lab=ngate}
N 440 5840 500 5840 {lab=vss}
C {devices/lab_pin.sym} 500 5840 0 1 {name=l109 lab=vss}
T {2.3 uA each side, sources split for the degeneration} 380 5920 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 5840 0 0 {name=a_tail_sense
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
model=nfet_01v8
spiceprefix=X
}
N 860 5810 860 5790 {lab=a_src_sense}
C {devices/lab_pin.sym} 860 5790 0 1 {name=l110 lab=a_src_sense}
N 860 5870 860 5890 {lab=vss}
C {devices/lab_pin.sym} 860 5890 0 1 {name=l111 lab=vss}
N 820 5840 800 5840 {lab=ngate}
C {devices/lab_pin.sym} 800 5840 0 0 {name=l112 lab=ngate}
N 860 5840 920 5840 {lab=vss}
C {devices/lab_pin.sym} 920 5840 0 1 {name=l113 lab=vss}
T {matched to a_tail_set} 800 5920 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 5840 0 0 {name=a_in_set
L=2
W=8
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
N 1280 5810 1280 5790 {lab=a_mirror}
C {devices/lab_pin.sym} 1280 5790 0 1 {name=l114 lab=a_mirror}
N 1280 5870 1280 5890 {lab=a_src_set}
C {devices/lab_pin.sym} 1280 5890 0 1 {name=l115 lab=a_src_set}
N 1240 5840 1220 5840 {lab=vset}
C {devices/lab_pin.sym} 1220 5840 0 0 {name=l116 lab=vset}
N 1280 5840 1340 5840 {lab=vss}
C {devices/lab_pin.sym} 1340 5840 0 1 {name=l117 lab=vss}
T {lvt pair for headroom at 1.62 V, 16 um2 against offset} 1220 5920 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 5840 0 0 {name=a_in_sense
L=2
W=8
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
N 1700 5810 1700 5790 {lab=a_ret}
C {devices/lab_pin.sym} 1700 5790 0 1 {name=l118 lab=a_ret}
N 1700 5870 1700 5890 {lab=a_src_sense}
C {devices/lab_pin.sym} 1700 5890 0 1 {name=l119 lab=a_src_sense}
N 1660 5840 1640 5840 {lab=sense_a}
C {devices/lab_pin.sym} 1640 5840 0 0 {name=l120 lab=sense_a}
N 1700 5840 1760 5840 {lab=vss}
C {devices/lab_pin.sym} 1760 5840 0 1 {name=l121 lab=vss}
T {matched to a_in_set} 1640 5920 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 5840 0 0 {name=a_deg
L=150
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 2100 5810 2100 5790 {lab=a_src_set}
C {devices/lab_pin.sym} 2100 5790 0 1 {name=l122 lab=a_src_set}
N 2100 5870 2100 5890 {lab=a_src_sense}
C {devices/lab_pin.sym} 2100 5890 0 1 {name=l123 lab=a_src_sense}
N 2080 5840 2060 5840 {lab=vss}
C {devices/lab_pin.sym} 2060 5840 0 0 {name=l124 lab=vss}
T {140 kohm between the sources, gm near 6 uS} 2060 5920 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 6260 0 0 {name=a_load
L=3
W=8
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
N 20 6230 20 6210 {lab=vdd}
C {devices/lab_pin.sym} 20 6210 0 1 {name=l125 lab=vdd}
N 20 6290 20 6310 {lab=a_mirror}
C {devices/lab_pin.sym} 20 6310 0 1 {name=l126 lab=a_mirror}
N -20 6260 -40 6260 {lab=a_mirror}
C {devices/lab_pin.sym} -40 6260 0 0 {name=l127 lab=a_mirror}
N 20 6260 80 6260 {lab=vdd}
C {devices/lab_pin.sym} 80 6260 0 1 {name=l128 lab=vdd}
T {W/L 2.7, low gm/I against offset} -40 6340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 6260 0 0 {name=a_out
L=3
W=8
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
N 440 6230 440 6210 {lab=vdd}
C {devices/lab_pin.sym} 440 6210 0 1 {name=l129 lab=vdd}
N 440 6290 440 6310 {lab=a_ret}
C {devices/lab_pin.sym} 440 6310 0 1 {name=l130 lab=a_ret}
N 400 6260 380 6260 {lab=a_mirror}
C {devices/lab_pin.sym} 380 6260 0 0 {name=l131 lab=a_mirror}
N 440 6260 500 6260 {lab=vdd}
C {devices/lab_pin.sym} 500 6260 0 1 {name=l132 lab=vdd}
T {matched to a_load} 380 6340 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 6260 0 0 {name=a_comp model=cap_mim_m3_1 W=141.42 L=141.42 MF=1 spiceprefix=X}
N 840 6230 840 6210 {lab=a_zero}
C {devices/lab_pin.sym} 840 6210 0 1 {name=l133 lab=a_zero}
N 840 6290 840 6310 {lab=vss}
C {devices/lab_pin.sym} 840 6310 0 1 {name=l134 lab=vss}
T {40 pF, dominant pole of loop a} 800 6340 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1260 6260 0 0 {name=a_zero_res
L=17
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 1260 6230 1260 6210 {lab=a_ret}
C {devices/lab_pin.sym} 1260 6210 0 1 {name=l135 lab=a_ret}
N 1260 6290 1260 6310 {lab=a_zero}
C {devices/lab_pin.sym} 1260 6310 0 1 {name=l136 lab=a_zero}
N 1240 6260 1220 6260 {lab=vss}
C {devices/lab_pin.sym} 1220 6260 0 0 {name=l137 lab=vss}
T {16 kohm, zero near 250 kHz for phase margin} 1220 6340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 6260 0 0 {name=a_floor
L=4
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
N 1700 6230 1700 6210 {lab=vdd}
C {devices/lab_pin.sym} 1700 6210 0 1 {name=l138 lab=vdd}
N 1700 6290 1700 6310 {lab=a_ret}
C {devices/lab_pin.sym} 1700 6310 0 1 {name=l139 lab=a_ret}
N 1660 6260 1640 6260 {lab=floor_ref}
C {devices/lab_pin.sym} 1640 6260 0 0 {name=l140 lab=floor_ref}
N 1700 6260 1760 6260 {lab=vss}
C {devices/lab_pin.sym} 1760 6260 0 1 {name=l141 lab=vss}
T {W/L 1/4, keeps a_ret off 0 V without loading it at 110 C} 1640 6340 0 0 0.25 0.25 {}
C {devices/vsource.sym} 2100 6260 0 0 {name=Vprobe_a value="dc 0 ac 0"}
N 2100 6230 2100 6210 {lab=a_fwd}
C {devices/lab_pin.sym} 2100 6210 0 1 {name=l142 lab=a_fwd}
N 2100 6290 2100 6310 {lab=a_ret}
C {devices/lab_pin.sym} 2100 6310 0 1 {name=l143 lab=a_ret}
T {Tian probe} 2060 6340 0 0 0.25 0.25 {}
C {devices/isource.sym} 0 6680 0 0 {name=Iprobe_a value="dc 0 ac 0"}
N 0 6650 0 6630 {lab=vss}
C {devices/lab_pin.sym} 0 6630 0 1 {name=l144 lab=vss}
N 0 6710 0 6730 {lab=a_ret}
C {devices/lab_pin.sym} 0 6730 0 1 {name=l145 lab=a_ret}
T {Tian test current} -40 6760 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 6680 0 0 {name=a_sink
L=1
W=8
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
N 440 6650 440 6630 {lab=pb_a}
C {devices/lab_pin.sym} 440 6630 0 1 {name=l146 lab=pb_a}
N 440 6710 440 6730 {lab=a_src}
C {devices/lab_pin.sym} 440 6730 0 1 {name=l147 lab=a_src}
N 400 6680 380 6680 {lab=a_fwd}
C {devices/lab_pin.sym} 380 6680 0 0 {name=l148 lab=a_fwd}
N 440 6680 500 6680 {lab=vss}
C {devices/lab_pin.sym} 500 6680 0 1 {name=l149 lab=vss}
T {trim share, about half the diode current at tt} 380 6760 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 6680 0 0 {name=a_sink_res
L=28
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 840 6650 840 6630 {lab=a_src}
C {devices/lab_pin.sym} 840 6630 0 1 {name=l150 lab=a_src}
N 840 6710 840 6730 {lab=vss}
C {devices/lab_pin.sym} 840 6730 0 1 {name=l151 lab=vss}
N 820 6680 800 6680 {lab=vss}
C {devices/lab_pin.sym} 800 6680 0 0 {name=l152 lab=vss}
T {26 kohm, sets the trim range and the loop gain} 800 6760 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 6680 0 0 {name=a_fixed
L=1
W=55
nf=11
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
N 1280 6650 1280 6630 {lab=pb_a}
C {devices/lab_pin.sym} 1280 6630 0 1 {name=l153 lab=pb_a}
N 1280 6710 1280 6730 {lab=vss}
C {devices/lab_pin.sym} 1280 6730 0 1 {name=l154 lab=vss}
N 1240 6680 1220 6680 {lab=ngate}
C {devices/lab_pin.sym} 1220 6680 0 0 {name=l155 lab=ngate}
N 1280 6680 1340 6680 {lab=vss}
C {devices/lab_pin.sym} 1340 6680 0 1 {name=l156 lab=vss}
T {fixed share, 11 fingers, about half the diode current} 1220 6760 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 6680 0 0 {name=a_diode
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
N 1700 6650 1700 6630 {lab=vdd}
C {devices/lab_pin.sym} 1700 6630 0 1 {name=l157 lab=vdd}
N 1700 6710 1700 6730 {lab=a_cas}
C {devices/lab_pin.sym} 1700 6730 0 1 {name=l158 lab=a_cas}
N 1660 6680 1640 6680 {lab=pb_a}
C {devices/lab_pin.sym} 1640 6680 0 0 {name=l159 lab=pb_a}
N 1700 6680 1760 6680 {lab=vdd}
C {devices/lab_pin.sym} 1760 6680 0 1 {name=l160 lab=vdd}
T {one gmA PMOS finger, 1/20 of the stage} 1640 6760 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 6680 0 0 {name=a_diode_cas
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
N 2120 6650 2120 6630 {lab=a_cas}
C {devices/lab_pin.sym} 2120 6630 0 1 {name=l161 lab=a_cas}
N 2120 6710 2120 6730 {lab=pb_a}
C {devices/lab_pin.sym} 2120 6730 0 1 {name=l162 lab=pb_a}
N 2080 6680 2060 6680 {lab=vcasp}
C {devices/lab_pin.sym} 2060 6680 0 0 {name=l163 lab=vcasp}
N 2120 6680 2180 6680 {lab=vdd}
C {devices/lab_pin.sym} 2180 6680 0 1 {name=l164 lab=vdd}
T {one cascode finger on vcasp, same V_SD as the stage} 2060 6760 0 0 0.25 0.25 {}
T {OUTPUT LOOP B} -60 7520 0 0 0.5 0.5 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 7680 0 0 {name=b_filter model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 0 7650 0 7630 {lab=sense_b}
C {devices/lab_pin.sym} 0 7630 0 1 {name=l165 lab=sense_b}
N 0 7710 0 7730 {lab=vss}
C {devices/lab_pin.sym} 0 7730 0 1 {name=l166 lab=vss}
T {filters sense_b against RF} -40 7760 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 7680 0 0 {name=b_tail_set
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
model=nfet_01v8
spiceprefix=X
}
N 440 7650 440 7630 {lab=b_src_set}
C {devices/lab_pin.sym} 440 7630 0 1 {name=l167 lab=b_src_set}
N 440 7710 440 7730 {lab=vss}
C {devices/lab_pin.sym} 440 7730 0 1 {name=l168 lab=vss}
N 400 7680 380 7680 {lab=ngate}
C {devices/lab_pin.sym} 380 7680 0 0 {name=l169 lab=ngate}
N 440 7680 500 7680 {lab=vss}
C {devices/lab_pin.sym} 500 7680 0 1 {name=l170 lab=vss}
T {2.3 uA each side, sources split for the degeneration} 380 7760 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 7680 0 0 {name=b_tail_sense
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
model=nfet_01v8
spiceprefix=X
}
N 860 7650 860 7630 {lab=b_src_sense}
C {devices/lab_pin.sym} 860 7630 0 1 {name=l171 lab=b_src_sense}
N 860 7710 860 7730 {lab=vss}
C {devices/lab_pin.sym} 860 7730 0 1 {name=l172 lab=vss}
N 820 7680 800 7680 {lab=ngate}
C {devices/lab_pin.sym} 800 7680 0 0 {name=l173 lab=ngate}
N 860 7680 920 7680 {lab=vss}
C {devices/lab_pin.sym} 920 7680 0 1 {name=l174 lab=vss}
T {matched to b_tail_set} 800 7760 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 7680 0 0 {name=b_in_set
L=2
W=8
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
N 1280 7650 1280 7630 {lab=b_mirror}
C {devices/lab_pin.sym} 1280 7630 0 1 {name=l175 lab=b_mirror}
N 1280 7710 1280 7730 {lab=b_src_set}
C {devices/lab_pin.sym} 1280 7730 0 1 {name=l176 lab=b_src_set}
N 1240 7680 1220 7680 {lab=vset}
C {devices/lab_pin.sym} 1220 7680 0 0 {name=l177 lab=vset}
N 1280 7680 1340 7680 {lab=vss}
C {devices/lab_pin.sym} 1340 7680 0 1 {name=l178 lab=vss}
T {lvt pair for headroom at 1.62 V, 16 um2 against offset} 1220 7760 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 7680 0 0 {name=b_in_sense
L=2
W=8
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
N 1700 7650 1700 7630 {lab=b_ret}
C {devices/lab_pin.sym} 1700 7630 0 1 {name=l179 lab=b_ret}
N 1700 7710 1700 7730 {lab=b_src_sense}
C {devices/lab_pin.sym} 1700 7730 0 1 {name=l180 lab=b_src_sense}
N 1660 7680 1640 7680 {lab=sense_b}
C {devices/lab_pin.sym} 1640 7680 0 0 {name=l181 lab=sense_b}
N 1700 7680 1760 7680 {lab=vss}
C {devices/lab_pin.sym} 1760 7680 0 1 {name=l182 lab=vss}
T {matched to b_in_set} 1640 7760 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 7680 0 0 {name=b_deg
L=150
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 2100 7650 2100 7630 {lab=b_src_set}
C {devices/lab_pin.sym} 2100 7630 0 1 {name=l183 lab=b_src_set}
N 2100 7710 2100 7730 {lab=b_src_sense}
C {devices/lab_pin.sym} 2100 7730 0 1 {name=l184 lab=b_src_sense}
N 2080 7680 2060 7680 {lab=vss}
C {devices/lab_pin.sym} 2060 7680 0 0 {name=l185 lab=vss}
T {140 kohm between the sources, gm near 6 uS} 2060 7760 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 8100 0 0 {name=b_load
L=3
W=8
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
N 20 8070 20 8050 {lab=vdd}
C {devices/lab_pin.sym} 20 8050 0 1 {name=l186 lab=vdd}
N 20 8130 20 8150 {lab=b_mirror}
C {devices/lab_pin.sym} 20 8150 0 1 {name=l187 lab=b_mirror}
N -20 8100 -40 8100 {lab=b_mirror}
C {devices/lab_pin.sym} -40 8100 0 0 {name=l188 lab=b_mirror}
N 20 8100 80 8100 {lab=vdd}
C {devices/lab_pin.sym} 80 8100 0 1 {name=l189 lab=vdd}
T {W/L 2.7, low gm/I against offset} -40 8180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 8100 0 0 {name=b_out
L=3
W=8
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
N 440 8070 440 8050 {lab=vdd}
C {devices/lab_pin.sym} 440 8050 0 1 {name=l190 lab=vdd}
N 440 8130 440 8150 {lab=b_ret}
C {devices/lab_pin.sym} 440 8150 0 1 {name=l191 lab=b_ret}
N 400 8100 380 8100 {lab=b_mirror}
C {devices/lab_pin.sym} 380 8100 0 0 {name=l192 lab=b_mirror}
N 440 8100 500 8100 {lab=vdd}
C {devices/lab_pin.sym} 500 8100 0 1 {name=l193 lab=vdd}
T {matched to b_load} 380 8180 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 8100 0 0 {name=b_comp model=cap_mim_m3_1 W=141.42 L=141.42 MF=1 spiceprefix=X}
N 840 8070 840 8050 {lab=b_zero}
C {devices/lab_pin.sym} 840 8050 0 1 {name=l194 lab=b_zero}
N 840 8130 840 8150 {lab=vss}
C {devices/lab_pin.sym} 840 8150 0 1 {name=l195 lab=vss}
T {40 pF, dominant pole of loop b} 800 8180 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1260 8100 0 0 {name=b_zero_res
L=17
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 1260 8070 1260 8050 {lab=b_ret}
C {devices/lab_pin.sym} 1260 8050 0 1 {name=l196 lab=b_ret}
N 1260 8130 1260 8150 {lab=b_zero}
C {devices/lab_pin.sym} 1260 8150 0 1 {name=l197 lab=b_zero}
N 1240 8100 1220 8100 {lab=vss}
C {devices/lab_pin.sym} 1220 8100 0 0 {name=l198 lab=vss}
T {16 kohm, zero near 250 kHz for phase margin} 1220 8180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 8100 0 0 {name=b_floor
L=4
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
N 1700 8070 1700 8050 {lab=vdd}
C {devices/lab_pin.sym} 1700 8050 0 1 {name=l199 lab=vdd}
N 1700 8130 1700 8150 {lab=b_ret}
C {devices/lab_pin.sym} 1700 8150 0 1 {name=l200 lab=b_ret}
N 1660 8100 1640 8100 {lab=floor_ref}
C {devices/lab_pin.sym} 1640 8100 0 0 {name=l201 lab=floor_ref}
N 1700 8100 1760 8100 {lab=vss}
C {devices/lab_pin.sym} 1760 8100 0 1 {name=l202 lab=vss}
T {W/L 1/4, keeps b_ret off 0 V without loading it at 110 C} 1640 8180 0 0 0.25 0.25 {}
C {devices/vsource.sym} 2100 8100 0 0 {name=Vprobe_b value="dc 0 ac 0"}
N 2100 8070 2100 8050 {lab=b_fwd}
C {devices/lab_pin.sym} 2100 8050 0 1 {name=l203 lab=b_fwd}
N 2100 8130 2100 8150 {lab=b_ret}
C {devices/lab_pin.sym} 2100 8150 0 1 {name=l204 lab=b_ret}
T {Tian probe} 2060 8180 0 0 0.25 0.25 {}
C {devices/isource.sym} 0 8520 0 0 {name=Iprobe_b value="dc 0 ac 0"}
N 0 8490 0 8470 {lab=vss}
C {devices/lab_pin.sym} 0 8470 0 1 {name=l205 lab=vss}
N 0 8550 0 8570 {lab=b_ret}
C {devices/lab_pin.sym} 0 8570 0 1 {name=l206 lab=b_ret}
T {Tian test current} -40 8600 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 8520 0 0 {name=b_sink
L=1
W=8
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
N 440 8490 440 8470 {lab=pb_b}
C {devices/lab_pin.sym} 440 8470 0 1 {name=l207 lab=pb_b}
N 440 8550 440 8570 {lab=b_src}
C {devices/lab_pin.sym} 440 8570 0 1 {name=l208 lab=b_src}
N 400 8520 380 8520 {lab=b_fwd}
C {devices/lab_pin.sym} 380 8520 0 0 {name=l209 lab=b_fwd}
N 440 8520 500 8520 {lab=vss}
C {devices/lab_pin.sym} 500 8520 0 1 {name=l210 lab=vss}
T {trim share, about half the diode current at tt} 380 8600 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 8520 0 0 {name=b_sink_res
L=28
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 840 8490 840 8470 {lab=b_src}
C {devices/lab_pin.sym} 840 8470 0 1 {name=l211 lab=b_src}
N 840 8550 840 8570 {lab=vss}
C {devices/lab_pin.sym} 840 8570 0 1 {name=l212 lab=vss}
N 820 8520 800 8520 {lab=vss}
C {devices/lab_pin.sym} 800 8520 0 0 {name=l213 lab=vss}
T {26 kohm, sets the trim range and the loop gain} 800 8600 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 8520 0 0 {name=b_fixed
L=1
W=55
nf=11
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
N 1280 8490 1280 8470 {lab=pb_b}
C {devices/lab_pin.sym} 1280 8470 0 1 {name=l214 lab=pb_b}
N 1280 8550 1280 8570 {lab=vss}
C {devices/lab_pin.sym} 1280 8570 0 1 {name=l215 lab=vss}
N 1240 8520 1220 8520 {lab=ngate}
C {devices/lab_pin.sym} 1220 8520 0 0 {name=l216 lab=ngate}
N 1280 8520 1340 8520 {lab=vss}
C {devices/lab_pin.sym} 1340 8520 0 1 {name=l217 lab=vss}
T {fixed share, 11 fingers, about half the diode current} 1220 8600 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 8520 0 0 {name=b_diode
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
N 1700 8490 1700 8470 {lab=vdd}
C {devices/lab_pin.sym} 1700 8470 0 1 {name=l218 lab=vdd}
N 1700 8550 1700 8570 {lab=b_cas}
C {devices/lab_pin.sym} 1700 8570 0 1 {name=l219 lab=b_cas}
N 1660 8520 1640 8520 {lab=pb_b}
C {devices/lab_pin.sym} 1640 8520 0 0 {name=l220 lab=pb_b}
N 1700 8520 1760 8520 {lab=vdd}
C {devices/lab_pin.sym} 1760 8520 0 1 {name=l221 lab=vdd}
T {one gmB PMOS finger, 1/220 of the stage} 1640 8600 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 8520 0 0 {name=b_diode_cas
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
N 2120 8490 2120 8470 {lab=b_cas}
C {devices/lab_pin.sym} 2120 8470 0 1 {name=l222 lab=b_cas}
N 2120 8550 2120 8570 {lab=pb_b}
C {devices/lab_pin.sym} 2120 8570 0 1 {name=l223 lab=pb_b}
N 2080 8520 2060 8520 {lab=vcasp}
C {devices/lab_pin.sym} 2060 8520 0 0 {name=l224 lab=vcasp}
N 2120 8520 2180 8520 {lab=vdd}
C {devices/lab_pin.sym} 2180 8520 0 1 {name=l225 lab=vdd}
T {one cascode finger on vcasp, same V_SD as the stage} 2060 8600 0 0 0.25 0.25 {}
T {CASCODE GATES} -60 9360 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 9520 0 0 {name=casn_source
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
N 20 9490 20 9470 {lab=vdd}
C {devices/lab_pin.sym} 20 9470 0 1 {name=l226 lab=vdd}
N 20 9550 20 9570 {lab=vcasn}
C {devices/lab_pin.sym} 20 9570 0 1 {name=l227 lab=vcasn}
N -20 9520 -40 9520 {lab=pgate}
C {devices/lab_pin.sym} -40 9520 0 0 {name=l228 lab=pgate}
N 20 9520 80 9520 {lab=vdd}
C {devices/lab_pin.sym} 80 9520 0 1 {name=l229 lab=vdd}
T {four fingers, 19 uA} -40 9600 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 9520 0 0 {name=casn_replica
L=0.15
W=1.44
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
N 440 9490 440 9470 {lab=vcasn}
C {devices/lab_pin.sym} 440 9470 0 1 {name=l230 lab=vcasn}
N 440 9550 440 9570 {lab=casn_drop}
C {devices/lab_pin.sym} 440 9570 0 1 {name=l231 lab=casn_drop}
N 400 9520 380 9520 {lab=vcasn}
C {devices/lab_pin.sym} 380 9520 0 0 {name=l232 lab=vcasn}
N 440 9520 500 9520 {lab=vss}
C {devices/lab_pin.sym} 500 9520 0 1 {name=l233 lab=vss}
T {gmB NMOS cascode replica at the stage density} 380 9600 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 9520 0 0 {name=casn_res
L=25
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 840 9490 840 9470 {lab=casn_drop}
C {devices/lab_pin.sym} 840 9470 0 1 {name=l234 lab=casn_drop}
N 840 9550 840 9570 {lab=vss}
C {devices/lab_pin.sym} 840 9570 0 1 {name=l235 lab=vss}
N 820 9520 800 9520 {lab=vss}
C {devices/lab_pin.sym} 800 9520 0 0 {name=l236 lab=vss}
T {sets the main NMOS V_DS, about 0.4 V} 800 9600 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 9520 0 0 {name=casn_cap model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 1260 9490 1260 9470 {lab=vcasn}
C {devices/lab_pin.sym} 1260 9470 0 1 {name=l237 lab=vcasn}
N 1260 9550 1260 9570 {lab=vss}
C {devices/lab_pin.sym} 1260 9570 0 1 {name=l238 lab=vss}
T {AC ground for the cascode gate} 1220 9600 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 9520 0 0 {name=casp_sink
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
N 1700 9490 1700 9470 {lab=vcasp}
C {devices/lab_pin.sym} 1700 9470 0 1 {name=l239 lab=vcasp}
N 1700 9550 1700 9570 {lab=vss}
C {devices/lab_pin.sym} 1700 9570 0 1 {name=l240 lab=vss}
N 1660 9520 1640 9520 {lab=ngate}
C {devices/lab_pin.sym} 1640 9520 0 0 {name=l241 lab=ngate}
N 1700 9520 1760 9520 {lab=vss}
C {devices/lab_pin.sym} 1760 9520 0 1 {name=l242 lab=vss}
T {16 fingers, 19 uA} 1640 9600 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 9520 0 0 {name=casp_replica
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
N 2120 9490 2120 9470 {lab=casp_drop}
C {devices/lab_pin.sym} 2120 9470 0 1 {name=l243 lab=casp_drop}
N 2120 9550 2120 9570 {lab=vcasp}
C {devices/lab_pin.sym} 2120 9570 0 1 {name=l244 lab=vcasp}
N 2080 9520 2060 9520 {lab=vcasp}
C {devices/lab_pin.sym} 2060 9520 0 0 {name=l245 lab=vcasp}
N 2120 9520 2180 9520 {lab=vdd}
C {devices/lab_pin.sym} 2180 9520 0 1 {name=l246 lab=vdd}
T {gmB PMOS cascode replica at the stage density} 2060 9600 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 9940 0 0 {name=casp_res
L=27
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 0 9910 0 9890 {lab=vdd}
C {devices/lab_pin.sym} 0 9890 0 1 {name=l247 lab=vdd}
N 0 9970 0 9990 {lab=casp_drop}
C {devices/lab_pin.sym} 0 9990 0 1 {name=l248 lab=casp_drop}
N -20 9940 -40 9940 {lab=vss}
C {devices/lab_pin.sym} -40 9940 0 0 {name=l249 lab=vss}
T {sets the PMOS V_SD, about 0.45 V} -40 10020 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 9940 0 0 {name=casp_cap model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 420 9910 420 9890 {lab=vcasp}
C {devices/lab_pin.sym} 420 9890 0 1 {name=l250 lab=vcasp}
N 420 9970 420 9990 {lab=vdd}
C {devices/lab_pin.sym} 420 9990 0 1 {name=l251 lab=vdd}
T {AC ground for the cascode gate} 380 10020 0 0 0.25 0.25 {}
