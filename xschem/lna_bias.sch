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
L=4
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
N 20 390 20 370 {lab=vdd}
C {devices/lab_pin.sym} 20 370 0 1 {name=l19 lab=vdd}
N 20 450 20 470 {lab=ngate}
C {devices/lab_pin.sym} 20 470 0 1 {name=l20 lab=ngate}
N -20 420 -40 420 {lab=pgate}
C {devices/lab_pin.sym} -40 420 0 0 {name=l21 lab=pgate}
N 20 420 80 420 {lab=vdd}
C {devices/lab_pin.sym} 80 420 0 1 {name=l22 lab=vdd}
T {eight fingers, 9.4 uA, L = 4 um for matching} -40 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 420 0 0 {name=mirror_diode
L=4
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
C {sky130_fd_pr/res_high_po_0p35.sym} 0 2420 0 0 {name=set_top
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
T {vset = vdd/2, 4.8 uA} -40 2500 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1260 2420 0 0 {name=set_lower
L=200
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 1260 2390 1260 2370 {lab=vset}
C {devices/lab_pin.sym} 1260 2370 0 1 {name=l48 lab=vset}
N 1260 2450 1260 2470 {lab=vss}
C {devices/lab_pin.sym} 1260 2470 0 1 {name=l49 lab=vss}
N 1240 2420 1220 2420 {lab=vss}
C {devices/lab_pin.sym} 1220 2420 0 0 {name=l50 lab=vss}
T {matched to set_top} 1220 2500 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 2420 0 0 {name=set_cap model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
N 1680 2390 1680 2370 {lab=vset}
C {devices/lab_pin.sym} 1680 2370 0 1 {name=l51 lab=vset}
N 1680 2450 1680 2470 {lab=vss}
C {devices/lab_pin.sym} 1680 2470 0 1 {name=l52 lab=vss}
T {own decoupling of vset} 1640 2500 0 0 0.25 0.25 {}
T {INVERTER CURRENT LOOP} -60 3260 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3420 0 0 {name=inv_target_source
L=4
W=140
nf=28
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
C {devices/lab_pin.sym} 20 3370 0 1 {name=l53 lab=vdd}
N 20 3450 20 3470 {lab=inv_target}
C {devices/lab_pin.sym} 20 3470 0 1 {name=l54 lab=inv_target}
N -20 3420 -40 3420 {lab=pgate}
C {devices/lab_pin.sym} -40 3420 0 0 {name=l55 lab=pgate}
N 20 3420 80 3420 {lab=vdd}
C {devices/lab_pin.sym} 80 3420 0 1 {name=l56 lab=vdd}
T {28 fingers, 33 uA, PTAT share} -40 3500 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 3420 0 0 {name=inv_target
L=4
W=24
nf=6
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
C {devices/lab_pin.sym} 440 3370 0 1 {name=l57 lab=inv_target}
N 440 3450 440 3470 {lab=vss}
C {devices/lab_pin.sym} 440 3470 0 1 {name=l58 lab=vss}
N 400 3420 380 3420 {lab=inv_target}
C {devices/lab_pin.sym} 380 3420 0 0 {name=l59 lab=inv_target}
N 440 3420 500 3420 {lab=vss}
C {devices/lab_pin.sym} 500 3420 0 1 {name=l60 lab=vss}
T {W/L 6 at L = 4 um, V_GS near x} 380 3500 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 3420 0 0 {name=inv_replica_p
L=0.18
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
N 860 3390 860 3370 {lab=vdd}
C {devices/lab_pin.sym} 860 3370 0 1 {name=l61 lab=vdd}
N 860 3450 860 3470 {lab=inv_ret}
C {devices/lab_pin.sym} 860 3470 0 1 {name=l62 lab=inv_ret}
N 820 3420 800 3420 {lab=pb_inv}
C {devices/lab_pin.sym} 800 3420 0 0 {name=l63 lab=pb_inv}
N 860 3420 920 3420 {lab=vdd}
C {devices/lab_pin.sym} 920 3420 0 1 {name=l64 lab=vdd}
T {eight inverter PMOS fingers at the real V_SD, wide against mismatch of the supply power} 800 3500 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 3420 0 0 {name=inv_replica_n
L=4
W=96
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
N 1280 3390 1280 3370 {lab=inv_ret}
C {devices/lab_pin.sym} 1280 3370 0 1 {name=l65 lab=inv_ret}
N 1280 3450 1280 3470 {lab=vss}
C {devices/lab_pin.sym} 1280 3470 0 1 {name=l66 lab=vss}
N 1240 3420 1220 3420 {lab=inv_ret}
C {devices/lab_pin.sym} 1220 3420 0 0 {name=l67 lab=inv_ret}
N 1280 3420 1340 3420 {lab=vss}
C {devices/lab_pin.sym} 1340 3420 0 1 {name=l68 lab=vss}
T {four inv_target units} 1220 3500 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1680 3420 0 0 {name=inv_share
L=31.5
model=res_high_po_1p41
spiceprefix=X
mult=1}
N 1680 3390 1680 3370 {lab=inv_ret}
C {devices/lab_pin.sym} 1680 3370 0 1 {name=l69 lab=inv_ret}
N 1680 3450 1680 3470 {lab=vss}
C {devices/lab_pin.sym} 1680 3470 0 1 {name=l70 lab=vss}
N 1660 3420 1640 3420 {lab=vss}
C {devices/lab_pin.sym} 1640 3420 0 0 {name=l71 lab=vss}
T {V_GS/R share, 100 uA, flattens the inverter current over temperature} 1640 3500 0 0 0.25 0.25 {}
C {devices/vsource.sym} 2100 3420 0 0 {name=Vprobe_inv value="dc 0 ac 0"}
N 2100 3390 2100 3370 {lab=inv_fwd}
C {devices/lab_pin.sym} 2100 3370 0 1 {name=l72 lab=inv_fwd}
N 2100 3450 2100 3470 {lab=inv_ret}
C {devices/lab_pin.sym} 2100 3470 0 1 {name=l73 lab=inv_ret}
T {Tian probe} 2060 3500 0 0 0.25 0.25 {}
C {devices/isource.sym} 0 3840 0 0 {name=Iprobe_inv value="dc 0 ac 0"}
N 0 3810 0 3790 {lab=vss}
C {devices/lab_pin.sym} 0 3790 0 1 {name=l74 lab=vss}
N 0 3870 0 3890 {lab=inv_ret}
C {devices/lab_pin.sym} 0 3890 0 1 {name=l75 lab=inv_ret}
T {Tian test current} -40 3920 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 3840 0 0 {name=inv_tail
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
N 440 3810 440 3790 {lab=inv_tail}
C {devices/lab_pin.sym} 440 3790 0 1 {name=l76 lab=inv_tail}
N 440 3870 440 3890 {lab=vss}
C {devices/lab_pin.sym} 440 3890 0 1 {name=l77 lab=vss}
N 400 3840 380 3840 {lab=ngate}
C {devices/lab_pin.sym} 380 3840 0 0 {name=l78 lab=ngate}
N 440 3840 500 3840 {lab=vss}
C {devices/lab_pin.sym} 500 3840 0 1 {name=l79 lab=vss}
T {22 uA, slews pb_inv and its gate filters fast} 380 3920 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 3840 0 0 {name=inv_in_replica
L=4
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
N 860 3810 860 3790 {lab=inv_mirror}
C {devices/lab_pin.sym} 860 3790 0 1 {name=l80 lab=inv_mirror}
N 860 3870 860 3890 {lab=inv_tail}
C {devices/lab_pin.sym} 860 3890 0 1 {name=l81 lab=inv_tail}
N 820 3840 800 3840 {lab=inv_fwd}
C {devices/lab_pin.sym} 800 3840 0 0 {name=l82 lab=inv_fwd}
N 860 3840 920 3840 {lab=vss}
C {devices/lab_pin.sym} 920 3840 0 1 {name=l83 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1260 3840 0 0 {name=inv_in_target
L=4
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
N 1280 3810 1280 3790 {lab=pb_inv}
C {devices/lab_pin.sym} 1280 3790 0 1 {name=l84 lab=pb_inv}
N 1280 3870 1280 3890 {lab=inv_tail}
C {devices/lab_pin.sym} 1280 3890 0 1 {name=l85 lab=inv_tail}
N 1240 3840 1220 3840 {lab=inv_target}
C {devices/lab_pin.sym} 1220 3840 0 0 {name=l86 lab=inv_target}
N 1280 3840 1340 3840 {lab=vss}
C {devices/lab_pin.sym} 1340 3840 0 1 {name=l87 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1680 3840 0 0 {name=inv_load
L=2
W=8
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
N 1700 3810 1700 3790 {lab=vdd}
C {devices/lab_pin.sym} 1700 3790 0 1 {name=l88 lab=vdd}
N 1700 3870 1700 3890 {lab=inv_mirror}
C {devices/lab_pin.sym} 1700 3890 0 1 {name=l89 lab=inv_mirror}
N 1660 3840 1640 3840 {lab=inv_mirror}
C {devices/lab_pin.sym} 1640 3840 0 0 {name=l90 lab=inv_mirror}
N 1700 3840 1760 3840 {lab=vdd}
C {devices/lab_pin.sym} 1760 3840 0 1 {name=l91 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 3840 0 0 {name=inv_out
L=2
W=8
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
N 2120 3810 2120 3790 {lab=vdd}
C {devices/lab_pin.sym} 2120 3790 0 1 {name=l92 lab=vdd}
N 2120 3870 2120 3890 {lab=pb_inv}
C {devices/lab_pin.sym} 2120 3890 0 1 {name=l93 lab=pb_inv}
N 2080 3840 2060 3840 {lab=inv_mirror}
C {devices/lab_pin.sym} 2060 3840 0 0 {name=l94 lab=inv_mirror}
N 2120 3840 2180 3840 {lab=vdd}
C {devices/lab_pin.sym} 2180 3840 0 1 {name=l95 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 4260 0 0 {name=inv_cap model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 0 4230 0 4210 {lab=pb_inv}
C {devices/lab_pin.sym} 0 4210 0 1 {name=l96 lab=pb_inv}
N 0 4290 0 4310 {lab=vdd}
C {devices/lab_pin.sym} 0 4310 0 1 {name=l97 lab=vdd}
T {dominant pole of the inverter loop} -40 4340 0 0 0.25 0.25 {}
T {FLOOR OF THE LOOP OUTPUTS} -60 5100 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 5260 0 0 {name=floor_source
L=4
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
N 20 5230 20 5210 {lab=vdd}
C {devices/lab_pin.sym} 20 5210 0 1 {name=l98 lab=vdd}
N 20 5290 20 5310 {lab=floor_ref}
C {devices/lab_pin.sym} 20 5310 0 1 {name=l99 lab=floor_ref}
N -20 5260 -40 5260 {lab=pgate}
C {devices/lab_pin.sym} -40 5260 0 0 {name=l100 lab=pgate}
N 20 5260 80 5260 {lab=vdd}
C {devices/lab_pin.sym} 80 5260 0 1 {name=l101 lab=vdd}
T {four fingers at L = 4 um, 4.7 uA} -40 5340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 5260 0 0 {name=floor_top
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
N 440 5230 440 5210 {lab=floor_ref}
C {devices/lab_pin.sym} 440 5210 0 1 {name=l102 lab=floor_ref}
N 440 5290 440 5310 {lab=floor_mid}
C {devices/lab_pin.sym} 440 5310 0 1 {name=l103 lab=floor_mid}
N 400 5260 380 5260 {lab=floor_ref}
C {devices/lab_pin.sym} 380 5260 0 0 {name=l104 lab=floor_ref}
N 440 5260 500 5260 {lab=vss}
C {devices/lab_pin.sym} 500 5260 0 1 {name=l105 lab=vss}
T {copy of the floor follower at its own current} 380 5340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 5260 0 0 {name=floor_sink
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
N 860 5230 860 5210 {lab=floor_mid}
C {devices/lab_pin.sym} 860 5210 0 1 {name=l106 lab=floor_mid}
N 860 5290 860 5310 {lab=floor_src}
C {devices/lab_pin.sym} 860 5310 0 1 {name=l107 lab=floor_src}
N 820 5260 800 5260 {lab=floor_mid}
C {devices/lab_pin.sym} 800 5260 0 0 {name=l108 lab=floor_mid}
N 860 5260 920 5260 {lab=vss}
C {devices/lab_pin.sym} 920 5260 0 1 {name=l109 lab=vss}
T {three trim sinks in parallel} 800 5340 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1260 5260 0 0 {name=floor_res
L=9.33
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 1260 5230 1260 5210 {lab=floor_src}
C {devices/lab_pin.sym} 1260 5210 0 1 {name=l110 lab=floor_src}
N 1260 5290 1260 5310 {lab=vss}
C {devices/lab_pin.sym} 1260 5310 0 1 {name=l111 lab=vss}
N 1240 5260 1220 5260 {lab=vss}
C {devices/lab_pin.sym} 1220 5260 0 0 {name=l112 lab=vss}
T {a third of the trim resistor} 1220 5340 0 0 0.25 0.25 {}
T {OUTPUT LOOP A} -60 6100 0 0 0.5 0.5 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 6260 0 0 {name=a_filter model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
N 0 6230 0 6210 {lab=sense_a}
C {devices/lab_pin.sym} 0 6210 0 1 {name=l113 lab=sense_a}
N 0 6290 0 6310 {lab=vss}
C {devices/lab_pin.sym} 0 6310 0 1 {name=l114 lab=vss}
T {filters sense_a against RF, 0.8 pF beside the pair gate} -40 6340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 6260 0 0 {name=a_tail_set
L=2
W=50
nf=10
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
N 440 6230 440 6210 {lab=a_src_set}
C {devices/lab_pin.sym} 440 6210 0 1 {name=l115 lab=a_src_set}
N 440 6290 440 6310 {lab=vss}
C {devices/lab_pin.sym} 440 6310 0 1 {name=l116 lab=vss}
N 400 6260 380 6260 {lab=ngate}
C {devices/lab_pin.sym} 380 6260 0 0 {name=l117 lab=ngate}
N 440 6260 500 6260 {lab=vss}
C {devices/lab_pin.sym} 500 6260 0 1 {name=l118 lab=vss}
T {9.1 uA each side, L = 2 um for matching, sources split for the degeneration} 380 6340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 6260 0 0 {name=a_tail_sense
L=2
W=50
nf=10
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
N 860 6230 860 6210 {lab=a_src_sense}
C {devices/lab_pin.sym} 860 6210 0 1 {name=l119 lab=a_src_sense}
N 860 6290 860 6310 {lab=vss}
C {devices/lab_pin.sym} 860 6310 0 1 {name=l120 lab=vss}
N 820 6260 800 6260 {lab=ngate}
C {devices/lab_pin.sym} 800 6260 0 0 {name=l121 lab=ngate}
N 860 6260 920 6260 {lab=vss}
C {devices/lab_pin.sym} 920 6260 0 1 {name=l122 lab=vss}
T {matched to a_tail_set} 800 6340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 6260 0 0 {name=a_in_set
L=1
W=32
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
N 1280 6230 1280 6210 {lab=a_mirror}
C {devices/lab_pin.sym} 1280 6210 0 1 {name=l123 lab=a_mirror}
N 1280 6290 1280 6310 {lab=a_src_set}
C {devices/lab_pin.sym} 1280 6310 0 1 {name=l124 lab=a_src_set}
N 1240 6260 1220 6260 {lab=vset}
C {devices/lab_pin.sym} 1220 6260 0 0 {name=l125 lab=vset}
N 1280 6260 1340 6260 {lab=vss}
C {devices/lab_pin.sym} 1340 6260 0 1 {name=l126 lab=vss}
T {regular-Vt pair in weak inversion, 32 um2 against offset, small gate on the sense node} 1220 6340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 6260 0 0 {name=a_in_sense
L=1
W=32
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
N 1700 6230 1700 6210 {lab=a_ret}
C {devices/lab_pin.sym} 1700 6210 0 1 {name=l127 lab=a_ret}
N 1700 6290 1700 6310 {lab=a_src_sense}
C {devices/lab_pin.sym} 1700 6310 0 1 {name=l128 lab=a_src_sense}
N 1660 6260 1640 6260 {lab=sense_a}
C {devices/lab_pin.sym} 1640 6260 0 0 {name=l129 lab=sense_a}
N 1700 6260 1760 6260 {lab=vss}
C {devices/lab_pin.sym} 1760 6260 0 1 {name=l130 lab=vss}
T {matched to a_in_set} 1640 6340 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 6260 0 0 {name=a_deg
L=160
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 2100 6230 2100 6210 {lab=a_src_set}
C {devices/lab_pin.sym} 2100 6210 0 1 {name=l131 lab=a_src_set}
N 2100 6290 2100 6310 {lab=a_src_sense}
C {devices/lab_pin.sym} 2100 6310 0 1 {name=l132 lab=a_src_sense}
N 2080 6260 2060 6260 {lab=vss}
C {devices/lab_pin.sym} 2060 6260 0 0 {name=l133 lab=vss}
T {150 kohm between the sources, linear over about 1.3 V of error, so no slew help is needed} 2060 6340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 6680 0 0 {name=a_load
L=3
W=32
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
N 20 6650 20 6630 {lab=vdd}
C {devices/lab_pin.sym} 20 6630 0 1 {name=l134 lab=vdd}
N 20 6710 20 6730 {lab=a_mirror}
C {devices/lab_pin.sym} 20 6730 0 1 {name=l135 lab=a_mirror}
N -20 6680 -40 6680 {lab=a_mirror}
C {devices/lab_pin.sym} -40 6680 0 0 {name=l136 lab=a_mirror}
N 20 6680 80 6680 {lab=vdd}
C {devices/lab_pin.sym} 80 6680 0 1 {name=l137 lab=vdd}
T {W/L 10.7, a_mirror near 0.6 V, so both halves of the pair see a similar V_DS} -40 6760 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 6680 0 0 {name=a_out
L=3
W=32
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
N 440 6650 440 6630 {lab=vdd}
C {devices/lab_pin.sym} 440 6630 0 1 {name=l138 lab=vdd}
N 440 6710 440 6730 {lab=a_ret}
C {devices/lab_pin.sym} 440 6730 0 1 {name=l139 lab=a_ret}
N 400 6680 380 6680 {lab=a_mirror}
C {devices/lab_pin.sym} 380 6680 0 0 {name=l140 lab=a_mirror}
N 440 6680 500 6680 {lab=vdd}
C {devices/lab_pin.sym} 500 6680 0 1 {name=l141 lab=vdd}
T {matched to a_load} 380 6760 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 6680 0 0 {name=a_comp model=cap_mim_m3_1 W=95 L=95 MF=1 spiceprefix=X}
N 840 6650 840 6630 {lab=a_zero}
C {devices/lab_pin.sym} 840 6630 0 1 {name=l142 lab=a_zero}
N 840 6710 840 6730 {lab=vss}
C {devices/lab_pin.sym} 840 6730 0 1 {name=l143 lab=vss}
T {18 pF, dominant pole of loop a, faster than loop b, whose gate feed adds a pole near 0.6 MHz} 800 6760 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1260 6680 0 0 {name=a_zero_res
L=23
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 1260 6650 1260 6630 {lab=a_ret}
C {devices/lab_pin.sym} 1260 6630 0 1 {name=l144 lab=a_ret}
N 1260 6710 1260 6730 {lab=a_zero}
C {devices/lab_pin.sym} 1260 6730 0 1 {name=l145 lab=a_zero}
N 1240 6680 1220 6680 {lab=vss}
C {devices/lab_pin.sym} 1220 6680 0 0 {name=l146 lab=vss}
T {23 um, 21 kohm, zero near 0.3 to 0.4 MHz for phase margin} 1220 6760 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 6680 0 0 {name=a_floor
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
N 1700 6650 1700 6630 {lab=vdd}
C {devices/lab_pin.sym} 1700 6630 0 1 {name=l147 lab=vdd}
N 1700 6710 1700 6730 {lab=a_ret}
C {devices/lab_pin.sym} 1700 6730 0 1 {name=l148 lab=a_ret}
N 1660 6680 1640 6680 {lab=floor_ref}
C {devices/lab_pin.sym} 1640 6680 0 0 {name=l149 lab=floor_ref}
N 1700 6680 1760 6680 {lab=vss}
C {devices/lab_pin.sym} 1760 6680 0 1 {name=l150 lab=vss}
T {W/L 1/4, keeps a_ret off 0 V without loading it at 110 C} 1640 6760 0 0 0.25 0.25 {}
C {devices/vsource.sym} 840 7940 0 0 {name=Vprobe_a value="dc 0 ac 0"}
N 840 7910 840 7890 {lab=a_fwd}
C {devices/lab_pin.sym} 840 7890 0 1 {name=l211 lab=a_fwd}
N 840 7970 840 7990 {lab=a_ret}
C {devices/lab_pin.sym} 840 7990 0 1 {name=l212 lab=a_ret}
T {Tian probe} 800 8020 0 0 0.25 0.25 {}
C {devices/isource.sym} 1260 7940 0 0 {name=Iprobe_a value="dc 0 ac 0"}
N 1260 7910 1260 7890 {lab=vss}
C {devices/lab_pin.sym} 1260 7890 0 1 {name=l213 lab=vss}
N 1260 7970 1260 7990 {lab=a_ret}
C {devices/lab_pin.sym} 1260 7990 0 1 {name=l214 lab=a_ret}
T {Tian test current} 1220 8020 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 7940 0 0 {name=a_sink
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
N 1700 7910 1700 7890 {lab=pb_a}
C {devices/lab_pin.sym} 1700 7890 0 1 {name=l215 lab=pb_a}
N 1700 7970 1700 7990 {lab=a_src}
C {devices/lab_pin.sym} 1700 7990 0 1 {name=l216 lab=a_src}
N 1660 7940 1640 7940 {lab=a_fwd}
C {devices/lab_pin.sym} 1640 7940 0 0 {name=l217 lab=a_fwd}
N 1700 7940 1760 7940 {lab=vss}
C {devices/lab_pin.sym} 1760 7940 0 1 {name=l218 lab=vss}
T {trim share, about half the diode current at tt} 1640 8020 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 7940 0 0 {name=a_sink_res
L=28
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 2100 7910 2100 7890 {lab=a_src}
C {devices/lab_pin.sym} 2100 7890 0 1 {name=l219 lab=a_src}
N 2100 7970 2100 7990 {lab=vss}
C {devices/lab_pin.sym} 2100 7990 0 1 {name=l220 lab=vss}
N 2080 7940 2060 7940 {lab=vss}
C {devices/lab_pin.sym} 2060 7940 0 0 {name=l221 lab=vss}
T {26 kohm, sets the trim range and the loop gain} 2060 8020 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 8360 0 0 {name=a_fixed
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
N 20 8330 20 8310 {lab=pb_a}
C {devices/lab_pin.sym} 20 8310 0 1 {name=l222 lab=pb_a}
N 20 8390 20 8410 {lab=vss}
C {devices/lab_pin.sym} 20 8410 0 1 {name=l223 lab=vss}
N -20 8360 -40 8360 {lab=ngate}
C {devices/lab_pin.sym} -40 8360 0 0 {name=l224 lab=ngate}
N 20 8360 80 8360 {lab=vss}
C {devices/lab_pin.sym} 80 8360 0 1 {name=l225 lab=vss}
T {fixed share, 11 fingers, about half the diode current} -40 8440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 8360 0 0 {name=a_diode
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
N 440 8330 440 8310 {lab=vdd}
C {devices/lab_pin.sym} 440 8310 0 1 {name=l226 lab=vdd}
N 440 8390 440 8410 {lab=a_cas}
C {devices/lab_pin.sym} 440 8410 0 1 {name=l227 lab=a_cas}
N 400 8360 380 8360 {lab=pb_a}
C {devices/lab_pin.sym} 380 8360 0 0 {name=l228 lab=pb_a}
N 440 8360 500 8360 {lab=vdd}
C {devices/lab_pin.sym} 500 8360 0 1 {name=l229 lab=vdd}
T {one gmA PMOS finger, 1/20 of the stage} 380 8440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 8360 0 0 {name=a_diode_cas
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
N 860 8330 860 8310 {lab=a_cas}
C {devices/lab_pin.sym} 860 8310 0 1 {name=l230 lab=a_cas}
N 860 8390 860 8410 {lab=pb_a}
C {devices/lab_pin.sym} 860 8410 0 1 {name=l231 lab=pb_a}
N 820 8360 800 8360 {lab=vcasp}
C {devices/lab_pin.sym} 800 8360 0 0 {name=l232 lab=vcasp}
N 860 8360 920 8360 {lab=vdd}
C {devices/lab_pin.sym} 920 8360 0 1 {name=l233 lab=vdd}
T {one cascode finger on vcasp, same V_SD as the stage} 800 8440 0 0 0.25 0.25 {}
T {OUTPUT LOOP B} -60 9200 0 0 0.5 0.5 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 9360 0 0 {name=b_filter model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
N 0 9330 0 9310 {lab=sense_b}
C {devices/lab_pin.sym} 0 9310 0 1 {name=l234 lab=sense_b}
N 0 9390 0 9410 {lab=vss}
C {devices/lab_pin.sym} 0 9410 0 1 {name=l235 lab=vss}
T {filters sense_b against RF, 0.8 pF beside the pair gate} -40 9440 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 9360 0 0 {name=b_tail_set
L=2
W=50
nf=10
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
N 440 9330 440 9310 {lab=b_src_set}
C {devices/lab_pin.sym} 440 9310 0 1 {name=l236 lab=b_src_set}
N 440 9390 440 9410 {lab=vss}
C {devices/lab_pin.sym} 440 9410 0 1 {name=l237 lab=vss}
N 400 9360 380 9360 {lab=ngate}
C {devices/lab_pin.sym} 380 9360 0 0 {name=l238 lab=ngate}
N 440 9360 500 9360 {lab=vss}
C {devices/lab_pin.sym} 500 9360 0 1 {name=l239 lab=vss}
T {9.1 uA each side, L = 2 um for matching, sources split for the degeneration} 380 9440 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 9360 0 0 {name=b_tail_sense
L=2
W=50
nf=10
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
N 860 9330 860 9310 {lab=b_src_sense}
C {devices/lab_pin.sym} 860 9310 0 1 {name=l240 lab=b_src_sense}
N 860 9390 860 9410 {lab=vss}
C {devices/lab_pin.sym} 860 9410 0 1 {name=l241 lab=vss}
N 820 9360 800 9360 {lab=ngate}
C {devices/lab_pin.sym} 800 9360 0 0 {name=l242 lab=ngate}
N 860 9360 920 9360 {lab=vss}
C {devices/lab_pin.sym} 920 9360 0 1 {name=l243 lab=vss}
T {matched to b_tail_set} 800 9440 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 9360 0 0 {name=b_in_set
L=1
W=32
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
N 1280 9330 1280 9310 {lab=b_mirror}
C {devices/lab_pin.sym} 1280 9310 0 1 {name=l244 lab=b_mirror}
N 1280 9390 1280 9410 {lab=b_src_set}
C {devices/lab_pin.sym} 1280 9410 0 1 {name=l245 lab=b_src_set}
N 1240 9360 1220 9360 {lab=vset}
C {devices/lab_pin.sym} 1220 9360 0 0 {name=l246 lab=vset}
N 1280 9360 1340 9360 {lab=vss}
C {devices/lab_pin.sym} 1340 9360 0 1 {name=l247 lab=vss}
T {regular-Vt pair in weak inversion, 32 um2 against offset, small gate on the sense node} 1220 9440 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 9360 0 0 {name=b_in_sense
L=1
W=32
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
N 1700 9330 1700 9310 {lab=b_ret}
C {devices/lab_pin.sym} 1700 9310 0 1 {name=l248 lab=b_ret}
N 1700 9390 1700 9410 {lab=b_src_sense}
C {devices/lab_pin.sym} 1700 9410 0 1 {name=l249 lab=b_src_sense}
N 1660 9360 1640 9360 {lab=sense_b}
C {devices/lab_pin.sym} 1640 9360 0 0 {name=l250 lab=sense_b}
N 1700 9360 1760 9360 {lab=vss}
C {devices/lab_pin.sym} 1760 9360 0 1 {name=l251 lab=vss}
T {matched to b_in_set} 1640 9440 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 9360 0 0 {name=b_deg
L=160
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 2100 9330 2100 9310 {lab=b_src_set}
C {devices/lab_pin.sym} 2100 9310 0 1 {name=l252 lab=b_src_set}
N 2100 9390 2100 9410 {lab=b_src_sense}
C {devices/lab_pin.sym} 2100 9410 0 1 {name=l253 lab=b_src_sense}
N 2080 9360 2060 9360 {lab=vss}
C {devices/lab_pin.sym} 2060 9360 0 0 {name=l254 lab=vss}
T {150 kohm between the sources, linear over about 1.3 V of error, so no slew help is needed} 2060 9440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 9780 0 0 {name=b_load
L=3
W=32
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
N 20 9750 20 9730 {lab=vdd}
C {devices/lab_pin.sym} 20 9730 0 1 {name=l255 lab=vdd}
N 20 9810 20 9830 {lab=b_mirror}
C {devices/lab_pin.sym} 20 9830 0 1 {name=l256 lab=b_mirror}
N -20 9780 -40 9780 {lab=b_mirror}
C {devices/lab_pin.sym} -40 9780 0 0 {name=l257 lab=b_mirror}
N 20 9780 80 9780 {lab=vdd}
C {devices/lab_pin.sym} 80 9780 0 1 {name=l258 lab=vdd}
T {W/L 10.7, a_mirror near 0.6 V, so both halves of the pair see a similar V_DS} -40 9860 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 9780 0 0 {name=b_out
L=3
W=32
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
N 440 9750 440 9730 {lab=vdd}
C {devices/lab_pin.sym} 440 9730 0 1 {name=l259 lab=vdd}
N 440 9810 440 9830 {lab=b_ret}
C {devices/lab_pin.sym} 440 9830 0 1 {name=l260 lab=b_ret}
N 400 9780 380 9780 {lab=b_mirror}
C {devices/lab_pin.sym} 380 9780 0 0 {name=l261 lab=b_mirror}
N 440 9780 500 9780 {lab=vdd}
C {devices/lab_pin.sym} 500 9780 0 1 {name=l262 lab=vdd}
T {matched to b_load} 380 9860 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 9780 0 0 {name=b_comp model=cap_mim_m3_1 W=112 L=112 MF=1 spiceprefix=X}
N 840 9750 840 9730 {lab=b_zero}
C {devices/lab_pin.sym} 840 9730 0 1 {name=l263 lab=b_zero}
N 840 9810 840 9830 {lab=vss}
C {devices/lab_pin.sym} 840 9830 0 1 {name=l264 lab=vss}
T {25 pF, dominant pole of loop b} 800 9860 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1260 9780 0 0 {name=b_zero_res
L=23
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 1260 9750 1260 9730 {lab=b_ret}
C {devices/lab_pin.sym} 1260 9730 0 1 {name=l265 lab=b_ret}
N 1260 9810 1260 9830 {lab=b_zero}
C {devices/lab_pin.sym} 1260 9830 0 1 {name=l266 lab=b_zero}
N 1240 9780 1220 9780 {lab=vss}
C {devices/lab_pin.sym} 1220 9780 0 0 {name=l267 lab=vss}
T {23 um, 21 kohm, zero near 0.3 to 0.4 MHz for phase margin} 1220 9860 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 9780 0 0 {name=b_floor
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
N 1700 9750 1700 9730 {lab=vdd}
C {devices/lab_pin.sym} 1700 9730 0 1 {name=l268 lab=vdd}
N 1700 9810 1700 9830 {lab=b_ret}
C {devices/lab_pin.sym} 1700 9830 0 1 {name=l269 lab=b_ret}
N 1660 9780 1640 9780 {lab=floor_ref}
C {devices/lab_pin.sym} 1640 9780 0 0 {name=l270 lab=floor_ref}
N 1700 9780 1760 9780 {lab=vss}
C {devices/lab_pin.sym} 1760 9780 0 1 {name=l271 lab=vss}
T {W/L 1/4, keeps b_ret off 0 V without loading it at 110 C} 1640 9860 0 0 0.25 0.25 {}
C {devices/vsource.sym} 840 11040 0 0 {name=Vprobe_b value="dc 0 ac 0"}
N 840 11010 840 10990 {lab=b_fwd}
C {devices/lab_pin.sym} 840 10990 0 1 {name=l332 lab=b_fwd}
N 840 11070 840 11090 {lab=b_ret}
C {devices/lab_pin.sym} 840 11090 0 1 {name=l333 lab=b_ret}
T {Tian probe} 800 11120 0 0 0.25 0.25 {}
C {devices/isource.sym} 1260 11040 0 0 {name=Iprobe_b value="dc 0 ac 0"}
N 1260 11010 1260 10990 {lab=vss}
C {devices/lab_pin.sym} 1260 10990 0 1 {name=l334 lab=vss}
N 1260 11070 1260 11090 {lab=b_ret}
C {devices/lab_pin.sym} 1260 11090 0 1 {name=l335 lab=b_ret}
T {Tian test current} 1220 11120 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 11040 0 0 {name=b_sink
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
N 1700 11010 1700 10990 {lab=pb_b}
C {devices/lab_pin.sym} 1700 10990 0 1 {name=l336 lab=pb_b}
N 1700 11070 1700 11090 {lab=b_src}
C {devices/lab_pin.sym} 1700 11090 0 1 {name=l337 lab=b_src}
N 1660 11040 1640 11040 {lab=b_fwd}
C {devices/lab_pin.sym} 1640 11040 0 0 {name=l338 lab=b_fwd}
N 1700 11040 1760 11040 {lab=vss}
C {devices/lab_pin.sym} 1760 11040 0 1 {name=l339 lab=vss}
T {trim share, about half the diode current at tt} 1640 11120 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 11040 0 0 {name=b_sink_res
L=28
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 2100 11010 2100 10990 {lab=b_src}
C {devices/lab_pin.sym} 2100 10990 0 1 {name=l340 lab=b_src}
N 2100 11070 2100 11090 {lab=vss}
C {devices/lab_pin.sym} 2100 11090 0 1 {name=l341 lab=vss}
N 2080 11040 2060 11040 {lab=vss}
C {devices/lab_pin.sym} 2060 11040 0 0 {name=l342 lab=vss}
T {26 kohm, sets the trim range and the loop gain} 2060 11120 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 11460 0 0 {name=b_fixed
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
N 20 11430 20 11410 {lab=pb_b}
C {devices/lab_pin.sym} 20 11410 0 1 {name=l343 lab=pb_b}
N 20 11490 20 11510 {lab=vss}
C {devices/lab_pin.sym} 20 11510 0 1 {name=l344 lab=vss}
N -20 11460 -40 11460 {lab=ngate}
C {devices/lab_pin.sym} -40 11460 0 0 {name=l345 lab=ngate}
N 20 11460 80 11460 {lab=vss}
C {devices/lab_pin.sym} 80 11460 0 1 {name=l346 lab=vss}
T {fixed share, 11 fingers, about half the diode current} -40 11540 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 11460 0 0 {name=b_diode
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
N 440 11430 440 11410 {lab=vdd}
C {devices/lab_pin.sym} 440 11410 0 1 {name=l347 lab=vdd}
N 440 11490 440 11510 {lab=b_cas}
C {devices/lab_pin.sym} 440 11510 0 1 {name=l348 lab=b_cas}
N 400 11460 380 11460 {lab=pb_b}
C {devices/lab_pin.sym} 380 11460 0 0 {name=l349 lab=pb_b}
N 440 11460 500 11460 {lab=vdd}
C {devices/lab_pin.sym} 500 11460 0 1 {name=l350 lab=vdd}
T {one gmB PMOS finger, 1/220 of the stage} 380 11540 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 11460 0 0 {name=b_diode_cas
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
N 860 11430 860 11410 {lab=b_cas}
C {devices/lab_pin.sym} 860 11410 0 1 {name=l351 lab=b_cas}
N 860 11490 860 11510 {lab=pb_b}
C {devices/lab_pin.sym} 860 11510 0 1 {name=l352 lab=pb_b}
N 820 11460 800 11460 {lab=vcasp}
C {devices/lab_pin.sym} 800 11460 0 0 {name=l353 lab=vcasp}
N 860 11460 920 11460 {lab=vdd}
C {devices/lab_pin.sym} 920 11460 0 1 {name=l354 lab=vdd}
T {one cascode finger on vcasp, same V_SD as the stage} 800 11540 0 0 0.25 0.25 {}
T {CASCODE GATES} -60 12300 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 12460 0 0 {name=casn_source
L=4
W=77.5
nf=16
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
N 20 12430 20 12410 {lab=vdd}
C {devices/lab_pin.sym} 20 12410 0 1 {name=l355 lab=vdd}
N 20 12490 20 12510 {lab=vcasn}
C {devices/lab_pin.sym} 20 12510 0 1 {name=l356 lab=vcasn}
N -20 12460 -40 12460 {lab=pgate}
C {devices/lab_pin.sym} -40 12460 0 0 {name=l357 lab=pgate}
N 20 12460 80 12460 {lab=vdd}
C {devices/lab_pin.sym} 80 12460 0 1 {name=l358 lab=vdd}
T {16 fingers at L = 4 um, 18 uA} -40 12540 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 12460 0 0 {name=casn_replica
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
N 440 12430 440 12410 {lab=vcasn}
C {devices/lab_pin.sym} 440 12410 0 1 {name=l359 lab=vcasn}
N 440 12490 440 12510 {lab=casn_drop}
C {devices/lab_pin.sym} 440 12510 0 1 {name=l360 lab=casn_drop}
N 400 12460 380 12460 {lab=vcasn}
C {devices/lab_pin.sym} 380 12460 0 0 {name=l361 lab=vcasn}
N 440 12460 500 12460 {lab=vss}
C {devices/lab_pin.sym} 500 12460 0 1 {name=l362 lab=vss}
T {gmB NMOS cascode replica at the stage density} 380 12540 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 12460 0 0 {name=casn_res
L=25
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 840 12430 840 12410 {lab=casn_drop}
C {devices/lab_pin.sym} 840 12410 0 1 {name=l363 lab=casn_drop}
N 840 12490 840 12510 {lab=vss}
C {devices/lab_pin.sym} 840 12510 0 1 {name=l364 lab=vss}
N 820 12460 800 12460 {lab=vss}
C {devices/lab_pin.sym} 800 12460 0 0 {name=l365 lab=vss}
T {sets the main NMOS V_DS, about 0.4 V} 800 12540 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 12460 0 0 {name=casn_cap model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 1260 12430 1260 12410 {lab=vcasn}
C {devices/lab_pin.sym} 1260 12410 0 1 {name=l366 lab=vcasn}
N 1260 12490 1260 12510 {lab=vss}
C {devices/lab_pin.sym} 1260 12510 0 1 {name=l367 lab=vss}
T {AC ground for the cascode gate} 1220 12540 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 12460 0 0 {name=casp_sink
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
N 1700 12430 1700 12410 {lab=vcasp}
C {devices/lab_pin.sym} 1700 12410 0 1 {name=l368 lab=vcasp}
N 1700 12490 1700 12510 {lab=vss}
C {devices/lab_pin.sym} 1700 12510 0 1 {name=l369 lab=vss}
N 1660 12460 1640 12460 {lab=ngate}
C {devices/lab_pin.sym} 1640 12460 0 0 {name=l370 lab=ngate}
N 1700 12460 1760 12460 {lab=vss}
C {devices/lab_pin.sym} 1760 12460 0 1 {name=l371 lab=vss}
T {16 fingers, 19 uA} 1640 12540 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 12460 0 0 {name=casp_replica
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
N 2120 12430 2120 12410 {lab=casp_drop}
C {devices/lab_pin.sym} 2120 12410 0 1 {name=l372 lab=casp_drop}
N 2120 12490 2120 12510 {lab=vcasp}
C {devices/lab_pin.sym} 2120 12510 0 1 {name=l373 lab=vcasp}
N 2080 12460 2060 12460 {lab=vcasp}
C {devices/lab_pin.sym} 2060 12460 0 0 {name=l374 lab=vcasp}
N 2120 12460 2180 12460 {lab=vdd}
C {devices/lab_pin.sym} 2180 12460 0 1 {name=l375 lab=vdd}
T {gmB PMOS cascode replica at the stage density} 2060 12540 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 12880 0 0 {name=casp_res
L=21
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 0 12850 0 12830 {lab=vdd}
C {devices/lab_pin.sym} 0 12830 0 1 {name=l376 lab=vdd}
N 0 12910 0 12930 {lab=casp_drop}
C {devices/lab_pin.sym} 0 12930 0 1 {name=l377 lab=casp_drop}
N -20 12880 -40 12880 {lab=vss}
C {devices/lab_pin.sym} -40 12880 0 0 {name=l378 lab=vss}
T {sets the PMOS V_SD, about 0.37 V} -40 12960 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 12880 0 0 {name=casp_cap model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 420 12850 420 12830 {lab=vcasp}
C {devices/lab_pin.sym} 420 12830 0 1 {name=l379 lab=vcasp}
N 420 12910 420 12930 {lab=vdd}
C {devices/lab_pin.sym} 420 12930 0 1 {name=l380 lab=vdd}
T {AC ground for the cascode gate} 380 12960 0 0 0.25 0.25 {}
