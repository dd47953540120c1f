# comp_b layout -- clocked comparator (preamp + StrongARM + SR latch), drawn with the soslice
# placement helpers (flow/signoff/place.tcl). Run by the sign-off driver:
#     tclsh flow/signoff/signoff.tcl layout comp_b
#
# Floorplan: two facing rows with one routing channel between them.
#
#     vdd rail (metal2, on the pfet ring tops)
#     pfet row  (tops aligned, n-wells abutted, gate contact at the bottom = towards the channel)
#     channel   (one metal3 track per net; metal2 stubs from both rows)
#     nfet row  (bottoms aligned, gate contact at the top = towards the channel)
#     vss rail (metal2, on the nfet ring bottoms)
#
# Devices come in functional groups, placed left to right: bias and tail | input pair, loads and
# hysteresis | clock buffer | StrongARM with its xa/xb inverters | SR latch | output buffer. Each group's nfets sit under its pfets, so every CMOS
# net only spans its own group (xa, xb, sa, sb, ck: a few um).
#   * supply terminals (vss stripes and nfet rings, vdd stripes and pfet rings) go straight to
#     their rail with a short metal2 stub;
#   * every other terminal gets a metal2 stub into the channel and a via2 onto its net's metal3
#     track. Tracks are assigned by the constrained left-edge algorithm: a stub from below at x of
#     net A and a stub from above near x of net B force track(A) below track(B).
# Schematic devices wider than one unit are drawn as parallel units (netgen merges parallel
# devices): tail 4 x (W/4)/1, bias diode 2 x (W/2)/1, input pair 2 x (W/2)/2 each in common
# centroid (1 2 2 1) between the tail units. Sizes are read from comp_b.spice, so the layout
# follows the netlist; no coordinate is tied to one W/L (positions come from place::bbox/term).
#
# The tests plant layout faults by patching a scratch copy of this script
# (tests/cases/faults/comp_b-*.patch); nothing here draws a fault.
# signal pin directions for the LEF (the sign-off driver sets them on the ports; supplies: use power/ground)
set ::pin_direction(comp_b) {inp input inn input out output ibias input clk input}

set N sky130_fd_pr__nfet_g5v0d10v5
set P sky130_fd_pr__pfet_g5v0d10v5
set devn [list nf 1 {*}$place::ringed topc 1 botc 0]
set devp [list nf 1 {*}$place::ringed topc 1 botc 0]

# ---------------------------------------------------------------- sizes from the netlist
set here [file dirname [file normalize [info script]]]
set f [open [file join $here comp_b.spice] r]
set sz [dict create]
foreach line [split [read $f] \n] {
    if {[regexp -nocase {^(X\S+)\s.*\sw=([0-9.e+-]+)\s+l=([0-9.e+-]+)} $line -> inst w l]} {
        dict set sz $inst [list $w $l]
    }
}
close $f
proc W {inst {div 1}} { return [expr {[lindex [dict get $::sz $inst] 0] / double($div)}] }
proc L {inst} { return [lindex [dict get $::sz $inst] 1] }

set w1 [W XM1 2]

