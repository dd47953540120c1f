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

Comparator 1 compares BP − S with BM, comparator 2 compares BP with BM − S: both lines are shifted
**down** by S. Per line a Vgs/R loop sinks a current from the line through Rsh (`slice_shift`):

    MNa (nfet w=4 l=4, 2 uA from the pfet copy MPc w=2 l=2 of pb): gate on e, so e = Vgs(MNa)
    MNs (nfet w=10 l=1): gate on MNa's drain g, source on e, drain on the shifted node
    Rs = 4 x xhigh_po w=1.41 l=16.2 from e to ground; Rsh = xhigh_po w=1.41 l=14.9 line -> shifted node

If e rises, MNa pulls g down and MNs carries less: the loop holds e at Vgs(MNa), so MNs sinks
Ish = Vgs(MNa)/Rs from the line and

    S = Ish · Rsh = Vgs(MNa) · Rsh/Rs

a ratio of like resistors (same width, 16.2 and 14.9 um pieces: process and temperature of the sheet
cancel; mismatch 4.64 %/sqrt(1.41·14.9) = 1.0 % for Rsh and 0.6 % for the four pieces of Rs) times
one Vgs. tt: e = Vgs(MNa) ≈ 1.0 V in place (0.97 V for the diode alone at 2 uA), Rs = 4 × 23.9 kΩ
≈ 96 kΩ and Rsh = 22.0 kΩ (1.467 kΩ/um + heads), so Ish ≈ 10.5 uA and S ≈ 1.0 · 22.0/95.7 ≈ 230 mV.

Why a loop per line and not a copy of the bias current (the first design, sessions 1-3): a copy
of the bias current through three mirrors (bias XMP6 against XMP1, slice MN0/MN1, MP0/XMP) carries
each mirror's mismatch, 2·σVth/Vov per pair at 10 uA and low overdrive, ≈ 4.5 % of S in all (§2b).
In the loop the bias current only sets MNa's current density: a 3 % error of it moves Vgs(MNa) by
about (Vov/2)·3 % ≈ 2 mV of 970 mV. What is left is MNa's own Vth mismatch (8.2 mV·um/4 um =
2.1 mV, 0.2 % of Vgs) and the resistor ratio (≈ 1.2 %): σ(S) ≈ 1.2 % ≈ 3 mV.
MNs sits inside the loop: its Vth and its drain voltage (the bus line) do not move the current.

Window edges seen at the bench, with the comparator hysteresis h (comp_a: ≈ 35..50 mV):

    udata1 = +(S + h/2),  udata0 = −(S + h/2),  idle_window = S − h/2

Corners: Vgs(MNa) at 2 uA spans 0.85 V (sf/125) to 1.09 V (fs/−40) (one-off deck, diode w=4 l=4),
so S spans ≈ 196..258 mV; with the hysteresis the nominal window spans ≈ 170 mV (release at
sf/125) to ≈ 270 mV (trip at fs/−40), the full-grid figures. Rs (l = 16.2 um per piece) puts the two
margins to 150 and 300 mV about level. A density near the nfet's zero-temperature-coefficient point
(≈ 10 uA per square, tried) does not narrow this: the spread is the nfet Vth corner (fs against
sf), not temperature, and e would sit 0.25 V higher (less headroom for MNs).

Headroom: MNs needs its drain (BM − S) above e: at CM 2 V, BM − S ≈ 1.65 V against e ≈ 1.0 V. At a
low common mode MNs drops into triode; at the limit the loop gives S = BM·Rsh/(Rs + Rsh) (≈ 0.23 V at
BM = 1.5 V): S follows the line rather than collapsing. Measured S at CM 1.5 V is within 2 mV of
S at CM 2 V at every corner above. Each line gives Ish ≈ 10 uA to the slice, negligible against
the 40 Ω load. The shifted node is an RC of Rsh (22 kΩ) and the comparator input (~40 fF) + MNs
drain (~10 fF): τ ≈ 1.1 ns, only on the idle comparators.

### 2b. The window under mismatch at the extreme corners

The full run holds the window Monte Carlo at ss/125/2.97 and ff/−40/3.63 as well as tt
(`-fullgrid short`, 200 samples), where the corner shift and the mismatch add. With the first
design (pfet copy of the bias current pushed up through Rsh) it crossed 300 mV at ff/−40/3.63
(udata1 306.2 mV, udata0 −311.2 mV; session 3). Why, and what the loop changes, from one-off decks
(`*_mm` corners, 40 samples, BP = BM = 2 V, S read at the shifted node):

| shift circuit | corner | S mean | S sigma |
|---|---|---|---|
| first design: pfet copy (w=10 l=2) of the bias current, pushed up | ff/−40/3.63 | 256.4 mV | 11.7 mV |
| | ss/125/2.97 | 203.8 mV | 7.5 mV |
| | sf/125/2.97 | 182.5 mV | 7.1 mV |
| Vgs/R loop per line (as built) | ff/−40/3.63 | 241.1 mV | 2.3 mV |
| | fs/−40/3.63 | 257.9 mV | 2.4 mV |
| | ss/125/2.97 | 216.0 mV | 2.2 mV |
| | sf/125/2.97 | 195.8 mV | 2.0 mV |
| | tt/27/3.3 | 231.4 mV | 2.3 mV |

Other shifts measured on the way (session 3, tt_mm): an nfet sink copy of the bias current, w=10
l=2: σ 9.0 mV; w=40 l=8: 6.7 mV; fed by an ideal 10 uA: 4.3 mV. The mirrors' mismatch, bias block
included, was the cause; the loop takes it out without changing the bias block (the comparators'
full grids stand).

