# flow/signoff: layout sign-off for soslice blocks

    tclsh flow/signoff/signoff.tcl <stage> <block> ?-blockdir DIR? ?-builddir DIR? ?-fault NAME ...? ?-klayout 0|1? ?-update 0|1?
    make layout-<block> drc-<block> lvs-<block> pex-<block> lef-<block> access-<block> area-<block> picture-<block> signoff-<block>

`stage` is one of `layout drc lvs pex lef access area picture all`. The repository root is found from the
script's own location. No `/work` path is hard-coded. `$PDK_ROOT` must be set (`$PDK` defaults to
`sky130A`). Every tool runs in batch mode. Magic runs as
`magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc`. Each stage
writes its script and log into `build/<block>/<stage>/` (build/ is git-ignored), so you can replay a
failure by hand. Each stage prints one result line and a `TIME <stage> <block>: N s` line. It exits
non-zero on FAIL.

Files: `signoff.tcl` (driver), `place.tcl` (placement helpers, sourced inside Magic),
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
| drc | `drc style drc(full)`, `drc check`, `drc catchup`, `drc list count total` and `drc listall why`. Prints `DRC <block>: N errors` and each rule with up to 3 example boxes in um. The second opinion is the kit's KLayout deck `libs.tech/klayout/drc/sky130A_mr.drc` (`klayout -b -r ... -rd input= -rd top_cell= -rd report= -rd feol=1 -rd beol=1 -rd offgrid=1`), with items per rule counted from the .lyrdb and printed as `DRC-KLAYOUT` (`-klayout 0` leaves it out: the gate tests) | Magic drc(full) finds 0 errors. The KLayout count is only informational. Note: that deck does **not** check the HV rule "MV diffusion in N-well to P-tap >= 0.76 um", which Magic does catch |
| lvs | `extract all`, then `ext2spice lvs`. Then `netgen -batch lvs "<ext> <block>" "<block>.spice <block>" sky130A_setup.tcl lvs.report -json` | the top cell matches **uniquely**, the report has no "Property errors were found" (netgen still says "Final result: Circuits match uniquely." when properties differ, so the check reads both), "Cell pin lists are equivalent." is present with no pin mismatch, and the extracted top-level pins are exactly the netlist pins. Prints `LVS <block>: PASS\|FAIL (reasons)` and the mismatch or property lines. The reasons come from the top cell's part of the report: `netlists do not match` (netgen's verdict; its pin table is then not judged), `circuits match but not uniquely (N symmetries)`, `property errors`, and, when the circuits match, from the pin table (rows `layout-pin \| schematic-pin **Mismatch**`): `pins swapped: a <-> b` when two pins sit on each other's nets, `pin mismatch: layout x is schematic y` otherwise; `pin P not extracted` / `extra extracted pin P` from the extracted subckt |
| pex | at each RC-extraction style of the kit's Magic tech (`ngspice()`, `ngspice(hrhc)`, `ngspice(lrlc)`), on the flattened cell: a plain `extract all` and `ext2spice cthresh 0` (the C-only netlist), then `extresist all` and `ext2spice extresist on` (devices and wiring resistance); `pexmerge.tcl` keeps the devices and resistors and replaces every capacitor with those of the C-only netlist (each net's ground C at one node of its resistor network, each coupling C kept between the two nets). Renames the subckt to `<block>` (or wraps it when the pin order differs). Writes `build/<block>/pex/<block>.pex.spice` (nominal), `<block>.pex-hrhc.spice`, `<block>.pex-lrlc.spice` and `capcheck.txt` | the extracted pins equal the netlist pins; no negative capacitors (`PEX <block>: FAIL (N negative capacitors)`); the per-net gate (`pexcmp.tcl`): every net above 1 fF has the total capacitance (ground + coupling) of the C-only extraction within 10 %, at each style (`PEXCAP <block>: PASS\|FAIL`). Prints the R/C counts and total C per style. `extract no all` must not be used: it inflates the coupling caps about 200x in Magic 8.3.629 |
| lef | `lef write -hide` into `build/<block>/lef/<block>.lef`, then held against the committed view `blocks/<block>/<block>.lef` (`VIEW` line; `-update 1` writes it where it differs: README, "Committed views") | every netlist pin has a `PIN` with a `PORT` and a `RECT`; the committed LEF has the same text as the one made now; each port label of the layout's GDS (KLayout) lies inside one of its pin's rectangles, on its layer, in both LEFs |
| access | `lefcheck.tcl`: each pin rectangle on a routing layer of the kit's technology LEF (`sky130_fd_sc_hd__nom.tlef`) and at least its minimum width; OpenROAD (`lefaccess.tcl`) places the cell alone in a die and routes a net from each pin to the die edge (global, then detailed route, metal1..metal4; supply pins routed as signals) | every pin routed, no DRT-0073 (no access point), zero detailed-route violations |
| area | cell bounding box in um2, written to `build/<block>/area.txt` as `area_um2 <v>` | - |
| picture | `klayout -zz -r picture.rb` with the kit's .lyp into `build/<block>/picture/layout.png`, held against the committed `blocks/<block>/layout.png` (`-update 1` writes it) | the PNG is under 200 KB; the committed one has the same bytes |
| all | every stage in turn (each one runs as its own process). Reports the failed count | no stage failed |

Every stage except `layout` first remakes the layout when `<block>.mag` is missing, when it is older
than `layout.tcl`, `place.tcl` or the netlist, or when it was drawn with different faults.

## Scratch copies and fault hooks (issue 7)

