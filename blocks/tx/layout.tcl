# tx layout -- the bus transmitter (issue 23), drawn with the soslice placement helpers
# (flow/signoff/place.tcl). Run by the sign-off driver:  tclsh flow/signoff/signoff.tcl layout tx
#
# Floorplan (x left to right; the two halves are mirror images about the logic block):
#
#   +----------------------------- vdd bus (metal4, pin vdd) ------------------------------+
#   | bp  |  pfet vdd->bp  | S  |g|  +----------------------------+  |g| S  | pfet vdd->bm | bm  |
#   | col |  (parts)       | col| |  | logic rows: decoder, pre-  |  | | col| (parts)      | col |
#   | m3  |                |    | |  | drivers, bias, idle and    |  | |    |              | m3  |
#   | +m4 | ---- middle gap: bp / bm metal4 routes to their trunks ---- |    |              | +m4 |
#   | pin |  nfet bp->vss  | S  |g|  | low-power pull-downs       |  | | S  | nfet bm->vss | pin |
#   | bp  |  (parts)       | col| |  +----------------------------+  | | col| (parts)      | bm  |
#   +----------------------------- vss bus (metal4, pin vss) ------------------------------+
#     pins txd, txen, lpreq, vref: metal2 trunks left of the logic rows, down to the bottom edge
#
# The output switches (the four FETs of tx.spice from vdd or vss to bp or bm, found by their nodes)
# are multi-finger gencells in their own guard rings (locali): the pfet above the middle gap, the nfet
# below it. A netlist device is drawn as parts (netgen adds the widths of parallel parts): where a
# source/drain stripe shared by two fingers could not carry its current (2 x 50 mA / nf against its
# via2 cuts, ~0.46 mA per um of finger), every finger is a part of its own (one finger per stripe),
# the parts side by side in rows of ~16 um (the nfets of tx.spice); else parts of up to ~16 um of
# fingers, stacked (the pfets). Every source/drain stripe is doubled in metal2 (a via1 column along
# it); metal3 bands across the parts alternate source and drain (via2 onto the stripes of their own
# kind, about 2.7 um high, a pair per 6 um of finger), each band doubled in metal4 (via3 array). The
# source bands run inward into the source column (metal3 + metal4, 5 um; the guard rings tied to it
# under the source bands), which runs on into the vdd / vss bus; the drain bands run outward into the
# output column (metal3 + metal4, 8 um) at the cell edge, shared by the pfet and the nfet of the line:
# the bp / bm pin. The straps are sized for the bridge's 50 mA at the kit's current densities (its
# technology LEF: met1/met2 2.8 mA/um, met3/met4 6.8 mA/um, via 0.29, via2/via3 0.48 mA per cut).
# The gates: the gencell's gate contact rows strapped in metal1 and run inward to a metal2 gate line
# beside the source column; a metal4 line from the pre-driver's trunk feeds it.
# The rest (decoder, pre-drivers, bias, idle switches, low-power pull-downs) in rows with the channel
# scheme of place.tcl (stubs, metal3 tracks, metal2 trunks left of the rows), the supply trunks tied
# to the buses by via stacks, bp / bm tied to the output columns by metal4 routes in the middle gap.
# No coordinate is tied to one W/L: sizes come from tx.spice, positions from place::bbox / term.
#
# The tests plant layout faults by patching a scratch copy of this script
# (tests/cases/faults/tx-*.patch); nothing here draws a fault.
set ::pin_direction(tx) {txd input txen input lpreq input vref input bp output bm output}

namespace eval tx {}

# ---------------------------------------------------------------- the netlist
# every X line of .subckt tx: inst -> {model NODES w W l L nf NF m M}
proc tx::readnet {file cell} {
    set f [open $file r]
    set txt [regsub -all {\n\+} [read $f] " "]
    close $f
    set net [dict create]
    set in 0
    foreach line [split $txt \n] {
        if {[regexp -nocase "^\\s*\\.subckt\\s+$cell\\s" $line]} { set in 1; continue }
        if {[regexp -nocase {^\s*\.ends} $line]} { set in 0 }
        if {!$in || ![regexp -nocase {^\s*X} $line]} continue
        regsub {\s[;$].*$} $line "" line
        set words [regexp -all -inline {\S+} $line]
        set inst [lindex $words 0]
        set nodes {}
        set d [dict create w 0 l 0 nf 1 m 1 model ""]
        foreach w [lrange $words 1 end] {
            if {[regexp {^(\w+)=(\S+)$} $w -> k v]} {
                set k [string tolower $k]
                if {$k eq "mult"} { set k m }
                dict set d $k $v
            } elseif {[string match -nocase sky130_* $w]} {
                dict set d model [string tolower $w]
            } else {
                lappend nodes [string tolower $w]
            }
        }
        if {[dict get $d model] eq ""} { error "tx: $inst is no kit device (subcircuits of our own are not laid out here)" }
        dict set d nodes $nodes
        dict set net $inst $d
    }
    if {![dict size $net]} { error "tx: no device in .subckt $cell of $file" }
    return $net
}
set here [file dirname [file normalize [info script]]]
set net [tx::readnet [file join $here tx.spice] tx]
proc tx::p {inst key} { return [dict get $::net $inst $key] }
proc tx::nodes {inst} { return [dict get $::net $inst nodes] }
proc tx::isfet {inst} { return [string match *fet* [tx::p $inst model]] }

