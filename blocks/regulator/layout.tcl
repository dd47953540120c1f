# regulator layout -- the 2 V low-dropout regulator (issue 22), drawn with the soslice placement
# helpers (flow/signoff/place.tcl). Run by the sign-off driver:  tclsh flow/signoff/signoff.tcl layout regulator
#
# Floorplan: rows of devices bottom to top, the four MIM capacitors over rows 0..4, the pass device
# above them:
#
#     +-- vdd bus (metal4, pin vdd) ---+              vout pin (metal4 neck from Co1)
#     | row 5  pass device MPP, wake-up pfets MSPa MSPb
#     |        (channel 5 as tall as it takes to clear the capacitors)
#     |  +--------------+ +-------------------------+
#   t |  | Cc  f2/vout  | | Co1  vout/vss           |   row 4  mirror load MP3a MP4a MP4b MP3b, bias
#   r |  +--------------+ |                         |          mirror MPB MPT MPN MPK
#   u |                   +-------------------------+   row 3  input pair MP1a MP2a MP2b MP1b (own
#   n |  +--------------+ +-------------------------+          n-well, body t), bias nfets MNB MNK,
#   k |  | Cf           | | Co2  vout/vss           |          wake-up MSN MNU
#   s |  | vref/vss     | |                         |   row 2  folding sinks MNF1a MNF2a MNN MNF2b MNF1b,
#     |  +--------------+ +-------------------------+          cascodes MNC1 MNC2
#     |                                                 row 1  xhigh_po units: RB (bias), RF (filter)
#     |                                                 row 0  divider: dummy, R2 (11 units), R1 (7), dummy
#     +-- vss bus (metal4, pin vss) ---------------------------------------------+
#   pins vbg and vsns: metal2 trunks at the left edge, labelled at the bottom edge
#
# Matching: the input pair and the folding sinks are cross-coupled in their rows (A B B A: each device
# as two halves of half its fingers, the halves mirrored), the sinks around their mirror's diode MNN,
# the mirror load likewise; the bias mirror's pfet units side by side; the divider's units all alike
# (2 x 21 um high_po) with a dummy at each row end; every device a kit gencell in its own guard ring
# (locali only). The long xhigh_po resistors (RF, RB) are drawn as series units of about the divider
# unit's length (each netlist resistor in equal parts; netgen adds series lengths, so the units need
# not be the netlist's).
# Routing: the channel scheme of place.tcl (place::rowplan; via1/metal2 stubs, tracks in the channels,
# metal2 trunks left of the rows, as place::rowroute draws it) with metal1 tracks, so that no metal3
# lies under the capacitors' metal3 bottom plates, and the supplies on metal4 buses instead of pin
# trunks: vdd along the top, vss along the bottom (3 um wide: 20 mA at the kit's 6.8 mA/um), each
# tied to its trunk by via stacks. The resistor chains are joined end to end by metal1 jumpers (no
# trunk for their inner nodes).
# The pass device MPP (nf fingers of w/nf): every source/drain stripe doubled in metal2 by a via1
# column along its length; via2 columns take the sources up to a metal3 bus over the upper half of the
# device, the drains to a metal3 bus over the lower half. The upper bus reaches the vdd bus through a
# via3 array and a metal4 tongue; the lower bus comes down in metal3 onto Cc's bottom plate (vout),
# which a via3 array beside Cc takes up to the top plates of Co1 and Co2 (one metal4 plate, vout, with
# the vout pin on a neck to the top edge). Gate contacts strapped in metal1 at both ends.
# MIM capacitors (sky130_fd_pr__cap_mim_m3_1, drawn from the kit's layers: metal3 bottom plate, mimcap,
# mimcc contacts, metal4 top plate; the netlist's first terminal is the top plate): Co1, Co2 (vout over
# vss) and Cf (vref over vss) share one vss bottom plate, tied to the vss bus by a via3 array; Cc is
# f2 over vout. f2 (Cc's top plate) and vref (Cf's) reach their trunks by short metal4 lines, landing
# on the trunks with a via2/via3 stack.
# No coordinate is tied to one W/L: sizes come from regulator.spice, positions from place::bbox/term.
#
# The tests plant layout faults by patching a scratch copy of this script
# (tests/cases/faults/regulator-*.patch); nothing here draws a fault.
# signal pin directions for the LEF (the sign-off driver sets them on the ports; supplies: use power/ground)
set ::pin_direction(regulator) {vbg input vsns input vout output}

