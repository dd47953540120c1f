* comp_b delay, edge mismatch and supply current on the flow's bus source (RS 10 ohm per line,
* RLOAD || 100 pF), pattern blocks/comp_b/benches/alternating16.pat (0*2, then NE = 16 alternating edges
* at bits 2..17). The sampling clock is asynchronous to the data: its period is tc = tbit/(n + 1/NE),
* n = round(tbit/3.125 ns), so edge j meets the clock at phase j/16 of a period: the 8 rising edges at
* phases 0, 2/16 .. 14/16 and the 8 falling ones at the odd sixteenths, each direction 1/8 period
* (0.39 ns) apart. The sampling uncertainty shows in the spread of the per-edge delays; the worst pairing
* (tpd_mism) misses the true worst by at most 1/8 period. (Issue 18: with NE = 8 each direction had
* 4 phases 0.78 ns apart; an integrator found a worst pairing 0.9 ns above the bench's.)
* idd = comparator supply (includes the clock buffer, driven by the ideal bench clock) + 1/4 of the bias block.
.lib "@LIB@" @CORNER@
.include "@DUT@"
.include "@ROOT@/blocks/bias/bias.spice"
.include "@BUS@"
.temp @TEMP@
* nset: the settling bits of Data_0 before the first edge (the pattern)
.param vdd=@VDD@ tbit=@TBIT@ tc={tbit/(floor(tbit/3.125n+0.5)+1/@NE@)} nset=2
Vddc vddc 0 {vdd}
Vddb vddb 0 {vdd}
Xb vddb 0 ib ib1 ib2 ib3 bias
Vd1 ib1 0 1.0
Vd2 ib2 0 1.0
Vd3 ib3 0 1.0
* the clock starts 8 periods before the first data edge (bit nset): nothing happens during the settling
* bits, and 8 decisions of Data_0 define the latch state (CPU). Edge k (bit nset + k) meets the clock at
* phase k/NE.
Vclk clk 0 pulse(0 {vdd} {nset*tbit - 8*tc + 0.3n} 50p 50p {tc/2-50p} {tc})
Xdut bp bm out vddc 0 ib clk comp_b
* output load 50 fF, as comp_a's and comp_c's benches (issue 18: was 20 fF)
Cl out 0 50f
* Integration: the default trapezoidal rule with a 50 ps maximum step. Measured on the full grid
* (session 4): gear with 0.2 ns ground on at a near-zero step at fs/27/3.63 (delay, > 10 min) and
* stopped on 'timestep too small' at tt/125/2.97 (cmr); gear with 50 ps stopped on it in 4 delay
* and 2 cmr runs (at a clock edge); trapezoidal with 50 ps ran all of those 9 decks, and its delays
* agree with gear's within 10 ps where both ran. (The Monte Carlo offset bench keeps gear and
* re-runs an early-stopped sample with 20 ps steps.)
* KLU with a 1e12 ohm shunt on every node: the extracted netlist (~1300 R) runs 3x faster than with
* Sparse 1.3, identical delays and current (6 digits, tt pex, 40 Mbit/s); KLU alone stops on 'timestep
* too small' at the first clock edge of the extracted netlist.
.option klu rshunt=1e12
.control
* one thread per ngspice (the kit models would otherwise start 2 OpenMP threads; CI runs -j 2 on 2 cores)
set num_threads=1
tran 0.05n @TSTOP@
* Early stop: at 3 of 180 full-grid points (125 C, 18.75 ns edges; session 5) the transient still
* stopped on 'timestep too small' at 50 ps (at a clock edge during a decision). The same deck is then
* run again with 20 ps steps; RETRY tells the flow that the abort lines above belong to the run being
* redone (an abort of the re-run stays an error). At those 3 points 20 ps ran to the end, trapezoidal
* and gear alike, with tpd_mism within 3 ps of each other.
let tl = time[length(time)-1]
let tstop = @TSTOP@
if tl < tstop - 0.1n
  echo RETRY transient stopped at $&tl s, re-run with 20 ps steps
  reset
  tran 0.02n @TSTOP@
end
let tb = @TBIT@
let vbd = v(bp) - v(bm)
let tprmax = 0
let tpfmax = 0
let tprmin = 1
let tpfmin = 1
let k = 2
while k < 2 + @NE@
  let t0 = k*tb
  if k % 2 = 0
    meas tran dk trig vbd val=0 rise=1 td=$&t0 targ v(out) val={@VDD@/2} rise=1 td=$&t0
    echo RESULT tpr_edge $&dk
    if dk > tprmax
      let tprmax = dk
    end
    if dk < tprmin
      let tprmin = dk
    end
  else
    meas tran dk trig vbd val=0 fall=1 td=$&t0 targ v(out) val={@VDD@/2} fall=1 td=$&t0
    echo RESULT tpf_edge $&dk
    if dk > tpfmax
      let tpfmax = dk
    end
    if dk < tpfmin
      let tpfmin = dk
    end
  end
  let k = k + 1
end
* worst pairing of any rising with any falling edge (includes the sampling uncertainty)
let m1 = tprmax - tpfmin
let m2 = tpfmax - tprmin
let mism = m1
if m2 > m1
  let mism = m2
end
let spread_r = tprmax - tprmin
let spread_f = tpfmax - tpfmin
* current: from the first edge (bit 2) to the end of the run
let t2 = 2*@TBIT@
meas tran ic avg i(vddc) from=$&t2 to=@TSTOP@
meas tran ib avg i(vddb) from=$&t2 to=@TSTOP@
* comparator + a quarter of the bias block (it feeds four comparators)
let idd = -ic - ib/4
let idd_core = -ic
echo RESULT tpr $&tprmax
echo RESULT tpf $&tpfmax
echo RESULT tpr_min $&tprmin
echo RESULT tpf_min $&tpfmin
echo RESULT spread_r $&spread_r
echo RESULT spread_f $&spread_f
echo RESULT tpd_mism $&mism
echo RESULT idd $&idd
echo RESULT idd_core $&idd_core
wrdata @WRDATA@ v(bp) v(bm) v(out) v(clk)
.endc
.end
