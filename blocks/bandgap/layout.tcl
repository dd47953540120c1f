# bandgap layout -- PNP bandgap reference (issue 21), drawn with the soslice placement helpers
# (flow/signoff/place.tcl). Run by the sign-off driver:  tclsh flow/signoff/signoff.tcl layout bandgap
#
# Floorplan (bottom to top), rows of devices with a routing channel below each row:
#   row 0      nfets: mirror load MN3a MN4a MN4b MN3b (common centroid of the two stacks), second
#              stage MN6a/b, start-up MS2, MS3
#   rows 1, 2  the input pair on its own n-well (body t), cross-quad common centroid:
#              MA1 MB1 / MB2 MA2 (each half nf/2 fingers of the netlist's device)
#   row 3      core current sources MP1a MP2 MP3 MP1b (MP1 centred, MP2/MP3 mirrored about it)
#   row 4      tail MP5, diode MP7, start-up pull-ups MS1a/b
#   rows 5..9  the PNP array, 6 x 5 sites: a ring of dummies around a 4 x 3 core
#                  D D  D  D  D D
#                  D Q2 Q2 Q2 Q2 D
#                  D D  Q1 Q3 D D        (Q2's 8 units around the two 1x devices: one centroid)
#                  D Q2 Q2 Q2 Q2 D
#                  D D  D  D  D D
#   rows 10,11 resistor units, 5.73 um xhigh_po, dummy at each row end; R1's 4 units at the mirrored
#              positions 4 and 13 of both rows (their centroid is the array's), R2's 28 units in the
#              other places, one serpentine
#   RZ at the end of row 11; above the top channel the four MIM capacitors (metal3 bottom plate on
#              vss, metal4 top plate on oz)
# Every device except the PNP and the MIM is a kit gencell with its own guard ring (locali only).
# The PNP is drawn here (bg::pnpcell): a 3.4 x 3.4 um p+ emitter in an n-base (the kit's pnp
# layer: n-well with the PNP marker), an n+ base ring, a p+ collector ring on the substrate; base
# and collector tied in locali (both vss). Neighbours in a row share the collector ring; the pitch
# keeps the n-bases 1.27 um apart (n-well spacing). Magic extracts it as
# sky130_fd_pr__pnp_05v5_W3p40L3p40 (emitter area 11.56 um2), pins C B E as in the netlist.
#
# Routing: the channel scheme of place::rowroute (via1/metal2 stubs, metal3 tracks, metal2 trunks
# left of the rows; pins on the trunks), with two changes (bg::route): only nets that meet more than
# one channel half, and the pins, get a trunk (the resistor chain's 30 inner nodes stay local), and
# the tracks of a channel half are packed (place::pack: nets whose spans do not overlap share a
# track). Multi-finger FETs get a metal1 strap over their gate contacts (the gencell leaves the
# fingers' gates unconnected).
# No coordinate is tied to one W/L: sizes come from bandgap.spice, positions from place::bbox/term.
#
# Fault hooks (driver -fault NAME; the driver's own drc_feol / drc_metal hooks apply too):
#   pnp7     one Q2 unit drawn as a dummy (Q2 = 7 units: LVS must fail)
#   open     the gate strap of MA1 left out (LVS must fail)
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
# gencell width per finger of INST drawn as DIV parallel parts (nf/DIV fingers each), its length,
# its fingers per part
proc bg::wf {inst {div 1}} { lassign [dict get $::sz $inst] w l nf; return [expr {double($w) / $nf}] }
proc bg::l {inst} { return [lindex [dict get $::sz $inst] 1] }
proc bg::nf {inst {div 1}} { return [expr {[lindex [dict get $::sz $inst] 2] / $div}] }
# a FET row entry: inst type, per-finger w, l, fingers, terminals
proc bg::fet {name inst type div terms} {
    return [list $name $type [bg::wf $inst] [bg::l $inst] [bg::nf $inst $div] $terms]
}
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
# NX capacitors of W x L um (sky130_fd_pr__cap_mim_m3_1) in a row from (X, Y), GAP um between the
# capacitors: one metal3 bottom plate under all (0.2 um past them: capm.3 asks 0.14), the contact
# (mimcc) 0.2 um inside each capacitor, one metal4 top plate over all, 0.135 inside the capacitors'
# outer edges. Returns {bottom-plate-rect top-plate-rect}.
proc bg::mims {nx w l x y gap} {
    set xe [expr {$x + $nx * $w + ($nx - 1) * $gap}]
    place::rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$xe + 0.2}] [expr {$y + $l + 0.2}]
    for {set k 0} {$k < $nx} {incr k} {
        set x0 [expr {$x + $k * ($w + $gap)}]
        place::rect mimcap $x0 $y [expr {$x0 + $w}] [expr {$y + $l}]
        place::rect mimcc [expr {$x0 + 0.2}] [expr {$y + 0.2}] [expr {$x0 + $w - 0.2}] [expr {$y + $l - 0.2}]
    }
    set top [list [expr {$x + 0.135}] [expr {$y + 0.135}] [expr {$xe - 0.135}] [expr {$y + $l - 0.135}]]
    place::rect metal4 {*}$top
    return [list [list [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$xe + 0.2}] [expr {$y + $l + 0.2}]] $top]
}