set N sky130_fd_pr__nfet_g5v0d10v5
set P sky130_fd_pr__pfet_g5v0d10v5

namespace eval reg {}

# ---------------------------------------------------------------- the netlist
# every X line of .subckt regulator: inst -> {model NODES w W l L nf NF}
set here [file dirname [file normalize [info script]]]
set f [open [file join $here regulator.spice] r]
set net [dict create]
set in 0
foreach line [split [read $f] \n] {
    if {[regexp -nocase {^\.subckt\s+regulator\s} $line]} { set in 1; continue }
    if {[regexp -nocase {^\.ends} $line]} { set in 0 }
    if {!$in || ![regexp -nocase {^X} $line]} continue
    set words [regexp -all -inline {\S+} $line]
    set inst [lindex $words 0]
    set nodes {}
    set d [dict create w 0 l 0 nf 1]
    foreach w [lrange $words 1 end] {
        if {[regexp {^(\w+)=(\S+)$} $w -> k v]} { dict set d [string tolower $k] $v } elseif {[string match sky130_* $w]} { dict set d model $w } else { lappend nodes [string tolower $w] }
    }
    dict set d nodes $nodes
    dict set net $inst $d
}
close $f
proc reg::p {inst key} { return [dict get $::net $inst $key] }
proc reg::nodes {inst} { return [dict get $::net $inst nodes] }

# a FET row entry: NAME drawn as one of PARTS parallel parts of the netlist's INST (each with the
# netlist's fingers / PARTS), terminals TERMS: {name type w-per-finger l nf terms}
proc reg::fet {name inst parts terms} {
    set nf [expr {[reg::p $inst nf] / $parts}]
    set w [expr {double([reg::p $inst w]) / $parts / $nf}]
    return [list $name [reg::p $inst model] $w [reg::p $inst l] $nf $terms]
}
# source/drain stripes of an NF-finger device: outer stripes S, alternating with D
proc reg::sd {nf s d} {
    set t {}
    for {set k 0} {$k <= $nf} {incr k} { lappend t sd$k [expr {$k % 2 ? $d : $s}] }
    return $t
}
# a FET of the netlist drawn whole (one part) or as PARTS halves: terminals from its nodes d g s b
proc reg::fetn {name inst {parts 1} {flip 0}} {
    lassign [reg::nodes $inst] d g s b
    set nf [expr {[reg::p $inst nf] / $parts}]
    set t [expr {$flip ? [reg::sd $nf $d $s] : [reg::sd $nf $s $d]}]
    if {$flip && $nf % 2 == 0} { set t [reg::sd $nf $s $d] }
    return [reg::fet $name $inst $parts [list g $g {*}$t ring $b]]
}

# gencell one device (place::make, and the generic high_po of the netlist's own width: the kit's 1p41
# generator drawn at that width, which Magic extracts as sky130_fd_pr__res_high_po w=W)
proc reg::make {inst type w l nf} {
    if {$type eq "sky130_fd_pr__res_high_po"} {
        if {$w in {0.35 0.69 1.41 2.85 5.73}} { error "regulator: a generic high_po of a kit width ($w) extracts as the fixed-width device" }
        place::device $inst sky130_fd_pr__res_high_po_1p41 [list w $w wmax $w l $l {*}$place::ringed]
        place::moveto $inst [expr {-300.0 - 40.0 * [incr place::nmade]}] -300
        return $inst
    }
    return [place::make $inst $type $w $l $nf $place::ringed]
}

