# regulator hand sizing (issue 22; rows reg_vout, reg_vout_3sigma, reg_line, reg_load, reg_loop_gain, reg_pm_light, reg_pm_heavy, reg_psrr_10k, reg_psrr_1m, reg_tstart, reg_iq, area_reg)

Netlist: `regulator.spice` (`.subckt regulator vdd vss vbg vout vsns`; its header names every device's
role). The table's limits and the first estimate are `docs/hand-analysis.md` section 12; the loads come
from section 11. Kit numbers: `docs/kit-numbers-p2.md`, the bandgap's `hand-sizing.md` section 1, and the
scratch operating points listed below (the flow's reduced library). Every "measured" figure is the
flow's (`check regulator`, schematic; short grid unless said otherwise; the full grid is in
`full-grid.txt`).

## 0. Topology and why

    vdd ──┬─────────┬────────┬─────────┬───────────┬──────────────┐
        MPB(d)     MPT      MPN,MPK   MP3(d)──y──MP4            MPP (200/1)
          │pb       │t       │        │           │a ────────────┤gate      vout ──┬── Co 20 pF
         MNB      MP1 MP2    MNN(d)  MNC1        MNC2            │drain ──────────┤
       (vbg)│     (fb)(vref) MNK(d)   │f1         │f2 ── Cc ── vout│               R1 (7 u)
          RB        │    │            MNF1       MNF2            │               ├── fb
    vss ──┴─────────┴────┴────────────┴───────────┴──────────────┘               R2 (11 u)
                 vbg ── RF (414 k) ── vref ── CF (4.2 pF)                         vss

A pfet pass device (`MPP`) from vdd, gate `a` driven by a folded-cascode error amplifier: pfet input
pair (its common mode is vbg = 1.22 V: an nfet pair's tail would sit at 1.22 - 0.98 = 0.24 V at
fs/-40 C, no room for a current source; the pfet pair's sources sit at 2.2..2.5 V, 0.5 V under the
lowest supply), nfet folding sinks and cascodes, and a pfet mirror load whose output is `a`: `a` is
held to vdd by pfets, so the pass device's gate follows the supply. The divider (7 and 11 like
units) gives vout = vref x 18/11.

Three choices carry the rows:

