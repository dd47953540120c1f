# comp_c -- hand sizing of topology C (complementary-input continuous-time comparator)

Rows answered: hysteresis, offset_mean, offset_3sigma, tpd_rise/fall_10/40, tpd_mismatch_10/40,
idd_comp, cmr_low, cmr_high (area_comp from the layout). Measured figures are in the flow's
datasheet (`tclsh flow/soslice.tcl check comp_c`), not here; the few simulated numbers below are
the operating-point checks used while sizing.

## 1. Choice and reasoning (decided before any sizing; sections 2-11 follow from it)

The bus common mode spans 0..3 V: 2 V reference with +-0.5 V team margin in normal operation, and
0 V on both lines in low-power Idle. Where A and B are weakest:

* A (NMOS-pair preamp) needs CM >= Vgs(n) + Vdsat(tail), about 1.1-1.4 V with HV devices
  (Vth ~0.8 V plus body effect). Low-power Idle puts both lines at 0 V; A cannot resolve anything
  near 0 V CM, and its output there is only as defined as a pair that is off.
* B (clocked latch) has the same single NMOS preamp pair, so the same bottom-end loss, and on top
  of it it samples: a sampling-time uncertainty of one clock period lands on every edge
  (jitter and, through the duty of the clock, edge-delay mismatch), it kicks back onto the bus
  inputs, and its clock buffer burns current at every edge whether or not the data moves.
* Swapping to a single PMOS pair only moves the hole to the other end: it needs
  CM <= VDD - Vdsat(tail) - |Vgs,p| ~ 2.97 - 0.2 - 1.2 ~ 1.6 V at the low supply, below the 2 V
  reference itself.

So any single-type input pair loses one end of the 0..3 V range. Topology C is chosen to remove
exactly that weakness while keeping A's continuous-time operation (no clock, so none of B's
weak points).

Candidates for C:

1. Resistive attenuator (10-40 kohm per line, as FlexRay allows) into a fast comparator: moves any
   CM into a PMOS or NMOS pair's range, but divides uBus too, so the comparator's own offset and
   hysteresis are multiplied by the attenuation (x2-x3) in input terms, the xhigh_po resistors
   mismatch (~1 %) adds CM-to-differential error (1 % of 2 V = 20 mV), the resistors load the bus,
   and the divider RC (10s of kohm with pad/gate capacitance) adds delay and rise/fall asymmetry.
2. Complementary (rail-to-rail) input pair, current summing, continuous time, with hysteresis
   made by positive feedback in the summing loads (Allen-Holberg style internal hysteresis).
   No resistor, no clock, no kickback, no attenuation; every part is a plain MOSFET. Its known
   weakness (gm changes over CM) is cancelled to first order for hysteresis, see section 4.

Choice: **2**. Hysteresis is a current ratio (W ratio), so it does not depend on an attenuator.

## 2. Circuit

```
 ibias -> mnb0 (diode, 4/2) -> mnt (m=4: 40 uA NMOS tail), mnb1 -> mpb (8/2 diode) -> mpt (m=4: 40 uA PMOS tail)
 PMOS pair mp1 (inp) / mp2 (inn), 20/1, n-well tied to tail tp : drains straight into a / b
 NMOS pair mn1 (inp) / mn2 (inn), 10/1               : drains into PMOS diodes mpd1/mpd2 (20/1),
                                                       mirrored (mpm1/mpm2) into b / a
 summing nodes a, b : NMOS diodes mnda/mndb 12/1 + cross-coupled mnxa/mnxb 15/1 (beta = 1.25)
 output stage      : mnoa (gate a) pulls o1 down, mnob (gate b) -> PMOS mirror mpo1/mpo2 pulls o1 up
 buffers           : o1 -> inverter (1/0.5, 2/0.5) -> inverter (2/0.5, 4/0.5) -> out
```

Sign: inp > inn -> mp1 carries less, mn1 carries more; both move current from a to b. b high
(a low) -> mnob on, mnoa off -> o1 high -> out high.

Why the PMOS pair drains go straight to the summing nodes (no fold for it): at CM = 0 the PMOS
tail node sits at |Vgs,p| ~ 1.1 V above the lower input, the summing nodes sit at Vgs,n of a wide
diode ~ 0.93 V; the PMOS pair keeps ~0.15-0.2 V of Vds. Even in triode a pair still steers the
whole tail current for |uBus| = 300 mV, which is all the CM-range row asks. The PMOS pair's
n-well is tied to its tail (source) node: with the well on VDD the body effect (Vsb ~ 2.2 V) would
raise |Vth| by ~0.3 V and push the pair out of its low-CM range at ss.

