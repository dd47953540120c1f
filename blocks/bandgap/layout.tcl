# bandgap layout -- PNP bandgap reference (issue 21), drawn with the soslice placement helpers
# (flow/signoff/place.tcl). Run by the sign-off driver:  tclsh flow/signoff/signoff.tcl layout bandgap
#
# Floorplan (bottom to top), rows of devices with a routing channel below each row:
#   row 0      nfets: mirror load MN3a MN4a MN4b MN3b (common centroid of the two stacks)
#   rows 1, 2  the input pair on its own n-well (body t), cross-quad common centroid:
#              MA1 MB1 / MB2 MA2 (each half nf/2 fingers of the netlist's device)
#   row 3      core current sources MP1a MP2 MP3 MP1b (MP1 centred, MP2/MP3 mirrored about it)
#   row 4      tail MP5, diode MP7, start-up pull-ups MS1a/b
#   rows 5, 6  resistor units, 5.73 um xhigh_po, a dummy at each row end; R1's 4 units at the
#              mirrored sites 4 and 13 of both rows (their centroid is the array's), R2's 28 units
#              in the other sites, one serpentine; RZ at the end of row 5
#   rows 7..9  the PNP array, 3 x 12 sites:
#                  D D  D  D  D  D  D  D  D  D  D  D
#                  D Q2 Q2 Q2 Q2 Q1 Q3 Q2 Q2 Q2 Q2 D     (Q2's centroid between Q1 and Q3)
#                  D D  D  D  D  D  D  D  D  D  D  D
#              with the second stage MN6a/b at the end of the middle row, MS2/MS3 of the top row
#   over rows 0..3: the four MIM capacitors, 2 x 2 (metal3 bottom plate on vss, metal4 top plate
#              on oz, joined to RZ's oz track by a via stack outside the capacitors)
# Every device except the PNP and the MIM is a kit gencell with its own guard ring (locali only).
# The PNP is drawn here (bg::pnpcell): a 3.4 x 3.4 um p+ emitter in an n-base (the kit's pnp
# layer: n-well with the PNP marker), an n+ base ring, a p+ collector ring on the substrate; base
# and collector tied in locali (both vss). Neighbours in a row share the collector ring; the pitch
# keeps the n-bases 1.27 um apart (n-well spacing). Magic extracts it as
# sky130_fd_pr__pnp_05v5_W3p40L3p40 (emitter area 11.56 um2), pins C B E as in the netlist.
#
# Routing: the channel scheme of place::rowroute (via1/metal2 stubs, tracks, metal2 trunks left of
# the rows; pins on the trunks), with three changes (bg::route): metal1 tracks (no metal3 under the
# MIM), trunks only for nets that meet more than one channel half and for the pins (the resistor
# chain's inner nodes stay local), packed tracks (place::pack: nets whose spans do not overlap
# share a track). The chains' two row-crossing nodes go straight up in metal2 (bg::rjump).
# Multi-finger FETs get a metal1 strap over their gate contacts (the gencell leaves the fingers'
# gates unconnected).
# No coordinate is tied to one W/L: sizes come from bandgap.spice, positions from place::bbox/term.
#
# The tests plant layout faults by patching a scratch copy of this script
# (tests/cases/faults/bandgap-*.patch); nothing here draws a fault.
# signal pin directions for the LEF (the sign-off driver sets them on the ports; supplies: use power/ground)
set ::pin_direction(bandgap) {vbg output}

set N sky130_fd_pr__nfet_g5v0d10v5
set P sky130_fd_pr__pfet_g5v0d10v5
set R5 sky130_fd_pr__res_xhigh_po_5p73
set R1 sky130_fd_pr__res_xhigh_po_1p41

namespace eval bg {}

