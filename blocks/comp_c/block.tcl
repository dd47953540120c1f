# comp_c -- topology C: complementary (rail-to-rail) input continuous-time comparator with
# built-in hysteresis (hand-sizing.md). Benches instantiate blocks/bias for ibias (no ideal bias).
# Conditions ([cond NAME], [pairs ...]) come from spec/conditions.tsv; the delay rows' loads and edges
# run as pairs (3.75 ns with 40 ohm, 18.75 ns with 45 ohm: each value runs, the slow pair is the slowest).
bench hysteresis -file benches/hyst.spice -vars [list CM [cond bus.cm] VP 0.05]
# the same ramp at 0.1 mV/ns away from the 2 V reference (no table row), with a wider span: above
# VDD at the low supply (CM 3 V, 2.97 V, sf/-40 C) the trips reach +-102 mV (hysteresis 204 mV)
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
