* bias start-up and output current: VDD ramps from 0 in 2 us (slow, worst for start-up),
* each output loads a diode-connected nfet as in a comparator's ibias pin.
.lib "@LIB@" @CORNER@
.include "@DUT@"
.temp @TEMP@
.param vdd=@VDD@
vdd vdd 0 pwl(0 0 2u {vdd} 4u {vdd})
vss vss 0 0
xb vdd vss ib0 ib1 ib2 ib3 bias
vm0 ib0 d0 0
vm1 ib1 d1 0
vm2 ib2 d2 0
vm3 ib3 d3 0
xd0 d0 d0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1
xd1 d1 d1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1
xd2 d2 d2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1
xd3 d3 d3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1
.control
tran 10n 4u
meas tran ib0 avg i(vm0) from=3.5u to=4u
meas tran ib3 avg i(vm3) from=3.5u to=4u
meas tran ibias_tot avg i(vdd) from=3.5u to=4u
let itot = -ibias_tot
echo RESULT ib0 $&ib0
echo RESULT ib3 $&ib3
echo RESULT idd_bias $&itot
.endc
.end
