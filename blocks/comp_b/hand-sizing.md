# comp_b -- hand sizing of the clocked regenerative comparator (topology B)

Rows answered: `hysteresis`, `offset_mean`, `offset_3sigma`, `tpd_rise/fall_10/40`,
`tpd_mismatch_10/40`, `idd_comp`, `cmr_low`, `cmr_high`, `area_comp`.

## 1. Topology

```
 inp,inn ─► NMOS pair M1/M2 (8/2, tail 40 uA) ─► pa,pb (triode pfet loads XMR1/2 3/3.5, ~22 kohm tt)
                 ▲ Ih ~3 uA steered by o1b/o1 (= q/qb, XMH1/XMH2) into pb or pa      (hysteresis)
 pa,pb ─► StrongARM latch (XMS0 tail, XMSA/B 4/0.5, XMNA/B 8/0.5, XMPA/B 2/0.5, 5 reset pfets) ─► xa,xb
 xa,xb ─► equal-load inverters (2/0.5, 4/0.5) ─► ia,ib ─► NOR SR latch (2/0.5 set, 8/0.5 stacks) ─► q,qb ─► 2-inverter buffer ─► out
 clk ─► 2 inverters (2/4, 4/8) ─► ck (high = evaluate, low = reset)
```

* The continuous-time preamplifier isolates the bus from the latch kickback, gives gain before the
  latch (the latch offset is divided by it) and is where the hysteresis is made.
* The NMOS input pair takes the 1.5..2.5 V bus CM (gates up to 2.65 V at VDD = 2.97 V, which a
  pfet pair could not: it would need its source above VDD). At low-power idle (both lines 0 V) the pair
  is cut off; the hysteresis current still pulls the side of the held decision, so the latch keeps
  re-deciding the same value: the output holds its last state (defined, measured by `idle`).
* Triode pfet loads (gate at vss) instead of xhigh_po resistors: same function (~22 kohm at tt, 3/3.5), mismatch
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

In-circuit operating point (op of comp_b with the real bias block, clk low, inputs at 2.0 V;
decks build/comp_b/hand/op_*.sp; R = (VDD - V(pa)) / (tail/2)):

| corner | tail | Ih | gm1 | preamp output V(pa) | load R | Apre = gm1 R |
|---|---|---|---|---|---|---|
| tt 27 C 3.3 V | 40.5 uA | 3.06 uA | 124 uS | 2.86 V | 22 kohm | 2.7 |
| ss 125 C 2.97 V | 38.3 uA | (~3 uA)* | 93.6 uS | 2.39 V | 30 kohm | 2.9 |
| ff -40 C 3.63 V | 46.0 uA | 3.70 uA | 164 uS | 3.30 V | 14 kohm | 2.3 |
| sf 125 C 2.97 V | 33.5 uA | (~3 uA)* | 88.9 uS | 2.47 V | 30 kohm | 2.7 |
| fs -40 C 3.63 V | 46.9 uA | 3.12 uA | 164 uS | 3.35 V | 12 kohm | 2.0 |

