* LNA second-order intercept with the switches carrying DC
* A copy of the core is built from its leaves, so that a DC current can run through each switch
* from the node behind its coupling capacitor. The kit's nfet is not smooth at V_DS = 0, and this
* copy shows what the IIP2 bench would read without that kink, and its rows stand in for that bench.
.include $ROOT/netlist/lna.spice
.include $ROOT/build/netlist/lna_core.spice

* CORE FROM ITS LEAVES
* Wire loads must follow those of lna_core.
Xinv rfin x rfin pb_inv vdd_ip 0 lna_inv
Xgma x ip sense_a pb_a vcasn vcasp vdd_ip 0 lna_gma
Xgmb rfin in sense_b pb_b vcasn vcasp vdd_ip 0 lna_gmb
Xsw ip in outp outn vdd_ip vdd_ip 0 swp swn diag_sw
Cw1 rfin 0 50f
Cw2 x 0 30f
Cw3 ip 0 30f
Cw4 in 0 30f
Cw5 outp 0 40f
Cw6 outn 0 40f
Cw7 sense_a 0 10f
Cw8 sense_b 0 10f

* BIAS AND DECOUPLING
Xbias pb_inv pb_a pb_b vcasn vcasp sense_a sense_b vdd_ip 0 lna_bias
Xdecap vdd_ip 0 lna_decap

* SWITCH PAIR
* lna_sw with the nodes behind its coupling capacitors brought out, device for device
.subckt diag_sw ip in outp outn lop lon vss swp swn
XCP1 ip swp sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
XCN1 in swn sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
XCP2 ip swp sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
XCN2 in swn sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
XCP3 ip swp sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
XCN3 in swn sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
XCP4 ip swp sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
XCN4 in swn sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
XM1 outp lop swp vss sky130_fd_pr__nfet_01v8 L=0.15 W=800 nf=80 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM2 outn lon swn vss sky130_fd_pr__nfet_01v8 L=0.15 W=800 nf=80 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends

* SWITCH DC
* A PMOS mirror feeds about 1.7 mA into the node behind each coupling capacitor and an NMOS mirror
* takes it back at the TIA side of the switch, so that the TIA carries almost none. The highest
* tone swings each output by about 0.9 mA, so the switch current never passes zero. The mirrors
* run from their own supply to leave the IP's supply current as it is.
Vmirror vmirror 0 {vdd}
XRreference vmirror nreference 0 sky130_fd_pr__res_high_po_1p41 L=16
XNreference nreference nreference 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=2
XNfeed pfeed nreference 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=80 nf=16
XPfeed pfeed pfeed vmirror vmirror sky130_fd_pr__pfet_01v8 L=0.5 W=200 nf=40
XPfeed_p swp pfeed vmirror vmirror sky130_fd_pr__pfet_01v8 L=0.5 W=200 nf=40
XPfeed_n swn pfeed vmirror vmirror sky130_fd_pr__pfet_01v8 L=0.5 W=200 nf=40
XNsink_p outp nreference 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=80 nf=16
XNsink_n outn nreference 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=80 nf=16

* SUPPLY
Vsup vdd 0 {vdd}
Rsup vdd vdd_ip 1

* SOURCE
* One run at each level. The levels must lie where the second harmonic rises as a square law.
.param level_low = -52 level_mid = -46 level_high = -40
.param tone_run = 1
.param tone_dbm = {tone_run == 1 ? level_low : (tone_run == 2 ? level_mid : level_high)}
.param tone_hz = 729e6
.param tone_amplitude = {sqrt(8*50*1e-3*pow(10, tone_dbm/10))}

* The tone rises under a raised cosine over four periods. A hard start would charge the DC block,
* and its 10 ns decay would leak into the second harmonic.
.param tone_ramp = {4/tone_hz}
Bsrc src 0 v = {tone_amplitude}*sin(2*pi*{tone_hz}*time)*(time < {tone_ramp} ? 0.5 - 0.5*cos(pi*time/{tone_ramp}) : 1)
Rsrc src blk 50
Cblk blk prb 100p
Vprb prb rfin 0

* TIA LOAD
Vlp outp lp 0
Vln outn ln 0
XRlp lp vtia sky130_fd_pr__res_generic_po w=2 l=1.008
XRln ln vtia sky130_fd_pr__res_generic_po w=2 l=1.008
Vtia vtia 0 0.6

.options reltol=1e-5

.control
set wr_vecnames
set wr_singlescale
save v(src) i(vlp) i(vln)

* 512 steps a period of 729 MHz and 24 periods, the last 16 analysed
tran 2.6791838134e-12 33e-9 0 2.6791838134e-12
wrdata iip2_low v(src) i(vlp) i(vln)

* reset drops the save list
alterparam tone_run = 2
reset
save v(src) i(vlp) i(vln)
tran 2.6791838134e-12 33e-9 0 2.6791838134e-12
wrdata iip2_mid v(src) i(vlp) i(vln)

alterparam tone_run = 3
reset
save v(src) i(vlp) i(vln)
tran 2.6791838134e-12 33e-9 0 2.6791838134e-12
wrdata iip2_high v(src) i(vlp) i(vln)
.endc
.end