Budget: the comparator offset (4.4 mV σ, datacomp Monte Carlo) now dominates the window's spread;
with S at ≈ 2.3 mV the edge σ is ≈ 5..6.5 mV (window Monte Carlo, tt). The nominal window spans
≈ 172..269 mV over the 45 PVT points, which leaves ≈ 22..31 mV to each limit, ≥ 3.4 σ at its
worst corner: the full-grid Monte Carlo in the datasheet is the measurement.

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
      Id = nfet w=6 l=2 copy of the 10 uA nfet diode: 6 uA   (4 uA, w=4, until issue 19: see below)
      Ic = pfet w=6 l=2 copy of the pfet diode:        6 uA
      Schmitt (6T, nfets w=4, pfets w=1, feedback w=1): VH ≈ 1.51 V (vc rising), VL ≈ 0.97 V (vc falling)
      at tt/3.3 V; ss/125/2.97: 1.39 / 0.88 V; ff/−40/3.63: 1.58 / 1.04 V (transient with ideal act).

### Reaction times (hand numbers)

Activity (Idle → data): vc starts at VDD, stage 1 reacts within a gate delay:

(The hand numbers below are those of the first design, Id = Ic = 4 uA; with 6 uA the stage-2 terms
are 2/3 of them.)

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

### The resistor corners (issue 19): Id/Ic from 4 to 6 uA
Every current of the slice is a copy of the bias block's Vgs/R: with the kit's resistor corners
(xhigh_po 2000 +- 300 ohm/sq) it moves by -12 / +17 % (tests/models.test: the xhigh_po current 0.88x
at rh, 1.17x at rl), so both reaction times move by +14 / -15 % on top of the transistor corner,
the temperature and VDD (t_act ~ C (VDD - VL)/Id: VDD alone gives +-14 %). Measured with Id = Ic = 4 uA
(the react benches, build/scratch/exp_sf, session 7):

| condition | t_act sch | t_act extracted | t_idle sch | t_idle extracted |
|---|---|---|---|---|
| sf_rh/125/3.63 (hrhc) | 402 ns | **476 ns** (limit 450) | 257 ns | **425 ns** (limit 400) |
| sf_rl/-40/2.97 (lrlc) | 203 ns | 233 ns | 136 ns | 203 ns |

The extracted slice is 15-18 % slower on t_act (the wiring on vc) and 50-60 % slower on t_idle
(the wiring on stage 1's v1, ~60 fF of MOS capacitor charged by 1 uA). The spread, 203..476 ns
(2.35x), fits the 100..450 ns window (4.5x) once it is centred: Id = Ic = 6 uA (w=6, x1.5) moves the
stage-2 part by 1/1.5 and leaves stage 1's glitch rejection (t1) alone. Measured with 6 uA:

| condition | t_act sch | t_act extracted | t_idle sch | t_idle extracted |
|---|---|---|---|---|
| sf_rh/125/3.63 (hrhc) | 274 ns | 327 ns | 207 ns | 357 ns |
| ss_rh/125/3.63 (hrhc) | 239 ns | 289 ns | 201 ns | 349 ns |
| fs_rl/-40/2.97 (lrlc) | 119 ns | 138 ns | 109 ns | 172 ns |
| ff_rl/-40/2.97 (lrlc) | 125 ns | 150 ns | 105 ns | 165 ns |

t_act now spans 119..331 ns (limits 100..450: 19 ns above the minimum at schematic fs_rl/-40/2.97,
119 ns below the maximum extracted), t_idle 105..357 ns (50..400). The two rows pull opposite ways
(a larger Id shortens t_act towards its 100 ns floor; a smaller Ic lengthens t_idle towards its
400 ns ceiling): 6 uA leaves 19 and 43 ns. By hand, 5.4 uA (stage 2 as 1/I) would give ~130 ns
and ~375 ns, 7 uA ~105 ns and ~335 ns: 6 uA is near the even split. The full grid (full-grid.txt)
holds every point.

### Glitch margin
Stage 1 rejects idle pulses up to t1 (52 ns tt; with the bias current +20 % at ff/−40 and C1
−10 %, ≥ 40 ns at the corners) — 2–3× the longest window pass at 40 Mbit/s/18.75 ns edges. Inside data
there is no idle pulse longer than one bit edge unless the bus really goes idle.

## 5. Supply current (hand estimate)

| branch | current |
|---|---|
| bias block (core 10 uA ×2 + 4 outputs) | ~60 uA |
| 3 comparators (comp_a: 80 uA tail + mirrors + buffers, since session 6; 40 uA before) | ~3 × 200 uA |
| slice_ibias (10 uA diode + 10 uA pfet diode) | 10 uA |
| level shift: 2 × 2 uA from VDD (MPc); the 2 × 10 uA sink current comes from BP/BM | 4 uA |
| filter (Ic/Id 6 uA, I1 1 uA, lp pull-up ~1 uA) | ~8 uA |
| logic switching at 40 Mbit/s (C·V·f: ~0.2 pF · 3.3 V · 20 MHz) | ~15 uA |

≈ 0.7 mA; row `idd_slice` limit 2 mA. Measured by the `prbs` bench at 40 Mbit/s: 0.70 mA schematic,
0.72 mA extracted at tt (0.40 / 0.43 mA with the 40 uA comparator tails; comp_a hand-sizing section 10
says why they were doubled).

## 6. Measured (flow, schematic level)

See `datasheet.md` once the flow generates it; numbers from the short grid are in the report of
the session that wrote this file.
