# comp_b: clocked regenerative comparator (preamp + StrongARM + SR latch), 320 MHz sampling clock (Tclk 3.125 ns)
# (hand-sizing.md section 3). The bench clock is an ideal 0..VDD square wave on the clk pin; the clock
# buffer is inside the cell, so its current is in idd. Benches instantiate blocks/bias for ibias.
# Conditions ([cond NAME], [pairs ...]) come from spec/conditions.tsv; the delay rows' loads and edges
# run as pairs (3.75 ns with 40 ohm, 18.75 ns with 45 ohm: each value runs, the slow pair is the slowest).
# Hysteresis: the trips of a 0.02 mV/ns ramp, each located first by a 0.5 mV/ns triangle (issue 17: the
# triangle alone read each trip up to ~5 mV late; hysteresis_coarse keeps its value for reference).
# the delivered pin order (.subckt comp_b): the LVS stage holds the netlist, and every netlist that
# defines or includes comp_b, to it; the datasheet prints it
pins inp inn out vdd vss ibias clk
bench hysteresis -file benches/hysteresis.spice -vars [list CM [cond bus.cm]]
# Offset: 30 fixed-seed Monte Carlo samples of the *_mm models, a short triangle sampled by the clock.
# -pexgrid typ: the spread comes from device Vth/beta mismatch, which extraction does not change (the
# parasitics are symmetric and are seen by the other extracted benches); at extracted level the MC runs
# at tt/27/3.3 only. The full run takes it to every corner of the full grid at 27 C/3.3 V and the short
# grid's two extremes (-fullgrid corners: 11 points x 200 samples; the 81 points of the full grid would
# cost ~6 CPU-hours of clocked transients, 12.5 s per 10-sample chunk).
bench offset_mc  -file benches/offset_mc.spice -mc 1 -pexgrid typ -fullgrid corners -vars [list CM [cond bus.cm]]
# Delay, sampling uncertainty and edge mismatch: alternating data (benches/alternating16.pat: 2 settling
# bits, 16 edges), clock asynchronous to the data: each edge direction meets the clock at 8 phases 1/8
# period apart (issue 18: was 8 edges, 4 phases per direction, 0.78 ns apart).
bench delay      -file benches/delay.spice -vars [list PATTERN blocks/comp_b/benches/alternating16.pat NE 16 RATE [cond bus.rate] SWING [cond bus.swing] CM [cond bus.cm]] \
    -cases [pairs {EDGE bus.edge RLOAD bus.rload}]
# CM range bracketed to 0.05 V inside the rails (one transient per CM tried, from 2 V outwards; issue 18:
# the former staircase reported its own steps) and the low-power idle hold (BP = BM = 0 V).
bench cmr        -file benches/cmr.spice -vars [list SWING [cond bus.swing_cmr]]
# Kickback onto the bus inputs (no table row: reported as RESULT kick_se_pp / kick_diff_pp and plotted).
bench kickback   -file benches/kickback.spice -vars {RSRC {10 10k}}

figure hysteresis      -bench hysteresis -result hysteresis
figure offset_mean     -bench offset_mc -result offset -stat mean
figure offset_3sigma   -bench offset_mc -result offset -stat sigma3
figure tpd_rise_10     -bench delay -when {RATE 10} -result tpr
figure tpd_fall_10     -bench delay -when {RATE 10} -result tpf
figure tpd_rise_40     -bench delay -when {RATE 40} -result tpr
figure tpd_fall_40     -bench delay -when {RATE 40} -result tpf
# worst pairing of any rising with any falling edge (includes one clock period of sampling uncertainty)
figure tpd_mismatch_10 -bench delay -when {RATE 10} -result tpd_mism
figure tpd_mismatch_40 -bench delay -when {RATE 40} -result tpd_mism
figure idd_comp        -bench delay -when {RATE 40} -result idd
# the supply current for the current-density check of the supply pins (flow/lib/em.tcl)
supply -bench delay -result idd
figure cmr_low         -bench cmr -result cmr_low
figure cmr_high        -bench cmr -result cmr_high
figure area_comp       -decode area

plot delay_40 -bench delay -when {RATE 40 EDGE 18.75n} -signals {bp bm out clk} -title "comp_b: bus lines, output and sampling clock, 40 Mbit/s, 18.75 ns edges"
plot cmr      -bench cmr -signals {inp inn out} -title "comp_b: -300/+300 mV at CM 2 V, then low-power idle (BP = BM = 0 V)"
plot kickback -bench kickback -when {RSRC 10k} -signals {inp inn out} -title "comp_b: kickback on the inputs from 10 kohm sources, CM 2 V, +20 mV"

