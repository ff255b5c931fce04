* LNA second-order intercept with the switches carrying DC
* A DC current runs through each switch of the drawn core from the node behind its output coupling
* capacitor. The kit's nfet steps its terminal capacitance at V_DS = 0, and this bench shows what the
* IIP2 bench would read without that step, and its rows stand in for that bench.
.include $ROOT/netlist/lna.spice

Xdut rfin outp outn vdd_ip vdd_ip vdd_ip 0 lna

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
XPfeed_p xdut.xcore.xsw_swp pfeed vmirror vmirror sky130_fd_pr__pfet_01v8 L=0.5 W=200 nf=40
XPfeed_n xdut.xcore.xsw_swn pfeed vmirror vmirror sky130_fd_pr__pfet_01v8 L=0.5 W=200 nf=40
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
