# sample_inv layout -- 3.3 V inverter drawn with the soslice placement helpers.
# Run by the sign-off driver:  tclsh flow/signoff/signoff.tcl layout sample_inv
# (the driver sources flow/signoff/place.tcl and cd's into build/<block>/layout).
# No coordinate below is tied to one W/L: everything is derived from the
# generated devices' bounding boxes and terminal rectangles.
# The tests plant layout faults by patching a scratch copy of this script
# (tests/cases/faults/sample_inv-*.patch); nothing here draws a fault.
# signal pin directions for the LEF (the sign-off driver sets them on the ports; supplies: use power/ground)
set ::pin_direction(sample_inv) {in input out output}

set wn 1
set wp 2
set ln 0.5
set lp 0.5

# row gap between the nfet p-tap ring and the pfet n-well (um); the HV
# rule n-well to MV p-tap must hold, DRC proves it.
set gap 0.60

set dev [list nf 1 {*}$place::ringed]
place::start sample_inv
place::device XMN sky130_fd_pr__nfet_g5v0d10v5 [list w $wn l $ln {*}$dev]
place::device XMP sky130_fd_pr__pfet_g5v0d10v5 [list w $wp l $lp {*}$dev]

# ---- placement: nfet at origin, pfet above it, gate centres aligned
place::moveto XMN 0 0
set bn [place::bbox XMN]
set bp [place::bbox XMP]
set dx [expr {[place::cx [place::term XMN g_top]] - [place::cx [place::term XMP g_bot]]}]
place::moveto XMP [expr {[lindex $bp 0] + $dx}] \
                  [expr {[lindex $bn 3] + $gap}]

set m1w 0.30   ;# signal metal width
set rw  0.48   ;# rail width

# ---- gate: metal1 from nfet top gate contact to pfet bottom gate contact
set gn [place::term XMN g_top]
set gp [place::term XMP g_bot]
set xg [place::cx $gn]
place::vwire metal1 $xg [lindex $gn 1] [lindex $gp 3] $m1w
# the input pin on metal2, 0.7 um left of the gate strap (issue 18: a metal1 pin on the strap sat
# 0.1 um from the output's metal2, so no via1 could land on it and a router never reached it):
# a metal1 jog at the strap's middle, via1, a 1.2 um metal2 pad
set yin [expr {([lindex $gn 3] + [lindex $gp 1]) / 2.0}]
set xin [expr {$xg - 0.70}]
place::hwire metal1 $yin [expr {$xin - 0.15}] $xg $m1w
place::via1 $xin $yin
place::vwire metal2 $xin [expr {$yin - 0.6}] [expr {$yin + 0.6}] $m1w
set inrect [list [expr {$xin - $m1w/2}] [expr {$yin - 0.6}] [expr {$xin + $m1w/2}] [expr {$yin + 0.6}]]

# ---- drains: via1 on each drain stripe, metal2 strap between them
set dn [place::term XMN d]
set dp [place::term XMP d]
place::via1 [place::cx $dn] [place::cy $dn]
place::via1 [place::cx $dp] [place::cy $dp]
set xo [place::cx $dn]
place::vwire metal2 $xo [place::cy $dn] [place::cy $dp] $m1w
set outrect [list [expr {$xo - $m1w/2}] [place::cy $dn] [expr {$xo + $m1w/2}] [place::cy $dp]]

# ---- sources to guard ring (body): metal1 from source stripe to ring side
foreach {inst} {XMN XMP} {
    set s [place::term $inst s]
    set rl [place::term $inst ring_l]
    set y [place::cy $s]
    place::mcon [place::cx $rl] $y
    place::hwire metal1 $y [place::cx $rl] [place::cx $s] 0.29
}

# ---- rails on the outer ring sides, spanning the cell width
set cb [place::cellbbox]
set x0 [lindex $cb 0]
set x1 [lindex $cb 2]
set rb [place::term XMN ring_b]
set rt [place::term XMP ring_t]
place::ringtap XMN b 3
place::ringtap XMP t 3
place::hwire metal1 [place::cy $rb] $x0 $x1 $rw
place::hwire metal1 [place::cy $rt] $x0 $x1 $rw
set h [expr {$rw / 2}]
set vssrect [list $x0 [expr {[place::cy $rb] - $h}] $x1 [expr {[place::cy $rb] + $h}]]
set vddrect [list $x0 [expr {[place::cy $rt] - $h}] $x1 [expr {[place::cy $rt] + $h}]]

# ---- pins, names exactly as in sample_inv.spice
place::pin in  metal2 $inrect  signal
place::pin out metal2 $outrect signal
place::pin vdd metal1 $vddrect power
place::pin vss metal1 $vssrect ground
