# bandgap -- PNP bandgap reference (issue 21): current-mode core, self-biased two-stage amplifier,
# start-up kick on the amplifier's output. Hand analysis: hand-sizing.md. Conditions ([cond NAME])
# come from spec/conditions.tsv. area_bg comes from the layout (layout.tcl, the sign-off's area stage).

# dc: output and supply current at each grid point; the line sensitivity at the point's corner and
# temperature over the grid's lowest..highest supply (a DC sweep VLO -> VHI).
set vdds [cond vdds]
bench dc -file benches/dc.spice -vars [list VLO [lindex $vdds 0] VHI [lindex $vdds end]]

# tc: temperature sweep (bg.tc_temps: from, to, step) at tt/27 C/3.3 V only: the row is measured at
# tt and 3.3 V (its conditions say so); the box method over the whole sweep.
lassign [cond bg.tc_temps] tfrom tto tstep
bench tc -file benches/tc.spice -grid typ -vars [list TFROM $tfrom TTO $tto TSTEP $tstep]

# startup: supply ramps 0 -> VDD of bg.ramps (1 us and 1 ms), at every grid point. The window after
# the ramp's end is 40 us (twice the bg_tstart limit); the output must sit within 1 % of the DC
# operating point over at least the last 10 us of it (HOLD) for 'started' = 1.
bench startup -file benches/startup.spice -vars [list RAMP [cond bg.ramps] WINDOW 40u HOLD 10u]

# mc: Monte Carlo of the DC operating point (fet, PNP, resistor and MIM mismatch: the *_mm sections),
# on the short grid's three points in CI (30 samples each) and, in the full run, on the same three
# points with 200 samples (-fullgrid short: 81 points x 200 samples would add nothing the three
# extremes do not show; each sample is one operating point).
bench mc -file benches/mc.spice -mc 1 -fullgrid short

figure bg_vout        -bench dc -result vbg
figure bg_idd         -bench dc -result idd
figure bg_line        -bench dc -result vline
figure bg_tc          -bench tc -result tc
figure bg_startup     -bench startup -result started
figure bg_tstart      -bench startup -when {RAMP 1u} -result tstart
figure bg_vout_3sigma -bench mc -result vbg -stat sigma3
figure area_bg        -decode area
# the supply current for the current-density check of the supply pins (flow/lib/em.tcl)
supply -bench dc -result idd

# (the temperature curve is written by the tc bench, build/bandgap/sch/tc/*.data; the flow's plots
# draw time on the x axis, so it is not declared as a plot)
plot startup -bench startup -when {RAMP 1u} -signals {vbg vdd pg s o1 va vb} -title "bandgap: start-up from a 1 us supply ramp, tt/27 C/3.3 V" -ylabel V
