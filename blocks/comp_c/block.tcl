# comp_c -- topology C: complementary (rail-to-rail) input continuous-time comparator with
# built-in hysteresis (hand-sizing.md). Benches instantiate blocks/bias for ibias (no ideal bias).
# Conditions ([cond NAME], [pairs ...]) come from spec/conditions.tsv; the delay rows' loads and edges
# run as pairs (3.75 ns with 40 ohm, 18.75 ns with 45 ohm: each value runs, the slow pair is the slowest).
# hysteresis: the static trip points by DC sweeps (benches/hyst.spice; the 0.1 mV/ns ramp it used to
# read over-read the hysteresis by 26 %, found by the cross-check below). WAVE 1: the ramp waveform
# for the datasheet's plot (schematic level only; no result is read from it)
# the delivered pin order (.subckt comp_c): the LVS stage holds the netlist, and every netlist that
# defines or includes comp_c, to it; the datasheet prints it
pins inp inn out vdd vss ibias
bench hysteresis -file benches/hyst.spice -vars [list CM [cond bus.cm] VP 0.05] -levelvars {sch {WAVE 1} pex {WAVE 0}}
# the same DC sweeps away from the 2 V reference (no table row), with a wider span: above VDD at the
# low supply (CM 3 V, 2.97 V, sf/-40 C) the trips reach about +-100 mV
bench hysteresis_cm -file benches/hyst.spice -vars {CM {0.0 1.0 3.0} VP 0.1} -levelvars {sch {WAVE 0} pex {WAVE 0}}
# Monte Carlo offset: at extracted level only at tt (-pexgrid typ). The spread is device Vth/beta
# mismatch (the *_mm sections), which extraction does not change; the extracted short-grid corners
# of every other row, and the schematic MC over the whole grid, are still run.
# The full run takes it to every corner of the full grid at 27 C/3.3 V and the short grid's two extremes
# (-fullgrid corners: 11 points x 200 samples, as comp_b; comp_a, the recommended topology, keeps it on
# all 81 points of the full grid).
bench offset     -file benches/offset_mc.spice -mc 1 -vars [list CM [cond bus.cm]] -pexgrid typ -fullgrid corners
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
# the supply current for the current-density check of the supply pins (flow/lib/em.tcl)
supply -bench delay -result idd
figure cmr_low         -bench cmr -result cm_low
figure cmr_high        -bench cmr -result cm_high
figure area_comp       -decode area

plot delay_40 -bench delay -when {RATE 40 EDGE 3.75n} -signals {uBus out} -title "comp_c: uBus and output, 40 Mbit/s, 3.75 ns edges, CM 2 V" -ylabel V
plot hysteresis -bench hysteresis -when [list CM [cond bus.cm]] -signals {uBus out} -title "comp_c: slow ramp of uBus and output, CM 2 V" -ylabel V

# Independent cross-checks (issue 17, flow/lib/xcheck.tcl): each figure measured a second time by
# another bench and another method, at tt/27/3.3 and ss/125/2.97 (spec/conditions.tsv grid.xcheck),
# at both levels. Each -why says why its tolerance is tight enough to catch a factor of 2, a swapped
# edge or sense and a min for a max (the -plants, which tests/crosscheck.test plants into the first
# measurement). They found three first measurements wrong, now fixed: the hysteresis (a 0.1 mV/ns
# ramp, 26 % high; now static DC sweeps), idd (averaged into the quiet tail after the last data
# edge, up to 6 % low; now bits 2..7) and the common-mode range (the ends of its own scan, -0.25 and
# 3.5 V; now bracketed to 0.05 V inside the rails).
# the area (-decode area) is cross-checked by tests/crosscheck.test (Magic = LEF = GDS).
bench xtrips  -file benches/xcheck_trips.spice  -role xcheck -vars [list CM [cond bus.cm]]
# -pexgrid typ as the offset bench it is paired with (the extracted offset runs at tt only)
bench xoffset -file benches/xcheck_offset.spice -role xcheck -mc 1 -pexgrid typ -vars [list CM [cond bus.cm]]
bench xwave   -file benches/xcheck_wave.spice   -role xcheck -vars [list PATTERN tests/cases/comp_c_alt_short.pat RATE [cond bus.rate] SWING [cond bus.swing] CM [cond bus.cm]] \
    -cases [pairs {EDGE bus.edge RLOAD bus.rload}]
