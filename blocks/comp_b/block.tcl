# comp_b: clocked regenerative comparator (preamp + StrongARM + SR latch), 320 MHz sampling clock (Tclk 3.125 ns)
# (hand-sizing.md section 3). The bench clock is an ideal 0..VDD square wave on the clk pin; the clock
# buffer is inside the cell, so its current is in idd. Benches instantiate blocks/bias for ibias.
# Conditions ([cond NAME], [pairs ...]) come from spec/conditions.tsv; the delay rows' loads and edges
# run as pairs (3.75 ns with 40 ohm, 18.75 ns with 45 ohm: each value runs, the slow pair is the slowest).
bench hysteresis -file benches/hysteresis.spice -vars [list CM [cond bus.cm]]
# Offset: 30 fixed-seed Monte Carlo samples of the *_mm models, a short triangle sampled by the clock.
# -pexgrid typ: the spread comes from device Vth/beta mismatch, which extraction does not change (the
# parasitics are symmetric and are seen by the other extracted benches); at extracted level the MC runs
# at tt/27/3.3 only.
bench offset_mc  -file benches/offset_mc.spice -mc 1 -pexgrid typ -vars [list CM [cond bus.cm]]
# Delay, sampling uncertainty and edge mismatch: alternating data, clock asynchronous to the data (8 phases).
bench delay      -file benches/delay.spice -vars [list PATTERN tests/cases/alternating.pat NE 8 RATE [cond bus.rate] SWING [cond bus.swing] CM [cond bus.cm]] \
    -cases [pairs {EDGE bus.edge RLOAD bus.rload}]
# CM range 0 V .. VDD (+-300 mV) and the low-power idle hold (BP = BM = 0 V) in one transient.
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
figure cmr_low         -bench cmr -result cmr_low
figure cmr_high        -bench cmr -result cmr_high
figure area_comp       -decode area

plot delay_40 -bench delay -when {RATE 40 EDGE 18.75n} -signals {bp bm out clk} -title "comp_b: bus lines, output and sampling clock, 40 Mbit/s, 18.75 ns edges"
plot cmr      -bench cmr -signals {inp inn out} -title "comp_b: CM range 0 V..VDD (+-300 mV), then low-power idle (0 V)"
plot kickback -bench kickback -when {RSRC 10k} -signals {inp inn out} -title "comp_b: kickback on the inputs from 10 kohm sources, CM 2 V, +20 mV"

# kickback onto the bus inputs: no table row (issue 4 asks for it measured and reported); the
# datasheet prints the range per source resistance at both levels (hand-sizing.md section 6)
report kick_se_pp   -bench kickback -result kick_se_pp   -unit mV -what "kickback on one input, peak to peak"
report kick_diff_pp -bench kickback -result kick_diff_pp -unit mV -what "kickback across the inputs (differential), peak to peak"
