# comp_b layout -- clocked comparator (preamp + StrongARM + SR latch), drawn with the soslice
# placement helpers (flow/signoff/place.tcl). Run by the sign-off driver:
#     tclsh flow/signoff/signoff.tcl layout comp_b
#
# Floorplan: one row of devices (all nfets left, all pfets right, each gencell nf 1 with its own
# guard ring) and one routing channel above the row.
#   * every terminal (gate contact g_top, each source/drain stripe, a guard-ring tap) gets a via1
#     and a vertical metal2 stub straight up into the channel;
#   * every net gets one horizontal metal3 track in the channel, assigned by the left-edge
#     algorithm (nets whose x spans do not overlap share a track); a via2 joins each stub to it.
#   Since all stubs come from below, the channel has no vertical constraints.
# Schematic devices wider than one unit are drawn as parallel units (netgen merges parallel
# devices, LVS compares the sums with comp_b.spice): tail 4 x 4/1, bias diode 2 x 4/1, input
# pair 2 x 4/2 each in common centroid (1 2 2 1) between the tail units.
# Pins are labelled on the metal3 tracks. No coordinate is tied to one W/L: positions come from
# place::bbox / place::term.
#
# Fault hooks (driver -fault NAME):
#   size     one unit of the input device XM1 drawn w=6 instead of 4 (offset; LVS must fail)
#   spacing  the pfet group pushed 0.1 um from the nfet rings (HV n-well to p-tap; DRC must fail)
#   short    metal3 bridge between the inp and inn tracks (LVS must fail)
#   open     gate stub of the hysteresis steering device XMH1 left out (LVS must fail)

set N sky130_fd_pr__nfet_g5v0d10v5
set P sky130_fd_pr__pfet_g5v0d10v5
set dev {nf 1 guard 1 full_metal 1 viagb 0 viagt 0 viagl 0 viagr 0}

set w1 4
if {[place::fault size]} { set w1 6 }

# inst type w l {g net sd0 net sd1 net ring net}
set nlist [list \
    [list XMB0a $N 4 1   {g ibias sd0 vss  sd1 ibias ring vss}] \
    [list XMTa  $N 4 1   {g ibias sd0 tail sd1 vss   ring vss}] \
    [list XMTb  $N 4 1   {g ibias sd0 vss  sd1 tail  ring vss}] \
    [list XM1a  $N $w1 2 {g inp   sd0 tail sd1 pb    ring vss}] \
    [list XM2a  $N 4 2   {g inn   sd0 pa   sd1 tail  ring vss}] \
    [list XM2b  $N 4 2   {g inn   sd0 tail sd1 pa    ring vss}] \
    [list XM1b  $N 4 2   {g inp   sd0 pb   sd1 tail  ring vss}] \
    [list XMTc  $N 4 1   {g ibias sd0 tail sd1 vss   ring vss}] \
    [list XMTd  $N 4 1   {g ibias sd0 vss  sd1 tail  ring vss}] \
    [list XMB0b $N 4 1   {g ibias sd0 ibias sd1 vss  ring vss}] \
    [list XMH   $N 1.5 1 {g ibias sd0 vss  sd1 htail ring vss}] \
    [list XMH1  $N 1 0.5 {g q     sd0 pb   sd1 htail ring vss}] \
    [list XMH2  $N 1 0.5 {g qb    sd0 htail sd1 pa   ring vss}] \
    [list XMSA  $N 2 0.5 {g pa    sd0 sa   sd1 st    ring vss}] \
    [list XMS0  $N 2 0.5 {g ck    sd0 st   sd1 vss   ring vss}] \
    [list XMSB  $N 2 0.5 {g pb    sd0 st   sd1 sb    ring vss}] \
    [list XMNA  $N 2 1   {g xb    sd0 sa   sd1 xa    ring vss}] \
    [list XMNB  $N 2 1   {g xa    sd0 xb   sd1 sb    ring vss}] \
    [list XMC1n $N 0.5 0.5 {g clk sd0 vss  sd1 ckb   ring vss}] \
    [list XMC2n $N 1 0.5 {g ckb   sd0 vss  sd1 ck    ring vss}] \
    [list XMIAn $N 0.5 0.5 {g xa  sd0 vss  sd1 ia    ring vss}] \
    [list XMIBn $N 0.5 0.5 {g xb  sd0 vss  sd1 ib    ring vss}] \
    [list XMQn1 $N 0.5 0.5 {g ib  sd0 vss  sd1 q     ring vss}] \
    [list XMQn2 $N 0.5 0.5 {g qb  sd0 q    sd1 vss   ring vss}] \
    [list XMBn1 $N 0.5 0.5 {g ia  sd0 vss  sd1 qb    ring vss}] \
    [list XMBn2 $N 0.5 0.5 {g q   sd0 qb   sd1 vss   ring vss}] \
    [list XMO1n $N 0.5 0.5 {g q   sd0 vss  sd1 o1    ring vss}] \
    [list XMO2n $N 1 0.5 {g o1    sd0 vss  sd1 out   ring vss}] \
    [list XMD1n $N 0.5 0.5 {g qb  sd0 vss  sd1 o1b   ring vss}] ]