# ---------------------------------------------------------------- sizes from the netlist
set here [file dirname [file normalize [info script]]]
set f [open [file join $here bandgap.spice] r]
set sz [dict create]
foreach line [split [read $f] \n] {
    if {[regexp -nocase {^(X\S+)\s.*\sw=([0-9.e+-]+)\s+l=([0-9.e+-]+)(?:\s+nf=(\d+))?} $line -> inst w l nf]} {
        if {$nf eq ""} { set nf 1 }
        dict set sz $inst [list $w $l $nf]
    } elseif {[regexp -nocase {^(X\S+)\s.*\sl=([0-9.e+-]+)} $line -> inst l]} {
        dict set sz $inst [list 0 $l 1]
    }
}
close $f
# a FET row entry: NAME drawn as one of PARTS parallel parts of the netlist's INST, NF fingers
# (default: the netlist's fingers shared among the parts): {name type w-per-finger l nf terms}
proc bg::fet {name inst type parts terms {nf ""}} {
    lassign [dict get $::sz $inst] w l nf0
    if {$nf eq ""} { set nf [expr {$nf0 / $parts}] }
    return [list $name $type [expr {double($w) / $parts / $nf}] $l $nf $terms]
}
proc bg::l {inst} { return [lindex [dict get $::sz $inst] 1] }
proc bg::nf {inst {parts 1}} { return [expr {[lindex [dict get $::sz $inst] 2] / $parts}] }
# source/drain stripes of an NF-finger device: outer stripes S, alternating with D
proc bg::sd {nf s d} {
    set t {}
    for {set k 0} {$k <= $nf} {incr k} { lappend t sd$k [expr {$k % 2 ? $d : $s}] }
    return $t
}

# ---------------------------------------------------------------- the PNP unit
# One PNP (sky130_fd_pr__pnp_05v5_W3p40L3p40: emitter 3.4 x 3.4 um) in cell NAME, centred on the
# origin; DUMMY 1 ties the emitter to the base ring in locali. Dimensions from the kit's rules:
# emitter contacts 0.12 inside the p+ diffusion (locali 0.08 past them in x: li.5), base ring
# 0.34 from the emitter and 0.41 wide (a contact row), n-base 0.18 past the ring (n-well enclosure
# of an n-tap), collector ring 0.13 outside the n-base, out to half the 1.27 um n-well spacing.
namespace eval bg { variable pnpgeo {e 1.7 gap 0.34 ring 0.41 nbenc 0.18 ctap 0.13 nwsp 1.27} }
proc bg::pnpcell {name dummy} {
    variable pnpgeo
    dict with pnpgeo {}
    load $name -silent
    set bi [expr {$e + $gap}]
    set bo [expr {$bi + $ring}]
    set nb [expr {$bo + $nbenc}]
    set ci [expr {$nb + $ctap}]
    set co [expr {$nb + $nwsp / 2.0}]
    place::rect pnp -$nb -$nb $nb $nb
    place::rect pdiff -$e -$e $e $e
    set c [expr {$e - 0.12}]
    place::rect pdiffc -$c -$c $c $c
    place::rect locali [expr {-$c - 0.08}] -$c [expr {$c + 0.08}] $c
    set v [expr {$c - 0.1}]
    place::rect viali -$v -$v $v $v
    place::rect metal1 -$c -$c $c $c
    # base (n+ in the n-base) and collector (p+ on the substrate) rings, a contact strip and a
    # 0.17 um locali strip along the middle of each side
    foreach {ty cty lo hi} [list nsubdiff nsubdiffcont $bi $bo psubdiff psubdiffcont $ci $co] {
        place::rect $ty -$hi -$hi $hi -$lo
        place::rect $ty -$hi $lo $hi $hi
        place::rect $ty -$hi -$hi -$lo $hi
        place::rect $ty $lo -$hi $hi $hi
        set m [expr {($lo + $hi) / 2.0}]
        set h 0.085
        set ce [expr {$m - 0.3}]
        place::rect $cty -$ce [expr {-$m - $h}] $ce [expr {-$m + $h}]
        place::rect $cty -$ce [expr {$m - $h}] $ce [expr {$m + $h}]
        place::rect $cty [expr {-$m - $h}] -$ce [expr {-$m + $h}] $ce
        place::rect $cty [expr {$m - $h}] -$ce [expr {$m + $h}] $ce
        place::rect locali [expr {-$m - $h}] [expr {-$m - $h}] [expr {$m + $h}] [expr {-$m + $h}]
        place::rect locali [expr {-$m - $h}] [expr {$m - $h}] [expr {$m + $h}] [expr {$m + $h}]
        place::rect locali [expr {-$m - $h}] [expr {-$m - $h}] [expr {-$m + $h}] [expr {$m + $h}]
        place::rect locali [expr {$m - $h}] [expr {-$m - $h}] [expr {$m + $h}] [expr {$m + $h}]
    }
    # base tied to the collector (both vss) by two locali bridges
    set bm [expr {($bi + $bo) / 2.0}]
    set cm [expr {($ci + $co) / 2.0}]
    place::rect locali -0.3 $bm 0.3 $cm
    place::rect locali -0.3 -$cm 0.3 -$bm
    if {$dummy} { place::rect locali -0.3 [expr {$c - 0.1}] 0.3 $bm }
    writeall force $name
}
# an instance INST of the PNP cell CELL, parked off the origin like place::make
proc bg::pnp {inst cell} {
    variable top
    load $::bg::top
    units internal
    box 0i 0i 0i 0i
    set id [getcell $cell]
    select clear
    select cell $id
    identify $inst
    select clear
    place::analyse $cell
    place::moveto $inst [expr {-300.0 - 40.0 * [incr place::nmade]}] -300
    return $inst
}

