* LNA second-order intercept from a two-tone transient
.include $ROOT/netlist/lna.spice

Xdut rfin outp outn vdd_ip vdd_ip vdd_ip 0 lna

* SUPPLY
Vsup vdd 0 {vdd}
Rsup vdd vdd_ip 1

* SOURCE
* The Tx minus blocker product lands on the Rx tone, so a second run inverts the Rx tone and the
* product is half the sum of the two runs. Every tone rises under a raised cosine of 4 ns, so that
* the DC block does not charge and decay through the window.
.param rx_sign = 1
.param rx_amplitude = {sqrt(8*50*1e-3*pow(10, -60/10))}
.param tx_amplitude = {sqrt(8*50*1e-3*pow(10, -26/10))}
.param blocker_amplitude = {sqrt(8*50*1e-3*pow(10, -30/10))}
.param tone_ramp = 4n
Bsrc tone 0 v = ({rx_sign}*{rx_amplitude}*sin(2*pi*729e6*time) + {tx_amplitude}*sin(2*pi*1428e6*time) + {blocker_amplitude}*sin(2*pi*699e6*time))*(time < {tone_ramp} ? 0.5 - 0.5*cos(pi*time/{tone_ramp}) : 1)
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

ac lin 1 729e6 729e6
wrdata two_tone_gm v(src) i(vlp) i(vln)

* 699, 729 and 1428 MHz are multiples of 3 MHz, so the window is one 333 ns period of 3 MHz
* after 27 ns of settling, sampled at 1/512 of the 729 MHz period.
tran 2.6791838134e-12 361e-9 0 2.6791838134e-12
wrdata two_tone_rx v(src) i(vlp) i(vln)

* reset drops the save list
alterparam rx_sign = -1
reset
save v(src) i(vlp) i(vln)
tran 2.6791838134e-12 361e-9 0 2.6791838134e-12
wrdata two_tone_inverted v(src) i(vlp) i(vln)
.endc
.end