# a size as the gencell wants it: no trailing ".0" (the kit's gencell names a cell by a hash of its
# parameters, and w=8.0 nf=2 got the name of w=4.0 nf=1: the first cell was redrawn as the second)
proc tx::num {v} {
    set v [expr {round(double($v) / 0.005) * 0.005}]
    return [expr {$v == round($v) ? int(round($v)) : [string trimright [format %.3f $v] 0]}]
}
# source/drain stripes of an NF-finger device: outer stripes S, alternating with D
proc tx::sd {nf s d} {
    set t {}
    for {set k 0} {$k <= $nf} {incr k} { lappend t sd$k [expr {$k % 2 ? $d : $s}] }
    return $t
}

# ---------------------------------------------------------------- the output switches
# the bridge's design current for its straps (mA; docs/hand-analysis.md section 11: up to ~50 mA
# average while sending)
set idesign 50.0
# role {p bp}: the pfet(s) from vdd to bp, {n bm}: the nfet(s) from bm to vss, ... (by their nodes)
set out [dict create]
dict for {inst d} $net {
    if {![tx::isfet $inst]} continue
    lassign [tx::nodes $inst] dn g sn b
    foreach line {bp bm} {
        foreach {t rail} {p vdd n vss} {
            if {[string match *${t}fet* [tx::p $inst model]] && [lsort [list $dn $sn]] eq [lsort [list $line $rail]] \
                && [tx::p $inst w] * [tx::p $inst m] >= 20} {
                if {$b ne $rail} { error "tx: output switch $inst has its body on $b, not $rail" }
                dict lappend out "$t $line" $inst
            }
        }
    }
}
foreach role {{p bp} {p bm} {n bp} {n bm}} {
    if {![dict exists $out $role]} { error "tx: no output switch [lindex $role 0]fet to [lindex $role 1] in tx.spice" }
}

# the parts of one output switch role: {name inst nf wfinger gate row}; multi-finger parts of about
# PARTW um of fingers (stripe pitch 0.79 um, the fingers split as evenly as possible), each a row of
# its own, or single-finger parts, PARTW um of them per row
proc tx::parts {role {partw 16.0}} {
    set out {}
    set row 0
    foreach inst [dict get $::out $role] {
        set nf [tx::p $inst nf]
        set m [tx::p $inst m]
        set wf [expr {double([tx::p $inst w]) / $nf}]
        set wf [tx::num $wf]
        set g [lindex [tx::nodes $inst] 1]
        # a stripe shared by two fingers carries 2 Idesign / nf; its via2 cuts (its kind's bands, about
        # half its length at 0.4 um pitch: ~0.46 mA per um of finger) must take it, else every finger
        # is drawn as a part of its own (nothing shared: Idesign / nf per stripe), the parts in a row
        set single [expr {2.0 * $::idesign / ($nf * $m) > 0.46 * $wf}]
        if {$::idesign / ($nf * $m) > 0.46 * $wf} {
            puts "tx layout WARNING: $inst: even one finger per stripe carries [format %.1f [expr {$::idesign / ($nf * $m)}]] mA, over the ~[format %.1f [expr {0.46 * $wf}]] mA of its via2 cuts"
        }
        # single-finger parts about 3.1 um apart: PARTW um of them per row
        set perrow [expr {max(1, int(round($partw / 3.1)))}]
        for {set k 0} {$k < $m} {incr k} {
            if {$single} {
                set nr [expr {($nf + $perrow - 1) / $perrow}]
                for {set j 0} {$j < $nf} {incr j} {
                    lappend out [list ${inst}_[expr {$k * $nf + $j}] $inst 1 $wf $g [expr {$row + $j % $nr}]]
                }
                incr row $nr
                continue
            }
            set np [expr {max(1, int(ceil($nf * 0.79 / $partw)))}]
            set base [expr {$nf / $np}]
            set extra [expr {$nf % $np}]
            for {set j 0} {$j < $np} {incr j} {
                set n [expr {$base + ($j < $extra ? 1 : 0)}]
                lappend out [list ${inst}_[expr {$k * $np + $j}] $inst $n $wf $g $row]
                incr row
            }
        }
    }
    return $out
}