# a series chain of resistors of the netlist from node FROM to node TO, along resistors whose model
# matches PAT (dummies, both ends on one net, left out): {{inst a b} ...} in order
proc reg::chain {from to pat} {
    set out {}
    set used {}
    set at $from
    while {$at ne $to} {
        set next {}
        dict for {i d} $::net {
            if {![string match $pat [dict get $d model]] || $i in $used} continue
            lassign [dict get $d nodes] a b
            if {$a ne $b && ($a eq $at || $b eq $at)} { lappend next $i }
        }
        if {[llength $next] != 1} { error "regulator: the resistor chain $from -> $to is not one series chain at $at ($next)" }
        set i [lindex $next 0]
        lassign [reg::nodes $i] a b
        set other [expr {$a eq $at ? $b : $a}]
        lappend out [list $i $at $other]
        lappend used $i
        set at $other
    }
    return $out
}

# row entries of one resistor chain CH ({{inst a b} ...} from reg::chain; a unit made of several series
# segments when its length is over LUNIT): units alternate their ends, unit k entering at its bottom
# (gb) when K0 + k is even. Ends listed in TAPS (and the chain's two ends) get a stub; the joints are
# returned in the list variable JVAR as {inst1 inst2 side}.
proc reg::rchain {ch lunit taps k0 jvar} {
    upvar 1 $jvar joints
    set units {}
    foreach c $ch {
        lassign $c inst a b
        set l [reg::p $inst l]
        set n [expr {max(1, int(ceil(double($l) / $lunit - 1e-9)))}]
        set ls [expr {round(double($l) / $n / 0.01) * 0.01}]
        for {set s 1} {$s <= $n} {incr s} {
            set na [expr {$s == 1 ? $a : "${inst}_n[expr {$s - 1}]"}]
            set nb [expr {$s == $n ? $b : "${inst}_n$s"}]
            lappend units [list [expr {$n > 1 ? "${inst}_$s" : $inst}] $inst $ls $na $nb]
        }
    }
    set first [lindex $units 0 3]
    set last [lindex $units end 4]
    set rows {}
    set k $k0
    set prev ""
    foreach u $units {
        lassign $u name inst ls na nb
        set tin  [expr {$k % 2 == 0 ? "gb" : "gt"}]
        set tout [expr {$k % 2 == 0 ? "gt" : "gb"}]
        set t [list ring vss]
        if {$na eq $first || $na in $taps} { lappend t $tin $na }
        if {$nb eq $last || $nb in $taps} { lappend t $tout $nb }
        set w [reg::p $inst w]
        lappend rows [list $name [reg::p $inst model] $w $ls 1 $t]
        if {$prev ne ""} { lappend joints [list $prev $name [expr {$tin eq "gt" ? "g_top" : "g_bot"}]] }
        set prev $name
        incr k
    }
    return $rows
}

# ---------------------------------------------------------------- MIM capacitor
# one sky130_fd_pr__cap_mim_m3_1 of W x L um from (X, Y): mimcap, the contact (mimcc) 0.2 um inside,
# the metal4 top plate 0.135 inside the capacitor's edges. The metal3 bottom plate is drawn by the
# caller (0.2 um past the capacitor, capm.3 asks 0.14). Returns the top plate's rectangle.
proc reg::mim {x y w l} {
    place::rect mimcap $x $y [expr {$x + $w}] [expr {$y + $l}]
    place::rect mimcc [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + $w - 0.2}] [expr {$y + $l - 0.2}]
    set top [list [expr {$x + 0.135}] [expr {$y + 0.135}] [expr {$x + $w - 0.135}] [expr {$y + $l - 0.135}]]
    place::rect metal4 {*}$top
    return $top
}

# a via3 array over the rectangle R (contact region 0.25 inside R, metal3 and metal4 over R)
proc reg::via3s {r} {
    lassign $r x0 y0 x1 y1
    place::rect metal3 $x0 $y0 $x1 $y1
    place::rect metal4 $x0 $y0 $x1 $y1
    place::rect via3 [expr {$x0 + 0.25}] [expr {$y0 + 0.25}] [expr {$x1 - 0.25}] [expr {$y1 - 0.25}]
}
# a via2 + via3 stack from a metal2 trunk at X, Y up to metal4 (metal3 pad 0.5 um)
proc reg::stack {x y} {
    foreach v {x y} { set $v [place::u [place::i [set $v]]] }
    place::via2 $x $y
    place::sq metal3 $x $y 0.5
    place::sq via3 $x $y 0.32
    place::sq metal4 $x $y 0.5
}

