# tx -- hand sizing (issue 23)

The transmitter of paper 000 II.A (Fig. 5): an H-bridge of four switches around the bus lines (MP1/MN1
send Data_1: BP high, BM low; MP0/MN0 send Data_0), two idle switches (MIP/MIM) that tie both lines to
the regulator's 2 V output in Idle, and two Idle_LP pull-downs (MLPP/MLPM with ~1 kohm poly resistors),
decoded one-hot from TxD, TxEN (active low) and the Idle_LP request by our own static gates. The slew
control is in the four pre-drivers: current-starved inverters whose currents are mirrored from the Tx's
own Vgs/R bias. Every number below that is not an equation's result comes from an ngspice run (the
flow's benches, or the quick runs named in each section, on the kit's reduced library at the short
grid's three points: tt/27/3.3, ss_rh/125/2.97, ff_rl/-40/3.63). Rows: spec/spec-table.tsv tx_*.

## 1. What the kit numbers said and what the bench showed

docs/kit-numbers-p2.md gives R x W of a 0.5 um switch at |Vds| = 0.1 V: 1736..3437 ohm um (nfet),
5363..9955 ohm um (pfet). Section 11 of the team's hand analysis sized Wn = 100 um, Wp = 200 um from
them (34 + 50 ohm at ss/125/2.97). The first DC run (both switches on, gates at the rails, 40 ohm
between the lines) showed two things the small-signal numbers hide:

* The nfet is not a resistor at these currents. At ss_rh/125/2.97 the 100 um nfet carries 22 mA with
  1.1..1.9 V across it: it is near saturation (about 300 uA/um at Vgs = 3 V). Its large-signal
  resistance was 50..124 ohm, not 34.
* The common mode with Rp > Rn. In Data, BP = VDD - I Rp and BM = I Rn, so CM = VDD/2 + I (Rn - Rp)/2.
  Section 11 asks Rn - Rp ~ +20 ohm (CM pulled up towards the 2 V of Idle); Wp = 2 Wn gives Rp > Rn
  and CM = 1.1..1.5 V: a 0.5..0.9 V step against Idle (tx_cm_step <= 400 mV).

So the pfet must be the wide one. Scan (DC, 20/10 fingers, gates at the rails; |uBus|, CM):

| Wp / Wn (um) | ss_rh/125/2.97, 40 ohm | tt/27/3.3, 40 ohm | ff_rl/-40/3.63, 45 ohm |
|---|---|---|---|
| 200 / 100 | 0.695 V, 1.22 V | 1.033, 1.33 | 1.557, 1.55 |
| 400 / 110 | 0.896, 1.84 | - | 1.953, 2.01 |
| 500 / 110 | 0.913, 1.99 | - | 1.999, 2.13 |
| 500 / 120 | 0.982, 1.90 | 1.451, 1.99 | 2.102, 2.05 |

The ratio |uBus|(ff corner, 45 ohm, 3.63 V) / |uBus|(ss corner, 40 ohm, 2.97 V) came out 2.15..2.19
whatever the sizes, against the row's 2000/900 = 2.22: no size leaves more than ~1 % at both ends (and
the fs corner of the full grid sits 0.8 % under ss). The spread is VDD (1.22) x RL (1.125) x the
switches' spread; the nfet's saturated current adds the supply a second time.

## 2. Gate clamp: the nfet switches' gates held at vref + |Vgs,p| (MN1E, MN0E)

Each nfet switch's gate gets a pfet clamp (source = body = the gate gn1/gn0, gate on vref, drain to
ground): the pre-driver's pull-up current (~60 uA, section 4) flows into the clamp once the gate passes
vref + |Vgs,p| ~ 2.9..3.1 V. At 2.97 V the clamp barely acts (gate 2.86 V at ss_rh/125); at 3.63 V it
takes 0.5 V of overdrive off the nfet (gate 3.10 V at ff_rl/-40), where the saturated nfet set the
largest |uBus|. The clamp level also tracks the nfet: a slow corner raises |Vth,p| (a higher clamp) as
it raises Vth,n. Source = body (its own n-well) removes the body effect (with the body on vdd the clamp
sat at 3.33 V at ff_rl/-40 and cut little). DC with the measured gate levels:

