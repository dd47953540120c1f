* bandgap -- PNP bandgap reference for the regulator (issue 21), 3.3 V, kit devices only.
*
* Topology: current-mode core. Three branches from one pfet gate line pg: 2 units into the 1x PNP Q1
* (node va), 1 unit into R1 and the 8x PNP Q2 (node vb), 1 unit into R2 and the 1x PNP Q3 (the output).
* The amplifier holds va = vb, so R1 carries dVbe = VT ln(8 x 2) = 71.7 mV (27 C) / R1: a PTAT
* current I = 4.7 uA; the output vbg = Vbe(Q3, I) + I R2 = Vbe + (R2/R1) dVbe, with R2/R1 = 6.90
* cancelling the PNP's -1.75 mV/K to first order. The amplifier is self-biased from the same gate
* line: pfet pair MA/MB (tail MP5 = 2 units), nfet mirror load MN3/MN4, nfet second stage MN6 into the
* pfet diode MP7 that sets pg; MN6 has MN4's W/L and carries MP7's unit current = half the tail, so
* the two stages add no systematic offset. Rz + Cc on o1 is the dominant pole (hand-sizing.md sec. 5).
* Start-up: with no current vbg = 0, MS2 is off and the weak pfets MS1a/b pull s to vdd; MS3 (a
* follower from vdd) then lifts o1, MN6 pulls pg down and every branch conducts; once vbg passes
* MS2's threshold, s falls to ~0 and MS3 is off (reverse-biased by o1 ~ 1.1 V) for good.
*
* Pins:
*   vdd   3.3 V supply (2.97..3.63 V)
*   vss   ground and substrate (the PNPs' collectors and bases)
*   vbg   reference output, ~1.22 V; drive only gates (output resistance ~ R2 + 1/gm = 110 kohm)
*
* Devices and roles:
*   MP1a, MP1b, MP2, MP3  pfet 24/18 core current sources (unit current I, MP1 = 2 units: 2I into Q1)
*   MP5                    pfet 48/18: amplifier tail (2 units, 2I)
*   MP7                    pfet 24/18 diode: closes the loop, sets pg from MN6's current
*   Q1 (1x), Q2a..h (8x), Q3 (1x)  sky130_fd_pr__pnp_05v5_W3p40L3p40, diode-connected to ground
*   XQD1..26, XRD1..4      layout dummies (PNP array's outer rows and row ends, resistor row ends), every terminal on vss
*   XR1_1..4               R1 = 4 units xhigh_po 5.73 x 10.75 um (15.29 kohm): sets I = dVbe/R1
*   XR2_1..28              R2 = 28 units xhigh_po 5.73 x 10.6 um (105.5 kohm): I R2 = the PTAT part
*   MA, MB                 pfet 160/20 input pair (va, vb), bodies on the tail node t
*   MN3a/b, MN4a/b         nfet 40/20 stacked pairs (W/L 1, L 40 um in effect): mirror load
*   MN6a/b                 nfet 20/10 stacked pair (W/L 1 as MN4): second stage
*   XRZ, XCCa..d           xhigh_po 1.41 x 10 um (15 kohm) + 4 MIM 50 x 50 um (20.6 pF): compensation
*   MS1a/b                 pfet 0.42/20 twice: weak pull-up of s (0.3..0.7 uA, always on)
*   MS2                    nfet 2/1, gate vbg: pulls s low once the core runs
*   MS3                    nfet 1/1 from vdd to o1, gate s: the start-up kick
* Hand analysis: blocks/bandgap/hand-sizing.md.
.subckt bandgap vdd vss vbg
* core: pfet current-source units on the gate line pg (MP1a+MP1b: 2 units into Q1, MP2: 1 unit into
* R1+Q2, MP3: 1 unit into R2+Q3)
XMP1a va   pg   vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=24 l=18 nf=2
XMP1b va   pg   vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=24 l=18 nf=2
XMP2  vb   pg   vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=24 l=18 nf=2
XMP3  vbg  pg   vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=24 l=18 nf=2
* PNPs (collector and base on the substrate/ground): Q1 1x, Q2 8x, Q3 1x
XQ1   vss  vss  va   sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2a  vss  vss  qe2  sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2b  vss  vss  qe2  sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2c  vss  vss  qe2  sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2d  vss  vss  qe2  sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2e  vss  vss  qe2  sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2f  vss  vss  qe2  sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2g  vss  vss  qe2  sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2h  vss  vss  qe2  sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ3   vss  vss  q3e  sky130_fd_pr__pnp_05v5_W3p40L3p40
* dummy PNPs of the layout's 3 x 12 array (its outer rows and the two ends of the middle row): emitter,
* base and collector on vss, no current
XQD1   vss  vss  vss  sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD2   vss  vss  vss  sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD3   vss  vss  vss  sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD4   vss  vss  vss  sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD5   vss  vss  vss  sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD6   vss  vss  vss  sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD7   vss  vss  vss  sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD8   vss  vss  vss  sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD9   vss  vss  vss  sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD10  vss  vss  vss  sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD11  vss  vss  vss  sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD12  vss  vss  vss  sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD13  vss  vss  vss  sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD14  vss  vss  vss  sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD15  vss  vss  vss  sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD16  vss  vss  vss  sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD17  vss  vss  vss  sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD18  vss  vss  vss  sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD19  vss  vss  vss  sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD20  vss  vss  vss  sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD21  vss  vss  vss  sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD22  vss  vss  vss  sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD23  vss  vss  vss  sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD24  vss  vss  vss  sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD25  vss  vss  vss  sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD26  vss  vss  vss  sky130_fd_pr__pnp_05v5_W3p40L3p40
* R1 = 4 units in series (sets the PTAT current), R2 = 28 units (output); all 5.73 um wide xhigh_po.
* R1's units are 10.75 um long, R2's 10.6 um: K = R2/R1 = 28 x 3.769k / (4 x 3.822k) = 6.90 (the
* temperature-coefficient optimum at tt, hand-sizing.md section 3)
XR1_1 vb    r1n1  vss sky130_fd_pr__res_xhigh_po_5p73 l=10.75
XR1_2 r1n1  r1n2  vss sky130_fd_pr__res_xhigh_po_5p73 l=10.75
XR1_3 r1n2  r1n3  vss sky130_fd_pr__res_xhigh_po_5p73 l=10.75
XR1_4 r1n3  qe2   vss sky130_fd_pr__res_xhigh_po_5p73 l=10.75
XR2_1  vbg   r2n1  vss sky130_fd_pr__res_xhigh_po_5p73 l=10.6
XR2_2  r2n1  r2n2  vss sky130_fd_pr__res_xhigh_po_5p73 l=10.6
XR2_3  r2n2  r2n3  vss sky130_fd_pr__res_xhigh_po_5p73 l=10.6
XR2_4  r2n3  r2n4  vss sky130_fd_pr__res_xhigh_po_5p73 l=10.6
XR2_5  r2n4  r2n5  vss sky130_fd_pr__res_xhigh_po_5p73 l=10.6
XR2_6  r2n5  r2n6  vss sky130_fd_pr__res_xhigh_po_5p73 l=10.6
XR2_7  r2n6  r2n7  vss sky130_fd_pr__res_xhigh_po_5p73 l=10.6
XR2_8  r2n7  r2n8  vss sky130_fd_pr__res_xhigh_po_5p73 l=10.6
XR2_9  r2n8  r2n9  vss sky130_fd_pr__res_xhigh_po_5p73 l=10.6
XR2_10 r2n9  r2n10 vss sky130_fd_pr__res_xhigh_po_5p73 l=10.6
XR2_11 r2n10 r2n11 vss sky130_fd_pr__res_xhigh_po_5p73 l=10.6
XR2_12 r2n11 r2n12 vss sky130_fd_pr__res_xhigh_po_5p73 l=10.6
XR2_13 r2n12 r2n13 vss sky130_fd_pr__res_xhigh_po_5p73 l=10.6
XR2_14 r2n13 r2n14 vss sky130_fd_pr__res_xhigh_po_5p73 l=10.6
XR2_15 r2n14 r2n15 vss sky130_fd_pr__res_xhigh_po_5p73 l=10.6
XR2_16 r2n15 r2n16 vss sky130_fd_pr__res_xhigh_po_5p73 l=10.6
XR2_17 r2n16 r2n17 vss sky130_fd_pr__res_xhigh_po_5p73 l=10.6
XR2_18 r2n17 r2n18 vss sky130_fd_pr__res_xhigh_po_5p73 l=10.6
XR2_19 r2n18 r2n19 vss sky130_fd_pr__res_xhigh_po_5p73 l=10.6
XR2_20 r2n19 r2n20 vss sky130_fd_pr__res_xhigh_po_5p73 l=10.6
XR2_21 r2n20 r2n21 vss sky130_fd_pr__res_xhigh_po_5p73 l=10.6
XR2_22 r2n21 r2n22 vss sky130_fd_pr__res_xhigh_po_5p73 l=10.6
XR2_23 r2n22 r2n23 vss sky130_fd_pr__res_xhigh_po_5p73 l=10.6
XR2_24 r2n23 r2n24 vss sky130_fd_pr__res_xhigh_po_5p73 l=10.6
XR2_25 r2n24 r2n25 vss sky130_fd_pr__res_xhigh_po_5p73 l=10.6
XR2_26 r2n25 r2n26 vss sky130_fd_pr__res_xhigh_po_5p73 l=10.6
XR2_27 r2n26 r2n27 vss sky130_fd_pr__res_xhigh_po_5p73 l=10.6
XR2_28 r2n27 q3e   vss sky130_fd_pr__res_xhigh_po_5p73 l=10.6
* dummy resistor units at both ends of the layout's two resistor rows (both ends on vss)
XRD1   vss   vss   vss sky130_fd_pr__res_xhigh_po_5p73 l=10.6
XRD2   vss   vss   vss sky130_fd_pr__res_xhigh_po_5p73 l=10.6
XRD3   vss   vss   vss sky130_fd_pr__res_xhigh_po_5p73 l=10.6
XRD4   vss   vss   vss sky130_fd_pr__res_xhigh_po_5p73 l=10.6
* amplifier: pfet pair (bodies on the tail), stacked nfet mirror load, stacked nfet second stage
* into the diode MP7, which sets the gate line pg; MP5 (2 units) is the tail; Rz + Cc on o1 compensate
XMP5  t    pg   vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=48 l=18 nf=4
XMA   d1   va   t    t    sky130_fd_pr__pfet_g5v0d10v5 w=160 l=20 nf=8
XMB   o1   vb   t    t    sky130_fd_pr__pfet_g5v0d10v5 w=160 l=20 nf=8
XMN3a d1   d1   n3   vss  sky130_fd_pr__nfet_g5v0d10v5 w=40 l=20 nf=2
XMN3b n3   d1   vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=40 l=20 nf=2
XMN4a o1   d1   n4   vss  sky130_fd_pr__nfet_g5v0d10v5 w=40 l=20 nf=2
XMN4b n4   d1   vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=40 l=20 nf=2
XMN6a pg   o1   n6   vss  sky130_fd_pr__nfet_g5v0d10v5 w=20 l=10 nf=1
XMN6b n6   o1   vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=20 l=10 nf=1
XMP7  pg   pg   vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=24 l=18 nf=2
XRZ   o1   oz   vss  sky130_fd_pr__res_xhigh_po_1p41 l=10
XCCa  oz   vss  sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCCb  oz   vss  sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCCc  oz   vss  sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCCd  oz   vss  sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* start-up: MS1a/b weak pull-up of s, MS2 releases s once vbg runs, MS3 lifts o1 while s is high
XMS1a s1   vss  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1
XMS1b s    vss  s1   vdd  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1
XMS2  s    vbg  vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1
XMS3  vdd  s    o1   vss  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1
.ends bandgap