# ---------------------------------------------------------------- devices
place::start regulator

set rows {}
set joints {}
# row 0: the divider, from its vss end: dummy, R2's units, R1's units, dummy
set dchain [reg::chain vss vsns sky130_fd_pr__res_high_po]
set lunit [reg::p [lindex $dchain 0 0] l]
set rdum {}
dict for {i d} $net {
    lassign [dict get $d nodes] a b
    if {[string match *res_* [dict get $d model]] && $a eq $b} { lappend rdum $i }
}
if {[llength $rdum] != 2} { error "regulator: the divider row wants two dummies (resistors with both ends on one net), has $rdum" }
set row {}
foreach d $rdum pos {first last} {
    set e [list $d [reg::p $d model] [reg::p $d w] [reg::p $d l] 1 {gt vss gb vss ring vss}]
    if {$pos eq "first"} { lappend row $e } else { lappend row {*}[reg::rchain $dchain $lunit {fb} 0 joints] $e }
}
lappend rows $row
# row 1: RB (rb -> vss) and RF (vbg -> vref), in units of about the divider unit's length
set xh sky130_fd_pr__res_xhigh_po_1p41
lappend rows [concat [reg::rchain [reg::chain rb vss $xh] $lunit {} 0 joints] [reg::rchain [reg::chain vbg vref $xh] $lunit {} 0 joints]]
# row 2: folding sinks A B B A (halves of MNF1, MNF2, mirrored) around their mirror's diode MNN, cascodes
lappend rows [list [reg::fetn XMNF1a XMNF1 2] [reg::fetn XMNF2a XMNF2 2] [reg::fetn XMNN XMNN] [reg::fetn XMNF2b XMNF2 2 1] \
                  [reg::fetn XMNF1b XMNF1 2 1] [reg::fetn XMNC1 XMNC1] [reg::fetn XMNC2 XMNC2]]
# row 3: input pair A B B A (body t, own n-well), then the bias and wake-up nfets
lappend rows [list [reg::fetn XMP1a XMP1 2] [reg::fetn XMP2a XMP2 2] [reg::fetn XMP2b XMP2 2 1] [reg::fetn XMP1b XMP1 2 1] \
                  [reg::fetn XMNB XMNB] [reg::fetn XMNK XMNK] [reg::fetn XMSN XMSN] [reg::fetn XMNU XMNU]]
# row 4: mirror load A B B A (halves of MP3, MP4, mirrored), the bias mirror's pfets
lappend rows [list [reg::fetn XMP3a XMP3 2] [reg::fetn XMP4a XMP4 2] [reg::fetn XMP4b XMP4 2 1] [reg::fetn XMP3b XMP3 2 1] \
                  [reg::fetn XMPB XMPB] [reg::fetn XMPT XMPT] [reg::fetn XMPN XMPN] [reg::fetn XMPK XMPK]]
# row 5 (above the capacitors): the pass device (its sources and drains wired by hand: only gate and
# ring routed), the wake-up pfets
set mpp [reg::fet XMPP XMPP 1 [list g [lindex [reg::nodes XMPP] 1] ring [lindex [reg::nodes XMPP] 3]]]
lappend rows [list $mpp [reg::fetn XMSPa XMSPa] [reg::fetn XMSPb XMSPb]]

set conn [dict create]
set rowinsts {}
foreach r $rows {
    set names {}
    foreach d $r {
        lassign $d inst type w l nf t
        reg::make $inst $type $w $l $nf
        dict set conn $inst $t
        lappend names $inst
    }
    lappend rowinsts $names
}
# every device of the netlist drawn (the capacitors below)?
foreach inst [dict keys $net] {
    if {[string match -nocase *cap_mim* [reg::p $inst model]]} continue
    if {[lsearch -regexp [concat {*}$rowinsts] "^${inst}(a|b|_\\d+)?\$"] < 0} { error "regulator: $inst of the netlist is not placed" }
}

