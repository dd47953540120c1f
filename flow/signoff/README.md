# flow/signoff: layout sign-off for soslice blocks

    tclsh flow/signoff/signoff.tcl <stage> <block> ?-blockdir DIR? ?-builddir DIR? ?-klayout 0|1? ?-update 0|1?
    make layout-<block> drc-<block> lvs-<block> pex-<block> lef-<block> access-<block> area-<block> picture-<block> signoff-<block>

`stage` is one of `layout drc lvs pex lef access area picture all`. The repository root is found from the
script's own location. No `/work` path is hard-coded. `$PDK_ROOT` must be set (`$PDK` defaults to
`sky130A`). Every tool runs in batch mode. Magic runs as
`magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc`. Each stage
writes its script and log into `build/<block>/<stage>/` (build/ is git-ignored), so you can replay a
failure by hand. Each stage prints one result line and a `TIME <stage> <block>: N s` line. It exits
non-zero on FAIL.

Files: `signoff.tcl` (driver), `inputs.tcl` (what the drc, lvs and pex stages load and read, below),
`rcstyle.tcl` (the RC-corner styles against the kit's tech file, below), `pins.tcl` (the delivered
pin order, below),
`place.tcl` (placement helpers, sourced inside Magic),
`picture.rb` (KLayout has no Tcl binding, so this 9-line Ruby file is the only non-Tcl script),
`signoff.mk` (Makefile fragment: `include flow/signoff/signoff.mk` from the top Makefile; every stage
depends on `layout-%`, so `make -j` never races on the layout).

## What a block provides

* `blocks/<block>/<block>.spice`: `.subckt <block> pins...`, the schematic netlist (the reference).
* `blocks/<block>/layout.tcl`: Magic Tcl that draws the top cell `<block>` with the `place::`
  helpers (see below). It must not hard-code coordinates that belong to one W/L. Every position
  comes from `place::bbox` / `place::term` of the generated devices.

## Stages and the rules they enforce