set plist [list \
    [list XMR1  $P 1 3.5 {g vss  sd0 vdd sd1 pb   ring vdd}] \
    [list XMR2  $P 1 3.5 {g vss  sd0 pa  sd1 vdd  ring vdd}] \
    [list XMPA  $P 2 1   {g xb   sd0 vdd sd1 xa   ring vdd}] \
    [list XMRA  $P 0.5 0.5 {g ck sd0 xa  sd1 vdd  ring vdd}] \
    [list XMRSA $P 0.5 0.5 {g ck sd0 vdd sd1 sa   ring vdd}] \
    [list XMRSB $P 0.5 0.5 {g ck sd0 sb  sd1 vdd  ring vdd}] \
    [list XMRB  $P 0.5 0.5 {g ck sd0 vdd sd1 xb   ring vdd}] \
    [list XMPB  $P 2 1   {g xa   sd0 xb  sd1 vdd  ring vdd}] \
    [list XMC1p $P 1 0.5 {g clk  sd0 vdd sd1 ckb  ring vdd}] \
    [list XMC2p $P 2 0.5 {g ckb  sd0 ck  sd1 vdd  ring vdd}] \
    [list XMIAp $P 1 0.5 {g xa   sd0 vdd sd1 ia   ring vdd}] \
    [list XMIBp $P 1 0.5 {g xb   sd0 ib  sd1 vdd  ring vdd}] \
    [list XMQp1 $P 2 0.5 {g ib   sd0 vdd sd1 nq   ring vdd}] \
    [list XMQp2 $P 2 0.5 {g qb   sd0 nq  sd1 q    ring vdd}] \
    [list XMBp2 $P 2 0.5 {g q    sd0 qb  sd1 nqb  ring vdd}] \
    [list XMBp1 $P 2 0.5 {g ia   sd0 nqb sd1 vdd  ring vdd}] \
    [list XMO1p $P 1 0.5 {g q    sd0 vdd sd1 o1   ring vdd}] \
    [list XMO2p $P 2 0.5 {g o1   sd0 out sd1 vdd  ring vdd}] \
    [list XMD1p $P 1 0.5 {g qb   sd0 o1b sd1 vdd  ring vdd}] ]

place::start comp_b

# ---------------------------------------------------------------- devices and placement
set gap_nn 0.30     ;# same-type rings, bbox to bbox
set gap_pp 0.00     ;# pfet n-wells (all on vdd) and HVI abut and merge (2 um HV n-well spacing otherwise)
set gap_np 0.60     ;# nfet p-tap ring to pfet n-well (HV 0.76 um diffusion rule holds inside)
if {[place::fault spacing]} { set gap_np 0.10 }

set x 0.0
set prev ""
foreach d [concat $nlist $plist] {
    lassign $d inst type w l nets
    place::device $inst $type [list w $w l $l {*}$dev]
    if {$prev ne ""} {
        if {$type ne $prevtype} { set g $gap_np } elseif {$type eq $N} { set g $gap_nn } else { set g $gap_pp }
        set x [expr {[lindex [place::bbox $prev] 2] + $g}]
    }
    place::moveto $inst $x 0.0
    set prev $inst
    set prevtype $type
}

