# comp_a hand sizing: the reference comparator (paper 000 section II.B, Figs. 7-8)

Topology (comp_a.spice): preamplifier = nfet pair M1/M2 (tail M5) with diode-connected pfet loads
M3/M4; the preamplifier output currents i1, i2 are copied by M6/M7 into the decision circuit =
nfet diodes M10/M13 plus the cross-coupled pair M11/M12 (positive feedback, sets the hysteresis);
output buffer = self-biased differential-to-single-ended stage M14..M17 (M14/M15 copy the decision
currents, the pfet mirror M16/M17 compares them at node o1, no bias of its own), then the inverter
M21/M22. MB0 (w=2.5) takes the 10 uA from the bias block; M5 (w=20) = 8 x MB0 (80 uA); MLK = a 2 uA leaker on o1
that defines the output when no current flows at all (both lines at 0 V in low-power idle: o1 is
pulled low, out = 1, which is what the slice's Rdata wants in idle).

Rows answered: hysteresis, offset_mean, offset_3sigma, tpd_rise/fall_10/40, tpd_mismatch_10/40,
idd_comp, cmr_low, cmr_high (area_comp from the layout).

## 1. Kit numbers (quick ngspice runs on single devices, reduced library)

W/L = 10/1 um, |Vds| = 3.3 V, Vth and k' from sqrt(Id) between |Vgs| = 1.2 and 1.4 V (the region the
comparator works in; docs/kit-numbers.md gives the same fit at 1.5..2.0 V, a little lower Vth):

| corner/T | Vth n | k'n (uA/V2) | abs Vth p | k'p (uA/V2) |
|---|---|---|---|---|
| tt 27 | 0.742 | 93.5 | 0.980 | 45.2 |
| tt -40 | 0.831 | 135.7 | 1.103 | 58.9 |
| tt 125 | 0.605 | 59.2 | 0.771 | 29.5 |
| ss 27 / -40 / 125 | 0.781 / 0.872 / 0.645 | 93.8 / 137.6 / 58.9 | 1.028 / 1.134 / 0.830 | 45.1 / 51.1 / 30.2 |
| ff 27 / -40 / 125 | 0.701 / 0.790 / 0.564 | 93.2 / 133.8 / 59.5 | 0.927 / 1.062 / 0.712 | 44.5 / 62.4 / 28.8 |

Operating point at tt/27/3.3 V (ngspice `show m`, inputs at 2 V, 10 uA into ibias; the tail of 80 uA
since session 6, section 10): M1 Id 39.8 uA, gm 427 uS (gm/Id 10.7 /V, Vdsat 0.16 V), Vth 1.07 V with
body effect (tail at 0.78 V); M3 gm 264 uS; M10 Id 17.9 uA gm 102 uS (gm/Id 5.7 /V); decision nodes
xa = xb = 1.12 V at balance; supply 232 uA with the ideal 10 uA. (With the former 40 uA tail: M1 19.9 uA,
gm 281 uS, gm/Id 14 /V; M10 9 uA, 73 uS.) Cox (HV) = 2.98 fF/um2. Mismatch A_VT = 8.2 mV um
(n), 12 mV um (p) per pair (models_global.spice: sigma(dVth) of one device = A/sqrt(WL)).

## 2. Hysteresis (decision circuit)

alpha = (W/L)12/(W/L)10 = (W/L)11/(W/L)13 = 4/3. With xa high, M12 has the gate voltage of M10 and
can sink alpha * i1; the circuit flips when i2 exceeds that: i2 = alpha i1. With i1 + i2 = I5:

    di = i2 - i1 = I5 (alpha - 1)/(alpha + 1) = 80 uA * 1/7 = 11.4 uA
    Vtrip = di / gm1 = 11.4 uA / 427 uS = 26.8 mV     hysteresis = 2 Vtrip = 54 mV