| stage | what it does | passes when |
|---|---|---|
| layout | sources `place.tcl`, then `blocks/<block>/layout.tcl`, in Magic. Writes `build/<block>/layout/<block>.mag`, the device cells' `.mag` and `<block>.gds` | every netlist pin is a port label in the layout and every port is a netlist pin. Ports are re-indexed into the netlist's pin order, so the extracted subckt has the schematic's pin order |
| drc | `drc style drc(full)`, `drc check`, `drc catchup`, `drc list count total` and `drc listall why`. Prints `DRC <block>: N errors` and each rule with up to 3 example boxes in um. The second opinion is the kit's KLayout deck `libs.tech/klayout/drc/sky130A_mr.drc` (`klayout -b -r ... -rd input= -rd top_cell= -rd report= -rd feol=1 -rd beol=1 -rd offgrid=1`), with items per rule counted from the .lyrdb and printed as `DRC-KLAYOUT` (`-klayout 0` leaves it out: the gate tests) | the layout loaded is whole (below) and Magic drc(full) finds 0 errors; every line of its result file is read (`count N` once, one whole `why` line per rule; any other line fails). Prints `loaded <block>: W x H um, N cells, ...`. The KLayout count is only informational. Note: that deck does **not** check the HV rule "MV diffusion in N-well to P-tap >= 0.76 um", which Magic does catch |
| lvs | `extract all`, then `ext2spice lvs`. Then `netgen -batch lvs "<ext> <block>" "<block>.spice <block>" sky130A_setup.tcl lvs.report -json` | the layout loaded is whole (below); the top cell matches **uniquely**, the report has no "Property errors were found" (netgen still says "Final result: Circuits match uniquely." when properties differ, so the check reads both), "Cell pin lists are equivalent." is present with no pin mismatch, and the extracted top-level pins are exactly the netlist pins. Prints `LVS <block>: PASS\|FAIL (reasons)` and the mismatch or property lines. The reasons come from the top cell's part of the report: `netlists do not match` (netgen's verdict; its pin table is then not judged), `circuits match but not uniquely (N symmetries)`, `property errors`, and, when the circuits match, from the pin table (rows `layout-pin \| schematic-pin **Mismatch**`): `pins swapped: a <-> b` when two pins sit on each other's nets, `pin mismatch: layout x is schematic y` otherwise; `pin P not extracted` / `extra extracted pin P` from the extracted subckt. The pin order (issue 32, `pins.tcl`): the `.subckt` line of the block, and of every block of ours that the LVS reference defines or includes (the slice: bias, comp_a, comp_b, comp_c; the transceiver: tx, regulator, bandgap, the slice and its cells), must be the order declared by `pins ...` in that block's `block.tcl`, and the extracted subckt the block's: `pins swapped: a <-> b`, `pin order: ..., declared ...`, `pins differ: ...` (prefixed with the cell's name for a cell other than the block), `declares no pins` for a block without the declaration, `pin order not checked: ...` when an include cannot be read |
| pex | at each RC-extraction style of the kit's Magic tech (`ngspice()`, `ngspice(hrhc)`, `ngspice(lrlc)`), on the flattened cell: a plain `extract all` and `ext2spice cthresh 0` (the C-only netlist), then `extresist all` and `ext2spice extresist on` (devices and wiring resistance); `pexmerge.tcl` keeps the devices and resistors and replaces every capacitor with those of the C-only netlist (each net's ground C at one node of its resistor network, each coupling C kept between the two nets). Renames the subckt to `<block>` (or wraps it when the pin order differs). Writes `build/<block>/pex/<block>.pex.spice` (nominal), `<block>.pex-hrhc.spice`, `<block>.pex-lrlc.spice` and `capcheck.txt` | the layout loaded is whole (below); the extracted pins equal the netlist pins; every capacitor line read, at least one capacitor and one resistor; no negative capacitors (`PEX <block>: FAIL (N negative capacitors)`); the per-net gate (`pexcmp.tcl`): every net above 1 fF has the total capacitance (ground + coupling) of the C-only extraction within 10 %, at each style (`PEXCAP <block>: PASS\|FAIL`); the RC-corner gate (`rcstyle.tcl`, below): each style is the one Magic used and the one the tech file defines, and each corner netlist moves net by net against the nominal one as the tech's rules move (`PEXRC <block>: PASS\|FAIL`, `build/<block>/pex/rcstyle.txt`). Prints the R/C counts and total C per style. `extract no all` must not be used: it inflates the coupling caps about 200x in Magic 8.3.629 |
| lef | `lef write -hide` into `build/<block>/lef/<block>.lef`, then held against the committed view `blocks/<block>/<block>.lef` (`VIEW` line; `-update 1` writes it where it differs: README, "Committed views") | every netlist pin has a `PIN` with a `PORT` and a `RECT`; the committed LEF has the same text as the one made now; each port label of the layout's GDS (KLayout) lies inside one of its pin's rectangles, on its layer, in both LEFs |
| access | `lefcheck.tcl`: each pin rectangle on a routing layer of the kit's technology LEF (`sky130_fd_sc_hd__nom.tlef`) and at least its minimum width; OpenROAD (`lefaccess.tcl`) places the cell alone in a die and routes a net from each pin to the die edge (global, then detailed route, metal1..metal4; supply pins routed as signals) | the LEF's pins are exactly the netlist's (a LEF with no PIN fails), every RECT line read; every pin routed, no DRT-0073 (no access point), zero detailed-route violations |
| area | cell bounding box in um2, written to `build/<block>/area.txt` as `area_um2 <v>` | - |
| picture | `klayout -zz -r picture.rb` with the kit's .lyp into `build/<block>/picture/layout.png`, held against the committed `blocks/<block>/layout.png` (`-update 1` writes it) | the PNG is under 200 KB; the committed one has the same bytes |
| all | every stage in turn (each one runs as its own process). Reports the failed count | no stage failed |

