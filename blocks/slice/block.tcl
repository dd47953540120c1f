# slice -- receiver slice: three comparators + level shift + idle glitch filter + Rdata logic.
# TOPO selects the comparator topology (slice_a/b/c in slice.spice, benches/dut_TOPO.inc);
# set it to the winner (or {a b c} to compare; every bench then runs once per topology).
set topo {a}
bench window  -file benches/window.spice  -vars [list TOPO $topo]
bench react10 -file benches/react.spice   -vars [list TOPO $topo PATTERN blocks/slice/benches/react10.pat RATE 10 EDGE {3.75n 18.75n} SWING 0.6 RLOAD 40]
bench react40 -file benches/react.spice   -vars [list TOPO $topo PATTERN blocks/slice/benches/react40.pat RATE 40 EDGE {3.75n 18.75n} SWING 0.6 RLOAD 40]
bench lp      -file benches/lp_idle.spice -vars [list TOPO $topo]
bench prbs    -file benches/prbs.spice    -vars [list TOPO $topo PATTERN tests/cases/prbs7_burst.pat RATE {10 40} EDGE 18.75n SWING 0.6 RLOAD 40] -grid short

figure udata1      -bench window -result udata1
figure udata0      -bench window -result udata0
figure idle_window -bench window -result iwp
figure idle_window -bench window -result iwn
figure t_idle_react_10 -bench react10 -result t_idle
figure t_act_react_10  -bench react10 -result t_act
figure t_idle_react_40 -bench react40 -result t_idle
figure t_act_react_40  -bench react40 -result t_act
figure lp_idle     -bench lp -result lp_idle
figure idd_slice   -bench prbs -when {RATE 40} -result idd
figure bit_errors  -bench prbs -decode prbs

# mismatch: window edges over Monte Carlo (tt_mm, typ grid only), held at the extremes of the spread
bench window_mc -file benches/window_mc.spice -mc 1 -grid typ -vars [list TOPO $topo]
figure udata1      -bench window_mc -result udata1 -stat max
figure udata1      -bench window_mc -result udata1 -stat min
figure udata0      -bench window_mc -result udata0 -stat max
figure udata0      -bench window_mc -result udata0 -stat min
figure idle_window -bench window_mc -result iwp -stat min
figure idle_window -bench window_mc -result iwn -stat min
figure idle_window -bench window_mc -result iwp -stat max
figure idle_window -bench window_mc -result iwn -stat max
