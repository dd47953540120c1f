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
vcm cm 0 2.0
vdh dh 0 pwl(0 -0.04 0.2u -0.04 4.2u 0.04 8.2u -0.04)
ep inp cm dh 0 1
en inn cm dh 0 -1
xdut inp inn out vdd vss ib0 comp_a
cl out 0 50f
.control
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
