* LNA transconductance from one tone at -30 dBm, against which the model is judged
.include $ROOT/netlist/lna.spice

Xdut rfin outp outn vdd_ip vdd_ip vdd_ip 0 lna

* SUPPLY
Vsup vdd 0 {vdd}
Rsup vdd vdd_ip 1

* SOURCE
.param tone_dbm = -30
.param tone_hz = 729e6
.param tone_amplitude = {sqrt(8*50*1e-3*pow(10, tone_dbm/10))}

* The tone rises under a raised cosine over four periods, as in the IIP2 bench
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
wrdata model_tone v(src) i(vlp) i(vln)
.endc
.end
