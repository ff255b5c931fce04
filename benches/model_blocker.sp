* LNA under a 699 MHz blocker with a small 729 MHz tone, beside the real-number model
* The switches carry DC as in the iip2_diag bench, since the model's g2 and g3 are fitted there.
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
* Blocker and tone rise together under a raised cosine of 4 ns, so that the DC block does not
* charge and decay through the window.
.param blocker_dbm = -30
.param tone_dbm = -60
.param tone_amplitude = {sqrt(8*50*1e-3*pow(10, tone_dbm/10))}
.param tone_ramp = 4n
Bsrc tone 0 v = (sqrt(8*50*1e-3*pow(10, {blocker_dbm}/10))*sin(2*pi*699e6*time) + {tone_amplitude}*sin(2*pi*729e6*time))*(time < {tone_ramp} ? 0.5 - 0.5*cos(pi*time/{tone_ramp}) : 1)
Vsrc src tone dc 0 ac 1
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

ac lin 1 699e6 699e6
wrdata blocker_gm_699 v(src) i(vlp) i(vln)
ac lin 1 729e6 729e6
wrdata blocker_gm_729 v(src) i(vlp) i(vln)

* 669, 699, 729 and 1428 MHz are multiples of 3 MHz, so the window is one 333 ns period of 3 MHz,
* sampled at 1/64 of the 729 MHz period. It starts after 1 us, because a -15 dBm blocker moves the
* bias for about 500 ns and a window at 27 ns read 0.35 dB more desense and IIP2 11 dB high.
tran 2.1433470508e-11 1.34e-6 0 2.1433470508e-11
wrdata blocker_tran v(src) i(vlp) i(vln)
.endc
.end
