# comp_c layout -- complementary-input comparator, drawn with the soslice placement helpers
# (flow/signoff/place.tcl). Run by the sign-off driver:  tclsh flow/signoff/signoff.tcl layout comp_c
#
# Floorplan (bottom to top), every device a gencell (nf 1) with its own guard ring:
#   row 0  nfet  bias and tails   T T B0 B1 T T, output stage OA OB OB OA, inverter nfets
#   row 1  nfet  summing loads, common centroid  XA DA DB XB XB DB DA XA
#   row 2  nfet  NMOS input pair, common centroid  N1 N2 N2 N1
#   row 3  pfet  (n-well on vdd) PMOS reference and tails  T T PB T T, fold mirrors
#                D1 M2 M1 D2 D2 M1 M2 D1, output mirror, inverter pfets
#   row 4  pfet  (own n-well on the tail node tp) PMOS input pair  P1 P2 P2 P1
# Schematic devices wider than one unit are drawn as parallel halves/quarters; netgen merges
# parallel devices, so LVS compares the sums with comp_c.spice.
# Routing: each terminal gets a via1 and a vertical metal2 stub into the channel next to its row
# (gates up, source/drain and ring taps down); each channel has a lower half (stubs from the row
# below) and an upper half (stubs from the row above); a net gets one metal3 track per channel half
# that needs it, and every track runs left to the net's vertical metal2 trunk, left of the rows.
# Pins are labelled on the trunks. No coordinate is tied to one W/L: positions come from
# place::bbox / place::term.
#
# Fault hooks (driver -fault NAME):
#   size     one half of the NMOS input device mn1 drawn w=6 instead of 5 (LVS must fail)
#   spacing  the tp n-well row moved to 0.5 um above the vdd n-well devices (DRC must fail)
#   short    metal3 bridge inp-inn at the trunks (LVS must fail)
#   open     the gate stub of one cross-coupled half (hysteresis path) left out (LVS must fail)

set dev {guard 1 full_metal 1 viagb 0 viagt 0 viagl 0 viagr 0}
set N sky130_fd_pr__nfet_g5v0d10v5
set P sky130_fd_pr__pfet_g5v0d10v5

place::start comp_c

# ---------------------------------------------------------------- devices
# inst type w l {terminal net ...}   (sd0 sd1 left to right; ring = body)
set wn1 5
if {[place::fault size]} { set wn1 6 }
set rows {}
lappend rows [list \
    [list XMTa  $N 4 2 {g ibias sd0 vss sd1 tn ring vss}] \
    [list XMTb  $N 4 2 {g ibias sd0 tn sd1 vss ring vss}] \
    [list XMB0  $N 4 2 {g ibias sd0 vss sd1 ibias ring vss}] \
    [list XMB1  $N 4 2 {g ibias sd0 pb sd1 vss ring vss}] \
    [list XMTc  $N 4 2 {g ibias sd0 vss sd1 tn ring vss}] \
    [list XMTd  $N 4 2 {g ibias sd0 tn sd1 vss ring vss}] \
    [list XMOAa $N 6 1 {g a sd0 vss sd1 o1 ring vss}] \
    [list XMOBa $N 6 1 {g b sd0 vss sd1 po ring vss}] \
    [list XMOBb $N 6 1 {g b sd0 po sd1 vss ring vss}] \
    [list XMOAb $N 6 1 {g a sd0 o1 sd1 vss ring vss}] \
    [list XMNI1 $N 1 0.5 {g o1 sd0 vss sd1 o2 ring vss}] \
    [list XMNI2 $N 2 0.5 {g o2 sd0 vss sd1 out ring vss}] ]
lappend rows [list \
    [list XMXAa $N 7.5 1 {g b sd0 vss sd1 a ring vss}] \
    [list XMDAa $N 6 1 {g a sd0 vss sd1 a ring vss}] \
    [list XMDBa $N 6 1 {g b sd0 b sd1 vss ring vss}] \
    [list XMXBa $N 7.5 1 {g a sd0 b sd1 vss ring vss}] \
    [list XMXBb $N 7.5 1 {g a sd0 vss sd1 b ring vss}] \
    [list XMDBb $N 6 1 {g b sd0 vss sd1 b ring vss}] \
    [list XMDAb $N 6 1 {g a sd0 a sd1 vss ring vss}] \
    [list XMXAb $N 7.5 1 {g b sd0 a sd1 vss ring vss}] ]