(*) at ss/sf the op with the clock held low leaves the SR latch at its metastable point, both
steering devices off, so the op shows no Ih; in the transient it is ~3 uA (ratio of XMH to XMB0).
The load is a triode pfet, R ~ 1/(k'p W/L (VDD - Vthp)): it spreads ~2.5x over the corners; the
hysteresis does not depend on it (section 4), the gain and the preamp output CM do.

Bias: diode XMB0 8/1 (Vov ~0.1 V at 10 uA), tail XMT 32/1 (4x, 40 uA, drawn as 4 units),
Ih source XMH 2.5/1 (2.5/8 x 10 uA = 3.1 uA by ratio).

Why the preamp is now low-gain (revision of section 10): with the 2/3.5 loads the fully steered
output (40 uA x R, R rising once the triode load leaves the linear region) pulled the low side down
to ~0.6..0.8 V at ss/125/2.97. That is below the StrongARM input Vth (~0.9 V at 125 C with body
effect), so after a bus edge the latch had one input cut off and only one weak input driving the
evaluation, and the preamp recovery R C (~80 kohm x ~45 fF extracted = 3.6 ns) ate most of a bit.
3/3.5 loads lower R by 1.5x: the low side stays above ~0.9 V and the pa/pb crossing follows the bus
crossing by ~3.5 ns at ss (extracted, probe deck build/comp_b/probe).

## 3. Sampling clock (320 MHz, Tclk 3.125 ns)

Delay of one edge = t_pre + t_wait + t_latch + t_SR + t_buf, with t_wait uniform in [0, Tclk):
the edge waits for the next rising clock edge. Deterministic part (hand): preamp tau = R C =
22 kohm x ~30 fF = 0.7 ns at tt, ~1 ns at ss (30 kohm; more after a fully steered swing, the triode load's R rises)  (about 1 tau needed for the latch to see the sign plus the hysteresis
overdrive), StrongARM regeneration C/gm = 5 fF / 0.3 mS ~ 20 ps x ln(VDD/dV) ~ 0.3 ns, SR latch
and two inverters ~0.3 ns: ~1.5-2.5 ns.

* delay: t_det + Tclk <= 30 ns: any clock above ~40 MHz passes. Not the constraint.
* edge mismatch: the worst pairing of a rising edge that arrives just after a sampling instant
  with a falling edge that arrives just before one gives |tpr - tpf| = Tclk + |t_det,r - t_det,f|.
  Row limit 4 ns (1 ns already set aside by the table for layout and Rdata logic). With ~0.3 ns
  rise/fall asymmetry of the deterministic path and ~0.5 ns kept for corners and parasitics:
  Tclk <= 3.2 ns, f >= 312 MHz.
* current: clock-driven charge ~ f x C_sw x VDD; with the latch, clock buffer and SR devices of this
  revision and the extracted wiring, C_sw ~ 150..200 fF (extracted idd minus schematic idd, below)
  -> ~0.2 mA at 320 MHz: this, not the static 43 uA, is most of idd_comp.

Chosen: **320 MHz (Tclk 3.125 ns)**, 8x the 40 Mbit/s bit rate (the stated minimum expectation).
The previous 400 MHz (Tclk 2.5 ns) gave each phase only 1.25 ns, in which the extracted latch at
ss/125/2.97 (~35 fF on each latch node as extracted) could neither reset nor regenerate; 320 MHz
gives each phase 1.56 ns (+25 %).

Sampling uncertainty against the 4 ns mismatch row, re-derived for Tclk 3.125 ns: the bench's
8-phase clock samples at most 7/8 of a period, so its measured worst pairing contains up to
7/8 x 3.125 = 2.73 ns of sampling spread plus the deterministic rise/fall asymmetry; the true bound
is the measured figure + Tclk/8 = + 0.39 ns. Budget: 3.125 (full period) + 0.3 (asymmetry) = 3.4 ns
< 4 ns, 0.6 ns margin (was 1.2 ns at 400 MHz). Measured worst: 2.71 ns schematic, 3.08 ns extracted
(ss, 10 Mbit/s, 18.75 ns edges) -> true bound <= 3.47 ns < 4 ns. Delay: t_det + Tclk = ~6..9 ns
(extracted 10.05 ns worst, ss), far below 30 ns.

The clock is a pin; the cell holds its buffer (2 inverters, 2/4 and 4/8 um n/p, W doubled in this
revision: at ss the 1/2, 2/4 buffer gave ck a 0.5 ns delay and a ~0.7 ns rise on the extracted
ck load, eating a third of each phase).

Bench consequence: all five benches use tclk = 3.125 ns; the delay bench clock is asynchronous
to the data (period tbit/(n + 1/8), n = round(tbit/3.125 ns)), so the 8 edges of tests/cases/alternating.pat meet the clock at 8 phases
spread over one period (rising edges at phases 0, 2/8, 4/8, 6/8, falling at the odd eighths; the
bench clock starts 8 periods before the first edge to save CPU). The worst pairing therefore
samples 7/8 of the period: the true bound is the measured tpd_mismatch + Tclk/8 (~0.3 ns). tpd_rise / tpd_fall are the worst edge of
each polarity; tpd_mismatch is the worst pairing max(tpr_max - tpf_min, tpf_max - tpr_min), which
contains the sampling uncertainty (the spread of the per-edge delays, ~Tclk, is printed as
spread_r / spread_f).

## 4. Hysteresis

The held decision q steers Ih into the preamp output that confirms it (q high: Ih into pb, the
drain of M1). To flip, the input must overcome Ih R / (gm1 R) = Ih / gm1 per side:

    Vh = 2 Ih / gm1 = 2 x 3.06 uA / 124 uS = 49 mV   (tt; target 40, row 20..100)

Corners from the op table: ss/125/2.97: 2 x ~3.0/93.6 = ~64 mV; ff/-40/3.63: 2 x 3.70/164 = 45 mV;
fs/-40/3.63: 2 x 3.12/164 = 38 mV (lowest: slow Ih nfet, fast gm). Measured (short grid):
schematic 51 (tt), 59 (ss), 46 (ff) mV; extracted up to 75.6 mV (ss): the extracted cell's longer
latency adds to both trips (bench note below), all inside 20..100 mV. Vh tracks Ih/gm1 ~ Vov1 (strong inversion) or n UT (weak), so it rises with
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

The sensitivities below were measured on the earlier Apre 4.8 (ff) preamp; the latch terms scale
with 1/Apre, so they are scaled by 4.8/2.3 = 2.1 for this revision's Apre 2.3 (ff) and by the
change of device area (sigma ~ 1/sqrt(WL)).

| source (sigma of the pair difference, 11.6 mV um nfet, 17 mV um pfet) | sigma at ff |
|---|---|
| M1/M2 8/2: 11.6 / sqrt(16) = 2.9 mV, x 1 | 2.9 mV |
| StrongARM input 4/0.5: 11.6 / sqrt(2) = 8.2 mV x 0.24 x 2.1 | 4.1 mV |
| StrongARM cross-coupled nfet 8/0.5: 8.2 / 2 = 4.1 mV x 0.41 x 2.1 | 3.5 mV |
| StrongARM cross-coupled pfet 2/0.5: 12 mV x 0.08 x 2.1 | 2.0 mV |
| loads (triode): dR/R = dVth/(Vsg - Vth) = 7 mV / 2.6 V = 0.27 %, x I/gm1 = 0.14 V | 0.4 mV |
| total | ~6.5 mV, 3 sigma ~20 mV (row 30 mV) |

Measured (30 samples): 3 sigma 16.7 mV (schematic, ff, worst), 14.5 mV (extracted, tt); mean
within -1.1..+2.9 mV.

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
~0.5 V on the ~22 kohm preamp outputs each clock edge (seen in simulation), which reaches the inputs
through the M1/M2 Cgd/Cgs and the tail node. Into the real bus (10 ohm per line plus 40 ohm || 100 pF)
the kick is shorted: expected << 1 mV. From a 10 kohm source the input node has only ~35 fF, the
common-mode kick becomes large (order 0.1 V pp) but it is common mode and recovers with
10 kohm x 35 fF = 0.35 ns, well before the next sample; the differential part is set by the
pair/layout mismatch (a few mV). Bench `kickback`, results kick_se_pp / kick_diff_pp, declared
with `report` in `block.tcl`: the datasheet's section "Measured without a table row" prints their
range per source resistance at both levels from the flow's last run. Measured in session 3
(schematic and extracted, tt/ss/ff): 10 ohm sources 0.08..0.47 mV se, < 2 uV diff; 10 kohm sources
27..107 mV se, 2.6..6.0 mV diff (larger than before: StrongARM inputs now 4/0.5).

## 7. CM range

* low: the tail transistor needs Vds >= Vdsat ~0.13 V: V(tail) = Vcm + Vd/2 - Vgs1(20 uA per side, body)
  ~ Vcm + 0.15 - 1.2 V >= 0.13 V -> Vcm >= ~1.2 V for full current; below, the tail current drops
  but the pair still steers it: the comparator keeps working down to roughly Vcm ~ Vth + 0.15 V
  ~ 0.9..1.0 V (slower). Row limit 1.5 V. Measured cmr_low 1.0 V (all corners, sch and pex).
* high: M1/M2 stay saturated while V(pa) > Vcm + Vd/2 - Vth1: 2.87 V + 1.06 - 0.15 ~ 3.8 V at tt,
  ~2.27 + 1.0 - 0.15 = 3.1 V at ss/2.97 V; beyond, the pair enters triode and loses gain but still
  resolves 300 mV. Row limit 2.5 V. With the 3/3.5 loads V(pa) is higher (op table) and the
  margin grows. Measured cmr_high = VDD (top of the bench staircase) at every corner.
* Bench `cmr`: one transient, CM staircase 0.4..3.6 V in 0.1 V levels, +300/-300/+300 mV per level.

## 8. Current

Static: diode 10 uA (bias share) + tail 40 uA + Ih 3 uA = 53 uA; the bias block core shared by
four comparators adds ~1/4 of it. Dynamic at 320 MHz: schematic devices C_sw ~ 0.15 pF x 3.3 V x
320 MHz ~ 0.15 mA. Measured: schematic 194 uA tt, 229 uA ff (worst). Extracted: 429 uA tt,
481 uA ff (worst, 18.6 uA margin to the 500 uA limit): the extracted wiring roughly doubles the
switched capacitance; part of that is a known extraction pessimism (section 10). Row limit 500 uA. idd_comp = I(comparator supply) +
I(bias supply)/4, averaged over the 40 Mbit/s alternating pattern.

## 9. Area

Two facing rows (nfet row with the vss rail under it, pfet row with the vdd rail under it, each
gencell nf 1 with its own guard ring), channel 1 between the rows (nfet stubs) and channel 2 above
the pfets (pfet stubs), nets joined by metal4 bridges: 105.0 um x 32.0 um = 3357 um2 (row limit
15000; 2937 um2 before the latch/SR/clock devices were widened in section 10).

## 10. Status of this revision (short grid, 320 MHz)

Changes, in the order tried (brief: clock first, then latch wiring, then sizes):

1. Sampling clock 400 -> 320 MHz in all five benches (tclk 3.125 ns; delay bench
   n = round(tbit/3.125 ns)); section 3. Alone it fixed tt (tpd_mismatch_40 4.03 -> 3.20 ns extracted)
   but ss/125/2.97 still made no decision (extracted probe: xa fell only to ~1.4 V before reset,
   ia pulses of ~1.6 V could not flip the SR latch).
2. Latch-core wiring: NOT done in this revision. Reading the extraction showed where the latch
   node capacitance comes from: in build/comp_b/pex/comp_b_flat.ext xa has 2.8 fF to substrate and
   ~14.8 fF of coupling (xb 4.8, ck 2.9, vdd 2.7, ia 1.6, sa/sb 1.1 each); extresist then adds the sum
   of the coupling again as ground capacitance on the rnodes (14.9 fF), and the original lumped 2.8 fF
   stays, so the netlist carries 32.5 fF where the layout has ~17.6 fF (same for xb 33.6 vs ~18, ck 37
   vs ~21, pa/pb ~32 vs ~19). This matches Magic issue RTimothyEdwards/magic#550 (extresist moves coupling
   capacitance to the substrate and keeps the coupling capacitor). The pex stage is not ours:
   reported to its owner. A hand-routed core would cut the real wiring maybe 30 % (no metal4
   bridges, no channel-2 stubs), so sizing was the faster lever inside the time box.