The NMOS pair is symmetric to this at the top: its drains sit at VDD - |Vgs| of a wide PMOS diode
(~2.1 V at 3.3 V); with the inputs at CM 3 V its source is at ~1.9 V, so it conducts beyond VDD.

## 3. Kit numbers (quick ngspice op of single devices, tt, 27 C, |Vds| = 1.65 V, W/L = 10/1)

| Vgs (V) | Id n (uA) | gm n (uS) | Id p (uA) | gm p (uS) |
|---|---|---|---|---|
| 0.9 | 9.1 | 124 | 0.08 | 1.7 |
| 1.0 | 27 | 240 | 0.59 | 11 |
| 1.1 | 57 | 344 | 3.1 | 45 |
| 1.2 | 95 | 433 | 10.2 | 96 |
| 1.4 | 197 | 584 | 37 | 170 |

BSIM Vth at this point: n 0.815 V, p 0.990 V. Strong-inversion k' from the two highest points:
n ~128 uA/V2, p ~44 uA/V2 at W/L = 10 (these include the moderate-inversion bend; the flow's
docs/kit-numbers.md gives the extrapolated strong-inversion numbers, Vth 0.635/0.888 V, k'
69/30 uA/V2). Mismatch: A_vt = 8.2 mV um (n), 12 mV um (p). Cox = 2.98 fF/um2.

Consequence: at 10-20 uA per device these W/L put every pair device in moderate inversion,
gm/Id ~ 10-13 /V.

## 4. Hysteresis

Summing-node loads: diode (W) and cross-coupled (beta W). With the b side on, mnxa (gate b) sinks
beta * I_b from node a; a stays low until I_a reaches beta * I_b. With I_a + I_b = I_T:

    dI = I_a - I_b = I_T (beta - 1)/(beta + 1)          trip when gm_in * v_trip = dI
    v_hys = 2 v_trip = 2 I_T (beta - 1) / ((beta + 1) gm_in)

gm_in is the sum of the pair transconductances steering current between a and b, I_T the sum of
the tail currents that reach a and b. Both pairs add to both, so v_hys ~ 2 (Id/gm) (beta-1)/(beta+1)
-- set by gm/Id, not by which pair is on: the complementary input's gm change over CM drops out
to first order (it comes back only through different gm/Id of the two pairs, and in the CM
corners where one pair is in triode).

Operating point at CM 2 V, tt (op at balance): PMOS pair 13 uA each (its tail is squeezed to
|Vds| 0.15 V at CM 2 V), gm 150 uS; NMOS pair 19.7 uA each, gm 203 uS. I_T = 65.5 uA,
gm_in = 353 uS. beta = 15/12 = 1.25: (beta-1)/(beta+1) = 0.111,
v_trip = 65.5 uA * 0.111 / 353 uS = 20.6 mV, v_hys = 41 mV (target 40, window 20..100).
Static DC-sweep check (now the figure itself, see below): about 36 mV at tt.

Slow-ramp versus static: near the trip the latch passes a fold (saddle node) and regenerates
slowly, so a finite ramp over-reads the hysteresis; the overshoot scales as (ramp rate)^(2/3).
The figure is the static trip points (the limit of an infinitely slow ramp): DC sweeps of uBus up
and down in 0.2 mV steps, each point continuing from the previous one (benches/hyst.spice).
Until issue 17 it was a 0.1 mV/ns ramp read by meas (CI budget), which the independent cross-check
showed reading each trip 4.6 (tt) to 6.4 mV (ss/125) late and the hysteresis 9..13 mV (26 %) high
(schematic: 45.0 against 35.8 mV static at tt, 54.5 against 42.2 mV at ss/125). A 25x slower ramp
(0.004 mV/ns) read each trip 0.62..0.76 mV late, as (1/25)^(2/3) = 0.12 of the fast ramp's lag
predicts; extracted at ss/125/2.97 (hrhc) three rates (0.008, 0.004, 0.002 mV/ns: up trip 22.58,
21.88, 21.43 mV) fit 20.69 mV + 1.19 mV * (rate / 0.004 mV/ns)^(2/3), whose zero-rate limit is the
static trip (20.7 mV). The 0.002 mV/ns ramp is now the cross-check (section 12).

