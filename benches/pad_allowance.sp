* LNA with the chip's pad and ESD capacitance at rfin
.include $ROOT/netlist/lna.spice

Xdut rfin outp outn vdd_ip vdd_ip vdd_ip 0 lna

* SUPPLY
Vsup vdd 0 {vdd}
Rsup vdd vdd_ip 1

* SOURCE
Vsrc src 0 dc 0 ac 1
Rsrc src blk 50 noisy=0
Cblk blk prb 100p
Vprb prb pad 0

* PAD AND ESD
* Vprb sees the chip input with c_pad, Vip the IP alone.
Cpad pad 0 {c_pad}
Vip pad rfin 0

* TIA LOAD
Vlp outp lp 0
Vln outn ln 0
XRlp lp vtia sky130_fd_pr__res_generic_po w=2 l=1.008
XRln ln vtia sky130_fd_pr__res_generic_po w=2 l=1.008
Vtia vtia 0 0.6

* OUTPUT CURRENT SENSE
Hdp dp 0 Vlp 0.5
Hdn dp id Vln 0.5

* KLU gives wrong .noise results
.options sparse

.control
set wr_vecnames
set wr_singlescale

noise v(id) Vsrc lin 37 600e6 960e6
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum

op
print v(rfin) > dc_rfin.txt

ac lin 1 729e6 729e6
wrdata ac_gm.txt v(src) i(vlp) i(vln)

ac lin 73 600e6 960e6
wrdata ac_s11.txt v(rfin) i(vprb) i(vip)
.endc
.end
