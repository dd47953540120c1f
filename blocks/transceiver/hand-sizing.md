# transceiver -- hand analysis (issue 24; docs/hand-analysis.md section 14)

One bus node of soslice: node A's transmitter drives the bus, its own receiver reads it back. Nothing
is sized here: the transceiver is a composition of finished blocks, and this note works out what the
composition must give (the trx_* rows) from the blocks' own figures (their datasheets, schematic
short grid unless said), then says how each row is measured.

## 1. Composition and pins

`.subckt transceiver vdd vss txd txen lpreq rdata ridle bp bm` (transceiver.spice), four instances of
our own cells, nothing else:

| instance | cell | nets | role |
|---|---|---|---|
| Xbg | bandgap | vdd vss vbg | 1.22 V reference into the regulator |
| Xreg | regulator | vdd vss vbg vref vref | 2 V Idle level; its Kelvin sense vsns tied to vout (vref) in the cell, at the Tx's idle switches' sources, which are its only load |
| Xtx | tx | vdd vss txd txen lpreq vref bp bm | the H-bridge transmitter (TxEN active low, the Idle_LP request active high, overriding) |
| Xrx | slice | bp bm rdata ridle vdd vss | the receiver slice (topology A, the laid-out winner) |

The bias block is inside the slice already: `slice` instantiates `Xbias ... bias` (blocks/slice/slice.spice,
the laid-out slice's first line) and distributes its four currents to the three comparators and the
idle filter. The Tx has its own small slew-control bias (I = Vgs/R, in tx.spice) and the regulator its
own (I = (vbg - Vgs)/R). So "the bias block" of the issue is placed through the slice; a second copy
would be unused.

Pins: vdd, vss; the controller's TxD, TxEN, Idle_LP request (inputs, 3.3 V logic); Rdata, Ridle
(outputs, full swing); BP, BM (the bus). One supply pin feeds all four blocks (the Tx's bridge current,
up to ~45 mA, returns through vss): the benches measure the whole node's current.

## 2. Currents per state (rows trx_idd_data <= 58 mA, trx_idd_idle <= 3 mA)

| state | Tx + regulator + bandgap (tx datasheet) | slice (slice datasheet) | sum |
|---|---|---|---|
| Data (40/45 ohm) | 35..46 mA (tx_idd_data, worst sf_rl/-40/3.63, 40 ohm) | ~0.9 mA (idd_slice 915 uA worst) | 36..47 mA |
| Idle | 0.27..0.30 mA (tx_idd_idle) | ~0.65 mA (the slice's bias, comparators and filter at rest) | ~0.9..1.0 mA |
| Idle_LP | the Tx's pull-downs carry no current at 0 V: ~ the Idle figure | less than in Idle: with both lines at 0 V the comparators' input pairs and the level shifts (Vgs/R loops on the lines) starve | measured 0.27..0.37 mA (report idd_lp), below the Idle figure |

The Data current is the bridge's: |uBus| / RL ~ 1.5 V / 40 ohm = 37 mA at tt (the Tx's tx_idd_data
row holds its spread). The slice takes its ~10 uA per line from the bus lines (the level shifts),
which the Tx supplies: part of the Data current. Limits: 58 mA and 3 mA (section 14), margins ~10 mA
and ~2 mA. Idle_LP has no row: it is reported (report idd_lp, the prbs bench) so that the
datasheet shows the current in each of the three states.

## 3. TxD -> Rdata delay per edge (rows trx_tpd_* <= 80 ns, mismatch <= 7 ns)

The path is the Tx's delay TxD -> uBus at the middle of its swing (tx_tpd_*: 5.5..7 ns schematic,
up to 9.8 ns extracted) plus the slice's delay uBus zero crossing -> Rdata (tpd_*: 4.7..5.3 ns
schematic, up to 11.9 ns extracted, with the slice's bus-source edges; here the edges are the Tx's
own, ~6 ns 20-80 %: the comparator sees a steeper zero crossing than the slice bench's 18.75 ns edge).
The two delays do not simply add: the slice's comparator trips at uBus = 0 (+- hysteresis/2 = 22 mV),
which the Tx's edge reaches before its mid-swing (the Tx's delay is to the middle of its levels, i.e.
to uBus = 0 for a symmetric bridge): the sum is ~ 6 + 5 = 11 ns schematic at the slow corner,
~20 ns extracted, against 80 ns. The mismatch is the difference of two sums: Tx 0.1..0.2 ns + slice
0.3..1 ns, so <= ~1.2 ns against 7 ns.