Corners: gm/Id rises at -40 C and falls at 125 C (weak-inversion slope n kT/q), the bias current
(Vgs/R bias block) moves the same way, so v_hys grows with temperature: expected ~35 mV (ff/-40)
to ~55 mV (ss/125), inside 20..100.

## 5. Offset (Pelgrom, referred to the input through each device's gm / gm_in)

| pair | W x L (um) | sigma dVt of pair (mV) | gm / gm_in | input-referred (mV) |
|---|---|---|---|---|
| mn1/mn2 | 10 x 1 | 8.2/sqrt(10) * sqrt2 = 3.67 | 203/353 = 0.575 | 2.11 |
| mp1/mp2 | 20 x 1 | 12/sqrt(20) * sqrt2 = 3.79 | 150/353 = 0.425 | 1.61 |
| mpd/mpm (x2 mirrors) | 20 x 1 | 3.79 per mirror | 199/353 = 0.56 | 2.14 * sqrt2 = 3.03 |
| mnda/mndb | 12 x 1 | 3.35 | 178/353 = 0.50 | 1.69 |
| mnxa/mnxb | 15 x 1 | 3.00 | 227/353 = 0.64 | 1.93 |

sigma = sqrt(2.11^2 + 1.61^2 + 3.03^2 + 1.69^2 + 1.93^2) = 4.8 mV -> 3 sigma = 14 mV (limit 30).
The output stage and buffers come after a gain of gm_in/(gm_d - gm_x)-type regeneration and are
negligible. Mean offset: the circuit is symmetric -> 0 (limit +-10 mV), apart from systematic
Vds differences in the output mirror, which are divided by the front-end gain.

The largest term is the PMOS fold mirror; if the layout's matching is worse than Pelgrom, the
first knob is L of mpd/mpm (2 um halves their term at the cost of 0.2 V of top-CM headroom).

## 6. Delay, edge mismatch

With |uBus| = 600 mV the pair is fully steered (|uBus| >> sqrt2 Vov). Node a/b capacitance:
gates of mnda+mnxa+mnoa+mnxb = (12+15+12+15) um2 * 2.98 fF/um2 * 2/3 ~ 110 fF plus drains of
mp, mpm (~30 fF) -> C ~ 140 fF. Full tail current swing ~ 40-60 uA moves it ~0.8 V:
t ~ C dV / I ~ 140 fF * 0.8 V / 50 uA ~ 2.2 ns, plus the output mirror node po (~40 fF, 1 V,
~20-40 uA: ~1-2 ns), o1 and the buffers (<1 ns). Expected 3-6 ns per edge, << 30 ns.
Rise and fall go through the same a/b nodes (mirror image), differing only by the output mirror
(rise: po must discharge through mnob and mpo2 turn on; fall: mnoa pulls o1 directly): the
mismatch is one mirror-node delay fraction, expected < 1 ns (limit 4 ns).

## 7. Current

Tails 40 + 40 uA, bias branches 10 (mnb0) + 10 (mnb1/mpb), output stage 20-40 uA (mirror of
I_b, the "on" side current), inverters: switching only (50 fF * 3.3 V * 40 MHz / 2 ~ 3 uA).
Total ~ 130-150 uA + bias share (10 uA output + 1/4 of the bias core). Expected 150-220 uA over
corners (limit 500). The current was spent on gm (hysteresis reading and delay), not needed for
the delay limit.
The figure is averaged over the six alternating data bits (bits 2..7 of
tests/cases/comp_c_alt_short.pat, 2 to 8 bit times: three whole periods). Until issue 17 the
average ran to the end of the transient, 55 ns (40 Mbit/s) to 130 ns (10 Mbit/s) into the quiet
Data_0 tail after the last data edge (schematic tt: 143 uA in that tail against 183 uA averaged
while alternating; with out low the output mirror mpo1/mnob carries no current), so idd read
3..11 uA (up to 6 %) low.

## 8. Common-mode range (the selling point)

* Bottom: PMOS pair alone. Needs VDD - Vdsat(tail) > CM_low + |Vgs,p|, always true, and a/b
  below the PMOS tail node, which holds (section 2) down to and below 0 V.
  Expected cm_low <= 0 V (the search stops at the 0 V rail).
* Top: NMOS pair alone. Its tail node CM - Vgs,n(body effect ~1.1-1.3 V) must stay below its
  drains at VDD - |Vgs| of mpd (~2.1 V at 3.3 V, ~1.75 V at 2.97 V): CM_high ~ VDD + 0.1..0.3 V.
