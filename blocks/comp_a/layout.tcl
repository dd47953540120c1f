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
# The tests plant layout faults by patching a scratch copy of this script
# (tests/cases/faults/comp_a-*.patch); nothing here draws a fault.
# signal pin directions for the LEF (the sign-off driver sets them on the ports; supplies: use power/ground)
set ::pin_direction(comp_a) {inp input inn input out output ibias input}

set N sky130_fd_pr__nfet_g5v0d10v5
set P sky130_fd_pr__pfet_g5v0d10v5

place::start comp_a

# ---------------------------------------------------------------- devices
# inst type w l nf {terminal net ...}     (sd0 sd1 ... left to right; ring = body)
set wpair 10
# XM22 (w=2 in the netlist) at the edge of the kit's LVS tolerance on w (1%)
set w22 2
set rows {}
lappend rows [list \
    [list XMB0 $N 2.5 2 1 {g ibias sd0 vss sd1 ibias ring vss}] \
    [list XM5a $N 10 2 1 {g ibias sd0 vss sd1 tail ring vss}] \
    [list XM5b $N 10 2 1 {g ibias sd0 tail sd1 vss ring vss}] \
    [list XMLK $N 1 4 1 {g ibias sd0 vss sd1 o1 ring vss}] \
    [list XM10 $N 3 1 1 {g xa sd0 vss sd1 xa ring vss}] \
    [list XM11 $N 4 1 1 {g xb sd0 vss sd1 xa ring vss}] \
    [list XM12 $N 4 1 1 {g xa sd0 vss sd1 xb ring vss}] \
    [list XM13 $N 3 1 1 {g xb sd0 vss sd1 xb ring vss}] \
    [list XM14 $N 3 1 1 {g xa sd0 vss sd1 o1 ring vss}] \
    [list XM15 $N 3 1 1 {g xb sd0 vss sd1 ob ring vss}] \
    [list XM22 $N $w22 0.5 1 {g o1 sd0 vss sd1 out ring vss}] ]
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

lassign [place::devices $rows] rowinsts conn
set pinnets {vss vdd inp inn ibias out}

# ---------------------------------------------------------------- rows, channels, routing
# bbox gap inside a row: nfet rings 0.3 um; pfet n-wells abut. Channels at least 0.6 um (nfet
# ring to pfet n-well).
set gaps {0.3 0.3 0.0}
set plan [place::rowplan $rowinsts $conn $gaps 0.6]
set trunkx [place::rowroute $plan $pinnets]
