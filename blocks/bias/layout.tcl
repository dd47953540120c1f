# bias layout -- threshold-referenced current source, drawn with the soslice placement helpers.
# Run by the sign-off driver:  tclsh flow/signoff/signoff.tcl layout bias
# Same scheme as blocks/comp_a/layout.tcl: gencell devices with their own guard rings in two rows
# (nfet + resistor, pfet), via1 + metal2 stubs into split channels, metal3 tracks, metal2 trunks
# on the left carrying the pins. Resistor ends: gt (top contact, stub up), gb (bottom, stub down).
# No coordinate is tied to one W/L: positions come from place::bbox / place::term.

set dev {guard 1 full_metal 1 viagb 0 viagt 0 viagl 0 viagr 0}
set N sky130_fd_pr__nfet_g5v0d10v5
set P sky130_fd_pr__pfet_g5v0d10v5
set R sky130_fd_pr__res_xhigh_po_0p69

place::start bias

set rows {}
lappend rows [list \
    [list XR1  $R 0.69 32 0 {gt a gb vss ring vss}] \
    [list XMN1 $N 10 2 1 {g a sd0 vss sd1 x ring vss}] \
    [list XMN2 $N 10 2 1 {g x sd0 a sd1 y ring vss}] \
    [list XMS2a $N 10 1 1 {g a sd0 vss sd1 s ring vss}] \
    [list XMS2b $N 10 1 1 {g a sd0 s sd1 vss ring vss}] \
    [list XMS3 $N 0.42 10 1 {g s sd0 vss sd1 y ring vss}] ]
lappend rows [list \
    [list XMP1 $P 10 2 1 {g y sd0 vdd sd1 y ring vdd}] \
    [list XMP2 $P 10 2 1 {g y sd0 vdd sd1 x ring vdd}] \
    [list XMP3 $P 10 2 1 {g y sd0 vdd sd1 ib0 ring vdd}] \
    [list XMP4 $P 10 2 1 {g y sd0 vdd sd1 ib1 ring vdd}] \
    [list XMP5 $P 10 2 1 {g y sd0 vdd sd1 ib2 ring vdd}] \
    [list XMP6 $P 10 2 1 {g y sd0 vdd sd1 ib3 ring vdd}] \
    [list XMS1a $P 0.42 20 1 {g vss sd0 vdd sd1 s1 ring vdd}] \
    [list XMS1b $P 0.42 20 1 {g vss sd0 s1 sd1 s ring vdd}] ]

set conn [dict create]
set rowinsts {}
foreach row $rows {
    set names {}
    foreach d $row {
        lassign $d inst type w l nf c
        if {$type eq $R} {
            place::device $inst $type [list l $l {*}$dev]
        } else {
            place::device $inst $type [list w $w l $l nf $nf {*}$dev]
        }
        # move it off the origin at once: gencell reuses the cell of an identical device and
        # refuses to drop a second instance exactly on top of the first
        place::moveto $inst [expr {-200.0 - 40.0 * [llength [dict keys $conn]]}] -200
        dict set conn $inst $c
        lappend names $inst
    }
    lappend rowinsts $names
}
set pinnets {vss vdd ib0 ib1 ib2 ib3}
set gaps [list 0.3 0.0]
# ---------------------------------------------------------------- stubs and tracks (planning)
# stub list per channel half: {net x ystart} ; half 0 = lower (from row below, going up),
# half 1 = upper (from row above, going down). Channel k lies below row k (channel nrows on top).
set pitch 0.8        ;# metal3 track pitch
set m2w   0.2        ;# metal2 stub width
set m3w   0.3        ;# metal3 track width
set tw    0.3        ;# metal2 trunk width
set nrows [llength $rows]

# nets of each channel half, in first-seen order
proc halfnets {stubs} {
    set n {}
    foreach s $stubs { if {[lindex $s 0] ni $n} { lappend n [lindex $s 0] } }
    return $n
}

# first pass: place rows at y=0 to learn their heights and terminal offsets
set x0 0.0
set heights {}
foreach names $rowinsts gap $gaps {
    place::row $names $x0 0 $gap
    set top -1e9
    set bot 1e9
    foreach i $names {
        lassign [place::bbox $i] a b c d
        if {$d > $top} { set top $d }
        if {$b < $bot} { set bot $b }
    }
    lappend heights [expr {$top - $bot}]
}

# terminal stubs relative to the row (collected after final placement below)
proc collect_stubs {names conn dir} {
    # dir: up -> gates, down -> s/d + ring
    set out {}
    foreach i $names {
        dict for {t net} [dict get $conn $i] {
            if {$t eq "g"} {
                if {$dir ne "up"} continue
                # via over the first finger (between sd0 and sd1): a multi-finger device has one gate
                # contact per finger, and the merged g_top box may end close to a stripe
                set r [place::term $i g_top]
                set xg [expr {([lindex [place::term $i sd0] 2] + [lindex [place::term $i sd1] 0]) / 2.0}]
                lappend out [list $net $xg [place::cy $r] $i g]
            } elseif {$t eq "gt" || $t eq "gb"} {
                if {($t eq "gt") != ($dir eq "up")} continue
                set r [place::term $i [expr {$t eq "gt" ? "g_top" : "g_bot"}]]
                lappend out [list $net [place::cx $r] [place::cy $r] $i $t]
            } elseif {$t eq "ring"} {
                if {$dir ne "down"} continue
                set rl [place::term $i ring_l]
                set rb [place::term $i ring_b]
                lappend out [list $net [place::cx $rl] [place::cy $rb] $i ring]
            } else {
                if {$dir ne "down"} continue
                set r [place::term $i $t]
                lappend out [list $net [place::cx $r] [place::cy $r] $i $t]
            }
        }
    }
    return $out
}

