# place.tcl -- small placement / routing helper library for soslice layouts.
#
# Sourced inside Magic (batch, sky130A magicrc) by the sign-off driver
# before a block's layout.tcl runs.  All public coordinates are in um
# (floats); internally everything is kept in Magic internal units
# (integers, 1 um = $place::S units) so nothing depends on one W/L.
#
#   place::start CELL                       open an empty top cell
#   place::device INST TYPE {params}        gencell a device (nfet/pfet g5v0d10v5 ...)
#   place::row {INST ...} X Y ?GAP?         place instances left to right, abutted
#                                            bbox-to-bbox with GAP um, bottoms at Y
#   place::moveto INST X Y                  lower-left of INST's bbox to (X,Y)
#   place::bbox INST                        {llx lly urx ury} (um) of the instance
#   place::cellbbox                         bbox of the whole top cell (um)
#   place::term INST NAME                   {llx lly urx ury} of a terminal (um):
#        g_top g_bot      gate contact metal1 groups (merged over fingers)
#        sd0 sd1 ...      source/drain metal1 stripes from left to right
#        s d              first even / first odd stripe (nf=1: source, drain)
#        ring             outer rectangle of the guard-ring locali
#        ring_l ring_r ring_t ring_b   the four locali sides of the ring
#   place::terms INST                       list of terminal names
#   place::center RECT  -> {x y};  place::cx RECT;  place::cy RECT
#   place::rect LAYER X1 Y1 X2 Y2           paint a rectangle
#   place::hwire LAYER Y X1 X2 W            horizontal wire centred on Y
#   place::vwire LAYER X Y1 Y2 W            vertical wire centred on X
#   place::mcon X Y                         li-metal1 contact (viali) centred on X,Y
#   place::via1 X Y                         metal1-metal2 via centred on X,Y
#   place::via2 X Y                         metal2-metal3 via centred on X,Y
#   place::ringtap INST SIDE ?N?            N mcons (with metal1) along a ring side
#   place::pin NAME LAYER RECT ?USE?        port label (USE signal|power|ground)
#
# Devices are drawn by magic::gencell with guard 1 and full_metal 1, the
# guard ring carrying only locali (viag* 0) so metal1 may cross it.
# Terminal geometry is read from the generated cell itself (its .mag is
# written into the current directory, which the driver sets to
# build/<block>/layout/), so placement follows any W/L/nf.

namespace eval place {
    variable S 200      ;# internal units per um, measured in start
    variable T          ;# T(celldef) -> dict of local terminal rects
    variable L          ;# L(celldef) -> local bbox of the cell paint
    array set T {}
    array set L {}
    variable top ""
}

proc place::start {cell} {
    variable S
    variable top
    units internal
    load $cell -silent
    set top $cell
    box 0 0 1um 1um
    units internal
    set S [lindex [box values] 2]
    box 0i 0i 0i 0i
    return $cell
}

proc place::i {um} { variable S; return [expr {int(round($um * $S))}] }
proc place::u {i}  { variable S; return [expr {double($i) / $S}] }
proc place::ilist {l} { set r {}; foreach v $l { lappend r [place::i $v] }; return $r }
proc place::ulist {l} { set r {}; foreach v $l { lappend r [place::u $v] }; return $r }

proc place::cx {r} { return [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}] }
proc place::cy {r} { return [expr {([lindex $r 1] + [lindex $r 3]) / 2.0}] }
proc place::center {r} { return [list [place::cx $r] [place::cy $r]] }
proc place::width {r}  { return [expr {[lindex $r 2] - [lindex $r 0]}] }
proc place::height {r} { return [expr {[lindex $r 3] - [lindex $r 1]}] }

# ---------------------------------------------------------------- devices
proc place::device {inst type params} {
    variable top
    units internal
    box 0i 0i 0i 0i
    magic::gencell sky130::$type $inst {*}$params
    units internal

    set cd [instance list celldef $inst]
    if {$cd eq ""} { error "place::device: gencell $type $inst failed" }
    place::analyse $cd
    return $inst
}

