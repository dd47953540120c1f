# bandgap -- PNP bandgap reference (issue 21): current-mode core, self-biased two-stage amplifier,
# start-up kick on the amplifier's output. Hand analysis: hand-sizing.md. Conditions ([cond NAME])
# come from spec/conditions.tsv. area_bg comes from the layout (layout.tcl, the sign-off's area stage).
# the delivered pin order (.subckt bandgap): the LVS stage holds the netlist, and every netlist that
# defines or includes bandgap, to it; the datasheet prints it
pins vdd vss vbg

# dc: output and supply current at each grid point; the line sensitivity at the point's corner and
# temperature over the grid's lowest..highest supply (a DC sweep VLO -> VHI).
bench dc -file benches/dc.spice -vars [list VLO [least vdds] VHI [greatest vdds]]

# tc: temperature sweep (bg.tc_temps: from, to, step) at tt/27 C/3.3 V only: the row is measured at
# tt and 3.3 V (its conditions say so); the box method over the whole sweep.
lassign [cond bg.tc_temps] tfrom tto tstep
bench tc -file benches/tc.spice -grid typ -vars [list TFROM $tfrom TTO $tto TSTEP $tstep]

# startup: supply ramps 0 -> VDD of bg.ramps (1 us and 1 ms), at every grid point. The window after
# the ramp's end is 40 us (twice the bg_tstart limit); the output must sit within 1 % of the DC
# operating point over at least the last 10 us of it (HOLD) for 'started' = 1.
bench startup -file benches/startup.spice -vars [list RAMP [cond bg.ramps] WINDOW 40u HOLD 10u]

# mc: Monte Carlo of the DC operating point (fet, PNP, resistor and MIM mismatch: the *_mm sections),
# on the short grid's three points in CI (30 samples each) and, in the full run, on the same three
# points with 200 samples (-fullgrid short: 81 points x 200 samples would add nothing the three
# extremes do not show; each sample is one operating point). -pexgrid typ: the spread is device mismatch,
# which extraction does not change (the extracted 3 sigma measured 14.3 mV at ss_rh/hrhc against 13.6 mV
# schematic, session 7); at extracted level the Monte Carlo runs at tt/27/3.3 only, as every block's
# (the 3 x 30 extracted samples were most of the bandgap's 414 s extracted check on 2 cores).
bench mc -file benches/mc.spice -mc 1 -fullgrid short -pexgrid typ

# psrr: supply rejection at 10 kHz and 1 MHz, an ac analysis with the supply as the ac source, at every
# grid point (no table row: reported in the datasheet; the regulator's rows hold its own PSRR).
bench psrr -file benches/psrr.spice

figure bg_vout        -bench dc -result vbg
figure bg_idd         -bench dc -result idd
figure bg_line        -bench dc -result vline
figure bg_tc          -bench tc -result tc
figure bg_startup     -bench startup -result started
figure bg_tstart      -bench startup -when {RAMP 1u} -result tstart
figure bg_vout_3sigma -bench mc -result vbg -stat sigma3
figure area_bg        -decode area
# the supply current for the current-density check of the supply pins (flow/lib/em.tcl)
supply -bench dc -result idd
report psrr_10k -bench psrr -result psrr_10k -unit dB -what "supply rejection at 10 kHz, -20 log10 of the gain vdd -> vbg (ac analysis)"
report psrr_1m  -bench psrr -result psrr_1m  -unit dB -what "supply rejection at 1 MHz, -20 log10 of the gain vdd -> vbg (ac analysis)"

# the datasheet's temperature curve (the tc bench's sweep, -40..125 C) and the Monte Carlo histogram
# (the mc bench's 30 samples at tt/27/3.3), drawn after each schematic check (flow/lib/datasheet.tcl)
plot tc_curve -bench tc -kind sweep -signals {vbg} -title "bandgap: output against temperature" -xlabel "temperature (C)" -ylabel V
plot mc_hist  -bench mc -kind histogram -result vbg -unit mV -bins 10 -title "bandgap output, Monte Carlo" -ylabel "samples per bin"
plot startup -bench startup -when {RAMP 1u} -signals {vbg vdd pg s o1 va vb} -title "bandgap: start-up from a 1 us supply ramp, tt/27 C/3.3 V" -ylabel V

# ---- Independent cross-checks (README "Every figure measured twice"; flow/lib/xcheck.tcl): each figure
# and report measured a second time by another deck and another method, on the xcheck grid
# (spec/conditions.tsv grid.xcheck: tt/27/3.3 and ss_rh/125/2.97; the tc bench runs at tt only), at
# both levels. Each tolerance is the sum of the two methods' error bounds (in -why); every error in
# -plants moves the first measurement by more than that at one comparison at least.
# xtran: one power-up transient per ramp (the startup bench's RAMP, WINDOW, HOLD), then two supply
# plateaus PLAT long at the grid's lowest and highest supply, read by the flow's Tcl decoders.
bench xtran -file benches/xcheck_tran.spice -role xcheck \
    -vars [list RAMP [cond bg.ramps] WINDOW 40u HOLD 10u PLAT 20u VLO [least vdds] VHI [greatest vdds]]