# ---------------------------------------------------------------- the logic devices
# every other device in rows: {name model w l nf terms}; a FET of m > 1 as m parallel parts
proc tx::resmake {inst model w l} {
    # a generic high_po of the netlist's own width: the kit's 1p41 generator drawn at that width (as
    # the regulator), which Magic extracts as sky130_fd_pr__res_high_po w=W; the fixed-width models by
    # their own generator
    if {[regexp {res_(x?high_po)$} $model -> kind]} {
        place::device $inst sky130_fd_pr__res_${kind}_1p41 [list w $w wmax $w l $l {*}$place::ringed]
    } else {
        place::device $inst $model [list l $l {*}$place::ringed]
    }
    place::moveto $inst [expr {-300.0 - 40.0 * [incr place::nmade]}] -300
}
set logic {}
set outinsts [concat {*}[dict values $out]]
dict for {inst d} $net {
    if {$inst in $outinsts} continue
    set model [tx::p $inst model]
    set nodes [tx::nodes $inst]
    if {[tx::isfet $inst]} {
        lassign $nodes dn g sn b
        set nf [tx::p $inst nf]
        set wf [tx::num [expr {double([tx::p $inst w]) / $nf}]]
        for {set k 0} {$k < [tx::p $inst m]} {incr k} {
            set name [expr {[tx::p $inst m] > 1 ? "${inst}_$k" : $inst}]
            lappend logic [list $name $model $wf [tx::num [tx::p $inst l]] $nf [list g $g {*}[tx::sd $nf $sn $dn] ring $b]]
        }
    } elseif {[string match *res_* $model]} {
        lassign $nodes a bb sub
        if {$sub eq ""} { set sub vss }
        if {[tx::p $inst m] != 1} { error "tx: resistor $inst with m=[tx::p $inst m] is not drawn" }
        lappend logic [list $inst $model [tx::num [tx::p $inst w]] [tx::num [tx::p $inst l]] 1 [list gt $a gb $bb ring $sub]]
    } else {
        error "tx: device $inst ($model) has no drawing in layout.tcl"
    }
}

# ---------------------------------------------------------------- make every device
place::start tx

set conn [dict create]
set ptype [dict create]
set made [dict create]
foreach d $logic {
    lassign $d name model w l nf t
    if {[string match *res_* $model]} {
        tx::resmake $name $model $w $l
        dict set ptype $name n
    } else {
        place::make $name $model $w $l $nf $place::ringed
        dict set made $name [list $w $nf]
        dict set ptype $name [expr {[string match *pfet* $model] ? "p" : "n"}]
    }
    dict set conn $name $t
}
set partlist [dict create]
foreach role {{p bp} {p bm} {n bp} {n bm}} {
    set pl [tx::parts $role]
    dict set partlist $role $pl
    foreach pt $pl {
        lassign $pt name inst nf wf g
        place::make $name [tx::p $inst model] $wf [tx::num [tx::p $inst l]] $nf $place::ringed
        dict set made $name [list $wf $nf]
    }
}

# every FET drawn as asked, after all were made (a gencell redrawn under a colliding name changes
# the earlier instances of it): nf + 1 stripes of length w, the instance as large as its analysed cell
dict for {name wn} $made {
    lassign $wn w nf
    set cd [instance list celldef $name]
    set ns [llength [lsearch -all -glob [place::terms $name] sd*]]
    set s0 [place::term $name sd0]
    lassign $place::L($cd) a b c e
    lassign [place::ibbox $name] a2 b2 c2 e2
    if {$ns != $nf + 1 || abs([place::height $s0] - $w) > 0.01 || $c - $a != $c2 - $a2 || $e - $b != $e2 - $b2} {
        error "tx: $name ($cd) is not drawn as w=$w nf=$nf ($ns stripes of [place::height $s0] um)"
    }
}

# ---------------------------------------------------------------- logic rows
# n rows (nfets, resistors) and p rows (pfets) alternate, each filled to about the width that makes
# the block square; bbox gaps in a row: p-tap rings 0.3 um, pfet n-wells of one body abut, 2.1 um
# between n-wells of different bodies, 1.0 um between an n-well and a p-tap ring (HV: MV diffusion
# in n-well to p-tap >= 0.76 um)
set area 0.0
set nl {}; set pl {}
foreach d $logic {
    set name [lindex $d 0]
    lassign [place::bbox $name] a b c e
    set area [expr {$area + ($c - $a) * ($e - $b)}]
    if {[dict get $ptype $name] eq "p"} { lappend pl $name } else { lappend nl $name }
}
set wrow [expr {max(30.0, sqrt(2.0 * $area))}]
proc tx::fill {names wrow} {
    set rows {}
    set row {}
    set x 0.0
    foreach n $names {
        lassign [place::bbox $n] a b c e
        if {[llength $row] && $x + ($c - $a) > $wrow} { lappend rows $row; set row {}; set x 0.0 }
        lappend row $n
        set x [expr {$x + ($c - $a) + 1.0}]
    }
    if {[llength $row]} { lappend rows $row }
    return $rows
}
set nrows [tx::fill $nl $wrow]
set prows [tx::fill $pl $wrow]
set rowinsts {}
set rtype {}
for {set k 0} {$k < max([llength $nrows], [llength $prows])} {incr k} {
    if {$k < [llength $nrows]} { lappend rowinsts [lindex $nrows $k]; lappend rtype n }
    if {$k < [llength $prows]} { lappend rowinsts [lindex $prows $k]; lappend rtype p }
}
# channel minimums: 2.1 um between two p rows (HV n-well spacing 2.0 um), else 0.6 um
set minch {0.6}
for {set k 1} {$k < [llength $rowinsts]} {incr k} {
    lappend minch [expr {[lindex $rtype $k] eq "p" && [lindex $rtype [expr {$k - 1}]] eq "p" ? 2.1 : 0.6}]
}
lappend minch 0.6
# place::rowplan's plan without its first pass (which puts every row at y = 0, where two identical
# gencells of two rows would land on each other): the rows' heights from the parked devices
proc tx::rowplan {rowinsts conn minch} {
    set heights {}
    foreach names $rowinsts { lappend heights [place::rowheight $names] }
    set hn [place::channelnets $rowinsts $conn]
    set chh [place::chanheights $hn [dict get $place::wires pitch] [dict get $place::wires margin] $minch]
    lassign [place::stack $chh $heights] chy rowy
    return [dict create rowinsts $rowinsts conn $conn hn $hn chy $chy rowy $rowy]
}
set plan [tx::rowplan $rowinsts $conn $minch]
proc tx::body {inst} { return [dict get $::conn $inst ring] }
proc tx::placerow {names x y} {
    set prev ""
    foreach i $names {
        set p [expr {[dict get $::ptype $i] eq "p"}]
        if {$prev eq ""} { set gap 0.0
        } elseif {$p && [dict get $::ptype $prev] eq "p"} { set gap [expr {[tx::body $i] eq [tx::body $prev] ? 0.0 : 2.1}]
        } elseif {!$p && [dict get $::ptype $prev] ne "p"} { set gap 0.3
        } else { set gap 1.0 }
        place::moveto $i [expr {$x + $gap}] $y
        set x [lindex [place::bbox $i] 2]
        set prev $i
    }
    return $x
}
set rowy [dict get $plan rowy]
set chy [dict get $plan chy]
set lx1 0.0
foreach names $rowinsts ry $rowy { set lx1 [expr {max($lx1, [tx::placerow $names 0.0 $ry])}] }

