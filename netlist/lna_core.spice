.subckt lna_core rfin outp outn lop lon pb_inv pb_a pb_b vcasn vcasp sense_a sense_b vdd vss

* STAGES
* The inverter's gate and Rf's far end meet only here, so a bench can break the Rf loop at the gates.
xinv rfin x rfin pb_inv vdd vss lna_inv
xa x ip sense_a pb_a vcasn vcasp vdd vss lna_gma
xb rfin in sense_b pb_b vcasn vcasp vdd vss lna_gmb
xsw ip in outp outn lop lon vss lna_sw

.ends