1. **Compensation into the cascode's source (current buffer), not a Miller capacitor on the pass
   gate.** Cc (2.0 pF) goes from vout to `f2`, the low-impedance source of MNC2; the current it feeds
   back reaches `a` through MNC2, so the poles at `a` and at the output split as with a Miller
   capacitor (section 6). A Miller capacitor from `a` to vout would tie the pass gate to the output:
   above the loop's crossover the pass device then acts as a diode from vdd and the output follows
   the supply, 0 dB of rejection at 1 MHz, where the row asks 20 dB. Here `a` keeps following vdd
   (mirror MP3/MP4 and the pass device's own gate capacitance), so the pass device's gate-source
   voltage does not see the supply; what remains is its output conductance against the loop's
   output impedance (section 7).
2. **On-chip output capacitor Co = 20 pF (2 MIM of 70 x 70 um).** At Data -> Idle the lines' 20 pF
   to ground come back at the Data common mode (1.71..2.21 V, section 11): without Co they pull the
   reference 0.3 V down and the loop's answer overshoots 0.4 V (first version, scratch); with it the
   charge shares to 0.14 V and the overshoot is 0.08..0.12 V (section 10). It also makes the loop's
   capacitance 22..45 pF instead of 2..25 pF.
3. **vref = vbg through an RC low-pass (414 kohm, 4.2 pF: 92 kHz).** The bandgap's own rejection is
   21..33 dB at 1 MHz (its datasheet); times the gain 18/11 (+4.3 dB) it alone would leave 17..29 dB at
   the output. The pole takes 20.7 dB more off at 1 MHz and costs 4.6 x 1.73 us = 8 us of start-up.

And three that keep the block working everywhere:

4. **The divider is high_po, not xhigh_po.** The kit's xhigh_po body resistance has a voltage
   coefficient, R x (1.1228 - 0.1228 sqrt(1 + (1.304 V/leff)^2)), which turns negative above ~70 V
   across a 10 um unit: with an xhigh_po divider of 18 short units ngspice's operating point landed
   on fb = +-272 V (a non-physical solution) at 15..20 % of the full grid's points. high_po has no
   voltage coefficient in the kit model; a 2.0 um width (not one of the 0.35..5.73 um standard widths)
   extracts as the generic `sky130_fd_pr__res_high_po` (w, l), which the reduced library holds.
5. **The sense pin vsns** (the divider's top, tied to vout at the load): the Kelvin connection keeps
   the output strap's IR drop inside the loop, and it is the wire the loop benches break.
6. **The wake-up devices MSPa/b, MSN, MNU** (section 9): without them, at power-up with no load, the
   cascode MNC2 dumped the pass gate's charge into Cc as the bias came up, and the output overshot to
   2.86 V.

## 1. Kit numbers used

| quantity | value | source |
|---|---|---|
| nfet 20/2 Vgs at 4 uA | 0.85 V tt/27, 0.76 ss/125, 0.95 ss/-40, 0.98 fs/-40, 0.71 ff/125 | scratch op |
| pfet 50/2 Vsg at 4 uA | 1.07 V tt/27, 0.95 ss/125, 1.23 ss/-40, 1.27 sf/-40, 0.86 ff/125 | scratch op |
| pfet 400/1 Vsg at 2 mA / 40 uA | 1.48 / 1.04 V tt, 1.59 / 1.21 ss/-40, 1.63 / 1.25 sf/-40 | scratch op |
| pfet / nfet k', Vth (W/L 10/1, tt 27 C) | 45 / 93.5 uA/V2, 0.98 / 0.74 V | bandgap hand-sizing 1 |
| mismatch per device, per sqrt(W L / um2) | pfet Vth 12 mV, nfet 8.2 mV; high_po body 2.06 %; poly head 6.3 % / sqrt(w) | models_global.spice |
| xhigh_po | 2000 ohm/sq body on w - 0.056 um, heads 188.2 / (weff + 1.41) ohm each | bandgap hand-sizing 1 |
| high_po | 325 ohm/sq body on l + 0.247 um, one head 345.8 / (w + 0.156) ohm; tc1 0.51e-3 /K (cancels in the ratio) | models_cut (kit) |
| MIM cap_mim_m3_1 | 2.06 fF/um2 (hh 2.34, ll 1.80) | kit-numbers-p2 |
| metal current density (Tj 90 C) | 2.8 mA/um met1/met2, 6.8 mA/um met3/met4 | hand-analysis 11 |
| bandgap output | 1.2216 V tt/27/3.3; 1.215..1.23 V over the full grid; 3 sigma 12..14 mV; PSRR 63..68 dB at 10 kHz, 21..33 dB at 1 MHz | blocks/bandgap/datasheet.md |

## 2. The loads designed against

* **DC: 0 and 2 mA sourced** (`reg.load`): the receivers' bias is uA, 2 mA covers the lines' charge
  current at Data -> Idle (hand-analysis 12). The bench load is a current sink that fades out below
  0.1 V (`i = ILOAD tanh(v/0.05)`): the same 2 mA at 2 V, but no sweep step is pulled below ground.
* **Capacitance on the output (CL, beside the on-chip 20 pF):** 2 pF in Data (the idle switches off:
  their drains) and 25 pF in Idle (each line's 10 pF of pads and receiver inputs to ground through
  its idle switch, plus the switches; the bus's 100 pF sits between the lines and carries only the
  difference, which the two equal switches do not pass to the reference). The benches take the Idle
  capacitance: in the first full-grid run, which had both, the Data one gave the larger phase margin
  at all 81 points (at least 68.5 deg at 0 mA and 80.9 deg at 2 mA, against 54.6 and 78.6 deg), the
  same loop gain, and the supply rejection within 0.03 dB (short grid).
  Beyond the design load (scratch runs of the loop bench at 0 mA): with 50 pF on the bus side the
  phase margin is 59.2 deg at tt/27/3.3, 58.6 at ss_rh/125/2.97 and 44.5 at sf_rl/125/3.63 (the full
  grid's worst corner, 54.6 deg with 25 pF); with 100 pF, 47.4, 47.0 and 33.8 deg. The bus side may
  therefore hold about twice the design load before the worst corner drops under 45 deg.
* **Load step (the step bench):** the bus returning from Data to Idle: lines BP/BM at the Data common
  mode CMD +- 0.65 V (1.7 and 2.2 V: section 11's 1.71..2.21 V) through the bridge (10 ohm), then at
  T0 both idle switches (30 ohm: section 11's 2..3 ns settling of 100 pF through 40 || 2 R_idle) tie
  them to vout; the 100 pF and 40 ohm between the lines and 10 pF on each line are then on the output.

## 3. Output voltage and divider

    vout = vref (1 + R1/R2) = 1.2216 V x 18/11 = 1.9990 V (tt/27/3.3)

R1 = 7, R2 = 11 units of high_po 2.0 x 21 um: 325 x 21.247/1.999 + 345.8/2.155 = 3454 + 160 = 3615 ohm;
65.1 kohm in all, 30.7 uA at 2 V, the pass device's current at no load. Like units: the +-15 % sheet
corner and the temperature coefficient cancel in the ratio.

Grid estimate: the bandgap's 1.215..1.23 V x 1.636 = 1.988..2.012 V; the amplifier's systematic offset
(section 8) adds -1..+2 mV. Row 1.9..2.1 V. Measured: 1.992..2.0005 V (short grid).

## 4. Bias

    I = (vbg - Vgs(MNB)) / RB,  RB = 2 x (2000 x 39.94/1.354 + 136) = 118.3 kohm
    tt: (1.222 - 0.958) / 118.3 k = 2.23 uA (measured 2.23 uA); over the grid Vgs = 0.75..1.0 V: 1.5..3.9 uA

A threshold-referenced current would need its own start-up; this one needs none (it follows vbg)
and its rise with temperature (Vth falls ~1 mV/K) roughly holds the weak-inversion gm = I/(n VT)
constant. Units (pfet 4/4 per finger, one row): MPB diode, MPT 4 units (tail 8.5 uA), MPN and MPK
one each into the nfet diodes MNN (4/4: the sinks' line) and MNK (1/8: the cascodes' line,
ncas = 1.47 V, f1/f2 at 0.42 V: MNF1/2 in saturation by 0.23 V at tt, 0.2 V at ss/-40/2.97).

## 5. Error amplifier and loop gain

Pair MP1/MP2 40/2 (nf 4, 4.2 uA each, bodies on the tail node t): gm1 = 59 uS (moderate inversion,
gm/I = 14 /V). Sinks MNF1/2 24/4 (6 units, 14.1 uA each), cascodes MNC1/2 10/1 (9.9 uA each), mirror
MP3/MP4 16/8. The output resistance at `a` is MP4's: gds 0.116 uS against the cascoded side's
gm_C/gds_C / (gds_F + gds_MP2) = 419 x 0.67 Mohm = 280 Mohm, so R_A = 8.6 Mohm and

    A1 = gm1 R_A = 59 uS x 8.6 Mohm = 507 (54 dB)

Pass stage at 0 mA (31 uA, the divider): gm_p = 0.52 mS, gds_p = 2.7 uS, Rout = 1/(2.7 uS + 1/65 k) =
55 kohm: gm_p Rout = 29 (29 dB). beta = 11/18 (-4.3 dB).

    T0 = 54 + 29 - 4.3 = 78.9 dB (tt, 0 mA)      measured 78.77 dB (loop bench, Middlebrook)

At 2 mA gm_p rises and ro_p falls about together (measured 78.7 dB). The lowest: ss_rh/125 C/2.97 V,
2 mA, 70.8 dB (MP4's and the pair's gm fall with the hot ss devices); row >= 60 dB (paper 000: 68.7).
An earlier sizing with a 200/0.5 pass device and a 4 uA tail gave 61.8 dB at ss_rh/125: L = 1 um
(ro_p x 2.5) and the tail at 8 uA (gm1 x 2) took the +9 dB.

## 6. Stability

With the current-buffer compensation the dominant pole is at `a`, multiplied as by Miller; the
crossover is

    UGF = beta gm1 / Cc = 0.611 x 59 uS / 2.0 pF = 18 Mrad/s = 2.9 MHz     measured 2.84 MHz (tt, 0 mA)

The output pole is split upward to about gm_p Cc / (C_A (Cc + CL_total)), C_A ~ 0.8 pF (MPP's gate,
MP4, MNC2): at 0 mA with 20 + 25 + 2 pF: 0.52 mS x 2 pF / (0.8 pF x 47 pF) = 28 Mrad/s (4.4 MHz),
PM ~ 90 - atan(2.9/4.4) = 57 deg (measured 65.7..67.5 deg); with 20 + 2 pF, ~72 deg (measured 75..76);
at 2 mA gm_p is 30x larger and the pole far away: 81..85 deg measured. The light load and the Idle
capacitance are the hard case, as hand-analysis 12 says. The feedback current through MNC2 has no
feed-forward path to the output: no right-half-plane zero.

**Planted fault `compensation_removed`** (Cc removed): the poles at `a` (1/(8.6 Mohm x 0.8 pF) = 23 kHz)
and at the output (1/(55 kohm x 45 pF) = 64 kHz) both sit two decades under the crossover; measured
PM -15..-25 deg at tt (the loop bench finds the unstable equilibrium by Newton: loop.spice), so
reg_pm_light (and reg_pm_heavy) fail.

## 7. Supply rejection

* 10 kHz: the loop gain there is UGF/10 kHz = 290 (49 dB) on top of the direct path's own attenuation
  (`a` follows vdd); the bandgap adds its 63..68 dB less 4.3 dB. Estimate 50..60 dB; measured
  56.1..61.8 dB (row >= 40).
* 1 MHz: the loop gives only UGF/1 MHz = 2.9 (9 dB), but the pass device's gate-source voltage does
  not see the supply (choice 1): the supply reaches the output through the pass device's output
  conductance and its drain-gate capacitance against the loop-lowered output impedance; the bandgap's
  ripple comes in filtered (choice 3: 21..33 dB + 20.7 dB - 4.3 dB = 37..49 dB). Measured 31.6..40.1 dB
  (row >= 20).
* The Data capacitance (2 pF) gave the same figures within 0.03 dB at every short-grid point
  (schematic): the rows are measured with the Idle capacitance, where the reference drives the bus.
* The ac benches' operating point is found at reltol 1e-5: at the default 1e-3 two runs of one point
  landed 0.2 mV apart in the bandgap's output and the 10 kHz figure moved by 0.25 dB (loop.spice).

## 8. Line, load, quiescent current

* **Line** (2.97 -> 3.63 V at 2 mA): the bandgap's line (0.10..0.16 mV, its datasheet) x 1.636 = 0.16..0.26
  mV, plus the regulator's own DC rejection (-75 dB x 0.66 V = 0.1 mV). Measured 0.16..0.29 mV (row
  <= 15 mV).
* **Load** (0 -> 2 mA): not the loop gain (Rout/(1 + T) = 55 kohm / 8700 = 6 ohm: 13 uV) but the
  amplifier's systematic offset: `a` moves 0.65 V (2.24 -> 1.58 V at tt) while MP3's drain y stays, so
  MP4 carries gds x 0.65 V = 75 nA more than MP3: 75 nA / gm1 = 1.3 mV at the input, x 1.636 = 2.1 mV.
  Measured 1.6..2.8 mV (row <= 10 mV). Longer MP3/MP4 or a cascoded mirror would cut it; not needed.
* **Iq** (0 mA, without the bandgap): MPB 2.2 + MPT 8.5 + MPN 2.3 + MPK 2.3 + MP3 9.9 + MP4 9.9 +
  MSPa/b 0.8 + the pass device's 30.7 (the divider) = 66.6 uA at tt; measured 62.9..73.3 uA (row <= 200;
  hand-analysis 12 planned 50 + 20 uA).

## 9. Start-up

Nothing runs before vbg: the bias, the amplifier and the output start with the bandgap (which starts
at vdd = 2.7 V, 8.4 us into the 10 us ramp at tt), and vref follows through the 1.73 us filter (2.3 us
at the _rh corner: R +15 %, C +14 %). 1 % of the final value is 4.6 time constants after the bandgap
settles:

    tstart ~ 8.4 us + 1 us (the bandgap's own overshoot) + 4.6 x 1.73 us = 17.4 us (tt)

Measured (from the ramp's start, t = 0; the row's "VDD ramp ... to the output within 1 %", taken from
the start, not from the ramp's end): 16.5 us tt, 20.3 us ss_rh/125/2.97, 13.7 us ff_rl/-40/3.63 (row <= 30).
The same at 0 mA within 20 ns (short grid), without overshoot.

The wake-up devices: in the first version, the output overshot to 2.86 V at power-up with no load. As
the bias came up, MNF2 and MNC2 woke with f2 at 0 V and Cc uncharged: MNC2 sank the pass gate's charge
into Cc, `a` fell from 2.35 to 1.3 V in 40 ns, the pass device opened fully, the output rose at
16 V/us, its current through Cc pushed f2 above the pair's tail (MP2's drain junction lifted t, MP1
then fed f1 and switched the mirror off), and nothing pulled `a` back up until the mirror woke
0.3 us later. Now, while no bias flows, MSPa/b (two 0.42/20 pfets, 0.2..1 uA) hold `su` high and
MNU holds f2 at su - Vth; when the bias rises, MSN (8/2: 4 units of MNN, >= 4 uA at every corner)
pulls `su` to ~10 mV and MNU is off for good (gate 0.4 V under its source). MNC2 then cannot take
charge from `a` until MNF2 has pulled f2 (through Cc) down to its operating point, by which time the
mirror holds `a` high; the output then follows vref up. A first sizing (one 0.42/20 pull-up, MSN 2/2)
let MSP win at ff_rl/-40/3.63 (3 uA against MSN's 1.5 uA): `su` stayed high, MNU fed f2 and a second,
latched-off state (vout = 0) was the operating point there; the check's operating point found it.

## 10. Load step (reported, no row)

Charge sharing at the switch-over: the lines' 20 pF at CMD meet Co + 2 pF (22 pF) at 2.0 V:

    CMD 1.7 V: 0.3 V x 20/42 = 143 mV down      measured under 129..142 mV (tt, ss_rh)
    CMD 2.2 V: 0.2 V x 20/42 = 95 mV up         measured over 92..95 mV

then the loop answers: at 1.7 V the pass device sources ~1 mA for ~20 ns and the output overshoots
79..117 mV before it settles within 1 % in 55..280 ns; at 2.2 V only the divider's 31 uA (0 mA load)
or the load (2 mA) take the extra charge away: 0.095 V x 42 pF / 31 uA = 130 ns, settled in 240..260 ns
(0 mA), 55..70 ns (2 mA). Full grid: `full-grid.txt` has no report rows; the datasheet lists the range.

## 11. Monte Carlo (reg_vout_3sigma)

| source | sigma, input-referred | at the output (x 1.636) |
|---|---|---|
| pair MP1/MP2 (40 x 2 um each) | 12/sqrt(80) x sqrt 2 = 1.9 mV | 3.1 mV |
| sinks MNF1/MNF2 (24 x 4 um each), x gm_F/gm1 = 2.0 | 8.2/sqrt(96) x sqrt 2 x 2.0 = 2.4 mV | 3.9 mV |
| mirror MP3/MP4 (16 x 8 um each), x gm_P/gm1 = 0.57 | 12/sqrt(128) x sqrt 2 x 0.57 = 0.9 mV | 1.4 mV |
| divider ratio (7 and 11 units, 0.37 % each: body 2.06 %/sqrt(42), head) | - | 0.37 % x sqrt(1/7 + 1/11) x 0.389 x 2 V = 1.4 mV |
| regulator, in all | | 5.4 mV |
| bandgap (sigma 3.4 mV, its mc bench at tt) | | 5.6 mV |
| total | | 7.8 mV: 3 sigma 23 mV |

Measured (30 samples, tt, seed 4242): sigma(vout) 8.3 mV, 3 sigma 25.0 mV (95 % interval 19.8..33.4);
the bench prints vbg beside vout: sigma(vbg x 18/11) = 5.6 mV, sigma(vout - vbg x 18/11) = 5.2 mV (the
regulator's own, estimated 5.4 mV). Row <= 60 mV. The sinks are the largest own term; L = 8 um would
halve it if the row ever tightened.

## 12. Area

MIM: Co 2 x 70 x 70 + Cc 31 x 31 + Cf 45 x 45 = 12 800 um2, on metal3/metal4 over the transistor rows;
the pass device 200/1 in 10 fingers, the amplifier's matched groups, 20 divider units and the RB/RF
chains (6 xhigh_po units of 40..70 um). Hand estimate ~25 000 um2 (row <= 50 000). The layout
(`layout.tcl`, another helper's) measured 23 727 um2 in its first sign-off.

## 13. Benches and cross-checks

| figure | first measurement (bench) | second (cross-check bench, decoder) | agreement measured (sch and pex, tt and ss_rh) |
|---|---|---|---|
| reg_vout, reg_iq | dc: power-up states (optran at reltol 1e-5, each condition apart); iq: a supply sweep's end | xtran: held plateaus of one transient (xmean) | 0.3..5 uV; < 0.1 nA (extracted: 9.5 nA at tt) |
| reg_load, reg_line | dc: two power-up states | xtran: two held plateaus (xlevels) | 1.0..4.9 uV; 0.001..9.8 uV |
| reg_loop_gain, reg_pm_* | loop: Middlebrook, current into vout, 40 pts/dec, ngspice | xloop: current into vsns, T = (b - a)/(1 + a - b) in Tcl, 20 pts/dec | <= 0.007 dB, <= 0.02 deg |
| reg_psrr_10k, _1m | psrr: ac analysis | xpsrr: 50 mV supply sine, one-bin Fourier in Tcl | 0.004..0.025 dB |
| reg_tstart | startup: last sample outside 1 % of the DC point (a power-up state) | xstart: Tcl settling finder (xsettle) | 4..9 ns |
| reg_vout_3sigma | mc: power-up states (reltol 1e-5), 30 samples | xmc: ends of supply sweeps, the same 5 seeds | <= 10 uV printed (extracted: 0.01..9.3 uV, 15 samples; issue 40) |
| step_over/_under/_settle (reports) | step: ngspice vectors, 2 ns steps | xstep: 1 ns steps, reltol 1e-5, Tcl (xpeak, xsettle) | 0.02..1.6 mV; 0.1..1.6 ns |

Each declaration's `-why` holds its tolerance budget; all 54 planted errors (factor 2, half, sign, a
swapped result) make their cross-check fail (scratch replay of tests/crosscheck.test's planting on the
stored results).

Operating points. This circuit (with the bandgap) is hard on ngspice's DC solver: Newton from the
all-zero guess needs gmin stepping at most grid points, and with the kit's xhigh_po voltage
coefficient it now and then lands on non-physical states (vref at -4e8 V through the xhigh_po filter
chain, vout 3.1 V: 2 of the 162 full-grid points in a scratch scan); and Newton's stopping rule
(reltol 1e-3 on the last update) is loose in these high-gain loops: ends of supply sweeps put the
bandgap's output 3.7 mV off at fs_rl/-40/2.97, and two sweeps (one per load) 3.4 mV apart, which
made a 7.96 mV load figure out of 1.89 mV (first full-grid run). So: the ac benches (loop, psrr,
xloop) take Newton at reltol 1e-5 with `rshunt` 1 pA/V (Newton finds the equilibrium of an unstable
loop too: the planted fault) and fall back to a power-up (`optran`) when that does not regulate;
the DC voltage figures (dc, mc, startup's final value) are the states of power-ups (optran: every
source ramped over 10 us, the state at 60 us; reltol 1e-5 in dc and mc, 1e-4 in startup, whose 1 %
band does not feel it), which agree with held transient levels to a few uV. optran hands back the
transient's last time point, with no DC Newton solution after it, so the state is known to that
point's Newton stop, reltol x 2 V: at 1e-4 (0.2 mV) the extracted states moved with the netlist's
element order (3.6..3.8 uV either side of the converged state, 5 extractions; the vout_mc
cross-check's two methods 0.19 mV apart on one sample in a CI run, issue 40); at 1e-5 they stay
within 0.1 uV (scratch, tt). The supply current comes from a sweep's end, since at a power-up's state ngspice reports
the sources' currents 6.5 uA high (73.1 against 66.6 uA at tt). Every operating point is held
against vout = vbg x 18/11 within 10 mV (and the bandgap's output against the first point's): a
state elsewhere is an error, never a figure.

## 14. Rows: estimate against limit and measurement

| row | limit | hand estimate | measured, short grid (worst) |
|---|---|---|---|
| reg_vout | 1.9..2.1 V | 1.988..2.012 V | 1.992..2.0005 V |
| reg_vout_3sigma | <= 60 mV | 23 mV | 25.0 mV (tt, 30 samples) |
| reg_line | <= 15 mV | 0.26..0.36 mV | 0.29 mV |
| reg_load | <= 10 mV | 2.1 mV | 2.77 mV (ss_rh/125/2.97) |
| reg_loop_gain | >= 60 dB | 79 dB (tt) | 70.8 dB (ss_rh/125/2.97, 2 mA) |
| reg_pm_light | >= 45 deg | 57 deg (Idle), 72 deg (Data) | 65.7 deg (ff_rl/-40/3.63, Idle) |
| reg_pm_heavy | >= 45 deg | ~85 deg | 80.9 deg (ff_rl/-40/3.63, Idle) |
| reg_psrr_10k | >= 40 dB | 50..60 dB | 56.1 dB (ss_rh/125/2.97) |
| reg_psrr_1m | >= 20 dB | > 30 dB | 31.6 dB (ss_rh/125/2.97) |
| reg_tstart | <= 30 us | 17.4 us (tt) | 20.3 us (ss_rh/125/2.97) |
| reg_iq | <= 200 uA | 67 uA | 73.3 uA (ff_rl/-40/3.63) |
| area_reg | <= 50 000 um2 | ~25 000 um2 | 23 727 um2 (layout, first sign-off) |

Full grid (81 points, Monte Carlo 200 samples at the short grid's three points): `full-grid.txt`.
