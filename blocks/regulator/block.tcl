# regulator -- the 2 V bus reference (issue 22): folded-cascode error amplifier, pfet pass device,
# current-buffer compensation into the cascode's source, on-chip 20 pF output capacitor, vref = vbg
# through an RC low-pass. Hand analysis: hand-sizing.md. Conditions ([cond NAME]) come from
# spec/conditions.tsv. area_reg comes from the layout (layout.tcl, the sign-off's area stage).
#
# Every bench holds the bandgap block (its netlist at the same level: @DUT_BANDGAP@), never an ideal
# reference. The loads: reg.load, the Idle drive's range (0 and 2 mA sourced, docs/hand-analysis.md
# section 12). The bus side's capacitance CL beside the on-chip 20 pF: 2 pF in Data (the idle switches
# off: their drains) and 25 pF in Idle (each line's 10 pF to ground and the switches, section 11). The
# benches take the Idle capacitance: the Data one gave a larger phase margin at every one of the 81
# full-grid points (at least 68.5 deg at 0 mA and 80.9 deg at 2 mA, against 54.6 and 78.6 deg with
# 25 pF), the same loop gain, and the supply rejection within 0.03 dB (hand-sizing.md sections 6, 7).
# the delivered pin order (.subckt regulator): the LVS stage holds the netlist, and every netlist that
# defines or includes regulator, to it; the datasheet prints it
pins vdd vss vbg vout vsns
uses bandgap

set loads [cond reg.load]
set light [least reg.load]
set heavy [greatest reg.load]
set cls   25p

# dc: the output at both loads, the load regulation, the quiescent current, the supply current at the
# heaviest load and the line at the heaviest load over the grid's lowest..highest supply: the ends of
# three supply sweeps per grid point (dc.spice).
bench dc -file benches/dc.spice -vars [list LLIGHT $light LHEAVY $heavy VLO [least vdds] VHI [greatest vdds]]

# loop: Middlebrook's double injection at the sense pin (loop.spice), each load, at every grid point.
bench loop -file benches/loop.spice -vars [list LOAD $loads CL $cls]

# psrr: an ac analysis with the supply as the source, at the heaviest load (the rows' load) and the Idle
# capacitance (the reference drives the bus in Idle; with the Data capacitance the two figures agreed
# within 0.03 dB at every short-grid point, schematic, hand-sizing.md section 7); read at reg.psrr_freq.
lassign [cond reg.psrr_freq] f10k f1m
bench psrr -file benches/psrr.spice -vars [list LOAD $heavy CL 25p F10K $f10k F1M $f1m]

# startup: the row's 10 us supply ramp (no condition of spec/conditions.tsv names it: the row's own
# text) at the row's 2 mA (the lightest load gave the same time within 20 ns at the short grid's three
# points, with no overshoot: hand-sizing.md section 9), the Idle capacitance; a 60 us window (twice the
# row's 30 us), settled over the last 10 us; 20 ns steps.
bench startup -file benches/startup.spice -vars [list RAMP 10u LOAD $heavy CL 25p TSTEP 20n WINDOW 60u HOLD 10u]

# step: Data -> Idle (step.spice), the Data common mode at both ends of section 11's range, both loads;
# reported (no table row). 30 ohm idle switches (section 11: the bus's 100 pF settles through
# 40 ohm || 2 x R_idle in 2..3 ns). The transient starts from the Data operating point (step.spice),
# the step at 0.5 us, 2 us kept after it.
# -grid typ: reported, no table row; CI runs it at tt/27/3.3 (4 cases) and the full run on the full grid
# (-fullgrid full); -pexgrid typ likewise.
bench step -file benches/step.spice -vars [list LOAD $loads CMD {1.7 2.2} T0 0.5u TEND 2.5u RIDLE 30] \
    -grid typ -fullgrid full -pexgrid typ

# mc: Monte Carlo of the operating point (bandgap and regulator mismatch together: the *_mm sections),
# at the heaviest load. -grid typ: CI runs the row's tt_mm point (30 samples, the row's "tt_mm");
# -fullgrid short: the full run takes it to the short grid's three points with 200 samples each (the
# row's "grid corners"; 81 points x 200 samples would add nothing the three extremes do not show).
# -pexgrid typ: the spread is device mismatch, which extraction does not change.
bench mc -file benches/mc.spice -mc 1 -grid typ -fullgrid short -pexgrid typ -vars [list LOAD $heavy]

