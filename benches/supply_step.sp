* LNA settling after supply steps
.include $ROOT/netlist/lna.spice

Xdut rfin outp outn vdd_ip vdd_ip vdd_ip 0 lna

* SUPPLY
* The supply steps from 1.62 to 1.98 V at 2 us and back at 17 us at every corner, whatever its vdd.
Vsup vdd 0 pwl(0 1.62 2u 1.62 2.1u 1.98 17u 1.98 17.1u 1.62)
Rsup vdd vdd_ip 1

* SOURCE
Vsrc src 0 0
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

save v(vdd) i(vsup) v(xdut.xcore.ip) v(xdut.xcore.in)
save @m.xdut.xbias.xstart.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xref.msky130_fd_pr__nfet_01v8[id]
tran 1n 32u 0 20n
let i_startup = @m.xdut.xbias.xstart.msky130_fd_pr__nfet_01v8[id]
let i_reference = @m.xdut.xbias.xref.msky130_fd_pr__nfet_01v8[id]
wrdata supply_step v(vdd) i(vsup) v(xdut.xcore.ip) v(xdut.xcore.in) i_startup i_reference
.endc
.end