(small-signal: the pair is steered 14 % off balance at the trip, where gm1 has already fallen, so the
estimate is high.) Measured (hysteresis bench, tt/27/3.3): 43.5 mV (it was 41 mV by hand and 39.0 mV
measured with the 40 uA tail; hysteresis ~ I5/gm1 ~ sqrt(I5) in strong inversion, less in moderate). Over PVT gm1 follows sqrt(k')
at fixed I5 (the bias current is nearly flat, section 7), so hysteresis ~ 1/sqrt(k'): 32 mV at
-40 C, 49 mV at 125 C, inside 20..100 mV.

## 3. Offset

Input-referred sigma, each matched pair (sigma of the pair difference):

| source | sigma(dVt) | gain to input | referred |
|---|---|---|---|
| M1/M2 20/1 | 8.2/sqrt(20) = 1.83 mV | 1 | 1.83 mV |
| M3/M4 20/1 (p) | 12/sqrt(20) = 2.68 mV | gm3/gm1 = 0.67 | 1.80 mV |
| M6/M7 20/1 (p) | 2.68 mV | gm6/gm1 = 0.71 | 1.92 mV |
| M10-M12, M13-M11 (3/1 vs 4/1) | 8.2*sqrt(1/3+1/4) = 6.3 mV | (gm/Id)10 * I / gm1 = 8.1*20u/281u = 0.58 | 3.6 mV per trip, 2.6 mV on the centre |

Output stage: after the decision circuit the signal is full swing, its mismatch does not refer to
the input. Total sigma = sqrt(1.83^2 + 1.80^2 + 1.92^2 + 2.6^2) = 4.1 mV, 3 sigma = 12 mV.
Monte Carlo (offset bench, 30 samples, seed 4242): 3 sigma 14.8 mV (tt), 16.0 mV (ss/125/2.97),
14.0 mV (ff/-40/3.63); mean 1.5..1.7 mV. Limit 30 mV: margin 2x. Systematic offset is small because
the circuit is symmetric up to the decision nodes (mean < 2 mV; the 1 uA leaker acts only on o1).

## 4. Delay

With +-600 mV the pair steers the whole tail (|vid| > sqrt(2) Vov1 = 0.23 V), so the decision node
that turns on is charged by up to I5 = 80 uA (40 uA before session 6; the figures below are the
40 uA hand estimate, which the doubled current roughly halves in the decision stage). C(xa) = gates M10+M12+M14 (10 um2 * 2.98 fF) + drain
junctions of M6, M11 ~ 60 fF; dV ~ 1 V -> ~1.5..2 ns, plus the diode nodes of the loads (20 um2 pfet
gates x2 = 120 fF, dV ~0.3 V, ~1 ns) and the output stage/inverter (~0.5 ns). Estimate 3..4 ns;
measured 3.0 .. 6.4 ns (short grid, both edges and both rates). The slow 18.75 ns edge adds the time the
input needs to pass the 20 mV trip point plus the slower steering: ~ +1.5 ns.
Edge mismatch: the falling edge passes through the extra pfet mirror M16/M17 -> tpf - tpr ~ 0.3..0.45 ns
(limit 4 ns).

## 5. Current

Tail 80 uA + mirrors M6/M7 80 uA (i1 + i2) + output stage ~60..80 uA (on side copies the full decision
current, off side ~0) + leaker 2 uA + inverter (switching only) = ~230 uA with the ideal 10 uA; bias
share = bias block /4 = 15 uA (includes the 10 uA delivered to ibias). Measured 206..244 uA schematic,
207..248 uA extracted over the short grid (limit 500 uA; 113..149 uA with the former 40 uA tail).

## 6. Common-mode range

Low: tail in saturation: CM - Vgs1(40 uA per side, body effect ~1.2 V) > Vdsat5 (0.30 V) -> CM > ~1.3 V by hand;
in practice the pair still steers at lower CM with the tail in triode, measured bound 0.7 V (end of the
stepped list). High: the pair drains (VDD - Vsg3, 1.87 V at 2.97 V / ss / -40) go below the gates
at high CM; the pair enters triode but still steers the current, so +-300 mV still resolves: measured
3.1 V (end of the list). Pfet loads are wide (W/L 20, Vov ~0.19 V) to keep Vsg3 low.

## 7. Bias block (blocks/bias/bias.spice)

Threshold-referenced self-biased source: I = Vgs(MN1)/R1, R1 = xhigh_po 0.69 x 32 um (2 kohm/sq ->
~94 kohm), MN1 10/2 (Vov ~0.2 V so I is dominated by Vth): Vgs1 = 0.974 V at tt/27 -> 10.4 uA
by hand (measured 9.5 uA in MN1, 9.95 uA at each output; the xhigh_po contact-head resistance adds ~5 % to R1). Why Vth-referenced and not a beta multiplier: with xhigh_po (tc1 = -1.47e-3/K)
a beta multiplier gives I ~ 1/(k' R^2), which rises ~2x from 27 to 125 C (k' and R both fall); Vth/R
has Vth and R falling together (-16 % and -14 % from 27 to 125 C) and stays within a few percent.
Spread measured at all 5 corners x (-40, 27, 125 C) x (2.97, 3.63 V): 8.30 uA (sf/125/2.97) .. 11.32 uA (ff/-40/3.63) (-17 % / +14 %
around 9.95 uA), all corners start from a 2 us VDD ramp. Resistor process spread is not in the
reduced library (MC_PR_SWITCH = 0); the kit gives 4 % (1 sigma) on xhigh_po sheet resistance, add
+-12 % (3 sigma) to the above. The comparator tolerates it: hysteresis ~ sqrt(I5), delay ~ 1/I5.
Start-up: MS1a/MS1b (two 0.42/20 pfets in series, < 1 uA) pull node s high while no current flows;
MS3 (0.42/10) then draws a few uA through the pfet diode MP1, which starts the loop; once R1 carries
current, MS2 (20/1, gate on the resistor node) pulls s to ~0 V and MS3 is off (Id 5e-17 A at tt).
A first try with a strong MS3 (1/1) locked at ss/-40/2.97 V in a second state (MN2 in triode, 130 uA);
the weak MS3 removes it. Bias block current: 4 x 10 uA outputs + 2 x 10 uA core + <1 uA start-up
= 59.8 uA total at tt/27/3.3, 15 uA per comparator.

## 8. Layout (layout.tcl) and extracted numbers

Three rows of gencell devices, each with its own guard ring: nfet bias/decision/output row; input
pair row D A B B A D (M1, M2 as two 10/1 halves each, common centroid, dummies at both ends);
pfet row M3 M4 M4 M3 M6 M7 M7 M6 (common centroid per matched pair) + M16 M17 M21. Routing: via1 +
metal2 stubs into split channels, metal3 tracks, metal2 trunks on the left with the pins.
Sign-off (flow/signoff): DRC 0 errors (Magic drc(full); KLayout deck 0 items), LVS unique match,
no property errors, 20 devices; area 55.4 x 67.3 um = 3726 um2 (limit 15000).
Planted layout faults (patch files `tests/cases/faults/comp_a-*.patch`, applied to scratch copies by
`tests/signoff-gates.test`): size (M1 halves w=12: LVS property errors), short (inp-inn: LVS fails),
open (M11 gate stub, the hysteresis feedback: LVS fails), spacing (input-pair ring taps 0.265 um
apart: DRC 180 errors, diff/tap.3).
Extracted (pex) re-simulation, first points: hysteresis 41.3 mV (tt); tpd 40 Mbit/s 18.75 ns edges
8.7 / 9.3 ns (tt), 10.1 / 10.9 ns (ss/125/2.97) rise / fall, mismatch 0.5 / 0.8 ns: the wiring
(415 fF in all, long metal3 tracks and trunks) roughly doubles the schematic delay, still 3x
inside 30 ns.

## 9. Benches: cost and what was checked when they were shortened (issue 3)

CPU budget (CI: 2 cores, everything in 60 min). Each bench sets `set num_threads=1`: ngspice is
built with OpenMP and otherwise spins up to one thread per core in every process, which about
doubled the CPU time at the same wall time (cmr deck: 9.1 s -> 5.2 s user). Changes, each checked
against the former bench on the short grid (schematic):
* offset_mc: 1 us ramps (120 mV/us) instead of 2 us. Offset (trip centre) moves <= 0.13 mV per
  sample; each trip point alone moves ~2 mV (up and down alike, cancels in the centre), so the
  MC hyst_mc is informational; the hysteresis row keeps its 4 us (20 mV/us) bench. Mean/sigma of
  the 30 samples unchanged to 0.04 mV. Extracted level: tt/27/3.3 only (`-pexgrid typ`, reason in
  block.tcl).
* delay/current: benches/alternating-short.pat (2 settling bits, then 1 0 1 0 1): the measured
  second edges see the same history as with the long pattern; all tpr/tpf identical to 4 digits,
  idd within 0.1 %. current bench: 0.1 ns max step.
* cmr: 0.25 V steps plus the ends 0.7 / 3.1 V, 0.6 us per CM (each run starts from the DC point at
  that CM); cm_low / cm_high unchanged (0.7 / 3.1 V, list ends, at all short-grid corners).
* All benches: `.nodeset` of every bias node (a, x, y, s, s1 and the resistor's internal nodes). In one extracted Monte Carlo
  sample (tt_mm, sample 3; two of 9000 samples on the full grid) the DC operating point converged to a non-physical solution of the
  xhigh_po voltage-coefficient model (v(xbias.a) ~ 1.4e5 V, bias off), so the output never switched.
  The nodeset is only the Newton start guess.
Measured (user CPU, this machine, shared): schematic short check 39 s (was 213 s), pex short check
88 s (was 320 s and 2 unmeasured corners), sign-off all ~7 s.

## 10. Tail current doubled (session 6): the extracted slice at the slow RC corner

With the corrected extraction (issue 16: every net's capacitance of a C-only extraction, the slow
style ngspice(hrhc) paired with ss) the extracted slice no longer flagged activity at ss/125 C/2.97 V,
40 Mbit/s, 18.75 ns edges, 45 ohm: alternating bits there are a triangle of +-459 mV (the 18.75 ns
20-80 % edges are longer than the 25 ns bit), above the 239 mV window edge for ~11 ns per bit, and
the idle-window comparators (this cell, 40 uA tail) did not resolve such pulses: Ridle stayed high
through the whole 1.6 us burst (t_act_react_40 unmeasured, the row failed). The extracted cell is
2..3x slower than the schematic: its internal nets carry 31..42 fF of wiring each (o1 42 fF against
~9 fF of gates; capcheck.txt), charged by currents of 10..40 uA.
What-if on the extracted slice (an extra 10 uA into the bias pins of comparators 1 and 2 only, i.e.
twice their current): Ridle fell 314 ns after the first activity. Fix: MB0 drawn w=2.5 instead of
5 (layout and netlist), so M5 mirrors 8x: tail 80 uA, every stage of the cell at twice its current,
the bias pin still takes 10 uA. Measured on the extracted slice at that condition: t_act 314 ns.
Short grid (comp_a alone), before -> after: extracted tpd_rise_40 at ss/125/hrhc, 18.75 ns edges,
12.83 -> 9.64 ns; hysteresis 35.9 -> 43.5 mV (tt, schematic), 29.7 -> 36.5 mV (ff/-40/3.63);
offset 3 sigma 17.95 -> 17.14 mV (tt); idd_comp 122 -> 220 uA (tt); CM range unchanged within one
0.05 V step.