# groups: {nfets} {pfets}; each device: inst type w l {terminal net ...}
set groups [list \
  [list [list \
    [list XMB0a $N [W XMB0 2] [L XMB0] {g ibias sd0 vss  sd1 ibias}] \
    [list XMB0b $N [W XMB0 2] [L XMB0] {g ibias sd0 ibias sd1 vss}] \
    [list XMH   $N [W XMH] [L XMH]     {g ibias sd0 vss  sd1 htail}] \
    [list XMTa  $N [W XMT 4] [L XMT]   {g ibias sd0 tail sd1 vss}] \
    [list XMTb  $N [W XMT 4] [L XMT]   {g ibias sd0 vss  sd1 tail}] \
    [list XMTc  $N [W XMT 4] [L XMT]   {g ibias sd0 tail sd1 vss}] \
    [list XMTd  $N [W XMT 4] [L XMT]   {g ibias sd0 vss  sd1 tail}] ] {} ] \
  [list [list \
    [list XM1a  $N $w1 [L XM1]         {g inp   sd0 tail sd1 pb}] \
    [list XM2a  $N [W XM2 2] [L XM2]   {g inn   sd0 pa   sd1 tail}] \
    [list XM2b  $N [W XM2 2] [L XM2]   {g inn   sd0 tail sd1 pa}] \
    [list XM1b  $N [W XM1 2] [L XM1]   {g inp   sd0 pb   sd1 tail}] \
    [list XMH1  $N [W XMH1] [L XMH1]   {g o1b   sd0 pb   sd1 htail}] \
    [list XMH2  $N [W XMH2] [L XMH2]   {g o1    sd0 htail sd1 pa}] ] \
  [list \
    [list XMR1  $P [W XMR1] [L XMR1]   {g vss  sd0 vdd sd1 pb}] \
    [list XMR2  $P [W XMR2] [L XMR2]   {g vss  sd0 pa  sd1 vdd}] ] ] \
  [list [list \
    [list XMC1n $N [W XMC1n] [L XMC1n] {g clk  sd0 vss  sd1 ckb}] \
    [list XMC2n $N [W XMC2n] [L XMC2n] {g ckb  sd0 ck   sd1 vss}] ] \
  [list \
    [list XMC1p $P [W XMC1p] [L XMC1p] {g clk  sd0 ckb sd1 vdd}] \
    [list XMC2p $P [W XMC2p] [L XMC2p] {g ckb  sd0 vdd sd1 ck}] ] ] \
  [list [list \
    [list XMIAn $N [W XMIAn] [L XMIAn] {g xa  sd0 ia  sd1 vss}] \
    [list XMNA  $N [W XMNA] [L XMNA]   {g xb   sd0 xa   sd1 sa}] \
    [list XMSA  $N [W XMSA] [L XMSA]   {g pa   sd0 sa   sd1 st}] \
    [list XMS0  $N [W XMS0] [L XMS0]   {g ck   sd0 st   sd1 vss}] \
    [list XMSB  $N [W XMSB] [L XMSB]   {g pb   sd0 st   sd1 sb}] \
    [list XMNB  $N [W XMNB] [L XMNB]   {g xa   sd0 sb   sd1 xb}] \
    [list XMIBn $N [W XMIBn] [L XMIBn] {g xb  sd0 vss sd1 ib}] ] \
  [list \
    [list XMRSA $P [W XMRSA] [L XMRSA] {g ck   sd0 vdd sd1 sa}] \
    [list XMIAp $P [W XMIAp] [L XMIAp] {g xa  sd0 ia  sd1 vdd}] \
    [list XMRA  $P [W XMRA] [L XMRA]   {g ck   sd0 vdd sd1 xa}] \
    [list XMPA  $P [W XMPA] [L XMPA]   {g xb   sd0 xa  sd1 vdd}] \
    [list XMEQ  $P [W XMEQ] [L XMEQ]   {g ck   sd0 xa  sd1 xb}] \
    [list XMPB  $P [W XMPB] [L XMPB]   {g xa   sd0 vdd sd1 xb}] \
    [list XMRB  $P [W XMRB] [L XMRB]   {g ck   sd0 xb  sd1 vdd}] \
    [list XMIBp $P [W XMIBp] [L XMIBp] {g xb  sd0 vdd sd1 ib}] \
    [list XMRSB $P [W XMRSB] [L XMRSB] {g ck   sd0 sb  sd1 vdd}] ] ] \
  [list [list \
    [list XMQn1 $N [W XMQn1] [L XMQn1] {g ib  sd0 vss sd1 q}] \
    [list XMQn2 $N [W XMQn2] [L XMQn2] {g qb  sd0 q   sd1 vss}] \
    [list XMBn2 $N [W XMBn2] [L XMBn2] {g q   sd0 vss sd1 qb}] \
    [list XMBn1 $N [W XMBn1] [L XMBn1] {g ia  sd0 qb  sd1 vss}] ] \
  [list \
    [list XMQp1 $P [W XMQp1] [L XMQp1] {g ib  sd0 vdd sd1 nq}] \
    [list XMQp2 $P [W XMQp2] [L XMQp2] {g qb  sd0 nq  sd1 q}] \
    [list XMBp2 $P [W XMBp2] [L XMBp2] {g q   sd0 qb  sd1 nqb}] \
    [list XMBp1 $P [W XMBp1] [L XMBp1] {g ia  sd0 nqb sd1 vdd}] ] ] \
  [list [list \
    [list XMD1n $N [W XMD1n] [L XMD1n] {g qb  sd0 o1b sd1 vss}] \
    [list XMO1n $N [W XMO1n] [L XMO1n] {g q   sd0 vss sd1 o1}] \
    [list XMO2n $N [W XMO2n] [L XMO2n] {g o1  sd0 out sd1 vss}] ] \
  [list \
    [list XMD1p $P [W XMD1p] [L XMD1p] {g qb  sd0 o1b sd1 vdd}] \
    [list XMO1p $P [W XMO1p] [L XMO1p] {g q   sd0 vdd sd1 o1}] \
    [list XMO2p $P [W XMO2p] [L XMO2p] {g o1  sd0 out sd1 vdd}] ] ] ]