Measured per edge (bench tran): the largest delay over the frame's rising (falling) data edges, of
which the first rise ends the TSS (a long Data_0 run: the comparator's input was saturated longest,
the worst history) and the others follow single bits and runs of two. 10 and 40 Mbit/s frames run in
the same transient, both loads at each grid point.

## 4. What a controller sees of a frame: TSS and Data_0 hold (rows trx_tss_*, trx_d0_hold_*)

Rdata = c0 OR Ridle (slice hand-sizing): while Ridle is high Rdata reads 1 (Idle). A frame starts with
the transmission start sequence (TSS), a run of Data_0 after Idle; the first t_act of it is swallowed.
With TxEN and TxD falling together (the TSS's start), Ridle falls tact after TxEN (the Tx's Idle ->
active time, tx_t_idle_active 11..15 ns, plus the slice's activity reaction t_act, 143..197 ns
schematic): Rdata falls then (c0 is already 0). The TSS of N bits ends with TxD rising at N Tb, and
Rdata rises tpr1 (the TxD -> Rdata delay of that edge) later. So Rdata shows

    W(N) = N Tb + tpr1 - tact

of Data_0. "At least one Data_0 bit" asks W >= Tb:

    N >= 1 + (tact - tpr1) / Tb,   N_min = ceil(1 + (tact - tpr1)/Tb)   (at least 1)

With tact = 155..210 ns and tpr1 ~ 8..11 ns: at 10 Mbit/s (Tb = 100 ns) N_min = 3 (1 + 1.45..2.0,
the upper end at the boundary: 3 for tact - tpr1 <= 200 ns); at 40 Mbit/s (Tb = 25 ns) N_min = 7..9.
Limits (section 14, with the slice's t_act limit 450 ns): 6 and 19 bits. The figure is an integer;
the formula assumes that Rdata falls inside the TSS (tact < N_trial Tb): the bench's TSS are 8 bits
(800 ns) at 10 Mbit/s and 24 bits (600 ns) at 40, both longer than the t_act limit (450 ns) plus the Tx's
Idle -> active time; if Rdata had not fallen inside the TSS the bench prints 99 (fails).
Why measured this way: one transient gives tact and tpr1 at every grid point; running TSS of every
length N (3..19) would cost one transient per N. The cross-check does the direct thing on another run:
it reads the width W of the Data_0 pulse on Rdata and counts back N = ceil(Ntss + 1 - W/Tb).

At the frame's end the bus returns to Idle (TxEN rises; the last bit Data_0, the worst case: a last
Data_1 is indistinguishable from Idle on Rdata). c0 keeps the last data bit (its hysteresis: uBus -> 0
does not cross +22 mV), so Rdata stays at Data_0 until Ridle rises: the Tx's active -> Idle time
(tx_t_active_idle, 22 ns) plus the slice's idle reaction (t_idle 112..187 ns schematic), ~135..210 ns,
against the 400 ns limit (the idle reaction limit). Measured from TxEN at VDD/2 (rising) to Rdata's
rise through VDD/2: the controller's view, which includes the Tx's part.

## 5. The PRBS proof (row trx_bit_errors = 0) and why the patterns are short