# ---------------------------------------------------------------- the capacitors' frame
# The MIM capacitors lie over rows 0..4 (their wiring has no metal3: metal1 tracks, metal2 stubs and
# trunks), from YB up to YT; row 5 (the pass device, whose buses are metal3) starts 3 um above them
# (unrelated metal3 1.34 um from a MIM, capm.11). The plates as the netlist orders them (first
# terminal the top plate, metal4; second the bottom plate, metal3): Co1, Co2 vout over vss, Cf vref
# over vss, Cc f2 over vout (its bottom plate's larger capacitance to the substrate on vout).
foreach {c top bot} {XCO1 vout vss XCO2 vout vss XCF vref vss XCC f2 vout} {
    if {[reg::nodes $c] ne [list $top $bot]} { error "regulator: the layout draws $c with top plate $top and bottom plate $bot, the netlist has [reg::nodes $c]" }
}
set gap 2.0
set wcf [reg::p XCF w]; set lcf [reg::p XCF l]
set wcc [reg::p XCC w]; set lcc [reg::p XCC l]
set wco [reg::p XCO1 w]; set lco [reg::p XCO1 l]
if {[reg::p XCO2 w] != $wco || [reg::p XCO2 l] != $lco} { error "regulator: Co1 and Co2 differ" }
if {$lcc > $lco || $lcf + $lcc + 2 * $gap > 2 * $lco + $gap} { error "regulator: Cc and Cf do not fit beside the two Co" }
set yb 0.5
set yt [expr {$yb + 2 * $lco + $gap}]

# ---------------------------------------------------------------- rows, channels
# bbox gaps in a row: p-tap rings (nfets, resistors) 0.3 um, pfet n-wells of one body abut, 1.0 um
# between a pfet's n-well and a p-tap ring (HV: MV diffusion in n-well to p-tap >= 0.76 um).
# Channels at least 0.6 um (nfet ring to pfet n-well) and 2.1 um between pfet rows (HV n-well
# spacing 2.0 um); channel 5 as tall as it takes to put row 5 3 um above the capacitors.
proc reg::ispfet {inst} { return [string match *pfet* [instance list celldef $inst]] }
proc reg::placerow {names x y} {
    set prev ""
    foreach i $names {
        set p [reg::ispfet $i]
        if {$prev eq ""} { set gap 0.0 } elseif {$p && $prev} { set gap 0.0 } elseif {!$p && !$prev} { set gap 0.3 } else { set gap 1.0 }
        place::moveto $i [expr {$x + $gap}] $y
        set x [lindex [place::bbox $i] 2]
        set prev $p
    }
    return $x
}
#          ch0 ch1 ch2 ch3 ch4 ch5 ch6
set minch {0.6 0.6 0.6 0.6 2.1 2.1 0.6}
set gaps [lrepeat [llength $rowinsts] 0.3]
set plan [place::rowplan $rowinsts $conn $gaps $minch]
set k5 [expr {[llength $rowinsts] - 1}]
set lift [expr {$yt + 3.0 - [lindex [dict get $plan rowy] $k5]}]
if {$lift > 0} {
    set ch5 [expr {[lindex [dict get $plan rowy] $k5] - [lindex [dict get $plan chy] $k5] + $lift}]
    set plan [place::rowplan $rowinsts $conn $gaps $minch [dict create $k5 $ch5]]
}
set rowy [dict get $plan rowy]
set chy [dict get $plan chy]
set xright 0.0
foreach names $rowinsts ry $rowy { set xright [expr {max($xright, [reg::placerow $names 0.0 $ry])}] }
lassign [place::bbox XMPP] px0 py0 px1 py1

