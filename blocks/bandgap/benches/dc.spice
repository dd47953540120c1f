* bandgap DC: output voltage and supply current at the grid point (bg_vout, bg_idd), and the line
* sensitivity at the grid point's corner and temperature (bg_line): |vbg(VHI) - vbg(VLO)|, VLO and VHI
* the grid's lowest and highest supply (spec/conditions.tsv vdds), both ends of one sweep (below).
* Each operating point is the end of a DC sweep of the supply from 0 V (100 steps): every step starts
* Newton from the solution one step below, as a slow power-up does (a plain 'op' from an all-zero
* guess lands now and then on a non-physical solution of the xhigh_po voltage-coefficient model,
* hand-sizing.md section 8). No nodeset, no initial condition: the start-up circuit carries the
* sweep out of the zero-current state; the start-up from ramps is the startup bench's.
.lib "@LIB@" @CORNER@
.include "@DUT@"
.temp @TEMP@
vdd vdd 0 @VDD@
vss vss 0 0
xdut vdd vss vbg bandgap
.control
set num_threads=1
* the grid point
let step = @VDD@/100
dc vdd 0 @VDD@ $&step
let n = length(v(vbg))
let vout = v(vbg)[n-1]
let idd = -i(vdd)[n-1]
let vos = v(xdut.va)[n-1] - v(xdut.vb)[n-1]
let vdd_end = v(vdd)[n-1]
echo RESULT vbg $&vout
echo RESULT idd $&idd
echo RESULT vos_sys $&vos
echo RESULT vdd_check $&vdd_end
* the line: a fresh sweep from 0 V up to VHI, then on down to VLO from there. Every step of the
* down sweep starts Newton from the solution one step above, so both ends lie on the branch the
* power-up found. (Two separate sweeps from 0 V, one to each end, disagreed on the extracted
* netlist at ff_rl/-40: the sweep to 2.97 V needed gmin and source stepping at its first point and
* ended 1.1 mV high, on a point that a finer sweep or a sweep down from 3.63 V does not reach; and a
* sweep not preceded by a reset started from the previous analysis' state and ended 51 mV high.)
reset
let stephi = @VHI@/100
dc vdd 0 @VHI@ $&stephi
let nhi = length(v(vbg))
let vhi = v(vbg)[nhi-1]
echo RESULT vbg_hi $&vhi
set vhi_s = $&vhi
let stepdn = (@VHI@ - @VLO@)/20
dc vdd @VHI@ @VLO@ -$&stepdn
let nlo = length(v(vbg))
let vlo = v(vbg)[nlo-1]
let vdd_lo = v(vdd)[nlo-1]
echo RESULT vbg_lo $&vlo
echo RESULT vdd_lo_check $&vdd_lo
let dv = abs($vhi_s - vlo)
echo RESULT vline $&dv
.endc
.end