The flow's decoder (flow/lib/bus.tcl, -decode prbs) samples Rdata and Ridle at each bit's centre
shifted by the best fixed delay within the transceiver's delay limit (80 ns), and excuses the first
t_act limit (450 ns) of every activity segment and the first t_idle limit (400 ns) of every idle
segment (the reaction times, as the slice's own row does); every other bit counts.

Patterns of our own (tests/cases/trx_burst_10.pat, trx_burst_40.pat): Idle -> Data -> Idle -> Idle_LP
-> Data -> Idle, each data segment PRBS7 bits starting with Data_0 (as a TSS), Idle_LP entered from
Idle (the Tx's lines to 0 V) and left straight into Data. Their lengths follow from the excuses: at
10 Mbit/s a data segment of 16 bits keeps 11 counted bits (single bits and runs of 2, 3 and 4 of both
values), an idle segment of 6 bits keeps 2 counted bits after the 400 ns excuse; so 54 bits in all
(5.4 us) instead of the slice's 149-bit burst. At 40 Mbit/s the excuses are 18 and 16 bits, so data
segments of 36 bits (18 counted) and idle segments of 18..28 bits: 126 bits (3.15 us). A schematic
run costs ~60 s on one core (1 ns steps at ngspice's default tolerance: the decoder reads settled
levels mid-bit; 0.5 ns steps at reltol 3e-4 decoded the same bits in 108 s).
Coverage of rate x load x corner at a cost of 16 runs: each of the two PRBS benches (prbs, the
loopback; prbsb, node B's receiver slice on the same bus) runs an L4 array (tt all four rate/load
cases, each extreme two), crossed between the benches so that together every rate meets every load at
every corner of the short grid. Outside CI (-grid full) both run every case at every point of the
full grid.

## 6. A second node on the bus (bench prbsb)

Node B's receiver slice hangs on the same lines: its level shifts sink another ~10 uA per line and its
inputs add their capacitance to the 10 pF per line of the bench: negligible against the bridge (a
40 ohm load) and the idle switches (the regulator's 2 V through ~100 ohm). Node B reads node A's burst
with the same decoder; node A's own Rdata and Ridle are written too (columns 8, 9).

## 7. Cross-checks and their tolerances

Every figure of bench tran has an independent second measurement (block.tcl, -why of each xcheck):
bench xtran repeats the two frames in another deck (Gear integration against trapezoidal, reltol
1e-4 against 3e-4, steps <= 0.2 ns against 0.5 ns) and is read by other code: the delays, their
mismatch, the Data_0 hold and the current averages by the flow's Tcl decoders (interpolated
crossings, trapezoidal charge) on its waveform, the TSS from the width of Rdata's Data_0 pulse on a
20 ps grid (N = ceil(Ntss + 1 - W/Tb)) instead of from two delays. Measured agreement (schematic, tt
and ss_rh/125/2.97, both loads; `xcheck transceiver -level sch`: 60 of 60 agree):

| figure | tolerance | worst difference |
|---|---|---|
| TxD -> Rdata delays | 0.1 ns + 1 % | 8 ps |
| delay mismatch | 0.03 ns + 5 % | 7.7 ps (the figure 0.27..0.36 ns: x2 moves it by >= 0.27 ns) |
| TSS | 0.5 bit (equal integers) | 0 |
| Data_0 hold | 0.5 ns + 1 % | 0.11 ns |
| currents (Data; Idle, Idle_LP) | 50 uA + 0.5 %; 2 uA + 1 % | 0.3 uA; 1.2 nA |

Each cross-check's planted errors (x2, half, sign, the swapped figure: -plants) were replayed against
the stored runs (the procedure of tests/crosscheck.test): 60 planted, 60 caught (schematic).

## 8. Results (short grid; the datasheet holds every figure, both levels)

| row | hand estimate | schematic short grid | extracted short grid (RC pairs) |
|---|---|---|---|
| trx_bit_errors | 0 | 0 bits at every run (loopback and node B, 10 and 40 Mbit/s, both loads, 3 corners) | 0 bits (loopback at 3 corners, node B at tt) |
| trx_tpd_rise/fall_10/40 | ~11 ns (sch), ~20 ns (pex) | 6.9..9.9 ns (worst fall_10, ss_rh/125/2.97, 45 ohm) | 10.6..18.5 ns (worst fall_10, ss_rh/hrhc) |
| trx_tpd_mismatch_10/40 | <= 1.2 ns | 0.24..0.36 ns | 0.0002..0.56 ns |
| trx_tss_10 | 3 | 3 bits at every point | 3..4 bits (4 at ss_rh/hrhc) |
| trx_tss_40 | 7..9 | 7 (ff_rl) .. 9 (ss_rh) bits | 8..11 bits |
| trx_d0_hold_10/40 | 135..210 ns | 122..188 ns | 190..344 ns (ss_rh/hrhc: margin 56 ns) |
| trx_idd_data | 36..47 mA | 24.5..45.0 mA | 23.6..43.8 mA |
| trx_idd_idle | 0.9..1.0 mA | 0.78..1.19 mA | 0.77..1.18 mA |
| idd_lp (report) | ~ Idle | 0.27..0.37 mA | 0.31..0.37 mA |
| area_trx | 200 000 + routing | 190 031 um2 (437.3 x 434.6 um) | same |

Extracted, the idle filter is slower (the slice's extracted t_act and t_idle run up to 331 and ~300 ns,
slice datasheet): tact reaches 257 ns at ss_rh/hrhc (1 + (257 - 18)/100 = 3.4), so the 10 Mbit/s TSS needs 4 bits there and the
40 Mbit/s one 11; the Data_0 hold (TxEN -> Ridle high) reaches 344 ns, 56 ns inside its 400 ns limit:
the tightest row of the transceiver.

The delays match the sum of the blocks' (the comparator trips at uBus ~ 0, reached ~3 ns before
the Tx's mid-swing, which is why the sum is below Tx + Rx from the blocks' benches). The TSS at
40 Mbit/s follows tact (TxEN -> Ridle low) 147..203 ns: 1 + (tact - tpr1)/25 ns = 6.6..8.7; at 10 Mbit/s
1 + (tact - tpr1)/100 ns = 2.4..2.94 (3 bits: the slow corner 6 ns from needing 4).

## 9. Planted faults

Transceiver-level faults are wiring faults of the composition (block.tcl, `tclsh flow/faults.tcl
transceiver`), each must fail trx_bit_errors on the prbs bench:
* rx_swapped: the slice's bus inputs crossed (Xrx bm bp): every data bit is read inverted.
* rx_outputs_swapped: the slice's Rdata and Ridle outputs crossed: Ridle carries the data in a frame.

The fault the brief suggested, the regulator's output cut from the Tx's vref, was planted and is
*not* caught by any transceiver row (measured, schematic tt, both rates and loads): with the idle
switches' sources open, the two idle switches still tie the lines to each other (uBus = 0 in Idle),
but to no level: from the power-up and after each frame the lines sink towards 0 V (the receiver's
level shifts sink ~10 uA per line), and the receiver reads a bus near 0 V as Idle_LP, which is
Ridle = Rdata = 1 exactly as Idle. So 0 bit errors, Ridle's edges within 5 ns of the clean run's,
and only the Idle current falls (0.94 -> 0.35 mA: the slice's comparators starve at 0 V), which the
row trx_idd_idle (maximum 3 mA, no minimum) cannot see. The fault is caught one level down, by the
Tx's own planted fault idle_drive_opened (tx_cm_idle). To catch it at the transceiver level the table
would need an Idle-level row for the node (e.g. the Idle common mode, or a minimum on trx_idd_idle):
a spec change for the lead, not made here.

The phase-2 faults of the Tx (output_missized, idle_drive_opened) and the regulator (the
compensation removed) are declared in their own blocks.

## 10. The start of every bench (issues 30, 41)

Every bench of the block begins in the powered-up Idle (TxEN high, no Idle_LP request: both lines at
the regulator's 2 V through the Tx's idle switches, Rdata = Ridle = 1). Until issue 30 the benches
reached it by ngspice's power-up transient alone (`optran 0 0 0 100n 40u 10u`: every source ramped
from 0 over 10 us, 40 us in all, no Newton, gmin or source stepping). On the extracted netlist
(10 130 nodes, KLU) that start is not reliable:

* At ff_rl/-40 C/3.63 V/lrlc with 45 ohm (the prbs deck at 10 Mbit/s and the tran deck) it stops with
  `Transient op failed, timestep too small`: 8 849 of its 8 863 node voltages are beyond 1 kV (bp
  -2.4e7 V; `xdut.vss.t5`, 1.5 ohm from the grounded vss pin, at -4.7e6 V): the linear solution blew
  up; no node is at fault (the node ngspice names changes with any change of the deck: `xdut.vss.t5`,
  `xdut.vss.t70`, a bandgap PNP). Every node has a DC path to a pin (resistors, device terminals); the
  same deck starts with Sparse 1.3 instead of KLU, with 40 ohm instead of 45, without rshunt, with
  gmin = 1e-10, with the 71 resistors below 10 mOhm raised to 10 mOhm, and as a plain transient from
  0 V with ramped sources: a numerical edge, not a circuit fault. KLU refactors every time point with
  the pivot order of the ramp's first (unpowered) factorization; a new order only on an exactly
  singular matrix.
* Over 30 points (15 corners of the full grid, both loads, this deck's start): 4 blow-ups (ff_rl/-40/
  3.63/45, ff_rl/-40/2.97/45, ss_rh/-40/2.97/40, ff_rh/-40/3.63/45), one start that is no Idle
  (tt/-40/3.63/45: Ridle -7 mV, bp 4.25 V, above the supply, no error printed) and one that did not
  end (tt/-40/3.63/40: stopped after 25 min); 24 good starts; 44 s per start on average (without the
  one that did not end).
* A start may also land on a false root of the kit's xhigh_po resistor model: its body resistance is
  `rbody (1 - bp2 + bp2 sqrt(1 + (bq2 Efac V)^2))` with bp2 = -0.1228, which falls to zero at
  ~107 V across the slice's 16.2 um level-shift pieces and is negative beyond. Measured: at
  sf_rl/27/3.63/lrlc, 40 ohm, true gmin stepping "completed" with the level-shift chain's internal
  nodes at +-2.4e9 V, bp at 4.394 V and 9.4 mA of the supply current leaving through ngspice's node
  shunts (rshunt = 1e12) instead of vss.

The start of issue 30 (`optran 1 1 1 100n 40u 10u`: Newton from the all-zero guess, then gmin
stepping, then source stepping, each with a new factorization; the power-up transient as the RETRY)
still left the extracted transceiver unmeasured on a clean clone (issue 41: ff_rl/-40/3.63/lrlc,
40 ohm, gmin stepping on a false root with bp at 4.37 V and 9.4 mA through the shunts, the power-up on
lines at -0.8 V). The extraction is made anew on each machine and Magic writes its elements in
another order each time, so the linear solver pivots otherwise and a start that works on one
extraction is not shown to work on another. Measured on six extractions of the same layout (each a
run of the pex stage, kept outside the repository), the old start cut at 20 ns, at ff_rl/-40 C/3.63 V
with the tran and the prbs decks at both loads (24 starts):

* Newton from the all-zero guess converged in none.
* of the 12 starts with 45 ohm (all 12 with 40 ohm were good here), 2 did not end within 15 min and
  gmin stepping ended on a false root at 8 (both decks; on 5 of the 6 extractions): the level
  shift's output `Xrx.bps` at 169 kV (an xhigh_po piece of the level shift far beyond the voltage
  where its resistance is zero, above), the lines at -0.828 and -0.755 V, 2.2 uA through the shunts;
  the same root to 10 uV on every extraction that found it.