# ---------------------------------------------------------------- routing
# place::rowroute's drawing with metal1 tracks (no metal3 under the capacitors), vbg and vsns the only
# pin trunks (labelled at the bottom edge), the supply trunks tied to their metal4 buses. Each stub:
# via1 at the terminal, metal2 to its track, via1 onto the track (centres put on the internal grid
# first: a resistor's end contact is 2.105 um tall, its centre half a grid step off, and a contact
# centred there comes out one step short; as the bandgap's bg::stub).
proc reg::stub {x ys yt w ring} {
    foreach v {x ys yt} { set $v [place::u [place::i [set $v]]] }
    if {$ring} { place::mcon $x $ys }
    place::via1 $x $ys
    place::vwire metal2 $x $ys $yt $w
    place::via1 $x $yt
}
proc reg::drawstubs {rowinsts conn tracky w extvar {omit {}}} {
    upvar 1 $extvar ext
    for {set r 0} {$r < [llength $rowinsts]} {incr r} {
        foreach dir {up down} {
            set key [expr {$dir eq "up" ? "[expr {$r + 1}] 0" : "$r 1"}]
            foreach s [place::stubs [lindex $rowinsts $r] $conn $dir] {
                lassign $s net x ys inst t
                if {"$inst $t" in $omit} continue
                reg::stub $x $ys [dict get $tracky "$key $net"] $w [expr {$t eq "ring"}]
                place::widen ext "$key $net" [place::u [place::i $x]]
            }
        }
    }
}
set geo $place::wires
dict with geo {}     ;# pitch m2w m3w tw tpitch margin
set hn [dict get $plan hn]
set tracky [place::tracky $hn $chy $margin $pitch]
set pintrunks {vbg vsns}
set trunkx [place::trunkx [place::pinsfirst [list {*}$pintrunks vss vdd] [place::netsof [dict keys $tracky]]] -1.0 $tpitch]
set ext [dict create]
reg::drawstubs $rowinsts $conn $tracky $m2w ext
set trunky [dict create]
place::drawtracks $ext $tracky $trunkx $m3w trunky metal1
set ytop [lindex [place::cellbbox] 3]
# the supply buses: vss 3 um below channel 0, vdd 3 um above the top channel
set bus 3.0
set vssy [expr {[lindex $chy 0] - 0.5 - $bus / 2}]
set vddy [expr {$ytop + 0.5 + $bus / 2}]
set ybot [expr {$vssy - $bus / 2}]
set trunks [place::trunks $trunky $trunkx $tw $pintrunks [expr {$ybot + 0.185}] [expr {$ytop - 0.3}] 1.0]
# the resistor chains' joints: metal1 from one end contact to the next one's
foreach j $joints {
    lassign $j a b t
    set ra [place::term $a $t]
    set rb [place::term $b $t]
    place::rect metal1 [lindex $ra 0] [lindex $ra 1] [lindex $rb 2] [lindex $rb 3]
}
# gate straps of the multi-finger FETs (metal1 over the row of gate contacts; both ends on MPP)
foreach inst [concat {*}$rowinsts] {
    if {![string match XM* $inst]} continue
    if {[llength [lsearch -all -regexp [dict keys [dict get $conn $inst]] {^sd}]] > 2 || $inst eq "XMPP"} {
        place::rect metal1 {*}[place::term $inst g_top]
    }
}
place::rect metal1 {*}[place::term XMPP g_bot]

