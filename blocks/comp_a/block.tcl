# comp_a -- reference comparator (preamp + positive-feedback decision + self-biased output buffer).
# Benches instantiate blocks/bias for the ibias current (no ideal bias source).
# Conditions ([cond NAME], [pairs ...]) come from spec/conditions.tsv. The delay rows' loads and edges
# run as pairs (3.75 ns with 40 ohm, 18.75 ns with 45 ohm): each value of each runs, and the slow pair
# is the slowest corner of the two (45 ohm || 100 pF raises the bus time constant by 4 % only).
# the delivered pin order (.subckt comp_a): the LVS stage holds the netlist, and every netlist that
# defines or includes comp_a, to it; the datasheet prints it
pins inp inn out vdd vss ibias
bench hysteresis -file benches/hysteresis.spice -vars [list CM [cond bus.cm]]
# offset: -pexgrid typ. The offset spread is device threshold/current-factor mismatch (the *_mm model
# sections); extraction adds wiring R and C, which do not change a slow-ramp trip point, and the
# layout is a common-centroid/interdigitated pair with dummies, so the extracted run at tt/27/3.3
# (30 samples, same seed) checks the extracted netlist without tripling the most expensive bench.
# (the full run keeps the Monte Carlo on every point of the full grid: 81 points x 200 samples; the
# rival topologies B and C take it to the grid's corners at 27 C/3.3 V only, -fullgrid corners)
bench offset     -file benches/offset_mc.spice -mc 1 -pexgrid typ -vars [list CM [cond bus.cm]]
# delay/current: alternating data, short form (tests/cases/comp_a_alternating_short.pat, see its header)
bench delay      -file benches/delay.spice -vars [list PATTERN tests/cases/comp_a_alternating_short.pat RATE [cond bus.rate] SWING [cond bus.swing] CM [cond bus.cm]] \
    -cases [pairs {EDGE bus.edge RLOAD bus.rload}]
bench current    -file benches/current.spice -vars [list PATTERN tests/cases/comp_a_alternating_short.pat RATE 40 EDGE 3.75n SWING [cond bus.swing] RLOAD 40 CM [cond bus.cm]]
bench cmr        -file benches/cmr.spice -vars [list SWING [cond bus.swing_cmr]]

figure hysteresis      -bench hysteresis -result hyst
figure offset_mean     -bench offset -result offset -stat mean
figure offset_3sigma   -bench offset -result offset -stat sigma3
figure tpd_rise_10     -bench delay -when {RATE 10} -result tpr
figure tpd_fall_10     -bench delay -when {RATE 10} -result tpf
figure tpd_rise_40     -bench delay -when {RATE 40} -result tpr
figure tpd_fall_40     -bench delay -when {RATE 40} -result tpf
figure tpd_mismatch_10 -bench delay -when {RATE 10} -expr {abs($tpr - $tpf)}
figure tpd_mismatch_40 -bench delay -when {RATE 40} -expr {abs($tpr - $tpf)}
figure idd_comp        -bench current -result idd
# the supply current for the current-density check of the supply pins (flow/lib/em.tcl)
supply -bench current -result idd
figure cmr_low         -bench cmr -result cm_low
figure cmr_high        -bench cmr -result cm_high
figure area_comp       -decode area

# Independent cross-checks (issue 17, flow/lib/xcheck.tcl): each figure measured a second time by
# another bench and another method, at tt/27/3.3 and ss/125/2.97 (spec/conditions.tsv grid.xcheck),
# at both levels. Tolerances: why each is tight enough to catch a factor of 2, a swapped edge or sense.
bench xtrips  -file benches/xcheck_trips.spice  -role xcheck -vars [list CM [cond bus.cm]]
bench xoffset -file benches/xcheck_offset.spice -role xcheck -mc 1 -vars [list CM [cond bus.cm]]
bench xwave   -file benches/xcheck_wave.spice   -role xcheck -vars [list PATTERN tests/cases/comp_a_alternating_short.pat RATE [cond bus.rate] SWING [cond bus.swing] CM [cond bus.cm]] \
    -cases [pairs {EDGE bus.edge RLOAD bus.rload}]
