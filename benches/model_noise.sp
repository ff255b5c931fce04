* LNA input-referred noise at 729 MHz, for the model fit
.include $ROOT/netlist/lna.spice

Xdut rfin outp outn vdd_ip vdd_ip vdd_ip 0 lna

* SUPPLY
Vsup vdd 0 {vdd}
Rsup vdd vdd_ip 1

* SOURCE
Vsrc src 0 dc 0 ac 1
Rsrc src blk 50 noisy=0
Cblk blk prb 100p
Vprb prb rfin 0

* TIA LOAD
Vlp outp lp 0
Vln outn ln 0
XRlp lp vtia sky130_fd_pr__res_generic_po w=2 l=1.008
XRln ln vtia sky130_fd_pr__res_generic_po w=2 l=1.008
Vtia vtia 0 0.6

* OUTPUT CURRENT SENSE
* The noise output is i_d itself, read through the probes, because a voltage across the
* load resistors would add their own thermal noise to the figure.
Hdp dp 0 Vlp 0.5
Hdn dp id Vln 0.5

* KLU gives wrong .noise results
.options sparse

.control
set wr_vecnames
set wr_singlescale
noise v(id) Vsrc lin 1 729e6 729e6
setplot noise1
wrdata model_noise.txt inoise_spectrum onoise_spectrum
.endc
.end