# ---------------------------------------------------------------- the MIM capacitors
# NX x NY capacitors of W x L um (sky130_fd_pr__cap_mim_m3_1) from (X, Y), GAP um between them:
# one metal3 bottom plate under all (0.2 um past them: capm.3 asks 0.14), the contact (mimcc)
# 0.2 um inside each capacitor, one metal4 top plate over all, 0.135 inside the outer edges.
# Returns {bottom-plate-rect top-plate-rect}.
proc bg::mims {nx ny w l x y gap} {
    set xe [expr {$x + $nx * $w + ($nx - 1) * $gap}]
    set ye [expr {$y + $ny * $l + ($ny - 1) * $gap}]
    set bot [list [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$xe + 0.2}] [expr {$ye + 0.2}]]
    place::rect metal3 {*}$bot
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $ny} {incr j} {
            set x0 [expr {$x + $i * ($w + $gap)}]
            set y0 [expr {$y + $j * ($l + $gap)}]
            place::rect mimcap $x0 $y0 [expr {$x0 + $w}] [expr {$y0 + $l}]
            place::rect mimcc [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x0 + $w - 0.2}] [expr {$y0 + $l - 0.2}]
        }
    }
    set top [list [expr {$x + 0.135}] [expr {$y + 0.135}] [expr {$xe - 0.135}] [expr {$ye - 0.135}]]
    place::rect metal4 {*}$top
    return [list $bot $top]
}