# ---------------------------------------------------------------- the pass device's wiring
# stripes sd0..sdN: even = source (vdd), odd = drain (vout); ym splits the upper (source) and lower
# (drain) halves
set nf [expr {[llength [lsearch -all -glob [place::terms XMPP] sd*]] - 1}]
set s0 [place::term XMPP sd0]
set sy0 [lindex $s0 1]
set sy1 [lindex $s0 3]
set ym [expr {($sy0 + $sy1) / 2.0}]
set xs0 [place::cx $s0]
set xs1 [place::cx [place::term XMPP sd$nf]]
for {set k 0} {$k <= $nf} {incr k} {
    set x [place::u [place::i [place::cx [place::term XMPP sd$k]]]]
    # metal1 widened under a via1 column, metal2 over the whole stripe
    place::vwire metal1 $x [expr {$sy0 + 0.27}] [expr {$sy1 - 0.27}] 0.32
    place::vwire via1   $x [expr {$sy0 + 0.30}] [expr {$sy1 - 0.30}] 0.26
    place::vwire metal2 $x [expr {$sy0 + 0.20}] [expr {$sy1 - 0.20}] 0.37
    if {$k % 2 == 0} {
        place::vwire via2 $x [expr {$ym + 0.40}] [expr {$sy1 - 0.30}] 0.28
    } else {
        place::vwire via2 $x [expr {$sy0 + 0.30}] [expr {$ym - 0.40}] 0.28
    }
}
set xb0 [expr {$xs0 - 0.3}]
set xb1 [expr {$xs1 + 0.3}]
set srcbus [list $xb0 [expr {$ym + 0.25}] $xb1 [expr {$sy1 - 0.2}]]
set drnbus [list $xb0 [expr {$sy0 + 0.2}] $xb1 [expr {$ym - 0.25}]]
place::rect metal3 {*}$srcbus
place::rect metal3 {*}$drnbus
# sources: via3 array to the vdd tongue (metal4 up to the vdd bus)
reg::via3s $srcbus
place::rect metal4 [lindex $srcbus 0] [lindex $srcbus 1] [lindex $srcbus 2] $vddy
# drains: the lower metal3 bus, run down in metal3 onto Cc's bottom plate (below)

# ---------------------------------------------------------------- the MIM capacitors
#   x0: left column (Cc above Cf), x1: right column (Co1 above Co2); 2 um between capacitors on one
#   bottom plate, 5 um from Cc to Co1 (Cc's vout bottom plate, 2.5 um past Cc, carries the via3 array
#   up to Co1's top plate; it keeps 2.5 um from Co1: unrelated metal3 1.34 um from a MIM, capm.11).
#   x0 1.5 um right of the rows' left edge: 2.2 um from the metal3 pads of the via stacks on the trunks.
set x0 1.5
set x1 [expr {$x0 + max($wcf + $gap, $wcc + 5.0)}]
set ycc [expr {$yt - $lcc}]
set tco2 [reg::mim $x1 $yb $wco $lco]
set tco1 [reg::mim $x1 [expr {$yb + $lco + $gap}] $wco $lco]
set tcf  [reg::mim $x0 $yb $wcf $lcf]
set tcc  [reg::mim $x0 $ycc $wcc $lcc]
# vss: one bottom plate under Co1, Co2 and Cf, run down over the vss bus (a via3 array there)
place::rect metal3 [expr {$x1 - 0.2}] [expr {$yb - 0.2}] [expr {$x1 + $wco + 0.2}] [expr {$yt + 0.2}]
place::rect metal3 [expr {$x0 - 0.2}] [expr {$yb - 0.2}] [expr {$x1 + 0.2}] [expr {$yb + $lcf + 0.2}]
place::rect metal3 [expr {$x0 - 0.2}] [expr {$ybot + 0.2}] [expr {$x1 + $wco + 0.2}] [expr {$yb - 0.2}]
reg::via3s [list [expr {$x0 + 1.0}] [expr {$ybot + 0.4}] [expr {$x1 + $wco - 1.0}] [expr {$vssy + $bus / 2 - 0.2}]]
# vout: Cc's bottom plate, 2.5 um past Cc on its right; the pass device's drain bus comes down onto it
# in metal3; a via3 array right of Cc takes it up to Co1's top plate, and Co1's and Co2's top plates are
# one metal4 plate
place::rect metal3 [expr {$x0 - 0.2}] [expr {$ycc - 0.2}] [expr {$x0 + $wcc + 2.5}] [expr {$yt + 0.2}]
set xd0 [expr {max([lindex $drnbus 0], $x0 + 0.5)}]
set xd1 [expr {min([lindex $drnbus 2], $x0 + $wcc - 0.5)}]
if {$xd1 - $xd0 < 4.0} { error "regulator: the pass device's drain bus is not above Cc" }
place::rect metal3 $xd0 $yt $xd1 [lindex $drnbus 3]
set vv [list [expr {$x0 + $wcc + 0.5}] [expr {$ycc + 1.0}] [expr {$x0 + $wcc + 2.2}] [expr {$yt - 1.0}]]
reg::via3s $vv
place::rect metal4 [lindex $vv 0] [lindex $vv 1] [expr {[lindex $tco1 0] + 1.0}] [lindex $vv 3]
place::rect metal4 [expr {[lindex $tco2 0] + 1.0}] [lindex $tco2 3] [expr {[lindex $tco2 2] - 1.0}] [lindex $tco1 1]
# the output pin: a 4 um metal4 neck from Co1's top plate to the cell's top edge
set vpin [list [expr {$x1 + 2.0}] [lindex $tco1 3] [expr {$x1 + 6.0}] [expr {$vddy + $bus / 2}]]
place::rect metal4 {*}$vpin
place::pin vout metal4 [list [lindex $vpin 0] [expr {[lindex $vpin 3] - 2.0}] [lindex $vpin 2] [lindex $vpin 3]] signal

