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
# The tests plant layout faults by patching a scratch copy of this script
# (tests/cases/faults/comp_c-*.patch); nothing here draws a fault.
# signal pin directions for the LEF (the sign-off driver sets them on the ports; supplies: use power/ground)
set ::pin_direction(comp_c) {inp input inn input out output ibias input}

set N sky130_fd_pr__nfet_g5v0d10v5
set P sky130_fd_pr__pfet_g5v0d10v5

place::start comp_c

# ---------------------------------------------------------------- devices
# inst type w l {terminal net ...}   (sd0 sd1 left to right; ring = body)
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
    [list XMN1a $N 5 1 {g inp sd0 tn sd1 dn1 ring vss}] \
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

lassign [place::devices $rows] rowinsts conn
# inp and inn trunks with the vss trunk between them (shield; also keeps the extracted
# substrate caps of the long pin trunks positive)
set pinnets {inp vss inn vdd ibias out}

# ---------------------------------------------------------------- rows, channels, routing
# bbox gap inside a row: nfet rings 0.3 um apart; pfet n-wells of one net abut
set gaps [list 0.3 0.3 0.3 0.0 0.0]
# minimum channel height below row k: nfet/nfet 0.6, nfet ring to pfet n-well 0.6,
# n-well (vdd) to n-well (tp) 2.0 um HV rule + margin
set minch [list 0.6 0.6 0.6 0.8 2.6 0.6]
set plan [place::rowplan $rowinsts $conn $gaps $minch]
set trunkx [place::rowroute $plan $pinnets]
