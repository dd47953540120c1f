# comp_a -- reference comparator (preamp + positive-feedback decision + self-biased output buffer).
# Benches instantiate blocks/bias for the ibias current (no ideal bias source).
bench hysteresis -file benches/hysteresis.spice
bench offset     -file benches/offset_mc.spice -mc 1
bench delay      -file benches/delay.spice -vars {PATTERN tests/cases/alternating.pat RATE {10 40} EDGE {3.75n 18.75n} SWING 0.6 RLOAD 40 CM 2.0}
bench current    -file benches/current.spice -vars {PATTERN tests/cases/alternating.pat RATE 40 EDGE 3.75n SWING 0.6 RLOAD 40 CM 2.0}
bench cmr        -file benches/cmr.spice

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
