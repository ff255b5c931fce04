* LNA output levels after a strong blocker burst
.include $ROOT/netlist/lna.spice

Xdut rfin outp outn vdd_ip vdd_ip vdd_ip 0 lna

* SUPPLY
Vsup vdd 0 {vdd}
Rsup vdd vdd_ip 1

* SOURCE
* A 0 dBm available tone at 699 MHz from 2 to 3 us with 10 ns raised-cosine edges
.param burst_start = 2u burst_length = 1u edge = 10n
.param tone_hz = 699e6 tone_amplitude = {sqrt(8*50*1e-3)}
.func rise(x) {0.5 - 0.5*cos(pi*min(max(x, 0), 1))}
Bsrc src 0 v = tone_amplitude * rise((time - burst_start)/edge) * rise((burst_start + burst_length - time)/edge)
+ * sin(2*pi*tone_hz*(time - burst_start))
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
* Breakpoints 20 times a period through the burst alone, because the B source sets none. ngspice
* starts each gap at a tenth of it, so no step exceeds about 38 ps. After the burst the step grows to 20 ns.
.param pace = {1/(20*tone_hz)} pulses = {burst_length*tone_hz*20/3}
Vpace pace 0 pulse(0 1 {burst_start} {pace} {pace} {pace} {3*pace} {pulses})
Rpace pace 0 1k

.control
set wr_vecnames
set wr_singlescale
save v(src) i(vsup) v(xdut.xcore.ip) v(xdut.xcore.in)
save @m.xdut.xbias.xstart.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xref.msky130_fd_pr__nfet_01v8[id]
tran 1n 18u 0 20n
let i_startup = @m.xdut.xbias.xstart.msky130_fd_pr__nfet_01v8[id]
let i_reference = @m.xdut.xbias.xref.msky130_fd_pr__nfet_01v8[id]
wrdata burst v(src) i(vsup) v(xdut.xcore.ip) v(xdut.xcore.in) i_startup i_reference
.endc
.end
