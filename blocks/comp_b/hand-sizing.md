# comp_b -- hand sizing of the clocked regenerative comparator (topology B)

Rows answered: `hysteresis`, `offset_mean`, `offset_3sigma`, `tpd_rise/fall_10/40`,
`tpd_mismatch_10/40`, `idd_comp`, `cmr_low`, `cmr_high`, `area_comp`.

## 1. Topology

```
 inp,inn ─► NMOS pair M1/M2 (8/2, tail 20 uA) ─► pa,pb (triode pfet loads XMR1/2 1/3.5, ~65 kohm)
                 ▲ Ih ~1.7 uA steered by q/qb (XMH1/XMH2) into pb or pa            (hysteresis)
 pa,pb ─► StrongARM latch (XMS0 tail, XMSA/B 2/0.5, XMNA/B and XMPA/B 2/1, 4 reset pfets) ─► xa,xb
 xa,xb ─► equal-load inverters ─► ia,ib ─► NOR SR latch ─► q,qb ─► 2-inverter buffer ─► out
 clk ─► 2 inverters ─► ck (high = evaluate, low = reset)
```

* The continuous-time preamplifier isolates the bus from the latch kickback, gives gain before the
  latch (the latch offset is divided by it) and is where the hysteresis is made.
* The NMOS input pair takes the 1.5..2.5 V bus CM (gates up to 2.65 V at VDD = 2.97 V, which a
  pfet pair could not: it would need its source above VDD). At low-power idle (both lines 0 V) the pair
  is cut off; the hysteresis current still pulls the side of the held decision, so the latch keeps
  re-deciding the same value: the output holds its last state (defined, measured by `idle`).
* Triode pfet loads (gate at vss) instead of xhigh_po resistors: same function (~65 kohm at tt), mismatch
  enters only as dR/R (small, below), less area, and the benches run about 1.5x faster (the kit's
  xhigh_po model is a voltage-dependent behavioural resistor, costly per time step).
* Equal-load inverters on xa/xb: the first netlist hung the NAND SR latch directly on xa/xb. Its
  state-dependent load gave the latch a memory: 60 mV of hysteresis with the hysteresis current off
  (measured, trip points +29/-31 mV). With the inverters the intrinsic hysteresis is < 1 mV, so
  the hysteresis is set by Ih alone.

## 2. Kit numbers (quick ngspice op of single devices, tt, 27 C; decks in build/comp_b/hand/)

| device, bias | number |
|---|---|
| nfet 2/1, Vgs 1.2 V, Vds 1.5 V | Vth 0.82 V, Id 17.9 uA, gm 82 uS, Cgg 3.9 fF (~2 fF/um2) |
| pfet 2/1, Vsg 1.3 V | Vth 0.94 V, Id 5.3 uA, gm 28 uS; k'p ~ 41 uA/V2 (k'n ~ 125 uA/V2) |
| M1 8/2 at 10 uA, source 0.745 V (body effect) | Vth 1.06 V, gm 87 uS, Cgg 33 fF |
| StrongARM input 2/0.5, Vgs 2.8 V | Id 494 uA, gm 300 uS, Cgg 1.7 fF |
| pfet 1/0.5 on (Vsg 3.3, Vsd 1.65) / nfet 1/0.5 on | 135 uA / 324 uA |
| mismatch (kit models_global) | sigma Vth = 8.2 mV um (nfet), 12 mV um (pfet) per device; pair difference x sqrt2 (the kit notes "11.6/sqrt(2)") |

In-circuit operating point (op of comp_b with the real bias block, clk low):

| corner | tail | Ih | gm1 | preamp output V(pa) | load R = (VDD - V(pa))/I | Apre = gm1 R |
|---|---|---|---|---|---|---|
| tt 27 C 3.3 V | 20.2 uA | 1.65 uA | 87.5 uS | 2.65 V | 65 kohm | 5.7 |
| ss 125 C 2.97 V | 19.0 uA | 1.50 uA | 65.4 uS | 1.83 V | 120 kohm | 7.8 |
| ff -40 C 3.63 V | 23.0 uA | 2.04 uA | 117 uS | 3.16 V | 41 kohm | 4.8 |
| sf 125 C 2.97 V | 16.7 uA | 1.63 uA | 62.1 uS | 2.04 V | 111 kohm | 6.9 |
| fs -40 C 3.63 V | 23.1 uA | 1.52 uA | 116 uS | 3.16 V | 41 kohm | 4.8 |

