* comp_b cross-check (issue 17) of the kickback bench (peak to peak of v(inp) and of v(inp) - v(inn)
* in 20..35 ns by 'meas max/min'): the same sources, load, clock and transient in another deck, the peak
* to peak taken with vector functions instead: the sampled waveform is masked to the window (samples
* outside it replaced by the opposite extreme) and reduced by vecmax / vecmin. (The flow's Tcl waveform
* readers have no peak-to-peak; this is the second measurement code that is open to a bench.)
.lib "@LIB@" @CORNER@
.include "@DUT@"
.include "@ROOT@/blocks/bias/bias.spice"
.temp @TEMP@
.param vdd=@VDD@ tclk=3.125n rs=@RSRC@
Vdd vdd 0 {vdd}
Xb vdd 0 ib ib1 ib2 ib3 bias
Vd1 ib1 0 1.0
Vd2 ib2 0 1.0
Vd3 ib3 0 1.0
Vclk clk 0 pulse(0 {vdd} 0 50p 50p {tclk/2-50p} {tclk})
Vps ps 0 2.01
Vms ms 0 1.99
Rp ps inp {rs}
Rm ms inn {rs}
Rl inp inn {rs < 100 ? 40 : 1e9}
Cb inp inn {rs < 100 ? 100p : 1f}
Xdut inp inn out vdd 0 ib clk comp_b
Cl out 0 50f
* Gear integration: with the default trapezoidal rule the latch's regeneration and the abrupt
* stimulus steps ended in 'timestep too small' in 27 of 900 full-grid Monte Carlo chunks (and one
* delay run); with gear none, 2-3x faster, offsets within 0.03 mV of the runs that did converge.
* KLU with a 1e12 ohm shunt on every node: the extracted netlist (~1300 R) runs ~3.5x faster than with
* Sparse 1.3, identical results (6 digits); KLU alone stops on 'timestep too small' at the first clock
* edge of the extracted netlist.
.option method=gear klu rshunt=1e12
.control
* one thread per ngspice (the kit models would otherwise start 2 OpenMP threads; CI runs -j 2 on 2 cores)
set num_threads=1
tran 0.02n 35n
let inw = (time ge 20e-9) * (time le 35e-9)
let vpa = v(inp)
let vid = v(inp) - v(inn)
let pk1 = vecmax(vpa*inw - 1e3*(1 - inw))
let pk2 = vecmin(vpa*inw + 1e3*(1 - inw))
let pk3 = vecmax(vid*inw - 1e3*(1 - inw))
let pk4 = vecmin(vid*inw + 1e3*(1 - inw))
let kse = pk1 - pk2
let kdiff = pk3 - pk4
echo RESULT kick_se_x $&kse
echo RESULT kick_diff_x $&kdiff
.endc
.end
