# sample_inv: the sample block of the flow (a plain 3.3 V inverter). The delays are mapped onto receiver-delay
# rows so that the checker can be exercised on real simulations.
# the delivered pin order (.subckt sample_inv): the LVS stage holds the netlist, and every netlist that
# defines or includes sample_inv, to it; the datasheet prints it
pins in out vdd vss
bench delay -file benches/delay.spice -vars {PATTERN tests/cases/alternating.pat RATE {10 40} EDGE {3.75n 18.75n} RLOAD 40 CM 1.65 SWING 2.4}
bench mc -file benches/mc.spice -mc 1 -grid typ
figure tpd_fall_10 -bench delay -when {RATE 10} -result tphl
figure tpd_rise_10 -bench delay -when {RATE 10} -result tplh
figure tpd_fall_40 -bench delay -when {RATE 40} -result tphl
figure tpd_mismatch_10 -bench delay -when {RATE 10 EDGE 3.75n} -expr {abs($tplh - $tphl)}
figure idd_comp -bench delay -when {RATE 40} -result idd
# the supply current for the current-density check of the supply pins (flow/lib/em.tcl)
supply -bench delay -result idd
figure offset_3sigma -bench mc -result vm -stat sigma3
plot delay_10 -bench delay -when {RATE 10 EDGE 3.75n} -signals {BP out} -title "sample_inv: bus line BP and output"
figure area_comp -decode area
# planted fault (CI proves its teeth): the pfet starved from 2/0.5 to 0.42/20 um makes the rising output too slow
fault pfet-missized -edit {{^(XMP .* w=)2 l=0.5} {\10.42 l=20}} -expect tpd_rise_10 -note "XMP W/L 2/0.5 -> 0.42/20 um"