figure reg_vout        -bench dc -result vout_light
figure reg_vout        -bench dc -result vout_heavy
figure reg_line        -bench dc -result vline
figure reg_load        -bench dc -result vload
figure reg_iq          -bench dc -result iq
figure reg_loop_gain   -bench loop -result gain
figure reg_pm_light    -bench loop -when [list LOAD $light] -result pm
figure reg_pm_heavy    -bench loop -when [list LOAD $heavy] -result pm
figure reg_psrr_10k    -bench psrr -result psrr_10k
figure reg_psrr_1m     -bench psrr -result psrr_1m
figure reg_tstart      -bench startup -result tstart
figure reg_vout_3sigma -bench mc -result vout -stat sigma3
figure area_reg        -decode area
# the supply current for the current-density check of the supply pins (flow/lib/em.tcl): the
# regulator's supply at the heaviest load (the load current flows in at vdd)
supply -bench dc -result idd_heavy
# em_op: the extracted netlist's operating point at the heaviest load, at the short grid's points: every
# extracted resistor's current against the kit's current density ('em regulator', flow/lib/em.tcl)
bench em_op -file benches/em_op.spice -role em -vars [list LOAD $heavy]
report step_over   -bench step -result over   -unit mV  -what "Data -> Idle step: highest output above its final value after the step"
report step_under  -bench step -result under  -unit mV  -what "Data -> Idle step: lowest output below its final value after the step"
report step_settle -bench step -result settle -unit ns  -what "Data -> Idle step: last time outside +-1 % of the final value, after the step"

# the datasheet's Bode plots (the loop bench's |T| in dB and its phase, lightest and heaviest load, Idle
# capacitance), the load step and the start-up, drawn after each schematic check (flow/lib/datasheet.tcl)
plot bode_light -bench loop -when [list LOAD $light CL 25p] -kind bode -signals {gain phase} -ylabel dB -title "regulator: loop gain T, load 0 mA, 20 + 25 pF"
plot bode_heavy -bench loop -when [list LOAD $heavy CL 25p] -kind bode -signals {gain phase} -ylabel dB -title "regulator: loop gain T, load 2 mA, 20 + 25 pF"
plot load_step  -bench step -when [list LOAD $light CMD 1.7] -signals {vout bp bm} -title "regulator: Data -> Idle at 0.5 us (bus CM 1.7 V), load 0 mA" -ylabel V
plot startup    -bench startup -when [list LOAD $heavy] -signals {vout vbg vdd} -title "regulator: start-up from a 10 us supply ramp, load 2 mA" -ylabel V

# planted fault (flow/faults.tcl; spec/scope.tsv p2.fault.compensation_removed): the compensation
# capacitor Cc removed. The pole at the pass gate then falls to ~23 kHz beside the output pole
# (~64 kHz at the lightest load, 45 pF): two poles two decades under the loop's crossover; the phase
# margin measured -15..-25 deg at tt (hand-sizing.md section 6); reg_pm_light must fail.
fault compensation_removed -edit {{\nXCC[^\n]*} {}} -bench loop -expect reg_pm_light \
    -note "XCC (Cc 2.0 pF, vout -> f2) removed"

# ---- Independent cross-checks (README "Every figure measured twice"; flow/lib/xcheck.tcl): each figure
# and report measured a second time by another deck and another method, on the xcheck grid
# (spec/conditions.tsv grid.xcheck: tt/27/3.3 and ss_rh/125/2.97), at both levels. Each tolerance is
# the sum of the two methods' error bounds (in -why); every error in -plants moves the first
# measurement by more than that at one comparison at least.
# xtran: one transient (a power-up at the lightest load from 0 V, load step, supply plateaus), held levels read
# by the flow's Tcl decoders.
bench xtran  -file benches/xcheck_tran.spice -role xcheck \
    -vars [list LLIGHT $light LHEAVY $heavy VLO [least vdds] VHI [greatest vdds] TA 60u TB 80u TC 100u TD 120u]