* the power-up transient (the RETRY) after those 8: one `timestep too small`; the 7 others ended on the
  Idle (the nodes compared, vbg, vref, pg and bp, within 0.06 mV of a DC start's Idle on other
  extractions), but 4 of them failed the Idle test: the current not through vss, taken at the start
  itself, was 2.1..21 uA. That is no false root: the transient's last 100 ns step leaves capacitor
  current in the solution it hands over; two 0.1 ns steps later it is below 0.4 uA, and ~30 nA after
  50 ns.
* source stepping alone reached the Idle at 23 of the 24 starts; at the 24th (one extraction, tran,
  45 ohm) it failed (also with Sparse 1.3, and with 10 or 50 fixed steps instead of ngspice's
  adaptive ones), without a false root; the power-up transient after it reached the Idle.

Why source stepping: it is a DC power-up. Every source is raised from 0 in steps and each step's
solution is the next one's first guess, so the path starts at the unpowered circuit and follows its
solution as the supply rises; a false root of the xhigh_po model lies beyond ~107 V across a piece,
far from that path. Newton from the all-zero guess at full supply, and gmin stepping (the sources at
full value from the first step, the nodes held near 0 V by large shunts that are then taken away),
take steps that reach it (an explanation of the measurements above, not traced step by step).

The start now (all five benches, both levels; issue 41): `optran 0 0 1 100n 40u 10u`, i.e. source
stepping, and the power-up transient (every source ramped from 0 over 10 us, 40 us in all) only when
the stepping fails. Then the start is held to the powered-up Idle: Rdata and Ridle above VDD/2 and both
lines inside the receiver's common-mode range 1.5..2.5 V at the start (a bandgap that did not start
leaves them at 0 V), and the supply current returning through vss: |i(vdd) + i(vss)| averaged over
50..90 ns, before the first stimulus edge of every bench (tran and xtran 100 ns, prbs, prbsb and eye
>= 100 ns), below 1 uA, and the run at least that long. Averaged, not taken at the start (the power-up
transient's capacitor current, above) nor as the largest value over the window (the integration's
ripple reaches +-1 uA around a mean of ~30 nA at a good start). A false root's current through the
shunts is DC and stays. Any other start is redone by gmin stepping (`optran 0 1 0`, a `RETRY` line,
which the flow records; its false roots fail the same test), and a redone start that is no Idle
either, or that fails, is an error: the figures of that run are unmeasured, never a result.

