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