# xtc: the temperature sweep the other way, three times coarser (125 -> -40 C by 15 C), box by Tcl
bench xtc   -file benches/xcheck_tc.spice -role xcheck -grid typ -vars [list TFROM $tto TTO $tfrom TSTEP [expr {-3 * $tstep}]]
# xmc: the first samples of the Monte Carlo (spec/conditions.tsv mc.xcheck), the same seeds, each a plain op
# (-pexgrid typ as the Monte Carlo it is paired with)
bench xmc   -file benches/xcheck_mc.spice -role xcheck -mc 1 -pexgrid typ
# xpsrr: a sine on the supply, the rejection from the two amplitudes (one-bin Fourier transform in Tcl)
bench xpsrr -file benches/xcheck_psrr.spice -role xcheck -vars {FREQ {1e4 1e6} AMP 0.05 NPER 3}

set tend {RAMP+WINDOW}
# bg_vout: the dc bench's supply sweep (its last point; printed to 6 digits: +-5 uV) against the
# transient's held output (mean over the last 5 us of the start-up window, reltol 1e-5).
xcheck vout -ref {bench dc result vbg} -x [list bench xtran when {RAMP 1u} decode [list xmean 1 $tend-5e-6 $tend]] \
    -tol {0.02 0} -unit mV -plants {x2 half neg {swap vdd_check}} \
    -why "sweep end printed to 6 digits (+-5 uV) + its Newton stop (reltol 1e-3 on the last update: <= 5 uV, measured against a reltol 1e-5 transient in scratch runs at tt and ss_rh) + the transient's level (reltol 1e-5 x 1.22 V = 12 uV at most; the window's last 5 us and the 5 us before agree to < 0.1 uV: settled): 22 uV, taken as 20 uV since the Newton stop was measured; a factor 2, half, sign or the supply in its place moves 1.22 V by 0.6 V or more"
# bg_idd: the operating-point current of the dc bench against the charge drawn over the last 5 us of the
# start-up window divided by the time (trapezoidal integral of the supply current in Tcl).
xcheck idd -ref {bench dc result idd} -x [list bench xtran when {RAMP 1u} decode [list xmean 2 $tend-5e-6 $tend]] \
    -tol {0.002 0.001} -unit uA -plants {x2 half neg {swap vbg}} \
    -why "operating point at reltol 1e-3 (0.1 % of the current) + abstol 1 pA + its 6-digit print (0.05 nA); charge over time at reltol 1e-5 (0.001 %) + the capacitors' current at the window's end (20.6 pF of compensation x < 1 uV / 5 us = 4 pA): 2 nA + 0.1 %; a factor 2, half or sign moves 31..40 uA by 15 uA or more, the output voltage in its place by a million-fold"
# bg_line: one DC sweep VHI -> VLO (dc bench) against two held operating points of a transient, the
# supply stepped to VLO and then VHI (mean of the output over the last 5 us of each 20 us plateau).
xcheck line -ref {bench dc result vline} -x [list bench xtran when {RAMP 1u} decode [list xlevels 1 [list $tend+PLAT-5e-6 $tend+PLAT] {tstop-5e-6 tstop}]] \
    -tol {0.005 0.05} -unit mV -plants {x2 half neg {swap vbg_hi}} \
    -why "both ends of one figure: the transient's two levels at reltol 1e-5 (the same transient at reltol 1e-3 missed the line by 11 uV, at 1e-5 by < 2 uV against 1e-6, scratch runs); the sweep's two ends, each Newton started 33 mV from the last: <= 3 uV (against the 1e-5 transient); the plateaus settled (means 10 us apart agree to < 0.1 uV): 5 uV; + 5 % for the large-signal path (down-sweep against up-step; 1.5 % measured at ss_rh): a half moves 0.06..0.1 mV by 32 uV or more, beyond the 8..10 uV"
# bg_startup: the startup bench's vector test (1 % band around the DC operating point over the last
# HOLD) against the flow's Tcl on the transient's own waveform (1 % band around its own held mean).
xcheck started -ref {bench startup result started} -x [list bench xtran decode [list xstarted 1 $tend HOLD]] -match {RAMP} \
    -tol {0.4 0} -unit bool -plants {x2 half neg {swap s_end}} \
    -why "a 0/1 figure: the two agree exactly or differ by 1; 0.4 passes only agreement and catches a half (0.5), a factor 2, a sign and the start-up node's end voltage (~0 V) in its place"
