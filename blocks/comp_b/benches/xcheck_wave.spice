* comp_b cross-check (issue 17) of the delay bench (edge delays, worst rise/fall pairing, supply
* current): the same bus stimulus, clock and netlist as delay.spice (pattern alternating16.pat, the
* clock asynchronous to the data), no 'meas': the waveforms (bp, bm, out, and the comparator's supply
* current with its quarter of the bias block) go to the flow's own edge finder and charge integral
* (flow/lib/xcheck.tcl: decode xdelay, xmismatch, xavg).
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
let isupply = -i(vddc) - i(vddb)/4
wrdata @WRDATA@ v(bp) v(bm) v(out) isupply
echo RESULT written 1
.endc
.end
