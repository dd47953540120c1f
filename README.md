# soslice

The receiver slice of a FlexRay-style automotive bus driver, designed, laid out and signed off on
the open SKY130 process (`sky130A`): three comparators on the BP/BM pair, one slicing data and two
detecting Idle with hysteresis and a MOS-capacitor glitch filter, producing Rdata and Ridle as in the
reference protocol table. 3.3 V supply; `sky130_fd_pr__nfet_g5v0d10v5` and
`sky130_fd_pr__pfet_g5v0d10v5` are the only active devices. Three rival comparator topologies are
sized to one frozen specification table and compared. Client's brief:
`../shared/reference/statement-of-work.txt`.

## The two commands

    make            # the main job: full flow of the receiver slice (checks, sign-off, extracted re-check)
                    # (the rival topologies' slices run as informational stages: the report shows their rows)
                    # and writes the committed views where they differ (see "Committed views")
    make test       # the test suite (what CI runs: .ci/run); ends with 'N passed, N failed'

Both work on a fresh machine of the project's kind: `make setup` (run by `.ci/run` too) checks that
tclsh, ngspice, magic, netgen, klayout and iverilog are present and installs any missing one from
Debian's packages; the sky130A kit is expected at `$PDK_ROOT` (default `/opt/pdk`).

`make` on a clean clone of e79b3ea with an empty HOME, 6 cores shared with another run (session 6):
20 stages passed, 1 failed, 3300 s; the slice with topology B takes 2645 s of it (its window Monte
Carlo is a transient with the 320 MHz clock). The failed stage was the comparison report (gnuplot
crashes when HOME is empty; the report's plots now run gnuplot as the datasheets' do, and the report
was then made from that run's results with the fixed flow). On 8 cores (session 5): 2696 s.

## What is not met or not built: the unmet list

    make unmet      # prints the list from the committed files and the last results (no simulation)
    make release    # refuses while the list holds a row

One list, computed by the flow (`flow/lib/unmet.tcl`) and printed by CI at the end of every run,
after the stage times and before the `N passed, N failed` line, headed `UNMET: n rows`. Each row
says what (deliverable, or block, level, grid and spec row), why (`FAIL` with the worst figure, its
condition and its limit; `UNMEASURED`; `NOT BUILT`; `NOT RUN here` when this machine has no results
yet) and where the evidence is. It is computed from:
- `spec/scope.tsv`: every deliverable of the brief with the evidence the flow looks for (a block
  that loads, a sign-off that passed, a check table, the committed full grid, a planted fault caught
  with the clean design passing, a view file, rows of the table). A deliverable leaves the list only
  when that evidence appears; nothing there is a state set by hand;
- every row of `spec/spec-table.tsv`: a row that no block of the scope measures is `NOT BUILT`;
- the last check of each block and level (`build/<block>/<level>/check-<grid>.tsv`, each value judged
  again against the table in force): every row with a failing or unmeasured figure, and every row
  that no figure measures at that level (a bench not run there: `NOT RUN` in the check's summary);
- `blocks/<block>/full-grid.txt`: the full grid's worst cases;
- `build/tests/walltime.txt`: the last whole test run's wall time and the machine's cores (written by
  `tests/all.tcl` at the end of a run of every test file, just before it prints the list): the row
  `ci.time` stays while that run took over 3600 s (`FAIL` with the time), or ran on more than the
  brief's 2 cores (`UNMEASURED`, with the time: it says nothing of a 2-core machine). The time is the
  test run's own, without `.ci/setup` (seconds when the tools are installed).
A row may stand as "out of reach" only with `docs/unmet/<row>.md` holding its best figure, the
analysis and three recorded attempts; it stays in the list.

A regression fails CI even though the list would show it. `spec/unmet-landed.tsv` records what CI's
checks left unmet at the last landing: block, level, row (or `xcheck:NAME` for a cross-check), and the
reason (the open issue and best figure, or `docs/unmet/<row>.md`). Every other row and cross-check
was met then. A block's check passes CI only when each row it fails is both in the list and in that
record (`tests/blocks.test`). The same holds for each disagreeing cross-check (`tests/crosscheck.test`).
A row of the record that is met now also fails CI until it leaves the file, so that its next
regression is caught (unless its reason starts `intermittent:`, a figure unmet in some runs of the
same sources, with the cause written there; none is held so today). A check that could not run fails.
The list marks each failing row that the record does not hold `REGRESSION (met at the last landing)`. The record is written by hand at a
landing, from that landing's CI; the table's limits are never touched.

Other targets: `make sim-BLOCK`, `make check-BLOCK` (`GRID=typ|short|full`, `LEVEL=sch|pex`,
`JOBS=N`), `make layout-BLOCK drc-BLOCK lvs-BLOCK pex-BLOCK lef-BLOCK signoff-BLOCK`, `make spec`
(validate the table), `make models` (make the reduced model library). `make -j` runs blocks in
parallel; inside a block the flow runs `JOBS` ngspice processes at once.

## Folders

| folder | what is there |
|---|---|
| `spec/spec-table.tsv` | the specification table, the contract (see below) |
| `docs/hand-analysis.md` | the hand analysis that set every team limit; `docs/kit-numbers.md` its kit numbers (generated by `flow/hand/kit-numbers.tcl`) |
| `docs/flow-api.md` | how a block declares its benches and figures |
| `flow/soslice.tcl` | the flow's command line: `spec`, `models`, `sim BLOCK`, `check BLOCK`, `datasheet BLOCK`, `plots BLOCK`, `model slice`, `compare`, `unmet` |
| `flow/lib/` | the flow: model library cutter, table reader, grid, ngspice runner, checker, bus source and decoders, the committed views' comparison (`views.tcl`), scratch copies of the repository for planted test bugs (`scratch.tcl`) |
| `flow/signoff/` | layout sign-off: Magic layout, `drc(full)`, netgen LVS, extraction, LEF, area, picture (its README) |
| `flow/bus/` | the PRBS pattern generator |
| `flow/main.tcl` | the main job |
| `flow/faults.tcl` | runs the clean design through the benches and sign-off stages the faults use, then plants a block's declared netlist faults and its layout faults (the patches `tests/cases/faults/BLOCK-{spacing,short,open,size}.patch`, each on a scratch copy), and proves the checks catch them (fails if the clean design fails) |
| `spec/scope.tsv` | the brief's deliverables and the evidence the flow looks for: the unmet list (`make unmet`) |
| `blocks/<block>/` | one folder per block: netlist `<block>.spice`, `hand-sizing.md`, `benches/`, `block.tcl`, `layout.tcl`, `datasheet.md` |
| `blocks/bias/` | the shared bias generator (Vgs/R on xhigh_po), four 10 uA outputs |
| `blocks/comp_a/` `comp_b/` `comp_c/` | the three rival comparators: A the reference (preamp + positive-feedback decision + self-biased buffer), B a clocked latch (320 MHz sample clock, Tclk 3.125 ns as its benches run it; `tests/flow.test` flow-20 holds every clock figure written beside a clock to that period), C a complementary-input continuous-time comparator |
| `blocks/slice/` | the receiver slice: `slice.spice` (topology as a parameter: `slice_a/b/c`; `slice` = the laid-out winner), `layout.tcl` (the whole slice, placing the comp_a and bias cells), `slice_model.v` (behavioural Verilog model) with `slice_params.vh` (its measured parameters, generated), `datasheet.md` |
| `reports/comparison.md` | the topology comparison and recommendation, generated by `tclsh flow/soslice.tcl compare` |
| `blocks/bandgap/` | phase 2: the bandgap reference (parasitic PNPs 1x/8x/1x in a common-centroid array with dummies, xhigh_po ratio, self-biased amplifier, start-up), laid out and signed off, in CI |
| `blocks/regulator/` | phase 2: the low-dropout regulator making the 2 V bus reference from the bandgap (folded-cascode error amplifier, 200/1 pfet pass device, cascode-compensated with MIM Cc, 20 pF on-chip output MIM, high_po divider with dummies; its benches hold the bandgap: `uses bandgap`), laid out and signed off, in CI; `em regulator` also judges its extracted wiring |
| `blocks/tx/` | phase 2: the LVDS-like transmitter (paper 000 Fig. 5: an H-bridge of multi-finger pfet/nfet switches around the bus, current-starved pre-drivers for the slewed edges, two idle pfets to the regulator's 2 V, two Idle_LP pull-downs, a decoder of our own gates from TxD, TxEN and the Idle_LP request; its benches hold the regulator and the bandgap: `uses regulator bandgap`), laid out and signed off, in CI; `em tx` judges its extracted wiring at the bridge's tens of mA |
| `blocks/transceiver/` | phase 2 (issue 24, in progress, not yet in CI): the transceiver laid out whole (the tx, regulator, bandgap and slice cells placed by one script, LVS through the hierarchy), its loopback PRBS benches driven from the pattern's controller inputs (`@TXSTIM@`), node B's receiver on the same bus, the Verilog model `transceiver_model.v` (`model.tcl` fits and checks it edge by edge) and `compare.tcl` (paper 001 Table 6 against the flow's figures, `reports/transceiver-comparison.md`); every bench starts by source stepping, a DC power-up (`optran 0 0 1`; the power-up transient only when the stepping fails), held to the powered-up Idle (Rdata, Ridle high and both lines at 1.5..2.5 V at the start; the supply current through vss, averaged over 50..90 ns, under 1 uA) and redone by gmin stepping otherwise, an error if that is no Idle either (issues 30 and 41: Newton from zero and gmin stepping ended on a false root of the kit's xhigh_po model on 5 of 6 extractions at ff_rl/-40 C/45 ohm, and the extraction's element order differs on every machine; the new start measured on 6 extractions and 10 corners: 60 of 60 starts the Idle, none redone; `hand-sizing.md` section 10); no test of CI plants a leak past the Idle test's 1 uA (measured by hand: 0.90 uA passes, 1.05 uA fails); short grid at -j 3: schematic 13 min (not re-timed), extracted 35 min (91 of 91 figures, session 12) |
| `blocks/sample_inv/` | the flow's sample block (a plain 3.3 V inverter) that the tests run through the grid and the sign-off |
| `tests/` | the tcltest suite; `tests/cases/` test inputs we wrote (patterns, decks, a tightened table, the planted layout and extraction faults `faults/*.patch`); `tests/fixtures/` files taken from elsewhere (`shared-cases/`: the independent checker's cases, planted by `tests/cases.test`) |
| `.ci/run`, `.ci/setup` | CI entry and machine set-up |

Run outputs go to `build/` (git-ignored); the reduced model library to the cache
`$SOSLICE_CACHE` (default `~/.cache/soslice`), outside the repository.

## What CI runs, and its time budget

`.ci/run` runs `make test` (`tclsh tests/all.tcl`), which ends with the stage-time table and the
line `N passed, N failed, N skipped`. It must finish within 60 minutes on a 2-core machine. The
flow runs `nproc` ngspice processes at once, each on one thread (`flow/lib/sim.tcl` starts each
ngspice process in a run folder of its own beside its deck, `<deck>.run/`, whose `.spiceinit` sets
`num_threads=1`, and where the process writes its side files: ngspice's default two OpenMP threads cost ~1.6x
the CPU for ~1.2x the speed).

**The 60-minute budget is not met** (issue 43), and the unmet list says so: its row `ci.time`
(`spec/scope.tsv`, evidence `citime 3600 2`) is judged on the last whole test run's own wall time and
the machine's cores (`build/tests/walltime.txt`, written by `tests/all.tcl` at the end of a run of
every file, just before the list), so that no release is cut while it holds. Measured:
- CI's own run of e083ad9 (session 11's landing): 4823 s (80 min), all passed;
- the independent checker's run of the same landing on two dedicated cores of an 8-core machine
  whose other six cores were busy: 10109 s (168 min, over CI's hard limit of 120 min): blocks.test
  5385 s, crosscheck.test 2849 s, faults.test 627 s, cases.test 461 s, models.test 279 s;
- session 12's clean clone of 81ade1e here: 6711 s (112 min) on five cores of an 8-core machine whose
  other three ran the transceiver's checks, 307 passed, 0 failed: blocks.test 3513 s (the regulator's
  extracted check 869 s, with its power-ups now at reltol 1e-5 (issue 40); the slice's 668 s;
  comp_b's 335 s), crosscheck.test 1559 s (regulator extracted 405 s, comp_b extracted 320 s),
  faults.test 557 s, cases.test 288 s, models.test 188 s.

Nothing was cut to meet it. Where the time goes is the simulation of every CI block's short grid at
both levels (`blocks.test`), of every figure's independent second measurement at both levels
(`crosscheck.test`), and of the clean design beside each planted fault (`faults.test`); the brief asks
for all three in CI. Meeting 60 minutes on 2 cores needs three quarters (CI's own machine: 3600 of
4823 s) to a third (the checker's busy one: 3600 of 10109 s) of today's simulation work
(for instance a cheaper extracted netlist for the long transients, or the cross-checks and faults
reading the check's own runs where they repeat them); none of it is done.

CI's own run of a531819 (session 7's last landing, CI's 2-core machine): **1873 s (31 min)**, 159
passed, 1 failed (the bandgap's extracted Monte Carlo cross-check: one sample's 'singular matrix'
warning, recovered by gmin stepping, counted as an error; the log parser now forgives it only when
the stepping completes, `tests/flow.test` flow-7d). On this machine the same suite measured 4800 s
with `taskset -c 6,7` beside six busy cores (session 7, 23d4d53) and 2462 s on four cores beside
helpers' runs (session 8, 2f0841b, before the fix: 159 passed, 1 failed, the same failure): shared cores
here are slower than CI's own. The table's session-8 column is that four-core run. Session 9 (01bbbd0,
with the transmitter): 5215 s on five cores shared with a helper's runs, 192 passed, 1 failed (the
conditions test: the transmitter's one transient measures both bit rates, now declared with
`figure -at`, b17245b); CI's own run of 846a6a8 took 2381 s, and the transmitter adds about 12 min on
2 cores (its row below). Session 10 (a clean clone of e385391, with the regression gate, the shared
cases, the views, the sign-off input gates and the worst-value tests): 6854 s on eight cores shared
with a helper's transceiver runs (blocks.test alone 3976 s), 263 passed, 7 failed; the failures were
mended after it and re-run alone: the bandgap's extracted Monte Carlo cross-check disagreed (now held in
`spec/unmet-landed.tsv` as intermittent), the input-pair case did not apply to comp_a's layout (its
width variables named again), and the views' extracted figures differed from the committed ones in
their last digits (then left out of the comparison; since issue 39 held to the figures' 2 % tolerance: "Committed views"). Session 11: CI's own run of
ef8daed took **4338 s (72 min), over the 60-minute budget** (within CI's hard limit of 120 min), 269
passed, 1 failed. The failing test was not named in the log's tail, and the test run now names every
failing test after the unmet list. A clean clone of ef8daed here: 5299 s on eight cores shared with
scratch runs (blocks.test 2475 s, crosscheck.test 1224 s, faults.test 671 s), 270 passed. **The budget
is not met, and no stage was cut to meet it.** The heaviest stages are the slice's extracted check
(546 s here), the regulator's (463 s), the slice's planted faults (375 s), and the comp_b and regulator
extracted cross-checks (247 and 249 s).

| stage (tests/…) | what | budget on 2 cores | session 6 | session 7 | session 8 (4 cores) |
|---|---|---|---|---|---|
| `blocks.test`: bias | sign-off | 1 min | 9 s | 20 s | 18 s |
| `blocks.test`: comp_a, comp_b, comp_c | sign-off, schematic short grid, extracted short grid (each at its corner/RC pair) | 3 + 10 + 3 min | comp_a 95 s, comp_b 438 s, comp_c 101 s | comp_a 193 s, comp_b 764 s, comp_c 201 s | comp_a 102 s, comp_b 352 s, comp_c 107 s |
| `blocks.test`: slice | sign-off, schematic short grid (incl. 30-sample Monte Carlo, PRBS at 3 corners), extracted short grid (PRBS at 3 corners) | 16 min | 726 s | 1545 s (sign-off 27 s, schematic 402 s, extracted 1115 s) | 672 s (sign-off 24 s, schematic 204 s, extracted 445 s) |
| `crosscheck.test` | every figure's independent cross-check, tt and ss_rh/125/2.97, both levels; planted errors; area | 12 min | 539 s | 1091 s (comp_b 655 s of it) | 523 s |
| `blocks.test`: tx (session 9) | sign-off, schematic short grid, extracted short grid (the regulator and bandgap held at schematic level: `uses -level sch`), `em tx` | 9 min | | | measured on 2 shared cores: sign-off 45 s, schematic 79 s, extracted 298 s, em 96 s; cross-checks 86 s (sch) and 201 s (pex, tt only); faults 138 s |
| `faults.test` | planted faults: sample_inv (5), slice (2 netlist + 4 layout), each after the clean design | 4 min | 165 s | 325 s | 176 s |
| `views.test` (issue 33) | every committed view against the one made now; sample_inv's sign-off and short checks (its datasheet); 5 gates | 2 min | | | measured on 2 shared cores: 139 s with every layout's LEF and picture stage run again (in CI the blocks signed off by `blocks.test` are read from their `signoff.txt`: ~50 s less; the transceiver's layout: ~25 s more); sample_inv 61 s of it |
| `cases.test` (session 10) | the independent checker's cases in scratch copies: three c-regress checks at tt (run together in the background), LVS of the pin-order cases, pex of the style-dropped case, worst.test of the c-worst copy, DRC of an emptied layout, the stale LEF | 4 min | | | session 10, clean clone of e385391 on 8 cores shared with a helper's transceiver runs: 239 s (the slice's tt check 165 s of it) |
| `signoff-inputs.test` (session 10) | the sign-off gates on removed or garbled inputs, the RC-style gate, the pin order: each just past and just inside | 1.5 min | | | session 10: 74 s |
| `worst.test` (session 10) | every worst/least/greatest pick on unequal inputs in every order (no simulation) | 1 s | | | session 10: 0.1 s |
| the rest | gates, sign-off gates, LEF access, models, flow, conditions, unmet | 4 min | 153 s | see the run's stage table | see the run's stage table |
| **total** | | **< 55 min** | 2226 s (37 min) | 4800 s (80 min) | 2462 s (41 min; bandgap 149 s of blocks.test) |

The full grid (81 PVT points, 200 Monte Carlo samples) runs outside CI: `make check-BLOCK GRID=full`.
Its summary and worst case per row are kept in `blocks/<block>/full-grid.txt` (written by that run)
and printed in the block's datasheet. Session 7, 8 cores shared by five runs at once (wall time of
each): comp_a 2 h 35 min at -j 2 (its offset Monte Carlo on all 81 points: 1620 chunks), comp_b
2 h at -j 3..4 (Monte Carlo on 11 points, `-fullgrid corners`; clocked transients, ~38 s of CPU per
10 Mbit/s delay deck), comp_c 38 min and sample_inv 6 min at -j 2, the slice 2 h at -j 3 (its Monte
Carlo at the short grid's three points, `-fullgrid short`), the bandgap 11 min at -j 2. A bench fixed
after such a run is re-simulated alone with `check BLOCK -grid full -rerun BENCH`.

## The specification table
`spec/spec-table.tsv` is tab-separated text: `#` lines are comments, the first other line is the
header `id parameter scope conditions min typ max unit client source revision`. `min`/`max` are the
limits in `unit` (`-` = none), `typ` our design target, `client` the client's figure printed beside
ours by the checker (or "team-set"), `source` where that figure comes from, `revision` `-` or the one
revision `rev1: <old> -> <new>: <reason>` made at milestone 1. Scope: `comparator`, `slice`, or
`both`; phase 2 (issue 20) adds `tx`, `regulator`, `bandgap` and `transceiver`: 54 rows set once from
`docs/hand-analysis.md` sections 11-14 (with the kit numbers of `docs/kit-numbers-p2.md`, made by
`tclsh flow/hand/kit-numbers-p2.tcl`) and frozen; each names its section (`tests/spec.test`), and the
unmet list shows each NOT BUILT until a block measures it. The checker prints one line per row and condition:

    row  level  condition  measured  limit  client  margin  PASS|FAIL

and exits 1 on any FAIL or any figure that could not be measured, 2 on bad input (malformed table
row, unknown corner or grid, missing `PDK_ROOT` or tool, a bench placeholder without a value).

Grids: `typ` = tt/27 C/3.3 V; `short` (CI) = tt/27/3.3, ss_rh/125/2.97, ff_rl/-40/3.63; `full` = 9 corners
(tt, and ss, ff, sf, fs each with the kit's resistor/capacitor corners high `_rh` and low `_rl`)
x {-40, 27, 125} C x {2.97, 3.3, 3.63} V (`docs/hand-analysis.md` section 10 says why these corners). Monte Carlo: fixed seed, 30 samples (typ, short), 200 (full);
sample k is drawn with its own seed (4242·100000 + k), so the flow runs the samples in chunks of 10,
one ngspice process each, and any chunking gives the same samples bit for bit (`docs/flow-api.md`).

### The conditions, as data
`spec/conditions.tsv` is the one place the conditions are written: corners, temperatures, supplies,
the grids, the Monte Carlo counts and seed, the bus loads (40 and 45 ohm), the bus capacitance
(100 pF), edges (3.75 and 18.75 ns), rates, the bus amplitudes (+-600 mV, +-300 mV for the
common-mode range), the common mode (2 V) and the corner/RC-extraction pairs. The flow reads them
(`flow/lib/cond.tcl`): the grids and Monte Carlo come from there, the bus source takes its capacitance
from there and refuses a bench that gives no load, edge, rate or amplitude, and every `block.tcl` takes
its bench values with `[cond NAME]` (the delay and reaction benches run the loads and edges as pairs,
`[pairs {EDGE bus.edge RLOAD bus.rload}]`: 3.75 ns with 40 ohm, 18.75 ns with 45 ohm). The PRBS
decoder's reaction and delay excuses are the table's limits. `tests/conditions.test` reads every row's
`conditions` text (grid, amplitude, edges, loads, capacitance, common mode, rates, Monte Carlo) and
holds it against the data and against what the benches of every block that measures the row really
run, on the short and the full grid.

### Every gate has a case just past its limit
`tests/gates.test` re-judges each CI block's stored results (`check -reuse 1`: no simulation) with
every row's limit, each side, moved just past the measured worst figure (by 1 % of the row's span: it
must fail) and just inside it (it must pass), at both levels; it also plants one flipped bit of Rdata
and of Ridle into the PRBS decoder and one wrong output into the low-power-idle bench, and gives the
reaction bench a stand-in slice whose Ridle never falls: t_act must fail with its lower bound, not go
unmeasured.
`tests/signoff-gates.test` does the same for DRC (one FEOL and one metal spacing violation), LVS (one
property error, short, open, swapped pin pair) and the extraction's negative-capacitor rule. Every
planted layout or extraction fault is a patch file, `tests/cases/faults/*.patch` (a deliberate test
bug, saying so in its first lines), applied to a scratch copy of the repository (`flow/lib/scratch.tcl`);
the delivered layout scripts and sign-off driver have no fault switch. CI writes
every gate's case to `build/tests/gates.txt`; the unmet list holds "every gate proven" until all are.
`tests/worst.test` holds every worst, least, greatest, first or last value the flow judges, reports,
lists or writes, each test naming the proc it holds: the check's least margin per row behind the
`.worst` files, `full-grid.txt` and the comparison report; the datasheet's extremes and, of equal
figures, the condition first in the grid; the ranking's least relative margin and cost, and the
recommended topology (the first of the ranking); the unmet list's worst figure; the gates' measured
worst; the largest supply current and the most loaded wire; the cross-checks' max/min and first/last
edge decoders; the model's fitted delays; the sign-off's DRC count, LVS top-cell verdict and area
boundary; the extraction's capacitor placement, the per-net capacitance gate's worst net and its
choice of nets (above 1 fF in either netlist), its ground node and coupling pairs; the RC-corner
check's nearest net; the lowest/highest supply and lightest/heaviest load the benches run at (taken
by value, not by the order of `spec/conditions.tsv`); the transceiver report's spans; the committed
views' tolerance scale. Each on unequal inputs in every order: a min and max swapped in any of them
fails it (issues 34 and 42, `../shared/cases/c-worst` and `c-worst2`; session 12 audited the flow
for picks and added 27, each proven to fail on its swap in a scratch copy). Positional picks that are
not a worst (the first unmeasured condition printed, the first tt PRBS run the model is fitted on)
and layout geometry are not held there. It needs no simulation and no results (`tclsh tests/all.tcl -file worst.test`).

A gate never passes on input it could not read (`tests/signoff-inputs.test`):
- DRC, LVS and PEX fail on a layout that is empty, zero bytes or cut short. The checks are: every
  `.mag` whole; Magic's read errors in its log; and Magic's own report of what it loaded (the top
  cell, its ports equal to the netlist's pins, and every cell with paint or a subcell).
- Every line of the DRC result file must parse.
- LEF access fails on a LEF with no pin, or with pins other than the netlist's.
- EM fails on a cut extracted netlist or operating point.

LVS also holds the pin order. Each block declares its delivered pins once (`pins ...` in
`blocks/<block>/block.tcl`). The lvs stage holds three things to those declarations: the block's
`.subckt` line, the `.subckt` line of every block of ours that its netlist includes (comp_a and the
bias inside the slice), and the extracted subckt. netgen alone pairs pins by name, and the layout
follows whatever order the netlist has, so two ports swapped in a `.subckt` line passed before.

`tests/cases.test` plants the independent checker's cases (`tests/fixtures/shared-cases`, copied
unchanged from `shared/cases`) in scratch copies of the repository, and requires the gate each one
names to fail there:
- c-regress: a design change missing a row met at the last landing; the touched block's check at
  tt/27 C/3.3 V must fail as a regression.
- c-pinorder: LVS of the block and of every block that holds it.
- c-rcstyle: the extraction.
- c-worst, c-worst2: `worst.test`.
- c-emptylayout: DRC.
- c-staleview: the committed views' check.
- c-extview: the committed-view comparison of a datasheet or the report with a stale extracted cell
  (the patch applied to a copy of the committed view), naming the file and the row.

### LEFs a router can use, supply pins sized for their current
Every committed LEF is read by OpenROAD with the kit's technology LEF: the cell placed alone in a die,
one net from each of its pins to the die's edge, global then detailed route on metal1..metal4
(`flow/signoff/lefcheck.tcl`, the sign-off's `access` stage and `tests/lef.test`, which writes
`build/tests/lef-access.txt`): every pin routed, no pin without an access point, zero route
violations, and every pin rectangle at least its layer's minimum width. `tclsh flow/soslice.tcl em
BLOCK` holds each supply pin against the kit's average current density (`DCCURRENTDENSITY` of the
technology LEF, given at Tj = 90 C) with the largest supply current the block's checks measured
(`build/<block>/em.txt`; CI runs it after each block's extracted check). A block that carries
milliamps (the regulator's pass device, the transmitter's bridge) also declares a bench `-role em`: an
operating point of its extracted netlist at the short grid's points, whose node voltages give every
extracted resistor's current. Magic's R extraction gives each resistor's two ends a position; Magic
says which layers are drawn there; a wire's width is `rsq L / R`, a via array's cuts `rcut / R` (the
kit's own figures), and each resistor is held to `J x width` or `J x cuts` of its strictest plausible
reading (li1, diffusion and poly, which the kit's LEF gives no figure, are counted, not judged).
Inside a FET's source/drain stripe Magic ties the finger's current to one point and lumps the
diffusion, li1 and contact rows around it into resistors that would read as one or two cuts: a
resistor with a FET terminal node at one end, or the channel or a source/drain diffusion (or its
contact) at both ends, is held instead to the stripe's row of mcon cuts (the gencells' full-metal
stripes; the stripe's length from the `.res.ext` device line). Not judged by the flow: the via2/via3
where a layout's straps cross the stripes inside that region (the transmitter's hand count is in
`blocks/tx/hand-sizing.md`), and a wire Magic lumps with its vias (listed with its current). Its
gates (a pin 5 nm under the minimum width, a pin no router reaches, a supply current, a wire's, a
via's and a stripe's current 1 % over the limit) are in `tests/lef.test`.

## Committed views: made by the flow, compared by CI
The committed views (every `blocks/<block>/<block>.lef` and `layout.png`, the datasheets and their
plots, `blocks/slice/slice_params.vh`, `reports/comparison.md` and its plots, the transceiver's
`transceiver_params.vh` and report) are made by the flow into `build/` first. By default (CI, the tests,
`make lef-BLOCK`, `tclsh flow/soslice.tcl datasheet|model|compare`) the committed file is only
compared with it (`flow/lib/views.tcl`): a difference fails with a line `VIEW <file>: FAIL` naming the
file and its first differing line (a table row by its name and the cells that differ). Only an explicit
update writes them, where they differ: the main job `make`, `make views` (from the last results in
`build/`, no simulation) or `-update 1` on `signoff.tcl` and on `datasheet`, `model`, `compare`.
`make views-check` compares every view from the last results and writes nothing: run it after `make`
on a clean tree to see what CI cannot check (below).
- LEF: the same text (Magic writes it the same from the same layout); independently of the text, every
  port label of the layout's GDS (read by KLayout: a text on a pin box) lies inside one of its pin's
  rectangles, on its layer, in the committed LEF. Layout pictures: the same bytes (KLayout 0.30.8 of the
  machine image draws them the same on every run; another version fails, naming the file).
  Datasheets and the reports: every line outside a table, every verdict, condition and word as
  printed; each figure in a table, **schematic and extracted alike**, within 2 % of itself or of its
  row's limit (the larger), and the `at` cell (the condition of a worst case) not compared. A verdict
  (`PASS`, `FAIL`, `UNMEASURED`) and every word of a cell are compared as printed. A reported result
  without a table row (no limit to scale by) is never held tighter than the absolute part of its own
  cross-check's tolerance (`datasheet::floors`; gate views-10c): comp_b's differential kickback at
  RSRC=10, about 2 uV and known to 1 uV by its cross-check, moved 0.00181 -> 0.00159 mV between two
  extractions of the same layout. Such a figure, at the simulator's resolution, is not held to a
  factor of 2 downwards: its half is within that 1 uV. Plots of simulated
  waveforms: a PNG of the same size, **their pixels not compared**. The datasheets no longer print the
  sign-off stages' run times, the one thing in them that varied from run to run.
- **Why not every figure exactly: the same sources simulate differently on another CPU.** CI's own run
  of ef8daed failed one test of 270. The tail of its log, all that came back, does not name it (the
  test run now ends with the names of the failing tests). A clean clone of the same sources passed all
  270 here. The one cause found that differs between the two machines is the datasheet comparison.
  glibc picks its `exp`/`log` routines by the CPU (FMA/AVX2 or not). A transient's time steps, a Monte
  Carlo sample's trip point, and the worst case between two nearly equal corners move with them.
  Measured in session 11 on the schematic short grid of every CI block, with glibc's other routines
  forced (`GLIBC_TUNABLES=glibc.cpu.hwcaps=-AVX2,-FMA,-AVX512F`):
  - comp_a, the bandgap: every result the same;
  - comp_b: 3 of 187 results moved (by up to 0.05 uV);
  - comp_c: 7 of the 30 offset samples at ff_rl/-40 moved by up to 0.8 mV (`offset_3sigma` 11.81 ->
    11.87 mV);
  - the slice: `tpd_rise_40` 5.013 -> 5.03 ns, and `tpd_mismatch_40` 0.335 -> 0.321 ns at another
    worst corner;
  - the regulator and the tx: 10 and 36 results moved;
  - all four slice plots and others differ in their bytes.

  With the rule above every datasheet made so matched the committed one. The 2 % is four times the
  largest change of a figure seen (0.5 %). The limit's share covers a figure near zero (an offset mean
  of -0.06 mV against +-10 mV), which moves by one sample's change. What this leaves uncaught: a stale
  figure within that tolerance, a stale worst-case condition whose figure is within it,
  and a stale plot of the right size.
- CI (`tests/views.test`, after `blocks.test` made the results): every layout's LEF and picture (the
  transceiver's layout is made for it), the datasheets and plots of the blocks in CI and of
  `sample_inv` (whose short-grid checks it runs), `slice_params.vh`, and `reports/comparison.md` with its
  plots except the report's two columns of the slice with topologies B and C, which only the main job
  runs. **Not compared by CI**, only by `make` / `make views-check`: the transceiver's datasheet, plots
  and `transceiver_params.vh` and `reports/transceiver-comparison.md` (the transceiver is not in CI), and
  those two columns. `blocks/<block>/full-grid.txt` is the record of the full grid run outside CI
  (`make check-BLOCK GRID=full`); nothing remakes it. `build/tests/views.txt` lists every committed view
  as compared by CI or by the main job only; a view in neither fails the test.
- **The extracted figures are compared as the schematic ones are** (issue 39; until then every
  extracted column, with its `at` and margin cells, was left out, so that a doubled extracted figure or
  a FAIL verdict in a committed datasheet passed). Magic 8.3.629's R extraction is not repeatable in
  its element order from run to run (`flow/signoff/README.md`): two extractions of the same layout made
  here differed in element order and in the 6th digit of 8 of 5972 raw resistor values, and the
  extracted netlists were equal element for element. The extracted figures it gives moved by far less
  than the tolerance between two clean-clone CI runs: comp_c's extracted `offset_mean` -0.1101 and
  -0.09817 mV (0.12 % of its 10 mV limit), the slice's extracted `tpd_rise_10` 10.51 and 10.52 ns
  (0.1 %), the bandgap's extracted `bg_vout_3sigma` 13.28 and 13.32 mV (0.3 %), and `TPD_RISE` of
  `slice_params.vh` 6.58283 and 6.58275 ns. `slice_params.vh`, made from the extracted runs, holds each
  value to 2 % of the one made now (0.1 % until session 11: with glibc's other exp/log routines
  `T_IDLE` moved 199.852 -> 200.142 ns, 0.15 %; gate views-4b: 1.5x the tolerance fails, 0.5x passes).
  The report's per-corner plots drawn with extracted figures are held to their size, as every plot.
  The independent checker's stale extracted cells (`tests/fixtures/shared-cases/c-extview`: the
  slice's extracted `tpd_fall_10` doubled, the same cell at 31.47 ns with a FAIL verdict, the
  report's `A pex` cell doubled) each fail the comparison, naming the file and the row
  (`tests/cases.test`).
- A view must not depend on the run that made it: the flow returns a check's runs in their plan order,
  not the order ngspice finished them (`flow/lib/sim.tcl`); a datasheet gives a tie for the worst to the
  condition first in the grid's order; the sign-off names the worst net of its capacitance gate by the
  printed figures (Magic writes the tx's extraction in a different order from run to run; its netlists
  then differ in order only, and no extracted figure of the tx's datasheet differed at its printed
  digits in the two runs compared).
- Gates (`tests/views.test`): a LEF coordinate moved 5 nm, a pin rectangle 5 nm short of its label (at
  the label it passes the label check), one byte of a layout picture, one datasheet figure moved 1.5
  times its tolerance (moved 0.5 times, it passes) in the schematic column and in the extracted one
  (views-10b; the extracted verdict turned to FAIL fails too), one cell of the report's slice-A column
  (the same change in the slice-B column is not compared).

## The extracted netlists
The pex stage extracts every block at the three RC-extraction styles of the kit's Magic tech:
`ngspice()` (nominal), `ngspice(hrhc)` (high R, high C: slow) and `ngspice(lrlc)` (fast). Each
netlist holds the devices and the wiring resistance of Magic's R extraction and, per net, the
capacitance of a plain C-only extraction of the same layout: ground capacitance at one node of the
net's resistor network, every coupling capacitor kept once, between its two nets. Magic 8.3.629's R
extraction alone loses the substrate capacitance of unlabelled nets and counts labelled nets'
coupling twice (`flow/signoff/README.md` has the cause, the evidence and the numbers). A gate in the
stage compares every net's total with the C-only extraction at each style and fails when a net above
1 fF differs by more than 10 % (`build/<block>/pex/capcheck.txt`). That gate compares two
extractions made in the same Magic run with the same style, so it cannot see a wrong style. A second
gate (`PEXRC`, `flow/signoff/rcstyle.tcl`, `build/<block>/pex/rcstyle.txt`) checks each corner
netlist against the kit's tech file instead:
- Magic's own `extract style` answer and the `.ext` file's style line must name the style.
- The `.ext`'s sheet resistances must equal the tech's values for that style.
- Net by net, against the nominal netlist, each net's capacitance must move the way the tech's rules
  for that style move it (hrhc up, lrlc down: strictly, and within the range of the style's rule
  ratios). So must its resistance, where Magic built the same resistor network.

The case `c-rcstyle` (the style line dropped: three identical netlists) fails it. A limit is written
in `flow/signoff/README.md`: sidewall rules change their offset too. A net made mostly of
minimum-spaced same-layer coupling could therefore move against its style; no net does today. The
extracted check pairs the
corners with the styles (`spec/conditions.tsv` rc.pairs) by their resistor corner: `_rh` with hrhc,
`_rl` with lrlc, tt with the nominal style; the check and the datasheets print the style beside the
corner (`ss_rh/125C/2.97V/hrhc`).

## Every figure measured twice
Each figure a datasheet, `reports/comparison.md` or `slice_params.vh` reports has a second,
independent measurement in CI (`tests/crosscheck.test`; declarations `xcheck` in each `block.tcl`,
the interface in `docs/flow-api.md`): another deck, or the waveform of a run read by the flow's own
Tcl code (edge finder, trip finder, charge integral, reaction finder; never an ngspice `meas`), at
tt/27 C/3.3 V and ss_rh/125 C/2.97 V, schematic and extracted. Delays and mismatch: the delay bench's
`meas` against the edge finder on another run of the same stimulus (the slice: the PRBS burst);
hysteresis and trip points: static DC sweeps against a slow ramp or a held staircase; offset: the
same five Monte Carlo seeds by the other method; window edges, reaction times, supply current
(average against charge), common-mode range (a transient per CM against DC sweeps or a continuous
walk), low-power idle (transient against operating points); area: Magic's bounding box = the LEF
SIZE = the GDS bounding box; the Verilog model against SPICE per edge (`tests/model.test`). Each
tolerance is written beside its declaration with its reason, and the test plants a factor of 2, a
half, a sign, a swapped edge or sense and a min for a max into each first measurement: every one must
make its cross-check fail (`build/tests/crosscheck.txt`). A disagreement, and a figure without a
cross-check, is a row of the unmet list. The cross-checks found, and the flow now fixes, comp_c's
hysteresis read on a 0.1 mV/ns ramp (26 % high), comp_c's idd averaged into the quiet tail after the
last edge, and the common-mode ranges reported as the ends of each bench's list.

## Model library speed-up
The flow cuts a reduced library (the g5v0d10v5 FETs and the high/xhigh poly resistors, every corner
and its `_mm` mismatch section) from `$PDK_ROOT/sky130A/libs.tech/combined/continuous` into the cache.
`tests/models.test` proves it gives the same currents as the full `combined/sky130.lib.spice` at
every corner and at two mismatch sections, and times one process of each: measured in one run here,
0.59 s against 4.59 s for the same deck, a speed-up of 7.8x (the test prints the ratio each run).

## Tools
ngspice 45, Magic 8.3, netgen 1.5, KLayout 0.30 (second-opinion DRC and pictures only), tclsh 8.6
with tcltest (Tcl's own; no tcllib needed). All from the machine; none is vendored.
