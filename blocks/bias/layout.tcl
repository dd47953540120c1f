# bias layout -- threshold-referenced current source, drawn with the soslice placement helpers.
# Run by the sign-off driver:  tclsh flow/signoff/signoff.tcl layout bias
# Same scheme as blocks/comp_a/layout.tcl: gencell devices with their own guard rings in two rows
# (nfet + resistor, pfet), via1 + metal2 stubs into split channels, metal3 tracks, metal2 trunks
# on the left carrying the pins. Resistor ends: gt (top contact, stub up), gb (bottom, stub down).
# No coordinate is tied to one W/L: positions come from place::bbox / place::term.
# signal pin directions for the LEF (the sign-off driver sets them on the ports; supplies: use power/ground)
set ::pin_direction(bias) {ib0 output ib1 output ib2 output ib3 output}

set N sky130_fd_pr__nfet_g5v0d10v5
set P sky130_fd_pr__pfet_g5v0d10v5
set R sky130_fd_pr__res_xhigh_po_0p69

place::start bias

# ---------------------------------------------------------------- devices
# inst type w l nf {terminal net ...}   (sd0 sd1 left to right; ring = body; gt/gb resistor ends)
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

lassign [place::devices $rows] rowinsts conn
set pinnets {vss vdd ib0 ib1 ib2 ib3}

# rows: bbox gap 0.3 um between p-tap rings, pfet n-wells abut; channels at least 0.6 um (nfet
# ring to pfet n-well). Stubs, tracks and trunks as in place::rowroute. The port label covers
# only the bottom 1 um of a pin trunk: with a label over the whole 68 um trunk, extresist split
# the pin node and left -2..-3 fF on ib0..ib3 to vss (PEX FAIL); the drawn metal (and so the LEF
# port geometry) is the same.
set plan [place::rowplan $rowinsts $conn {0.3 0.0} 0.6]
place::rowroute $plan $pinnets {} 1.0