# number of tracks per channel half (from the nets; positions do not matter for counting)
set hn {}
for {set k 0} {$k <= $nrows} {incr k} {
    set lo {}
    set hi {}
    if {$k > 0}      { set lo [halfnets [collect_stubs [lindex $rowinsts [expr {$k-1}]] $conn up]] }
    if {$k < $nrows} { set hi [halfnets [collect_stubs [lindex $rowinsts $k] $conn down]] }
    lappend hn [list $lo $hi]
}

# channel heights and row positions; margin keeps the metal2 stubs clear of the ring edges
set margin 0.9
set rowgap 0.6       ;# minimum bbox gap between rows (nfet ring to pfet n-well)
set ystart 0.0
set y $ystart
set rowy {}
set chy {}
for {set k 0} {$k <= $nrows} {incr k} {
    lassign [lindex $hn $k] lo hi
    set ntr [expr {[llength $lo] + [llength $hi]}]
    set hgt [expr {$ntr == 0 ? $rowgap : $ntr * $pitch + 2*$margin - $pitch + 0.4}]
    lappend chy $y
    set y [expr {$y + $hgt}]
    if {$k < $nrows} {
        lappend rowy $y
        set y [expr {$y + [lindex $heights $k]}]
    }
}

# final placement of the rows
foreach names $rowinsts gap $gaps ry $rowy {
    place::row $names $x0 $ry $gap
}

# track y per {channel half net}
set tracky [dict create]
for {set k 0} {$k <= $nrows} {incr k} {
    lassign [lindex $hn $k] lo hi
    set yy [expr {[lindex $chy $k] + $margin}]
    foreach net $lo { dict set tracky "$k 0 $net" $yy; set yy [expr {$yy + $pitch}] }
    foreach net $hi { dict set tracky "$k 1 $net" $yy; set yy [expr {$yy + $pitch}] }
}

# ---------------------------------------------------------------- trunks
set allnets {}
dict for {key yy} $tracky { set n [lindex $key 2]; if {$n ni $allnets} { lappend allnets $n } }
# pins first so they sit at the outer edge
set order $pinnets
foreach n $allnets { if {$n ni $order} { lappend order $n } }
set tpitch 0.8
set trunkx [dict create]
set tx [expr {$x0 - 1.0}]
foreach n [lreverse $order] {
    if {$n ni $allnets} continue
    dict set trunkx $n $tx
    set tx [expr {$tx - $tpitch}]
}

# ---------------------------------------------------------------- draw stubs, tracks, trunks
set extent [dict create]   ;# {k h net} -> {xmin xmax}
proc grow {key x} {
    upvar extent extent
    if {[dict exists $extent $key]} {
        lassign [dict get $extent $key] a b
        dict set extent $key [list [expr {min($a,$x)}] [expr {max($b,$x)}]]
    } else {
        dict set extent $key [list $x $x]
    }
}
for {set k 0} {$k < $nrows} {incr k} {
    set names [lindex $rowinsts $k]
    foreach dir {up down} {
        if {$dir eq "up"} { set ch [expr {$k + 1}]; set h 0 } else { set ch $k; set h 1 }
        foreach s [collect_stubs $names $conn $dir] {
            lassign $s net x ys inst t
            set yt [dict get $tracky "$ch $h $net"]
            if {$t eq "ring"} { place::mcon $x $ys }
            place::via1 $x $ys
            place::vwire metal2 $x $ys $yt $m2w
            place::via2 $x $yt
            grow "$ch $h $net" $x
        }
    }
}
set trunky [dict create]
dict for {key yy} $tracky {
    set net [lindex $key 2]
    set xt [dict get $trunkx $net]
    lassign [dict get $extent $key] a b
    place::hwire metal3 $yy $xt $b $m3w
    place::via2 $xt $yy
    if {[dict exists $trunky $net]} {
        lassign [dict get $trunky $net] lo hi
        dict set trunky $net [list [expr {min($lo,$yy)}] [expr {max($hi,$yy)}]]
    } else {
        dict set trunky $net [list $yy $yy]
    }
}
# trunks: span all their tracks; pin nets run the full cell height so the pin is easy to reach
set cb [place::cellbbox]
set ybot [expr {[lindex $chy 0] + 0.3}]
set ytop [expr {[lindex $cb 3] - 0.3}]
dict for {net span} $trunky {
    lassign $span lo hi
    set xt [dict get $trunkx $net]
    if {$net in $pinnets} { set lo $ybot; set hi $ytop }
    place::vwire metal2 $xt [expr {$lo - 0.185}] [expr {$hi + 0.185}] $tw
    if {$net in $pinnets} {
        set use [expr {$net eq "vss" ? "ground" : ($net eq "vdd" ? "power" : "signal")}]
        # the port label covers only the bottom 1 um of the trunk: with a label over the whole
        # 68 um trunk, extresist split the pin node and left -2..-3 fF on ib0..ib3 to vss (PEX FAIL);
        # the drawn metal (and so the LEF port geometry) is unchanged
        place::pin $net metal2 [list [expr {$xt - $tw/2}] $lo [expr {$xt + $tw/2}] [expr {$lo + 1.0}]] $use
    }
}

