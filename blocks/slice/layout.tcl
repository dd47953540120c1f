# slice layout -- the receiver slice drawn whole, with the soslice placement helpers.
# Run by the sign-off driver:  tclsh flow/signoff/signoff.tcl layout slice
#
# Hierarchy: the comparator and bias cells are real subcells (comp_a x3, bias), made here by
# sourcing their own blocks/<cell>/layout.tcl, so the slice always follows their current layout.
# Everything else (slice_core: bias distribution, level shifters with xhigh_po 1p41 resistors,
# low-power detector, logic, glitch filter with MOS caps, Schmitt trigger) is drawn flat in the
# top cell from gencell devices. The device list and its nets are read from slice.spice itself
# (.subckt slice, flattened through the subckts defined in that file; layout-netlist.tcl), so a
# device resize in the netlist is followed by the layout.
#
# Floorplan (bottom to top):
#   channel 0 | core row: nfets + resistors, then pfets (1 um p-tap to n-well gap) | channel 1 |
#   bus channel | subcell row: bias, comp_a (Xc0), comp_a (Xc1), comp_a (Xc2)
# Core routing as in comp_a: each terminal gets a via1 and a metal2 stub into the channel next to
# its row (gates and resistor top ends up; source/drain, resistor bottom ends and ring taps down);
# channels are split in a lower half (stubs from the row below) and an upper half (stubs from the
# row above); metal3 tracks. A net seen in one channel half only gets a local track (tracks are
# shared by nets whose x extents do not overlap); a net seen just below and above the row crosses
# it in metal2 at a free x; pins, labelled nets and nets of the subcells get a vertical metal2
# trunk left of the row, and their tracks run to it. The subcells' pins (metal2 trunks on their
# left edges, found by their port labels) drop in metal2 into the bus channel, whose metal3
# tracks run to the core trunks; top-channel gate stubs of bus nets go straight to the bus track
# where no drop is near. Ports (bp bm rdata ridle vdd vss) and the net labels c0 c1 c2 bps bms
# sit on the core trunks.
# No coordinate is tied to one W/L: positions come from place::bbox / place::term and from the
# subcells' bounding boxes and port labels.
#
# The tests plant layout faults by patching a scratch copy of this script
# (tests/cases/faults/slice-*.patch); nothing here draws a fault.
# signal pin directions for the LEF (the sign-off driver sets them on the ports; supplies: use power/ground)
set ::pin_direction(slice) {bp input bm input rdata output ridle output}

namespace eval slice {
    variable dir [file dirname [file normalize [info script]]]
}
source [file join $slice::dir layout-netlist.tcl]