# ---------------------------------------------------------------- channel router with packing
# The channel scheme of place::rowplan + place::rowroute (stubs: via1 and vertical metal2 from
# every terminal into the channel next to its row, gates and resistor tops up, the rest down;
# horizontal tracks; vertical metal2 trunks left of the rows carrying the pins), with three
# changes: the tracks are metal1 (so that no metal3 lies under the MIM capacitors, whose bottom
# plate is metal3), only the nets that meet more than one channel half and the pins get a trunk,
# and the tracks of a channel half are packed (place::pack: nets whose spans do not overlap share
# a track). Geometry: track pitch 0.7 (metal1 0.3 wide, via1 pads 0.32: 0.39 um apart), margin
# 0.6 from the row edge to the outer track centre (0.45 um of clear channel, 0.34 um from the
# ring-tap contacts' metal1), trunk pitch 0.7.
namespace eval bg {
    variable geo [dict create pitch 0.7 m2w 0.2 m1w 0.3 tw 0.3 tpitch 0.7 margin 0.6]
}
# place INSTS left to right from X with their bottoms at Y; GAP one value or one per neighbour pair
proc bg::row {insts x y gap} {
    set cx $x
    set k 0
    foreach inst $insts {
        place::moveto $inst $cx $y
        set g [expr {[llength $gap] > 1 ? ($k < [llength $gap] ? [lindex $gap $k] : 0.0) : $gap}]
        set cx [expr {[lindex [place::bbox $inst] 2] + $g}]
        incr k
    }
    return $cx
}
# one stub: via1 at the terminal (X,YS), metal2 of width W to the track at YT, via1 onto it; RING 1
# adds the li-metal1 contact of a guard-ring terminal (locali only)
proc bg::stub {x ys yt w {ring 0}} {
    # centres on the internal grid: a contact centred half a grid step off comes out one step short
    foreach v {x ys yt} { set $v [place::u [place::i [set $v]]] }
    if {$ring} { place::mcon $x $ys }
    place::via1 $x $ys
    place::vwire metal2 $x $ys $yt $w
    place::via1 $x $yt
}
proc bg::route {rowinsts conn gaps minch pins {omit {}}} {
    variable geo
    set g $geo
    dict with g {}     ;# pitch m2w m1w tw tpitch margin
    set nrows [llength $rowinsts]
    # first pass: every row at its final x, each at a y of its own (identical cells must never
    # land exactly on each other: Magic drops the new copy), to learn the heights and stub x
    set heights {}
    set yp 2000.0
    foreach names $rowinsts gap $gaps {
        bg::row $names 0.0 $yp $gap
        lappend heights [place::rowheight $names]
        set yp [expr {$yp + [lindex $heights end] + 50.0}]
    }
    # stubs of every channel half: "k h" -> {{net x inst term} ...}
    set halves [dict create]
    set count [dict create]
    for {set k 0} {$k <= $nrows} {incr k} {
        foreach h {0 1} {
            set st {}
            if {$h == 0 && $k > 0}      { set st [place::stubs [lindex $rowinsts [expr {$k - 1}]] $conn up] }
            if {$h == 1 && $k < $nrows} { set st [place::stubs [lindex $rowinsts $k] $conn down] }
            set seen {}
            foreach s $st {
                lassign $s net x ys inst t
                if {"$inst $t" in $omit} continue
                dict lappend halves "$k $h" [list $net $x $inst $t]
                if {$net ni $seen} { lappend seen $net; dict incr count $net }
            }
        }
    }
    set global {}
    dict for {net n} $count { if {$n > 1 || $net in $pins} { lappend global $net } }
    set trunkx [place::trunkx [place::pinsfirst $pins $global] -1.0 $tpitch]
    # pack each half
    set ntr [dict create]
    set trk [dict create]
    for {set k 0} {$k <= $nrows} {incr k} {
        foreach h {0 1} {
            set span [dict create]
            if {[dict exists $halves "$k $h"]} {
                foreach s [dict get $halves "$k $h"] {
                    lassign $s net x
                    place::widen span $net $x
                    if {[dict exists $trunkx $net]} { place::widen span $net [dict get $trunkx $net] }
                }
            }
            set segs {}
            dict for {net ab} $span { lappend segs [list $net {*}$ab] }
            lassign [place::pack $segs 1.0] n as
            dict set ntr "$k $h" $n
            dict set trk "$k $h" $as
        }
    }
    set chh {}
    for {set k 0} {$k <= $nrows} {incr k} {
        lappend chh [place::chanheight [expr {[dict get $ntr "$k 0"] + [dict get $ntr "$k 1"]}] $pitch $margin [lindex $minch $k]]
    }
    lassign [place::stack $chh $heights] chy rowy
    foreach names $rowinsts gap $gaps ry $rowy { bg::row $names 0.0 $ry $gap }
    set tracky [dict create]
    for {set k 0} {$k <= $nrows} {incr k} {
        foreach h {0 1} {
            set base [expr {[lindex $chy $k] + $margin + ($h ? [dict get $ntr "$k 0"] : 0) * $pitch}]
            dict for {net t} [dict get $trk "$k $h"] { dict set tracky "$k $h $net" [expr {$base + $t * $pitch}] }
        }
    }
    # stubs (terminal positions are final now), tracks, trunks
    set ext [dict create]
    for {set r 0} {$r < $nrows} {incr r} {
        foreach dir {up down} {
            set key [expr {$dir eq "up" ? "[expr {$r + 1}] 0" : "$r 1"}]
            foreach s [place::stubs [lindex $rowinsts $r] $conn $dir] {
                lassign $s net x ys inst t
                if {"$inst $t" in $omit} continue
                bg::stub $x $ys [dict get $tracky "$key $net"] $m2w [expr {$t eq "ring"}]
                place::widen ext "$key $net" $x
            }
        }
    }
    set trunky [dict create]
    place::drawtracks $ext $tracky $trunkx $m1w trunky metal1
    set cb [place::cellbbox]
    set rects [place::trunks $trunky $trunkx $tw $pins [expr {[lindex $chy 0] + 0.3}] [expr {[lindex $cb 3] - 0.3}]]
    return [dict create rowinsts $rowinsts conn $conn chy $chy rowy $rowy tracky $tracky trunkx $trunkx trunks $rects]
}

