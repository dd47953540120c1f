* bandgap DC: output voltage and supply current at the grid point (bg_vout, bg_idd), and the line
* sensitivity at the grid point's corner and temperature (bg_line): |vbg(VHI) - vbg(VLO)|, VLO and VHI
* the grid's lowest and highest supply (spec/conditions.tsv vdds).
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
* the line: the same at VLO and at VHI
let steplo = @VLO@/100
dc vdd 0 @VLO@ $&steplo
let nlo = length(v(vbg))
let vlo = v(vbg)[nlo-1]
echo RESULT vbg_lo $&vlo
set vlo_s = $&vlo
let stephi = @VHI@/100
dc vdd 0 @VHI@ $&stephi
let nhi = length(v(vbg))
let vhi = v(vbg)[nhi-1]
let dv = abs(vhi - $vlo_s)
echo RESULT vbg_hi $&vhi
echo RESULT vline $&dv
.endc
.end