| Wp / Wn (um), clamp | ss_rh/125/2.97, 40 ohm | tt/27/3.3, 40 ohm | ff_rl/-40/3.63, 45 ohm |
|---|---|---|---|
| 500 / 125 | 0.966 V, CM 1.92 V | 1.356, 2.08 | 1.869, 2.23 |
| 400 / 130 | 0.973, 1.72 | 1.373, 1.88 | 1.900, 2.06 |
| 350 / 135 | 0.971, 1.56 | 1.378, 1.72 | 1.918, 1.93 |

The spread ratio falls to 1.95. The first netlist took Wp = 400 um, Wn = 130 um (CM 1.72..2.06 V); the
extraction then put the Data CM 70 mV lower at ss_rh/125 (wiring in the nfet's source path, step 394 mV
against 400) and the final sizes are **Wp = 440 um (16 fingers of 27.5 um), Wn = 125 um (10 of
12.5 um), clamp pfet 30/0.5 (2 fingers)** (section 13): the CM moves up towards the reference, the fast
corner's |uBus| stays put (the wider clamp holds the nfet's gate as low with the larger pull-up
current). The Data CM is below 2 V at all but the fast corner, so the lines mostly draw charge from the
regulator (it sources; it can hardly sink, section 6). The bench (tran.spice, schematic, the short
grid, both loads, both rates): |uBus| 953.8 mV (ss_rh/125/2.97, 40 ohm, a 40 Mbit/s bit end) ..
1923 mV (ff_rl/-40/3.63, 45 ohm): margins 6.0 % and 3.9 %. CM step 29..212 mV.

Switch resistances at the operating point (bench, 40 ohm): tt: I = 34.8 mA, BP = 2.57 V, BM = 1.19 V:
Rp = 21 ohm, Rn = 34 ohm; ss_rh/125/2.97: I = 24.5 mA, Rp ~ 30, Rn ~ 52 ohm; ff_rl/-40/3.63/45 ohm:
I = 43 mA, Rp ~ 15, Rn ~ 24 ohm. Rn - Rp = 13..22 ohm: the +20 ohm of section 11, by width ratio 3.1.

## 3. Planted fault output_missized

MP1 at a quarter (110 um): Rp(Data_1) ~ 4 x 28 = 112 ohm at ss_rh: |uBus| = 2.97 x 40/(40 + 120 + 52)
~ 0.58 V < 0.9 V: tx_ubus_data fails (Data_1 bits only; Data_0 keeps MP0). flow/faults.tcl: caught
(728 mV at tt/27/3.3, 45 ohm, final sizes).

## 4. Slew control: bias, pre-drivers, corner spread

Bias: I = Vgs(MB1)/RB (MB1, MB2, the pfet mirror MBP1/MBP2, RB = xhigh_po 1.41 x 16 um ~ 24 kohm;
MSU a 0.42/20 pfet that leaks < 1 uA into x as start-up). Vgs(MB1) ~ 0.85 V at tt: I ~ 36 uA.
Vgs/R on purpose: a slow corner raises Vth and so the current, which the switch's own higher threshold
needs (more gate travel before it conducts); a hot die lowers Vgs (less current) while the switch's Vth
falls too. The resistor corner rides with the transistor corner in the short grid (ss_rh, ff_rl), and
rh lowers the current where ss already slows the switch: the one term that does not cancel.

