# slice -- receiver slice: three comparators + level shift + idle glitch filter + Rdata logic.
# TOPO selects the comparator topology (slice_a/b/c in slice.spice, benches/dut_sch_TOPO.inc); at
# extracted level the bench includes benches/dut_pex_TOPO.inc (only the laid-out winner exists).
# The laid-out slice (and CI) uses A; `make compare` runs the schematic check with SLICE_TOPO=b/c
# into build/scratch/slice_topo_<X> (option -tag) for the comparison report.
set topo [expr {[info exists ::env(SLICE_TOPO)] ? $::env(SLICE_TOPO) : "a"}]
# the window comparators' outputs: labels c1/c2 in the schematic; the flattened extraction names
# those nets after the comparator cells' output port
# the linear solver: the extracted slice (~4300 R, ~1500 C) solves 1.6x faster with KLU (edges within
# 0.1 ns of Sparse 1.3 on a 40 Mbit/s PRBS run); the schematic keeps ngspice's default Sparse 1.3
set solver {sch {SOLVER sparse} pex {SOLVER klu}}
set probes [dict create sch [concat {C1 xdut.c1 C2 xdut.c2 C0 xdut.c0} [dict get $solver sch]] \
                        pex [concat {C1 xdut.xc1.out C2 xdut.xc2.out C0 xdut.xc0.out} [dict get $solver pex]]]
# window thresholds are static: DC sweeps (benches/window.spice says why, with the numbers against
# slow ramps); the clocked comparator B has no DC decision, so its slice is read by a slow ramp
set tr [expr {$topo eq "b" ? "_tran" : ""}]
# Conditions ([cond NAME], [pairs ...]) come from spec/conditions.tsv; the delay and reaction rows'
# loads and edges run as pairs (3.75 ns with 40 ohm, 18.75 ns with 45 ohm: each value runs, and the
# slow pair is the slowest of the four combinations: 45 ohm || 100 pF raises the time constant by 4 %).
set cm [cond bus.cm]
set rates [cond bus.rate]
bench window  -file benches/window$tr.spice  -vars [list TOPO $topo CM $cm] -levelvars $probes
bench react10 -file benches/react.spice   -levelvars $solver -vars [list TOPO $topo PATTERN tests/cases/react10.pat DEND 22 RATE [lindex $rates 0] SWING [cond bus.swing] CM $cm] \
    -cases [pairs {EDGE bus.edge RLOAD bus.rload}]
bench react40 -file benches/react.spice   -levelvars $solver -vars [list TOPO $topo PATTERN tests/cases/react40.pat DEND 64 RATE [lindex $rates 1] SWING [cond bus.swing] CM $cm] \
    -cases [pairs {EDGE bus.edge RLOAD bus.rload}]
bench lp      -file benches/lp_idle.spice -levelvars $solver -vars [list TOPO $topo]
# PRBS proof: rate x load x edge (2 x 2 x 2) covered by four cases (an L4 orthogonal array: every
# pair of levels of any two factors occurs once). tt runs all four; each extreme corner runs two,
# so that every case also runs at one extreme and each extreme sees both rates and both loads.
# 10 Mbit/s uses 8-bit Idle segments (800 ns, twice the idle-reaction limit), 40 Mbit/s 24 bits.
set p10 tests/cases/prbs7_burst_10.pat
set p40 tests/cases/prbs7_burst.pat
bench prbs    -file benches/prbs.spice    -levelvars $solver -vars [list TOPO $topo SWING [cond bus.swing] CM $cm] -grid short -cases [list \
    [list RATE 10 PATTERN $p10 RLOAD 40 EDGE 3.75n  ON {tt ss}] \
    [list RATE 10 PATTERN $p10 RLOAD 45 EDGE 18.75n ON {tt ff}] \
    [list RATE 40 PATTERN $p40 RLOAD 40 EDGE 18.75n ON {tt ff}] \
    [list RATE 40 PATTERN $p40 RLOAD 45 EDGE 3.75n  ON {tt ss}]]

figure udata1      -bench window -result udata1
figure udata0      -bench window -result udata0
figure idle_window -bench window -result iwp
figure idle_window -bench window -result iwn
figure t_idle_react_10 -bench react10 -result t_idle
figure t_act_react_10  -bench react10 -result t_act
figure t_idle_react_40 -bench react40 -result t_idle
figure t_act_react_40  -bench react40 -result t_act
figure lp_idle     -bench lp -result lp_idle
# receiver delay of the whole slice (bus -> Rdata), the figure the paper measures (001 Table 5)
figure tpd_rise_10     -bench react10 -result tpr
figure tpd_fall_10     -bench react10 -result tpf
figure tpd_rise_40     -bench react40 -result tpr
figure tpd_fall_40     -bench react40 -result tpf
figure tpd_mismatch_10 -bench react10 -expr {abs($tpr - $tpf)}
figure tpd_mismatch_40 -bench react40 -expr {abs($tpr - $tpf)}
figure idd_slice   -bench prbs -when {RATE 40} -result idd
# the supply current over the whole grid (the PRBS bench runs the short grid only): the burst's first
# data segment at 40 Mbit/s (tests/cases/prbs7_data64.pat), the same average over its 64 data bits;
# at tt/27/3.3 in CI (both levels), on every grid point in the full run
bench idd40   -file benches/prbs.spice    -levelvars $solver -grid typ -fullgrid full \
    -vars [list TOPO $topo SWING [cond bus.swing] CM $cm RATE 40 PATTERN tests/cases/prbs7_data64.pat RLOAD [lindex [cond bus.rload] 0] EDGE [lindex [cond bus.edge] 0]]