place::start comp_b

# ---------------------------------------------------------------- devices, x placement
set gap_nn 0.30     ;# same-type rings, bbox to bbox
set gap_nw 2.50     ;# pfet groups either abut (n-wells merge) or keep > HV n-well spacing
set alld {}
set xn 0.0
set xp 0.0
foreach grp $groups {
    lassign $grp ns ps
    # group start: nfets may be pushed right freely (separate rings), pfets only by >= gap_nw.
    # Each device is moved as soon as it is made (identical gencells must not overlap).
    set x0 [expr {max($xn, $xp)}]
    if {$x0 - $xp > $gap_nw} { set xp $x0 }
    set xn $x0
    foreach d $ns {
        lassign $d inst type w l
        place::device $inst $type [list w $w l $l {*}$devn]
        place::moveto $inst $xn 0.0
        set xn [expr {[lindex [place::bbox $inst] 2] + $gap_nn}]
        lappend alld $d
    }
    foreach d $ps {
        lassign $d inst type w l
        place::device $inst $type [list w $w l $l {*}$devp]
        place::moveto $inst $xp 50.0
        set xp [lindex [place::bbox $inst] 2]
        lappend alld $d
    }
}

# ---------------------------------------------------------------- small vias
# via1 with the 0.085 um end enclosures oriented per layer (m1 along x, m2 along y), so that
# stubs 0.395 um apart (gate to stripe of a 0.5 um device) keep metal2 spacing
proc via1s {x y} {
    place::rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    place::rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    place::sq via1 $x $y 0.26
}
# via2: m2 0.28 x 0.37 (end enclosure along the stub), m3 0.37 square
proc via2s {x y} {
    place::rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    place::sq metal3 $x $y 0.37
    place::sq via2 $x $y 0.28
}

# ---------------------------------------------------------------- terminals
# Both rows face up: every terminal's metal2 stub goes straight up into the channel above its row
# (channel 1 between the rows for the nfets, channel 2 above the pfet row). A net with terminals
# in both rows is joined by one metal4 bridge between its two tracks (via3 at both ends), which
# crosses the pfet row freely (nothing else uses metal4).
# stub: {net row x inst term}; row n or p (terminals and their x from place::stubs, all of them
# upwards). The pfet row still moves in y below, so a stub's y is read when it is drawn (termy).
set rail [dict create vss n vdd p]
set conn [dict create]
foreach d $alld { dict set conn [lindex $d 0] [lindex $d 4] }
set stubs {}
set railstubs {}
foreach d $alld {
    lassign $d inst type
    set row [expr {$type eq $N ? "n" : "p"}]
    foreach s [place::stubs [list $inst] $conn all] {
        lassign $s net x y inst t
        if {[dict exists $rail $net] && [dict get $rail $net] eq $row} {
            lappend railstubs [list $net $row $x $inst $t]
        } else {
            lappend stubs [list $net $row $x $inst $t]
        }
    }
}
proc termy {inst t} { return [place::cy [place::term $inst [expr {$t eq "g" ? "g_top" : $t}]]] }
# a supply net used as a signal in the other row (the pfet loads' gates at vss) also gets one
# channel stub from its nearest own-row terminal
set bridged [dict create]
foreach s $stubs {
    lassign $s net row x
    if {[dict exists $rail $net] && ![dict exists $bridged $net]} {
        set best ""; set bd 1e9
        foreach r $railstubs {
            if {[lindex $r 0] ne $net} continue
            set dd [expr {abs([lindex $r 2] - $x)}]
            if {$dd < $bd} { set bd $dd; set best $r }
        }
        dict set bridged $net $best
    }
}
dict for {net r} $bridged { lappend stubs $r }

# spans per channel
set span [dict create n {} p {}]
foreach s $stubs {
    lassign $s net row x
    set sp [dict get $span $row]
    place::widen sp $net $x
    dict set span $row $sp
}

# ---------------------------------------------------------------- metal4 bridges
set m4pitch 0.70
set want {}
dict for {net ab} [dict get $span n] {
    if {![dict exists [dict get $span p] $net]} continue
    lassign $ab a1 b1
    lassign [dict get $span p $net] a2 b2
    set lo [expr {max($a1, $a2)}]
    set hi [expr {min($b1, $b2)}]
    lappend want [list $net [expr {($lo + $hi) / 2.0}]]
}
set bridge [dict create]
set xlast -1e9
foreach w [lsort -real -index 1 $want] {
    lassign $w net x
    set x [expr {round(100.0 * max($x, $xlast + $m4pitch)) / 100.0}]   ;# on the 0.01 um grid
    dict set bridge $net $x
    set xlast $x
    foreach row {n p} {
        set sp [dict get $span $row]
        place::widen sp $net $x
        dict set span $row $sp
    }
}