# parse the generated cell's .mag: group metal1 / locali rectangles by
# connectivity, classify terminals.
proc place::analyse {cd} {
    variable T
    variable L
    if {[info exists T($cd)]} return
    writeall force $cd
    set f [open $cd.mag r]
    set layer ""
    set rects [dict create]
    set all {}
    while {[gets $f line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            if {$layer in {checkpaint labels properties}} continue
            dict lappend rects $layer [list $a $b $c $d]
            lappend all [list $a $b $c $d]
        }
    }
    close $f
    set L($cd) [place::bboxof $all]
    set terms [dict create]
    # metal1 (includes viali, which is metal1+li in Magic)
    set m1 {}
    foreach ly {metal1 viali} {
        if {[dict exists $rects $ly]} { lappend m1 {*}[dict get $rects $ly] }
    }
    set sd {}
    set gt {}
    set gb {}
    foreach g [place::groups $m1] {
        set bb [place::bboxof $g]
        lassign $bb x0 y0 x1 y1
        if {$y0 < 0 && $y1 > 0} {
            lappend sd $bb
        } elseif {$y0 >= 0} {
            lappend gt $bb
        } else {
            lappend gb $bb
        }
    }
    set sd [lsort -integer -index 0 $sd]
    set k 0
    foreach bb $sd { dict set terms sd$k $bb; incr k }
    if {[llength $sd] > 0} { dict set terms s [lindex $sd 0] }
    if {[llength $sd] > 1} { dict set terms d [lindex $sd 1] }
    if {[llength $gt]} { dict set terms g_top [place::bboxof $gt] }
    if {[llength $gb]} { dict set terms g_bot [place::bboxof $gb] }
    # guard ring: biggest connected locali group
    set li {}
    foreach ly {locali viali mvpsubdiffcont mvnsubdiffcont psubdiffcont nsubdiffcont} {
        if {[dict exists $rects $ly]} { lappend li {*}[dict get $rects $ly] }
    }
    set best {}
    set barea 0
    foreach g [place::groups $li] {
        set bb [place::bboxof $g]
        set a [expr {[place::width $bb] * [place::height $bb]}]
        if {$a > $barea} { set barea $a; set best $g }
    }
    if {$best ne ""} {
        lassign [place::bboxof $best] x0 y0 x1 y1
        # ring thickness: narrowest rectangle touching the outer left edge
        set t 1000000
        foreach r $best {
            if {[lindex $r 0] == $x0} {
                set w [expr {[lindex $r 2] - [lindex $r 0]}]
                if {$w < $t} { set t $w }
            }
        }
        dict set terms ring   [list $x0 $y0 $x1 $y1]
        dict set terms ring_l [list $x0 $y0 [expr {$x0 + $t}] $y1]
        dict set terms ring_r [list [expr {$x1 - $t}] $y0 $x1 $y1]
        dict set terms ring_b [list $x0 $y0 $x1 [expr {$y0 + $t}]]
        dict set terms ring_t [list $x0 [expr {$y1 - $t}] $x1 $y1]
    }
    set T($cd) $terms
}

proc place::bboxof {rl} {
    set x0 1e12; set y0 1e12; set x1 -1e12; set y1 -1e12
    foreach r $rl {
        lassign $r a b c d
        if {$a < $x0} { set x0 $a }
        if {$b < $y0} { set y0 $b }
        if {$c > $x1} { set x1 $c }
        if {$d > $y1} { set y1 $d }
    }
    return [list [expr {int($x0)}] [expr {int($y0)}] [expr {int($x1)}] [expr {int($y1)}]]
}

# connected groups of touching/overlapping rectangles (union-find)
proc place::groups {rl} {
    set n [llength $rl]
    for {set i 0} {$i < $n} {incr i} { set p($i) $i }
    proc ::place::_f {arr i} {
        upvar $arr p
        while {$p($i) != $i} { set i $p($i) }
        return $i
    }
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $rl $i] a b c d
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $rl $j] e f g h
            if {$a <= $g && $e <= $c && $b <= $h && $f <= $d} {
                set ri [::place::_f p $i]; set rj [::place::_f p $j]
                if {$ri != $rj} { set p($ri) $rj }
            }
        }
    }
    set out [dict create]
    for {set i 0} {$i < $n} {incr i} { dict lappend out [::place::_f p $i] [lindex $rl $i] }
    return [dict values $out]
}

# global bbox (internal units) of an instance
proc place::ibbox {inst} {
    units internal
    select clear
    select cell $inst
    set bb [box values]
    select clear
    return $bb
}
proc place::bbox {inst} { return [place::ulist [place::ibbox $inst]] }

