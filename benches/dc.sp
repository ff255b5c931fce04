* LNA operating point, stack headroom and output levels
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

* STACK UNITS
* The measurement lists every transistor of lna_gma and lna_gmb from the netlist and fails where
* one was not printed, so these counts must follow the stages.
.csparam units_a = 1
.csparam units_b = 11

.control
op
print v(xdut.xcore.ip) v(xdut.xcore.in) v(xdut.xbias.vset) > dc_levels.txt

let unit = 1
while unit <= units_a
  print @m.xdut.xcore.xa.xn{$&unit}.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xa.xn{$&unit}.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xa.xn{$&unit}.msky130_fd_pr__nfet_01v8[id] >> dc_devices.txt
  print @m.xdut.xcore.xa.xnc{$&unit}.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xa.xnc{$&unit}.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xa.xnc{$&unit}.msky130_fd_pr__nfet_01v8[id] >> dc_devices.txt
  print @m.xdut.xcore.xa.xpc{$&unit}.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xa.xpc{$&unit}.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcore.xa.xpc{$&unit}.msky130_fd_pr__pfet_01v8[id] >> dc_devices.txt
  print @m.xdut.xcore.xa.xp{$&unit}.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xa.xp{$&unit}.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcore.xa.xp{$&unit}.msky130_fd_pr__pfet_01v8[id] >> dc_devices.txt
  let unit = unit + 1
end

let unit = 1
while unit <= units_b
  print @m.xdut.xcore.xb.xn{$&unit}.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xb.xn{$&unit}.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xb.xn{$&unit}.msky130_fd_pr__nfet_01v8[id] >> dc_devices.txt
  print @m.xdut.xcore.xb.xnc{$&unit}.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xb.xnc{$&unit}.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xb.xnc{$&unit}.msky130_fd_pr__nfet_01v8[id] >> dc_devices.txt
  print @m.xdut.xcore.xb.xpc{$&unit}.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xb.xpc{$&unit}.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcore.xb.xpc{$&unit}.msky130_fd_pr__pfet_01v8[id] >> dc_devices.txt
  print @m.xdut.xcore.xb.xp{$&unit}.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xb.xp{$&unit}.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcore.xb.xp{$&unit}.msky130_fd_pr__pfet_01v8[id] >> dc_devices.txt
  let unit = unit + 1
end
.endc
.end