# stubs and tracks (place::rowroute's scheme); the trunks are drawn once the buses are placed
set geo $place::wires
dict with geo {}     ;# pitch m2w m3w tw tpitch margin
set hn [dict get $plan hn]
set tracky [place::tracky $hn $chy $margin $pitch]
set pinnets {txd txen lpreq vref}
# trunk order (left to right): the pins, then the nets tied to the output stage (their stacks then
# meet only the pins' tracks), the supplies, the rest
set stagenets [list bp bm]
dict for {role insts} $out { foreach i $insts { set g [lindex [tx::nodes $i] 1]; if {$g ni $stagenets} { lappend stagenets $g } } }
set trunkx [place::trunkx [place::pinsfirst [list {*}$pinnets {*}$stagenets vss vdd] [place::netsof [dict keys $tracky]]] -1.0 $tpitch]
foreach n {bp bm} {
    if {![dict exists $trunkx $n]} { error "tx: net $n reaches no device of the logic rows (idle switch, pull-down)" }
}
# place::drawstubs with every stub's centre put on the internal grid first (a resistor's end contact
# has its centre half a grid step off, and a via centred there comes out one step short, as the
# regulator's reg::stub)
proc tx::drawstubs {rowinsts conn tracky w extvar} {
    upvar 1 $extvar ext
    for {set r 0} {$r < [llength $rowinsts]} {incr r} {
        foreach dir {up down} {
            set key [expr {$dir eq "up" ? "[expr {$r + 1}] 0" : "$r 1"}]
            foreach s [place::stubs [lindex $rowinsts $r] $conn $dir] {
                lassign $s net x ys inst t
                foreach v {x ys} { set $v [place::u [place::i [set $v]]] }
                place::stub $x $ys [dict get $tracky "$key $net"] $w [expr {$t eq "ring"}]
                place::widen ext "$key $net" $x
            }
        }
    }
}
set ext [dict create]
tx::drawstubs $rowinsts $conn $tracky $m2w ext
set trunky [dict create]
place::drawtracks $ext $tracky $trunkx $m3w trunky
# gate straps of the multi-finger logic FETs (metal1 over the row of gate contacts)
foreach i [concat {*}$rowinsts] {
    if {[llength [lsearch -all -regexp [dict keys [dict get $conn $i]] {^sd}]] > 2} {
        place::rect metal1 {*}[place::term $i g_top]
    }
}
set lx0 [expr {[tcl::mathfunc::min {*}[dict values $trunkx]] - 0.5}]
set ly0 [lindex $chy 0]
set ly1 [lindex [place::cellbbox] 3]