bench xcmr    -file benches/xcheck_cmr.spice    -role xcheck -vars [list SWING [cond bus.swing_cmr]]
set why_trip "the static trips (DC sweeps, read within 0.1 mV) against a 0.002 mV/ns ramp read by the flow's trip finder: the ramp reads each trip late by the latch's regeneration near its fold (lag ~ rate^(2/3), measured 0.4..0.5 mV schematic and extracted tt, 0.75 mV extracted ss/hrhc; three rates extrapolate to the static trip, benches/xcheck_trips.spice); 1 mV per trip (2 mV for their difference) still catches an up/down swap or a sign (>= 34 mV) and a factor 2 or a half (>= 17 mV)"
xcheck hysteresis -ref {bench hysteresis result hysteresis} -x {bench xtrips decode {xtrips diff 1 2}} -match {CM} -tol {2.0 0.0} -unit mV -why $why_trip -plants {x2 half neg}
xcheck trip_up    -ref {bench hysteresis result vtrip_up} -x {bench xtrips decode {xtrip 1 2 rise}} -match {CM} -tol {1.0 0.0} -unit mV -why $why_trip -plants {x2 neg {swap vtrip_dn}}
xcheck trip_dn    -ref {bench hysteresis result vtrip_dn} -x {bench xtrips decode {xtrip 1 2 fall}} -match {CM} -tol {1.0 0.0} -unit mV -why $why_trip -plants {x2 neg {swap vtrip_up}}
xcheck offset     -ref {bench offset result offset} -x {bench xoffset result offset} -samples 5 -match {CM} -tol {0.6 0.0} -unit mV \
    -why "the same 5 samples (seeds), each sample's trip centre by static DC sweeps (within 0.05 mV) against the 0.32 mV/ns ramp read by meas: the ramp lags each trip by ~10 mV, which cancels in the centre to within 0.45 mV (largest of the 15 compared samples, schematic tt); 0.6 mV still catches a factor 2 and a sign on the samples of 4..7.5 mV" -plants {x2 neg}
foreach {name res other dir} {tpd_rise tpr tpf rise tpd_fall tpf tpr fall} {
    xcheck $name -ref [list bench delay result $res] -x [list bench xwave decode [list xdelay $dir {nth 2} {1 2} 3]] -match {RATE EDGE RLOAD CM} \
        -tol {0.03 0.01} -unit ns \
        -why "the same stimulus at 0.1 ns steps (the figure's bench runs 0.2 ns), the second data edge of the direction by the Tcl edge finder against meas: measured within 27 ps; 30 ps + 1 % catches a factor 2 or a half (>= 1.9 ns) and a rise/fall swap (they differ by 0.28..1.1 ns)" \
        -plants [list x2 half [list swap $other]]
}
xcheck tpd_mismatch -ref {bench delay result tpm} -x {bench xwave decode {xmismatch pair {1 2} 3 0.0 {nth 2}}} -match {RATE EDGE RLOAD CM} \
    -tol {0.03 0.02} -unit ns -why "the same edges as tpd_rise/tpd_fall, |rise - fall| by the Tcl edge finder: measured within 26 ps; 30 ps + 2 % catches a factor 2 or a half of 0.28..1.1 ns" -plants {x2 half}
xcheck idd -ref {bench delay result idd} -x {bench xwave decode {xavg 4 2*tbit 8*tbit}} -match {RATE EDGE RLOAD CM} \
    -tol {0.5 0.01} -unit uA -why "average of the supply currents (comparator + bias share) by meas against charge over time by trapezoidal integration of another run of the same stimulus, same window (bits 2..7): measured within 0.17 uA; 0.5 uA + 1 % catches a factor 2, a half, a sign, and a window running into the quiet tail after the last edge (3..11 uA)" -plants {x2 half neg}
xcheck cmr_low  -ref {bench cmr result cm_low}  -x {bench xcmr result cm_low_dc}  -tol {0.051 0.0} -unit V \
    -why "transient (high, low, high in 100 ns phases at each CM) against static DC sweeps up and down at each CM, both to 0.05 V from 2 V and both ending at the rail: one step apart at most. The figure is 0 V (the rail) at every cross-check corner, where a factor 2 or a sign leaves it unchanged (and is no error); a low/high swap moves it by VDD" -plants {{swap cm_high}}
xcheck cmr_high -ref {bench cmr result cm_high} -x {bench xcmr result cm_high_dc} -tol {0.051 0.0} -unit V \
    -why "as cmr_low; a factor 2 or a half moves the figure by more than 1.4 V, a low/high swap by VDD" -plants {x2 half {swap cm_low}}