**The layout a stage loads (issue 35).** Magic reads a zero-byte or cut `.mag` as an empty cell
(`File comp_a contained format error`, `Creating new cell`, or not a word when the cut falls on a line
end) and finds 0 DRC errors in it; before this check `DRC comp_a: 0 errors` came out for comp_a's
layout replaced by a Magic file with no geometry and by a zero-byte file. Now the drc, lvs and pex
stages (`inputs.tcl`) fail with `FAIL (the layout has no geometry: ...)` or `FAIL (the layout could
not be read: ...)` when: a `.mag` of the stage's copy is empty, does not start with `magic` or does not
end with `<< end >>` (a cut anywhere loses it); Magic's log says `format error`, `couldn't be read`,
`Creating new cell` (or its other read errors) while loading; Magic's report of what it loaded
(`loaded.txt`: the top cell, its bounding box, its ports, every cell of the hierarchy with its number
of paint layers and subcells) names another top cell, a cell with neither paint nor subcell, or ports
that are not exactly the netlist's pins; or a line of that report is not read. The EM check
(`flow/lib/em.tcl`) fails on an extracted netlist without the block's `.subckt`, its `.ends` or a
resistor, on a resistor line it cannot read, on an operating point with fewer values than variables and
on a layer query that answers fewer points than asked. Tests: `tests/signoff-inputs.test`.

Every stage except `layout` first remakes the layout when `<block>.mag` is missing, when it is older
than `layout.tcl`, `place.tcl` or the netlist.

## Scratch copies and planted faults (issues 7, 36)

* `-blockdir DIR` runs the flow on a copy of a block directory, e.g.
  `cp -r blocks/sample_inv /tmp/s/ && tclsh flow/signoff/signoff.tcl lvs sample_inv -blockdir /tmp/s/sample_inv`.
  Its results go to `build/scratch/<dir-tag>/<block>/`. `-builddir` overrides that. The real
  `build/<block>` and the committed LEF/PNG are left alone: the LEF and PNG judged are the scratch
  copy's (compared, or written with `-update 1`).
* The layout scripts, `place.tcl` and this driver draw and check the design only: they have no
  fault switch. Every layout or extraction fault a test plants is a patch file kept with the tests,
  `tests/cases/faults/<block>-<fault>.patch` (`pex-<fault>.patch` for the extraction's merge), made
  with `git diff` from a real edit of the sources. Its first lines say that it is a deliberate test
  bug, what it does, which test applies it and the line it is expected to make fail. A test copies
  the repository's files into `build/copies/<name>/` (`flow/lib/scratch.tcl`: its own git repository,
  the caller's model cache), applies the patch there with `git apply` (a patch without the
  `DELIBERATE TEST BUG` header is refused) and runs the copy's own driver. `tests/faults.test`
  (`faults-patches`) checks that every patch has its header and still applies to the sources;
  `faults-no-switch` that no fault switch is back in `blocks/` or `flow/`.
* `flow/faults.tcl BLOCK` plants each block's `spacing` (DRC), `short`, `open` and `size` (LVS;
  `size`: property errors) patches, each in a fresh copy, after the clean layout passed DRC and LVS
  in an unpatched copy; a block with a layout that lacks one of the four patches fails there.
  Patches of the blocks CI does not run through `faults.test` (comp_a, comp_b, comp_c, bandgap,
  transceiver) are applied by `tclsh flow/faults.tcl BLOCK` by hand, or by the gate tests below
  (the bandgap has an `open` patch only: `faults.tcl bandgap` reports spacing, short and size missed).
  `bandgap-pnp7` (one Q2 unit drawn as a dummy: `M circuit1: 7 circuit2: 8`) and
  `regulator-em_wire` (the output current through a 0.3 um metal2 wire: not yet caught, its header
  says why) are applied by no test.

## Gate cases (issue 15)

Every gate has a case just past its limit, which must fail with the line below, and where there
is one a case just inside, which must pass. `tests/signoff-gates.test` runs them (one test per
gate; 124 s on 2 shared cores from an empty build, against 121 s with the former switches; DRC with
`-klayout 0`) and records each with `gate_record`. Each case is the patch `tests/cases/faults/<patch>.patch`
applied to a scratch copy; the clean cases run in one unpatched copy.

| patch | what it changes | gate | expected line |
|---|---|---|---|
| `comp_a-drc_feol` | comp_a's layout.tcl: two 0.6 x 0.6 um MV n-diffusions 0.295 um apart, 3 um right of the cell, with a contacted MV p-tap 0.5 um below (keeps LU.2 and licon.16 quiet); the pair's region into `planted.txt` of the copy's layout folder | drc-feol | `DRC comp_a: 1 errors` + `1 x MV Diffusion spacing < 0.3um (diff/tap.15a)`, its box inside the pair |
| `comp_a-drc_feol_ok` | the same pair 0.300 um apart | drc-feol (inside) | `DRC comp_a: 0 errors` |
| `comp_a-drc_metal` | comp_a's layout.tcl: two 0.6 x 0.6 um metal1 squares 0.135 um apart | drc-metal | `DRC comp_a: 2 errors` + `2 x Metal1 spacing < 0.14um (met1.2)`: one violation, Magic marks both facing edges (the rule's type lists differ, so it is checked from either side) |
| `comp_a-drc_metal_ok` | the same pair 0.140 um apart | drc-metal (inside) | `DRC comp_a: 0 errors` |
| `comp_a-spacing` | the input-pair row's bbox gap 0.3 -> -0.095 um: neighbouring guard-ring taps 0.265 um apart | (FEOL on real devices) | `DRC comp_a: 180 errors` + `180 x MV Diffusion to MV tap spacing < 0.27um (diff/tap.3)` (5 ring pairs, cut into tiles by the contacts) |
| `comp_a-spacing_ok` | the gap -0.09 um: the taps 0.27 um apart | (inside) | `DRC comp_a: 0 errors` |
| `comp_a-size_tol` | XM22 w=2.03 (netlist 2): +1.5%, the first 0.01 um step past the kit's 1% tolerance | lvs-property | `LVS comp_a: FAIL (property errors)`, `w circuit1: 2.03 circuit2: 2 (delta=1.49%, cutoff=1%)` |
| `comp_a-size_tol_ok` | XM22 w=2.02 (netgen's delta 0.995%) | lvs-property (inside) | `LVS comp_a: PASS` |
| `comp_a-size` | input-pair halves XM1a, XM1b w=12 instead of 10 | lvs-property | `LVS comp_a: FAIL (property errors)` |
| `comp_a-short` | a metal3 bridge inp-inn at the trunks, via2 on each | lvs-short | `LVS comp_a: FAIL (netlists do not match; pin inn not extracted)` |
| `comp_a-short_ok` | the same bridge without its via2 on the inn trunk (crosses it) | lvs-short (inside) | `LVS comp_a: PASS` |
| `comp_a-open` | XM11's gate stub left out | lvs-open (inside: the clean layout) | `LVS comp_a: FAIL (netlists do not match)` |
| `comp_a-swap` | the port labels inp and inn exchanged (comp_a's script draws each label with the other name) | lvs-swap (inside: clean) | `LVS comp_a: FAIL (pins swapped: inp <-> inn)` |
| `slice-swap` | the slice's port labels bp and bm exchanged | lvs-swap slice (inside: clean) | `LVS slice: FAIL (pins swapped: bp <-> bm)` |
| `pex-negcap` | `pexmerge.tcl` writes the merged netlist's first capacitor negated | pex-negcap (inside: clean) | `PEX comp_a: FAIL (1 negative capacitors)` |
| `pex-capcut` | `pexmerge.tcl` scales every capacitor of one net (the pin net, vdd and vss left out, with the largest single capacitor: comp_a's ibias) to 85 % | pex-cap | `PEXCAP comp_a: FAIL`, each of the 3 styles on ibias alone (x0.850) |
| `pex-capraise` | the same net to 115 % | pex-cap | `PEXCAP comp_a: FAIL`, each style on ibias alone (x1.150) |
| `pex-capnear` | the same net to 95 % | pex-cap (inside) | `PEXCAP comp_a: PASS` |

How the DRC minimums were found: Magic 8.3.629 with the kit's `sky130A.tech`, `drc style
drc(full)`, pairs painted in an empty cell at gaps stepped by 0.005 um: MV n-diffusion pairs give
`diff/tap.15a` at 0.285 to 0.295 um and nothing at 0.300 and 0.305 um (the tech's `spacing
alldiffmvnontap ... 300`); metal1 pairs give `met1.2` at 0.130 and 0.135 um, nothing at 0.140 and
0.145 um. A lone n-diffusion also trips `LU.2` (no p-tap within 15 um) unless a *contacted* tap
(`mvpsubdiffcont`) is near: the tech's `ptap_reach` grows from tap contacts only. The same
0.295/0.300 result holds inside comp_a (drawn 3 um right of its bounding box). KLayout's deck does
not report the 0.295 um MV diffusion pair (informational only).

The netgen evidence behind `pins swapped`: with the labels exchanged the report says `Netlists match
uniquely.`, then the pin table has `inn | inp **Mismatch**` and `inp | inn **Mismatch**`, `Cell pin
lists for comp_a and comp_a altered to match.` and `Final result: Top level cell failed pin
matching.` (the JSON only has `(no matching pin)` on the schematic side, so the report is read).

## The delivered pin order (issue 32)

netgen pairs pins by name, and the layout stage re-indexes the layout's ports to whatever order the
netlist's `.subckt` line has, so no step compared the pin order with a reference the damage does not
also move: with the slice's line made `.subckt slice bp bm ridle rdata vdd vss`, or comp_a's
`.subckt comp_a inn inp out vdd vss ibias` (case `c-pinorder`), LVS passed (the slice's layout follows
the damaged list and wires the data comparator's inputs crossed, as the damaged schematic does) while
every instance and bench connecting the cell by position got the pins exchanged. Each block now
declares its delivered pin list once, `pins ...` in `blocks/<block>/block.tcl` (read by
`flow/lib/block.tcl`; set from the landed `.subckt` lines), and the lvs stage (`pins.tcl`) holds the
`.subckt` lines of the LVS reference and of every file it includes, recursively, to the declarations
of the blocks they define (a block of ours: a name with a `block.tcl` beside the block's folder or in
`blocks/`), and the extracted subckt to the block's. The cases now give `LVS slice: FAIL (pins
swapped: rdata <-> ridle; extracted pins swapped: rdata <-> ridle)`, `LVS comp_a: FAIL (pins swapped:
inp <-> inn; ...)` and `LVS slice: FAIL (comp_a pins swapped: inp <-> inn)`. The datasheet prints the
declaration (and refuses a netlist whose line differs). Tests: `tests/signoff-inputs.test`
(`lvs-pinorder`, `lvs-pinorder-limits`).

## The RC-corner styles (issue 31)

The per-net gate compares each style's merged netlist with a C-only extraction made in the same Magic
run at the same style, so an error in the style is in both sides: with the `extract style` line
dropped (case `c-rcstyle`) the three netlists of comp_a came out identical (300.208 fF each) and
`PEXCAP comp_a: PASS`. The RC-corner gate (`rcstyle.tcl`) holds each style against the kit's tech
file (`$PDK_ROOT/$PDK/libs.tech/magic/$PDK.tech`, its `extract` section read by the flow, no number
copied) and against the nominal extraction:
1. the style used: Magic's own answer to `extract style` after the extraction, the `style` line of the
   `.ext` it wrote, and its `resistclasses` line (the sheet resistances it extracted with), which must be
   the tech's `resist` values of that variant, class by class; and the netlist's name is its style
   (`pex-hrhc.spice` is `ngspice(hrhc)`: the extracted check pairs the corners with the styles by it);
2. net by net, each corner netlist against the nominal one: every net's total capacitance (above 1 fF)
   must move the way the style moves the tech's area, perimeter, overlap and fringe rules (all of them
   up in `(hrhc)`, x1.121..x2.338; all down in `(lrlc)`, x0.601..x0.916; the flow reads this), strictly
   (a net equal to nominal fails), and stay within the smallest and largest ratio of the values of the
   style's capacitance rules (sidewall rules included: hrhc x0.696..x2.338, lrlc x0.526..x1.062);
   every net's resistance (the sum of its resistors) likewise with the tech's `resist` and `contact`
   values (hrhc up, x1.000..x3.333; lrlc down, x0.032..x1.000), where Magic built the net's resistor
   network with the same number of resistors at both styles.

Measured on the ten blocks (all PASS): the nets nearest nominal are the slice's `ridle` at x1.0066
(hrhc) and the bandgap's `t` at x0.964 (lrlc); the resistances x1.14..x2.6 (hrhc) and x0.53..x0.87
(lrlc). Limits, stated: (a) the tech's sidewall (same-layer coupling) rules change their offset as well
as their value, and Magic's sidewall capacitance is `CAP L / (d + OFFSET)` (checked: two metal1 wires
10 um long, 0.14 um apart: 1.128 fF nominal, 1.343 fF hrhc, 1.271 fF lrlc; 3 um apart: 0.135, 0.120,
0.113 fF), so at minimum spacing lrlc raises metal1 coupling x1.13 and hrhc lowers poly coupling about
x0.5: a net whose capacitance were mostly such coupling could move against its style and fail the
gate although the extraction is right (none does; the report prints the nearest net every run);
(b) Magic's `extresist` does not always build the same network: in the transceiver the bandgap's
emitter nets `Xbg.q3e` and `Xbg.qe2` gained or lost one resistor (1.6 to 3.7 kohm) between styles and
between two runs of the same layout; such a net's resistance is listed as not compared (`R not
compared, Magic's resistor network differs`), its sheet resistances being checked by 1.
Tests: `tests/signoff-inputs.test` (`pex-rcstyle-comp_a`: the style dropped, and hrhc and lrlc
exchanged, fail; `pex-rcstyle-limits`: a net's hrhc C or R equal to nominal fails, 0.01 % above
passes; past the tech's largest ratio fails, just under passes; lrlc likewise).

## place.tcl (for comparators and other multi-device cells)

All public coordinates are in um. Internally the helpers use Magic internal units, measured at start,
so nothing assumes the grid.

    place::start CELL
    place::device INST sky130_fd_pr__nfet_g5v0d10v5 {w 1 l 0.5 nf 2 guard 1 full_metal 1 viagb 0 viagt 0 viagl 0 viagr 0}
    place::row {M1 M2 M3} X Y ?GAP?      ;# left to right, bbox to bbox abutment + GAP, bottoms at Y
    place::moveto INST X Y               ;# lower-left of the instance bbox to X,Y
    place::bbox INST / place::cellbbox   ;# {llx lly urx ury}
    place::term INST NAME                ;# g_top g_bot (gate contacts; the bbox covers all fingers),
                                         ;# sd0..sdN (S/D stripes left->right), s d, ring ring_l/r/t/b, tap (ring tap diffusion)
    place::cx / cy / center / width / height RECT
    place::rect LAYER x1 y1 x2 y2 ; place::hwire LAYER y x1 x2 w ; place::vwire LAYER x y1 y2 w
    place::mcon x y ; place::via1 x y ; place::via2 x y   ;# contacts with DRC-clean enclosures
    place::ringtap INST SIDE ?N?         ;# N li-m1 contacts on a guard-ring side (ring carries li only)
    place::pin NAME LAYER RECT ?signal|power|ground?      ;# port label

Row-and-channel routing, shared by bias, comp_a, comp_c and the slice core (comp_b and the slice
top use its pieces with routers of their own; the full index with signatures is at the top of
`place.tcl`):

    lassign [place::devices $rows] rowinsts conn   ;# rows of {inst type w l ?nf? {terminal net ...}}
    set plan [place::rowplan $rowinsts $conn {GAP ...} MINCHANNEL]   ;# channels between rows, rows placed
    place::rowroute $plan $pinnets                 ;# stubs (via1/metal2) -> metal3 tracks -> metal2 trunks, pin labels

A block's layout script is then its device table and these calls.

Terminals are read from the generated device cell itself. Its `.mag` goes into the layout build
dir, the metal1 and li shapes are grouped by connectivity, and the groups are classified: S/D
stripes straddle the device centre line, gate contacts lie above or below it, and the largest li
group is the guard ring. This holds for any W/L/nf. Guard rings carry only locali (`viag* 0`), so
metal1 can cross them. Tie a ring with `place::ringtap`. Use metal2 (`place::via1`) for drain straps
that run past gate contacts: the gate-contact metal1 is only 0.05 um from the S/D stripe ends in x.

Rules learned on sample_inv (HV devices, guard ring 1):
* nfet p-tap ring to pfet n-well: a 0.6 um bbox-to-bbox gap is clean. 0.2 um fails the HV
  "MV diffusion in N-well to P-tap >= 0.76 um" rule.
* Rings of the same type can sit 0.3 um apart bbox to bbox (checked with a row of 4 nfets, nf 1/2/4/2).
  Their taps lie 0.18 um inside the bbox (the p-well edge), so the limit is the tap-to-tap spacing
  0.27 um (diff/tap.3) at a bbox gap of -0.09 um (`tests/cases/faults/comp_a-spacing.patch` / `_ok`;
  `place::term INST tap` gives the tap's outer rectangle).
* The substrate node of an extracted cell is the net of the nfet rings (vss). No VSUBS pin appears.

## What the extracted netlist contains, and how it was validated

Magic 8.3.629's R extraction alone gives wrong capacitances (measured on every block, issue 16):
`extresist` gives a net's R subnodes only the sum of the net's coupling capacitors as capacitance to
ground and never reads the net's own substrate capacitance (`resis/ResReadExt.c`: "coupling
capacitors are added twice, moving the capacitance to the substrate"; open upstream as
RTimothyEdwards/magic#550). `ext2spice extresist on` then drops an unlabelled net's original node
with its substrate C and all its coupling C (`killnode`), and on a labelled net keeps both the
original C and the moved coupling (counted twice). Against a plain C-only extraction, 0 to 2 nets
per block were within 10 % (comp_a's decision node o1: 28.1 fF to vss against 42.2 fF; comp_b's
total 582 fF against 291 fF), and comp_a's delay came out 26 % short. `ext2sim` before
`extresist`, `extresist simplify off`, `tolerance`, `lumped on` and dropping `extract do resistance`
change nothing.

So the stage takes the resistance from the R extraction and the capacitance from the C-only
extraction of the same flat cell, in the same Magic session, and merges them (`pexmerge.tcl`):
- the devices and resistors of the R+C netlist, unchanged (the same 793 R of comp_a, 4271 R of the
  slice as before);
- each net's capacitance to the substrate node (the `substrate` line of the `.ext`: `vss`) at one
  node of the net's resistor network: the net's own node when it is labelled, else its first subnode
  (`<net>.n<k>`, `.t<k>`);
- each coupling capacitance between two nets kept as one capacitance between those nodes, never
  moved to ground.
  (`pexmerge.tcl` can also spread each net's C over its subnodes by Magic's subnode weights: on
  comp_b's extracted delay deck that gave the same delays within 5 ps and ran 5 times slower, 5.5
  against 1.1 minutes, the small capacitances on every resistor node making the circuit stiff.)
Every net's total and every coupling pair therefore equal the C-only extraction. The per-net gate
(`pexcmp.tcl`) checks it on every run, at every style, independently of the merge: it reads both
netlists, maps each subnode back to its net and fails on a net above 1 fF that differs by more than
10 % (tests: one net at 85 % and at 115 % fails, 95 % passes; `tests/signoff-gates.test`).
Validated on all six blocks at the three styles: every net within print rounding of the C-only
value, every coupling pair equal; comp_a's extracted delay within 1 % of the C-only netlist's.
Open: Magic 8.3.629's R extraction (`extresist`) is not repeatable from run to run on the same
layout: the node numbering and the order of the netlist always differ, and on some nets the resistor
network itself (the transceiver's bandgap emitter nets `Xbg.q3e`, `Xbg.qe2`: an extra 1.6 to 3.7 kohm
resistor in some runs, not in others). The RC-style gate lists such a net as `R not compared`. Not mended.
(The bandgap's extracted Monte Carlo cross-check, which disagreed by 0.12 mV in one CI run and agreed
in another, was not this: the end point of its supply sweep wanders by up to ~0.1 mV on any one
extracted netlist, with the solver's options; its tolerance is now set from that, `blocks/bandgap/block.tcl`.)
The regulator's extracted vout_mc cross-check (0.19 mV apart in one CI run, issue 40) was not the
extraction either: its power-up states come from ngspice's optran, which returns the transient's last
point, known only to its Newton stop (reltol x 2 V: 0.2 mV at reltol 1e-4), and which moved with the
netlist's element order; `dc.spice` and `mc.spice` now run it at reltol 1e-5 (the same within 0.03 uV
over five extractions; the sweep's end, the second measurement, the same within 0.03 uV on all five).
It costs ~1.9x the time of those two benches on the extracted netlist (`blocks/regulator/hand-sizing.md`
section 13).
Open: `extract do resistance` raises the substrate C of the `.ext` by 1-3 % per block (up to 8 % on
one net); the stage uses the plain extraction's value, which the reviewer's reference uses too.