# bg_tstart: the last 10 ns sample outside the 1 % band (ngspice vectors, band around the DC value)
# against the flow's Tcl settling finder (crossing interpolated between <= 20 ns samples, band around
# the held mean), both from the ramp's end.
xcheck tstart -ref {bench startup when {RAMP 1u} result tstart} -x [list bench xtran decode [list xsettle 1 RAMP $tend HOLD]] -match {RAMP} \
    -tol {0.05 0} -unit us -plants {x2 half neg} \
    -why "the first is the last sample outside the band: up to one 10 ns step before the crossing; the second interpolates between samples <= 20 ns apart (< 20 ns); the two bands' centres (DC value, held mean) differ by < 20 uV, moving the edge by < 20 ns at the >= 1 mV/us the output still moves there: 50 ns; a half moves 3.4..5.6 us by 1.7 us or more"
# bg_tc: a 5 C sweep -40 -> 125 (tc.spice, reltol 1e-6, box in ngspice) against a 15 C sweep 125 -> -40
# (reltol 1e-5) whose box the flow's Tcl computes from the wrdata file.
xcheck tc -ref {bench tc result tc} -x {bench xtc decode {xbox 1}} \
    -tol {1.25 0} -unit ppm/C -plants {x2 half neg {swap box}} \
    -why "the coarse sweep's points include both ends (the minimum at -40 C) but may miss the maximum by half a step: <= |V''|/2 x (7.5 C)^2 = 217 uV = 1.07 ppm/C with |V''| <= 7.7 uV/C2 (the largest second difference of the 5 C curve, sch and pex); the 5 C sweep by (2.5 C)^2: 0.12 ppm/C; reltol 1e-5 against 1e-6: < 0.02 ppm/C: 1.21, taken as 1.25; a half moves 15 ppm/C by 7.5, the box in volts (3 mV = 3000 in ppm units) far more"
# bg_vout_3sigma: the same 5 first samples (seeds) of the Monte Carlo, each sample's output by a plain
# op instead of the end of a supply sweep: every sample of the 3-sigma checked to 0.5 mV (sigma 3..4.5 mV).
xcheck vout_mc -ref {bench mc result vbg} -x {bench xmc result vbg_op} -samples 5 \
    -tol {0.5 0} -unit mV -plants {x2 half neg {swap vos}} \
    -why "the plain op from zero is stable to 1 uV whatever the solver options; the sweep's last point is not: at the schematic level the two agree to 0.1 uV (48 samples, tt), but on the extracted netlist the sweep's end lands 0..87 uV from the op (48 samples at tt, 5 of them beyond 2 uV; 0.12 mV in a CI run), and it moves by as much when reltol (1e-3..1e-6), abstol, gmin or vntol is changed while the op does not (session 11, scratch runs of one extraction): 0.5 mV, 4x the largest seen and 1/7 of a sample's sigma, so that another seed's sample (5 mV apart on average) still fails; a factor 2, half or sign moves a sample by 0.6 V, the amplifier's offset in its place by 1.2 V"
# PSRR (reports): the ac analysis (small-signal, exact at the operating point; read at 10 kHz and 1 MHz
# between points 20 a decade apart) against a 50 mV sine on the supply in a transient at reltol 1e-6,
# the amplitudes from the flow's one-bin Fourier transform over 3 whole periods.
set why_psrr "the sine's 50 mV leave the output linear (10, 50, 200 mV gave 65.7501, 65.7506, 65.742 dB at tt 10 kHz, scratch): 0.01 dB; reltol 1e-6 against 1e-8: < 0.001 dB; the Fourier sums on 100 unequal steps a period, less the window's mean: 0.0003 dB (a synthetic sine, tests/flow.test flow-15d); the ac's interpolation between 20 points a decade: 0.003 dB: 0.015 dB, taken as 0.05 dB"
xcheck psrr_10k -ref {bench psrr result psrr_10k} -x {bench xpsrr when {FREQ 1e4} decode {xpsrr 1 2 FREQ 3}} \
    -tol {0.05 0} -unit dB -plants {x2 half neg {swap psrr_1m}} -why "$why_psrr; a half or a factor 2 moves 63..68 dB by 30 dB, the 1 MHz figure in its place (33 dB) as much"
xcheck psrr_1m -ref {bench psrr result psrr_1m} -x {bench xpsrr when {FREQ 1e6} decode {xpsrr 1 2 FREQ 3}} \
    -tol {0.1 0} -unit dB -plants {x2 half neg {swap psrr_10k}} \
    -why "$why_psrr at 10 kHz; at 1 MHz the output swings 1.1..4 mV (22..33 dB below the 50 mV) and the sine's second-order part is larger: the two differ by 0.04..0.06 dB (sch and pex, tt and ss_rh, the first runs of this check), bound 0.1 dB; a half or a factor 2 moves 21..33 dB by 10 dB or more, the 10 kHz figure in its place by 30 dB"
