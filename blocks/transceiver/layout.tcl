# transceiver layout -- one bus node (issue 24) laid out whole: the transmitter, the regulator with
# its bandgap and the receiver slice (which holds the bias block) placed as real subcells and wired
# in the top cell. Run by the sign-off driver:  tclsh flow/signoff/signoff.tcl layout transceiver
#
# Hierarchy: tx, regulator, bandgap and slice are made here by sourcing their own
# blocks/<cell>/layout.tcl, as the slice makes its bias and comp_a cells, so the
# transceiver always follows their current layout. The top cell has no device of its own.
#
# Floorplan (y up; the regulator mirrored left-right so that its vbg / vsns pins face the bandgap):
#
#        vdd pin (on the tx's vdd bus)      bm pin  rdata ridle pins
#   +------------------------------------+ +----+ +--+ +-------------------------------------+
#   |bp|              tx                 |=|bm  | |G2| |                                     |
#   |  |  (bp / bm output columns at its |=|strap |  | |           slice                     |
#   |pin  left / right edge)             | |(m4) | |  | |                                     |
#   |  |                                 | +----+ |  | +-------------------------------------+
#   +--+---- tx's vss bus (metal4) -------+== vss bus extension ==  slice pins drop below it
#   vss pin   channel C: txd txen lpreq (pins at the left edge), bp to the slice, vref / vout,
#             the Kelvin sense, the metal5 vdd rail
#   +-----------------------+ G1 +-------------------------------+
#   |  regulator (mirrored) |vss | bandgap                       |
#   |  vout neck up to vref |strap (trunks vss vdd vbg on its   |
#   +-----------------------+(m4)| left edge)                    |
#   bottom channel: vbg (regulator <-> bandgap), the bandgap's vss tap
#
# Supplies: the tx's own 12 um metal4 buses carry its ~46 mA; the vdd pin sits on its vdd bus at the
# top edge (where the tx's own pin is), the vss pin on its vss bus at the left edge with a 10 um
# metal5 strap over the bus in parallel (both pins 12 um wide: 81.6 mA at the kit's 6.8 mA/um). The other blocks draw a few mA at most: vdd reaches them through metal5
# (via4 array on the tx's vdd bus, a 4 um strap down the gap G2 right of the bm strap, a 4 um rail
# in channel C; via4 arrays onto the regulator's vdd bus, via stacks onto the slice's and the
# bandgap's vdd trunks); vss through the tx's vss bus, extended right in metal4 to the slice, and a
# 4 um metal4 strap down the gap G1 to the regulator's vss bus and the bandgap's vss trunk.
# bp / bm: the tx's 8 um output columns (metal3 + metal4) are the pins' metal: bp at the left edge
# directly, bm by a 10 um metal4 strap from the column up to the top edge (68 mA at 6.8 mA/um). The
# slice's bp / bm inputs take thin wires from them (no current).
# vref: the regulator's vout neck (metal4) runs up into channel C and, as a 4 um metal4 band, to a
# via stack under the tx's vref pin (force); the regulator's vsns is a separate thin wire tapped on
# the vref line nearer the tx's pin (Kelvin sense). vbg stays in the bottom channel, away from the
# tx (the whole height of the bottom row between them and the tx's output stage).
# No coordinate is tied to one W/L: every position comes from the subcells' bounding boxes and port
# labels (read after each subcell's own script has drawn it).
#
# The tests plant layout faults by patching a scratch copy of this script or of a subcell's
# (tests/cases/faults/transceiver-*.patch); nothing here draws a fault.
# signal pin directions for the LEF (the sign-off driver sets them on the ports; supplies: use power/ground)
set ::pin_direction(transceiver) {txd input txen input lpreq input rdata output ridle output bp output bm output}

namespace eval trx {
    variable dir [file dirname [file normalize [info script]]]
    variable sub      ;# sub(cell) -> {bbox(um) {port rect(um) ...}}
    variable inst     ;# inst(name) -> {cell X Y flip}
    array set sub {}
    array set inst {}
}

