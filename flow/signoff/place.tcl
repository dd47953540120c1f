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
#        tap              outer rectangle of the guard-ring tap diffusion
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
#   place::netlabel NAME LAYER RECT         net name label (no port)
#
# Rows and channels (the routing scheme of bias, comp_a, comp_c and the slice core; see
# "channel routing" below):
#   place::make INST TYPE W L NF PARAMS     gencell a FET or resistor and park it off the origin
#   place::devices ROWS ?PARAMS?            make rows of devices -> {ROWINSTS CONN}
#   $place::ringed                          the usual gencell parameters (guard ring, locali only)
#   place::rowheight INSTS                  height of the bboxes of INSTS
#   place::stubs INSTS CONN DIR             terminal stubs {net x y inst term} (up|down|all)
#   place::halfnets STUBS                   nets of a stub list, first-seen order
#   place::channelnets ROWINSTS CONN        {lo hi} nets of every channel half
#   place::chanheight NTRACKS PITCH MARGIN MINH   height of a channel
#   place::chanheights HN PITCH MARGIN MINH       heights of all channels
#   place::stack CHANHEIGHTS ROWHEIGHTS ?Y? stack channels and rows -> {CHY ROWY YTOP}
#   place::tracky HN CHY MARGIN PITCH       metal3 track y per "k h net"
#   place::netsof KEYS / place::pinsfirst PINS NETS   net lists for the trunk order
#   place::trunkx NETS XIN PITCH ?WIDE?     metal2 trunk x per net (first net leftmost; WIDE: wider trunks)
#   place::widen DICTVAR KEY V              grow the {min max} interval of KEY by V
#   place::pack SEGS ?GAP?                  left-edge track packing -> {NTRACKS {key track}}
#   place::stub X YS YT W ?RING?            one terminal stub: (mcon) via1, metal2, via2
#   place::drawstubs ROWINSTS CONN TRACKY W EXTVAR ?OMIT?   every row's stubs to its tracks
#   place::drawtracks EXT TRACKY TRUNKX W TRUNKYVAR ?LAYER?  metal3 (or metal1) tracks (to their trunks)
#   place::trunks TRUNKY TRUNKX W PINS YBOT ?YTOP? ?PINLEN? ?WIDE?  metal2 trunks, pin labels
#   place::rowplan ROWINSTS CONN GAPS MINCH ?CHFIX?   plan channels, place the rows -> PLAN
#   place::rowroute PLAN PINS ?OMIT? ?PINLEN?         draw all the routing of a PLAN -> TRUNKX
#   $place::wires                           the channel geometry (pitch, widths, margin) in um
#
# Devices are drawn by magic::gencell with guard 1 and full_metal 1, the
# guard ring carrying only locali (viag* 0) so metal1 may cross it.
# Terminal geometry is read from the generated cell itself (its .mag is
# written into the current directory, which the driver sets to
# build/<block>/layout/), so placement follows any W/L/nf.