# ---------------------------------------------------------------- channel router with packing
# As place::rowplan + place::rowroute, but: trunks only for the nets that meet more than one
# channel half, and for PINS; the tracks of each channel half packed (left-edge, place::pack).
# MINCH: one minimum channel height per channel. Returns a dict: rowinsts conn chy rowy tracky
# trunkx trunks (net -> trunk rectangle).
proc bg::route {rowinsts conn gaps minch pins {omit {}}} {
    set geo $place::wires
    dict with geo {}     ;# pitch m2w m3w tw tpitch margin
    set nrows [llength $rowinsts]
    # first pass: every row at its final x, each at a y of its own (identical cells must never
    # land exactly on each other: Magic drops the new copy), to learn the heights and stub x
    set heights {}
    set yp 2000.0
    foreach names $rowinsts gap $gaps {
        place::row $names 0.0 $yp $gap
        lappend heights [place::rowheight $names]
        set yp [expr {$yp + [lindex $heights end] + 50.0}]
    }
    # stubs of every channel half: {k h} -> {{net x} ...}
    set halves [dict create]
    set count [dict create]
    for {set k 0} {$k <= $nrows} {incr k} {
        foreach h {0 1} {
            set st {}
            if {$h == 0 && $k > 0}      { set st [place::stubs [lindex $rowinsts [expr {$k - 1}]] $conn up] }
            if {$h == 1 && $k < $nrows} { set st [place::stubs [lindex $rowinsts $k] $conn down] }
            set seen {}
            foreach s $st {
                lassign $s net x
                if {"[lindex $s 3] [lindex $s 4]" in $omit} continue
                dict lappend halves "$k $h" [list $net $x]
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
    foreach names $rowinsts gap $gaps ry $rowy { place::row $names 0.0 $ry $gap }
    set tracky [dict create]
    for {set k 0} {$k <= $nrows} {incr k} {
        foreach h {0 1} {
            set base [expr {[lindex $chy $k] + $margin + ($h ? [dict get $ntr "$k 0"] : 0) * $pitch}]
            dict for {net t} [dict get $trk "$k $h"] { dict set tracky "$k $h $net" [expr {$base + $t * $pitch}] }
        }
    }
    set ext [dict create]
    place::drawstubs $rowinsts $conn $tracky $m2w ext $omit
    set trunky [dict create]
    place::drawtracks $ext $tracky $trunkx $m3w trunky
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
# row 0: nfets
lappend rows [list \
    [bg::fet XMN3a XMN3a $N 1 [list g d1  {*}[bg::sd [bg::nf XMN3a] n3 d1] ring vss]] \
    [bg::fet XMN4a XMN4a $N 1 [list g d1  {*}[bg::sd [bg::nf XMN4a] n4 o1] ring vss]] \
    [bg::fet XMN4b XMN4b $N 1 [list g d1  {*}[bg::sd [bg::nf XMN4b] vss n4] ring vss]] \
    [bg::fet XMN3b XMN3b $N 1 [list g d1  {*}[bg::sd [bg::nf XMN3b] vss n3] ring vss]] \
    [bg::fet XMN6a XMN6a $N 1 [list g o1  {*}[bg::sd [bg::nf XMN6a] n6 pg] ring vss]] \
    [bg::fet XMN6b XMN6b $N 1 [list g o1  {*}[bg::sd [bg::nf XMN6b] vss n6] ring vss]] \
    [bg::fet XMS2  XMS2  $N 1 [list g vbg {*}[bg::sd [bg::nf XMS2] vss s] ring vss]] \
    [bg::fet XMS3  XMS3  $N 1 [list g s   {*}[bg::sd [bg::nf XMS3] o1 vdd] ring vss]] ]
# rows 1, 2: the input pair, halves of MA and MB in a cross quad (body t)
set ma [bg::sd [bg::nf XMA 2] t d1]
set mb [bg::sd [bg::nf XMB 2] t o1]
lappend rows [list \
    [list XMA1 $P [bg::wf XMA] [bg::l XMA] [bg::nf XMA 2] [list g va {*}$ma ring t]] \
    [list XMB1 $P [bg::wf XMB] [bg::l XMB] [bg::nf XMB 2] [list g vb {*}$mb ring t]] ]
lappend rows [list \
    [list XMB2 $P [bg::wf XMB] [bg::l XMB] [bg::nf XMB 2] [list g vb {*}$mb ring t]] \
    [list XMA2 $P [bg::wf XMA] [bg::l XMA] [bg::nf XMA 2] [list g va {*}$ma ring t]] ]
# row 3: core current sources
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

# rows 5..9: the PNP array (Q = emitter net; D dummy)
set pnpmap {
    {D D D D D D}
    {D qe2 qe2 qe2 qe2 D}
    {D D va q3e D D}
    {D qe2 qe2 qe2 qe2 D}
    {D D D D D D}
}
if {[place::fault pnp7]} { lset pnpmap 1 1 D }
set names {XQ1 XQ3}
set q2 {XQ2a XQ2b XQ2c XQ2d XQ2e XQ2f XQ2g XQ2h}
set nd 0
set nq2 0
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
    lappend rowinsts $r
}

# rows 10, 11: resistor units. Sites 1..16 of each row between the dummies; R1 at 4 and 13.
# R2's chain runs left to right on row 10, right to left on row 11; unit k joins nodes k-1 and k,
# top end first on odd k (so neighbours meet alternately at the bottom and the top).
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
            set t [expr {$r1 % 2 ? [list gt $a gb $b] : [list gb $a gt $b]}]
        } else {
            incr r2
            set a [bg::rnode r2n [expr {$r2 - 1}] 28 vbg q3e]
            set b [bg::rnode r2n $r2 28 vbg q3e]
            set inst XR2_$r2
            set t [expr {$r2 % 2 ? [list gt $a gb $b] : [list gb $a gt $b]}]
        }
        dict set row $s [list $inst $R5 0 [bg::l $inst] 1 [list {*}$t ring vss]]
    }
    set line [list [list XRD[incr rd] $R5 0 [bg::l XRD1] 1 {gt vss gb vss ring vss}]]
    for {set s 1} {$s <= 16} {incr s} { lappend line [dict get $row $s] }
    lappend line [list XRD[incr rd] $R5 0 [bg::l XRD1] 1 {gt vss gb vss ring vss}]
    if {$rr == 1} { lappend line [list XRZ $R1 0 [bg::l XRZ] 1 {gt oz gb o1 ring vss}] }
    lset rrows $rr $line
}
lassign [place::devices $rrows] rinsts rconn
lappend rowinsts {*}$rinsts
set conn [dict merge $conn $rconn]

