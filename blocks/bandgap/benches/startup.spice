* bandgap start-up from a supply ramp 0 -> VDD in RAMP (spec/conditions.tsv bg.ramps: 1 us and 1 ms),
* window WINDOW after the ramp's end. The initial point is the circuit at 0 V supply (no nodeset, no
* initial condition). The final value is the DC operating point at VDD (a DC sweep of the supply
* from 0 V after the transient, its last point). Results:
*   started = 1 when that final value is a running state (above 1.0 V: a stuck zero-current core sits
*             near 0 V; the row bg_vout asks 1.15 V at least) and the output is within 1 % of it from
*             some time on until the window's end, with the last HOLD of the window inside the band;
*             else 0.
*   tstart  = the last time the output is outside the 1 % band, minus the ramp's end (the time step
*             is at most TSTEP: the figure is late by less than one step).
*   s_end   = the start-up detector node at the window's end (near 0 V: the start-up device is off).
.lib "@LIB@" @CORNER@
.include "@DUT@"
.temp @TEMP@
vdd vdd 0 pwl(0 0 @RAMP@ @VDD@)
vss vss 0 0
xdut vdd vss vbg bandgap
.control
set num_threads=1
let tend = @RAMP@ + @WINDOW@
* time step: 1 % of the ramp, at most 1 us (10 ns for the 1 us ramp, 1 us for the 1 ms ramp)
let tmax = @RAMP@/100
if tmax > 1e-6
  let tmax = 1e-6
end
tran $&tmax $&tend 0 $&tmax
let npt = length(v(vbg))
let vend = v(vbg)[npt-1]
let send = v(xdut.s)[npt-1]
wrdata @WRDATA@ v(vbg) v(vdd) v(xdut.pg) v(xdut.s) v(xdut.o1) v(xdut.va) v(xdut.vb)
* the final value: the DC operating point at VDD, the end of a DC sweep of the supply from 0 V
* (as in dc.spice, which says why not a plain 'op')
* (reset first: the sweep then starts from a fresh circuit, not from the transient's last point, a
* start guess at 0 V supply on which Newton found a non-physical xhigh_po solution at fs_rl/-40/3.3)
reset
let step = @VDD@/100
dc vdd 0 @VDD@ $&step
let nd = length(v(vbg))
let vf = v(vbg)[nd-1]
setplot tran1
let vfin = dc1.vf
let outside = abs(v(vbg) - vfin) gt 0.01*vfin
let tlast = maximum(time*outside)
let started = 0
if vfin > 1.0
  if tlast < tend - @HOLD@
    let started = 1
  end
end
let tstart = tlast - @RAMP@
echo RESULT started $&started
echo RESULT tstart $&tstart
echo RESULT vfin $&vfin
echo RESULT vend $&vend
echo RESULT s_end $&send
.endc
.end
