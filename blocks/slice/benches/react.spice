* slice reaction times: Idle -> alternating data -> Idle from the flow's bus source
* (flow/lib/bus.tcl: 10 ohm per line, RLOAD || 100 pF, |uBus| = SWING, CM 2 V).
*   t_act  : start of activity (|uBus| first exceeds 300 mV, the widest allowed window edge)
*            -> Ridle falls through VDD/2
*   t_idle : end of activity (|uBus| last falls below 300 mV) -> Ridle rises through VDD/2
* Alternating bits are the worst case for the glitch filter: uBus crosses the idle window at
* every bit edge.
.lib "@LIB@" @CORNER@
.include "@DUT@"
.include "@BUS@"
.option method=gear
.temp @TEMP@
.param vdd=@VDD@
vdd vdd 0 {vdd}
.include "@BLOCKDIR@/benches/dut_@LEVEL@_@TOPO@.inc"
cl1 rdata 0 20f
cl2 ridle 0 20f
.control
tran 0.5n @TSTOP@
wrdata @WRDATA@ v(rdata) v(ridle) v(bp) v(bm)
let ub = abs(v(bp) - v(bm))
meas tran tas when ub=0.3 rise=1
meas tran tae when ub=0.3 fall=last
meas tran trf when v(ridle)={@VDD@/2} fall=1
meas tran trr when v(ridle)={@VDD@/2} rise=last
let t_act = trf - tas
let t_idle = trr - tae
* Ridle must stay low from its fall to the end of the data (no glitch through the filter)
let t1 = trf + 5n
meas tran rimax max v(ridle) from=$&t1 to=$&tae
let ok = rimax lt @VDD@/2
echo RESULT t_act $&t_act
echo RESULT t_idle $&t_idle
echo RESULT no_glitch $&ok
.endc
.end