proc place::cellbbox {} {
    variable top
    units internal
    select top cell
    set bb [box values]
    select clear
    return [place::ulist $bb]
}

proc place::moveto {inst x y} {
    units internal
    select clear
    select cell $inst
    move to [place::i $x]i [place::i $y]i
    select clear
}

proc place::row {insts x y {gap 0.0}} {
    set cx $x
    foreach inst $insts {
        place::moveto $inst $cx $y
        set bb [place::bbox $inst]
        set cx [expr {[lindex $bb 2] + $gap}]
    }
    return $cx
}

proc place::terms {inst} {
    variable T
    return [dict keys $T([instance list celldef $inst])]
}

proc place::term {inst name} {
    variable T
    variable L
    set cd [instance list celldef $inst]
    if {![dict exists $T($cd) $name]} {
        error "place::term: $inst ($cd) has no terminal $name (has [dict keys $T($cd)])"
    }
    # no rotation is used by this library: offset = global bbox - local bbox
    lassign [place::ibbox $inst] gx gy
    lassign $L($cd) lx ly
    set dx [expr {$gx - $lx}]
    set dy [expr {$gy - $ly}]
    lassign [dict get $T($cd) $name] a b c d
    return [place::ulist [list [expr {$a + $dx}] [expr {$b + $dy}] [expr {$c + $dx}] [expr {$d + $dy}]]]
}

# ---------------------------------------------------------------- painting
proc place::rect {layer x1 y1 x2 y2} {
    units internal
    set a [place::i [expr {min($x1, $x2)}]]
    set b [place::i [expr {min($y1, $y2)}]]
    set c [place::i [expr {max($x1, $x2)}]]
    set d [place::i [expr {max($y1, $y2)}]]
    box ${a}i ${b}i ${c}i ${d}i
    paint $layer
}
proc place::hwire {layer y x1 x2 w} {
    set h [expr {$w / 2.0}]
    place::rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}
proc place::vwire {layer x y1 y2 w} {
    set h [expr {$w / 2.0}]
    place::rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}
proc place::sq {layer x y s} {
    set h [expr {$s / 2.0}]
    place::rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}
# li-metal1: mcon 0.17, li 0.17 (enclosure 0), metal1 0.29 (0.06 all round)
proc place::mcon {x y} {
    place::sq locali $x $y 0.17
    place::sq metal1 $x $y 0.29
    place::sq viali  $x $y 0.17
}
# metal1-metal2: via 0.15, m1/m2 enclosure 0.085 all round -> 0.32 squares
proc place::via1 {x y} {
    place::sq metal1 $x $y 0.32
    place::sq metal2 $x $y 0.32
    place::sq via1   $x $y 0.26
}
# metal2-metal3: via2 0.20, m2 0.085 / m3 0.065 all round
proc place::via2 {x y} {
    place::sq metal2 $x $y 0.37
    place::sq metal3 $x $y 0.37
    place::sq via2   $x $y 0.28
}

# N mcons along one side of a guard ring, evenly spread over the middle
# of the side; returns the metal1 rectangle that covers them.
proc place::ringtap {inst side {n 1}} {
    set r [place::term $inst ring_$side]
    lassign $r x0 y0 x1 y1
    set out {}
    for {set k 0} {$k < $n} {incr k} {
        set f [expr {($k + 1.0) / ($n + 1.0)}]
        if {$side eq "l" || $side eq "r"} {
            set x [place::cx $r]
            set y [expr {$y0 + $f * ($y1 - $y0)}]
        } else {
            set x [expr {$x0 + $f * ($x1 - $x0)}]
            set y [place::cy $r]
        }
        place::mcon $x $y
        lappend out [list $x $y]
    }
    return $out
}

# port label on LAYER covering RECT; ports are numbered in call order, the
# driver re-indexes them in the netlist's pin order afterwards.
proc place::pin {name layer r {use signal}} {
    units internal
    lassign [place::ilist $r] a b c d
    box ${a}i ${b}i ${c}i ${d}i
    label $name c $layer
    port make
    switch -- $use {
        power  { port use power;  port class inout }
        ground { port use ground; port class inout }
        default { port use signal; port class inout }
    }
}

# fault hooks: the driver's -fault NAME options land in ::signoff_faults
proc place::fault {name} {
    return [expr {[info exists ::signoff_faults] && ($name in $::signoff_faults)}]
}