# ---------------------------------------------------------------- the output halves
# u: distance outward from the logic block's edge (left half: x = lx0 - u; right half: x = lx1 + u)
set ug 2.0                  ;# gate line
set wsc 5.0                 ;# source column width (metal3 + metal4: 68 mA)
set us0 [expr {$ug + 0.8}]  ;# source column's inner edge
set us1 [expr {$us0 + $wsc}]
set uin [expr {$us1 + 0.75}] ;# innermost stripe of every part (drain bands 0.5 um from the column: wide-metal spacing 0.4)
set wdc 8.0                 ;# output column width (metal3 + metal4 each 54 mA: the pin on metal4)
set gm 5.0                  ;# middle gap between the pfet and the nfet parts
set bandp 6.0               ;# a source band and a drain band per 6 um of stripe (bands about 2.7 um high)
proc tx::x {side u} { return [expr {$side eq "l" ? $::lx0 - $u : $::lx1 + $u}] }
proc tx::rect {side layer u0 y0 u1 y1} { place::rect $layer [tx::x $side $u0] $y0 [tx::x $side $u1] $y1 }
# the stripes of a part, from its inner to its outer side: list of {x kind} (kind s/d)
proc tx::stripes {part side} {
    set nf [expr {[llength [lsearch -all -glob [place::terms $part] sd*]] - 1}]
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} { lappend xs [place::cx [place::term $part sd$k]] }
    if {$side eq "l"} { set xs [lreverse $xs] }
    # kinds counted from the inner side (source first): a part of one finger has its source inside on
    # either half, so that the halves stay mirror images (netgen permutes a FET's source and drain)
    set st {}
    set j 0
    foreach x $xs { lappend st [list $x [expr {$j % 2 ? "d" : "s"}]]; incr j }
    return $st
}
# stack the parts: pfets upward from y (2.1 um apart: their n-wells do not reach their bboxes' top
# and bottom edges, HV n-well spacing 2.0 um), nfets downward from y (0.3 um); innermost stripe at u = uin
proc tx::stackparts {side role y} {
    set up [expr {[lindex $role 0] eq "p"}]
    # bbox to bbox in a row: pfet n-wells of one body abut, nfet rings 0.3 um apart
    set gap [expr {$up ? 0.0 : 0.3}]
    foreach row [tx::rows $role] {
        set h [tx::rowh $row]
        set yy [expr {$up ? $y : $y - $h}]
        set first 1
        foreach name $row {
            lassign [place::bbox $name] a b c e
            if {$first} {
                set dx [expr {[tx::x $side $::uin] - [lindex [tx::stripes $name $side] 0 0]}]
            } elseif {$side eq "l"} {
                set dx [expr {$edge - $gap - $c}]
            } else {
                set dx [expr {$edge + $gap - $a}]
            }
            place::moveto $name [expr {$a + $dx}] $yy
            lassign [place::bbox $name] a b c e
            set edge [expr {$side eq "l" ? $a : $c}]
            set first 0
        }
        set y [expr {$up ? $y + $h + 2.1 : $y - $h - 0.3}]
    }
}
# the parts of a role by row (each a list of part names, inner first)
proc tx::rows {role} {
    set rows [dict create]
    foreach pt [dict get $::partlist $role] { dict lappend rows [lindex $pt 5] [lindex $pt 0] }
    return [dict values $rows]
}
proc tx::rowh {row} {
    set h 0.0
    foreach name $row { lassign [place::bbox $name] a b c e; set h [expr {max($h, $e - $b)}] }
    return $h
}
proc tx::stackh {role} {
    set h 0.0
    foreach row [tx::rows $role] { set h [expr {$h + [tx::rowh $row] + ([lindex $role 0] eq "n" ? 0.3 : 2.1)}] }
    return $h
}
set hp [expr {max([tx::stackh {p bp}], [tx::stackh {p bm}])}]
set hnn [expr {max([tx::stackh {n bp}], [tx::stackh {n bm}])}]
# the y of a stack on the trunk of NET near PREF, its metal4 line (half width HW) inside [LO, HI],
# clear of every metal3 track that reaches the trunk, its own ones too (0.7 um: the stack's metal3 pad,
# its via2), and of the metal4 lines already placed (USED: {y halfwidth}); COMMIT 0: a trial (returns
# "" when there is no room), 1: the line is placed (added to USED; no room is an error)
set used {}
proc tx::freey {lo hi pref hw net {commit 1}} {
    set xt [dict get $::trunkx $net]
    set tys {}
    dict for {key t} $::tracky {
        set n [lindex $key end]
        if {[dict get $::trunkx $n] < $xt + 0.1} { lappend tys $t }
    }
    for {set k 0} {$k < 4000} {incr k} {
        foreach s {1 -1} {
            set y [place::u [place::i [expr {$pref + $s * $k * 0.05}]]]
            if {$y - $hw < $lo || $y + $hw > $hi} continue
            set ok 1
            foreach t $tys { if {abs($y - $t) < 0.7} { set ok 0; break } }
            foreach u $::used { if {abs($y - [lindex $u 0]) < $hw + [lindex $u 1] + 0.4} { set ok 0; break } }
            if {$ok} { if {$commit} { lappend ::used [list $y $hw] }; return $y }
        }
    }
    if {!$commit} { return "" }
    error "tx: no free y for a stack on the trunk of $net in $lo..$hi"
}
# the middle gap: centred on the logic block, moved in 0.25 um steps until the bp and bm routes find
# room between the logic's tracks at their trunks (the stripes' distance to their parts' bbox edges
# from the parked parts)
set dpl 1e9; set dnh -1e9
foreach line {bp bm} {
    foreach name [lindex [tx::rows [list p $line]] 0] {
        lassign [place::bbox $name] a b c e
        set dpl [expr {min($dpl, [lindex [place::term $name sd0] 1] - $b)}]
    }
    foreach name [lindex [tx::rows [list n $line]] 0] {
        lassign [place::bbox $name] a b c e
        set dnh [expr {max($dnh, $e - [lindex [place::term $name sd0] 3])}]
    }
}
set ymid0 [expr {($ly0 + $ly1) / 2.0 - ($hp - $hnn) / 2.0}]
set ymid ""
for {set k 0} {$k < 200} {incr k} {
    set y [expr {round(($ymid0 + ($k % 2 ? -1 : 1) * (($k + 1) / 2) * 0.25) / 0.01) * 0.01}]
    set g0 [expr {$y - $gm / 2.0 - $dnh + 0.8 + 0.02}]
    set g1 [expr {$y + $gm / 2.0 + $dpl - 0.8 - 0.02}]
    set y1 [tx::freey $g0 $g1 [expr {$g0 + 0.75}] 0.75 bp 0]
    if {$y1 eq ""} continue
    set used [list [list $y1 0.75]]
    set y2 [tx::freey $g0 $g1 [expr {$g1 - 0.75}] 0.75 bm 0]
    set used {}
    if {$y2 ne ""} { set ymid $y; break }
}
if {$ymid eq ""} { error "tx: no middle gap position leaves room for the bp and bm routes" }
set ypb [expr {$ymid + $gm / 2.0}]
set ynt [expr {$ymid - $gm / 2.0}]
foreach {side line} {l bp r bm} {
    tx::stackparts $side [list p $line] $ypb
    tx::stackparts $side [list n $line] $ynt
}
# the buses: vdd 12 um of metal4 (82 mA) above everything, vss below
set wbus 12.0
set ytopp -1e9; set ybotn 1e9
foreach role {{p bp} {p bm}} { foreach pt [dict get $partlist $role] { set ytopp [expr {max($ytopp, [lindex [place::bbox [lindex $pt 0]] 3])}] } }
foreach role {{n bp} {n bm}} { foreach pt [dict get $partlist $role] { set ybotn [expr {min($ybotn, [lindex [place::bbox [lindex $pt 0]] 1])}] } }
set vdd0 [expr {max($ly1 + 0.5, $ytopp + 0.8)}]
set vdd1 [expr {$vdd0 + $wbus}]
set vss1 [expr {min($ly0 - 0.5, $ybotn - 0.8)}]
set vss0 [expr {$vss1 - $wbus}]

