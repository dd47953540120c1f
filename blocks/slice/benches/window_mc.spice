* slice window thresholds under mismatch, static (Monte Carlo, one sample per seed of the flow's
* list; this deck: @MCSEEDS@). Per sample the four DC sweeps of benches/window.spice (why DC and
* its agreement with slow ramps: there); results as there. The clocked comparator B has no DC
* decision: its slice uses window_mc_tran.spice.
* Non-physical DC point: in about 1 sample in 5000 Newton lands on a solution of the xhigh_po
* resistor's voltage-coefficient model (bias resistor node near 1.4e5 V, bias off). A DC sweep
* starts from that point, so the sample is then drawn again (same seed, so the same mismatch) and
* measured by a slow transient ramp from power-up (0.05 mV/ns, within ~2 mV of the DC trips,
* searched after 1 us when the bias has started): source vr, which is 0 V in the DC sweeps.
.lib "@LIB@" @CORNER@
.include "@DUT@"
.option method=gear
.temp @TEMP@
.param vdd=@VDD@
vdd vdd 0 {vdd}
.include "@BLOCKDIR@/benches/dut_@LEVEL@_@TOPO@.inc"
vu u ur 0
vr ur 0 pwl(0 0 1u 0 9u 0.4 17u 0 25u -0.4 33u 0)
ebp bp 0 vol='2.0 + v(u)/2'
ebm bm 0 vol='2.0 - v(u)/2'
cl1 rdata 0 20f
cl2 ridle 0 20f
.control
set num_threads=1
foreach s @MCSEEDS@
  setseed $s
  reset
  dc vu 0 0.4 0.0005
  let a0 = abs(v(xdut.xbias.a)[0]) + abs(v(xdut.bps)[0]) + abs(v(xdut.bms)[0])
  if a0 > 10
    echo NOTE sample seed $s: non-physical DC point (bias/level-shift nodes), sample measured by a slow ramp from power-up
    setseed $s
    reset
    tran 2n 33u uic
    meas tran udata1 find v(u) when v(@C1@)={@VDD@/2} rise=1 td=1u
    meas tran iwp    find v(u) when v(@C1@)={@VDD@/2} fall=1 td=1u
    meas tran udata0 find v(u) when v(@C2@)={@VDD@/2} fall=1 td=1u
    meas tran iwn    find v(u) when v(@C2@)={@VDD@/2} rise=1 td=1u
    let iwn = -iwn
    echo RESULT udata1 $&udata1
    echo RESULT udata0 $&udata0
    echo RESULT iwp $&iwp
    echo RESULT iwn $&iwn
  else
    meas dc udata1 find v(u) when v(@C1@)={@VDD@/2} rise=1
    echo RESULT udata1 $&udata1
    dc vu 0.4 0 -0.0005
    meas dc iwp find v(u) when v(@C1@)={@VDD@/2} fall=1
    echo RESULT iwp $&iwp
    dc vu 0 -0.4 -0.0005
    meas dc udata0 find v(u) when v(@C2@)={@VDD@/2} fall=1
    echo RESULT udata0 $&udata0
    dc vu -0.4 0 0.0005
    meas dc iwn find v(u) when v(@C2@)={@VDD@/2} rise=1
    let iwn = -iwn
    echo RESULT iwn $&iwn
  end
  destroy all
end
.endc
.end
