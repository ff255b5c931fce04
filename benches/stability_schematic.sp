* Rf loop margin of the schematic core, from Tian's probe and from the open-input impedance
.include $ROOT/netlist/lna.spice
.include $ROOT/build/netlist/lna_core.spice

* CORE FROM ITS LEAVES
* The gates (gate) and the far end of Rf (fb) are brought out apart, so that the loop can be broken.
* Each wire load is the capacitance of that net in the extracted core (build/layout/lna_core_merged.spice),
* summed over its C lines to any net and lumped to vss. Lines between the two plates of a coupling
* capacitor are left out, since they only add to that capacitor. The load of rfin sits on the gates.
.subckt core_from_leaves gate fb outp outn vdd vss
Xinv gate x fb pb_inv vdd vss lna_inv
Xgma x ip sense_a pb_a vcasn vcasp vdd vss lna_gma
Xgmb gate in sense_b pb_b vcasn vcasp vdd vss lna_gmb
Xsw ip in outp outn vdd vdd vss lna_sw
Xbias pb_inv pb_a pb_b vcasn vcasp sense_a sense_b vdd vss lna_bias
Xdecap vdd vss lna_decap
Cw1 gate vss 119.4f
Cw2 x vss 148.2f
Cw3 ip vss 93.9f
Cw4 in vss 326.2f
Cw5 outp vss 227.3f
Cw6 outn vss 225.6f
Cw7 sense_a vss 2.4f
Cw8 sense_b vss 2.4f
.ends

* TIA BIAS
Vtia vtia 0 0.6

* RF LOOP BROKEN AT THE GATES
Xloop gate fb loop_outp loop_outn vdd_loop 0 core_from_leaves
Vsup_loop vdd_source_loop 0 {vdd}
Rsup_loop vdd_source_loop vdd_loop 1
Vloop_lp loop_outp loop_lp 0
Vloop_ln loop_outn loop_ln 0
XRloop_lp loop_lp vtia sky130_fd_pr__res_generic_po w=2 l=1.008
XRloop_ln loop_ln vtia sky130_fd_pr__res_generic_po w=2 l=1.008

* TIAN PROBE
* Voltage injection first, then current injection into the feedback side.
Vinj gate fb dc 0 ac 1
Iinj 0 fb dc 0 ac 0

* RF LOOP WHOLE, INPUT OPEN
Xopen rfin_open rfin_open open_outp open_outn vdd_open 0 core_from_leaves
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
save v(gate) v(fb) i(vinj) v(rfin_open)

* 100 points a decade resolve the phase slope of a pole pair down to a damping of 0.1
ac dec 100 10e6 20e9
wrdata stability_voltage.txt v(gate) v(fb) i(vinj) v(rfin_open)

alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 100 10e6 20e9
wrdata stability_current.txt v(gate) v(fb) i(vinj)
.endc
.end