* `-blockdir DIR` runs the flow on a copy of a block directory, e.g.
  `cp -r blocks/sample_inv /tmp/s/ && tclsh flow/signoff/signoff.tcl lvs sample_inv -blockdir /tmp/s/sample_inv`.
  Its results go to `build/scratch/<dir-tag>/<block>/`. `-builddir` overrides that. The real
  `build/<block>` and the committed LEF/PNG are left alone: the LEF and PNG judged are the scratch
  copy's (compared, or written with `-update 1`).
* `-fault NAME` (repeatable) puts NAME into `::signoff_faults`. In `layout.tcl`, `place::fault NAME`
  returns 1 when NAME is set. Fault runs build into `build/<block>-fault-<names>/` and write LEF/PNG
  there. `sample_inv` implements `size` (nfet drawn w=1.2), `spacing` (p row too close to the n row),
  `short` (metal1 in-out bridge) and `open` (drain strap missing). Issue 7 can plant faults either
  by editing a scratch copy's `layout.tcl` or through these hooks.
* The driver has fault hooks of its own, for any block: `drc_feol`, `drc_metal` and their `_ok`
  twins (drawn by `place::plant` after the block's `layout.tcl`, at the layout stage) and `negcap`
  (the pex stage negates the first capacitor of the extracted netlist before its check).

## Gate cases (issue 15)

Every gate has a case just past its limit, which must fail with the line below, and where there
is one a case just inside, which must pass. `tests/signoff-gates.test` runs them (one test per
gate, 81 s on 2 cores from an empty build, 26 s when the fault layouts are built; DRC with
`-klayout 0`) and records each with `gate_record`.

| hook | where | what it draws | gate | expected line |
|---|---|---|---|---|
| `drc_feol` | driver (`place::plant`) | two 0.6 x 0.6 um MV n-diffusions 0.295 um apart, 3 um right of the cell, with a contacted MV p-tap 0.5 um below (keeps LU.2 and licon.16 quiet) | drc-feol | `DRC comp_a: 1 errors` + `1 x MV Diffusion spacing < 0.3um (diff/tap.15a)` |
| `drc_feol_ok` | driver | the same pair 0.300 um apart | drc-feol (inside) | `DRC comp_a: 0 errors` |
| `drc_metal` | driver | two 0.6 x 0.6 um metal1 squares 0.135 um apart | drc-metal | `DRC comp_a: 2 errors` + `2 x Metal1 spacing < 0.14um (met1.2)`: one violation, Magic marks both facing edges (the rule's type lists differ, so it is checked from either side) |
| `drc_metal_ok` | driver | the same pair 0.140 um apart | drc-metal (inside) | `DRC comp_a: 0 errors` |
| `spacing` | comp_a | input-pair row squeezed: neighbouring guard-ring taps 0.265 um apart | (FEOL on real devices) | `DRC comp_a: 180 errors` + `180 x MV Diffusion to MV tap spacing < 0.27um (diff/tap.3)` (5 ring pairs, cut into tiles by the contacts) |
| `spacing_ok` | comp_a | the taps 0.27 um apart | (inside) | `DRC comp_a: 0 errors` |
| `size_tol` | comp_a | XM22 w=2.03 (netlist 2): +1.5%, the first 0.01 um step past the kit's 1% tolerance | lvs-property | `LVS comp_a: FAIL (property errors)`, `w circuit1: 2.03 circuit2: 2 (delta=1.49%, cutoff=1%)` |
| `size_tol_ok` | comp_a | XM22 w=2.02 (netgen's delta 0.995%) | lvs-property (inside) | `LVS comp_a: PASS` |
| `size` | comp_a | input-pair M1 halves w=12 instead of 10 | lvs-property | `LVS comp_a: FAIL (property errors)` |
| `short` | comp_a | metal3 bridge inp-inn at the trunks | lvs-short | `LVS comp_a: FAIL (netlists do not match; pin inn not extracted)` |
| `short_ok` | comp_a | the same bridge without its via2 on the inn trunk (crosses it) | lvs-short (inside) | `LVS comp_a: PASS` |
| `open` | comp_a | M11's gate stub left out | lvs-open (inside: the clean layout) | `LVS comp_a: FAIL (netlists do not match)` |
| `swap` | comp_a | pin labels inp and inn exchanged (`place::pinswap`) | lvs-swap (inside: clean) | `LVS comp_a: FAIL (pins swapped: inp <-> inn)` |
| `swap` | slice | pin labels bp and bm exchanged | lvs-swap slice (inside: clean) | `LVS slice: FAIL (pins swapped: bp <-> bm)` |
| `negcap` | driver (pex stage) | the first capacitor of the extracted netlist negated | pex-negcap (inside: clean) | `PEX comp_a: FAIL (1 negative capacitors)` |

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
    place::pin NAME LAYER RECT ?signal|power|ground?      ;# port label (names in $place::pinswap exchanged)
    place::fault NAME
    place::plant FAULTS                  ;# the driver's generic DRC fault pairs (drc_feol, drc_metal, _ok)

Row-and-channel routing, shared by bias, comp_a, comp_c and the slice core (comp_b and the slice
top use its pieces with routers of their own; the full index with signatures is at the top of
`place.tcl`):

    lassign [place::devices $rows] rowinsts conn   ;# rows of {inst type w l ?nf? {terminal net ...}}
    set plan [place::rowplan $rowinsts $conn {GAP ...} MINCHANNEL]   ;# channels between rows, rows placed
    place::rowroute $plan $pinnets                 ;# stubs (via1/metal2) -> metal3 tracks -> metal2 trunks, pin labels

A block's layout script is then its device table, these calls and its fault hooks (`-fault`).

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
  0.27 um (diff/tap.3) at a bbox gap of -0.09 um (comp_a's `spacing` / `spacing_ok` hooks;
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
Open: `extract do resistance` raises the substrate C of the `.ext` by 1-3 % per block (up to 8 % on
one net); the stage uses the plain extraction's value, which the reviewer's reference uses too.
