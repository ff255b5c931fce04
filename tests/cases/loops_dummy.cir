* Loop a: gain 1e4, poles at 100 Hz and 1.59 MHz
* Loop b: gain 300, poles at 1 kHz and 300 kHz
* Loop ref: positive feedback of 0.5, pole at 159 MHz
.subckt lna_bias pb_inv pb_a pb_b vcasn vcasp sense_a sense_b vdd vss
Vprobe_a a_fwd a_ret dc 0 ac 0
Iprobe_a vss a_ret dc 0 ac 0
Ea a_amp vss a_fwd vss -1e4
Ra a_amp a_pole 1meg
Ca a_pole vss 1.591549n
Ea_buffer a_buffer vss a_pole vss 1
Ra_return a_buffer a_ret 1k
Ca_gate a_fwd vss 100p

Vprobe_b b_fwd b_ret dc 0 ac 0
Iprobe_b vss b_ret dc 0 ac 0
Eb b_amp vss b_fwd vss -300
Rb b_amp b_pole 1meg
Cb b_pole vss 159.1549p
Eb_buffer b_buffer vss b_pole vss 1
Rb_return b_buffer b_ret 1k
Cb_gate b_fwd vss 530.5165p

Vprobe_ref ref_fwd ref_ret dc 0 ac 0
Iprobe_ref vss ref_ret dc 0 ac 0
Eref ref_amp vss ref_fwd vss 0.5
Rref ref_amp ref_ret 1k
Cref_gate ref_fwd vss 1p
.ends

.subckt lna rfin outp outn lop lon vdd vss
xbias pb_inv pb_a pb_b vcasn vcasp sense_a sense_b vdd vss lna_bias
Rin rfin vss 50
Rp outp vss 1k
Rn outn vss 1k
.ends

Xdut rfin outp outn vdd_ip vdd_ip vdd_ip 0 lna
Vsup vdd_ip 0 1.8
Vsrc src 0 dc 0
Rsrc src rfin 50
