# slice — hand sizing

Receiver slice: three comparators on BP/BM, a resistive level shift for the two idle-window
comparators, an idle glitch filter (MOS capacitor + current-starved charge/discharge + Schmitt
trigger), a low-power-idle detector and the Rdata/Ridle logic. Rows answered: `udata1`, `udata0`,
`idle_window`, `t_idle_react_10/40`, `t_act_react_10/40`, `lp_idle`, `idd_slice`, `bit_errors`
(and the slice's share of `tpd_*`).

Kit numbers used below (SKY130, `combined` models, read from the model cards or measured with small
ngspice decks in `build/slice/`):

| quantity | value | source |
|---|---|---|
| g5v0d10v5 nfet / pfet `toxe` | 11.6 nm / 11.75 nm | `models_fet.spice` |
| Cox = 3.9·ε0/toxe | 2.98 fF/um² (nfet) | computed |
| source-drain-tied nfet, 10x10 um, C(Vg) | 131 fF at 0 V, 194 fF at 0.4 V, 251 fF at 0.6 V, 274 fF at 0.8 V, 286 fF at 1.4 V, 291 fF at 3.0 V | AC at 1 MHz, tt/27 °C |
| → inversion capacitance | 2.9 fF/um² above ~0.8 V; ~45 % of it at 0 V | same |
| nfet w=10 l=2, diode at 10 uA | Vgs = 0.98 V | op, tt/27 °C |
| pfet w=10 l=2, diode at 10 uA | Vsg = 1.33 V | op, tt/27 °C |
| xhigh_po sheet | 2000 Ω/sq (rbody), heads 188.2/(w+1.41) Ω each | `models_resistors.spice` |
| xhigh_po w=1.41, l=10 | 14.80 kΩ | op, tt/27 °C |
| xhigh_po tc1 | −2.47e-3 /K in the card; **not applied by ngspice** (R = 14.80 kΩ at 27 °C, 14.78 kΩ at 125 °C, the instance r= expression overrides the model tc) | op at 27/125 °C |
| xhigh_po mismatch | 4.64 % / sqrt(w·l) | `models_global.spice` |
| bias block output (blocks/bias, Vgs/R) | 10.09 uA tt/27/3.3, 9.40 ss/125/2.97, 12.12 ff/−40/3.63, 10.80 ss/−40/2.97, 10.41 ff/125/3.63 | op into 0.6 V |

## 1. Truth table (paper 001 Table 3) and logic

| bus | c0 (uBus>0) | c1 (uBus>+S) | c2 (uBus>−S) | Ridle | Rdata |
|---|---|---|---|---|---|
| Idle (uBus≈0, CM 2 V) | x | 0 | 1 | 1 | 1 (forced) |
| Idle_LP (BP=BM=0) | x | x | x | 1 (lp gate) | 1 (forced) |
| Data_1 | 1 | 1 | 1 | 0 | 1 |
| Data_0 | 0 | 0 | 0 | 0 | 0 |

* `idraw = NOR(c1, !c2)` (idle window), `act = NOR(idraw, lp)` (activity, gated off in LP idle).
* Filter → `sb` (low = idle). `Ridle = !sb`, `Rdata = NAND(!c0, sb) = c0 | Ridle`.
* Data path after comparator 0: inverter (n2/p4) + NAND2 (n4 series / p4): two HV gate delays,
  ≈0.3–0.5 ns each into 20 fF, rise/fall balanced by the 2:1 / 1:1 pfet:nfet ratios (within the
  1 ns the table keeps for the Rdata logic in `tpd_mismatch_*`).

## 2. Level shift: the window edges

Comparator 1 compares BP with BM+S, comparator 2 compares BP+S with BM. The shift is a pfet copy of
the bias current pushed through an xhigh_po resistor into the bus line:

    S = Ish · Rsh,   Ish = 10 uA (pfet w=10 l=2, mirror of the bias block current via slice_ibias)
    Rsh: xhigh_po w=1.41 l=14.9  →  14.80 kΩ·14.9/10 ≈ 22.0 kΩ (+ heads)  →  S ≈ 220 mV at 10 uA

The bias current is Vgs/R1 on the same resistor type (blocks/bias), so

    S = Vgs(MN1) · Rsh/R1

a resistor ratio (process and temperature of R cancel, mismatch 4.64 %/sqrt(1.41·14.9) = 1.0 %
per resistor) times a Vgs. The Vgs spread is what moves the window: the bias current measured above
spans 9.40..12.12 uA (−7 %..+20 % of tt), so S spans ≈ 205..265 mV.

Window edges seen at the bench, with the comparator hysteresis h (comp_a: ≈ 50 mV):

    udata1 = +(S + h/2),  udata0 = −(S + h/2),  idle_window = S − h/2

tt: 220 + 25 = 245 mV trip, 195 mV release. The worst corners are ff/−40 for the upper limit
(S high, trip ≈ 280 mV) and ss/125 for the lower limit (S low, release ≈ 170 mV); Rsh was set
(l = 14.9 um) to put the two margins (300 − 280 and 170 − 150) about level.
The pfet source needs Vsd ≥ ~0.35 V: its drain sits at BP + S ≤ 2.3 + 0.27 = 2.57 V, so at
VDD = 2.97 V there is 0.4 V left — enough at CM 2 V with ±300 mV lines; a higher common mode or
larger swing would squeeze it (the shift then falls and the window narrows, the safe direction).
Each line takes Ish = 10 uA from the slice (into the bus), negligible against the 40 Ω load.
The shifted node is an RC of Rsh (22 kΩ) and the comparator input (~40 fF) + pfet drain (~15 fF):
τ ≈ 1.2 ns, only on the idle comparators.

### 2b. The window under mismatch at the extreme corners (measured in session 3; not met)

Section 2 budgets the corner spread of S and the hysteresis, but not mismatch. The CI check holds
the window Monte Carlo at tt only; the full run takes it to ss/125/2.97 and ff/-40/3.63
(`-fullgrid short`, 200 samples), where the corner shift and the mismatch add. With the static
(DC) thresholds the window is met at every one of the 45 PVT points without mismatch, but the
200-sample Monte Carlo at ff/-40/3.63 crosses the 300 mV limit (datasheet, full-grid section).

Why, from one-off decks (tt_mm, 40 samples, BP = BM = 2 V, S read as v(bps) - v(bp)):

| shift circuit | S mean | S sigma | sigma of S(P) - S(M) |
|---|---|---|---|
| as built: pfet source (w=10 l=2) pushing 10 uA into Rsh | 218 mV | 9.8 mV (4.5 %) | 5.3 mV |
| nfet sink (w=10 l=2) pulling 10 uA through Rsh, same mirror chain | 220 mV | 9.0 mV | 5.7 mV |
| nfet sink w=20 l=4 (diode MN0 the same) | 220 mV | 7.3 mV | 3.9 mV |
| nfet sink w=40 l=8 | 220 mV | 6.7 mV | 3.3 mV |
| nfet sink w=20 l=4 fed by an ideal 10 uA (bias block left out) | 222 mV | 4.3 mV | 5.0 mV |

- S mismatch dominates the window spread: comparator offset is 4.4 mV sigma (datacomp Monte
  Carlo), S 9.8 mV. Most of S's spread is common to both lines, i.e. it comes from the current the
  slice gets from the bias block (its output mirror XMP6 against XMP1 at low overdrive, and R1):
  about 5.3 mV sigma that no change inside the slice removes.
- The pfet source also loses headroom: at ss/125/2.97 S falls from 202 mV (CM 2.0 V) to 185 mV
  (CM 2.5 V). An nfet sink (shifting the lines down; comparators 1 and 2 swap inputs) keeps S
  within 1 mV from CM 2.0 to 2.5 V at every corner.
- Budget: the window means span 180 mV (iwp at ss/125) to 271 mV (udata1 at ff/-40), so
  150 - 91 = 59 mV are left for +-3.3 sigma over 200 samples: sigma <= 9 mV. As built sigma is
  about 10 mV. The slice-only fix (sink w=40 l=8) gives about 8 mV (sqrt(4.4^2 + 6.7^2)), a margin
  of a few mV at best; a robust fix also needs a better-matched shift current from the bias block
  (larger, degenerated output mirrors), i.e. a change of the bias block that every comparator
  bench uses (their full grids to be re-run), and then the slice layout.

## 3. Low-power idle detector

`lp` is pulled up by a 1.25 uA pfet (w=1 l=4 from pb) and pulled down by two nfets (w=2 l=1) with
their gates on BP and BM. With CM ≥ 1.5 V any line turns its nfet fully on (lp ≈ 0 V); with both
lines at 0 V both are off and lp = VDD. The threshold is about one nfet Vth (0.6..1.0 V over
corners), far from both the data range (lines ≥ 1.4 V) and LP idle (0 V). lp gates the activity flag,
so in LP idle the filter charges and Ridle = 1, Rdata = 1 whatever the comparators do at 0 V input
(comp_a drives its output high there; comparator 1 would otherwise report "activity", because
its shifted input is S above 0 V).

## 4. Glitch filter

### Why two stages
At every data edge uBus passes through the window. At 40 Mbit/s with 18.75 ns edges (ramp
18.75/0.6 = 31.25 ns, longer than the 25 ns bit) the alternating pattern peaks at only ≈ ±0.37 V and
spends ≈ 0.44 V / 38 mV/ns ≈ 12 ns of every 25 ns bit inside the window: the raw idle flag has a
duty of ~50 %. A single charge/discharge integrator would need Id ≫ Ic (a first try with Id = 2·Ic
let vc drift down at only ~0.5 V/us and Ridle never fell within the 1 us burst). Hence:

* **Stage 1, pulse stretcher**: `act` high discharges v1 at once (nfet w=1 l=0.5); `act` low lets a
  pfet copy I1 charge C1. act1 = !v1 stays high until v1 reaches the inverter threshold
  (≈ 1.4 V): hold time

      C1 = nfet w=4 l=5: 20 um² · 2.9 fF/um² = 58 fF above ~0.8 V, ~26 fF at 0 V,
           + inverter gate and drains ≈ 5 fF
      I1 = pfet w=1 l=2 → 1 uA
      Q(0 → 1.4 V) ≈ 0.7 V · 35 fF + 0.7 V · 63 fF ≈ 69 fC  →  t1 = Q/I1 ≈ 69 ns (upper estimate)

  Simulated (ideal act pulses, tt/27 °C, build/slice/f2.sp): idle gaps of 20, 30 and 40 ns are
  rejected, a 60 ns gap passes after 52 ns — t1 = 52 ns. (A first try with C1 = w=2 l=5 gave
  t1 = 29 ns, only 2x the longest window pass; doubled for margin.)

  Idle pulses shorter than t1 (the ≈ 12–15 ns window passes, even with comparator delays
  of a few ns added) never reach stage 2; a real Idle (> 50 ns) passes with t1 of delay.
* **Stage 2, reaction timer**: current-starved inverter on the MOS capacitor.

      C = source-drain-tied nfet w=12 l=12: 144 um² · 2.9 fF/um² = 418 fF (above ~0.8 V),
          ~190 fF at 0 V
      Id = nfet w=4 l=2 copy of the 10 uA nfet diode: 4 uA
      Ic = pfet w=4 l=2 copy of the pfet diode:        4 uA
      Schmitt (6T, nfets w=4, pfets w=1, feedback w=1): VH ≈ 1.51 V (vc rising), VL ≈ 0.97 V (vc falling)
      at tt/3.3 V; ss/125/2.97: 1.39 / 0.88 V; ff/−40/3.63: 1.58 / 1.04 V (transient with ideal act).

### Reaction times (hand numbers)

Activity (Idle → data): vc starts at VDD, stage 1 reacts within a gate delay:

    t_act ≈ C·(VDD − VL)/Id = 418 fF · (3.3 − 0.97) V / 4 uA ≈ 244 ns          (tt)
          ss/125/2.97:  418 fF · (2.97 − 0.88) / (4 uA · 0.94) ≈ 232 ns
          ff/−40/3.63:  418 fF · (3.63 − 1.04) / (4 uA · 1.20) ≈ 226 ns

(The bias current and VDD move together at the fast corner, so the spread is small.) Limits
100..450 ns; the VDD term gives ±14 %, the bias current −7/+20 %.

Idle (data → Idle): vc starts near 0 V (fully discharged during data), stage 1 adds t1:

    Q(0 → VH) ≈ 0.7 V · ~0.3 pF (depletion part) + (VH − 0.7 V) · 418 fF ≈ 0.21 + 0.34 = 0.55 pC
    t_idle ≈ t1 + Q/Ic ≈ 52 ns + 0.55 pC / 4 uA ≈ 52 + 137 ≈ 190 ns                (tt)

Limits 50..400 ns. Both sit near the geometric middle of their ranges, leaving about ×2 in each
direction for corners, the bias spread and VDD.

The comparator delays (few ns) add to both; the benches measure from the bus (|uBus| crossing
300 mV, the widest allowed window edge) to Ridle crossing VDD/2.

### Glitch margin
Stage 1 rejects idle pulses up to t1 (52 ns tt; with the bias current +20 % at ff/−40 and C1
−10 %, ≥ 40 ns at the corners) — 2–3× the longest window pass at 40 Mbit/s/18.75 ns edges. Inside data
there is no idle pulse longer than one bit edge unless the bus really goes idle.

## 5. Supply current (hand estimate)

| branch | current |
|---|---|
| bias block (core 10 uA ×2 + 4 outputs) | ~60 uA |
| 3 comparators (comp_a: 40 uA tail + mirrors + buffers) | ~3 × 150 uA |
| slice_ibias (10 uA diode + 10 uA pfet diode) | 10 uA |
| level shift (2 × 10 uA, leaves through BP/BM) | 20 uA |
| filter (Ic/Id 4 uA, I1 1 uA, lp pull-up ~1 uA) | ~6 uA |
| logic switching at 40 Mbit/s (C·V·f: ~0.2 pF · 3.3 V · 20 MHz) | ~15 uA |

≈ 0.55–0.7 mA; row `idd_slice` limit 2 mA. Measured by the `prbs` bench at 40 Mbit/s.

## 6. Measured (flow, schematic level)

See `datasheet.md` once the flow generates it; numbers from the short grid are in the report of
the session that wrote this file.