Measured with this start (the benches' own control section, the run cut at 100 ns; ngspice's default
itl2, below): 60 starts, all the powered-up Idle at the first start, no RETRY: the 24 above (6 extractions,
ff_rl/-40/3.63/lrlc, tran and prbs decks, both loads) and the tran deck with both loads on two of the
extractions at nine more points (sf_rl/27/3.63, where issue 30 met the false root; ff_rh/-40/3.63;
ss_rh/-40/2.97; tt/-40/3.63; ff_rl/-40/2.97; sf_rh/-40/2.97; sf_rl/-40/2.97; tt/27/3.3;
ss_rh/125/2.97; each with its RC style): 53 by source stepping, 7 by the power-up transient after the
stepping failed; bp 1.969..1.980 V, the current not through vss 9..45 nA (50..90 ns). 37 s per start
on average over the first 16 (28..95 s; three at once on three cores), the old start's good ones
17..39 s.
With ngspice's iteration limit per source step (itl2, default 50) raised to 200, 3 of 4 of those 7
tried completed the stepping (ff_rl/-40/3.63/45 tran, sf_rl/-40/2.97/45, ss_rh/-40/2.97/40; the 4th,
tt/27/3.3/40 on one extraction, not even with 1000), but a step's Newton iterations may then wander:
in the extracted short grid with 200 (18 runs, 91 of 91 figures measured and passing, 17 starts by
the stepping, one by the power-up transient, 0 RETRY, 1953 s at -j 3) and 14 more cut starts
(ff_rl/-40/3.63 on extractions 1..4), 2 of the 32 ended on a false root (extraction 1, 40 ohm, tran
and prbs: bp -0.86 V, 38 and 57 mA through the shunts; both caught by the Idle test and started by
the RETRY's gmin stepping). With 50 no start of the 60 did. So the benches keep ngspice's default.

The current limit of the Idle test, measured just past it (the tran deck's start, schematic,
tt/27/3.3, 40 ohm, a resistor planted from vdd to ground beside the bench): 3.667 MOhm (0.904 uA not
through vss over 50..90 ns) passes; 3.143 MOhm (1.054 uA) fails the start, the RETRY's too, and the
run prints the error.

The extracted short grid with this start (`check transceiver -level pex -grid short`, -j 3, the
sixth extraction): 18 runs, 0 with errors, 91 of 91 figures measured and passing, 0 RETRY; 14 starts
by the stepping, 4 by the power-up transient after it (tt/27/3.3 prbs 45 ohm at both rates, tran
45 ohm at tt/27/3.3 and ss_rh/125/2.97); 2121 s.
