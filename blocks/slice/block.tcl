# slice -- receiver slice: three comparators + level shift + idle glitch filter + Rdata logic.
# TOPO selects the comparator topology (slice_a/b/c in slice.spice, benches/dut_sch_TOPO.inc); at
# extracted level the bench includes benches/dut_pex_TOPO.inc (only the laid-out winner exists).
# The laid-out slice (and CI) uses A; `make compare` runs the schematic check with SLICE_TOPO=b/c
# into build/scratch/slice_topo_<X> (option -tag) for the comparison report.
# the delivered pin order (.subckt slice): the LVS stage holds the netlist, and every netlist that
# defines or includes slice, to it; the datasheet prints it
pins bp bm rdata ridle vdd vss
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
# the supply current for the current-density check of the supply pins (flow/lib/em.tcl): the
# PRBS burst at both rates (short grid, both levels) and the 40 Mbit/s current over the full grid
supply -bench prbs -result idd
supply -bench idd40 -result idd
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
# caught here. Not run extracted, for the reason given at window_mc above. Static DC sweeps per
# sample (benches/datacomp_mc.spice says why: the former 0.1 mV/ns ramp read the hysteresis 5.7 mV
# too large); the clocked comparator B has no DC decision: its slice keeps the ramp (_tran).
bench datacomp -file benches/datacomp_mc$tr.spice -mc 1 -grid typ -fullgrid short -pexgrid none -vars [list TOPO $topo CM $cm] -levelvars $probes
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

