# bandgap hand sizing (issue 21; rows bg_vout, bg_vout_3sigma, bg_tc, bg_line, bg_startup, bg_tstart, bg_idd)

Netlist: `bandgap.spice` (`.subckt bandgap vdd vss vbg`, its header names every device's role).
The table's limits and the first estimate are `docs/hand-analysis.md` section 13; the kit numbers
`docs/kit-numbers-p2.md` (full kit library) and the reduced library of `flow/lib/models.tcl` v7, which
now holds the PNP (`tests/models.test` holds it equal to the kit's). `area_bg`: the layout, section 11.

## 0. Topology and why

    vdd ──┬──────────┬──────────┬──────────┬──────────┐
        MP1a+b(2u)  MP2(1u)    MP3(1u)    MP5(2u)    MP7(1u, diode)      all gates on pg
          │ va        │ vb        │ vbg       │ t         │ pg
          │          R1 (4 u)   R2 (28 u)   MA  MB     MN6 (gate o1)
         Q1 1x        │ qe2       │ q3e     (va)(vb)      │
          │         Q2 8x       Q3 1x      MN3  MN4 ─ o1 ─┘   (o1: Rz + Cc to vss)
    vss ──┴───────────┴──────────┴──────────┴──────────┘

A current-mode core: four pfet units of one gate line pg feed Q1 (two units), R1 + Q2 and R2 + Q3.
The amplifier holds va = vb, so R1 carries dVbe(Q1 at 2I, Q2 8x at I) = VT ln 16 and
vbg = Vbe(Q3, I) + (R2/R1) dVbe. It is self-biased from the same gate line: tail MP5 (2 units), pair
MA/MB, mirror load MN3/MN4, second stage MN6 into the diode MP7 that sets pg. No other bias, so there
is one zero-current state to leave, and one start-up.

Why this and not the op-amp-driven resistor core (`hand-analysis.md` 13's "(1 + R2/R1)" form): the
amplifier's output drives only gates, so its gain is not loaded by the resistors; the pfet units are
the only mirror; and the pair's common mode (Vbe, 0.55..0.85 V) suits a pfet pair, which the
thick-oxide nfet's threshold (0.6..0.9 V) would not. Offset gain: an input offset Vos moves the PTAT
current by Vos/R1, so vbg by (R2/R1 + VT/dVbe) Vos = 7.3 Vos.

## 1. Kit numbers used

| quantity | value | source |
|---|---|---|
| PNP Vbe, 8 uA, 27 C | 0.734 V, -1.752 mV/K | kit-numbers-p2 |
| dVbe 8:1, 27 C | 54.8 mV, +0.1845 mV/K (kT/q ln 8 = 0.179) | kit-numbers-p2 |
| PNP model | XTI = 5, EG = 1.125 (models_bjt.spice): the curvature term (XTI - 1) VT ln(T/T0) with a PTAT current | kit |
| xhigh_po, w = 5.73 um | body 2000 ohm/sq on weff = 5.674 um: 352.5 ohm/um of (l - 0.059 um); heads 2 x 188.2/(weff + 1.41) = 53.1 ohm; no temperature dependence in the kit model (kit-numbers-p2) | models_resistors.spice |
| mismatch (one device, per sqrt(W L in um2)) | pfet g5v0d10v5 Vth 12 mV, nfet 8.2 mV (the pair's difference: x sqrt 2); xhigh_po body 4.64 %; PNP Is 0.22 %, beta 2.5 % | models_global.spice |
| pfet/nfet k', Vth at tt 27 C | 45 / 93.5 uA/V2; 0.98 / 0.74 V (W/L 10/1) | comp_a hand-sizing section 1 |
| MIM | 2.06 fF/um2 | kit-numbers-p2 |

## 2. Core: current, dVbe, R1

Area ratio 8 (the 3 x 3 array: Q1 in the centre, Q2 around it) and current ratio 2 (MP1 = 2 units):

    dVbe = VT ln(8 x 2) = 25.85 mV x 2.773 = 71.7 mV at 27 C, slope (k/q) ln 16 = 0.239 mV/K
           (x 1.03, the kit's excess over kT/q seen in the 8:1 figure: 0.246 mV/K)

The 2:1 current ratio was added in the second design step (section 9): it raises dVbe from 54 to
72 mV and so lowers the gain R2/R1 that multiplies the amplifier's offset from 9.3 to 6.9.

Unit current I ~ 4.8 uA (the table's 8 uA figure x 0.6: 7 units stay near 34 uA at 27 C):

    R1 = dVbe / I = 71.7 mV / 4.8 uA = 15 kohm = 4 units of 5.73 x 10.75 um:
         4 x (352.5 x 10.691 + 53.1) = 4 x 3.822 kohm = 15.29 kohm  ->  I = 4.69 uA (hand)

Operating point at tt/27/3.3 (a scratch `op` with the flow's reduced library, this netlist):
va - qe2 = 73.0 mV (the 8 parallel devices' series resistances add a little to VT ln 16),
I(MP2) = 4.777 uA.

Width 5.73 um rather than 1.41: for a given mismatch a resistor needs a given area W L, and for a
given value a given L/W; 15 kohm at 0.3 % asks W L ~ 240 um2 and L/W ~ 7.5: W ~ 5.7 um.

## 3. Output branch: R2 and the temperature coefficient

First order: d vbg/dT = dVbe3/dT + K d(dVbe)/dT = 0. Q3 runs at the PTAT current I:
dVbe3/dT = -1.752 mV/K (8 uA) - (k/q) ln(8/4.77) (= 0.045) + (k/q) (PTAT: + 0.086) = -1.711 mV/K, so

    K = R2/R1 = 1.711 / 0.246 = 6.96,  vbg = Vbe3 + K dVbe = 0.7205 + 6.96 x 73.0 mV = 1.229 V

The second-order term bends vbg down at both ends: (XTI - 1) (k/q) [T ln(T/T0) - its chord] over
233..398 K = 4 x 86.2 uV/K x 10.8 K = 3.7 mV, i.e. a box figure of 3.7 mV / (1.23 V x 165 K) =
18 ppm/C at the best K. A sweep of K at tt (R1's unit length scaled, scratch runs) put the best box
at K = 6.90 (6.75: 37, 6.85: 21, 6.90: 14.8, 6.95: 20 ppm/C), a little under first order because the
curve is not a parabola (the optimum balances the two ends, not the slope at the middle).

R2 is 28 units of 5.73 x 10.6 um (3.769 kohm each) = 105.5 kohm; R1's units are 0.15 um longer
(3.822 kohm) so that K = 28 x 3.769 / (4 x 3.822) = 6.90 with whole units (28/4 = 7.0 would give
~27 ppm/C). The heads (1.4 % of a unit) are the same in every unit; the length difference is a
systematic 1.4 % that the layout draws exactly.

    vbg (hand) = 0.7205 + 105.5k x 4.777 uA = 1.224 V;  measured 1.2216 V (flow, dc bench, tt/27/3.3)

(MP3 carries 0.5 % less than MP2: its drain sits at 1.22 V, MP2's at 0.74 V; -2.6 mV on vbg, inside
the K sweep's figure.)

## 4. Amplifier: sizes and offset (bg_vout_3sigma)

Currents: each pair side carries I (tail MP5 = 2 units), MN6 carries MP7's unit I = MN4's current;
MN6 has MN4's W/L and stacking, so at balance o1 = d1 and the second stage adds no systematic
offset (the dc bench's vos_sys = va - vb, flow, short grid: -1.3 .. -6.8 uV).

Offset budget (sigma, input-referred), operating point at tt/27/3.3 (scratch `show m`, reduced library):

| device | size | gm/Id (scratch op) | sigma of the pair difference | referred to the input |
|---|---|---|---|---|
| MA/MB pfet pair | 160/20 (8 fingers) | 10.3 /V (gm 48.3 uS) | sqrt2 x 12 / sqrt(3200) = 0.30 mV | 0.30 mV |
| MN3/MN4 nfet load | 2 x 40/20 stacked (W/L 1, L 40 in effect) | composite ~6 /V (29 uS) | sqrt2 x 8.2 / sqrt(2 x 800) = 0.29 mV | x 29/48 = 0.18 mV |
| MN6 vs MN4, MP7 vs MP5 | | | a 1 % current error | / first-stage gain (~300): < 0.01 mV |
| total | | | | 0.35 mV |

The load's referred part goes as gm3/gm1 x A_VT/sqrt(W L) ~ 1/L in strong inversion (W drops out),
hence the stack: two L = 20 um devices (the model's longest bin) act as L = 40 um. Headroom sets the
load's W/L: at fs_rl/125 C the unit current is 7.5 uA and the load's Vgs reaches 1.21 V under a
pair source at 1.61 V (va 0.55 + 1.06): the pair keeps 0.15 V over its Vdsat (scratch op, section 6).

Output: sigma(vbg) from the offset = 7.3 x 0.35 = 2.6 mV. The rest:

| source | sigma | gain to vbg | sigma(vbg) |
|---|---|---|---|
| MP3 vs MP2 (24/18 units) | gm/Id 4.1 x sqrt2 x 12/sqrt(432) = 0.33 % | I R2 = 0.503 V | 1.7 mV |
| MP1 (2 units) vs MP2 | 0.29 % | VT K = 0.18 V | 0.5 mV |
| R2/R1 | 4.64 % / sqrt(4 x 61.6) = 0.30 % (R1); / sqrt(28 x 60.7) = 0.11 % (R2) | K dVbe = 0.503 V | 1.6 mV |
| PNP Is (1x vs 8x) | 0.22 % x sqrt(1 + 1/8) | VT K | 0.1 mV |
| total | | | sqrt(2.6^2 + 1.7^2 + 0.5^2 + 1.6^2) = 3.5 mV, 3 sigma 10.6 mV |

Measured (flow, mc bench, seed 4242; the bench prints va - vb per sample beside vbg):

| point | samples | sigma(va - vb) | slope of vbg on it | residual sigma | sigma(vbg) | 3 sigma |
|---|---|---|---|---|---|---|
| tt/27/3.3 | 200 (full run) | 0.355 mV | -6.76 | 2.86 mV | 3.73 mV | 11.18 mV |
| ss_rh/125/2.97 | 200 | 0.351 mV | -6.68 | 3.38 mV | 4.11 mV | 12.32 mV |
| ff_rl/-40/3.63 | 200 | 0.361 mV | -6.82 | 2.62 mV | 3.59 mV | 10.76 mV |
| tt/27/3.3 | 30 (short grid) | 0.425 mV | -7.65 | 2.75 mV | 4.23 mV | 12.68 mV |

Hand: 0.35 mV, 7.3, 2.4 mV, 3.5 mV. The amplifier and the rest now share the spread about evenly.

## 5. Loop stability (no table row; it sets the start-up and the compensation)

Loop broken at MN6's gate (ac source in series, scratch runs; T = -v(o1)/v(g6)). DC loop gain
T0 = gm1 Ro1 x gm6 x R1-ish: 43 dB at tt (33..44 dB over the corners). The poles beside o1: the gate
line pg (7 pfet units of 432 um2 ~ 6 pF on 1/gm7 = 52 kohm: ~500 kHz), the mirror node d1
(4 x 800 um2 of nfet gate on the composite's ~1/29 uS: ~750 kHz, a pole-zero pair) and vb (the pair's
gate on R1 + re: ~2 MHz). o1 must therefore be the dominant pole, well below:

    Cc = 4 MIM 50 x 50 um = 20.6 pF (2.06 fF/um2), Rz = xhigh_po 1.41 x 10 um = 15 kohm in series
    (the zero 1/(2 pi Rz Cc) ~ 0.5 MHz lifts the phase near the crossing)

| Cc, Rz | fu | phase margin | gain margin |
|---|---|---|---|
| 10.4 pF (50x50 first design), none | 470 kHz | 37 deg | - |
| 7.4 pF, 44 kohm (before the pair/load were enlarged) | 450 kHz | 81 deg | 12 dB |
| 7.4 pF, 44 kohm (the enlarged pair and load) | 360 kHz | 35 deg | 4.8 dB |
| 20.6 pF, 15 kohm (this netlist) | 154 kHz (tt); 127..184 kHz over 5 corners | 63..72 deg | 12.5..14.4 dB |

(A larger Rz flattens the loop gain at high frequency and loses the gain margin: 20.6 pF with
44 kohm gave 2.6 dB.) The MIM sits on metal 3/4 and can lie over the resistors in the layout.

## 6. Headroom (operating regions, scratch `show m` runs with the reduced library)

| point | tightest device | Vds - Vdsat |
|---|---|---|
| fs_rl/125/3.3 (largest current 7.5 uA, lowest Vbe 0.55 V) | pair MA/MB | 0.15 V |
| ss_rh/-40/2.97 (highest thresholds, lowest supply) | tail MP5 | 0.55 V |
| every point | core units MP1..MP3 | >= 1.4 V |

(The stacks' lower devices MN3b/MN4b/MN6b sit in triode by design.)

## 7. Start-up (bg_startup, bg_tstart)

Zero-current state: pg at vdd, every pfet off, vbg = va = vb = 0. Detector: the weak pfets MS1a/b
(0.42/20 twice, gate at vss) pull s toward vdd (0.65..0.8 uA once running, scratch ops); MS2 (2/1,
gate vbg) pulls s down as soon as vbg passes its threshold (0.6..0.94 V, all below vbg = 1.22 V: at
ss_rh/-40 its threshold is 0.94 V, and 0.28 V of overdrive sinks ~10 uA against the pull-up's
0.65 uA; s at the start-up window's end is 4.6..16.7 mV over the full grid, flow's startup bench).
Kick: MS3 (1/1), a follower from vdd to o1 with gate s: while s is high it lifts o1 (and Cc), MN6
pulls pg down and every branch conducts; vbg rises, s falls, and MS3 is off for good (gate ~0.01 V,
source o1 ~1.1 V: Vgs = -1.1 V, 1e-28 A in the model).

Start-ups tried before this one (scratch runs, 1 us ramp, time from t = 0 to the 1 % band):
- MS3 from pg to vss (first design, Cc 5 pF): starts, but the core releases pg before the amplifier
  has charged Cc with its tail current: a relaxation (s pulsing) for 8 us, 9.4 us at tt;
- MS3 from pg to o1: 3.6 us at tt with Cc 7.4 pF, but with the final amplifier and Cc 20.6 pF 7.8 us
  at tt and 17.1 us at sf_rh/-40/2.97 (the same relaxation; limit 20 us);
- MS3 from vdd to o1 (this netlist): no relaxation; 3.1..4.5 us at 6 points in scratch runs; the
  flow's full grid: 3.0..5.26 us after the ramp's end.
The output overshoots during the start (peak 2.2..2.7 V for ~1 us, 1.5 us after the ramp's end,
scratch runs) while the amplifier slews Cc back from the kick: no table row, but the regulator fed
from it must accept it.

Bench (`benches/startup.spice`): ramp 0 -> VDD in 1 us or 1 ms (bg.ramps), window 40 us after the
ramp, 10 ns steps (1 us for the 1 ms ramp), no nodeset or initial condition (the t = 0 point is the
circuit at 0 V). The final value is a fresh DC operating point at VDD (section 8); started = 1
when it is a running point (> 1.0 V) and the output stays within 1 % of it over at least the window's last 10 us.
tstart = the last time outside the 1 % band minus the ramp's end.

## 8. Line and the DC operating point (bg_line, bg_vout, bg_idd)

Line: the core currents are set by dVbe/R1, not by vdd; vdd reaches vbg only through the pfet units'
output conductance (all four see the same Vds change, so the ratio holds) and the amplifier's
systematic offset (MN6/MN4 Vds). Hand: 0.66 V x gds/gm ~ 5.5e-8/19.5e-6 = 1.9 mV on the current ratio
before the loop gain: < 0.2 mV. Measured 0.06..0.10 mV (short grid).

Current: 7 units x I + the detector's pull-up = 7 x 4.78 + 0.79 = 34.2 uA at tt (hand); I is PTAT
and goes as 1/R1: 398/300 x 1/0.87 (rl) -> 7.5 uA at 125 C with low resistors: 53 uA (limit 100).

Benches' operating point: the end of a DC sweep of vdd from 0 V in 100 steps (`benches/dc.spice`,
`benches/mc.spice`). A plain `op` from the all-zero guess landed, in 1 of 30 Monte Carlo samples at
ss_rh/125/2.97, on a non-physical solution of the xhigh_po voltage-coefficient model (vbg = 4.89 V
with a 2.97 V supply) and raised `singular matrix` during gmin stepping in a few others; a nodeset
of all 111 nodes did not cure the cold corners; the sweep from 0 V did (0 singular, 0 wrong
samples in 150 samples at 5 corners). The startup bench takes its final value the same way, after a
`reset`: its first full-grid run took it with a plain `op` after the transient, which raised
`singular matrix` at fs_rl/-40/3.3 (both ramps); a sweep started from the transient's last state
(no reset) ended there on vbg = 2.95 V with 0.71 V across R1 and the emitter of Q2 at 0.16 V (at
-40 C the PNP passes picoamperes at 0.16 V, R1's nominal 15.3 kohm would pass 46 uA: the currents do
not match, a non-physical solution of the resistor model, not a latch of the circuit); both transients at that point, and the sweep after a reset, end at 1.2198 V.

## 9. Design steps (scratch runs, then flow runs)

1. Area ratio 8, current ratio 1, R1 = 3 units, R2 = 28 (K = 9.33); pair 80/10, load 30/15;
   tt: vbg 1.227 V, TC 20 ppm/C; Monte Carlo tt 30 samples: 3 sigma 29.7 mV (limit 30), va - vb
   sigma 0.88 mV x 9.8. The amplifier's offset was the whole problem.
2. Current ratio 2 (K 9.33 -> 6.9), pair 160/20, load stacked 2 x 40/20: 3 sigma 12.0 mV (100
   samples), va - vb sigma 0.36 mV; but phase margin 35 deg (the larger gates): Cc 7.4 -> 20.6 pF,
   Rz 44 -> 15 kohm (section 5).
3. Start-up moved to o1 (section 7); DC points by the supply sweep (section 8).

## 10. Predicted and measured

Measured: `SOSLICE_CACHE=... tclsh flow/soslice.tcl check bandgap -grid short -j 2` (schematic,
22 of 22 PASS) and `-grid full` (490 of 490 PASS, 247 runs, 658 s of simulation on 2 processes;
summary in `full-grid.txt`), both with this netlist and these benches.

| row | limit | hand | short grid (worst) | full grid (worst) |
|---|---|---|---|---|
| bg_vout | 1.15..1.30 V | 1.224 V | 1.218 V (ss_rh/125/2.97), 1.222 V tt | 1.215 V (sf_rh/125/2.97) .. 1.223 V (fs_rl/27/3.63) |
| bg_vout_3sigma | <= 30 mV | 10.6 mV | 13.58 mV (ss_rh/125/2.97; tt 12.68, ff_rl/-40 12.35; 30 samples); with the layout's dummies 10.52 (tt 9.89, ff_rl 9.87) | 12.32 mV (ss_rh/125/2.97, 95 % interval 11.2..13.7); tt 11.18, ff_rl/-40 10.76 (200 samples each); with the dummies 12.21 mV (ss_rh, 11.1..13.5), tt 11.02, ff_rl 10.58 |
| bg_tc | <= 50 ppm/C | 18 ppm/C | 14.93 ppm/C (tt, 3.0 mV box) | 14.93 ppm/C (tt only, as the row) |
| bg_line | <= 5 mV | < 0.2 mV | 0.101 mV (ss_rh/125); one sweep (section 11): 0.095 mV | 0.160 mV (fs_rl/125); one sweep: 0.161 mV |
| bg_startup | = 1 | 1 | 1 at all 6 (3 points x 2 ramps) | 1 at all 162 (81 points x 2 ramps) |
| bg_tstart | <= 20 us | a few us (Cc slewed by the tail after the kick) | 4.42 us (ss_rh/125/2.97) | 5.26 us (fs_rl/125/2.97); 3.0 us at best |
| bg_idd | <= 100 uA | 34 uA tt, 53 uA hot/rl | 39.1 uA (ss_rh/125/2.97) | 53.4 uA (ff_rl/125/3.63); 23.0 uA at ss_rh/-40/2.97 |
| area_bg | <= 40000 um2 | PNPs ~10 x 100, resistors 33 x 62 + dummies, MIM 10000 (over the resistors), pair/load/units ~9000 | 35606 um2 (section 11) | |

Layout (section 11): 35606 um2, short grid 23 of 23 PASS at both levels (schematic and extracted,
`-level pex`). The 20 + 6 dummy PNPs and 4 dummy resistor units the layout added to the netlist
carry no current but draw their own mismatch samples, so every Monte Carlo sample after them is a new
draw: the short grid's 3 sigma moved from 12.68 / 13.58 / 12.35 mV (tt / ss_rh / ff_rl, before) to
9.89 / 10.52 / 9.87 mV (schematic, with the dummies); the full grid was run again with them and
the one-sweep line figure (`full-grid.txt`: 491 of 491 PASS with area_bg, 247 runs, 622 s of
simulation on 2 processes).

Not done here: cross-checks (`xcheck`) of these figures, the PSRR bench of the issue (no table
row), and CI listing.

## 11. Layout

`layout.tcl`, signed off by `tclsh flow/signoff/signoff.tcl all bandgap` (DRC drc(full) 0, LVS
unique with sizes and no property errors, extraction at the three RC styles, LEF, OpenROAD access).
180.2 x 197.6 um = 35606 um2 (limit 40000). Rows from the bottom, a routing channel below each:

| row | devices | arrangement |
|---|---|---|
| 0 | MN3a MN4a MN4b MN3b (2 fingers of 20/20 each) | the two load stacks both centred (ABBA on the upper devices) |
| 1, 2 | MA1 MB1 / MB2 MA2 (halves of MA, MB: 4 fingers of 20/20) | cross quad on one n-well (t) |
| 3 | MP1a MP2 MP3 MP1b | MP1 centred, MP2 and MP3 mirrored about it |
| 4 | MP5 MP7 MS1a MS1b | |
| 5, 6 | 2 x (dummy + 16 units + dummy), RZ at the end of row 5 | R1's 4 units at sites 4 and 13 of both rows (their centroid is the array's), R2's 28 in the other sites, one serpentine |
| 7..9 | PNP array 3 x 12; MN6a/b (4 fingers of 5/10) and MS2/MS3 at the row ends | middle row D Q2 Q2 Q2 Q2 Q1 Q3 Q2 Q2 Q2 Q2 D (Q2's centroid between Q1 and Q3), dummy rows above and below |
| over rows 0..3 | the four MIM 50 x 50 um (2 x 2) | metal3 bottom plate on vss, metal4 top plate on oz |

The PNP is drawn by `layout.tcl` itself (the kit's gencell only instantiates its fixed GDS cell): a
3.4 x 3.4 um p+ emitter in an n-base (Magic's `pnp` layer: n-well with the PNP marker), an n+ base
ring 0.34 um out, the n-base 0.18 um past it, a p+ collector ring on the substrate shared with the
neighbours, the pitch (6.53 um) keeping the n-bases 1.27 um apart (n-well spacing). Magic extracts
it as `sky130_fd_pr__pnp_05v5_W3p40L3p40` (the tech's device rule asks for an emitter area of 11.55
to 11.57 um2) with the pins in the netlist's order C B E, so netgen matches it as the kit's
fixed-layout device with no change to the flow or to the kit's setup; netgen merges the parallel
units and compares their count (`M`): one Q2 unit drawn as a dummy (`tests/cases/faults/bandgap-pnp7.patch`
on a scratch copy) fails with `M circuit1: 7 circuit2: 8`.

Routing: the channel scheme of the other blocks (`bg::route` in `layout.tcl`), with metal1 tracks
instead of metal3 (the MIM's bottom plate is metal3, and the capacitors must lie over the rows to
stay inside the area row: beside them the cell was 60111 um2), trunks only for nets that meet more
than one channel half, and packed tracks. The resistor chains' two row-crossing nodes go straight up
in metal2: routed through a trunk, R1's middle node carried ~200 um of metal1 (~100 ohm, 0.6 % of
R1) and the extracted TC rose from 14.9 to 19 ppm/C; with the jump it is 15.3 ppm/C.

Extracted against schematic (short grid): vbg 1.222 / 1.220 / 1.218 V against 1.222 / 1.218 /
1.218 V; TC 15.26 against 14.93 ppm/C; start-up 4.29 / 5.55 / 3.75 us against 3.79 / 4.42 / 3.39 us
(tt / ss_rh / ff_rl; the wiring capacitance, not analysed further);
3 sigma 13.3 / 14.3 / 12.7 mV (30 samples each).

The dc bench's line figure at the extracted level first failed at ff_rl/-40 (49.7 mV): its
third DC sweep (0 -> 3.63 V, not preceded by a `reset`) started from the previous sweep's state
and ended on vbg = 1.2689 V, where the same sweep as the deck's first ends on 1.2181 V; with a
reset, the sweep 0 -> 2.97 V still needed gmin and source stepping at its first point and ended
1.1 mV above a sweep down from 3.63 V or a finer sweep (1.2180 V). The bench now takes both ends
of the line from one sweep: up from 0 V to VHI, then down to VLO (0.052 mV there, 0.058 mV at the
schematic level).

## 12. Cross-checks, the temperature coefficient's accuracy, PSRR (session 7)

Every figure has an independent second measurement (`xcheck` in `block.tcl`, the method and the
tolerance in each `-why`); all agree at both levels (27 of 27 comparisons, `tclsh flow/soslice.tcl
xcheck bandgap -level sch|pex`). The temperature cross-check (a coarser sweep the other way, its
box computed by the flow's Tcl) found the first figure 0.5 ppm/C low: at ngspice's default
reltol (1e-3) the 5 C sweep's box read 14.93 ppm/C, at 1e-6 it reads 15.47 ppm/C (1e-8 agrees to
0.001); `tc.spice` runs at 1e-6 now. The table rows above keep their first values as history; the
datasheet and `full-grid.txt` hold today's (15.47 schematic, 15.79 extracted: limit 50 ppm/C).

PSRR (`benches/psrr.spice`, no table row, reported in the datasheet): 63.0..67.8 dB at 10 kHz and
32.8..33.5 dB at 1 MHz schematic, 59.5..64.1 and 21.2..23.5 dB extracted over the short grid (worst
at ss_rh/125/2.97). The regulator's own PSRR rows (reg_psrr_10k >= 40 dB, reg_psrr_1m >= 20 dB) hold
the chain; at 1 MHz the extracted bandgap alone leaves little, which the regulator's loop and output
capacitance must add to.

The extracted Monte Carlo runs at tt only (`-pexgrid typ`, as every block's): the extracted 3 sigma
at ss_rh/hrhc was 14.3 mV against 13.6 mV schematic; the spread is device mismatch, which extraction
does not change.
