# Hand analysis behind the specification table (milestone 1)

The table `spec/spec-table.tsv` is the contract. Rows with a client figure (FlexRay V2.1 receiver
thresholds, paper 001 Table 5) keep the client's limits unless a revision below says otherwise.
This note derives every **team-set** limit from hand analysis with the kit's numbers, and says which
of the three topologies (A: reference continuous-time comparator; B: clocked latch; C: our choice)
each limit constrains. The kit numbers come from `docs/kit-numbers.md`, which
`tclsh flow/hand/kit-numbers.tcl` regenerates from the models (W/L = 10/1, |Vds| = 1.65 V):

* nfet_g5v0d10v5: Vth 0.64 V (tt, 27 C), 0.76 V (ss, -40 C), 0.46 V (ff, 125 C); k'n 46..92 uA/V2
  (falls with temperature).
* pfet_g5v0d10v5: |Vth| 0.89 V (tt, 27 C), up to 1.11 V (ss, -40 C); k'p 20..43 uA/V2.
* Mismatch: A_VT,n = 8.2 mV um, A_VT,p = 12 mV um (per instance, sigma = A/sqrt(WL)).
* Cox (HV oxide 11.6 nm) = 2.98 fF/um2.

The table was written once at this milestone; the single revision (edge-delay mismatch 5 -> 4 ns) is
recorded in the table's revision field and argued in section 6. After this note the table is frozen.

## 1. Operating conditions
* Supply 3.3 V +-10 % (2.97..3.63 V): automotive practice for a regulated 3.3 V rail; the g5v0d10v5
  devices are rated 5 V, so 3.63 V leaves >1.3 V of oxide margin.
* Temperature -40, 27, 125 C (statement of work). Transistor corners tt, ss, ff, sf, fs, each with
  the kit's resistor/capacitor corners (section 10).
* Bus: reference 2 V, load 40 ohm or 45 ohm in parallel with 100 pF, edges 3.75..18.75 ns (20-80 %).
  The source of our benches sits behind 10 ohm per line. Its differential time constant
  (2 x 10 ohm || 40 ohm) x 100 pF = 1.3 ns is small against the slowest edge.
* Stimulus amplitude for delay rows: |uBus| = 600 mV, the FlexRay minimum transmitter amplitude, which
  is the worst case for a receiver's delay. Thresholds are measured with slow ramps.

## 2. Thresholds, idle window and hysteresis (rows udata1, udata0, idle_window, hysteresis)
FlexRay: a receiver must see Data_1 above uData1 = +150..+300 mV and Data_0 below uData0 = -300..-150 mV.
The window comparators (comparators 1 and 2 of the slice) are centred at +-225 mV, the middle of
the window, which leaves +-75 mV for every error source:

    |offset_window| + hysteresis_window/2 + shift error <= 75 mV

