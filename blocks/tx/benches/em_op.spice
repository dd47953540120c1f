* tx EM operating point (issue 23; flow/lib/em.tcl, 'tclsh flow/soslice.tcl em tx'): the extracted Tx
* sending one Data state (DATA 1: Data_1, BP high; DATA 0: Data_0) into RLOAD, with the regulator
* driving vref (its own supply vddr, the bandgap on vddr too), so that i(vdd) is the Tx's own supply
* current. The node voltages of this operating point give every extracted resistor's current, held by
* the flow against the kit's current density. The DUT is 'xdut' with each pin on a net of its own name
* (vdd vss txd txen lpreq vref bp bm).
* The point: a DC sweep of the supplies from 0 V (100 steps, each Newton started from the step below,
* as a slow power-up; the inputs follow the supply: TxD = DATA x vdd, TxEN = 0, the request 0), then an
* 'op' at the grid point whose plot holds one point of every node voltage, written as an ascii raw
* file. The op is held to the sweep's last point: a non-numeric RESULT (an error of the run) when the
* bus voltage differs by more than 1 mV (another branch).
.lib "@LIB@" @CORNER@
.include "@DUT_BANDGAP@"
.include "@DUT_REGULATOR@"
.include "@DUT@"
.temp @TEMP@
vdd vdd 0 dc @VDD@
vddr vddr vdd dc 0
vss vss 0 0
xbg vddr vss vbg bandgap
xreg vddr vss vbg vref vref regulator
xdut vdd vss txd txen lpreq vref bp bm tx
etxd txd 0 vdd 0 @DATA@
vtxen txen 0 dc 0
vlp lpreq 0 dc 0
rload bp bm @RLOAD@
.control
set num_threads=1
option rshunt=1e12
let step = @VDD@/100
dc vdd 0 @VDD@ $&step
let nsw = length(v(bp))
let usw = v(bp)[nsw-1] - v(bm)[nsw-1]
set usws = $&usw
op
let idd = -i(vdd) + i(vddr)
let ub = v(bp) - v(bm)
echo RESULT idd $&idd
echo RESULT ubus $&ub
echo RESULT ubus_sweep $usws
let du = abs(ub - $usws)
if du > 1e-3
  echo RESULT op_on_sweep_branch differs
else
  echo RESULT op_on_sweep_branch $&du
end
set filetype=ascii
write @WRDATA@
.endc
.end
