* bandgap temperature coefficient, box method (bg_tc): DC sweep of the temperature TFROM..TTO in
* TSTEP steps (spec/conditions.tsv bg.tc_temps) at the bench's corner and supply (tt, 3.3 V);
* tc = (max - min) / (mean x (TTO - TFROM)), in 1/C (the flow prints ppm/C).
* reltol 1e-6: at ngspice's default 1e-3 each point of the sweep (Newton started from the point before)
* stops up to ~0.1 mV from the converged one, and the box came out 14.93 ppm/C instead of 15.47
* (schematic, tt; found by the cross-check xcheck_tc.spice; 1e-6 and 1e-8 agree to 0.001 ppm/C).
.lib "@LIB@" @CORNER@
.include "@DUT@"
.temp @TEMP@
.option reltol=1e-6
vdd vdd 0 @VDD@
vss vss 0 0
xdut vdd vss vbg bandgap
.control
set num_threads=1
dc temp @TFROM@ @TTO@ @TSTEP@
let npt = length(v(vbg))
let vmax = maximum(v(vbg))
let vmin = minimum(v(vbg))
let vmean = mean(v(vbg))
let tc = (vmax - vmin)/(vmean*(@TTO@ - @TFROM@))
let box = vmax - vmin
echo RESULT tc $&tc
echo RESULT box $&box
echo RESULT npoints $&npt
wrdata @WRDATA@ v(vbg)
.endc
.end