# ---------------------------------------------------------------- f2 and vref: metal4 to their trunks
# from the middle of the capacitor's top plate left to its net's trunk, landing with a via2/via3 stack
# (the trunk extended in metal2 to that y when its span ends short of it)
proc reg::tap {net y} {
    global trunkx trunks
    set x [dict get $trunkx $net]
    lassign [dict get $trunks $net] tx0 ty0 tx1 ty1
    if {$y < $ty0 + 0.3 || $y > $ty1 - 0.3} {
        place::rect metal2 $tx0 [expr {min($ty0, $y - 0.3)}] $tx1 [expr {max($ty1, $y + 0.3)}]
    }
    reg::stack $x $y
    return $x
}
foreach {net plate} [list f2 $tcc vref $tcf] {
    set y [place::u [place::i [place::cy $plate]]]
    set x [reg::tap $net $y]
    place::hwire metal4 $y [expr {$x - 0.25}] [expr {[lindex $plate 0] + 2.0}] 0.5
}

# ---------------------------------------------------------------- supply buses and pins
set xl [expr {[dict get $trunkx [lindex [dict keys $trunkx] 0]] - 1.0}]
foreach n [dict keys $trunkx] { set xl [expr {min($xl, [dict get $trunkx $n] - 1.0)}] }
set xend [expr {max($xright, $x1 + $wco + 0.5)}]
place::hwire metal4 $vssy $xl $xend $bus
place::hwire metal4 $vddy $xl [expr {$px1 + 0.5}] $bus
foreach {n y} [list vss $vssy vdd $vddy] {
    set x [dict get $trunkx $n]
    lassign [dict get $trunks $n] tx0 ty0 tx1 ty1
    place::rect metal2 $tx0 [expr {min($ty0, $y - 1.0)}] $tx1 [expr {max($ty1, $y + 1.0)}]
    reg::stack $x [expr {$y - 0.5}]
    reg::stack $x [expr {$y + 0.5}]
}
# pin labels: vss on the bus right of the trunks (no other label under it), vdd over the pass device's
# tongue
place::pin vss metal4 [list 1.0 [expr {$vssy - $bus / 2}] 5.0 [expr {$vssy + $bus / 2}]] ground
set xc [place::cx [list $px0 0 $px1 0]]
place::pin vdd metal4 [list [expr {$xc - 2.0}] [expr {$vddy - $bus / 2}] [expr {$xc + 2.0}] [expr {$vddy + $bus / 2}]] power

# ---------------------------------------------------------------- net names
# internal nets keep their name in the extracted netlist (a label over the trunk's bottom 0.5 um)
foreach n [dict keys $trunks] {
    if {$n in {vss vdd vbg vsns}} continue
    lassign [dict get $trunks $n] x0t y0t x1t y1t
    place::netlabel $n metal2 [list $x0t $y0t $x1t [expr {$y0t + 0.5}]]
}