# kickback onto the bus inputs: no table row (issue 4 asks for it measured and reported); the
# datasheet prints the range per source resistance at both levels (hand-sizing.md section 6)
report kick_se_pp   -bench kickback -result kick_se_pp   -unit mV -what "kickback on one input, peak to peak"
report kick_diff_pp -bench kickback -result kick_diff_pp -unit mV -what "kickback across the inputs (differential), peak to peak"

# Independent cross-checks (issue 17, flow/lib/xcheck.tcl): each figure and report measured a second time
# by another bench and another method, at tt/27/3.3 and ss/125/2.97 (spec/conditions.tsv grid.xcheck),
# at both levels. Each tolerance is the sum of the two methods' error bounds (written in -why); every
# error listed in -plants moves the first measurement by more than that at one comparison at least.
bench xtrips  -file benches/xcheck_trips.spice  -role xcheck -vars [list CM [cond bus.cm]]
bench xoffset -file benches/xcheck_offset.spice -role xcheck -mc 1 -vars [list CM [cond bus.cm]]
bench xwave   -file benches/xcheck_wave.spice   -role xcheck -vars [list PATTERN blocks/comp_b/benches/alternating16.pat NE 16 RATE [cond bus.rate] SWING [cond bus.swing] CM [cond bus.cm]] \
    -cases [pairs {EDGE bus.edge RLOAD bus.rload}]
bench xcmr    -file benches/xcheck_cmr.spice    -role xcheck -vars [list SWING [cond bus.swing_cmr]]
bench xkick   -file benches/xcheck_kick.spice   -role xcheck -vars {RSRC {10 10k}}

# Trips: the first measurement (hysteresis.spice) reads a 0.02 mV/ns ramp: each trip late by the wait for
# the deciding sample (within ~0.1..0.2 mV of the trip, extracted ss, a sample may not decide or chatter:
# up to ~3 periods) plus the latency (<= 4 ns): 0.02 mV/ns x (4 x 3.125 + 4) ns = 0.33 mV at most. The
# second (xcheck_trips.spice) holds the input in 0.1 mV steps of 4 clock periods; the flow's trip finder
# reads the level of the step in which out first crosses: late by 0..0.1 mV (+ the same band). Both read
# late in the ramp direction: per trip ramp - steps = -0.1..+0.33 mV, the hysteresis -0.2..+0.66 mV
# (measured: +0.07..+0.21 mV per trip, +0.15..+0.34 mV hysteresis, tt sch .. ss pex).
set why_trip "ramp at 0.02 mV/ns (late <= 0.33 mV per trip: the deciding sample + latency) against 0.1 mV steps held 4 clock periods (late 0..0.1 mV), both late in the ramp direction"
xcheck hysteresis -ref {bench hysteresis result hysteresis} -x {bench xtrips result hyst_x} -tol {0.7 0.0} -unit mV \
    -why "$why_trip: ramp - steps = -0.2..+0.66 mV over two trips; a factor 2, half or a sign moves the 45..65 mV figure by 22 mV or more" -plants {x2 half neg}
xcheck trip_up    -ref {bench hysteresis result trip_up} -x {bench xtrips decode {xtrip 1 2 rise 11e-9}} -tol {0.4 0.0} -unit mV \
    -why "$why_trip (the staircase read by the flow's trip finder): ramp - steps = -0.1..+0.33 mV; an up/down swap (+-25 mV), a sign or a factor 2 move it by 12 mV or more" -plants {x2 neg {swap trip_dn}}
xcheck trip_dn    -ref {bench hysteresis result trip_dn} -x {bench xtrips decode {xtrip 1 2 fall 195e-9}} -tol {0.4 0.0} -unit mV \
    -why "$why_trip (the staircase read by the flow's trip finder): ramp - steps = -0.33..+0.1 mV; an up/down swap (+-25 mV), a sign or a factor 2 move it by 12 mV or more" -plants {x2 neg {swap trip_up}}
# Offset: the same 5 samples (seeds). The first (offset_mc.spice, 2 mV/ns ramp) reads each trip late by
# the wait for the next sampling edge (0..6.25 mV) plus the latency; in the centre the waits enter as half
# their difference (< 3.125 mV) and the rise/fall latency difference (< 0.5 ns) as < 0.5 mV; the staircase
# (1 mV steps) gives the centre within +-0.5 mV.
xcheck offset -ref {bench offset_mc result offset} -x {bench xoffset result offset} -samples 5 -tol {4.1 0.0} -unit mV \
    -why "the same 5 samples: 2 mV/ns ramp (centre within +-3.6 mV: clock grid and latency) against 1 mV static steps (centre within +-0.5 mV); a sign or a factor 2 on a sample of ~10 mV moves it by more" \
    -plants {x2 neg}