figure idd_slice   -bench idd40 -result idd
figure bit_errors  -bench prbs -decode prbs
# only the winner's slice (A) is laid out: the rival topologies' slices have no area to hold
# (reports/comparison.md prints 'not laid out' there)
if {$topo eq "a"} { figure area_slice -decode area }

# mismatch: window edges over Monte Carlo, held at the extremes of the spread. CI (short grid): tt_mm
# only; the full run (-fullgrid short) takes it to ss/125/2.97 and ff/-40/3.63 as well, where the
# corner shift of the window and the mismatch spread add up (see the datasheet's full-grid section).
# Not run on the extracted slice (-pexgrid none): the spread is device Vth mismatch, which extraction
# does not change, and the extracted window edges themselves are held by bench window on the grid;
# 30 samples of the whole extracted slice cost ~10 CPU-minutes each bench.
bench window_mc -file benches/window_mc$tr.spice -mc 1 -grid typ -fullgrid short -pexgrid none -vars [list TOPO $topo CM $cm] -levelvars $probes
figure udata1      -bench window_mc -result udata1 -stat max
figure udata1      -bench window_mc -result udata1 -stat min
figure udata0      -bench window_mc -result udata0 -stat max
figure udata0      -bench window_mc -result udata0 -stat min
figure idle_window -bench window_mc -result iwp -stat min
figure idle_window -bench window_mc -result iwn -stat min
figure idle_window -bench window_mc -result iwp -stat max
figure idle_window -bench window_mc -result iwn -stat max

# the data comparator in place (comparator 0): offset and hysteresis over Monte Carlo (typ grid;
# the comparator's own check covers the corners, at both levels). The planted faults of issue 7 are
# caught here. Not run extracted, for the reason given at window_mc above.
bench datacomp -file benches/datacomp_mc.spice -mc 1 -grid typ -fullgrid short -pexgrid none -vars [list TOPO $topo CM $cm] -levelvars $probes
figure offset_mean   -bench datacomp -result offset -stat mean
figure offset_3sigma -bench datacomp -result offset -stat sigma3
figure hysteresis    -bench datacomp -result hyst -stat min
figure hysteresis    -bench datacomp -result hyst -stat max

# the data comparator in place with nominal devices, on the grid at both levels: its hysteresis and
# trip points by DC sweeps (benches/datatrip.spice; the clocked comparator B has no DC decision: its
# slice keeps the Monte Carlo transient above)
if {$topo ne "b"} {
    bench datatrip -file benches/datatrip.spice -vars [list TOPO $topo CM $cm] -levelvars $probes
    figure hysteresis -bench datatrip -result hyst
    report trip_up     -bench datatrip -result vup    -unit mV -what "data comparator's up trip (uBus at which Rdata rises), nominal devices"
    report trip_dn     -bench datatrip -result vdn    -unit mV -what "data comparator's down trip (uBus at which Rdata falls), nominal devices"
    report trip_centre -bench datatrip -result centre -unit mV -what "trip-point centre (systematic offset), nominal devices"
}

# datasheet plots (schematic, tt/27/3.3): eye of the recovered data, Rdata/Ridle over the burst
plot rdata_eye_10 -bench prbs -when {RATE 10 RLOAD 40} -signals {Rdata Ridle} -eye 1 -title "Rdata eye, PRBS7 burst"
plot rdata_eye_40 -bench prbs -when {RATE 40 RLOAD 45} -signals {Rdata Ridle} -eye 1 -title "Rdata eye, PRBS7 burst"
plot prbs_burst_10 -bench prbs -when {RATE 10 RLOAD 40} -signals {Rdata Ridle BP BM} -title "PRBS7 burst: Idle, Data, Idle, LP-Idle, Data, Idle"
plot react_10 -bench react10 -when {EDGE 3.75n} -signals {Rdata Ridle} -title "Activity and idle reaction, 10 Mbit/s"

# Planted netlist faults (issue 7; flow/faults.tcl edits a scratch copy, never these sources).
# The data comparator is comp_a (the edit reaches all three comparators; the data comparator's
# in-place offset and hysteresis rows must fail).
fault input_pair_missized -file ../comp_a/comp_a.spice -bench datacomp -expect offset_mean \
    -edit {{^(XM1\s+da\s+inp\s+tail\s+\S+\s+\S+\s+)w=\S+} {\1w=12}} \
    -note "input device XM1 drawn w=12 against w=20 for XM2: systematic offset"
fault hysteresis_opened -file ../comp_a/comp_a.spice -bench datacomp -expect hysteresis \
    -edit {{^(XM1[12]\s+\S+\s+)x[ab](\s+vss)} {\1vss\2}} \
    -note "cross-coupled pair XM11/XM12 gates tied to vss: positive feedback path open"
