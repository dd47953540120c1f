# comp_a -- reference comparator (preamp + positive-feedback decision + self-biased output buffer).
# Benches instantiate blocks/bias for the ibias current (no ideal bias source).
# Conditions ([cond NAME], [pairs ...]) come from spec/conditions.tsv. The delay rows' loads and edges
# run as pairs (3.75 ns with 40 ohm, 18.75 ns with 45 ohm): each value of each runs, and the slow pair
# is the slowest corner of the two (45 ohm || 100 pF raises the bus time constant by 4 % only).
bench hysteresis -file benches/hysteresis.spice -vars [list CM [cond bus.cm]]
# offset: -pexgrid typ. The offset spread is device threshold/current-factor mismatch (the *_mm model
# sections); extraction adds wiring R and C, which do not change a slow-ramp trip point, and the
# layout is a common-centroid/interdigitated pair with dummies, so the extracted run at tt/27/3.3
# (30 samples, same seed) checks the extracted netlist without tripling the most expensive bench.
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
figure cmr_low         -bench cmr -result cm_low
figure cmr_high        -bench cmr -result cm_high
figure area_comp       -decode area