Pre-drivers (current-starved inverters, each the output switch's gate):

| pre-driver | pull-up (mirror of pb) | pull-down (mirror of nb) | gate C (switch) |
|---|---|---|---|
| MP1x/MP0x (pfet switch) | MP1A 72/1 (x9: ~320 uA, turn-off) | MP1D 20/1 (x5: ~180 uA, turn-on) | ~0.9 pF (440 um x 0.5 um) |
| MN1x/MN0x (nfet switch) | MN1A 28/1 (x3.5: ~125 uA, turn-on) | MN1D 8/1 (x2: ~72 uA, turn-off) | ~0.25 pF (125 um) + 0.12 pF extracted |

Ramp rates I/C: pfet gate 180 uA / 0.9 pF = 0.2 V/ns down (turn-on), nfet gate 125 uA / 0.37 pF =
0.34 V/ns up (with the extracted 0.12 pF of the gate net: the clamp's n-well and the wiring). The bus edge (20-80 %) is the time the switch pair takes from threshold to about 1 V of
overdrive (the switch's resistance falls past the load's 40 ohm): ~1.2..1.5 V of gate travel at
0.18..0.22 V/ns: 6..8 ns, plus the bus's own RC ((RL || (Rp + Rn)) x 100 pF ~ 2.5 ns) in series:
about 8 ns. The pfets turn off faster (x9) than they turn on (x5), so a pfet never overlaps the nfet of
its own line for long (shoot-through) and, at Data -> Idle, the pfets are off first (section 6).
Bench (schematic): 20-80 % rise 5.47..6.18 ns, 80-20 % fall 5.45..6.16 ns over the short grid and both
loads (row 5..16 ns); the hand estimate for the spread was 5.9..12.2 ns (+-35 %), the bench shows
+-6 %: the Vgs/R compensation works better than the hand analysis assumed. History: the first sizing
(bias l = 30 um) gave 11.2..15.2 ns; RB 30 -> 21 um gave 7.1..8.7 ns, but extracted 9.3..13.3 ns (the
nfet gate nets carry 0.12 pF more extracted, section 13), too slow for the 40 Mbit/s bits to settle;
RB 21 -> 16 um and the nfets' pull-up x2 -> x3.5 gave the final numbers, leaving the schematic fast
corner 0.45 ns above the row's 5 ns for the extraction to slow.

|trise - tfall| <= 0.025 ns: both edges are made by mirror-image halves of the bridge (rising uBus:
MP1 + MN1 on, MP0 + MN0 off; falling: the reverse), the decoder passes both polarities through the same
number of gates (txdb = a buffer, so d1n and d0n are each one NAND after one inverter).

## 5. Delays, mismatch, Idle <-> active

TxD -> bus (50 %): the decoder (3 gates, ~0.5 ns at 3.3 V with 2/4 um gates) + the pre-driver's gate
travel to threshold (pfet: 1 V at 0.2 V/ns ~ 5 ns) + half of the edge: ~6..8 ns. Bench 5.1..6.5 ns
(row 50 ns). Mismatch 0.054..0.096 ns (row 3 ns): the paths are symmetric by construction; what is
left is the NAND's input order (en on the top nfet of each stack) and the crossing of the clamped nfet.

Idle -> active (TxEN to 80 % of |uBus|): the bridge turns on from fully off: delay + 80 % of an edge +
the bus's RC: 9.1..11.3 ns (row 30 ns). The idle switches turn off at once (ia pulled up by txen).

Active -> Idle (TxEN to |uBus| < 30 mV): the bridge turns off (pfets fast, nfets at their turn-off
rate), the lines' difference decays through RL (tau = 40 ohm x 100 pF = 4 ns; the idle switches add
little in parallel, section 6): from ~1.4 V to 30 mV is ln(47) = 3.8 tau ~ 15 ns after the bridge is
off: 17.3..21.6 ns (row 30 ns; the worst is ff_rl/-40 at 45 ohm: tau = 4.5 ns).

## 6. Idle drive and the regulator

The idle switches are pfets (gate 0 V, source vref = 2 V, body vdd: Vgs = -2 V): an nfet would see
only 0.97 V of gate drive at 2.97 V with its body effect. The first sizing (100 um, ~100 ohm, the
"30 ohm" of section 11 and of the regulator's step bench) failed in the bench with the regulator: at
Data -> Idle the lines' common-mode charge (20 pF of line capacitance, 0.3..0.5 V away from 2 V, more
when the bridge's two halves turn off at different times) arrived in < 5 ns; the regulator (a pfet pass
device: it sources, it cannot sink; 20 pF on chip) dipped to 1.66 V, then overshot to 2.47..2.80 V and
stayed there for hundreds of ns (only its 31 uA divider discharges it): tx_cm_idle would fail.

Three changes fixed it:
* Break-before-make: the idle switches' gate gi is driven through a ratioed gate (ia): pfets from vdd
  with gates txen, lpn, gp1, gp0 (ia stays high while either bridge pfet's gate is below
  vdd - |Vth|, i.e. while that pfet conducts) and gs1, gs0 (skewed inverters of the nfet gates, low once
  gn passes ~Vth,n); the pull-down is a weak nfet stack (1/1) gated by txen and lpn. The idle switches
  turn on only once all four bridge switches are off.
* The idle switches are weak on purpose: W = 10 um, ~2 kohm each (measured 1.9..2.5 kohm over the
  short grid at 50 mV across): a bus bias as the FlexRay transceivers' (kohm-range), not a driver. The
  lines' charge then flows at <= 0.4 mA for ~20 ns (R/2 x 20 pF), well inside the regulator's 2 mA.
  The differential decays through RL anyway (section 5), so t_active_idle does not depend on it;
  |uBus| in Idle is 0 to 1e-10 V (two equal switches to one node, no current across RL).
* gi falls slowly (MGDS, one bias unit, starves MGDN): the switches fade in over a few ns.

Bench: vref stays within 1.86..2.03 V through every transition; the Idle CM 1.995..2.0005 V (row
1.9..2.1 V) both after the power-up and 295 ns after the return to Idle.

## 7. Idle_LP

Pull-downs: high_po w = 2, l = 6 um (3 squares at ~320 ohm/sq + heads: ~1.1 kohm) in series with a
4/0.5 nfet (~200 ohm). Weak on purpose (a line shorted to the battery must not burn them: 3.6 V/1.3 kohm
= 2.8 mA). Both lines start from 2 V (Idle), the idle switches turn off, the lines' 10 pF each (the
100 pF between them carries no current: both lines fall together) discharge with tau ~ 1.3 kohm x 10 pF
= 13 ns (plus the pads' and drains' capacitance): 2 V to 100 mV in 3 tau ~ 40 ns plus the decoder.
Bench: 43..72 ns (row 1000 ns); the level after 224 ns: 0.3 uV..125 uV (leakage x 1.3 kohm; row 100 mV).