# ---------------------------------------------------------------- track assignment (left edge)
# Short (local) nets are packed first, into the tracks nearest the row, so that the clocked latch
# nets get the shortest stubs; long nets (bias, tail, q/qb to the hysteresis devices) go above.
proc leftedge {sp} {
    set short {}
    set long {}
    dict for {net ab} $sp {
        lassign $ab a b
        if {$b - $a < 16.0} { lappend short [list $net $a $b] } else { lappend long [list $net $a $b] }
    }
    set track [dict create]
    set base 0
    foreach group [list $short $long] {
        lassign [place::pack $group 0.8] ntr idx
        dict for {net k} $idx { dict set track $net [expr {$base + $k}] }
        incr base $ntr
    }
    return [list $track $base]
}
# pin pads: a signal pin whose track is only its via landings (out and clk: one stub and the metal4
# bridge) gets 1.2 um more metal3 to the right of its last contact, the pin label on that plain metal3
# (issue 18: the label shrunk to a 0.10 um sliver between the via2 and via3 cuts, which no router reaches)
set pinpad [dict create]
foreach net {inp inn out ibias clk} {
    set row [expr {[dict exists $span n $net] ? "n" : "p"}]
    lassign [dict get $span $row $net] a b
    if {$b - $a >= 1.0} continue
    dict set pinpad $net [list $row [expr {$b + 0.30}] [expr {$b + 1.385}]]
    set sp [dict get $span $row]
    place::widen sp $net [expr {$b + 1.2}]
    dict set span $row $sp
}
lassign [leftedge [dict get $span n]] trackn ntn
lassign [leftedge [dict get $span p]] trackp ntp

# ---------------------------------------------------------------- rows in y
set pitch 0.70
set ytop_n -1e9
foreach d $alld {
    if {[lindex $d 1] eq $N} { set ytop_n [expr {max($ytop_n, [lindex [place::bbox [lindex $d 0]] 3])}] }
}
set y0 [dict create n [expr {$ytop_n + 0.60}]]
set ybot_p [expr {[dict get $y0 n] + ($ntn - 1) * $pitch + 0.60}]
set ytop_p -1e9
foreach d $alld {
    lassign $d inst type
    if {$type ne $P} continue
    place::moveto $inst [lindex [place::bbox $inst] 0] $ybot_p
    set ytop_p [expr {max($ytop_p, [lindex [place::bbox $inst] 3])}]
}
dict set y0 p [expr {$ytop_p + 0.60}]
proc ytrack {row k} { return [expr {[dict get $::y0 $row] + $k * $::pitch}] }
proc ynet {row net} {
    set tr [expr {$row eq "n" ? $::trackn : $::trackp}]
    return [ytrack $row [dict get $tr $net]]
}

# ---------------------------------------------------------------- channels
set m2w 0.20
set m3w 0.37
set trackrect [dict create]
foreach row {n p} {
    dict for {net ab} [dict get $span $row] {
        lassign $ab a b
        set y [ynet $row $net]
        set a [expr {$a - 0.185}]
        set b [expr {max($b + 0.185, $a + 0.70)}]   ;# metal3 minimum area 0.24 um2
        place::hwire metal3 $y $a $b $m3w
        dict set trackrect $row $net [list $a [expr {$y - $m3w/2}] $b [expr {$y + $m3w/2}]]
    }
}
foreach s $stubs {
    lassign $s net row x inst t
    set y [termy $inst $t]
    set yt [ynet $row $net]
    via1s $x $y
    place::vwire metal2 $x $y $yt $m2w
    via2s $x $yt
}
# via3: 0.20 cut (Magic's via3 type drawn 0.32 with its enclosure), metal3 0.37 track (0.085 enclosure), metal4 0.33 pad; bridge 0.30 wide
dict for {net x} $bridge {
    set ya [ynet n $net]
    set yb [ynet p $net]
    foreach y [list $ya $yb] {
        place::sq via3 $x $y 0.32
        place::rect metal3 [expr {$x - 0.22}] [expr {$y - 0.185}] [expr {$x + 0.22}] [expr {$y + 0.185}]
        place::sq metal4 $x $y 0.33
    }
    place::vwire metal4 $x $ya $yb 0.30
}

