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
* A second copy of the core is built from its leaves with the loop broken between the feedback
* end of Rf and the gates. Its wire loads must follow those of lna_core.
Xinv gate x fb pb_inv vdd_loop 0 lna_inv
Xgma x ip sense_a pb_a vcasn vcasp vdd_loop 0 lna_gma
Xgmb gate in sense_b pb_b vcasn vcasp vdd_loop 0 lna_gmb
Xsw ip in loop_outp loop_outn vdd_loop vdd_loop 0 lna_sw
Cw1 gate 0 50f
Cw2 x 0 30f
Cw3 ip 0 30f
Cw4 in 0 30f
Cw5 loop_outp 0 40f
Cw6 loop_outn 0 40f
Cw7 sense_a 0 10f
Cw8 sense_b 0 10f

* LOOP BIAS, SUPPLY AND LOAD
Xbias pb_inv pb_a pb_b vcasn vcasp sense_a sense_b vdd_loop 0 lna_bias
Xdecap vdd_loop 0 lna_decap
Vsup_loop vdd_source_loop 0 {vdd}
Rsup_loop vdd_source_loop vdd_loop 1
Vloop_lp loop_outp loop_lp 0
Vloop_ln loop_outn loop_ln 0
XRloop_lp loop_lp vtia sky130_fd_pr__res_generic_po w=2 l=1.008
XRloop_ln loop_ln vtia sky130_fd_pr__res_generic_po w=2 l=1.008

* RF LOOP, WHOLE IP
* A second IP with its input open and only a test current into rfin, so that the Rf loop's
* closed-loop poles show in the driving-point impedance with no loop broken.
Xopen rfin_open open_outp open_outn vdd_open vdd_open vdd_open 0 lna
Vsup_open vdd_source_open 0 {vdd}
Rsup_open vdd_source_open vdd_open 1
Vopen_lp open_outp open_lp 0
Vopen_ln open_outn open_ln 0
XRopen_lp open_lp vtia sky130_fd_pr__res_generic_po w=2 l=1.008
XRopen_ln open_ln vtia sky130_fd_pr__res_generic_po w=2 l=1.008
Iopen 0 rfin_open dc 0 ac 1

* TIAN PROBE
* Voltage injection first, then current injection into the feedback side.
Vinj gate fb dc 0 ac 1
Iinj 0 fb dc 0 ac 0

.control
set wr_vecnames
set wr_singlescale
save v(rfin) i(vprb) v(gate) v(fb) i(vinj) v(rfin_open)

* 100 points a decade resolve the phase slope of a pole pair down to a damping of 0.1
ac dec 100 10e6 20e9
wrdata stability_voltage.txt v(rfin) i(vprb) v(gate) v(fb) i(vinj) v(rfin_open)

alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 100 10e6 20e9
wrdata stability_current.txt v(gate) v(fb) i(vinj)
.endc
.end
