* The configuration of the drawn core lists lna_core alone, so the other blocks come from these
* files there. Where a configuration lists them as cells, signoff drops these copies.
.include $ROOT/build/netlist/lna_bias.spice
.include $ROOT/build/netlist/lna_decap.spice

.subckt lna rfin outp outn lop lon vdd vss
xcore rfin outp outn lop lon pb_inv pb_a pb_b vcasn vcasp sense_a sense_b vdd vss lna_core
xbias pb_inv pb_a pb_b vcasn vcasp sense_a sense_b vdd vss lna_bias
xdecap vdd vss lna_decap
.ends
