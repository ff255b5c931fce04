* Output switch terminal capacitance either side of V_DS = 0

* SWITCH
* One output switch as drawn, gate at vdd and both terminals near the TIA common mode vtia. The ac
* source sits on the terminal whose capacitance is read.
.param vtia = 0.6
.param offset = 1m
Xswitch drain gate source 0 sky130_fd_pr__nfet_01v8 l=0.15 w=800 nf=80 ad=132 as=134.9 pd=826.4 ps=846.98
Vgate gate 0 {vdd}
Vsource source 0 {vtia}
Vdrain drain 0 dc {vtia + offset} ac 1

.control
ac lin 1 729e6 729e6
let c_positive = -imag(i(vdrain))/(2*pi*729e6)
let r_on = -1/real(i(vdrain))

alterparam offset = -1m
reset
ac lin 1 729e6 729e6
let c_negative = -imag(i(vdrain))/(2*pi*729e6)

* The first run's vectors stay in its plot, ac1
let c_positive_ff = 1e15*ac1.c_positive
let c_negative_ff = 1e15*c_negative
let step_ff = c_positive_ff - c_negative_ff
let r_on_ohm = ac1.r_on
echo "c_positive_ff = $&c_positive_ff"
echo "c_negative_ff = $&c_negative_ff"
echo "step_ff = $&step_ff"
echo "r_on_ohm = $&r_on_ohm"
.endc
.end