lappend rows [list \
    [list XMN1a $N $wn1 1 {g inp sd0 tn sd1 dn1 ring vss}] \
    [list XMN2a $N 5 1 {g inn sd0 tn sd1 dn2 ring vss}] \
    [list XMN2b $N 5 1 {g inn sd0 dn2 sd1 tn ring vss}] \
    [list XMN1b $N 5 1 {g inp sd0 dn1 sd1 tn ring vss}] ]
lappend rows [list \
    [list XMPTa $P 8 2 {g pb sd0 vdd sd1 tp ring vdd}] \
    [list XMPTb $P 8 2 {g pb sd0 tp sd1 vdd ring vdd}] \
    [list XMPB  $P 8 2 {g pb sd0 vdd sd1 pb ring vdd}] \
    [list XMPTc $P 8 2 {g pb sd0 vdd sd1 tp ring vdd}] \
    [list XMPTd $P 8 2 {g pb sd0 tp sd1 vdd ring vdd}] \
    [list XMPD1a $P 10 1 {g dn1 sd0 vdd sd1 dn1 ring vdd}] \
    [list XMPM2a $P 10 1 {g dn2 sd0 vdd sd1 a ring vdd}] \
    [list XMPM1a $P 10 1 {g dn1 sd0 vdd sd1 b ring vdd}] \
    [list XMPD2a $P 10 1 {g dn2 sd0 vdd sd1 dn2 ring vdd}] \
    [list XMPD2b $P 10 1 {g dn2 sd0 dn2 sd1 vdd ring vdd}] \
    [list XMPM1b $P 10 1 {g dn1 sd0 b sd1 vdd ring vdd}] \
    [list XMPM2b $P 10 1 {g dn2 sd0 a sd1 vdd ring vdd}] \
    [list XMPD1b $P 10 1 {g dn1 sd0 dn1 sd1 vdd ring vdd}] \
    [list XMPO1 $P 10 1 {g po sd0 vdd sd1 po ring vdd}] \
    [list XMPO2 $P 10 1 {g po sd0 vdd sd1 o1 ring vdd}] \
    [list XMPI1 $P 2 0.5 {g o1 sd0 vdd sd1 o2 ring vdd}] \
    [list XMPI2 $P 4 0.5 {g o2 sd0 vdd sd1 out ring vdd}] ]
lappend rows [list \
    [list XMP1a $P 10 1 {g inp sd0 tp sd1 a ring tp}] \
    [list XMP2a $P 10 1 {g inn sd0 tp sd1 b ring tp}] \
    [list XMP2b $P 10 1 {g inn sd0 b sd1 tp ring tp}] \
    [list XMP1b $P 10 1 {g inp sd0 a sd1 tp ring tp}] ]

set conn [dict create]
set rowinsts {}
foreach row $rows {
    set names {}
    foreach d $row {
        lassign $d inst type w l c
        place::device $inst $type [list w $w l $l nf 1 {*}$dev]
        # off the origin at once: gencell reuses the cell of an identical device and will not drop
        # a second instance exactly on top of the first
        place::moveto $inst [expr {-300.0 - 25.0 * [dict size $conn]}] -300
        dict set conn $inst $c
        lappend names $inst
    }
    lappend rowinsts $names
}
set nrows [llength $rows]

# ---------------------------------------------------------------- geometry constants (um)
set pitch  0.8     ;# metal3 track pitch
set m2w    0.2     ;# metal2 stub width
set m3w    0.3     ;# metal3 track width
set tw     0.3     ;# metal2 trunk width
set tpitch 0.8     ;# trunk pitch
set margin 0.9     ;# channel edge to first track
# bbox gap inside a row: nfet rings 0.3 um apart; pfet n-wells of one net abut
set gaps [list 0.3 0.3 0.3 0.0 0.0]
# minimum channel height below row k: nfet/nfet 0.6, nfet ring to pfet n-well 0.6,
# n-well (vdd) to n-well (tp) 2.0 um HV rule + margin
set minch [list 0.6 0.6 0.6 0.8 2.6 0.6]

