# comp_c -- topology C: complementary (rail-to-rail) input continuous-time comparator with
# built-in hysteresis (hand-sizing.md). Benches instantiate blocks/bias for ibias (no ideal bias).
# Conditions ([cond NAME], [pairs ...]) come from spec/conditions.tsv; the delay rows' loads and edges
# run as pairs (3.75 ns with 40 ohm, 18.75 ns with 45 ohm: each value runs, the slow pair is the slowest).
# hysteresis: the static trip points by DC sweeps (benches/hyst.spice; the 0.1 mV/ns ramp it used to
# read over-read the hysteresis by 26 %, found by the cross-check below)
bench hysteresis -file benches/hyst.spice -vars [list CM [cond bus.cm] VP 0.05]
# the same DC sweeps away from the 2 V reference (no table row), with a wider span: above VDD at the
# low supply (CM 3 V, 2.97 V, sf/-40 C) the trips reach about +-100 mV
bench hysteresis_cm -file benches/hyst.spice -vars {CM {0.0 1.0 3.0} VP 0.1}
# Monte Carlo offset: at extracted level only at tt (-pexgrid typ). The spread is device Vth/beta
# mismatch (the *_mm sections), which extraction does not change; the extracted short-grid corners
# of every other row, and the schematic MC over the whole grid, are still run.
bench offset     -file benches/offset_mc.spice -mc 1 -vars [list CM [cond bus.cm]] -pexgrid typ
bench delay      -file benches/delay.spice -vars [list PATTERN tests/cases/comp_c_alt_short.pat RATE [cond bus.rate] SWING [cond bus.swing] CM [cond bus.cm]] \
    -cases [pairs {EDGE bus.edge RLOAD bus.rload}]
# delay away from the 2 V bus reference (no table row: it shows the input range at speed)
bench delay_cm   -file benches/delay.spice -vars [list PATTERN tests/cases/comp_c_alt_short.pat RATE 40 EDGE 3.75n SWING [cond bus.swing] RLOAD 40 CM {0.3 1.0 2.8}]
bench cmr        -file benches/cmr.spice -vars [list SWING [cond bus.swing_cmr]]

figure hysteresis      -bench hysteresis -when [list CM [cond bus.cm]] -result hysteresis
figure offset_mean     -bench offset -result offset -stat mean
figure offset_3sigma   -bench offset -result offset -stat sigma3
figure tpd_rise_10     -bench delay -when {RATE 10} -result tpr
figure tpd_fall_10     -bench delay -when {RATE 10} -result tpf
figure tpd_rise_40     -bench delay -when {RATE 40} -result tpr
figure tpd_fall_40     -bench delay -when {RATE 40} -result tpf
figure tpd_mismatch_10 -bench delay -when {RATE 10} -expr {abs($tpr - $tpf)}
figure tpd_mismatch_40 -bench delay -when {RATE 40} -expr {abs($tpr - $tpf)}
figure idd_comp        -bench delay -when {RATE 40} -result idd
figure cmr_low         -bench cmr -result cm_low
figure cmr_high        -bench cmr -result cm_high
figure area_comp       -decode area

plot delay_40 -bench delay -when {RATE 40 EDGE 3.75n} -signals {uBus out} -title "comp_c: uBus and output, 40 Mbit/s, 3.75 ns edges, CM 2 V" -ylabel V
plot hysteresis -bench hysteresis -when [list CM [cond bus.cm]] -signals {uBus out} -title "comp_c: slow ramp of uBus and output, CM 2 V" -ylabel V

# Independent cross-checks (issue 17, flow/lib/xcheck.tcl): each figure measured a second time by
# another bench and another method, at tt/27/3.3 and ss/125/2.97 (spec/conditions.tsv grid.xcheck),
# at both levels. Each -why says why its tolerance is tight enough to catch a factor of 2, a swapped
# edge or sense and a min for a max (the -plants, which tests/crosscheck.test plants into the first
# measurement).
bench xtrips  -file benches/xcheck_trips.spice  -role xcheck -vars [list CM [cond bus.cm]]
bench xoffset -file benches/xcheck_offset.spice -role xcheck -mc 1 -pexgrid typ -vars [list CM [cond bus.cm]]
bench xwave   -file benches/xcheck_wave.spice   -role xcheck -vars [list PATTERN tests/cases/comp_c_alt_short.pat RATE [cond bus.rate] SWING [cond bus.swing] CM [cond bus.cm]] \
    -cases [pairs {EDGE bus.edge RLOAD bus.rload}]
bench xcmr    -file benches/xcheck_cmr.spice    -role xcheck -vars [list SWING [cond bus.swing_cmr]]
set why_trip "TBD"
xcheck hysteresis -ref {bench hysteresis result hysteresis} -x {bench xtrips decode {xtrips diff 1 2}} -match {CM} -tol {2.0 0.0} -unit mV -why $why_trip -plants {x2 half neg}
xcheck trip_up    -ref {bench hysteresis result vtrip_up} -x {bench xtrips decode {xtrip 1 2 rise}} -match {CM} -tol {1.0 0.0} -unit mV -why $why_trip -plants {x2 neg {swap vtrip_dn}}
xcheck trip_dn    -ref {bench hysteresis result vtrip_dn} -x {bench xtrips decode {xtrip 1 2 fall}} -match {CM} -tol {1.0 0.0} -unit mV -why $why_trip -plants {x2 neg {swap vtrip_up}}
xcheck offset     -ref {bench offset result offset} -x {bench xoffset result offset} -samples 5 -match {CM} -tol {0.5 0.0} -unit mV \
    -why "TBD" -plants {x2 neg}
foreach {name res dir} {tpd_rise tpr rise tpd_fall tpf fall} {
    xcheck $name -ref [list bench delay result $res] -x [list bench xwave decode [list xdelay $dir {nth 2} {1 2} 3]] -match {RATE EDGE RLOAD CM} \
        -tol {0.03 0.01} -unit ns -why "TBD" \
        -plants [list x2 half [list swap [expr {$res eq "tpr" ? "tpf" : "tpr"}]]]
}
xcheck tpd_mismatch -ref {bench delay result tpm} -x {bench xwave decode {xmismatch pair {1 2} 3 0.0 {nth 2}}} -match {RATE EDGE RLOAD CM} \
    -tol {0.03 0.02} -unit ns -why "TBD" -plants {x2 half}
xcheck idd -ref {bench delay result idd} -x {bench xwave decode {xavg 4 2*tbit 8*tbit}} -match {RATE EDGE RLOAD CM} \
    -tol {0.5 0.01} -unit uA -why "TBD" -plants {x2 half neg}
xcheck cmr_low  -ref {bench cmr result cm_low}  -x {bench xcmr result cm_low_dc}  -tol {0.051 0.0} -unit V -why "TBD" -plants {{swap cm_high}}
xcheck cmr_high -ref {bench cmr result cm_high} -x {bench xcmr result cm_high_dc} -tol {0.051 0.0} -unit V -why "TBD" -plants {x2 half {swap cm_low}}
