* LNA power-up, supply power and tone
.include $ROOT/netlist/lna.spice

Xdut rfin outp outn vdd_ip vdd_ip vdd_ip 0 lna

* SUPPLY
* The first run ramps vdd from 0 V. The second (held = 1) starts at full vdd with the bias held off.
.param held = 0
Vsup vdd 0 pwl(0 {held*vdd} 10u {vdd})
Rsup vdd vdd_ip 1

* SOURCE
* The tone starts after the 20 us start-up window to keep the time step long until then.
.param tone_amplitude = {sqrt(8*50*1e-3*pow(10, -40/10))}
Vsrc src 0 dc 0 sin(0 {tone_amplitude} 729e6 20u)
Rsrc src blk 50
Cblk blk prb 100p
Vprb prb rfin 0

* TIA LOAD
Vlp outp lp 0
Vln outn ln 0
XRlp lp vtia sky130_fd_pr__res_generic_po w=2 l=1.008
XRln ln vtia sky130_fd_pr__res_generic_po w=2 l=1.008
Vtia vtia 0 0.6

* TIME STEP
* Breakpoints every 5.35 ps from 20 us on hold the step short under the tone alone, because the
* step control would follow the mA supply current and pass over the small tone.
Vpace pace 0 pwl(0 0 20u 0 20.00000535u 1 20.0000107u 0 r=20u)
Rpace pace 0 1k

* BIAS HELD OFF
* In the held run every PMOS gate of the bias and core starts at vdd and every NMOS gate at 0 V,
* the other nodes at 0 V by uic. The first run holds these nodes at 0 V only for its operating
* point at vdd = 0.
.ic v(vdd_ip)={held*vdd}
.ic v(xdut.xbias.pgate)={held*vdd} v(xdut.pb_inv)={held*vdd} v(xdut.pb_a)={held*vdd} v(xdut.pb_b)={held*vdd}
.ic v(xdut.vcasp)={held*vdd} v(xdut.xbias.ngate)=0 v(xdut.vcasn)=0
.ic v(xdut.xcore.xinv_gp)={held*vdd} v(xdut.xcore.xa_gp)={held*vdd} v(xdut.xcore.xb_gp)={held*vdd}

.control
set wr_vecnames
set wr_singlescale

* xstart is the start-up device of lna_bias and xref its reference device
save v(vdd) i(vsup) i(vtia) i(vlp) i(vln) v(src) v(xdut.xcore.ip) v(xdut.xcore.in)
save @m.xdut.xbias.xstart.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xref.msky130_fd_pr__nfet_01v8[id]
tran 1n 20.04u 0 20n
let i_startup = @m.xdut.xbias.xstart.msky130_fd_pr__nfet_01v8[id]
let i_reference = @m.xdut.xbias.xref.msky130_fd_pr__nfet_01v8[id]
wrdata function_ramp v(vdd) i(vsup) i(vtia) i(vlp) i(vln) v(src) v(xdut.xcore.ip) v(xdut.xcore.in) i_startup i_reference

* reset drops the save list
alterparam held = 1
reset
save v(vdd) i(vsup) v(xdut.xcore.ip) v(xdut.xcore.in)
save @m.xdut.xbias.xstart.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xref.msky130_fd_pr__nfet_01v8[id]
tran 1n 20u 0 20n uic
let i_startup = @m.xdut.xbias.xstart.msky130_fd_pr__nfet_01v8[id]
let i_reference = @m.xdut.xbias.xref.msky130_fd_pr__nfet_01v8[id]
wrdata function_held v(vdd) i(vsup) v(xdut.xcore.ip) v(xdut.xcore.in) i_startup i_reference
.endc
.end