# draw a subcell by sourcing its own layout script, then read its bbox and the
# rectangles of its port labels (internal units, cell coordinates)
proc slice::subcell {cell} {
    variable sub
    set rc [catch {uplevel #0 [list source [place::blockfile $slice::dir $cell layout.tcl]]} err]
    if {$rc} { error "slice: layout of $cell failed: $err" }
    load $cell
    units internal
    select top cell
    set bb [box values]
    select clear
    set pins [dict create]
    set k 0
    for {set p [port first]} {$p ne "" && $p >= 0} {set p [port $p next]} {
        set n [port $p name]
        box 0 0 0 0
        findlabel $n
        dict set pins $n [box values]
        if {[incr k] > 100} break
    }
    set sub($cell) [list $bb $pins]
}

# place a row left to right, bottoms at Y: p-tap rings (nfets, resistors) 0.3 um apart, pfet
# n-wells abutted, NGAP um between a p-tap ring and an n-well (HV: MV n-diffusion in n-well to
# p-tap >= 0.76 um, the n-well edge lies inside the pfet bbox)
proc slice::placerow {names x y {ngap 1.0}} {
    set prev ""
    foreach i $names {
        set p [string match *pfet* [instance list celldef $i]]
        if {$prev eq ""} {
            set gap 0.0
        } elseif {$p && $prev} {
            set gap 0.0
        } elseif {!$p && !$prev} {
            set gap 0.3
        } else {
            set gap $ngap
        }
        place::moveto $i [expr {$x + $gap}] $y
        set x [lindex [place::bbox $i] 2]
        set prev $p
    }
    return $x
}

# track segments for place::pack from the x extents EXT (net -> {xmin xmax}): a net with a
# trunk runs left to it; 0.2 um added at both ends
proc slice::segs {ext trunkx} {
    set segs {}
    dict for {net ab} $ext {
        lassign $ab a b
        if {[dict exists $trunkx $net]} { set a [dict get $trunkx $net] }
        lappend segs [list $net [expr {$a - 0.2}] [expr {$b + 0.2}]]
    }
    return $segs
}

proc slice::build {} {
    variable dir
    variable sub
    variable devs
    variable subs

    slice::read_netlist [file join $dir slice.spice] slice
    set pinnets {vss vdd bp bm ridle rdata}   ;# rdata/ridle adjacent (tests/cases/faults/slice-short.patch bridges them)
    set labelnets {c0 c1 c2 bps bms}

    # ------------------------------------------------------------ subcells (their own scripts)
    set cells {}
    foreach s $subs { if {[lindex $s 1] ni $cells} { lappend cells [lindex $s 1] } }
    # bias first (it feeds the comparators), then the rest in netlist order
    set cells [lsort -command {apply {{a b} {expr {($b eq "bias") - ($a eq "bias")}}}} $cells]
    foreach c $cells { slice::subcell $c }
    set subs [lsort -command {apply {{a b} {expr {([lindex $b 1] eq "bias") - ([lindex $a 1] eq "bias")}}}} $subs]

    # ------------------------------------------------------------ core devices
    place::start slice
    set conn [dict create]
    set row0 {}
    set row1 {}
    foreach d $devs {
        lassign $d inst model w l nf c
        place::make $inst $model $w $l $nf $place::ringed
        if {[string match -nocase *pfet* $model]} { lappend row1 $inst } else { lappend row0 $inst }
        dict set conn $inst $c
    }
    # one row: nfets and resistors, then pfets (a band of one row needs two channels only)
    set rowinsts [list [concat $row0 $row1]]
    set nrows 1

    # the channel geometry of place.tcl: pitch m2w m3w tw tpitch margin
    set geo $place::wires
    dict with geo {}
    set rowgap 0.6
    set x0 0.0

    # first pass: rows at y = 0 (x is final already)
    set heights {}
    foreach names $rowinsts {
        slice::placerow $names $x0 0
        lappend heights [place::rowheight $names]
    }

    # channel halves: key "ch h"; h 0 = stubs going up from row ch-1, h 1 = stubs going down from row ch
    set halves [dict create]
    for {set r 0} {$r < $nrows} {incr r} {
        dict set halves "[expr {$r + 1}] 0" [place::stubs [lindex $rowinsts $r] $conn up]
        dict set halves "$r 1" [place::stubs [lindex $rowinsts $r] $conn down]
    }
    # nets of the subcells (bus) and where each net appears
    set busnets {}
    foreach s $subs { foreach {p n} [lindex $s 2] { if {$n ni $busnets} { lappend busnets $n } } }
    # subcell x positions (left to right), pins right of every core trunk
    set gapsub 1.5
    set sx [expr {$x0 - 0.5}]
    set subx [dict create]
    foreach s $subs {
        lassign $s inst cell
        lassign [lindex $sub($cell) 0] a b c d
        dict set subx $inst $sx
        set sx [expr {$sx + ($c - $a) / double($place::S) + $gapsub}]
    }
    # drop x of every subcell pin (metal2 from the pin label down into the bus channel)
    set drops {}
    foreach s $subs {
        lassign $s inst cell pm
        lassign [lindex $sub($cell) 0] a b
        foreach {p net} $pm {
            set lr [dict get [lindex $sub($cell) 1] $p]
            set xr [expr {[dict get $subx $inst] + ([place::cx $lr] - $a) / double($place::S)}]
            lappend drops [list $inst $p $net $xr]
        }
    }
    # gate stubs of bus nets in the top channel go straight up to their bus track when no
    # subcell drop comes within 0.6 um of their x: {net x ys inst term}
    set direct {}
    set dkeys {}
    set topkey "$nrows 0"
    set keep {}
    foreach st [dict get $halves $topkey] {
        lassign $st net x ys inst t
        set ok [expr {$net in $busnets}]
        foreach dr $drops { if {abs([lindex $dr 3] - $x) < 0.6} { set ok 0 } }
        if {$ok} {
            lappend direct $st
            lappend dkeys "$inst $t"
        } else {
            lappend keep $st
        }
    }
    dict set halves $topkey $keep
    set seen [dict create]
    dict for {key st} $halves {
        foreach s $st { dict set seen [lindex $s 0] $key 1 }
    }
    set trunknets {}
    set cross [dict create]
    set crossx [dict create]
    foreach n $pinnets { lappend trunknets $n }
    foreach n [dict keys $seen] {
        if {$n in $trunknets} continue
        if {$n in $busnets || $n in $labelnets} { lappend trunknets $n; continue }
        set ks [lsort [dict keys [dict get $seen $n]]]
        if {[llength $ks] == 1} continue
        # a net seen only below and above the same row r crosses that row in metal2 (no trunk)
        if {[llength $ks] == 2 && [lindex $ks 0 0] == [lindex $ks 1 0] - 1 &&
            [lindex $ks 0 1] == 1 && [lindex $ks 1 1] == 0} {
            dict set cross $n [list [lindex $ks 0 0] {*}$ks]
            continue
        }
        lappend trunknets $n
    }
    # crossing x: nearest free x to the middle of the net's stubs, clear of every stub of
    # that row and of the other crossings by 0.6 um (metal2 via squares)
    dict for {n cr} $cross {
        lassign $cr r k1 k2
        set xs {}
        set busy {}
        foreach key [list $k1 $k2] {
            foreach st [dict get $halves $key] {
                lappend busy [lindex $st 1]
                if {[lindex $st 0] eq $n} { lappend xs [lindex $st 1] }
            }
        }
        dict for {m xm} $crossx { lappend busy $xm }
        set xm [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
        set best ""
        for {set j 0} {$j < 4000} {incr j} {
            foreach xc [list [expr {$xm + 0.05 * $j}] [expr {$xm - 0.05 * $j}]] {
                if {$xc < $x0 + 0.3} continue
                set ok 1
                foreach b $busy { if {abs($b - $xc) < 0.6} { set ok 0; break } }
                if {$ok} { set best $xc; break }
            }
            if {$best ne ""} break
        }
        if {$best eq ""} { error "slice: no row crossing for $n" }
        dict set crossx $n [expr {round($best * 100) / 100.0}]
    }
    # trunk x: the first one leftmost. The supply trunks (and so the vdd/vss pins on them) are drawn
    # $supw um wide for the current-density limit of metal2 (the kit's 2.8 mA/um at Tj = 90 C: 2.8 mA
    # against the slice's largest 0.82 mA; flow/lib/em.tcl checks the pins), and each supply track
    # meets its trunk with three via2 (0.48 mA each: 1.44 mA; a single via2 would carry the three
    # comparators' ~0.75 mA at the bus track's junction)
    set supw 1.0
    set wide [dict create vdd [expr {$supw - $tw}] vss [expr {$supw - $tw}]]
    set trunkx [place::trunkx $trunknets [expr {$x0 - 1.0}] $tpitch $wide]

    # track assignment per channel half
    set tracks [dict create]     ;# key -> {ntracks {net index}}
    dict for {key st} $halves {
        set ext [dict create]
        foreach s $st { place::widen ext [lindex $s 0] [lindex $s 1] }
        dict for {net xc} $crossx {
            if {[dict exists $ext $net]} { place::widen ext $net $xc }
        }
        dict set tracks $key [place::pack [slice::segs $ext $trunkx]]
    }
    proc ::slice::ntr {tracks key} {
        if {![dict exists $tracks $key]} { return 0 }
        return [lindex [dict get $tracks $key] 0]
    }

    # channel heights, row positions
    set chh {}
    for {set c 0} {$c <= $nrows} {incr c} {
        set n [expr {[slice::ntr $tracks "$c 0"] + [slice::ntr $tracks "$c 1"]}]
        lappend chh [place::chanheight $n $pitch $margin $rowgap]
    }
    lassign [place::stack $chh $heights] chy rowy coretop
    foreach names $rowinsts ry $rowy {
        slice::placerow $names $x0 $ry
    }
    # track y of {key net}
    set tracky [dict create]
    for {set c 0} {$c <= $nrows} {incr c} {
        set y0 [expr {[lindex $chy $c] + $margin}]
        set n0 [slice::ntr $tracks "$c 0"]
        foreach h {0 1} {
            set key "$c $h"
            if {![dict exists $tracks $key]} continue
            dict for {net t} [lindex [dict get $tracks $key] 1] {
                set off [expr {$h == 0 ? $t : $n0 + $t}]
                dict set tracky "$key $net" [expr {$y0 + $off * $pitch}]
            }
        }
    }

    # ------------------------------------------------------------ draw the core routing
    # stubs: the direct ones (dkeys) are drawn with the bus
    set ext [dict create]
    set directf {}
    foreach ks [place::drawstubs $rowinsts $conn $tracky $m2w ext $dkeys] {
        lappend directf [lindex $ks 1]
    }
    dict for {net xc} $crossx {
        lassign [dict get $cross $net] r k1 k2
        set ya [dict get $tracky "$k1 $net"]
        set yb [dict get $tracky "$k2 $net"]
        place::via2 $xc $ya
        place::via2 $xc $yb
        place::vwire metal2 $xc $ya $yb $m2w
        place::widen ext "$k1 $net" $xc
        place::widen ext "$k2 $net" $xc
    }
    set trunky [dict create]
    place::drawtracks $ext $tracky $trunkx $m3w trunky

    # ------------------------------------------------------------ bus channel and subcells
    set bext [dict create]
    foreach dr $drops { place::widen bext [lindex $dr 2] [lindex $dr 3] }
    foreach dr $direct { place::widen bext [lindex $dr 0] [lindex $dr 1] }
    lassign [place::pack [slice::segs $bext $trunkx]] nbus bidx
    set busy0 [expr {$coretop + $margin}]
    set subrowy [expr {$busy0 + ($nbus - 1) * $pitch + $margin + 0.6}]
    set busy [dict create]     ;# bus track y per net
    dict for {net t} $bidx { dict set busy $net [expr {$busy0 + $t * $pitch}] }
    # subcells
    foreach s $subs {
        lassign $s inst cell
        units internal
        set xi [place::i [dict get $subx $inst]]
        set yi [place::i $subrowy]
        box ${xi}i ${yi}i ${xi}i ${yi}i
        getcell $cell
        identify $inst
        select clear
        place::moveto $inst [dict get $subx $inst] $subrowy
    }
    # drops: metal2 from the pin label down to the bus track
    foreach dr $drops {
        lassign $dr inst p net xr
        lassign $sub([lindex [lsearch -inline -index 0 $subs $inst] 1]) bb pins
        set lr [dict get $pins $p]
        set ylab [expr {$subrowy + ([lindex $lr 1] - [lindex $bb 1]) / double($place::S) + 0.3}]
        set yt [dict get $busy $net]
        place::vwire metal2 $xr $yt $ylab $tw
        place::via2 $xr $yt
    }
    foreach st $directf {
        lassign $st net x ys
        place::stub $x $ys [dict get $busy $net] $m2w
    }
    place::drawtracks $bext $busy $trunkx $m3w trunky

    # ------------------------------------------------------------ trunks, ports, labels
    set ybot [expr {[lindex $chy 0] + 0.3}]
    # pin labels on the bottom 1 um of the trunk only (a label over a long trunk made extresist
    # split the node in bias: negative caps); net labels on the bottom 0.6 um
    set trects [place::trunks $trunky $trunkx $tw $pinnets $ybot "" 1.0 $wide]
    # two more via2 of each drawn supply track at its trunk, 0.4 um either side of the one drawtracks
    # put at the trunk's centre (cuts 0.2 um apart)
    foreach {tr ex} [list $tracky $ext $busy $bext] {
        dict for {key y} $tr {
            set net [lindex $key end]
            if {$net ni {vdd vss} || ![dict exists $ex $key]} continue
            set xt [dict get $trunkx $net]
            place::via2 [expr {$xt - 0.4}] $y
            place::via2 [expr {$xt + 0.4}] $y
            foreach l {metal2 metal3} { place::rect $l [expr {$xt - 0.585}] [expr {$y - 0.185}] [expr {$xt + 0.585}] [expr {$y + 0.185}] }
        }
    }
    dict for {net r} $trects {
        if {$net in $labelnets} {
            lassign $r a b c
            place::netlabel $net metal2 [list $a $b $c [expr {$b + 0.6}]]
        }
    }
    foreach n $pinnets {
        if {![dict exists $trunky $n]} { error "slice: pin $n has no trunk" }
    }

    select clear
}

slice::build
