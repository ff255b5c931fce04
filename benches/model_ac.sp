* LNA transconductance at the band edges, for the model fit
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
Vtia vtia 0 0.6

.control
set wr_vecnames
set wr_singlescale
save v(src) i(vlp) i(vln)
ac lin 1 600e6 600e6
wrdata model_ac_600.txt v(src) i(vlp) i(vln)
ac lin 1 960e6 960e6
wrdata model_ac_960.txt v(src) i(vlp) i(vln)
.endc
.end