* Middle: both pairs on; at ss/2.97 V the PMOS pair leaves around CM 1.6 V while the NMOS pair
  is on from ~1.3 V: overlap, no hole.
* Hysteresis away from 2 V (bench hysteresis_cm, no table row): with the CM above a low supply
  (CM 3 V, VDD 2.97 V, sf, -40 C) only the NMOS pair conducts, with its drains squeezed by the PMOS
  diodes, and the hysteresis grows (the former 0.1 mV/ns ramp read ~204 mV there on the full grid,
  trips +-102 mV; the static sweeps of bench hysteresis_cm span +-160 mV). +-300 mV is still resolved there (cmr
  rows); the hysteresis row is defined at CM 2 V only.
The bench (benches/cmr.spice) starts at 2 V and steps the CM by 0.25 V towards each rail until the
first failure or the rail (the last step is cut to the rail: 0 V, VDD), then by 0.05 V from the last
CM that passed: each end is bracketed to 0.05 V, or it is the rail (cm_low_open / cm_high_open = 1:
resolved at the rail, not searched beyond). Until issue 17 it scanned -0.25 .. 3.5 V and reported
the ends of its own scan (-0.25 and 3.5 V at tt and ss/125/2.97 V, 0.53 V above that supply).

## 9. Area estimate

Gate area ~ 2*20 + 2*10 + 4*20 + 2*12 + 2*15 + 2*12 + 2*10 + 4*8*2 (tails/bias) + small ~ 300 um2;
HV devices with guard rings and two n-wells (the PMOS pair's own well, 2 um from the VDD well)
grow this by ~8-10x: ~3000 um2 expected (limit 15000).

## 10. Layout (layout.tcl)

Five rows of gencells (nf 1, own guard ring each): nfet bias/tails/output stage; summing loads in
common centroid XA DA DB XB XB DB DA XA; NMOS pair N1 N2 N2 N1; pfets on the vdd n-well (tails
around the reference T T PB T T, fold mirrors D1 M2 M1 D2 D2 M1 M2 D1, output mirror, inverters);
PMOS pair P1 P2 P2 P1 in its own n-well on tp, kept >= 2 um (HV rule) from the vdd n-well by the
channel below it. Devices wider than one unit are drawn as parallel halves (quarters for the tails:
4 x 4/2 nfet, 4 x 8/2 pfet, the same unit as the 4/2 and 8/2 references, so the 1:4 mirrors are
unit-matched). The inp and inn pin trunks sit on either side of the vss trunk (shield).

## 11. Output at 0 V CM (low-power Idle)

Both lines at 0 V: the PMOS pair still works (section 2), uBus = 0 lies inside the hysteresis
window, so the latch keeps the last data state at full swing (no mid-rail output, no glitch when
the lines fall from CM 2 V to 0 V; checked with a Data_1/Data_0 -> 0 V -> Data_1 -> 0 V transient
at tt). Idle itself is flagged by the idle comparators of the slice, not by this output.

## 12. Independent cross-checks (issue 17)

Every figure of the datasheet is measured a second time by another deck and another method, at
tt/27/3.3 and ss/125/2.97, schematic and extracted (block.tcl, `tclsh flow/soslice.tcl xcheck
comp_c -level sch|pex`); each tolerance and its reason are written beside the declaration.

| figure | first measurement | second measurement |
|---|---|---|
| hysteresis, trip points | static DC sweeps (hyst.spice) | 0.002 mV/ns ramp, the flow's Tcl trip finder (xcheck_trips.spice) |
| offset (Monte Carlo) | 0.32 mV/ns ramp per sample, meas (offset_mc.spice) | the same 5 seeds, static DC sweeps (xcheck_offset.spice) |
| delays, mismatch | meas on the bus stimulus, 0.2 ns steps (delay.spice) | the same stimulus at 0.1 ns steps, the Tcl edge finder (xcheck_wave.spice) |
| idd | meas avg over bits 2..7 (delay.spice) | trapezoidal charge integral of the same window (xcheck_wave.spice) |
| cmr_low, cmr_high | transient high/low/high at each CM (cmr.spice) | two DC sweeps at each CM, 0.05 V steps (xcheck_cmr.spice) |
| area | Magic's bounding box | LEF SIZE and GDS bounding box (tests/crosscheck.test) |

They found three first measurements wrong, all now fixed (sections 4, 7 and 8): the hysteresis read
on a 0.1 mV/ns ramp (26 % high), idd averaged into the quiet tail after the last data edge (up to
6 % low) and the common-mode range reported as the ends of its own scan.