# xloop: the loop broken at the same wire, the current injected on the divider's side, T in Tcl
bench xloop  -file benches/xcheck_loop.spice -role xcheck -vars [list LOAD $loads CL $cls]
# xpsrr: a supply sine from a power-up's operating point, the rejection from the two amplitudes (one-bin
# Fourier in Tcl)
bench xpsrr  -file benches/xcheck_psrr.spice -role xcheck -vars [list LOAD $heavy CL 25p FREQ [list $f10k $f1m] AMP 0.05 NPER 3]
# xstart: the start-up again at reltol 1e-5, 10 ns steps, settling found in Tcl
bench xstart -file benches/xcheck_start.spice -role xcheck -vars [list RAMP 10u LOAD $heavy CL 25p WINDOW 60u HOLD 10u]
# xstep: the load step again at reltol 1e-5, 5 ns steps, extremes and settling found in Tcl
bench xstep  -file benches/xcheck_step.spice -role xcheck -vars [list LOAD $loads CMD {1.7 2.2} T0 0.5u TEND 2.5u RIDLE 30 HOLD 1u] -grid typ
# xmc: the first samples of the Monte Carlo (spec/conditions.tsv mc.xcheck), the same seeds, each the
# end of a supply sweep from 0 V (-pexgrid typ as the Monte Carlo it is paired with)
bench xmc    -file benches/xcheck_mc.spice -role xcheck -mc 1 -pexgrid typ -vars [list LOAD $heavy]

# reg_vout, both loads: a power-up's state (dc bench, optran) against the transient's held output (mean
# over the last 5 us of a 20 us plateau).
set why_vout "both without a shunt that biases them (the power-up's 1e15 ohm shunts; 1e12 had moved the extracted output by 63..71 uV, dc.spice); the power-up's state 50 us after its ramp (17 time constants of the slowest settling, the reference filter: < 1 uV left), the transient's last point at reltol 1e-5 (its Newton stop, < 20 uV; at reltol 1e-4 the extracted states moved with the netlist's element order, dc.spice), printed to 6 digits (+-5 uV); the transient's held level at reltol 1e-5 (< 20 uV) on a plateau 7 filter time constants long (< 1 uV left): 45 uV, taken as 50 uV (measured 0.3..5 uV, sch and pex, tt and ss_rh); a factor 2, half or sign moves 2 V by 1 V or more, the bandgap's 1.22 V in its place by 0.78 V"
xcheck vout_light -ref {bench dc result vout_light} -x {bench xtran decode {xmean 1 TA-5e-6 TA}} \
    -tol {0.05 0} -unit mV -plants {x2 half neg {swap vbg}} -why $why_vout
xcheck vout_heavy -ref {bench dc result vout_heavy} -x {bench xtran decode {xmean 1 TB-5e-6 TB}} \
    -tol {0.05 0} -unit mV -plants {x2 half neg {swap vbg}} -why $why_vout
# reg_iq: the sweep end's supply current against the charge drawn over the last 5 us of the light
# plateau divided by the time (trapezoidal integral in Tcl)
xcheck iq -ref {bench dc result iq} -x {bench xtran decode {xmean 2 TA-5e-6 TA}} \
    -tol {0.01 0.001} -unit uA -plants {x2 half neg {swap idd_heavy}} \
    -why "Newton at reltol 1e-3 on the last update (<= 0.1 % of the current) + its 6-digit print (0.05 nA); charge over time at reltol 1e-5 + the capacitors' current at the plateau's end (45 pF x < 1 uV / 5 us = 10 pA): 10 nA + 0.1 % (measured < 0.1 nA); a factor 2, half or sign moves 60..75 uA by 30 uA or more, the heavy load's 2.07 mA in its place by 2 mA"
# reg_load: two power-up states (dc bench) against two held plateaus of one transient (the load stepped)
xcheck load -ref {bench dc result vload} -x {bench xtran decode {xlevels 1 {TA-5e-6 TA} {TB-5e-6 TB}}} \
    -tol {0.03 0.01} -unit mV -plants {x2 half neg {swap vline}} \
    -why "the difference of two levels each known to the bounds of the reg_vout cross-check (measured 0.3..5 uV apart, sch and pex): 30 uV + 1 % (1.6..2.8 mV figures); a half or a factor 2 moves 1.6..2.8 mV by 0.8 mV or more, the line figure (0.2..0.3 mV) in its place by 1.3 mV"
