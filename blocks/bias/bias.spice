* bias -- self-biased threshold-referenced current source (Vgs/R), 3.3 V, HV devices only.
*   MN1's gate-source voltage sits across the xhigh_po resistor R1: I = Vgs1/R1 ~ 10 uA.
*   MN2 (source follower) feeds R1; pfet mirror MP1/MP2 closes the loop; MP3..MP6 copy it out.
*   Start-up: weak pfet MS1 pulls node s high while no current flows; MS3 then pulls the pfet
*   mirror gate low; once running, MS2 (gate on the resistor node) holds s near 0 V, MS3 off.
* Pins:
*   vdd   3.3 V supply (2.97..3.63 V)
*   vss   ground / substrate
*   ib0..ib3  10 uA each, sourced (out of the pin) into a comparator's ibias pin (diode nfet load)
* Hand analysis: blocks/comp_a/hand-sizing.md (bias section).
.subckt bias vdd vss ib0 ib1 ib2 ib3
* core
XMN1  x   a   vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=1
XMN2  y   x   a   vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=1
XR1   a   vss vss sky130_fd_pr__res_xhigh_po_0p69 l=32
XMP1  y   y   vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 nf=1
XMP2  x   y   vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 nf=1
* start-up
XMS1a s1  vss vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1
XMS1b s   vss s1  vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1
XMS2  s   a   vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=1
XMS3  y   s   vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=10 nf=1
* outputs
XMP3  ib0 y   vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 nf=1
XMP4  ib1 y   vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 nf=1
XMP5  ib2 y   vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 nf=1
XMP6  ib3 y   vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 nf=1
.ends bias
