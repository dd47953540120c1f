* comp_a hysteresis: slow triangle of v(inp,inn) around CM 2 V (-80 -> +80 -> -80 mV, 4 us per ramp).
* up trip: v(inp,inn) where out rises through VDD/2; down trip: where it falls. hyst = up - down.
.lib "@LIB@" @CORNER@
.include "@DUT@"
.include "@ROOT@/blocks/bias/bias.spice"
.temp @TEMP@
.param vdd=@VDD@
vdd vdd 0 {vdd}
vss vss 0 0
xbias vdd vss ib0 ib1 ib2 ib3 bias
xd1 ib1 ib1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1
xd2 ib2 ib2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1
xd3 ib3 ib3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1
vcm cm 0 @CM@
vdh dh 0 pwl(0 -0.04 0.2u -0.04 4.2u 0.04 8.2u -0.04)
ep inp cm dh 0 1
en inn cm dh 0 -1
xdut inp inn out vdd vss ib0 comp_a
cl out 0 50f
* start the DC operating point near the running bias point: in a few Monte Carlo samples (1 of 30 at
* tt and at ss pex; 2 of 9000 on the full grid with only a and y set; nowhere else) Newton landed on a
* non-physical solution of the xhigh_po resistor's voltage-coefficient model (v(xbias.a) ~ 1.4e5 V,
* bias off). Every bias node is given (values of the running point at tt/27/3.3, incl. the resistor's
* internal nodes). Only a start guess: the solution is the circuit's.
.nodeset v(xbias.a)=1.0 v(xbias.y)=2.0 v(xbias.x)=2.2 v(xbias.s)=0 v(xbias.s1)=2.7
+ v(xbias.xr1.x0.t1)=1.0 v(xbias.xr1.x0.t2)=0
.control
* one thread per ngspice (the flow already runs -j processes; OpenMP threads only add CPU time)
set num_threads=1
tran 2n 8.2u
let vid = v(inp) - v(inn)
meas tran vup find vid when v(out)={@VDD@/2} rise=1
meas tran vdn find vid when v(out)={@VDD@/2} fall=1
let hyst = vup - vdn
let vcen = (vup + vdn)/2
echo RESULT vtrip_up $&vup
echo RESULT vtrip_dn $&vdn
echo RESULT hyst $&hyst
echo RESULT vtrip_center $&vcen
.endc
.end