# reg_line: two power-up states at VLO and VHI (dc bench) against two held plateaus of the transient,
# the supply stepped to VLO and then to VHI
xcheck line -ref {bench dc result vline} -x {bench xtran decode {xlevels 1 {TC-5e-6 TC} {TD-5e-6 TD}}} \
    -tol {0.01 0.05} -unit mV -plants {x2 half neg {swap vload}} \
    -why "both ends of one figure: two power-up states at reltol 1e-5 (< 2 uV each apart from the printed digits; at reltol 1e-4 the extracted figure moved by 7.6 uV between two extractions, dc.spice), the transient's plateaus at reltol 1e-5 (< 5 uV each, 20 us after each step: settled), 10 uV; + 5 % for the large-signal path (separate power-ups against steps of one run: measured 6.2 and 9.8 uV at sch, 0.001 and 3.4 uV extracted, tt and ss_rh); a half moves 0.2..0.3 mV by 0.1 mV or more (tolerance 20..25 uV), the load figure (2 mV) in its place by 1.7 mV"
# loop gain and phase margin: Middlebrook's formula with the current injected on the pass device's side,
# 40 points a decade, ngspice vectors (loop bench), against T = (b - a)/(1 + a - b) with the current
# injected on the divider's side, 20 points a decade, computed by the flow's Tcl (xloop bench)
xcheck loop_gain -ref {bench loop result gain} -x {bench xloop decode {xloop {gain 10}}} -match {LOAD CL} \
    -tol {0.05 0} -unit dB -plants {x2 half neg {swap pm}} \
    -why "both exact return ratios of the same linear loop at the same operating point (an algebraic identity for a wire broken between two linear networks), read at the sweep's first point (10 Hz): they differ by the ac solutions' rounding and the printed digits (measured <= 0.007 dB); 0.05 dB; a factor 2 or half moves 70..83 dB by 35 dB or more, the phase margin in its place (66..85, never within 2 of the gain) by 2 or more"
xcheck pm -ref {bench loop result pm} -x {bench xloop decode {xloop pm}} -match {LOAD CL} \
    -tol {0.2 0} -unit deg -plants {x2 half neg {swap gain}} \
    -why "the same return ratio; the crossing of |T| = 1 interpolated between sweep points 40 (ngspice meas) and 20 (Tcl, in log f against dB, the phase linear between the two points) a decade apart: near the crossing the phase moves < 2 deg between points 20 a decade apart and bends little, so the interpolations differ by < 0.1 deg (measured <= 0.02 deg); 0.2 deg; a half moves 66..85 deg by 33 deg or more, the loop gain in its place by 2 or more"
# PSRR: the ac analysis against a 50 mV sine on the supply in a transient (reltol 1e-5), the amplitudes
# by the flow's one-bin Fourier transform over 3 whole periods
set why_psrr "the sine's 50 mV leave the output linear (the bandgap's cross-check: 10, 50, 200 mV gave the same rejection within 0.01 dB); the Fourier sums on 100 unequal steps a period, less the window's mean: 0.0003 dB (tests/flow.test flow-15d); the ac's interpolation between 40 points a decade: 0.003 dB; the two operating points (Newton at reltol 1e-5, a power-up's end): measured 0.004..0.025 dB apart (sch, tt and ss_rh); 0.1 dB"
xcheck psrr_10k -ref {bench psrr result psrr_10k} -x [list bench xpsrr when [list FREQ $f10k] decode {xpsrr 1 2 FREQ 3}] -match {CL} \
    -tol {0.1 0} -unit dB -plants {x2 half neg {swap psrr_1m}} -why "$why_psrr; a half or a factor 2 moves 56..62 dB by 28 dB, the 1 MHz figure in its place by 20 dB"
xcheck psrr_1m -ref {bench psrr result psrr_1m} -x [list bench xpsrr when [list FREQ $f1m] decode {xpsrr 1 2 FREQ 3}] -match {CL} \
    -tol {0.1 0} -unit dB -plants {x2 half neg {swap psrr_10k}} -why "$why_psrr; a half or a factor 2 moves 31..40 dB by 15 dB, the 10 kHz figure in its place by 20 dB"