bench xcmr    -file benches/xcheck_cmr.spice    -role xcheck -vars [list SWING [cond bus.swing_cmr]]
set why_trip "the static trips (DC sweeps) against a slow ramp (0.004 mV/ns) read by the flow's trip finder: the ramp reads each trip late by the decision stage's regeneration delay near the trip (measured 0.17..0.29 mV per trip schematic, 0.41..0.63 mV extracted, tt and ss/hrhc; the hysteresis 0.34..0.58 and 0.88..1.16 mV); 1 mV per trip (2 mV for their difference) still catches an up/down swap (+-18 mV), a sign and a factor 2 (>= 15 mV)"
xcheck hysteresis -ref {bench hysteresis result hyst} -x {bench xtrips decode {xtrips diff 1 2}} -tol {2.0 0.0} -unit mV -why $why_trip -plants {x2 half neg}
xcheck trip_up    -ref {bench hysteresis result vtrip_up} -x {bench xtrips decode {xtrip 1 2 rise}} -tol {1.0 0.0} -unit mV -why $why_trip -plants {x2 neg {swap vtrip_dn}}
xcheck trip_dn    -ref {bench hysteresis result vtrip_dn} -x {bench xtrips decode {xtrip 1 2 fall}} -tol {1.0 0.0} -unit mV -why $why_trip -plants {x2 neg {swap vtrip_up}}
xcheck offset     -ref {bench offset result offset} -x {bench xoffset result offset} -samples 5 -tol {0.5 0.0} -unit mV \
    -why "the same 5 samples (seeds): ramp at 0.12 mV/ns reads the centre within 0.25 mV (both trips late alike; measured 0.19 mV sch, 0.23 mV pex); a sign or factor-2 slip moves a sample of a few mV by more" -plants {x2 neg}
foreach {name res dir how} {tpd_rise tpr rise {nth 2} tpd_fall tpf fall {nth 2}} {
    xcheck $name -ref [list bench delay result $res] -x [list bench xwave decode [list xdelay $dir $how {1 2} 3]] -match {RATE EDGE RLOAD} \
        -tol {0.03 0.01} -unit ns -why "the same stimulus; meas and the Tcl edge finder interpolate 0.05 ns steps: 30 ps + 1 % catches a factor 2 and a rise/fall swap where they differ by more" \
        -plants [list x2 half [list swap [expr {$res eq "tpr" ? "tpf" : "tpr"}]]]
}
xcheck tpd_mismatch -ref {bench delay result tpm} -x {bench xwave decode {xmismatch pair {1 2} 3 0.0 {nth 2}}} -match {RATE EDGE RLOAD} \
    -tol {0.03 0.02} -unit ns -why "the same edges as tpd_rise/tpd_fall, |rise - fall| by the Tcl edge finder" -plants {x2}
xcheck idd -ref {bench current result idd} -x {bench xwave decode {xavg 4 3*tbit 7*tbit}} -match {RATE EDGE RLOAD} \
    -tol {0.5 0.01} -unit uA -why "average of i(vdd) by meas against charge over time by trapezoidal integration of the same window (3..7 bits): 1 % + 0.5 uA catches a factor 2, a sign, the bias share lost" -plants {x2 half neg}
xcheck cmr_low  -ref {bench cmr result cm_low}  -x {bench xcmr result cm_low_dc}  -tol {0.101 0.0} -unit V \
    -why "transient (high, low, high in 200 ns steps at each CM) against static DC sweeps, both to 0.05 V from 2 V: near the low end the comparator slows down and the transient can lose two steps (extracted ss/hrhc: 0.55 against 0.45 V); a factor 2 or a half moves the figure by more than 0.2 V" -plants {x2 half}
xcheck cmr_high -ref {bench cmr result cm_high} -x {bench xcmr result cm_high_dc} -tol {0.051 0.0} -unit V \
    -why "as cmr_low; a low/high swap moves the figure by more than 1 V" -plants {half {swap cm_low}}