3. Resize (devices W only; all L unchanged):
   * clock buffer 1/2, 2/4 -> 2/4, 4/8 (ck edge at ss: ~0.7 ns -> ~0.35 ns on the extracted load);
   * StrongARM tail XMS0 and inputs XMSA/B 2 -> 4 um, cross-coupled nfets XMNA/B 4 -> 8 um (current
     into the latch nodes ~2x for ~1.3x the node capacitance; offset terms smaller);
   * xa/xb inverters 1/2 -> 2/4, NOR SR set nfets XMQn1/XMBn1 1 -> 2, pfet stacks 4 -> 8 um (the ia/ib
     pulse ends ~0.7 ns after the latch decides, when the reset starts: the SR latch must flip within
     it);
   * preamp loads XMR1/2 2/3.5 -> 3/3.5 (section 2: the low side of the preamp no longer drops below
     the StrongARM input Vth at ss).
   Probe (extracted ss, 40 Mbit/s, 3.75 ns edges, build/comp_b/probe): clock/latch/SR only -> rising
   edge 15.6 ns; + SR -> 11.6 ns; + loads -> 8.4 ns.

Extracted wiring (pex netlist totals, incl. the extresist double count): xa/xb ~33 fF, ck ~37 fF.

| figure (worst over short grid) | schematic (58/58 PASS) | extracted (54/54 PASS) |
|---|---|---|
| hysteresis | 46.2 mV (ff) .. 59 mV (ss) | 75.6 mV (ss) |
| offset_mean | -1.07 mV (ff) | 2.92 mV (tt) |
| offset_3sigma | 16.7 mV (ff) | 14.5 mV (tt) |
| tpd_rise_10 / fall_10 | 5.53 / 5.00 ns (ss) | 10.05 / 9.08 ns (ss) |
| tpd_rise_40 / fall_40 | 5.20 / 4.86 ns (ss) | 9.10 / 8.88 ns (ss) |
| tpd_mismatch_10 | 2.71 ns (ss) | 3.08 ns (ss) |
| tpd_mismatch_40 | 2.68 ns (ff) | 2.90 ns (ff) |
| idd_comp | 229 uA (ff) | 481 uA (ff), margin 18.6 uA |
| cmr_low / cmr_high | 1.0 V / VDD | 1.0 V / VDD |
| area_comp | 3357 um2 | |

Sign-off: DRC (Magic drc(full)) 0, KLayout 0, LVS unique match with no property errors (43 devices),
PEX 1295 R / 652 C, no negative capacitors. CPU: schematic short check 3.0 min (1.5 min wall, -j 2),
sign-off ~13 s, extracted short check 7.3 min (3.7 min wall, -j 2): 10.3 CPU-min in all.

Open points: idd_comp extracted at ff is within 4 % of its limit (the switched capacitance of the
wider latch, SR and clock devices plus the doubled extracted wiring C); the next step is still the
hand-routed latch core (section 9 floorplan), which would also let the clock buffer shrink back.