# ---------------------------------------------------------------- devices
place::start bandgap
set bg::top bandgap
bg::pnpcell bandgap_pnp 0
bg::pnpcell bandgap_pnpd 1
load bandgap

set rows {}
# row 0: the mirror load, common centroid of the two stacks (MN3 and MN4 both centred)
lappend rows [list \
    [bg::fet XMN3a XMN3a $N 1 [list g d1 {*}[bg::sd [bg::nf XMN3a] n3 d1] ring vss]] \
    [bg::fet XMN4a XMN4a $N 1 [list g d1 {*}[bg::sd [bg::nf XMN4a] n4 o1] ring vss]] \
    [bg::fet XMN4b XMN4b $N 1 [list g d1 {*}[bg::sd [bg::nf XMN4b] vss n4] ring vss]] \
    [bg::fet XMN3b XMN3b $N 1 [list g d1 {*}[bg::sd [bg::nf XMN3b] vss n3] ring vss]] ]
# rows 1, 2: the input pair, halves of MA and MB in a cross quad (body t)
set ma [bg::sd [bg::nf XMA 2] t d1]
set mb [bg::sd [bg::nf XMB 2] t o1]
lappend rows [list [bg::fet XMA1 XMA $P 2 [list g va {*}$ma ring t]] [bg::fet XMB1 XMB $P 2 [list g vb {*}$mb ring t]]]
lappend rows [list [bg::fet XMB2 XMB $P 2 [list g vb {*}$mb ring t]] [bg::fet XMA2 XMA $P 2 [list g va {*}$ma ring t]]]
# row 3: core current sources, MP1 centred, MP2 and MP3 mirrored about it
lappend rows [list \
    [bg::fet XMP1a XMP1a $P 1 [list g pg {*}[bg::sd [bg::nf XMP1a] vdd va] ring vdd]] \
    [bg::fet XMP2  XMP2  $P 1 [list g pg {*}[bg::sd [bg::nf XMP2] vdd vb] ring vdd]] \
    [bg::fet XMP3  XMP3  $P 1 [list g pg {*}[bg::sd [bg::nf XMP3] vdd vbg] ring vdd]] \
    [bg::fet XMP1b XMP1b $P 1 [list g pg {*}[bg::sd [bg::nf XMP1b] vdd va] ring vdd]] ]
# row 4: tail, loop diode, start-up pull-ups
lappend rows [list \
    [bg::fet XMP5  XMP5  $P 1 [list g pg  {*}[bg::sd [bg::nf XMP5] vdd t] ring vdd]] \
    [bg::fet XMP7  XMP7  $P 1 [list g pg  {*}[bg::sd [bg::nf XMP7] vdd pg] ring vdd]] \
    [bg::fet XMS1a XMS1a $P 1 [list g vss {*}[bg::sd [bg::nf XMS1a] vdd s1] ring vdd]] \
    [bg::fet XMS1b XMS1b $P 1 [list g vss {*}[bg::sd [bg::nf XMS1b] s1 s] ring vdd]] ]
lassign [place::devices $rows] rowinsts conn