namespace eval place {
    # gencell parameters of every device of the project: own guard ring, full metal on the
    # stripes, no metal1 on the ring (viag* 0: the ring carries locali only, so metal1 may cross)
    variable ringed {guard 1 full_metal 1 viagb 0 viagt 0 viagl 0 viagr 0}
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
    # the ring's tap diffusion (its outer edge: tap-to-tap spacing between devices)
    set tap {}
    foreach ly {mvpsubdiff mvnsubdiff psubdiff nsubdiff mvpsubdiffcont mvnsubdiffcont psubdiffcont nsubdiffcont} {
        if {[dict exists $rects $ly]} { lappend tap {*}[dict get $rects $ly] }
    }
    if {[llength $tap]} { dict set terms tap [place::bboxof $tap] }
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

# net name label (no port) on LAYER covering RECT, so the extracted netlist keeps the name
proc place::netlabel {name layer r} {
    units internal
    lassign [place::ilist $r] a b c d
    box ${a}i ${b}i ${c}i ${d}i
    label $name c $layer
}

# ---------------------------------------------------------------- rows of devices
namespace eval place { variable nmade 0 }   ;# devices made so far (parking spots)

# gencell one device: a resistor (TYPE matching *res*) takes only L, a FET W, L and NF. It is
# moved off the origin at once: gencell reuses the cell of an identical device and refuses to
# drop a second instance exactly on top of the first. The caller places it afterwards.
proc place::make {inst type w l nf params} {
    variable nmade
    if {[string match -nocase *res* $type]} {
        place::device $inst $type [list l $l {*}$params]
    } else {
        place::device $inst $type [list w $w l $l nf $nf {*}$params]
    }
    place::moveto $inst [expr {-300.0 - 40.0 * [incr nmade]}] -300
    return $inst
}

# ROWS: one list per row of {inst type w l ?nf? {terminal net ...}} (nf left out = 1; terminals
# g, gt, gb, sd0 sd1 ..., ring). Makes every device (gencell PARAMS, default $place::ringed); returns {ROWINSTS CONN}: the instance names
# per row and the dict inst -> {terminal net ...}.
proc place::devices {rows {params ""}} {
    if {$params eq ""} { set params $place::ringed }
    set conn [dict create]
    set rowinsts {}
    foreach row $rows {
        set names {}
        foreach d $row {
            if {[llength $d] == 5} {
                lassign $d inst type w l c
                set nf 1
            } else {
                lassign $d inst type w l nf c
            }
            place::make $inst $type $w $l $nf $params
            dict set conn $inst $c
            lappend names $inst
        }
        lappend rowinsts $names
    }
    return [list $rowinsts $conn]
}

# height (um) spanned by the bboxes of a list of instances
proc place::rowheight {insts} {
    set top -1e9
    set bot 1e9
    foreach i $insts {
        lassign [place::bbox $i] a b c d
        set top [expr {max($top, $d)}]
        set bot [expr {min($bot, $b)}]
    }
    return [expr {$top - $bot}]
}

# ---------------------------------------------------------------- channel routing
# Devices stand in rows with a routing channel below each row (channel k below row k, channel
# nrows on top). Every terminal gets a via1 and a vertical metal2 stub into the channel next to
# its row: gates and resistor top ends (gt) up, source/drain, resistor bottom ends (gb) and ring
# taps down. A channel has a lower half (h 0: stubs up from row k-1) and an upper half (h 1: stubs
# down from row k); a net gets a metal3 track per channel half it needs, keyed "k h net". Tracks
# run left to the net's vertical metal2 trunk, left of the rows.

# terminal stubs of the instances INSTS, as {net x y inst term}. DIR up: gates (g, via over the
# first finger, between sd0 and sd1: a multi-finger device has one gate contact per finger and
# the merged g_top box may end close to a stripe) and resistor top ends (gt); DIR down:
# source/drain stripes, resistor bottom ends (gb) and ring taps (at the lower left corner of
# the ring: x of ring_l, y of ring_b); DIR all: both, in CONN order.
proc place::stubs {insts conn dir} {
    set up   [expr {$dir in {up all}}]
    set down [expr {$dir in {down all}}]
    set out {}
    foreach i $insts {
        dict for {t net} [dict get $conn $i] {
            if {$t eq "g"} {
                if {!$up} continue
                set x [expr {([lindex [place::term $i sd0] 2] + [lindex [place::term $i sd1] 0]) / 2.0}]
                set y [place::cy [place::term $i g_top]]
            } elseif {$t eq "gt" || $t eq "gb"} {
                if {!($t eq "gt" ? $up : $down)} continue
                set r [place::term $i [expr {$t eq "gt" ? "g_top" : "g_bot"}]]
                set x [place::cx $r]
                set y [place::cy $r]
            } elseif {$t eq "ring"} {
                if {!$down} continue
                set x [place::cx [place::term $i ring_l]]
                set y [place::cy [place::term $i ring_b]]
            } else {
                if {!$down} continue
                set r [place::term $i $t]
                set x [place::cx $r]
                set y [place::cy $r]
            }
            lappend out [list $net $x $y $i $t]
        }
    }
    return $out
}

# the nets of a stub list, in first-seen order
proc place::halfnets {stubs} {
    set n {}
    foreach s $stubs { if {[lindex $s 0] ni $n} { lappend n [lindex $s 0] } }
    return $n
}

# nets of every channel half: one {lo hi} per channel 0..nrows (lo: stubs up from the row below,
# hi: stubs down from the row above). Positions do not matter, so rows may be anywhere.
proc place::channelnets {rowinsts conn} {
    set nrows [llength $rowinsts]
    set hn {}
    for {set k 0} {$k <= $nrows} {incr k} {
        set lo {}
        set hi {}
        if {$k > 0}      { set lo [place::halfnets [place::stubs [lindex $rowinsts [expr {$k-1}]] $conn up]] }
        if {$k < $nrows} { set hi [place::halfnets [place::stubs [lindex $rowinsts $k] $conn down]] }
        lappend hn [list $lo $hi]
    }
    return $hn
}

# height of a channel with NTR metal3 tracks at PITCH: MARGIN above and below the outer tracks
# (keeps the stubs' vias clear of the ring edges) plus 0.4 um; at least MINH (the bbox gap the
# rows on either side need), MINH alone when there is no track
proc place::chanheight {ntr pitch margin minh} {
    if {$ntr == 0} { return $minh }
    return [expr {max($ntr * $pitch + 2*$margin - $pitch + 0.4, $minh)}]
}

# heights of the channels whose half nets are HN (from place::channelnets), one track per net
# and half; MINH is one value for every channel or a list with one value per channel
proc place::chanheights {hn pitch margin minh} {
    set chh {}
    set k 0
    foreach h $hn {
        lassign $h lo hi
        set m [expr {[llength $minh] > 1 ? [lindex $minh $k] : $minh}]
        lappend chh [place::chanheight [expr {[llength $lo] + [llength $hi]}] $pitch $margin $m]
        incr k
    }
    return $chh
}

# stack channel 0, row 0, channel 1, ..., row n-1, channel n upwards from Y. CHH: channel
# heights (n+1), HEIGHTS: row heights (n). Returns {CHY ROWY YTOP}: the bottom y of every channel
# and every row, and the top of the last channel.
proc place::stack {chh heights {y 0.0}} {
    set nrows [llength $heights]
    set chy {}
    set rowy {}
    for {set k 0} {$k <= $nrows} {incr k} {
        lappend chy $y
        set y [expr {$y + [lindex $chh $k]}]
        if {$k < $nrows} {
            lappend rowy $y
            set y [expr {$y + [lindex $heights $k]}]
        }
    }
    return [list $chy $rowy $y]
}

# metal3 track y per "k h net": in channel k the lower-half nets, then the upper-half nets, at
# PITCH from MARGIN above the channel bottom
proc place::tracky {hn chy margin pitch} {
    set tracky [dict create]
    for {set k 0} {$k < [llength $hn]} {incr k} {
        lassign [lindex $hn $k] lo hi
        set yy [expr {[lindex $chy $k] + $margin}]
        foreach net $lo { dict set tracky "$k 0 $net" $yy; set yy [expr {$yy + $pitch}] }
        foreach net $hi { dict set tracky "$k 1 $net" $yy; set yy [expr {$yy + $pitch}] }
    }
    return $tracky
}

# the distinct nets (last word) of a list of keys such as "k h net", first-seen order
proc place::netsof {keys} {
    set nets {}
    foreach key $keys { set n [lindex $key end]; if {$n ni $nets} { lappend nets $n } }
    return $nets
}

# NETS reordered: the PINS among them first (in PINS order), then the others
proc place::pinsfirst {pins nets} {
    set order {}
    foreach n $pins { if {$n in $nets} { lappend order $n } }
    foreach n $nets { if {$n ni $order} { lappend order $n } }
    return $order
}

# x of one vertical metal2 trunk per net, right to left from XIN at PITCH: the last net of NETS
# is nearest the rows, the first one leftmost (outer edge, where the pins go)
# WIDE: net -> extra width (um) of a trunk drawn wider than the others (supply trunks sized for their
# current, place::trunks); its neighbours move away by half the extra width each side
proc place::trunkx {nets xin pitch {wide {}}} {
    set trunkx [dict create]
    set tx $xin
    set prev ""
    foreach n [lreverse $nets] {
        if {$prev ne ""} {
            set e 0.0
            foreach m [list $n $prev] { if {[dict exists $wide $m]} { set e [expr {$e + [dict get $wide $m] / 2.0}] } }
            set tx [expr {$tx - $pitch - $e}]
        }
        dict set trunkx $n $tx
        set prev $n
    }
    return $trunkx
}

# grow the interval {min max} stored under KEY in the dict variable DICTVAR so it covers V
proc place::widen {dvar key v} {
    upvar 1 $dvar d
    if {[dict exists $d $key]} {
        lassign [dict get $d $key] a b
        dict set d $key [list [expr {min($a, $v)}] [expr {max($b, $v)}]]
    } else {
        dict set d $key [list $v $v]
    }
}

# left-edge track packing: SEGS = {key left right}; a segment goes to the lowest track whose last
# segment ends more than GAP before it starts. Returns {ntracks {key track ...}}
proc place::pack {segs {gap 1.0}} {
    set ends {}
    set out [dict create]
    foreach s [lsort -real -index 1 $segs] {
        lassign $s key l r
        set t 0
        while {$t < [llength $ends] && [lindex $ends $t] + $gap > $l} { incr t }
        if {$t == [llength $ends]} { lappend ends $r } else { lset ends $t $r }
        dict set out $key $t
    }
    return [list [llength $ends] $out]
}

# one terminal stub: via1 at the terminal (X,YS), metal2 of width W to the track at YT, via2 on
# the track; RING 1 adds the li-metal1 contact a guard-ring terminal (locali only) needs
proc place::stub {x ys yt w {ring 0}} {
    if {$ring} { place::mcon $x $ys }
    place::via1 $x $ys
    place::vwire metal2 $x $ys $yt $w
    place::via2 $x $yt
}

# draw the stubs of every row into their channel half's track (TRACKY "k h net" -> y), metal2
# width W, and widen EXTVAR ("k h net" -> {xmin xmax} of the track's stubs). Stubs whose
# "inst term" is in OMIT are not drawn (stubs routed elsewhere); they are returned
# as a list of {key stub}.
proc place::drawstubs {rowinsts conn tracky w extvar {omit {}}} {
    upvar 1 $extvar ext
    set left {}
    for {set r 0} {$r < [llength $rowinsts]} {incr r} {
        foreach dir {up down} {
            set key [expr {$dir eq "up" ? "[expr {$r + 1}] 0" : "$r 1"}]
            foreach s [place::stubs [lindex $rowinsts $r] $conn $dir] {
                lassign $s net x ys inst t
                if {"$inst $t" in $omit} { lappend left [list $key $s]; continue }
                place::stub $x $ys [dict get $tracky "$key $net"] $w [expr {$t eq "ring"}]
                place::widen ext "$key $net" $x
            }
        }
    }
    return $left
}

# tracks of width W on LAYER (metal3, or metal1 where metal3 is taken, e.g. by a MIM capacitor's
# bottom plate): for every key of TRACKY (key -> y, net = last word of the key) that has stubs (EXT
# key -> {xmin xmax}), a track over its stubs; a net with a trunk (TRUNKX, metal2) gets its track run
# left to the trunk with a via (via2 from metal3, via1 from metal1), and the trunk's y span widened
# in TRUNKYVAR
proc place::drawtracks {ext tracky trunkx w trunkyvar {layer metal3}} {
    upvar 1 $trunkyvar trunky
    set via [dict get {metal3 place::via2 metal1 place::via1} $layer]
    dict for {key y} $tracky {
        if {![dict exists $ext $key]} continue
        set net [lindex $key end]
        lassign [dict get $ext $key] a b
        if {[dict exists $trunkx $net]} {
            set a [dict get $trunkx $net]
            $via $a $y
            place::widen trunky $net $y
        }
        place::hwire $layer $y $a $b $w
    }
}

# vertical metal2 trunks of width W (plus WIDE: net -> extra width) over each net's track span (TRUNKY net -> {ylo yhi}), ending
# 0.185 um past the outer tracks (via2 enclosure). Trunks of PINS start at YBOT and, when YTOP is
# given, run up to YTOP (easy to reach); their port label (use ground for vss, power for vdd)
# covers the whole trunk, or only its bottom PINLEN um when PINLEN is given (a label over a long
# trunk can make extresist split the pin node: negative caps). Returns net -> drawn rectangle.
proc place::trunks {trunky trunkx w0 pins ybot {ytop ""} {pinlen ""} {wide {}}} {
    set rects [dict create]
    dict for {net span} $trunky {
        lassign $span lo hi
        set xt [dict get $trunkx $net]
        set w [expr {$w0 + ([dict exists $wide $net] ? [dict get $wide $net] : 0.0)}]
        if {$net in $pins} {
            set lo $ybot
            if {$ytop ne ""} { set hi $ytop }
        }
        set r [list [expr {$xt - $w/2}] [expr {$lo - 0.185}] [expr {$xt + $w/2}] [expr {$hi + 0.185}]]
        place::rect metal2 {*}$r
        dict set rects $net $r
        if {$net in $pins} {
            set use [expr {$net eq "vss" ? "ground" : ($net eq "vdd" ? "power" : "signal")}]
            if {$pinlen eq ""} {
                set lr [list [lindex $r 0] $lo [lindex $r 2] $hi]
            } else {
                set lr [list [lindex $r 0] [lindex $r 1] [lindex $r 2] [expr {[lindex $r 1] + $pinlen}]]
            }
            place::pin $net metal2 $lr $use
        }
    }
    return $rects
}

# ---------------------------------------------------------------- whole channel router
# the channel geometry (um) of bias, comp_a, comp_c and the slice core
namespace eval place {
    variable wires [dict create \
        pitch  0.8 \
        m2w    0.2 \
        m3w    0.3 \
        tw     0.3 \
        tpitch 0.8 \
        margin 0.9 ]
    # pitch: metal3 track pitch; m2w: metal2 stub width; m3w: metal3 track width;
    # tw: metal2 trunk width; tpitch: trunk pitch; margin: channel edge to its first track
}

# plan the channels of the rows ROWINSTS (CONN: inst -> {terminal net}) and place the rows, left
# ends at x = 0, row k with a bbox gap of GAPS(k) between its devices. MINCH: minimum channel
# height (one value or one per channel); CHFIX: dict channel -> height that overrides the plan.
# Returns PLAN, a dict: rowinsts conn gaps hn (nets per channel half), chy
# (channel bottoms), rowy (row bottoms).
proc place::rowplan {rowinsts conn gaps minch {chfix {}}} {
    variable wires
    # first pass: rows at y = 0 to learn their heights
    set heights {}
    foreach names $rowinsts gap $gaps {
        place::row $names 0.0 0 $gap
        lappend heights [place::rowheight $names]
    }
    set hn [place::channelnets $rowinsts $conn]
    set chh [place::chanheights $hn [dict get $wires pitch] [dict get $wires margin] $minch]
    dict for {k h} $chfix { lset chh $k $h }
    lassign [place::stack $chh $heights] chy rowy
    foreach names $rowinsts gap $gaps ry $rowy {
        place::row $names 0.0 $ry $gap
    }
    return [dict create rowinsts $rowinsts conn $conn gaps $gaps hn $hn chy $chy rowy $rowy]
}

# draw the routing of a PLAN: a metal3 track per net and channel half, the terminal stubs
# (those whose "inst term" is in OMIT left out), one metal2 trunk per net left of the rows
# (PINS first, leftmost) with the tracks run to it. Pin trunks span the cell height; their port
# label covers the whole trunk, or its bottom PINLEN um. Returns the trunk x per net.
proc place::rowroute {plan pins {omit {}} {pinlen ""}} {
    variable wires
    set geo $wires
    dict with geo {}     ;# pitch m2w m3w tw tpitch margin
    dict with plan {}    ;# rowinsts conn hn chy
    set tracky [place::tracky $hn $chy $margin $pitch]
    set trunkx [place::trunkx [place::pinsfirst $pins [place::netsof [dict keys $tracky]]] -1.0 $tpitch]
    set extent [dict create]
    place::drawstubs $rowinsts $conn $tracky $m2w extent $omit
    set trunky [dict create]
    place::drawtracks $extent $tracky $trunkx $m3w trunky
    set cb [place::cellbbox]
    place::trunks $trunky $trunkx $tw $pins [expr {[lindex $chy 0] + 0.3}] [expr {[lindex $cb 3] - 0.3}] $pinlen
    return $trunkx
}

# a file of a sibling block (blocks/<cell>/<name>) of the block whose folder is DIR: next to DIR, else
# searched upwards from the build directory (scratch copies of a block live elsewhere); the layouts
# that place other blocks' cells (slice, transceiver) source those blocks' layout scripts through it
proc place::blockfile {dir cell name} {
    set f [file join [file dirname $dir] $cell $name]
    if {[file exists $f]} { return $f }
    set d [pwd]
    while {[file dirname $d] ne $d} {
        set f [file join $d blocks $cell $name]
        if {[file exists $f]} { return $f }
        set d [file dirname $d]
    }
    error "cannot find blocks/$cell/$name"
}