# reg_tstart: the last 20 ns sample outside the 1 % band around the DC operating point (ngspice vectors)
# against the flow's Tcl settling finder (the crossing interpolated, band around the held mean)
xcheck tstart -ref {bench startup result tstart} -x {bench xstart decode {xsettle 1 0 WINDOW HOLD}} -match {LOAD} \
    -tol {0.05 0} -unit us -plants {x2 half neg} \
    -why "the first is the last sample outside the band: up to one 20 ns step before the crossing; the second interpolates between samples <= 20 ns apart; the two bands' centres (DC point, held mean) differ by < 20 uV, moving the edge by < 20 ns at the >= 1 mV/us the output still moves there: 40 ns, taken as 50 ns (measured 4..10 ns); a half moves 14..20 us by 7 us or more"
# load step (reports): ngspice vectors on 2 ns steps at reltol 1e-3 against the flow's Tcl on another
# run at 1 ns steps and reltol 1e-5 (extremes against the held mean, the band's crossing interpolated)
xcheck step_over -ref {bench step result over} -x {bench xstep decode {xpeak 1 max T0 TEND HOLD}} -match {LOAD CMD} \
    -tol {2 0.05} -unit mV -plants {x2 half neg {swap under}} \
    -why "a peak 20..40 ns wide sampled at 2 ns against 1 ns: the sampled top is low by < 1 mV at the 0.5 mV/ns^2 curvature there; the two runs' tolerances (reltol 1e-3 and 1e-5) move the waveform by < 1 mV; the final value (last sample, held mean over 1 us) < 0.1 mV: 2 mV + 5 % (measured 0.06..1.6 mV); a half moves 79..117 mV by 40 mV or more, the undershoot in its place by 20 mV or more"
xcheck step_under -ref {bench step result under} -x {bench xstep decode {xpeak 1 min T0 TEND HOLD}} -match {LOAD CMD} \
    -tol {2 0.05} -unit mV -plants {x2 half neg {swap over}} \
    -why "as the overshoot's: 2 mV + 5 % (measured 0.02..0.85 mV); a half moves 32..142 mV by 16 mV or more (tolerance 3.6..9 mV), the overshoot in its place by 20 mV or more"
xcheck step_settle -ref {bench step result settle} -x {bench xstep decode {xsettle 1 T0 TEND HOLD}} -match {LOAD CMD} \
    -tol {10 0.05} -unit ns -plants {x2 half neg} \
    -why "the first is the last 2 ns sample outside the band (up to 2 ns early), the second interpolates between <= 1 ns samples; the band's centre (last sample, held mean over 1 us) < 0.1 mV apart, moving the crossing by < 1 ns at the >= 0.2 mV/ns there; the two runs' tolerances move the ringing's crossings by a few ns (20 ns steps had moved one by 40 ns, step.spice): 10 ns + 5 % (measured 0.1..1.6 ns); a half moves 55..280 ns by 27 ns or more (tolerance 12.8 ns or more)"
# reg_vout_3sigma: the same 5 first samples (seeds), each sample's output by the end of a supply sweep
# instead of a power-up's state (optran): every sample of the 3-sigma checked to 50 uV
xcheck vout_mc -ref {bench mc result vout} -x {bench xmc result vout_sweep} -samples 5 \
    -tol {0.05 0} -unit mV -plants {x2 half neg {swap vbg}} \
    -why "both printed to 6 digits (+-5 uV each at 2 V). The power-up's state (mc.spice) is the last point of its transient, known to that point's Newton stop (reltol x 2 V): at the former reltol 1e-4 (0.2 mV) each extracted sample lay 3.6..3.8 uV above or below the converged state, the side changing with the netlist's element order (5 extractions, samples 0..4), and one CI run found the two methods 0.19 mV apart on sample 1 (issue 40); at 1e-5 each sample is the same within 0.03 uV on two extractions and within 0.06 uV of reltol 1e-6. The sweep's end (Newton stop at reltol 1e-3: a few uV at tt, where this cross-check runs; up to 3.7 mV at fs_rl/-40, hand-sizing.md section 13) is the same within 0.03 uV on the 5 extractions and lies -9.3..+8.2 uV from the converged state (15 samples, tt; printed, the two differ by 10 uV at most): 50 uV, 5x the largest seen and 1/160 of a sample's sigma (~8 mV), so that another seed's sample still fails; a factor 2, half or sign moves a sample by 1 V or more, the bandgap's output in its place by 0.78 V"
