.subckt lna rfin outp outn lop lon vdd vss
xcore rfin outp outn lop lon pb_inv pb_a pb_b vcasn vcasp sense_a sense_b vdd vss lna_core
xbias pb_inv pb_a pb_b vcasn vcasp sense_a sense_b vdd vss lna_bias
xdecap vdd vss lna_decap
.ends
