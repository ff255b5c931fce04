* LNA bias loop gains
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

.control
set wr_vecnames
set wr_singlescale

* VOLTAGE, THEN CURRENT INJECTION AT EACH PROBE
save v(xdut.xbias.a_fwd) v(xdut.xbias.a_ret) i(v.xdut.xbias.vprobe_a)
alter @v.xdut.xbias.vprobe_a[acmag] = 1
ac dec 20 1e3 10e9
wrdata loops_a_voltage v(xdut.xbias.a_fwd) v(xdut.xbias.a_ret) i(v.xdut.xbias.vprobe_a)
alter @v.xdut.xbias.vprobe_a[acmag] = 0
alter @i.xdut.xbias.iprobe_a[acmag] = 1
ac dec 20 1e3 10e9
wrdata loops_a_current v(xdut.xbias.a_fwd) v(xdut.xbias.a_ret) i(v.xdut.xbias.vprobe_a)
alter @i.xdut.xbias.iprobe_a[acmag] = 0

save v(xdut.xbias.b_fwd) v(xdut.xbias.b_ret) i(v.xdut.xbias.vprobe_b)
alter @v.xdut.xbias.vprobe_b[acmag] = 1
ac dec 20 1e3 10e9
wrdata loops_b_voltage v(xdut.xbias.b_fwd) v(xdut.xbias.b_ret) i(v.xdut.xbias.vprobe_b)
alter @v.xdut.xbias.vprobe_b[acmag] = 0
alter @i.xdut.xbias.iprobe_b[acmag] = 1
ac dec 20 1e3 10e9
wrdata loops_b_current v(xdut.xbias.b_fwd) v(xdut.xbias.b_ret) i(v.xdut.xbias.vprobe_b)
alter @i.xdut.xbias.iprobe_b[acmag] = 0

save v(xdut.xbias.inv_fwd) v(xdut.xbias.inv_ret) i(v.xdut.xbias.vprobe_inv)
alter @v.xdut.xbias.vprobe_inv[acmag] = 1
ac dec 20 1e3 10e9
wrdata loops_inv_voltage v(xdut.xbias.inv_fwd) v(xdut.xbias.inv_ret) i(v.xdut.xbias.vprobe_inv)
alter @v.xdut.xbias.vprobe_inv[acmag] = 0
alter @i.xdut.xbias.iprobe_inv[acmag] = 1
ac dec 20 1e3 10e9
wrdata loops_inv_current v(xdut.xbias.inv_fwd) v(xdut.xbias.inv_ret) i(v.xdut.xbias.vprobe_inv)
alter @i.xdut.xbias.iprobe_inv[acmag] = 0

save v(xdut.xbias.ref_fwd) v(xdut.xbias.ref_ret) i(v.xdut.xbias.vprobe_ref)
alter @v.xdut.xbias.vprobe_ref[acmag] = 1
ac dec 20 1e3 10e9
wrdata loops_ref_voltage v(xdut.xbias.ref_fwd) v(xdut.xbias.ref_ret) i(v.xdut.xbias.vprobe_ref)
alter @v.xdut.xbias.vprobe_ref[acmag] = 0
alter @i.xdut.xbias.iprobe_ref[acmag] = 1
ac dec 20 1e3 10e9
wrdata loops_ref_current v(xdut.xbias.ref_fwd) v(xdut.xbias.ref_ret) i(v.xdut.xbias.vprobe_ref)
alter @i.xdut.xbias.iprobe_ref[acmag] = 0
.endc
.end
