# flow/signoff: layout sign-off for soslice blocks

    tclsh flow/signoff/signoff.tcl <stage> <block> ?-blockdir DIR? ?-builddir DIR? ?-fault NAME ...?
    make layout-<block> drc-<block> lvs-<block> pex-<block> lef-<block> area-<block> picture-<block> signoff-<block>

`stage` is one of `layout drc lvs pex lef area picture all`. The repository root is found from the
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
| drc | `drc style drc(full)`, `drc check`, `drc catchup`, `drc list count total` and `drc listall why`. Prints `DRC <block>: N errors` and each rule with up to 3 example boxes in um. The second opinion is the kit's KLayout deck `libs.tech/klayout/drc/sky130A_mr.drc` (`klayout -b -r ... -rd input= -rd top_cell= -rd report= -rd feol=1 -rd beol=1 -rd offgrid=1`), with items per rule counted from the .lyrdb and printed as `DRC-KLAYOUT` | Magic drc(full) finds 0 errors. The KLayout count is only informational. Note: that deck does **not** check the HV rule "MV diffusion in N-well to P-tap >= 0.76 um", which Magic does catch |
| lvs | `extract all`, then `ext2spice lvs`. Then `netgen -batch lvs "<ext> <block>" "<block>.spice <block>" sky130A_setup.tcl lvs.report -json` | the top cell matches **uniquely**, the report has no "Property errors were found" (netgen still says "Final result: Circuits match uniquely." when properties differ, so the check reads both), "Cell pin lists are equivalent." is present with no pin mismatch, and the extracted top-level pins are exactly the netlist pins. Prints `LVS <block>: PASS\|FAIL (reasons)` and the mismatch or property lines |
| pex | `flatten <block>_flat`, `extract do resistance`, `extract all`, `extresist all`, `ext2spice lvs`, `cthresh 0`, `rthresh 0`, `extresist on`. Renames the subckt to `<block>` (or wraps it when the pin order differs). Writes `build/<block>/pex/<block>.pex.spice` | the extracted pins equal the netlist pins and there are no negative capacitors. Prints the R/C counts and total C. Note: `extract no all` must not be used here: it inflates the coupling caps about 200x in Magic 8.3.629 |
| lef | `lef write -hide` into `blocks/<block>/<block>.lef` (a small committed view) | every netlist pin has a `PIN` with a `PORT` and a `RECT` |
| area | cell bounding box in um2, written to `build/<block>/area.txt` as `area_um2 <v>` | - |
| picture | `klayout -zz -r picture.rb` with the kit's .lyp, writes `blocks/<block>/layout.png` | the PNG is under 200 KB |
| all | every stage in turn (each one runs as its own process). Reports the failed count | no stage failed |

Every stage except `layout` first remakes the layout when `<block>.mag` is missing, when it is older
than `layout.tcl`, `place.tcl` or the netlist, or when it was drawn with different faults.

## Scratch copies and fault hooks (issue 7)

* `-blockdir DIR` runs the flow on a copy of a block directory, e.g.
  `cp -r blocks/sample_inv /tmp/s/ && tclsh flow/signoff/signoff.tcl lvs sample_inv -blockdir /tmp/s/sample_inv`.
  Its results go to `build/scratch/<dir-tag>/<block>/`. `-builddir` overrides that. The real
  `build/<block>` and the committed LEF/PNG are left alone, because LEF and PNG go into the scratch dir.
* `-fault NAME` (repeatable) puts NAME into `::signoff_faults`. In `layout.tcl`, `place::fault NAME`
  returns 1 when NAME is set. Fault runs build into `build/<block>-fault-<names>/` and write LEF/PNG
  there. `sample_inv` implements `size` (nfet drawn w=1.2), `spacing` (p row too close to the n row),
  `short` (metal1 in-out bridge) and `open` (drain strap missing). Issue 7 can plant faults either
  by editing a scratch copy's `layout.tcl` or through these hooks.

## place.tcl (for comparators and other multi-device cells)

All public coordinates are in um. Internally the helpers use Magic internal units, measured at start,
so nothing assumes the grid.

    place::start CELL
    place::device INST sky130_fd_pr__nfet_g5v0d10v5 {w 1 l 0.5 nf 2 guard 1 full_metal 1 viagb 0 viagt 0 viagl 0 viagr 0}
    place::row {M1 M2 M3} X Y ?GAP?      ;# left to right, bbox to bbox abutment + GAP, bottoms at Y
    place::moveto INST X Y               ;# lower-left of the instance bbox to X,Y
    place::bbox INST / place::cellbbox   ;# {llx lly urx ury}
    place::term INST NAME                ;# g_top g_bot (gate contacts; the bbox covers all fingers),
                                         ;# sd0..sdN (S/D stripes left->right), s d, ring ring_l/r/t/b
    place::cx / cy / center / width / height RECT
    place::rect LAYER x1 y1 x2 y2 ; place::hwire LAYER y x1 x2 w ; place::vwire LAYER x y1 y2 w
    place::mcon x y ; place::via1 x y ; place::via2 x y   ;# contacts with DRC-clean enclosures
    place::ringtap INST SIDE ?N?         ;# N li-m1 contacts on a guard-ring side (ring carries li only)
    place::pin NAME LAYER RECT ?signal|power|ground?      ;# port label
    place::fault NAME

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
* The substrate node of an extracted cell is the net of the nfet rings (vss). No VSUBS pin appears.

## Known limitation of the extraction (pessimistic, not optimistic)

Magic's `extresist` moves each coupling capacitance to the substrate on both of its nodes, and
`ext2spice` can keep the original lumped value as well (open issue RTimothyEdwards/magic#550,
`resis/ResReadExt.c` "coupling capacitors are added twice"). So the extracted netlists carry almost
no net-to-net coupling and more capacitance to ground than the layout has: on comp_b's latch node
`xa` the layout has 2.8 fF to substrate plus 14.8 fF of coupling (17.6 fF) and the extracted netlist
32.5 fF to ground. Delays and supply currents held against the table after extraction are
therefore worst-leaning; crosstalk between signal nets is not modelled.
