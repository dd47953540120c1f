# comp_a layout -- reference comparator, drawn with the soslice placement helpers (flow/signoff/place.tcl).
# Run by the sign-off driver:  tclsh flow/signoff/signoff.tcl layout comp_a
#
# Floorplan (bottom to top), every device a gencell with its own guard ring:
#   channel 0 | row 0: nfet bias / decision / output stage | channel 1 | row 1: input pair,
#   common centroid  D A B B A D  (A = M1 half, B = M2 half, D = dummies) | channel 2 |
#   row 2: pfet loads, common centroid  M3 M4 M4 M3  M6 M7 M7 M6, then M16 M17 M21 | channel 3
# Routing: every terminal gets a via1 and a vertical metal2 stub into the channel next to its row
# (gates up, source/drain and ring taps down); each channel is split in a lower half (stubs coming
# up from the row below) and an upper half (stubs coming down from the row above); a net has one
# horizontal metal3 track per channel half it needs, and every track runs left to the net's
# vertical metal2 trunk, left of the rows. Pins are labelled on the trunks.
# No coordinate is tied to one W/L: positions come from place::bbox / place::term.
#
# Fault hooks (driver -fault NAME):
#   size     M1 halves drawn w=12 instead of 10 (LVS must fail on properties)
#   spacing  input-pair row pushed 0.1 um from the bias row (DRC must fail)
#   short    metal3 bridge inp-inn at the trunks (LVS must fail)
#   open     the stub of M11's gate (hysteresis feedback) left out (LVS must fail)

set dev {guard 1 full_metal 1 viagb 0 viagt 0 viagl 0 viagr 0}
set N sky130_fd_pr__nfet_g5v0d10v5
set P sky130_fd_pr__pfet_g5v0d10v5

place::start comp_a

# ---------------------------------------------------------------- devices
# inst type w l nf {terminal net ...}     (sd0 sd1 ... left to right; ring = body)
set wpair 10
if {[place::fault size]} { set wpair 12 }
set rows {}
lappend rows [list \
    [list XMB0 $N 5 2 1 {g ibias sd0 vss sd1 ibias ring vss}] \
    [list XM5a $N 10 2 1 {g ibias sd0 vss sd1 tail ring vss}] \
    [list XM5b $N 10 2 1 {g ibias sd0 tail sd1 vss ring vss}] \
    [list XMLK $N 1 4 1 {g ibias sd0 vss sd1 o1 ring vss}] \
    [list XM10 $N 3 1 1 {g xa sd0 vss sd1 xa ring vss}] \
    [list XM11 $N 4 1 1 {g xb sd0 vss sd1 xa ring vss}] \
    [list XM12 $N 4 1 1 {g xa sd0 vss sd1 xb ring vss}] \
    [list XM13 $N 3 1 1 {g xb sd0 vss sd1 xb ring vss}] \
    [list XM14 $N 3 1 1 {g xa sd0 vss sd1 o1 ring vss}] \
    [list XM15 $N 3 1 1 {g xb sd0 vss sd1 ob ring vss}] \
    [list XM22 $N 2 0.5 1 {g o1 sd0 vss sd1 out ring vss}] ]
lappend rows [list \
    [list XMDL $N 10 1 1 {g vss sd0 vss sd1 vss ring vss}] \
    [list XM1a $N $wpair 1 1 {g inp sd0 tail sd1 da ring vss}] \
    [list XM2a $N 10 1 1 {g inn sd0 tail sd1 db ring vss}] \
    [list XM2b $N 10 1 1 {g inn sd0 db sd1 tail ring vss}] \
    [list XM1b $N $wpair 1 1 {g inp sd0 da sd1 tail ring vss}] \
    [list XMDR $N 10 1 1 {g vss sd0 vss sd1 vss ring vss}] ]
lappend rows [list \
    [list XM3a $P 10 1 1 {g da sd0 vdd sd1 da ring vdd}] \
    [list XM4a $P 10 1 1 {g db sd0 vdd sd1 db ring vdd}] \
    [list XM4b $P 10 1 1 {g db sd0 db sd1 vdd ring vdd}] \
    [list XM3b $P 10 1 1 {g da sd0 da sd1 vdd ring vdd}] \
    [list XM6a $P 10 1 1 {g da sd0 vdd sd1 xa ring vdd}] \
    [list XM7a $P 10 1 1 {g db sd0 vdd sd1 xb ring vdd}] \
    [list XM7b $P 10 1 1 {g db sd0 xb sd1 vdd ring vdd}] \
    [list XM6b $P 10 1 1 {g da sd0 xa sd1 vdd ring vdd}] \
    [list XM16 $P 4 1 1 {g ob sd0 vdd sd1 ob ring vdd}] \
    [list XM17 $P 4 1 1 {g ob sd0 vdd sd1 o1 ring vdd}] \
    [list XM21 $P 4 0.5 1 {g o1 sd0 vdd sd1 out ring vdd}] ]

set conn [dict create]
set rowinsts {}
foreach row $rows {
    set names {}
    foreach d $row {
        lassign $d inst type w l nf c
        place::device $inst $type [list w $w l $l nf $nf {*}$dev]
        # move it off the origin at once: gencell reuses the cell of an identical device and
        # refuses to drop a second instance exactly on top of the first
        place::moveto $inst [expr {-200.0 - 20.0 * [llength [dict keys $conn]]}] -200
        dict set conn $inst $c
        lappend names $inst
    }
    lappend rowinsts $names
}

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
set gaps [list 0.3 0.3 0.0]   ;# bbox gap inside a row: nfet rings 0.3 um; pfet n-wells abut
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
    if {$k == 1 && [place::fault spacing]} { set hgt 0.1 }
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
set order {vss vdd inp inn ibias out}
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
            if {[place::fault open] && $inst eq "XM11" && $t eq "g"} continue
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
    if {$net in {vss vdd inp inn ibias out}} { set lo $ybot; set hi $ytop }
    place::vwire metal2 $xt [expr {$lo - 0.185}] [expr {$hi + 0.185}] $tw
    if {$net in {vss vdd inp inn ibias out}} {
        set use [expr {$net eq "vss" ? "ground" : ($net eq "vdd" ? "power" : "signal")}]
        place::pin $net metal2 [list [expr {$xt - $tw/2}] $lo [expr {$xt + $tw/2}] $hi] $use
    }
}

if {[place::fault short]} {
    # metal3 bridge between the inp and inn trunks
    set yb [expr {([lindex $rowy 1] + [lindex $rowy 2]) / 2.0}]
    set xa [dict get $trunkx inp]
    set xb [dict get $trunkx inn]
    place::via2 $xa $yb
    place::via2 $xb $yb
    place::hwire metal3 $yb [expr {min($xa,$xb)}] [expr {max($xa,$xb)}] 0.3
}
