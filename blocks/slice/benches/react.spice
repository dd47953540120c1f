* slice reaction times: Idle -> alternating data -> Idle from the flow's bus source
* (flow/lib/bus.tcl: 10 ohm per line, RLOAD || 100 pF, |uBus| = SWING, CM 2 V).
*   t_act  : start of activity (|uBus| first exceeds 300 mV, the widest allowed window edge)
*            -> Ridle falls through VDD/2
*   t_idle : end of activity (|uBus| last falls below 300 mV) -> Ridle rises through VDD/2
*   tpr/tpf: receiver delay of the whole slice, last rising / falling data edge of the burst
*            (uBus through 0 -> Rdata through VDD/2; the data ends at bit @DEND@, after which Ridle
*            forces Rdata high, so the search stops 30 ns after the data)
* Alternating bits are the worst case for the glitch filter: uBus crosses the idle window at
* every bit edge.
.lib "@LIB@" @CORNER@
.include "@DUT@"
.include "@BUS@"
* rshunt: 1e12 ohm from every node to ground (2 pA at 2 V), a simulator aid: without it the operating
* point starts with 'singular matrix' at an internal node of the level shift's series xhigh_po
* resistors (recovered by gmin stepping, same results within 20 nV; seen in 1 of 3 datacomp chunks)
.option method=gear rshunt=1e12 @SOLVER@
.temp @TEMP@
.param vdd=@VDD@
vdd vdd 0 {vdd}
.include "@BLOCKDIR@/benches/dut_@LEVEL@_@TOPO@.inc"
cl1 rdata 0 20f
cl2 ridle 0 20f
.control
tran 0.5n @TSTOP@
* Early stop: with the clocked comparators (slice B) the transient stopped once on 'timestep too
* small' (ss/125/2.97, at a logic node of the core, session 5). The deck is then run again with
* 0.1 ns steps; RETRY tells the flow that the abort lines above belong to the run being redone (an
* abort of the re-run stays an error).
let tl = time[length(time)-1]
let tstop = @TSTOP@
if tl < tstop - 1n
  echo RETRY transient stopped at $&tl s, re-run with 0.1 ns steps
  reset
  tran 0.1n @TSTOP@
end
wrdata @WRDATA@ v(rdata) v(ridle) v(bp) v(bm)
let ub = abs(v(bp) - v(bm))
meas tran tas when ub=0.3 rise=1
meas tran tae when ub=0.3 fall=last
* A slice whose comparators cannot follow the bus never flags activity: Ridle stays high through
* the whole burst (seen on the extracted slice at ss/125 C/2.97 V with the slow RC style, 40 Mbit/s,
* 18.75 ns edges, before comp_a's tail current was doubled). Then no meas below can run: t_act is
* reported as its lower bound, the rest of the run after the first activity (the burst is 64 bits,
* >= 1.6 us, so the bound is past the 450 ns limit and the row fails with it), and the other
* results, which need Ridle low, are not printed (unmeasured, with the NOTE as the reason).
let rimin = vecmin(v(ridle))
if rimin > @VDD@/2
  let tl = time[length(time)-1]
  let t_act = tl - tas
  echo NOTE Ridle never fell through VDD/2 during the burst: no activity detected, t_act > $&t_act s (a lower bound)
  echo RESULT t_act $&t_act
else
  meas tran trf when v(ridle)={@VDD@/2} fall=1
  meas tran trr when v(ridle)={@VDD@/2} rise=last
  let t_act = trf - tas
  let t_idle = trr - tae
* Ridle must stay low from its fall to the end of the data (no glitch through the filter)
  let t1 = trf + 5n
  meas tran rimax max v(ridle) from=$&t1 to=$&tae
  let ok = rimax lt @VDD@/2
  let ubs = v(bp) - v(bm)
  let tdend = @DEND@ * @TBIT@
  let tdend2 = tdend + 30n
  meas tran tbr when ubs=0 rise=last to=$&tdend
  meas tran tbf when ubs=0 fall=last to=$&tdend
  meas tran tor when v(rdata)={@VDD@/2} rise=last to=$&tdend2
  meas tran tof when v(rdata)={@VDD@/2} fall=last to=$&tdend2
  let tpr = tor - tbr
  let tpf = tof - tbf
  echo RESULT tpr $&tpr
  echo RESULT tpf $&tpf
  echo RESULT t_act $&t_act
  echo RESULT t_idle $&t_idle
  echo RESULT no_glitch $&ok
end
.endc
.end