# Delays and current: the same deck re-run (xcheck_wave.spice), every edge from bit 2 on read by the
# flow's edge finder (2 settling bits: 200 ns at 10 Mbit/s, 50 ns at 40 Mbit/s); the current as charge
# over time (trapezoidal integral) over the window of the bench's 'meas avg' (bit 2 to the end).
foreach {rate from} {10 200e-9 40 50e-9} {
    foreach {name res dir other} {tpd_rise tpr rise tpf tpd_fall tpf fall tpr} {
        xcheck ${name}_$rate -ref [list bench delay when [list RATE $rate] result $res] \
            -x [list bench xwave when [list RATE $rate] decode [list xdelay $dir max {1 2} 3 $from]] -match {RATE EDGE RLOAD} \
            -tol {0.01 0.002} -unit ns \
            -why "the same simulation: meas against the Tcl edge finder, both interpolating the same time points (8-digit wrdata): 10 ps + 0.2 %; rise and fall differ by 0.1..0.7 ns, the fastest edge of a direction is ~2 ns below its slowest" \
            -plants [list x2 half [list swap $other] [list swap ${res}_min]]
    }
    xcheck tpd_mismatch_$rate -ref [list bench delay when [list RATE $rate] result tpd_mism] \
        -x [list bench xwave when [list RATE $rate] decode [list xmismatch worst {1 2} 3 $from]] -match {RATE EDGE RLOAD} \
        -tol {0.01 0.002} -unit ns \
        -why "the worst pairing of any rising with any falling edge of the same edges, by the Tcl edge finder: 10 ps + 0.2 %; the per-direction spreads (~2.2 ns) are not the pairing" \
        -plants {x2 half {swap spread_r}}
}
xcheck idd -ref {bench delay when {RATE 40} result idd} -x {bench xwave when {RATE 40} decode {xavg 4 2*tbit tstop}} -match {RATE EDGE RLOAD} \
    -tol {0.5 0.005} -unit uA \
    -why "meas avg of i(vddc), i(vddb) against the trapezoidal charge integral of the same currents over the same window (bit 2 to the end): 0.5 uA + 0.5 %; the bias share (I(vddb)/4, ~7 % of idd) lost, a sign or a factor 2 are more" \
    -plants {x2 half neg {swap idd_core}}
# CM range: one transient per CM from its operating point against one continuous transient walking the
# CM in 0.05 V levels; both resolve to 0.05 V (the same criterion: out < 0.2 VDD after 20 ns at -300 mV,
# > 0.8 VDD after 20 ns at +300 mV).
xcheck cmr_low  -ref {bench cmr result cmr_low}  -x {bench xcmr result cm_low_x}  -tol {0.051 0.0} -unit V \
    -why "per-CM transients from the operating point against a continuous 0.05 V CM staircase (the CM step with the sign change): one 0.05 V step apart at most; a factor 2 or half moves ~0.8 V by 0.4 V or more" \
    -plants {x2 half}
xcheck cmr_high -ref {bench cmr result cmr_high} -x {bench xcmr result cm_high_x} -tol {0.051 0.0} -unit V \
    -why "as cmr_low; a low/high swap moves the figure by 2 V or more, half by 1.5 V" -plants {half {swap cmr_low}}
# Kickback (reports, no table row): the same deck re-run, peak to peak by masked vector functions.
xcheck kick_se_pp   -ref {bench kickback result kick_se_pp}   -x {bench xkick result kick_se_x}   -match {RSRC} -tol {0.001 0.01} -unit mV \
    -why "the same simulation: meas max/min (interpolated at the window ends) against vecmax/vecmin of the samples inside it: 1 uV + 1 %; one line against the difference (10 kohm: ~50 mV against ~5 mV), a factor 2 and a sign are more" \
    -plants {x2 half neg {swap kick_diff_pp}}
xcheck kick_diff_pp -ref {bench kickback result kick_diff_pp} -x {bench xkick result kick_diff_x} -match {RSRC} -tol {0.001 0.01} -unit mV \
    -why "as kick_se_pp" -plants {x2 half neg {swap kick_se_pp}}