# ---------------------------------------------------------------- stubs (planning)
proc halfnets {stubs} {
    set n {}
    foreach s $stubs { if {[lindex $s 0] ni $n} { lappend n [lindex $s 0] } }
    return $n
}
# dir up: gate stubs; dir down: source/drain and ring stubs
proc collect_stubs {names conn dir} {
    set out {}
    foreach i $names {
        dict for {t net} [dict get $conn $i] {
            if {$t eq "g"} {
                if {$dir ne "up"} continue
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

# first pass: rows at y = 0 to learn their heights
set x0 0.0
set heights {}
foreach names $rowinsts gap $gaps {
    place::row $names $x0 0 $gap
    set top -1e9
    set bot 1e9
    foreach i $names {
        lassign [place::bbox $i] a b c d
        set top [expr {max($top, $d)}]
        set bot [expr {min($bot, $b)}]
    }
    lappend heights [expr {$top - $bot}]
}

# nets per channel half
set hn {}
for {set k 0} {$k <= $nrows} {incr k} {
    set lo {}
    set hi {}
    if {$k > 0}      { set lo [halfnets [collect_stubs [lindex $rowinsts [expr {$k-1}]] $conn up]] }
    if {$k < $nrows} { set hi [halfnets [collect_stubs [lindex $rowinsts $k] $conn down]] }
    lappend hn [list $lo $hi]
}

# channel heights and row positions
set y 0.0
set rowy {}
set chy {}
for {set k 0} {$k <= $nrows} {incr k} {
    lassign [lindex $hn $k] lo hi
    set ntr [expr {[llength $lo] + [llength $hi]}]
    set hgt [expr {$ntr == 0 ? 0.0 : $ntr * $pitch + 2*$margin - $pitch + 0.4}]
    set hgt [expr {max($hgt, [lindex $minch $k])}]
    lappend chy $y
    set y [expr {$y + $hgt}]
    if {$k < $nrows} {
        lappend rowy $y
        set y [expr {$y + [lindex $heights $k]}]
    }
}

# final placement
foreach names $rowinsts gap $gaps ry $rowy {
    place::row $names $x0 $ry $gap
}
if {[place::fault spacing]} {
    # tp n-well row 0.5 um above the vdd n-well devices under it (HV n-well spacing is 2.0 um)
    set r4 [lindex $rowinsts 4]
    set xr [lindex [place::bbox [lindex $r4 end]] 2]
    set ymax -1e9
    foreach i [lindex $rowinsts 3] {
        lassign [place::bbox $i] a b c d
        if {$a < $xr} { set ymax [expr {max($ymax, $d)}] }
    }
    lset rowy 4 [expr {$ymax + 0.5}]
    place::row $r4 $x0 [lindex $rowy 4] [lindex $gaps 4]
}

# track y per {channel half net}
set tracky [dict create]
for {set k 0} {$k <= $nrows} {incr k} {
    lassign [lindex $hn $k] lo hi
    set yy [expr {[lindex $chy $k] + $margin}]
    foreach net $lo { dict set tracky "$k 0 $net" $yy; set yy [expr {$yy + $pitch}] }
    foreach net $hi { dict set tracky "$k 1 $net" $yy; set yy [expr {$yy + $pitch}] }
}

# ---------------------------------------------------------------- trunks (x positions)
set allnets {}
dict for {key yy} $tracky { set n [lindex $key 2]; if {$n ni $allnets} { lappend allnets $n } }
# inp and inn trunks with the vss trunk between them (shield; also keeps the extracted
# substrate caps of the long pin trunks positive)
set pins {inp vss inn vdd ibias out}
set order $pins
foreach n $allnets { if {$n ni $order} { lappend order $n } }
set trunkx [dict create]
set tx [expr {$x0 - 1.0}]
foreach n [lreverse $order] {
    if {$n ni $allnets} continue
    dict set trunkx $n $tx
    set tx [expr {$tx - $tpitch}]
}

# ---------------------------------------------------------------- stubs, tracks, trunks
set extent [dict create]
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
            if {[place::fault open] && $inst eq "XMXAa" && $t eq "g"} continue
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
set cb [place::cellbbox]
set ybot [expr {[lindex $chy 0] + 0.3}]
set ytop [expr {[lindex $cb 3] - 0.3}]
dict for {net span} $trunky {
    lassign $span lo hi
    set xt [dict get $trunkx $net]
    if {$net in $pins} { set lo $ybot; set hi $ytop }
    place::vwire metal2 $xt [expr {$lo - 0.185}] [expr {$hi + 0.185}] $tw
    if {$net in $pins} {
        set use [expr {$net eq "vss" ? "ground" : ($net eq "vdd" ? "power" : "signal")}]
        place::pin $net metal2 [list [expr {$xt - $tw/2}] $lo [expr {$xt + $tw/2}] $hi] $use
    }
}

if {[place::fault short]} {
    set yb [expr {([lindex $rowy 1] + [lindex $rowy 2]) / 2.0}]
    set xa [dict get $trunkx inp]
    set xb [dict get $trunkx inn]
    place::via2 $xa $yb
    place::via2 $xb $yb
    place::hwire metal3 $yb [expr {min($xa,$xb)}] [expr {max($xa,$xb)}] 0.3
}