# ---------------------------------------------------------------- the output switches' wiring
proc tx::via3s {x0 y0 x1 y1 {inset 0.12}} {
    if {abs($x1 - $x0) < 2 * $inset + 0.32 || abs($y1 - $y0) < 2 * $inset + 0.32} return
    place::rect via3 [expr {min($x0,$x1) + $inset}] [expr {min($y0,$y1) + $inset}] [expr {max($x0,$x1) - $inset}] [expr {max($y0,$y1) - $inset}]
}
# one part: stripes doubled in metal2, source and drain bands, ring tied under the source bands,
# gate rows run inward to the gate line at ug. Returns {ylo yhi} of its stripes.
proc tx::wirepart {side name} {
    set st [tx::stripes $name $side]
    set s0 [place::term $name sd0]
    set sy0 [lindex $s0 1]
    set sy1 [lindex $s0 3]
    foreach x $st {
        set xx [place::u [place::i [lindex $x 0]]]
        place::vwire metal1 $xx [expr {$sy0 + 0.27}] [expr {$sy1 - 0.27}] 0.32
        place::vwire via1   $xx [expr {$sy0 + 0.30}] [expr {$sy1 - 0.30}] 0.26
        place::vwire metal2 $xx [expr {$sy0 + 0.20}] [expr {$sy1 - 0.20}] 0.60
    }
    # bands: 2 nb of them over the stripes, 0.45 um apart (0.4 between metal3 or metal4 wider than 3 um), source first
    set h [expr {$sy1 - $sy0}]
    set nb [expr {max(1, int(floor($h / $::bandp)))}]
    set g 0.45
    set hb [expr {($h - (2 * $nb - 1) * $g) / (2.0 * $nb)}]
    if {$hb < 0.45} { error "tx: $name: fingers too short for its source and drain bands ($h um)" }
    set xo [lindex $st end 0]
    set xi [lindex $st 0 0]
    # u of the outermost and innermost stripe
    set uo [expr {$side eq "l" ? $::lx0 - $xo : $xo - $::lx1}]
    set ui [expr {$side eq "l" ? $::lx0 - $xi : $xi - $::lx1}]
    for {set k 0} {$k < 2 * $nb} {incr k} {
        set b0 [expr {$sy0 + $k * ($hb + $g)}]
        set b1 [expr {$b0 + $hb}]
        set b0 [place::u [place::i $b0]]; set b1 [place::u [place::i $b1]]
        set kind [expr {$k % 2 ? "d" : "s"}]
        if {$kind eq "s"} {
            # from the source column to 0.25 past the outermost stripe
            set ua $::us0; set ub [expr {$uo + 0.25}]
        } else {
            # from 0.25 past the innermost stripe to the output column
            set ua [expr {$ui - 0.25}]; set ub [expr {$::udc0 + 0.1}]
        }
        tx::rect $side metal3 $ua $b0 $ub $b1
        tx::rect $side metal4 $ua $b0 $ub $b1
        tx::via3s [tx::x $side $ua] $b0 [tx::x $side $ub] $b1
        set v0 [expr {max($b0 + 0.06, $sy0 + 0.3)}]
        set v1 [expr {min($b1 - 0.06, $sy1 - 0.3)}]
        if {$v1 - $v0 >= 0.28} {
            foreach x $st {
                if {[lindex $x 1] ne $kind} continue
                place::vwire via2 [place::u [place::i [lindex $x 0]]] $v0 $v1 0.28
            }
        }
    }
    # the guard ring tied at its top side (li - metal1 - metal2: a contact every ~2.5 um), a metal2
    # strap along it inward into the source column (via2 there); not in the source bands, where Magic's
    # R extraction joined the ring's contacts to the stripes by narrow pieces that carry no real current
    set rt [place::term $name ring_t]
    set ry [place::u [place::i [place::cy $rt]]]
    set nt [expr {max(1, int([place::width $rt] / 2.5))}]
    for {set k 0} {$k < $nt} {incr k} {
        set rx [place::u [place::i [expr {[lindex $rt 0] + ($k + 0.5) * [place::width $rt] / $nt}]]]
        place::mcon $rx $ry
        place::via1 $rx $ry
    }
    set xo [expr {$side eq "l" ? [lindex $rt 0] : [lindex $rt 2]}]
    place::hwire metal2 $ry $xo [tx::x $side [expr {$::us1 - 0.8}]] 0.4
    place::via2 [tx::x $side [expr {$::us1 - 0.5}]] $ry
    lappend ::ringy $ry
    # gate rows: metal1 strap over each row of gate contacts, run inward to the gate line
    set xg [tx::x $side $::ug]
    foreach gt {g_top g_bot} {
        if {[lsearch [place::terms $name] $gt] < 0} continue
        set r [place::term $name $gt]
        place::rect metal1 {*}$r
        set y [place::u [place::i [place::cy $r]]]
        set xe [expr {$side eq "l" ? [lindex $r 2] : [lindex $r 0]}]
        place::hwire metal1 $y $xe $xg [expr {[lindex $r 3] - [lindex $r 1]}]
        place::via1 $xg $y
        lappend ::gatey($side,$name) $y
    }
    return [list $sy0 $sy1]
}
# the output column: its inner edge 0.75 past the outermost stripe of every part of the half
foreach side {l r} line {bp bm} {
    set umax 0.0
    foreach t {p n} {
        foreach pt [dict get $partlist [list $t $line]] {
            set xo [lindex [tx::stripes [lindex $pt 0] $side] end 0]
            set umax [expr {max($umax, $side eq "l" ? $lx0 - $xo : $xo - $lx1)}]
        }
    }
    set udc($side) [expr {$umax + 0.75}]
}
set udc0 [expr {max($udc(l), $udc(r))}]
set udc1 [expr {$udc0 + $wdc}]
set span [dict create]
foreach side {l r} line {bp bm} {
    foreach t {p n} {
        set lo 1e9; set hi -1e9; set glo 1e9; set ghi -1e9
        set ::ringy {}
        foreach pt [dict get $partlist [list $t $line]] {
            lassign [tx::wirepart $side [lindex $pt 0]] a b
            set lo [expr {min($lo, $a)}]; set hi [expr {max($hi, $b)}]
            foreach y $::gatey($side,[lindex $pt 0]) { set glo [expr {min($glo, $y)}]; set ghi [expr {max($ghi, $y)}] }
        }
        dict set span $side$t [list $lo $hi $glo $ghi]
        # the source column: from the stripes on to its bus (metal3 + metal4, via3 arrays where metal3 ends)
        if {$t eq "p"} { set c0 $lo; set c1 $vdd1 } else { set c0 $vss0; set c1 $hi }
        tx::rect $side metal4 $us0 $c0 $us1 $c1
        # metal3 on to the rings' straps (the top nfet ring lies above the stripes)
        set m0 [expr {$t eq "p" ? min($c0, [tcl::mathfunc::min {*}$::ringy] - 0.4) : $vss0 + 0.3}]
        set m1 [expr {$t eq "p" ? $vdd1 - 0.3 : max($c1, [tcl::mathfunc::max {*}$::ringy] + 0.4)}]
        tx::rect $side metal3 $us0 $m0 $us1 $m1
        if {$t eq "p"} { tx::via3s [tx::x $side $us0] $vdd0 [tx::x $side $us1] [expr {$vdd1 - 0.3}] } else { tx::via3s [tx::x $side $us0] [expr {$vss0 + 0.3}] [tx::x $side $us1] $vss1 }
        # the gate line (metal2) over the gate rows
        place::vwire metal2 [tx::x $side $ug] [expr {$glo - 0.16}] [expr {$ghi + 0.16}] 1.0
    }
    # the output column: from the lowest nfet stripe to the highest pfet stripe
    lassign [dict get $span ${side}n] nlo
    lassign [dict get $span ${side}p] plo phi
    tx::rect $side metal3 $udc0 $nlo $udc1 $phi
    tx::rect $side metal4 $udc0 $nlo $udc1 $phi
    tx::via3s [tx::x $side $udc0] $nlo [tx::x $side $udc1] $phi 0.3
}