# gate straps of the multi-finger FETs (metal1 over the row of gate contacts)
set omit {}
if {[place::fault open]} { lappend omit "XMA1 strap" }

# ---------------------------------------------------------------- rows, channels, routing
# gaps: nfet rings 0.3, pfet n-wells abut, PNP collector rings abut (shared), resistor rings 0.3.
# Channels: 0.6 um next to an nfet/resistor row; 2.1 um where n-wells of different rows face each
# other (pfet rows, PNP n-bases: HV n-well spacing 2.0 um).
set nr [llength $rowinsts]
set gaps {0.3 0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.3 0.3}
#          ch0 ch1 ch2 ch3 ch4 ch5 ch6 ch7 ch8 ch9 ch10 ch11 ch12
set minch {0.6 0.6 2.1 2.1 2.1 2.1 0.6 0.6 0.6 0.6 0.6  0.6  0.6}
set pins {vss vdd vbg}
set plan [bg::route $rowinsts $conn $gaps $minch $pins]
foreach row $rowinsts {
    foreach i $row {
        if {![string match X*M* $i] || "$i strap" in $omit} continue
        if {[llength [lsearch -all -regexp [dict keys [dict get $conn $i]] {^sd}]] > 2} {
            place::rect metal1 {*}[place::term $i g_top]
        }
    }
}

# ---------------------------------------------------------------- the MIM capacitors
# above the top channel: 1.5 um clear of its metal3 tracks (MiM cap to unrelated metal3 1.34 um)
set chy [dict get $plan chy]
set cb [place::cellbbox]
set wc [lindex [dict get $sz XCCa] 0]
set lc [lindex [dict get $sz XCCa] 1]
set ymim [expr {[lindex $cb 3] + 1.5}]
set trunkx [dict get $plan trunkx]
set xv [dict get $trunkx vss]
set xmim [expr {$xv + 1.0}]
lassign [bg::mims 4 $wc $lc $xmim $ymim 1.2] bplate tplate
# bottom plate to the vss trunk: the plate runs left over the trunk, which rises under it (via2s
# 0.8 um clear of the capacitor: MiM cap to via2 0.1 um)
set tr [dict get [dict get $plan trunks] vss]
place::rect metal3 [expr {$xv - 0.3}] [lindex $bplate 1] [lindex $bplate 0] [lindex $bplate 3]
place::vwire metal2 $xv [lindex $tr 3] [expr {$ymim + 2.5}] 0.37
foreach dy {0.5 1.2 1.9} { place::via2 $xv [expr {$ymim + $dy}] }
# top plate to oz: RZ's oz track in the top channel, via3 on it, metal4 up to the plate
set ty [dict get [dict get $plan tracky] "[expr {$nr}] 0 oz"]
set tx [place::cx [place::term XRZ g_top]]
place::sq metal3 $tx $ty 0.5
place::sq via3 $tx $ty 0.32
place::sq metal4 $tx $ty 0.5
place::vwire metal4 $tx [expr {$ty - 0.25}] [expr {[lindex $tplate 1] + 1.0}] 0.5