With a 3-sigma offset of <= 30 mV (section 3) and a hysteresis of ~40 mV (20 mV per side), 25 mV are
left for the error of the level shift over process and temperature. A resistive shift driven by a
current I = V_ref/R_ref from the same poly type tracks as a ratio (R/R_ref), so its spread is the
resistor matching, about 1 %, i.e. 2-3 mV of 225 mV: inside the budget. An unequal-pair built-in
offset instead depends on (Vgs - Vth), which moves by +-30 % over the corners (k' 46..92 uA/V2): too
much for +-75 mV, so the slice uses a ratio-based shift. Constrains: the slice (all topologies); for
B the latch's offset and hysteresis add the same way.

`idle_window` (150..300 mV) is the level at which the window comparators release on the way back to
0: the trip point minus the hysteresis. It must stay above 150 mV so that a bus at the minimum
FlexRay data level is never taken for idle, and below 300 mV (client).

`hysteresis` (data comparator) 20..100 mV:
* Lower bound 20 mV: the receiver must reject coupled supply and bus noise. A 100 pF, 40 ohm bus with
  1 % ground bounce of 3.3 V at the receiver gives ~+-10 mV differential after the common-mode
  rejection of the input pair; 20 mV of hysteresis (+-10 mV) rejects it.
* Upper bound 100 mV: the data comparator's trip points (+-hyst/2 + offset) must lie inside the idle
  window so that data is sliced before the idle comparators react: hyst/2 + 3 sigma + |mean| <= 150 mV
  allows 220 mV; we take 100 mV because the delay grows with it: with the slowest edge
  (1.2 V per 18.75 ns = 64 mV/ns at the source), every 10 mV of trip-point offset adds 0.16 ns of
  edge-delay mismatch between rising and falling edges when the hysteresis is not symmetric.
* Topology A sets it by the ratio of its cross-coupled to its diode loads (paper 000, eq. 7); B needs
  an added feedback path (a latch has none by nature); C by its own positive feedback.

## 3. Offset (rows offset_mean, offset_3sigma)
For a differential pair of W/L per device, the input-referred Vth mismatch is
sigma = sqrt(2) A_VT / sqrt(WL). The load pair adds (gm_load/gm_in) of its own mismatch.

* Input pair nfet 20/1: sigma_in = 1.414 x 8.2/sqrt(20) = 2.6 mV.
* PMOS loads 10/2 with gm_load/gm_in ~ 0.5: 1.414 x 12/sqrt(20) x 0.5 = 1.9 mV.
* Decision stage and buffer, divided by the preamp gain (>= 5): < 1 mV.
* Total sigma ~ 3.3 mV, 3 sigma ~ 10 mV with devices of 20 um2.

A limit of 3 sigma <= 30 mV is met with devices about 9x smaller in area (sigma grows as
1/sqrt(area)), so every topology can trade area for offset; it is also the share of the +-75 mV
window budget in section 2. Mean offset |mu| <= 10 mV: systematic offset from unequal drain voltages
of the pair (Vds difference x gds/gm, about 5 mV for L = 1 um, lambda ~ 0.05 /V, 0.2 V imbalance).
For B the kickback and the latch's own imbalance add; a preamp of gain >= 5 keeps the latch's share
(~15 mV sigma for minimal latch devices) below 3 mV. Monte Carlo: CI's short form uses 30 samples
(the 3-sigma estimate then has a ~13 % standard error: the margin must cover it), the full form 200.

## 4. Delays (rows tpd_fall/rise_10/40)
Client: < 100 ns. Team: <= 30 ns at both rates. Reason: at 40 Mbit/s a bit lasts 25 ns; a receiver
whose delay is more than about one bit period needs its own delay to be very stable for the bus
driver's bit sampling, and 30 ns (1.2 bits) keeps the sampling-point budget of the bus controller.
Hand estimate for A: preamp pole at gm/C with gm = sqrt(2 k' W/L I) = sqrt(2 x 69e-6 x 20 x 10e-6)
= 166 uS and ~50 fF at its output: 0.3 ns; decision and buffer stages: slewing of ~100 fF with 10-20
uA: 10-30 ns for a full swing. So 10 uA per stage is the minimum to meet 30 ns at ss/-40 C; this
sets the current of A and C. For B the delay is the preamp settling + one clock period (<= 3.1 ns at
320 MHz) + the latch regeneration (tau = C/gm ~ 0.3 ns x ln(V_out/V_in) ~ 10): about 10 ns.

## 5. Current and area (rows idd_comp, idd_slice, area_comp, area_slice)
* idd_comp <= 500 uA: three stages of 10-40 uA (A, C) = 60-120 uA; B's clock buffer and latch at
  320 MHz: C V^2 f / V = 100 fF x 3.3 V x 320 MHz = 106 uA plus the preamp. 500 uA gives every
  topology room for a 2x corner spread (k' changes 2x from -40 C to 125 C) and keeps the slice at
  3 x 500 uA + bias + filter < 2 mA.
* idd_slice <= 2 mA: 3 comparators + bias (~50 uA) + level shift (2 x 10-25 uA) + filter (~10 uA).
  Paper 000's whole front end draws 43 mW (13 mA at 3.3 V) including the transmitter; the receiver
  slice at 2 mA is a small share.
* area_comp <= 15000 um2: ~20 HV devices, each with its guard ring; an HV device with ring takes
  ~ (W + 3 um) x (L + 3 um); 20 devices of ~10/1 take ~20 x 13 x 4 = 1000 um2, with routing and the
  2 um HV n-well spacing x3: ~5000 um2 typical. 15000 um2 is the limit.
* area_slice <= 80000 um2: 3 comparators + filter MOS capacitor (C = Cox x WL: 2 pF needs 670 um2)
  + bias + logic: 3 x 15000 + 10000 = 55000 um2, rounded to 80000 for routing. Paper 000's whole
  front end takes 0.117 mm2.

## 6. Edge-delay mismatch (rows tpd_mismatch_10/40), the one revision: 5 ns -> 4 ns
Client: < 5 ns (FlexRay receiver delay mismatch). The comparator is not the whole path: the
Rdata logic after the comparator (an OR with Ridle, 2 gate delays of an HV inverter, ~0.3 ns each
with 20 fF) and the layout parasitics of a 50-100 um slice route (~0.5 ns of RC asymmetry between a
rising and a falling edge driven by unequal PMOS/NMOS) eat up to ~1 ns of the budget. The comparator
and the slice are therefore held to 4 ns. Sources of mismatch in the comparator itself: trip-point
offset (10 mV at 64 mV/ns = 0.16 ns), hysteresis asymmetry, and unequal rise/fall strength of the
output buffer (the dominant term: design the buffer for equal edges). For B add the sampling
uncertainty: one clock period, 3.1 ns at 320 MHz, uncorrelated between edges, hence the 8x clock.

## 7. Reaction times (rows t_idle_react, t_act_react)
Client limits kept: idle reaction 50..400 ns, activity reaction 100..450 ns. The glitch filter must
reject the short idle pulses the window comparators produce during every data transition: with
18.75 ns edges at 600 mV swing the bus spends (2 x 225 mV)/(64 mV/ns x 0.6/1.2) ~ 14 ns inside the
window, so the filter must ignore pulses up to ~20 ns and act within 100..400 ns. A current-starved
RC on a MOS capacitor: t = C x V_trip / I; C = 1 pF, V_trip = 1.65 V, I = 10 uA gives 165 ns; with
+-40 % spread of I over corners (bias current with a poly resistor) and +-10 % of the Schmitt
threshold, t spans 105..275 ns: inside both windows.

## 8. Common-mode range (rows cmr_low, cmr_high) and low-power idle (row lp_idle)
The bus reference is 2 V; we ask correct decisions for common modes 1.5..2.5 V (+-0.5 V of ground
shift between nodes). An NMOS input pair needs V_CM >= Vgs + V_dsat,tail = (0.76 + 0.3) + 0.3 = 1.36 V
at ss/-40 C: A meets 1.5 V with little margin. A PMOS pair needs V_CM <= 3.3 V x 0.9 - |Vgs| - V_dsat =
2.97 - 1.4 - 0.3 = 1.27 V at ss/-40 C: it cannot reach 2 V at low supply. Hence A and B use NMOS
pairs and C is expected to widen the range (complementary or attenuating front end). At 0 V on both
lines (low-power idle) no comparator resolves; the slice must still give Rdata = 1, Ridle = 1, which
is why Ridle is built as "no activity" (no window comparator active) and Rdata is forced to 1 while
Ridle is high.

## 9. Bit errors (row bit_errors)
Zero bit errors on the PRBS7 burst `tests/cases/prbs7_burst.pat` (127 data bits, Idle -> Data ->
Idle -> low-power Idle -> Data -> Idle), sampled by the flow at the best fixed phase within the delay
budget, with the data bits of the first 450 ns of each activity and the idle bits of the first
400 ns of each idle period excused (reaction times).

## 10. Resistor and capacitor corners (issue 19)
The kit's resistor corners move the xhigh_po sheet resistance by +-15 % (2000 +- 300 ohm/sq,
`parameters_res_high/low`); its capacitor corners move the MIM, vpp and fringe capacitors
(`parameters_cap_high/low`). The reduced library composes each with every transistor corner
(`<fet>_rh`: both high, `_rl`: both low, `_rhcl`/`_rlch`: the cross pairs; `tests/models.test`
holds each equal to the same composition from the kit's own files).

What moves, row by row:
* **Every current.** The bias block is a Vgs/R generator on xhigh_po (I = Vgs(MN1)/R1); every
  comparator tail, the slice's filter currents and its level-shift sinks are copies. The xhigh_po
  current measures 0.88x at rh and 1.17x at rl (the heads do not scale with the sheet). So
  `idd_comp`, `idd_slice` are largest at rl (with ff, cold, high VDD); the delays (`tpd_*`), the
  edge mismatch and the reaction times (`t_act_react_*`, `t_idle_react_*`, t = C V / I) are longest
  at rh (with ss or sf, hot) and shortest at rl (ff or fs, cold).
* **Ratios of like resistors do not move.** The window edge S = Vgs(MNa) Rsh/Rs (slice hand-sizing,
  section 2) is a ratio of two xhigh_po pieces of the same width: the sheet cancels; only Vgs(MNa)
  moves with the current it carries (a 15 % current change moves a Vgs in moderate inversion by a
  few mV). `udata1`, `udata0`, `idle_window` move little; the hysteresis of comp_a (a ratio of like
  FETs) neither.
* **Headroom.** More current (rl) means more overdrive: the common-mode range (`cmr_low`,
  `cmr_high`) is narrowest at rl with ss/cold or ff/hot; less current (rh) widens it.
* **Offset and mismatch** are device mismatch (the `_mm` sections); the xhigh_po resistor's own
  mismatch (4.64 %/sqrt(W L um2), `sw_mm_sky130_fd_pr__res_xhigh_po`) is in those sections too, since
  the kit switches it with MC_MM_SWITCH like the FETs'.
* **Capacitor corners move nothing of ours today.** No block uses a kit capacitor model: the
  glitch filter's capacitors are FETs (source-drain-tied nfets), and the wiring capacitance comes
  from the extraction, whose RC styles (hrhc, lrlc) follow the resistor corner (spec/conditions.tsv
  rc.pairs). The bandgap and regulator of phase 2 (MIM compensation) will be the first to feel them;
  the cross pairs rhcl/rlch are in the library for them (an RC time constant of a poly resistor and a
  MIM capacitor is longest at rh with ch, not at rhcl).

Hence the grid (spec/conditions.tsv): the short grid's extremes are **ss_rh/125/2.97** (slow: the
least current, the hottest, the lowest VDD) and **ff_rl/-40/3.63** (fast: the most current and
supply), at both levels with the RC pairs ss_rh-hrhc and ff_rl-lrlc. Every figure depends on the
resistors through one current, monotonically over +-15 %, so at each transistor corner the two
resistor corners bracket the nominal one: the full grid runs tt and {ss, ff, sf, fs} x {rh, rl}
(9 corners x 3 temperatures x 3 supplies). The cross transistor corners matter: the slice's activity
reaction is longest at **sf_rh/125/3.63** (the slow nfet discharges the filter capacitor; 3.63 V
is the largest swing to the Schmitt threshold), which neither short-grid extreme holds; its
extracted figure there was 476 ns against 450 with the first filter (4 uA), the reason the
filter runs at 6 uA now (slice hand-sizing, section 4).


# Part II: phase 2 (issue 20) -- transmitter, regulator, bandgap, transceiver

The phase-2 rows of `spec/spec-table.tsv` (scopes `tx`, `regulator`, `bandgap`, `transceiver`) are
set here once, each with its reason, before any of the blocks is designed, and frozen: a limit is
never eased later. The client's figures (FlexRay, paper 001 Table 4; paper 000 II.A and II.C) are
printed beside ours; where the brief gives none, a commercial part is quoted as an anchor (NXP
TJA1080A: TXD -> bus delay <= 50 ns, Data_0/Data_1 mismatch <= 4 ns; TJA1085: differential output
900..2000 mV, bus rise/fall 6..18.75 ns, rise-fall difference +-3 ns, idle <-> active <= 30 ns). The
kit numbers are measured by `tclsh flow/hand/kit-numbers-p2.tcl` into `docs/kit-numbers-p2.md`
(switch resistance of wide g5v0d10v5 FETs, the PNP's Vbe and its slopes, the xhigh_po sheet, the MIM
capacitance) and `docs/kit-numbers.md` (Vth, k', mismatch). Conditions (loads, rates, input edges,
the regulator's loads, the bandgap's sweep and ramps) are data in `spec/conditions.tsv` (`tx.*`,
`reg.*`, `bg.*`); `tests/conditions.test` holds each row's text against them. Until a block measures
a row, the unmet list shows it NOT BUILT.

## 11. Transmitter (rows tx_*, area_tx)
Paper 000 Fig. 5: an H-bridge of four switches M101-M104 around the bus. Data_1: BP to VDD through a
pfet, BM to ground through an nfet; Data_0 the reverse; Idle: both lines to the regulator's reference
(2 V) through idle switches; Idle_LP: both lines pulled to ground. Decoded one-hot from TxD, TxEN and
an Idle_LP request by our own gates.

* **|uBus| in Data, 900..2000 mV** (client 600..2000; TJA1085 900..2000). With switch resistances Rp,
  Rn and the load RL: uBus = VDD RL/(RL + Rp + Rn). Kit (kit-numbers-p2): R x W = 1736..3437 ohm um
  (nfet), 5363..9955 ohm um (pfet) over the corners, -40..125 C and VDD 2.97..3.63 V. The minimum
  at VDD 2.97 V into 40 ohm asks Rp + Rn <= 40 (2.97/0.9 - 1) = 92 ohm; Wn = 100 um and Wp = 200 um
  give 34 + 50 = 84 ohm at ss/125/2.97: 0.96 V. The maximum (ff/-40/3.63 into 45 ohm): 17 + 27 = 44
  ohm, 3.63 x 45/89 = 1.84 V < 2.0 V. 900 mV rather than the client's 600 mV: the receiver's window
  edge reaches 300 mV, and a harness attenuates; the raise costs only switch width. Typ 1.3 V.
* **|uBus| in Idle <= 10 mV** (client 30 mV). Both lines are tied to one regulator node through two
  equal switches: no current flows in the 40 ohm unless the lines differ, so uBus is the switches'
  leakage and the bench's settling only; 10 mV keeps Idle 15x inside the 150 mV window edge.
* **Common mode in Idle 1.9..2.1 V** = the regulator's output (section 12).
* **Common-mode step Data <-> Idle <= 400 mV.** A bridge with Rp = Rn sits at CM = VDD/2 =
  1.49..1.82 V in Data, up to 0.51 V below the 2 V of Idle: a step every frame start and end (EMI).
  With Rn - Rp ~ 20 ohm the data CM = VDD/2 + I (Rn - Rp)/2 is 1.71 V (2.97 V, 22.5 mA) .. 2.21 V
  (3.63 V, 40 mA): a step <= 0.3 V; 400 mV leaves 0.1 V for what hand analysis misses.
* **Delay TxD -> bus <= 50 ns per edge** (client < 100 ns; TJA1080A <= 50 ns; paper 001 measured
  26.85/29.64 ns). Decoder (3 gates, ~1 ns) + pre-driver to the switch threshold (~ half the slewed
  edge, 3..8 ns) + the bus to its 50 % crossing (~ half the edge): 6..20 ns.
* **Delay mismatch <= 3 ns** (client < 4 ns; TJA1080A <= 4 ns). Both bus edges are made the same way:
  rising uBus turns on one pfet (BP up) and one nfet (BM down), falling turns on the other pfet and
  nfet. The differential edge is symmetric by construction; what remains is the TxD path (one
  inversion more for one polarity) and layout asymmetry, < 1 ns by hand. 3 ns, 1 ns inside the
  client's, because the transceiver adds the receiver's 4 ns (section 14).
* **Bus fall / rise time 5..16 ns** (client 3.75..18.75 ns; TJA1085 6..18.75 ns). Unslewed, the bus
  is an RC of (RL || (Rp + Rn)) x 100 pF = 2.2..2.8 ns: 20-80 % in 1.39 tau = 3.1..3.9 ns, below the
  client's 3.75 ns at the fast corner. The edges are therefore set by the pre-drivers (the switch
  gates driven by a current from the Vgs/R bias into the gate capacitance): 9 ns nominal, +-35 %
  over the resistor corners (+-15 %), the Vth and k' of the switch (+-15 %) and VDD: 5.9..12.2 ns.
  The team window keeps 1.25 ns above the client's minimum and 2.75 ns below its maximum for the
  extraction (the slice's timers were 15-20 % slower extracted) and both loads.
* **|trise - tfall| <= 3 ns** (TJA1085 +-3 ns): the same symmetry as the delay mismatch.
* **Idle -> active and active -> Idle <= 30 ns** (TJA1085 <= 30 ns). Idle -> active: TxEN through
  the decoder, the idle switches off and a bridge pair on: delay + 80 % of an edge, ~20 ns. Active ->
  Idle: the bridge off, the idle switches on; the bus charge decays through the 40 ohm and the idle
  switches: tau = 100 pF x (40 || 2 R_idle) ~ 2..3 ns; from 1.3 V to 30 mV takes 3.8 tau: ~10 ns
  after a switching delay of a few ns.
* **Low-power Idle: each line <= 100 mV, within 1000 ns.** Pull-downs of ~1 kohm (weak on purpose: a
  line shorted to the battery must not burn them) against the lines' capacitance to ground (~10 pF of
  pads and receiver inputs; the brief's 100 pF sits across the lines and is shorted by the equal
  pull-downs): tau ~ 10 ns, 2 V to 100 mV in 3 tau; 1000 ns because Idle_LP is a power state, not a
  timing one. The level is leakage x 1 kohm, ~0 (100 mV leaves the receivers' bias currents room).
* **Supply current: Data <= 55 mA** (|uBus| max 2 V into 40 ohm is 50 mA, + pre-drivers and logic
  ~2 mA + the regulator, bandgap and bias ~0.5 mA); **Idle <= 1 mA** (the regulator 200 uA, the
  bandgap 100 uA, the bias, the pre-drivers' static bias: no bus current flows in Idle).
* **Area <= 200 000 um2**: 2 x 200 um + 2 x 100 um of switch at L = 0.5 um as multi-finger arrays in
  guard rings (~8 000 um2), the pre-drivers, idle and LP switches, and the supply and bus straps
  sized for 50 mA (kit: 2.8 mA/um on met1/met2, 6.8 mA/um on met3/met4 at Tj = 90 C: >= 8 um of
  met3 per 50 mA strap): ~80 000 um2 by hand, x2.5 for a first layout.

## 12. Regulator (rows reg_*, area_reg)
Paper 000 II.C, Fig. 9: an error amplifier compares a divider tap of the output with the bandgap's
Vbg and drives a pfet pass device; loop gain 68.7 dB. Ours makes the 2 V bus reference from 3.3 V:
Vout = Vbg (1 + R1/R2), R1/R2 = 0.63 for Vbg = 1.23 V (ratio of like xhigh_po resistors: their
+-15 % sheet corner cancels).

* **Load range 0..2 mA (sourced).** In Idle the lines hang on the reference through the idle
  switches; the 40 ohm carries no current when both are at the same voltage, so the DC load is the
  receivers' input bias (uA). The transient: at Data -> Idle each line's capacitance to ground
  (~10 pF) moves from the data CM (1.7..2.2 V) to 2 V within ~30 ns: 10 pF x 0.3 V/30 ns = 0.1 mA;
  2 mA is 20x that and covers a third node's receiver bias. Conditions `reg.load` = 0 and 2 mA.
* **Output 1.9..2.1 V over the grid; 3 sigma <= 60 mV.** The kit's PNP Vbe does not move with the
  transistor corner (kit-numbers-p2: ss and ff within 0.4 mV of tt), and the divider is a ratio: the
  grid spread is the bandgap's temperature curvature (<= 50 ppm/C: 8 mV at 2 V), the line (section
  13) and the loop's finite gain (< 2 mV). Monte Carlo: the bandgap's 3 sigma (<= 30 mV) x 1.63 =
  49 mV, with the error amplifier's offset (3 sigma ~5 mV on a W L = 100 um2 pair) x 1.63 in
  quadrature: 50 mV; 60 mV leaves 40 mV of the +-100 mV window for the grid. The receivers accept a
  common mode of 1.5..2.5 V (rows cmr_low, cmr_high), so +-5 % is ample.
* **Line <= 15 mV** over 2.97 -> 3.63 V: the bandgap's line sensitivity (<= 5 mV) x 1.63 = 8 mV plus
  the regulator's own DC PSRR (loop gain 60 dB: 0.66 V x 1e-3 = 0.7 mV) and the error amplifier's
  supply sensitivity (a few mV).
* **Load <= 10 mV** for 0 -> 2 mA: closed-loop output resistance 1/(A_EA gm_pass beta): A_EA 100
  (40 dB), gm_pass ~13 mS at 2 mA (2 I/Vov, Vov 0.3 V), beta = 0.61: 1.3 ohm, 2.5 mV.
* **Loop gain >= 60 dB** (paper 000: 68.7 dB) at both loads: A_EA (a folded-cascode or two-stage OTA,
  >= 50 dB) x gm_pass (ro || divider || Vout/I_load) x beta. At 2 mA the pass stage gives ~13 x
  1 kohm = 22 dB, at 0 mA (the divider's ~20 uA) ~40 dB: 50 + 22 - 4 = 68 dB heavy, ~86 dB light.
* **Phase margin >= 45 deg at 0 and 2 mA**: two poles (the error amplifier's output at the pass
  device's gate, the output node with the idle switches and tens of pF of line capacitance behind
  them), moving with the load current; a Miller capacitor across the pass device (MIM, 2.06 fF/um2:
  5 pF = 2 400 um2) splits them. The lightest load is the hard case (the output pole lowest).
  Planted fault: the compensation capacitor removed; a phase-margin row must fail.
* **PSRR >= 40 dB at 10 kHz and >= 20 dB at 1 MHz**: below the loop's bandwidth (~1 MHz) the
  rejection is the loop gain at that frequency plus the bandgap's own; at 10 Mbit/s the transmitter's
  current steps put supply noise at 5..20 MHz, where the output capacitance and the lines take over.
* **Start-up <= 30 us** from a 10 us VDD ramp: the bandgap's (<= 20 us) plus the slew of the
  compensation capacitor by the amplifier's tail (5 pF x 2 V/10 uA = 1 us) and the settling.
* **Quiescent <= 200 uA** (without the bandgap): amplifier 50 uA, divider 20 uA, pass-device minimum
  current and bias copies; **area <= 50 000 um2**: the MIM capacitor, a pass pfet of W ~100 um sized
  for 2 mA with EM-checked straps, the amplifier's matched pair, the divider with dummies.

## 13. Bandgap (rows bg_*, area_bg)
From the kit's parasitic PNP `sky130_fd_pr__pnp_05v5_W3p40L3p40` (collector on the substrate):
Vbe(8 uA, 27 C) = 0.734 V with -1.752 mV/K; the difference of an 8:1 current density, dVbe = 54.8 mV
at 27 C with +0.1845 mV/K (kT/q ln 8 = 0.179 mV/K; kit-numbers-p2).

* **Output 1.15..1.30 V over the grid.** The first-order cancellation asks K dVbe with K =
  1.752/0.1845 = 9.5: Vbg = 0.734 + 9.5 x 0.0548 = 1.254 V. The window allows the resistor ratio,
  the branch currents and the curvature to land anywhere within +-6 % of 1.23 V; the regulator's
  divider takes the designed value.
* **Temperature coefficient <= 50 ppm/C** (box method, -40..125 C at 5 C steps): the curvature of Vbe
  (second order in T) leaves ~3 mV over 165 K at the first-order optimum: 15 ppm/C; the xhigh_po
  resistors' own temperature dependence cancels in their ratio (and the kit's xhigh_po model shows
  none: 73.90 kohm at -40 and 27 C, 73.88 kohm at 125 C for w/l 1.41/50). 50 ppm/C is 8 mV at 1.23 V.
* **3 sigma <= 30 mV (Monte Carlo).** The amplifier's input offset is multiplied by ~(1 + R2/R1) ~ 10:
  an nfet pair of W L = 200 um2 (A_VT 8.2 mV um: sigma = sqrt(2) x 8.2/sqrt(200) = 0.82 mV) gives
  8.2 mV sigma, 25 mV 3 sigma; the PNPs (large, in a common centroid) and the like resistors
  (4.64 %/sqrt(W L), 1 % for 30 squares of w = 1.41 um) add little. If the table cannot be met
  untrimmed, the trim is a real circuit (switches and resistor taps) with a stated procedure.
* **Line <= 5 mV** over 2.97..3.63 V: a DC PSRR of 42 dB from a cascoded (or loop-regulated) mirror.
* **Start-up: always (a bool row) and <= 20 us.** A self-biased bandgap has a zero-current state; the
  start-up circuit must pull it out from a slow (1 ms) and a fast (1 us) supply ramp at every grid
  point, then switch itself off. 20 us: the core settles in a few time constants of its ~uA branches
  into pF nodes.
* **Current <= 100 uA** (two branches of 8 and 1 uA x a few, the amplifier ~20 uA, start-up off);
  **area <= 40 000 um2**: a 3 x 3 common-centroid PNP array with dummies (~8 x 8 um per device), R1
  ~ 7 kohm and R2 ~ 65 kohm of xhigh_po with dummies, the amplifier's large pair.

## 14. Transceiver (rows trx_*, area_trx)
Node A's transmitter drives the bus (40/45 ohm || 100 pF), its own receiver slice reads it back.

* **Bit errors 0** on a PRBS burst with Idle, Data and low-power Idle at 10 and 40 Mbit/s, excusing,
  as the slice's own row does, the bits inside the reaction times (section 9).
* **TxD -> Rdata delay <= 80 ns per edge**: the transmitter's 50 ns + the receiver's 30 ns (rows
  tx_tpd_*, tpd_*; the bus itself adds < 1 ns at these loads). **Mismatch <= 7 ns**: 3 + 4 ns.
* **Current: sending <= 58 mA** (transmitter 55 mA with its regulator and bandgap, the slice's 2 mA,
  the bias); **Idle <= 3 mA** (1 + 2 mA). **Area <= 400 000 um2**: 200 000 + 50 000 + 40 000 + the
  slice's 80 000 + routing (paper 001: 0.74 mm2 with a bus guardian and oscillators).
* **What a controller sees of a frame.** Rdata = c0 OR Ridle (slice hand-sizing): while Ridle is high
  Rdata reads 1 (Idle), so the first t_act of the transmission start sequence (TSS: a run of Data_0
  after Idle) is swallowed. A TSS of N bits of length Tb shows N Tb - t_act of Data_0; at least one
  bit asks N >= t_act/Tb + 1. With the row's t_act <= 450 ns: **N <= 6 bits at 10 Mbit/s** (5.5
  rounded up) and **<= 19 bits at 40 Mbit/s**; these are the limits of rows trx_tss_10 and
  trx_tss_40 (the shortest TSS the transceiver supports). With the present slice (t_act from 119 ns,
  schematic fs_rl/-40/2.97, to 331 ns, extracted sf_rh/125/3.63) it is 5 and 15 bits. At the frame's end the bus returns to Idle; c0 keeps
  the last data bit (hysteresis) and Rdata stays at Data_0 until Ridle rises: **<= 400 ns**, the idle
  reaction limit (rows trx_d0_hold_10/40).
* Planted faults of phase 2: a transmitter output switch mis-sized (|uBus| fails), the Idle drive
  opened (|uBus| or the common mode in Idle fails), the regulator's compensation removed (a phase
  margin fails).
