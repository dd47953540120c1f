* regulator start-up with the bandgap (reg_tstart): the supply ramps 0 -> VDD in RAMP (10 us, the row's
* ramp) and holds; LOAD is drawn from the start (a sink fading out below 0.1 V) into the on-chip
* output capacitor and CL. The initial point is the circuit at 0 V supply (all nodes at 0: no operating
* point search). The final value is the DC operating point at VDD and LOAD (the state of a power-up
* transient, optran, after a reset, as in dc.spice). Results:
*   tstart  = the last time the output is outside +-1 % of that final value, from the ramp's start
*             (t = 0; the time step is at most TSTEP: late by less than one step); the window ends
*             at WINDOW, at least twice the row's 30 us
*   settled = 1 when the output is inside the band over the last HOLD of the window (else the window
*             did not show the start-up end, and tstart is not a start-up time)
*   vpeak   = the output's highest value (an overshoot above the final value at start-up)
.lib "@LIB@" @CORNER@
.include "@DUT_BANDGAP@"
.include "@DUT@"
.temp @TEMP@
vdd vdd x dc 0 pwl(0 -@VDD@ @RAMP@ 0)
vdc x 0 dc @VDD@
vss vss 0 0
xbg vdd vss vbg bandgap
xreg vdd vss vbg vout vout regulator
vctl ctl 0 dc @LOAD@
bload vout 0 i = v(ctl)*tanh(v(vout)/0.05)
cl vout 0 @CL@
.control
set num_threads=1
tran @TSTEP@ @WINDOW@ 0 @TSTEP@
wrdata @WRDATA@ v(vout) v(vbg) v(vdd)
let vpk = maximum(v(vout))
* the final value: the operating point at VDD (reset, then the state of a power-up as in dc.spice:
* optran at reltol 1e-4, rshunt 1e12; the supply is vdc (VDD) plus a pwl from -VDD to 0 over RAMP:
* the transient above ramps 0 -> VDD; for the operating point the pwl is made flat at 0, and optran
* ramps vdc: optran runs a pwl source as a function of time, and a supply flat at VDD from its start
* stopped optran on "timestep too small" at ff_rl/-40/3.63)
reset
alter @vdd[pwl] = [ 0 0 1 0 ]
option reltol=1e-4 vntol=1e-7 rshunt=1e12
optran 0 0 0 100n 60u 10u
op
set vfin_s = $&v(vout)
setplot tran1
let vfin = $vfin_s
let outside = abs(v(vout) - vfin) gt 0.01*vfin
let tlast = maximum(time*outside)
let settled = 0
if tlast < @WINDOW@ - @HOLD@
  let settled = 1
end
echo RESULT tstart $&tlast
echo RESULT settled $&settled
echo RESULT vfin $&vfin
echo RESULT vpeak $&vpk
.endc
.end
