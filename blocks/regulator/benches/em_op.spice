* regulator EM operating point (issue 22; flow/lib/em.tcl, 'tclsh flow/soslice.tcl em regulator'): the
* extracted regulator with the bandgap at the grid point, the heaviest load LOAD drawn from vout, vsns
* tied to vout (the Kelvin sense joined at the load). The node voltages of this operating point give the
* current of every extracted resistor, which the flow holds against the kit's current density.
* The DUT is 'xdut' with each pin on a net of the pin's own name (vdd vss vbg vout vsns); the bandgap has
* a supply of its own (vddbg), so that i(vdd) is the regulator's supply current alone.
* The point: a DC sweep of the supply from 0 V (100 steps, each Newton started from the step below, as a
* slow power-up: the dc bench's reason), then an 'op' at the grid point, whose plot holds one point of
* every node voltage, written as an ascii raw file. The op's Newton starts afresh (ngspice initialises
* the junctions again and may step gmin): its output is held to the sweep's last point, and the run
* fails (a non-numeric RESULT) when the two differ by more than 1 mV (another branch: a bandgap on a
* wrong branch moves vout by 0.2 V). The load fades out below 0.1 V (tanh) so that no sweep step pulls
* the output under ground while it is not yet up; at 2 V it is LOAD to 1e-17.
.lib "@LIB@" @CORNER@
.include "@DUT_BANDGAP@"
.include "@DUT@"
.temp @TEMP@
vdd vdd 0 dc @VDD@
vddbg vddbg 0 dc @VDD@
vss vss 0 0
xbg vddbg vss vbg bandgap
xdut vdd vss vbg vout vsns regulator
vsense vout vsns dc 0
bload vout 0 i = @LOAD@*tanh(v(vout)/0.05)
.control
set num_threads=1
let step = @VDD@/100
dc vdd 0 @VDD@ $&step
let nsw = length(v(vout))
let vsweep = v(vout)[nsw-1]
set vsw = $&vsweep
op
let idd = -i(vdd)
let iout = @LOAD@*tanh(v(vout)/0.05)
let isns = i(vsense)
echo RESULT idd $&idd
let vo = v(vout)
echo RESULT vout $&vo
echo RESULT vout_sweep $vsw
* the op must have found the sweep's branch (its Newton starts afresh; gmin stepping may land
* elsewhere): a non-numeric result (an error of the run) when the two outputs differ by over 1 mV
let dv = abs(vo - $vsw)
if dv > 1e-3
  echo RESULT op_on_sweep_branch differs
else
  echo RESULT op_on_sweep_branch $&dv
end
echo RESULT iload $&iout
echo RESULT isense $&isns
set filetype=ascii
write @WRDATA@
.endc
.end
