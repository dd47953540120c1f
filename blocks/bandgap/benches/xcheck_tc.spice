* bandgap cross-check of bg_tc (block.tcl 'xcheck'): the temperature swept the other way and coarser,
* TFROM down to TTO in TSTEP steps (125 -> -40 C by 15 C: 12 points; tc.spice sweeps -40 -> 125 by 5 C,
* each point's Newton iterations start from the point before it: here from the hotter neighbour),
* reltol 1e-5 (tc.spice: 1e-3). The box is computed by the flow's Tcl from this file (decode xbox:
* (max - min) / (mean x 165 C)), not by ngspice.
.lib "@LIB@" @CORNER@
.include "@DUT@"
.temp @TEMP@
.option reltol=1e-5
vdd vdd 0 @VDD@
vss vss 0 0
xdut vdd vss vbg bandgap
.control
set num_threads=1
dc temp @TFROM@ @TTO@ @TSTEP@
wrdata @WRDATA@ v(vbg)
let npt = length(v(vbg))
echo RESULT npoints $&npt
.endc
.end