# input pins at the bottom edge (issue 18): inn's track runs beside inp's for its whole length, so a
# router could reach it only across inp. Each input goes down on metal4 from its n-channel track
# (via3, away from the bridges and its own via2 stubs) to the cell's bottom edge, where its pin is.
set inpinx [dict create]
foreach net {inp inn} {
    lassign [dict get $span n $net] a b
    set taken [dict values $bridge]
    foreach s $stubs { if {[lindex $s 0] eq $net} { lappend taken [lindex $s 2] } }
    dict for {o ox} $inpinx { lappend taken $ox }
    set best ""
    for {set x [expr {$a + 0.4}]} {$x <= $b - 0.4} {set x [expr {$x + 0.1}]} {
        set ok 1
        foreach t $taken { if {abs($x - $t) < 0.8} { set ok 0; break } }
        if {$ok} { set best [expr {round(100.0 * $x) / 100.0}]; break }
    }
    if {$best eq ""} { error "comp_b layout: no free column for the $net pin on its track" }
    dict set inpinx $net $best
}
set ybot_cell [lindex [place::cellbbox] 1]
dict for {net x} $inpinx {
    set y [ynet n $net]
    place::sq via3 $x $y 0.32
    place::sq metal4 $x $y 0.33
    place::vwire metal4 $x $ybot_cell [expr {$y + 0.165}] 0.30
}

# ---------------------------------------------------------------- rails
set rw 0.40
set ryn ""
set ryp ""
set xmin 1e9; set xmax -1e9
foreach d $alld {
    lassign $d inst type
    set bb [place::bbox $inst]
    set xmin [expr {min($xmin, [lindex $bb 0])}]
    set xmax [expr {max($xmax, [lindex $bb 2])}]
    set rb [place::term $inst ring_b]
    if {$type eq $N} { set ryn [place::cy $rb] } else { set ryp [place::cy $rb] }
    set n [expr {max(1, int([place::width $rb] / 2.0))}]
    foreach c [place::ringtap $inst b $n] { place::via1 {*}$c }
}
place::hwire metal2 $ryn $xmin $xmax $rw
place::hwire metal2 $ryp $xmin $xmax $rw
foreach r $railstubs {
    lassign $r net row x inst t
    set y [termy $inst $t]
    via1s $x $y
    place::vwire metal2 $x $y [expr {$row eq "n" ? $ryn : $ryp}] $m2w
}

# ---------------------------------------------------------------- net names
# internal nets are labelled (no port) on their channel-1 track, so that the extracted netlist
# carries the schematic names (xa, xb, ck, ...) for the parasitic review
set pinnets {inp inn out ibias clk vdd vss}
foreach row {n p} {
    dict for {net r} [dict get $trackrect $row] {
        if {$net in $pinnets || ($row eq "p" && [dict exists $trackrect n $net])} continue
        place::netlabel $net metal3 $r
    }
}

# ---------------------------------------------------------------- pins
dict for {net x} $inpinx {
    place::pin $net metal4 [list [expr {$x - 0.15}] $ybot_cell [expr {$x + 0.15}] [expr {$ybot_cell + 1.0}]] signal
}
foreach {net use} {out signal ibias signal clk signal} {
    set row [expr {[dict exists $trackrect n $net] ? "n" : "p"}]
    set r [dict get $trackrect $row $net]
    if {[dict exists $pinpad $net]} {
        lassign [dict get $pinpad $net] row xa xb
        set r [list $xa [lindex $r 1] $xb [lindex $r 3]]
    }
    place::pin $net metal3 $r $use
}
set h [expr {$rw / 2.0}]
place::pin vdd metal2 [list $xmin [expr {$ryp - $h}] $xmax [expr {$ryp + $h}]] power
place::pin vss metal2 [list $xmin [expr {$ryn - $h}] $xmax [expr {$ryn + $h}]] ground

# ---------------------------------------------------------------- wiring report (layout log)
set wl [dict create]
foreach s $stubs {
    lassign $s net row x inst t
    dict incr wl "$net m2" [expr {int(abs([ynet $row $net] - [termy $inst $t]))}]
}
foreach row {n p} { dict for {net ab} [dict get $span $row] { dict incr wl "$net m3" [expr {int([lindex $ab 1] - [lindex $ab 0])}] } }
dict for {net x} $bridge { dict incr wl "$net m4" [expr {int([ynet p $net] - [ynet n $net])}] }
puts "WIRES (um): [lsort [dict keys $wl]]"
foreach k [lsort [dict keys $wl]] { puts "WIRE $k [dict get $wl $k]" }