# ---------------------------------------------------------------- buses
set xl [tx::x l $udc1]
set xr [tx::x r $udc1]
place::rect metal4 $xl $vdd0 $xr $vdd1
place::rect metal4 $xl $vss0 $xr $vss1

# ---------------------------------------------------------------- trunks, stacks, feeds
# a via2 + via3 stack from a metal2 trunk at X, Y up to metal4 (metal3 and metal4 pads 0.5 um)
proc tx::stack {x y} {
    foreach v {x y} { set $v [place::u [place::i [set $v]]] }
    place::via2 $x $y
    place::sq metal3 $x $y 0.5
    place::sq via3 $x $y 0.32
    place::sq metal4 $x $y 0.5
}
# the trunks' y spans reach their stacks: the supply trunks their buses, bp / bm their middle-gap
# routes, the gate nets their feeds; the pin trunks run down to the bottom edge
lassign [dict get $span lp] plo phi
lassign [dict get $span ln] nlo nhi
set ygap0 [expr {$nhi + 0.8}]
set ygap1 [expr {$plo - 0.8}]
if {$ygap1 - $ygap0 < 3.4} { error "tx: the middle gap ([expr {$ygap1 - $ygap0}] um) is too low for the bp and bm routes" }
set ybp [tx::freey $ygap0 $ygap1 [expr {$ygap0 + 0.75}] 0.75 bp]
set ybm [tx::freey $ygap0 $ygap1 [expr {$ygap1 - 0.75}] 0.75 bm]
# gate feeds: gate nets of the four switches
set gates [dict create]
foreach side {l r} line {bp bm} {
    foreach t {p n} {
        set g [lindex [tx::nodes [lindex [dict get $out [list $t $line]] 0]] 1]
        foreach inst [dict get $out [list $t $line]] {
            if {[lindex [tx::nodes $inst] 1] ne $g} { error "tx: the parallel output switches $t $line have different gates" }
        }
        if {![dict exists $trunkx $g]} { error "tx: gate net $g of the $t switch to $line is driven by no logic device" }
        lassign [dict get $span $side$t] lo hi glo ghi
        # the pfet feeds near 1/3 and 2/3 of the stripes (left, right), the nfet ones likewise; where the
        # logic's tracks leave no room there, anywhere on the device's side of the middle gap (the gate
        # line then runs on to the feed)
        set f [expr {$side eq "l" ? 0.33 : 0.67}]
        if {$t eq "p"} { set r0 [expr {$ymid + 0.6}]; set r1 [expr {max($ghi, $ly1)}] } else { set r0 [expr {min($glo, $ly0)}]; set r1 [expr {$ymid - 0.6}] }
        set y [tx::freey $r0 $r1 [expr {$lo + $f * ($hi - $lo)}] 0.25 $g]
        dict set gates $side$t [list $g $y $glo $ghi]
        place::widen trunky $g $y
    }
}
foreach n {bp bm} y [list $ybp $ybm] { place::widen trunky $n $y }
foreach n {vdd vss} y [list [expr {$vdd0 + 1.0}] [expr {$vss1 - 1.0}]] { if {[dict exists $trunkx $n]} { place::widen trunky $n $y } }
set trunks [place::trunks $trunky $trunkx $tw $pinnets [expr {$vss0 + 0.185}] "" 1.0]
# supply trunks to their buses
foreach n {vdd vss} y [list [expr {$vdd0 + 1.0}] [expr {$vss1 - 1.0}]] {
    if {![dict exists $trunkx $n]} continue
    tx::stack [dict get $trunkx $n] $y
    tx::stack [dict get $trunkx $n] [expr {$n eq "vdd" ? $y + 1.0 : $y - 1.0}]
}
# bp / bm: metal4 from the trunk's stack to the output column through the middle gap
foreach n {bp bm} y [list $ybp $ybm] side {l r} {
    set x [dict get $trunkx $n]
    tx::stack $x $y
    place::hwire metal4 $y [expr {$side eq "l" ? $x + 0.25 : $x - 0.25}] [tx::x $side [expr {$udc0 + 0.5}]] 1.5
}
# gate feeds: metal4 from the pre-driver's trunk to the gate line (stack at both ends)
foreach key [dict keys $gates] {
    lassign [dict get $gates $key] g y glo ghi
    set side [string index $key 0]
    set x [dict get $trunkx $g]
    set xg [tx::x $side $ug]
    place::vwire metal2 $xg [expr {min($y, $glo) - 0.16}] [expr {max($y, $ghi) + 0.16}] 1.0
    tx::stack $x $y
    tx::stack $xg $y
    place::hwire metal4 $y $x $xg 0.5
}

# ---------------------------------------------------------------- pins
# vdd / vss: 12 x 12 um of their buses over the logic block's middle; bp / bm: the output columns'
# metal4, their full height (a router may take the line anywhere along the cell edge)
set xc [expr {($lx0 + $lx1) / 2.0}]
place::pin vdd metal4 [list [expr {$xc - 6.0}] $vdd0 [expr {$xc + 6.0}] $vdd1] power
place::pin vss metal4 [list [expr {$xc - 6.0}] $vss0 [expr {$xc + 6.0}] $vss1] ground
foreach side {l r} line {bp bm} {
    lassign [dict get $span ${side}n] nlo
    lassign [dict get $span ${side}p] plo phi
    place::pin $line metal4 [list [tx::x $side $udc0] $nlo [tx::x $side $udc1] $phi] signal
}

# ---------------------------------------------------------------- net names
foreach n [dict keys $trunks] {
    if {$n in {vss vdd} || $n in $pinnets} continue
    lassign [dict get $trunks $n] x0t y0t x1t y1t
    place::netlabel $n metal2 [list $x0t $y0t $x1t [expr {$y0t + 0.5}]]
}
