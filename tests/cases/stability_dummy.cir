* Input of 30 ohm in series with 100 ohm parallel 1 pF
* Loop of an inverting gain of 20 behind 1 kohm, 1 pF at its output, Rf of 500 ohm into 2 pF
* Open input of a parallel RLC with a 1 GHz pole pair of damping 0.35
Vsrc src 0 dc 0 ac 1
Rsrc src blk 50
Cblk blk prb 100p
Vprb prb rfin 0
Rseries rfin mid 30
Rshunt mid 0 100
Cshunt mid 0 1p

Cgate gate 0 2p
Rgate gate 0 1meg
Eamp amp 0 gate 0 -20
Rout amp x 1k
Cx x 0 1p
Rf x fb 500
Vinj gate fb dc 0 ac 1
Iinj 0 fb dc 0 ac 0

Iopen 0 rfin_open dc 0 ac 1
Ropen rfin_open 0 {sqrt(10n/2.533029591p)/0.7}
Lopen rfin_open 0 10n
Copen rfin_open 0 2.533029591p