(ibias node 0.93 V at tt.) The load is a triode pfet, R ~ 1/(k'p W/L (VDD - Vthp)): it spreads 3x
over the corners (mobility, Vth and VDD together); the hysteresis does not depend on it (section 4),
the gain and the preamp output CM do.

Bias: diode XMB0 8/1 (Vov ~0.1 V at 10 uA), tail XMT 16/1 (2x, 20 uA, Vdsat ~0.13 V),
Ih source XMH 1.5/1 (1.5/8 x 10 uA = 1.9 uA by ratio; 1.65 uA in the op, narrow-width effect).

## 3. Sampling clock

Delay of one edge = t_pre + t_wait + t_latch + t_SR + t_buf, with t_wait uniform in [0, Tclk):
the edge waits for the next rising clock edge. Deterministic part (hand): preamp tau = R C =
65 kohm x ~15 fF = 1 ns at tt, 1.8 ns at ss (120 kohm) (about 1 tau needed for the latch to see the sign plus the hysteresis
overdrive), StrongARM regeneration C/gm = 5 fF / 0.3 mS ~ 20 ps x ln(VDD/dV) ~ 0.3 ns, SR latch
and two inverters ~0.3 ns: ~1.5-2.5 ns.

* delay: t_det + Tclk <= 30 ns: any clock above ~40 MHz passes. Not the constraint.
* edge mismatch: the worst pairing of a rising edge that arrives just after a sampling instant
  with a falling edge that arrives just before one gives |tpr - tpf| = Tclk + |t_det,r - t_det,f|.
  Row limit 4 ns (1 ns already set aside by the table for layout and Rdata logic). With ~0.3 ns
  rise/fall asymmetry of the deterministic path and ~0.5 ns kept for corners and parasitics:
  Tclk <= 3.2 ns, f >= 312 MHz.
* current: clock-driven charge ~ f x C_sw x VDD with C_sw ~ 40 fF (latch nodes xa xb sa sb st,
  clock buffer, reset gates) = 53 uA at 400 MHz: fine against 500 uA.

Chosen: **400 MHz (Tclk 2.5 ns)**, 10x the 40 Mbit/s bit rate (above the 8x = 320 MHz expectation),
mismatch budget 2.5 + 0.3 = 2.8 ns < 4 ns with 1.2 ns margin. The clock is a pin; the cell holds
its buffer (2 inverters, 0.5/1 and 1/2 um).

Bench consequence: the bench clock is made asynchronous to the data (period tbit/(n + 1/8),
n = round(tbit/2.5 ns)), so the 8 edges of tests/cases/alternating.pat meet the clock at 8 phases
spread over one period (rising edges at phases 0, 2/8, 4/8, 6/8, falling at the odd eighths; the
bench clock starts 8 periods before the first edge to save CPU). The worst pairing therefore
samples 7/8 of the period: the true bound is the measured tpd_mismatch + Tclk/8 (~0.3 ns). tpd_rise / tpd_fall are the worst edge of
each polarity; tpd_mismatch is the worst pairing max(tpr_max - tpf_min, tpf_max - tpr_min), which
contains the sampling uncertainty (the spread of the per-edge delays, ~Tclk, is printed as
spread_r / spread_f).

## 4. Hysteresis

The held decision q steers Ih into the preamp output that confirms it (q high: Ih into pb, the
drain of M1). To flip, the input must overcome Ih R / (gm1 R) = Ih / gm1 per side:

    Vh = 2 Ih / gm1 = 2 x 1.65 uA / 87.5 uS = 38 mV   (tt; target 40, row 20..100)

Corners from the op table: ss/125/2.97: 2 x 1.50/65.4 = 46 mV; ff/-40/3.63: 2 x 2.04/117 = 35 mV;
sf/125/2.97: 2 x 1.63/62.1 = 52 mV; fs/-40/3.63: 2 x 1.52/116 = 26 mV (lowest: slow Ih nfet, fast gm). Vh tracks Ih/gm1 ~ Vov1 (strong inversion) or n UT (weak), so it rises with
temperature; both stay well inside 20..100 mV. Independent of the load R, so the load spread does
not enter. Ih mismatch does not create offset (one device, steered). Opening the path (XMH1 gate
stub, layout fault `open`) leaves < 1 mV: the check fails on the hysteresis row as required.
Bench: 0.25 mV/ns triangle; the latency (~3 ns incl. sampling) adds ~+1.5 mV to the measured Vh.

## 5. Offset

Input referred sigma. Per-device sensitivities were measured by putting a deliberate 10..30 mV
source in series with one gate (bench offset_mc without mismatch, build/comp_b/sens/): input
referred shift / gate shift = 1 for M1, 0.24 for a StrongARM input device, 0.41 for a StrongARM
cross-coupled nfet and < 0.08 for a cross-coupled pfet, at ff/-40/3.63 (the worst corner, lowest
Apre); at tt the latch devices count less.

| source (sigma of the pair difference, 11.6 mV um nfet, 17 mV um pfet) | sigma at ff |
|---|---|
| M1/M2 8/2: 11.6 / sqrt(16) = 2.9 mV, x 1 | 2.9 mV |
| StrongARM input 2/0.5: 11.6 mV x 0.24 | 2.8 mV |
| StrongARM cross-coupled nfet 2/1: 8.2 mV x 0.41 | 3.4 mV |
| StrongARM cross-coupled pfet 2/1: 12 mV x 0.08 | 1.0 mV |
| loads (triode): dR/R = dVth/(Vsg - Vth) = 10.7 mV / 2.4 V = 0.45 %, x I/gm1 = 0.11 V | 0.5 mV |
| total | ~5.4 mV, 3 sigma ~16 mV (row 30 mV) |

History: with 1/0.5 cross-coupled devices and 1/2.5 loads (Apre 3.7 at ff) the first short-grid
Monte Carlo gave 3 sigma = 42 mV at ff/-40/3.63 (tt 18.6, ss 14.7): the 1/0.5 cross-coupled nfet
(16.4 mV sigma, sensitivity 0.53) dominated. Quadrupling the latch device area (2/1) and raising
the load to 1/3.5 fixed it.

Mean offset: the circuit is symmetric (q and qb loaded alike, common-centroid input pair in the
layout); expected ~0. Bench: fixed seed, `reset` per sample, triangle at 2 mV/ns (CI cost); the
latency error is equal and opposite on both trips and cancels in the centre, the clock
quantisation (5 mV per trip) adds ~1 mV rms, i.e. the 3 sigma figure is slightly pessimistic.

## 6. Kickback (bench `kickback`, reported as RESULT kick_se_pp / kick_diff_pp and plot `kickback`, no table row)

The StrongARM tail switching couples through Cgs of XMSA/B into pa/pb: a common-mode kick of
~0.7 V on the ~65 kohm preamp outputs each clock edge (seen in simulation), which reaches the inputs
through the M1/M2 Cgd/Cgs and the tail node. Into the real bus (10 ohm per line plus 40 ohm || 100 pF)
the kick is shorted: expected << 1 mV. From a 10 kohm source the input node has only ~35 fF, the
common-mode kick becomes large (order 0.1 V pp) but it is common mode and recovers with
10 kohm x 35 fF = 0.35 ns, well before the next sample; the differential part is set by the
pair/layout mismatch (a few mV). Bench `kickback`, results kick_se_pp / kick_diff_pp.

## 7. CM range

* low: the tail transistor needs Vds >= Vdsat ~0.13 V: V(tail) = Vcm + Vd/2 - Vgs1(20 uA, body)
  ~ Vcm + 0.15 - 1.2 V >= 0.13 V -> Vcm >= ~1.2 V for full current; below, the tail current drops
  but the pair still steers it: the comparator keeps working down to roughly Vcm ~ Vth + 0.15 V
  ~ 0.9..1.0 V (slower). Row limit 1.5 V.
* high: M1/M2 stay saturated while V(pa) > Vcm + Vd/2 - Vth1: 2.87 V + 1.06 - 0.15 ~ 3.8 V at tt,
  ~2.27 + 1.0 - 0.15 = 3.1 V at ss/2.97 V; beyond, the pair enters triode and loses gain but still
  resolves 300 mV. Row limit 2.5 V.
* Bench `cmr`: one transient, CM staircase 0.4..3.6 V in 0.1 V levels, +300/-300/+300 mV per level.

## 8. Current

Static: diode 10 uA (bias share) + tail 20 uA + Ih 1.7 uA = 32 uA; the bias block core shared by
four comparators adds ~1/4 of it. Dynamic: ~53 uA at 400 MHz (section 3), plus the output at the
data rate (negligible). Expected ~90 uA, row limit 500 uA. idd_comp = I(comparator supply) +
I(bias supply)/4, averaged over the 40 Mbit/s alternating pattern.

## 9. Area

Two facing rows (nfet row with the vss rail under it, pfet row with the vdd rail under it, each
gencell nf 1 with its own guard ring), channel 1 between the rows (nfet stubs) and channel 2 above
the pfets (pfet stubs), nets joined by one metal4 bridge: 105 um x 28 um = 2940 um2 (row limit 15000).

## 10. Status of this revision (short grid)

Layout redrawn (layout.tcl): functional groups (bias/tail | input pair, loads, hysteresis devices |
clock buffer | StrongARM with its xa/xb inverters | SR latch | output buffer), nfets under their
pfets; sizes read from comp_b.spice. Netlist: the hysteresis devices XMH1/XMH2 are now driven by
o1b (= q) and o1 (= qb), so the long wire back to the preamp hangs on an inverter and not on the SR
latch. Latch/clock sizes reduced: XMS0, XMSA/B 2/0.5; XMPA/B 2/0.5 (XMNA/B stay 4/0.5 for offset);
reset pfets XMRA/B 3/0.5, XMRSA/B 1/0.5, XMEQ 1/0.5; clock buffer 1/2 and 2/4; inverters, SR latch
and output stage unchanged (1/2, 1/4, 1/2, 2/4). Preamp unchanged (tail 40 uA, loads 2/3.5).

Extracted wiring (build/comp_b/pex, internal nets labelled): xa 33 fF, xb 34, ck 37, ia 37, sa 14,
sb 15, st 13, ckb 14, pa/pb 32 (total per net incl. coupling; about half to substrate). The
one-track-per-net channel scheme still gives each terminal a 5..10 um metal2 stub and each clocked
net a metal4 bridge, so the target "a few fF" is NOT reached: the previous single row had 25..35 fF
to substrate alone (coupling was not counted then), so the gain is modest.

| figure | schematic worst (58/58 PASS) | extracted (short grid) |
|---|---|---|
| idd_comp | 182 uA (ff) | 380..389 uA tt, 442..444 uA ff (PASS, limit 500) |
| tpd (worst edge, 40 Mbit/s) | 3.4 ns | 10.6 ns tt, 5.4 ns ff |
| tpd_mismatch_40 | 1.55 ns | **4.03 ns tt: FAIL** (limit 4), ff PASS |
| hysteresis | PASS | ff 53 mV; tt, ss unmeasured |
| cmr_low | PASS | 1.0 V (tt, ff) |

Not met at extracted level: ss/125/2.97 makes no decisions (all ss rows unmeasured), tt hysteresis
unmeasured, tt tpd_mismatch_40 4.03 ns > 4 ns. A try with stronger reset (XMRA/B 4, XMRSA/B 2,
XMEQ 2) made tt worse (mismatch 8.2 ns, idd 400/460 uA) and was reverted. Next step: a hand-routed
latch core (shared guard rings per row, local metal1/metal2 wiring between abutted latch devices
instead of channel tracks) to bring xa/xb/ck below ~10 fF.