## 8. Supply current

Data: the load current VDD/(RL + Rp + Rn): 24.5 mA (ss, 2.97 V) .. 43 mA (ff, 3.63 V), plus the clamp
and pre-driver bias (~0.3 mA), the regulator and bandgap (~0.2 mA), the edges' shoot-through: bench
23.5..43.9 mA averaged over the Data bits (row 55 mA). Idle: the regulator and bandgap (~0.13 mA), the
Tx's bias branches (pb, x, nb: 3 x ~36 uA) and the gate logic's leakage: 0.21..0.27 mA (row 1 mA).

## 9. Bench numerics

tran.spice uses steps of at most 0.5 ns and reltol 3e-4 (0.95 us per run, ~16 s at tt). At the default
reltol 1e-3 the levels and edges were already right (0.1 ns steps moved the edges by < 0.03 ns, the
levels by < 0.1 mV), but each delay moved by up to 50 ps with the step size and their difference, the
mismatch (a 50..130 ps figure), by up to 45 ps: too much for its cross-check to catch a halved
mismatch. At 3e-4 the mismatch is within 2 ps of a run at 1e-4 and 0.2 ns steps (the cross-check's). The bus-fault bench needs 0.1 ns steps: with 0.5 ns steps the NAND stacks' internal
nodes (d1s, d0s: a few fF, floating while both stacked nfets are off) integrated to 7.2 V at
ff_rl/-40 (3.1 V with 0.1 ns steps; 7.2 V also with rshunt 1e9, so not a leakage balance): a step-size
error on a tiny floating node, not a circuit voltage.

## 10. Bus fault (a line shorted to ground while sending; report, no row)

BP shorted through 10 mohm while sending Data_1: MP1 (gate at 0, Vgs = -VDD) drives the short; its
current is the pfet's saturation current at |Vds| = VDD: 48 mA (ss_rh/125/2.97) .. 101 mA
(ff_rl/-40/3.63) peak, 41..80 mA averaged over a Data_1 and a Data_0 bit (in Data_0 the short only
carries MP0's current through RL). Bounded by the device, not by a limiter: at 100 mA for as long as
the fault lasts, MP1 dissipates 0.36 W (a thermal question for the package, not a voltage one). No
node of the Tx leaves -0.25..VDD + 0.3 V (the span of all node voltages 3.5..4.06 V; the switches'
|Vds| <= VDD, their |Vgs| <= 3.65 V), so no |Vds|, |Vgs|, |Vgd| exceeds 4.1 V against the 5.5 V of the g5v0d10v5 devices (the kit's name: 5 V gate oxide, 10.5 V
drain; the local kit copy holds no SOA table, the team's 5.5 V is the brief's). The bench and its
mirror cross-check (BM shorted) agree within 0.1 %.

## 11. Area and current density

Switch arrays 2 x 400 um + 2 x 130 um at L = 0.5 um; the layout (layout.tcl, the layout helper's)
came out 34 668 um2 (row 200 000 um2). The output current (45 mA peak in Data, 91 mA in the bus fault)
sets the supply and bus straps: kit 2.8 mA/um on met1/met2, 6.8 mA/um on met3/met4 (Tj 90 C):
>= 7 um of met3 per 45 mA strap; the flow's em check holds every extracted resistor's current at the
Data operating points (em_op.spice) and the supply pins against the largest Data current (supply).

The layout (its header) draws each pfet switch as one 16-finger gencell and each nfet switch as ten
single-finger gencells in two rows (a stripe shared by two nfet fingers would carry ~10 mA at 50 mA
against ~5.8 mA for its 12 via2 cuts); the stripes doubled in metal2 by a full via1 column; metal3
bands (2.7..3 um high, doubled in metal4) cross the fingers to 5 um source columns and 8 um output
columns. The flow's EM check holds the resistors inside the stripes to the stripe's row of mcon cuts
(README, "LEFs a router can use"); the via2 cuts where the bands cross the stripes lie inside that
region and were counted by the layout's designer from the drawn cells, at the largest average supply
current of the short grid (43.8 mA):

| stripe | via2 cuts (limit) | via1 cuts (limit) | mcon cuts (limit) | stripe current | via2 use |
|---|---|---|---|---|---|
| pfet, internal (shared by two fingers) | 28 (13.4 mA) | 84 (24.4 mA) | 76 (27.4 mA) | 5.5 mA | 41 % |
| nfet, single finger | 12 (5.8 mA) | 37 (10.7 mA) | 34 (12.2 mA) | 4.4 mA | 76 % (87 % at 50 mA) |

`em tx` (nominal extraction, the short grid's Data_1 and Data_0 points into 40 ohm): supply pins 54 %
of the 12 um metal4 pins' limit; wires PASS, the most loaded a metal3 band, 14.8 mA against 16.6 mA
(89 %, ff_rl/-40/3.63).

## 12. Open points

* The CM during a data edge: the two switch types do not cross over at the same instant, so the lines'
  CM moves by -0.5..+0.25 V for ~2 ns at every edge (tt, plots/states.png; with the first sizes, the
  pfets turning on well before the nfets, it rose to 2.6 V). No row holds it (tx_cm_step is the steady
  levels); it is an EMI matter for a later issue.
* |uBus| margin at ff_rl/-40/3.63/45 ohm is 3.9 % at schematic level: the full grid and the extraction
  (the wiring adds series resistance: lowers both ends) decide it.

## 13. The extraction (first pass) and what it changed

The first layout (sizes of section 2's first row: Wp 400, Wn 130, RB 21 um) extracted (ngspice(),
hrhc, lrlc styles on the short grid's three points) failed one row: |uBus| 726 mV at ss_rh/125/2.97
hrhc at the end of the 40 Mbit/s bits (the 10 Mbit/s bits were 944 mV): the edges came out 9.3..13.3
ns (schematic 7.1..8.7), so a 25 ns bit had not settled. The nfet gates were the slow ones: gn1 took
11.5 ns from 0.5 to 2.5 V extracted against 6.7 ns in the schematic (tt, the same deck); the extracted
capacitance of the gn1/gn0 nets is 125/123 fF (the clamp pfet's n-well, which is tied to the gate,
the pre-driver's drains, the wiring) on top of the switch's ~250 fF; gp1/gp0 carry 100/113 fF on
~900 fF. The rails' IR drop between the bias diode and the pre-drivers' current sources was 2.9 mV
(no effect). The CM step was 394 mV (row 400) at ss_rh/125/2.97 hrhc, 45 ohm. Changes (section 2, 4):
RB 21 -> 16 um (all pre-driver currents x1.3), the nfets' pull-up x2 -> x3.5 (turn-on; the turn-off
kept at x2 so that the nfets do not turn off before the pfets at Data -> Idle: with x3.5 on both the
lines' CM rose at turn-off and pushed the regulator to 2.12 V: tx_cm_idle failed at ff_rl), Wp 400 ->
440 um (CM up), Wn 130 -> 125 um and the clamp 20 -> 30 um wide (the fast corner's |uBus| back under
2 V with the larger clamp current).

The second layout (final sizes, 34 668 um2) extracted, the short grid's three points, each with its RC
style, both loads: all 175 figures pass. Worst per row: |uBus| 910.5 mV (ss_rh/125/2.97 hrhc, 40 ohm,
the end of a 40 Mbit/s bit; the 10 Mbit/s level there is 937 mV) .. 1867 mV (ff_rl/-40/3.63 lrlc,
45 ohm); edges 5.66..7.1 ns; delays <= 9.8 ns, mismatch <= 0.18 ns, |trise - tfall| <= 0.25 ns; CM step
<= 289 mV; Idle -> active 15.3 ns, active -> Idle 22.7 ns; Idle_LP 89 ns, 6.2 mV; 42.6 mA in Data,
0.27 mA in Idle. The tightest margin is the extracted slow corner's |uBus| at 40 Mbit/s (1.2 %): the
wiring adds ~3 ohm in series at hrhc and the 25 ns bit ends 27 mV short of the settled level.

## 14. The full grid (schematic, outside CI): what fails and why

`check tx -grid full -level sch` (81 points x 2 loads, full-grid.txt): 4699 figures, 4633 PASS, 66 FAIL,
all in two rows: tx_cm_step (up to 629 mV at fs_rh/125/3.63, 40 ohm; 427..629 mV at 3.63 V and 125 C
or 27 C, and 442..469 mV at sf/-40..27/2.97) and tx_cm_idle (up to 2.357 V at fs_rh/125/3.63, after
the return to Idle). Every other row passes over the whole grid: |uBus| 907.2 mV (fs_rh/125/2.97) ..
under 2 V, edges 5.16 ns (sf_rl/-40/3.3) .. 7.0 ns, delays <= 7.0 ns, mismatch <= 0.195 ns,
transitions <= 22.7 ns, 45.6 mA in Data, 0.30 mA in Idle.

Why: in Data the common mode is set by the bridge alone, CM = VDD/2 + I (Rn - Rp)/2, and nothing ties
it to the reference:
* the process skew moves Rn - Rp: sf (slow nfet, fast pfet) puts the CM high (2.44 V at sf_rh/-40/2.97),
  fs low; the short grid (tt, ss_rh, ff_rl) never skews the two;
* the supply moves VDD/2 by +-0.17 V, and the gate clamp that keeps |uBus| under 2 V at 3.63 V does it by
  weakening the nfet there, which raises Rn and the CM further at 3.63 V, most at 125 C (the clamp level
  vref + |Vgs,p| falls with temperature);
* a Data CM away from 2 V also upsets the reference at Data -> Idle: the lines' charge (20 pF x up to
  0.6 V) moves the regulator's output, which can source but hardly sink (its 31 uA divider), and it is
  still 0.36 V high 195 ns later (tx_cm_idle).
The CM window (+-0.4 V) is narrower than skew + supply (+-0.45..0.5 V) for an open-loop bridge on VDD.

The fix (not done; a topology change): close a loop on the common mode. The nfet clamps already set
the nfets' gate level; driving the clamp pfets' gates from an amplifier that compares the lines'
midpoint ((bp + bm)/2 through two ~20 kohm poly resistors, 40 kohm across the 40 ohm load: negligible)
with vref, instead of from vref directly, makes Rn follow whatever the CM needs: CM = vref in Data as in
Idle, for any skew, supply or temperature; |uBus| then follows from the pfets' drive alone (its
spread would need the pfet gates' low level clamped likewise). A cheaper half-way step, a clamp on the
pfet gates too (|Vgs,p| limited at 3.63 V), would take the supply out of both switch resistances but
not the skew. Either needs a new layout and extraction; there was no time left in this session.