# rows 5, 6: resistor units. Sites 1..16 of each row between the dummies; R1 at 4 and 13.
# R2's chain runs left to right on row 5, right to left on row 6; unit k joins nodes k-1 and k,
# top end first on odd k in row 5 and on even k in row 6 (so neighbours meet alternately at the
# bottom and the top, and the node that passes from row 5 to row 6 joins a top end to the bottom
# end right above it: R1 at site 13, R2 at site 16; those two are wired straight up in metal2, not
# through a trunk, which would put ~100 ohm of metal1 in series with R1).
proc bg::rnode {pfx k n first last} {
    if {$k == 0} { return $first }
    if {$k == $n} { return $last }
    return $pfx$k
}
set r2 0
set r1 0
set rd 0
set rrows {{} {}}
for {set rr 0} {$rr < 2} {incr rr} {
    set sites {}
    for {set s 1} {$s <= 16} {incr s} { lappend sites $s }
    if {$rr == 1} { set sites [lreverse $sites] }
    set row [dict create]
    foreach s $sites {
        if {$s == 4 || $s == 13} {
            incr r1
            set a [bg::rnode r1n [expr {$r1 - 1}] 4 vb qe2]
            set b [bg::rnode r1n $r1 4 vb qe2]
            set inst XR1_$r1
            set t [expr {($r1 % 2) != $rr ? [list gt $a gb $b] : [list gb $a gt $b]}]
        } else {
            incr r2
            set a [bg::rnode r2n [expr {$r2 - 1}] 28 vbg q3e]
            set b [bg::rnode r2n $r2 28 vbg q3e]
            set inst XR2_$r2
            set t [expr {($r2 % 2) != $rr ? [list gt $a gb $b] : [list gb $a gt $b]}]
        }
        dict set row $s [list $inst $R5 0 [bg::l $inst] 1 [list {*}$t ring vss]]
    }
    set line [list [list XRD[incr rd] $R5 0 [bg::l XRD1] 1 {gt vss gb vss ring vss}]]
    for {set s 1} {$s <= 16} {incr s} { lappend line [dict get $row $s] }
    lappend line [list XRD[incr rd] $R5 0 [bg::l XRD1] 1 {gt vss gb vss ring vss}]
    if {$rr == 0} { lappend line [list XRZ $R1 0 [bg::l XRZ] 1 {gt oz gb o1 ring vss}] }
    lset rrows $rr $line
}
lassign [place::devices $rrows] rinsts rconn
lappend rowinsts {*}$rinsts
set conn [dict merge $conn $rconn]

# rows 7..9: the PNP array (emitter net per site; D dummy), 3 x 12: Q2's eight units on both sides
# of Q1 and Q3 in the middle row (Q2's centroid between them), a dummy at each end and dummy rows
# above and below. The second stage MN6a/b (four fingers each) ends the middle row, the start-up
# nfets MS2 and MS3 the top row.
set pnpmap {
    {D D D D D D D D D D D D}
    {D qe2 qe2 qe2 qe2 va q3e qe2 qe2 qe2 qe2 D}
    {D D D D D D D D D D D D}
}
set q2 {XQ2a XQ2b XQ2c XQ2d XQ2e XQ2f XQ2g XQ2h}
set nd 0
set nq2 0
set prows {}
foreach prow $pnpmap {
    set r {}
    foreach e $prow {
        switch -- $e {
            D   { set inst XQD[incr nd]; bg::pnp $inst bandgap_pnpd; dict set conn $inst {ring vss} }
            va  { set inst XQ1; bg::pnp $inst bandgap_pnp; dict set conn $inst {sd0 va ring vss} }
            q3e { set inst XQ3; bg::pnp $inst bandgap_pnp; dict set conn $inst {sd0 q3e ring vss} }
            qe2 { set inst [lindex $q2 $nq2]; incr nq2; bg::pnp $inst bandgap_pnp; dict set conn $inst {sd0 qe2 ring vss} }
        }
        lappend r $inst
    }
    lappend prows $r
}
lassign [place::devices [list \
    [list [bg::fet XMN6a XMN6a $N 1 [list g o1 {*}[bg::sd 4 n6 pg] ring vss] 4] \
          [bg::fet XMN6b XMN6b $N 1 [list g o1 {*}[bg::sd 4 vss n6] ring vss] 4]] \
    [list [bg::fet XMS2 XMS2 $N 1 [list g vbg {*}[bg::sd [bg::nf XMS2] vss s] ring vss]] \
          [bg::fet XMS3 XMS3 $N 1 [list g s   {*}[bg::sd [bg::nf XMS3] o1 vdd] ring vss]]] ]] srows sconn
lset prows 1 [concat [lindex $prows 1] [lindex $srows 0]]
lset prows 2 [concat [lindex $prows 2] [lindex $srows 1]]
lappend rowinsts {*}$prows
set conn [dict merge $conn $sconn]