# draw a subcell by sourcing its own layout script, then read
# its bbox and its port label rectangles (um, cell coordinates)
proc trx::subcell {cell} {
    variable sub
    set rc [catch {uplevel #0 [list source [place::blockfile $trx::dir $cell layout.tcl]]} err]
    if {$rc} { error "transceiver: layout of $cell failed: $err" }
    load $cell
    units internal
    select top cell
    set bb [place::ulist [box values]]
    select clear
    set pins [dict create]
    set k 0
    for {set p [port first]} {$p ne "" && $p >= 0} {set p [port $p next]} {
        set n [port $p name]
        box 0 0 0 0
        findlabel $n
        units internal
        dict set pins $n [place::ulist [box values]]
        if {[incr k] > 100} break
    }
    set sub($cell) [list $bb $pins]
}

proc trx::cw {cell} { variable sub; lassign [lindex $sub($cell) 0] a b c d; return [expr {$c - $a}] }
proc trx::ch {cell} { variable sub; lassign [lindex $sub($cell) 0] a b c d; return [expr {$d - $b}] }

# place instance NAME of CELL with its bbox's lower-left at X,Y (um); FLIP 1: mirrored left-right
proc trx::place_at {name cell x y {flip 0}} {
    variable inst
    units internal
    box [place::i $x]i [place::i $y]i [place::i $x]i [place::i $y]i
    getcell $cell
    identify $name
    if {$flip} { select clear; select cell $name; sideways }
    select clear
    place::moveto $name $x $y
    set inst($name) [list $cell $x $y $flip]
}

# a rectangle R of instance NAME's cell, in top-cell coordinates
proc trx::tr {name r} {
    variable inst
    variable sub
    lassign $inst($name) cell x y flip
    lassign [lindex $sub($cell) 0] bx0 by0 bx1 by1
    lassign $r a b c d
    if {$flip} {
        return [list [expr {$x + $bx1 - $c}] [expr {$y + $b - $by0}] [expr {$x + $bx1 - $a}] [expr {$y + $d - $by0}]]
    }
    return [list [expr {$x + $a - $bx0}] [expr {$y + $b - $by0}] [expr {$x + $c - $bx0}] [expr {$y + $d - $by0}]]
}
proc trx::pt {name p} {
    variable inst
    variable sub
    return [trx::tr $name [dict get [lindex $sub([lindex $inst($name) 0]) 1] $p]]
}
proc trx::bb {name} { return [place::bbox $name] }

# contact arrays: the region X0 Y0 X1 Y1 gets both metals, the cut layer inset so that the
# enclosures hold (via2: m2 0.085 / m3 0.065 around 0.2 cuts; via3: m3 0.06 / m4 0.065; via4: m4
# 0.19 / m5 0.31 around 0.8 cuts; Magic draws a contact with its own border and cuts the array)
proc trx::cuts {v x0 y0 x1 y1} {
    set lm [dict get {via2 {metal2 metal3 0.06} via3 {metal3 metal4 0.06} via4 {metal4 metal5 0.13}} $v]
    lassign $lm lo hi in
    place::rect $lo $x0 $y0 $x1 $y1
    place::rect $hi $x0 $y0 $x1 $y1
    place::rect $v [expr {$x0 + $in}] [expr {$y0 + $in}] [expr {$x1 - $in}] [expr {$y1 - $in}]
}
# one via2 (metal2-metal3) centred on X Y
proc trx::v2 {x y} { place::via2 $x $y }
# a via stack centred on X Y from metal2 up to metal5 (W x H um per level; via4 needs 1.6 um)
proc trx::stack {x y w h {top metal5}} {
    set hw [expr {$w / 2.0}]; set hh [expr {$h / 2.0}]
    trx::cuts via2 [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
    trx::cuts via3 [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
    if {$top eq "metal5"} {
        set hw [expr {max($hw, 0.9)}]; set hh [expr {max($hh, 0.9)}]
        trx::cuts via4 [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
    }
}

proc trx::build {} {
    variable sub
    # ------------------------------------------------------------ subcells (their own scripts)
    trx::subcell tx
    trx::subcell regulator
    trx::subcell bandgap
    trx::subcell slice

    place::start transceiver

    # ------------------------------------------------------------ floorplan (um)
    set ml   2.0     ;# left margin: the thin bp wire runs down it, outside the tx
    set hb   5.5     ;# bottom channel: vbg and the bandgap's vss tap
    set g1   8.0     ;# gap regulator | bandgap: vss strap (metal4) and the sense wire
    set hc  13.0     ;# channel C between the bottom row and the tx
    set wbm 10.0     ;# bm strap width (metal4)
    set g2   5.0     ;# gap bm strap | slice: vdd strap (metal5), bm / rdata / ridle wires
    set wv5  4.0     ;# metal5 vdd strap / rail width
    set wss  4.0     ;# metal4 vss strap width (G1)

    set hbg [trx::ch bandgap]
    set hre [trx::ch regulator]
    set hrow [expr {max($hbg, $hre)}]
    set yt  [expr {$hb + $hrow}]           ;# top of the bottom row
    set ytx [expr {$yt + $hc}]             ;# bottom of the tx
    set xre 0.0
    set xbg [expr {$xre + [trx::cw regulator] + $g1}]
    trx::place_at Xreg regulator $xre [expr {$yt - $hre}] 1
    trx::place_at Xbg bandgap $xbg [expr {$yt - $hbg}]
    trx::place_at Xtx tx $ml $ytx
    set txb [trx::bb Xtx]
    lassign $txb tx0 - tx1 ytop
    # bm strap right of the tx, then G2, then the slice (its bottom above the vss bus extension)
    set bms0 [expr {$tx1 + 1.0}]
    set bms1 [expr {$bms0 + $wbm}]
    set xsl [expr {$bms1 + $g2}]
    set vssb [trx::pt Xtx vss]           ;# the tx's vss bus band (its label spans the bus height)
    lassign $vssb - vb0 - vb1
    set ysl [expr {$vb1 + 2.0}]
    trx::place_at Xrx slice $xsl $ysl

    # ------------------------------------------------------------ vss
    # pin: the tx's vss bus at the left edge (12 um high, 12 um of it). The tx's own pin sat at the
    # bus's middle; from the edge, a metal5 strap over the bus (via4 arrays over its left and right
    # eighths, clear of the source columns' via3 stacks) carries the far half's current in parallel
    set hvb [expr {$vb1 - $vb0}]
    place::rect metal4 0 $vb0 [expr {$ml + $hvb}] $vb1
    set wtx [expr {$tx1 - $tx0}]
    trx::cuts via4 [expr {$tx0 + 1.0}] [expr {$vb0 + 1.0}] [expr {$tx0 + 0.12 * $wtx}] [expr {$vb1 - 1.0}]
    trx::cuts via4 [expr {$tx1 - 0.12 * $wtx}] [expr {$vb0 + 1.0}] [expr {$tx1 - 1.0}] [expr {$vb1 - 1.0}]
    place::rect metal5 [expr {$tx0 + 1.0}] [expr {$vb0 + 1.0}] [expr {$tx1 - 1.0}] [expr {$vb1 - 1.0}]
    # extension right to the slice's vss stub, with a via stack down to it
    set svss [trx::pt Xrx vss]
    place::rect metal4 [expr {$tx1 - 0.5}] $vb0 [expr {[lindex $svss 2] + 1.0}] $vb1
    set xs [place::cx $svss]
    set ys [expr {($vb0 + $vb1) / 2.0}]
    place::rect metal2 [lindex $svss 0] $ys [lindex $svss 2] [lindex $svss 1]
    trx::stack $xs $ys [expr {[place::width $svss]}] 2.0 metal4
    # G1 strap: from the tx's vss bus down to the bottom channel, a jog into the regulator's vss bus
    set rb [trx::bb Xreg]
    set bgb [trx::bb Xbg]
    set rvss [trx::pt Xreg vss]
    set s0 [expr {[lindex $rb 2] + 0.8}]
    set s1 [expr {$s0 + $wss}]
    set ybot [expr {$hb - 5.0}]
    place::rect metal4 $s0 $ybot $s1 [expr {$vb0 + 0.5}]
    place::rect metal4 [expr {[lindex $rb 2] - 0.5}] [lindex $rvss 1] $s1 [lindex $rvss 3]
    # the bandgap's vss trunk: down below the bandgap, metal3 left under the strap, via3
    set bvss [trx::pt Xbg vss]
    set bx [place::cx $bvss]
    set yv [expr {$hb - 3.5}]
    place::rect metal2 [lindex $bvss 0] [expr {$yv - 0.2}] [lindex $bvss 2] [expr {[lindex $bgb 1] + 0.3}]
    trx::v2 $bx $yv
    place::hwire metal3 $yv [expr {($s0 + $s1) / 2.0}] $bx 0.4
    set xc [expr {($s0 + $s1) / 2.0}]
    place::sq metal3 $xc $yv 0.5
    place::sq via3 $xc $yv 0.32

    # ------------------------------------------------------------ vbg (bottom channel)
    set rvbg [trx::pt Xreg vbg]
    set bvbg [trx::pt Xbg vbg]
    set yg [expr {$hb - 1.2}]
    set xr [place::cx $rvbg]
    set xb [place::cx $bvbg]
    place::rect metal2 [lindex $rvbg 0] [expr {$yg - 0.2}] [lindex $rvbg 2] [expr {[lindex $rvbg 1] + 0.3}]
    place::rect metal2 [lindex $bvbg 0] [expr {$yg - 0.2}] [lindex $bvbg 2] [expr {[lindex $bgb 1] + 0.3}]
    trx::v2 $xr $yg
    trx::v2 $xb $yg
    place::hwire metal3 $yg $xr $xb 0.4

    # ------------------------------------------------------------ vref: force (vout) and sense (vsns)
    set vout [trx::pt Xreg vout]
    set vref [trx::pt Xtx vref]
    set xv [place::cx $vref]
    set yf [expr {$yt + 3.5}]              ;# force junction
    set ysn [expr {$yt + 8.5}]             ;# sense tap (nearer the tx's pin)
    # vref pin stub down into channel C: 1 um wide below the tx (the tx's 0.3 um trunk stops at its
    # edge; nothing of the tx's metal2 but the four pin trunks reaches its bottom edge), 0.3 um where
    # it overlaps the trunk
    place::rect metal2 [lindex $vref 0] [expr {$yf - 0.5}] [lindex $vref 2] [expr {[lindex $vref 1] + 0.3}]
    place::rect metal2 [lindex $vref 0] [expr {$yf - 0.5}] [expr {[lindex $vref 0] + 1.0}] [lindex $vref 1]
    # the vout neck up into C, a 4 um metal4 band to the stack under vref
    lassign $vout n0 - n1 -
    place::rect metal4 $n0 [expr {[lindex $vout 3] - 0.5}] $n1 [expr {$yf + 2.0}]
    place::rect metal4 [expr {$xv - 1.0}] [expr {$yf - 2.0}] $n1 [expr {$yf + 2.0}]
    trx::stack $xv $yf 1.0 2.0 metal4
    # sense: tap on the vref stub, metal3 right to G1, metal2 down G1, metal3 to the vsns stub
    set rvsns [trx::pt Xreg vsns]
    set xsn [expr {$s1 + 1.0}]
    set ysb [expr {[lindex $rb 1] - 2.0}]
    trx::v2 $xv $ysn
    place::hwire metal3 $ysn $xv $xsn 0.3
    trx::v2 $xsn $ysn
    place::vwire metal2 $xsn $ysb $ysn 0.3
    trx::v2 $xsn $ysb
    place::hwire metal3 $ysb [place::cx $rvsns] $xsn 0.3
    place::rect metal2 [lindex $rvsns 0] [expr {$ysb - 0.2}] [lindex $rvsns 2] [expr {[lindex $rvsns 1] + 0.3}]
    trx::v2 [place::cx $rvsns] $ysb

    # ------------------------------------------------------------ tx inputs: pins at the left edge
    set k 0
    foreach p {txd txen lpreq} {
        set r [trx::pt Xtx $p]
        set y [expr {$ytx - 1.2 - 0.8 * $k}]
        set x [place::cx $r]
        place::rect metal2 [lindex $r 0] [expr {$y - 0.2}] [lindex $r 2] [expr {[lindex $r 1] + 0.3}]
        trx::v2 $x $y
        place::hwire metal3 $y 0 $x 0.3
        place::pin $p metal3 [list 0 [expr {$y - 0.15}] 1.0 [expr {$y + 0.15}]]
        incr k
    }

    # ------------------------------------------------------------ bp: pin on the tx's column, thin wire to the slice
    set bpc [trx::pt Xtx bp]
    lassign $bpc - c0 - c1
    place::rect metal4 0 $c0 [lindex $bpc 2] $c1     ;# the pin's metal: the column itself, 10 um wide
    set xw 0.6
    set yw [expr {$c0 + 1.5}]
    place::sq metal4 $xw $yw 0.5
    place::sq via3 $xw $yw 0.32
    place::sq metal3 $xw $yw 0.5
    trx::v2 $xw $yw
    set ybp [expr {$yt + 7.5}]
    place::vwire metal2 $xw $ybp $yw 0.3
    trx::v2 $xw $ybp
    set sbp [trx::pt Xrx bp]
    set xsbp [place::cx $sbp]
    place::hwire metal3 $ybp $xw $xsbp 0.3
    place::rect metal2 [lindex $sbp 0] [expr {$ybp - 0.2}] [lindex $sbp 2] [expr {[lindex $sbp 1] + 0.3}]
    trx::v2 $xsbp $ybp
    place::pin bp metal4 [list 0 $c0 [lindex $bpc 2] $c1]

    # ------------------------------------------------------------ bm: strap from the column to the top edge
    set bmc [trx::pt Xtx bm]
    lassign $bmc - d0 - d1
    place::rect metal4 [expr {[lindex $bmc 2] - 0.5}] [expr {$d1 - $wbm}] $bms1 $d1
    place::rect metal4 $bms0 [expr {$d1 - $wbm}] $bms1 $ytop
    place::pin bm metal4 [list $bms0 [expr {$ytop - 2.0}] $bms1 $ytop]
    # thin wires in G2 (x: bm, ridle, rdata) and below the slice
    set xg [list [expr {$bms1 + 0.8}] [expr {$bms1 + 1.8}] [expr {$bms1 + 2.8}]]
    set ybm [expr {$d1 - $wbm / 2.0}]
    lassign $xg xbm xri xrd
    place::sq metal4 [expr {$bms1 - 0.5}] $ybm 0.5
    place::sq via3 [expr {$bms1 - 0.5}] $ybm 0.32
    place::sq metal3 [expr {$bms1 - 0.5}] $ybm 0.5
    place::hwire metal3 $ybm [expr {$bms1 - 0.5}] $xbm 0.3
    trx::v2 $xbm $ybm
    set k 0
    foreach p {bm ridle rdata} x $xg {
        set r [trx::pt Xrx $p]
        set y [expr {$ysl - 1.0 - 0.8 * $k}]
        place::rect metal2 [lindex $r 0] [expr {$y - 0.2}] [lindex $r 2] [expr {[lindex $r 1] + 0.3}]
        trx::v2 [place::cx $r] $y
        trx::v2 $x $y
        place::hwire metal3 $y $x [place::cx $r] 0.3
        if {$p eq "bm"} {
            place::vwire metal2 $x $y $ybm 0.3
        } else {
            place::vwire metal2 $x $y $ytop 0.4
            place::pin $p metal2 [list [expr {$x - 0.2}] [expr {$ytop - 1.0}] [expr {$x + 0.2}] $ytop]
        }
        incr k
    }

    # ------------------------------------------------------------ vdd
    # pin: the tx's vdd bus at the top edge, where the tx's own vdd pin is (12 x 12 um, the middle
    # of the bus: its source columns draw from both sides)
    set vddb [trx::pt Xtx vdd]
    lassign $vddb - u0 - u1
    place::rect metal4 {*}$vddb
    # metal5: via4 array on the bus's right end, over the bm strap into G2, down G2, rail in C
    set v50 [expr {$bms1 + 0.5}]
    set v51 [expr {$v50 + $wv5}]
    set xa [expr {$tx1 - 0.25 * ($tx1 - $tx0) / 2.0}]
    trx::cuts via4 $xa [expr {$u0 + 1.0}] [expr {$tx1 - 1.0}] [expr {$u1 - 2.5}]
    place::rect metal5 $xa [expr {$u0 + 1.0}] $v51 [expr {$u1 - 2.5}]
    set yr0 [expr {$yt + 1.0}]
    set yr1 [expr {$yr0 + $wv5}]
    place::rect metal5 $v50 $yr0 $v51 [expr {$u1 - 2.5}]
    set svdd [trx::pt Xrx vdd]
    set rvdd [trx::pt Xreg vdd]
    set xl [expr {[lindex $rb 2] - 0.25 * [place::width $rb]}]
    place::rect metal5 $xl $yr0 [expr {[lindex $svdd 2] + 1.0}] $yr1
    # the regulator's vdd bus (mirrored: it ends at the regulator's right edge)
    lassign $rvdd a b c d
    set xq0 [expr {$a - 1.0}]
    set xq1 [expr {[lindex $rb 2] - 4.0}]
    place::rect metal5 $xq0 [expr {$b - 0.3}] $xq1 $yr1
    trx::cuts via4 $xq0 [expr {$b + 0.2}] $xq1 [expr {$d - 0.2}]
    # the slice's vdd stub: down to the rail
    set xsv [place::cx $svdd]
    set yrm [expr {($yr0 + $yr1) / 2.0}]
    place::rect metal2 [lindex $svdd 0] $yrm [lindex $svdd 2] [lindex $svdd 1]
    trx::stack $xsv $yrm [place::width $svdd] 1.8
    # the bandgap's vdd trunk: up from its top end into C, stack to the rail
    set bvdd [trx::pt Xbg vdd]
    set xbv [place::cx $bvdd]
    place::rect metal2 [lindex $bvdd 0] [expr {[lindex $bgb 3] - 0.4}] [lindex $bvdd 2] $yrm
    trx::stack $xbv $yrm 1.0 1.8

    place::pin vdd metal4 $vddb power
    place::pin vss metal4 [list 0 $vb0 [expr {$ml + $hvb}] $vb1] ground
    select clear
}

trx::build
