* LNA input impedance and Rf loop margin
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

* RF LOOP, INPUT OPEN
* A second IP with its input open and only a test current into rfin. The Rf loop closes inside the
* drawn core, so its margin is read from the closed-loop poles of this driving-point impedance.
Xopen rfin_open open_outp open_outn vdd_open vdd_open vdd_open 0 lna
Vsup_open vdd_source_open 0 {vdd}
Rsup_open vdd_source_open vdd_open 1
Vopen_lp open_outp open_lp 0
Vopen_ln open_outn open_ln 0
XRopen_lp open_lp vtia sky130_fd_pr__res_generic_po w=2 l=1.008
XRopen_ln open_ln vtia sky130_fd_pr__res_generic_po w=2 l=1.008
Iopen 0 rfin_open dc 0 ac 1

.control
set wr_vecnames
set wr_singlescale
save v(rfin) i(vprb) v(rfin_open)

* 100 points a decade resolve the phase slope of a pole pair down to a damping of 0.1
ac dec 100 10e6 20e9
wrdata stability.txt v(rfin) i(vprb) v(rfin_open)
.endc
.end