# the two row-crossing nodes of the resistor chains: drawn after routing (bg::rjump)
set omit {{XR1_2 gt} {XR1_3 gb} {XR2_14 gt} {XR2_15 gb}}
# a top end (row 5) straight up to the bottom end above it (row 6): via1 on each, metal2 between
proc bg::rjump {lo hi} {
    set a [place::term $lo g_top]
    set b [place::term $hi g_bot]
    set x [place::u [place::i [place::cx $a]]]
    if {abs($x - [place::cx $b]) > 0.01} { error "bg::rjump: $lo and $hi are not one above the other" }
    set ya [place::u [place::i [place::cy $a]]]
    set yb [place::u [place::i [place::cy $b]]]
    place::via1 $x $ya
    place::via1 $x $yb
    place::vwire metal2 $x $ya $yb 0.32
}

# ---------------------------------------------------------------- rows, channels, routing
# gaps: nfet and resistor rings 0.3, pfet n-wells abut, PNP collector rings abut (shared), 0.3
# from the PNPs to the nfets. Channels: 0.6 um next to nfet, resistor and PNP rows; 2.1 um
# between rows of separate n-wells (HV n-well spacing 2.0 um); 1.0 um from the pfets to the
# resistors.
set z11 [lrepeat 11 0.0]
set gaps [list 0.3 0.0 0.0 0.0 0.0 0.3 0.3 0.0 [list {*}$z11 0.3 0.3] [list {*}$z11 0.3 0.3]]
#          ch0 ch1 ch2 ch3 ch4 ch5 ch6 ch7 ch8 ch9 ch10
set minch {0.6 0.6 2.1 2.1 2.1 1.0 0.6 0.6 0.6 0.6 0.6}
set pins {vss vdd vbg}
set plan [bg::route $rowinsts $conn $gaps $minch $pins $omit]
bg::rjump XR1_2 XR1_3
bg::rjump XR2_14 XR2_15
set nr [llength $rowinsts]
# gate straps of the multi-finger FETs (metal1 over the row of gate contacts)
foreach row $rowinsts {
    foreach i $row {
        if {![string match XM* $i] || "$i strap" in $omit} continue
        if {[llength [lsearch -all -regexp [dict keys [dict get $conn $i]] {^sd}]] > 2} {
            place::rect metal1 {*}[place::term $i g_top]
        }
    }
}

# ---------------------------------------------------------------- the MIM capacitors
# 2 x 2 over the lower rows (the routing has no metal3), bottom plate run left over the vss trunk
# with via2s on it (0.1 um clear of the capacitors: capm.8), top plate on RZ's oz track through a
# via stack outside the capacitors (1.34 um from unrelated metal3: capm.11) and metal4
set chy [dict get $plan chy]
set trunkx [dict get $plan trunkx]
set wc [lindex [dict get $sz XCCa] 0]
set lc [lindex [dict get $sz XCCa] 1]
set xv [dict get $trunkx vss]
lassign [bg::mims 2 2 $wc $lc 0.5 [expr {[lindex $chy 0] + 0.5}] 1.2] bplate tplate
place::rect metal3 [expr {$xv - 0.3}] [lindex $bplate 1] [lindex $bplate 0] [lindex $bplate 3]
foreach k {0 1 2 3 4} { place::via2 $xv [expr {[lindex $bplate 1] + 1.0 + $k * 0.7}] }
set ty [dict get [dict get $plan tracky] "6 0 oz"]
set tx [place::cx [place::term XRZ g_top]]
place::via1 $tx $ty
place::via2 $tx $ty
place::sq metal3 $tx $ty 0.5
place::sq via3 $tx $ty 0.32
place::sq metal4 $tx $ty 0.5
set xc [expr {min($tx, [lindex $tplate 2] - 1.0)}]
set yc [expr {[lindex $tplate 3] - 1.0}]
place::hwire metal4 $ty $xc [expr {$tx + 0.25}] 0.5
place::vwire metal4 $xc $yc [expr {$ty + 0.25}] 0.5

# ---------------------------------------------------------------- net names
# internal nets that have a trunk keep their name in the extracted netlist (a label over the
# trunk's bottom 0.5 um): the benches probe xdut.va, vb, pg, s and o1 at both levels
set trunks [dict get $plan trunks]
foreach net {va vb pg s o1 t d1 qe2 q3e} {
    if {![dict exists $trunks $net]} continue
    lassign [dict get $trunks $net] x0 y0 x1 y1
    place::netlabel $net metal2 [list $x0 $y0 $x1 [expr {$y0 + 0.5}]]
}
