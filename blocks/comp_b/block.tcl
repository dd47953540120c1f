# comp_b: clocked regenerative comparator (preamp + StrongARM + SR latch), 400 MHz sampling clock.
bench hysteresis -file benches/hysteresis.spice -vars {CM 2.0}
bench offset_mc -file benches/offset_mc.spice -mc 1
bench delay -file benches/delay.spice -vars {PATTERN blocks/comp_b/benches/alt8.pat NE 8 RATE 10 EDGE {3.75n 18.75n} SWING 0.6 RLOAD 40 CM 2.0}
bench delay40 -file benches/delay.spice -vars {PATTERN blocks/comp_b/benches/alt16.pat NE 16 RATE 40 EDGE {3.75n 18.75n} SWING 0.6 RLOAD 40 CM 2.0}
bench cmr -file benches/cmr.spice
bench kickback -file benches/kickback.spice -vars {RSRC {10 10k}} -grid short
bench idle -file benches/idle.spice -vars {PATTERN blocks/comp_b/benches/idle.pat RATE 40 EDGE 3.75n SWING 0.6 RLOAD 40 CM 2.0}

figure hysteresis -bench hysteresis -result hysteresis
figure offset_mean -bench offset_mc -result offset -stat mean
figure offset_3sigma -bench offset_mc -result offset -stat sigma3
figure tpd_rise_10 -bench delay -result tpr
figure tpd_fall_10 -bench delay -result tpf
figure tpd_rise_40 -bench delay40 -result tpr
figure tpd_fall_40 -bench delay40 -result tpf
figure tpd_mismatch_10 -bench delay -result tpd_mism
figure tpd_mismatch_40 -bench delay40 -result tpd_mism
figure idd_comp -bench delay40 -result idd
figure cmr_low -bench cmr -result cmr_low
figure cmr_high -bench cmr -result cmr_high
figure area_comp -decode area
plot delay_40 -bench delay40 -when {EDGE 18.75n} -signals {bp bm out} -title "comp_b: bus lines and output, 40 Mbit/s, 18.75 ns edges"
