* LNA transconductance and input match, TIA common mode from vtia
.include $ROOT/netlist/lna.spice

Xdut rfin outp outn vdd_ip vdd_ip vdd_ip 0 lna

* SUPPLY
Vsup vdd 0 {vdd}
Rsup vdd vdd_ip 1

* SOURCE
Vsrc src 0 dc 0 ac 1
Rsrc src blk 50
Cblk blk prb 100p
Vprb prb rfin 0

* TIA LOAD
Vlp outp lp 0
Vln outn ln 0
XRlp lp vtia sky130_fd_pr__res_generic_po w=2 l=1.008
XRln ln vtia sky130_fd_pr__res_generic_po w=2 l=1.008
.param vtia = 0.6
Vtia vtia 0 {vtia}

.control
set wr_vecnames
set wr_singlescale
save v(src) v(rfin) i(vprb) i(vlp) i(vln)

ac lin 1 729e6 729e6
wrdata ac_gm.txt v(src) i(vlp) i(vln)

ac lin 73 600e6 960e6
wrdata ac_s11.txt v(rfin) i(vprb)
wrdata ac_gm_band.txt v(src) i(vlp) i(vln)

* Datasheet curves only, no figure is read from this sweep
ac dec 50 100e6 3e9
wrdata ac_wide.txt v(src) v(rfin) i(vprb) i(vlp) i(vln)
.endc
.end