# ---------------------------------------------------------------- small vias
# via1 with the 0.085 um end enclosures oriented per layer (m1 along x, m2 along y), so that
# stubs 0.395 um apart (gate to stripe of a 0.5 um device) keep metal2 spacing
proc via1s {x y} {
    place::rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    place::rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    place::sq via1 $x $y 0.26
}
# via2: m2 0.28 x 0.37 (end enclosure along the stub), m3 0.33 square
proc via2s {x y} {
    place::rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    place::sq metal3 $x $y 0.37
    place::sq via2 $x $y 0.28
}

# ---------------------------------------------------------------- stubs
# stubs: list of {net x y inst term}
set stubs {}
foreach d [concat $nlist $plist] {
    lassign $d inst type w l nets
    dict for {t net} $nets {
        switch -- $t {
            g {
                set r [place::term $inst g_top]
                lappend stubs [list $net [place::cx $r] [place::cy $r] $inst g]
            }
            ring {
                set rl [place::term $inst ring_l]
                set rt [place::term $inst ring_t]
                lappend stubs [list $net [place::cx $rl] [place::cy $rt] $inst ring]
            }
            default {
                set r [place::term $inst $t]
                lappend stubs [list $net [place::cx $r] [place::cy $r] $inst $t]
            }
        }
    }
}

# ---------------------------------------------------------------- channel tracks (left edge)
set ytop -1e9
foreach d [concat $nlist $plist] {
    set ytop [expr {max($ytop, [lindex [place::bbox [lindex $d 0]] 3])}]
}
set pitch 0.70
set y0 [expr {$ytop + 0.60}]
set span [dict create]
foreach s $stubs {
    lassign $s net x
    if {[dict exists $span $net]} {
        lassign [dict get $span $net] a b
        dict set span $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        dict set span $net [list $x $x]
    }
}
# nets sorted by left edge
set order {}
dict for {net ab} $span { lappend order [list $net {*}$ab] }
set order [lsort -real -index 1 $order]
set track [dict create]
set tend {}
foreach o $order {
    lassign $o net a b
    set k 0
    while {$k < [llength $tend] && [lindex $tend $k] > $a - 0.8} { incr k }
    if {$k == [llength $tend]} { lappend tend $b } else { lset tend $k $b }
    dict set track $net $k
}
proc ytrack {k} { return [expr {$::y0 + $k * $::pitch}] }

set m2w 0.20
set m3w 0.37
set trackrect [dict create]
dict for {net ab} $span {
    lassign $ab a b
    set y [ytrack [dict get $track $net]]
    set a [expr {$a - 0.185}]
    set b [expr {$b + 0.185}]
    place::hwire metal3 $y $a $b $m3w
    dict set trackrect $net [list $a [expr {$y - $m3w/2}] $b [expr {$y + $m3w/2}]]
}
foreach s $stubs {
    lassign $s net x y inst t
    if {[place::fault open] && $inst eq "XMH1" && $t eq "g"} continue
    set yt [ytrack [dict get $track $net]]
    if {$t eq "ring"} { place::mcon $x $y }
    via1s $x $y
    place::vwire metal2 $x $y $yt $m2w
    via2s $x $yt
}

if {[place::fault short]} {
    # metal3 bridge between the inp and inn tracks at the left end of the inp track
    set ri [dict get $trackrect inp]
    set rn [dict get $trackrect inn]
    set xb [expr {max([lindex $ri 0], [lindex $rn 0]) + 0.2}]
    place::rect metal3 $xb [expr {min([lindex $ri 1], [lindex $rn 1])}] [expr {$xb + 0.3}] [expr {max([lindex $ri 3], [lindex $rn 3])}]
}

# ---------------------------------------------------------------- pins (on the tracks)
foreach {net use} {inp signal inn signal out signal vdd power vss ground ibias signal clk signal} {
    place::pin $net metal3 [dict get $trackrect $net] $use
}
