* LNA operating point, stack headroom and output levels
.include $ROOT/netlist/lna.spice

Xdut rfin outp outn vdd_ip vdd_ip vdd_ip 0 lna

* SUPPLY
Vsup vdd 0 {vdd}
Rsup vdd vdd_ip 1

* SOURCE
Vsrc src 0 dc 0
Rsrc src blk 50
Cblk blk prb 100p
Vprb prb rfin 0

* TIA LOAD
Vlp outp lp 0
Vln outn ln 0
XRlp lp vtia sky130_fd_pr__res_generic_po w=2 l=1.008
XRln ln vtia sky130_fd_pr__res_generic_po w=2 l=1.008
Vtia vtia 0 0.6

* OPERATING POINT
* The measurement finds the gmA and gmB stacks by their nets in the run's netlist and reads them from
* this dump of every MOSFET. altshow is set because the default table cuts names at 21 characters.
.control
op
print v(xdut.xcore.ip) v(xdut.xcore.in) v(xdut.xbias.vset) > dc_levels.txt
set altshow
show m : vds vdsat id > dc_devices.txt
.endc
.end
