* Input of 50 ohm to 0.6 V parallel 2 pF beside c_pad, outputs of 20 mS each way
.param c_pad=0

Vsrc src 0 dc 0 ac 1
Rsrc src blk 50 noisy=0
Cblk blk prb 100p
Vprb prb pad 0
Cpad pad 0 {c_pad}
Vip pad rfin 0
Rin rfin bias 50
Vbias bias 0 0.6
Cin rfin 0 2p

Gp 0 outp rfin 0 20m
Gn outn 0 rfin 0 20m
Vlp outp lp 0
Vln outn ln 0
Rlp lp vtia 25
Rln ln vtia 25
Vtia vtia 0 0.6