# ---------------------------------------------------------------------------------------------
# Independent cross-checks (issue 17, flow/lib/xcheck.tcl): each figure measured a second time by
# another deck and another method, on the xcheck grid (spec/conditions.tsv grid.xcheck: tt/27/3.3 and
# ss/125/2.97), at both levels; tolerances and why each is tight enough to catch a factor of 2, a
# swapped edge or sense are in -why, and -plants lists the errors tests/crosscheck.test plants into
# the first measurement (each must make its cross-check fail). The delays and reaction times are read
# from the stored PRBS runs (no extra simulation of the extracted slice). Topology A (the laid-out
# winner, CI); B and C are informational (the comparison report).
if {$topo eq "a"} {
    bench xwindow    -file benches/xcheck_window.spice      -role xcheck -vars [list TOPO $topo CM $cm RRATE 0.2] -levelvars $probes
    bench xdatatrip  -file benches/xcheck_datatrip.spice    -role xcheck -vars [list TOPO $topo CM $cm DRATE 0.05] -levelvars $probes
    bench xlp        -file benches/xcheck_lp.spice          -role xcheck -vars [list TOPO $topo] -levelvars $solver
    bench xidd       -file benches/xcheck_idd.spice         -role xcheck -levelvars $solver \
        -vars [list TOPO $topo SWING [cond bus.swing] CM $cm RATE [lindex $rates 1] PATTERN tests/cases/prbs7_data64.pat EDGE [lindex [cond bus.edge] 0] RLOAD [lindex [cond bus.rload] 1]]
    # the Monte Carlo benches run at tt only and not extracted (as window_mc and datacomp)
    bench xwindow_mc -file benches/xcheck_window_mc.spice   -role xcheck -mc 1 -grid typ -pexgrid none -vars [list TOPO $topo CM $cm RRATE 0.4] -levelvars $probes
    bench xdatacomp  -file benches/xcheck_datacomp_mc.spice -role xcheck -mc 1 -grid typ -pexgrid none -vars [list TOPO $topo CM $cm] -levelvars $probes
}
if {$topo eq "a"} {
    # window edges (bench window, static DC sweeps) against the slow ramp read by the flow's trip finder
    set why_win "static DC sweeps (0.5 mV steps) against a 0.2 mV/ns ramp read by the flow's trip finder (decode xtrip): the ramp reads each edge late by the comparator's regeneration delay at small overdrive (trip read higher, release lower), measured 3.2..4.3 mV sch and 7.1..9.0 mV pex (4.3..5.5 and 9.3..11.5 mV with comp_a's former 40 uA tail; the extracted comparator regenerates more slowly; a static DC point has no capacitance, so the DC edges of both levels agree within 0.5 mV); 14 mV catches a factor 2, half or a sign (the edges are >= 150 mV) and a trip taken for a release or the reverse (they differ by the comparator's hysteresis, 36..54 mV, plus the ramp's two delays)"
    xcheck udata1 -ref {bench window result udata1} -x {bench xwindow decode {xtrip 1 3 rise}} -tol {14 0} -unit mV -why $why_win -plants {x2 half neg {swap iwp}}
    xcheck iwp    -ref {bench window result iwp}    -x {bench xwindow decode {xtrip 1 3 fall}} -tol {14 0} -unit mV -why $why_win -plants {x2 half neg {swap udata1}}
    xcheck udata0 -ref {bench window result udata0} -x {bench xwindow decode {xtrip 1 4 fall}} -tol {14 0} -unit mV -why $why_win -plants {x2 half neg {swap udata1}}
    xcheck iwn    -ref {bench window result iwn}    -x {bench xwindow decode {xtrip 2 4 rise}} -tol {14 0} -unit mV -why $why_win -plants {x2 half neg {swap udata1}}
    # window edges under mismatch (window_mc, DC sweeps per sample): the same 5 samples on a ramp
    set why_wmc "the same 5 samples (seeds): DC sweeps per sample (0.5 mV steps) against a 0.4 mV/ns ramp per sample (meas): the ramp reads each edge late by the comparator's regeneration delay, measured 5.3..5.9 mV (trip read higher, release lower); 10 mV catches a factor 2, half, a sign and a trip taken for a release (they differ by the comparator's hysteresis, >= 35 mV)"
    foreach {r other} {udata1 iwp iwp udata1 udata0 udata1 iwn udata1} {
        xcheck ${r}_mc -ref [list bench window_mc result $r] -x [list bench xwindow_mc result $r] -samples 5 -tol {10 0} -unit mV -why $why_wmc -plants [list x2 half neg [list swap $other]]
    }
    # the data comparator's trips, nominal devices (datatrip, DC sweeps) against a slow ramp
    set why_trip "static DC sweeps (0.2 mV steps) against a ramp read by the flow's trip finder (decode xtrip/xtrips), 0.05 mV/ns where a trip may lie (5..35 mV): the ramp reads each trip late by the decision stage's regeneration delay, measured 1.3..1.6 mV sch and 2.5..3.4 mV pex (a static DC point has no capacitance: the DC trips of both levels agree), so the hysteresis reads 2.7..3.1 mV sch and 5.2..6.7 mV pex larger and the centre (the two delays cancel) agrees within 0.08 mV; a trip within 6 mV, the hysteresis within 11 mV, the centre within 0.5 mV catch a factor 2, half or a sign of a trip (>= 15 mV) or of the hysteresis (>= 30 mV), an up/down swap and a trip taken for the centre"
    xcheck hysteresis  -ref {bench datatrip result hyst}   -x {bench xdatatrip decode {xtrips diff 1 2}}   -tol {11 0}   -unit mV -why $why_trip -plants {x2 half neg}
    xcheck trip_up     -ref {bench datatrip result vup}    -x {bench xdatatrip decode {xtrip 1 2 rise}}    -tol {6 0}   -unit mV -why $why_trip -plants {x2 half neg {swap vdn}}
    xcheck trip_dn     -ref {bench datatrip result vdn}    -x {bench xdatatrip decode {xtrip 1 2 fall}}    -tol {6 0}   -unit mV -why $why_trip -plants {x2 half neg {swap vup}}
    xcheck trip_centre -ref {bench datatrip result centre} -x {bench xdatatrip decode {xtrips centre 1 2}} -tol {0.5 0} -unit mV -why $why_trip -plants {{swap vup} {swap vdn} {swap hyst}}
    # the data comparator in place under mismatch (datacomp, DC sweeps per sample): the same 5 samples on a ramp
    set why_dc "the same 5 samples (seeds): DC sweeps per sample (0.2 mV steps) against a 0.1 mV/ns ramp per sample (meas): the ramp reads each trip late by 2.0..2.3 mV (measured), so the centre agrees within 0.06 mV and the hysteresis reads 4.0..4.5 mV larger"
    xcheck offset_mc -ref {bench datacomp result offset} -x {bench xdatacomp result offset} -samples 5 -tol {0.5 0} -unit mV \
        -why "$why_dc; 0.5 mV catches a factor 2 or a sign of the offsets of -6.9..+1.6 mV" -plants {x2 neg}
    xcheck hyst_mc   -ref {bench datacomp result hyst}   -x {bench xdatacomp result hyst}   -samples 5 -tol {8 0} -unit mV \
        -why "$why_dc; 8 mV catches a factor 2, half or a sign of the hysteresis (>= 37 mV) and the offset taken for it" -plants {x2 half neg {swap offset}}
    # low-power idle: transient (Data_0, then both lines to 0 V) against static DC operating points
    set why_lp "the same two bus states (Data_0, then BP = BM = 0 V) as DC operating points, the outputs read as levels"
    xcheck lp_idle -ref {bench lp result lp_idle} -x {bench xlp result lp_idle_dc} -tol {0.4 0} -unit bool \
        -why "$why_lp; a boolean: 0.4 catches 0, 2, -1 and 0.5" -plants {x2 half neg}
    xcheck lp_rdata -ref {bench lp result rdata_end} -x {bench xlp result rdata_dc} -tol {0.05 0} -unit V \
        -why "$why_lp; the level at the end of the 1.2 us (the filter charges in ~0.4 us) within 50 mV of the DC level; catches half and a sign" -plants {half neg}
    xcheck lp_ridle -ref {bench lp result ridle_end} -x {bench xlp result ridle_dc} -tol {0.05 0} -unit V \
        -why "$why_lp; as lp_rdata" -plants {half neg}
    # supply current: meas avg of i(vdd) against the flow's charge integral of the same stimulus
    set why_idd "the burst's first data segment (tests/cases/prbs7_data64.pat = its first 88 bits) re-run, 'meas avg' against the flow's trapezoidal charge over the same bits 24..88: 0.5 uA + 1 % catches a factor 2, half, a sign"
    xcheck idd_prbs -ref {bench prbs result idd} -x {bench xidd decode {xavg 1 24*tbit 88*tbit}} -match {RATE RLOAD EDGE} -tol {0.5 0.01} -unit uA \
        -why $why_idd -plants {x2 half neg}
    xcheck idd40    -ref {bench idd40 result idd} -x {bench xidd decode {xavg 1 24*tbit 88*tbit}} -match {RATE EDGE PATTERN} -tol {0.5 0.01} -unit uA \
        -why "$why_idd; the cross-check's bus load is 45 ohm against idd40's 40 ohm: the lines are driven by ideal sources through 10 ohm, so the slice's supply current moves by 0.02 uA (measured, sch tt)" -plants {x2 half neg}
    # delays and reaction times (react10/react40: meas on an alternating burst) against the stored PRBS
    # burst runs (bench prbs, the same rate and edge) read by the flow's edge and reaction finders: no
    # extra simulation of the extracted slice. The PRBS runs at tt for both loads and edges and at ss
    # for 3.75 ns edges: react's 18.75 ns runs pair at tt only.
    foreach {rate from match} [list 10 5.4e-6 {RATE EDGE RLOAD} 40 1.75e-6 {RATE EDGE}] {
        set b react$rate
        set why_d "the PRBS burst read by the flow's edge finder (decode xdelay): the rise of data bit 46 (after 1 0 1 0) and the fall of bit 47, the same history as the react burst's last edges (alternating; with 18.75 ns edges at 40 Mbit/s the cut ramps converge within two bits), uBus through 0 to Rdata through VDD/2 as in react; measured within 11 ps sch and 21 ps pex; 30 ps + 1 % catches a factor 2, half and a rise/fall swap (rise and fall differ by 0.2..0.7 ns at one condition at least)"
        if {$rate == 40} { append why_d "; the PRBS runs at 40 Mbit/s have the other load (45 ohm with 3.75 ns edges, 40 ohm with 18.75 ns): the bus time constant moves by 4 %" }
        xcheck tpd_rise_$rate -ref [list bench $b result tpr] -x [list bench prbs decode [list xdelay rise {nth 1} {3 4} 1 $from]] -match $match \
            -tol {0.03 0.01} -unit ns -why $why_d -plants {x2 half {swap tpf}}
        xcheck tpd_fall_$rate -ref [list bench $b result tpf] -x [list bench prbs decode [list xdelay fall {nth 1} {3 4} 1 $from]] -match $match \
            -tol {0.03 0.01} -unit ns -why $why_d -plants {x2 half {swap tpr}}
        xcheck tpd_mismatch_$rate -ref [list bench $b expr {abs($tpr - $tpf)}] -x [list bench prbs decode [list xmismatch pair {3 4} 1 $from {nth 1}]] -match $match \
            -tol {0.06 0.02} -unit ns -plants {x2 half} \
            -why "the same edges as tpd_rise_$rate and tpd_fall_$rate, |rise - fall| by the flow's edge finder (two edges' errors, measured up to 25 ps); 60 ps + 2 % catches a factor 2 and half of the mismatch where it is 0.15 ns or more"
        set why_r "the PRBS burst read by the flow's reaction finder (decode xreact, |uBus| through 0.3 V to Ridle through VDD/2 as in react): its first activity and its last idle"
        xcheck t_act_react_$rate -ref [list bench $b result t_act] -x {bench prbs decode {xreact act 3 4 2}} -match $match -tol {6 0.01} -unit ns -plants {x2 half {swap t_idle}} \
            -why "$why_r; the PRBS activity starts with Data_0 (comparator 2 trips), react's with Data_1 (comparator 1) and its alternating bits pass the window at every edge: measured within 0.5 ns sch and 5.5 ns pex; 6 ns + 1 % catches a factor 2, half and the idle reaction taken for it (they differ by 14..90 ns at one condition at least)"
        xcheck t_idle_react_$rate -ref [list bench $b result t_idle] -x {bench prbs decode {xreact idle 3 4 2}} -match $match -tol {3 0.01} -unit ns -plants {x2 half {swap t_act}} \
            -why "$why_r; the PRBS activity ends from Data_1, react's from Data_0: measured within 0.5 ns, 2.4..3.1 ns at 40 Mbit/s with 18.75 ns edges (react's last bit ramps from the cut alternating swing, the PRBS burst's from the full swing: |uBus| passes 0.3 V at another slope); 3 ns + 1 % catches a factor 2, half and the activity reaction taken for it"
    }
}
