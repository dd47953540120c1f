* regulator -- the 2 V bus reference (issue 22): a low-dropout regulator from 3.3 V, kit devices only.
*
* Topology: a pfet pass device MPP from vdd to vout, its gate a driven by a folded-cascode error
* amplifier (pfet input pair MP1/MP2, nfet folding sinks MNF1/MNF2, nfet cascodes MNC1/MNC2, pfet
* mirror load MP3/MP4 whose output is a). The divider R1/R2 (7 and 11 like units) feeds back
* fb = vsns x 11/18, held equal to vref: vout = vref x 18/11 = 2.00 V for vbg = 1.222 V.
* Compensation: the capacitor Cc from vout into the folding node f2 (the low-impedance source of the
* cascode MNC2, a current buffer), not onto the pass gate: the pole at a is split from the output pole
* as by a Miller capacitor, while a keeps following vdd through the pfet mirror and the pass device's
* own gate capacitance, so a supply step does not reach the pass device's gate-source voltage (the
* supply rejection at 1 MHz). The output capacitor Co (20 pF on chip) takes the charge the bus lines
* bring back at Data -> Idle. vref is vbg through an RC low-pass (Rf, Cf: 90 kHz) that keeps the
* bandgap's own supply ripple (21 dB rejection at 1 MHz) off the output. Bias: I = (vbg - Vgs(MNB))/RB
* into the pfet diode MPB, copied by pfet units; nothing flows before vbg rises, so the output starts
* with the bandgap. Wake-up: until the bias runs, MSPa/b and MNU hold the folding node f2 high, so that
* the cascode MNC2 cannot dump the pass gate's charge into Cc when the bias comes up (without them the
* output overshot to 2.86 V at power-up with no load: hand-sizing.md section 9).
*
* Pins:
*   vdd   3.3 V supply (2.97..3.63 V)
*   vss   ground and substrate
*   vbg   the bandgap's output (an input here: drives only Rf and MNB's gate)
*   vout  the 2 V reference output (sources 0..2 mA; the pass device's drain, Cc and Co)
*   vsns  the divider's top (Kelvin sense): tie to vout at the load. The loop is closed through it, so
*         a bench breaks the loop there (loop gain and phase margin) without touching the DC point.
*
* Devices and roles (unit current I ~ 2 uA at tt/27 C; 1.5..3.5 uA over the grid):
*   MNB                   nfet 10/2, gate vbg, source on RB: sets I = (vbg - Vgs)/RB
*   XRB1, XRB2            xhigh_po 1.41 x 40 um twice (118 kohm): the bias resistor
*   MPB                   pfet 4/4 diode: the bias line pb (one unit)
*   MPT                   pfet 16/4 (4 units, 8 uA): the input pair's tail
*   MPN, MNN              pfet 4/4 unit into the nfet 4/4 diode nb (the folding sinks' gate line)
*   MPK, MNK              pfet 4/4 unit into the nfet 1/8 diode ncas (the cascodes' gate line)
*   XRF1..4, XCF          xhigh_po 1.41 x 70 um, 4 in series (414 kohm) + MIM 45 x 45 um (4.2 pF): the
*                         vbg -> vref filter (92 kHz)
*   MP1, MP2              pfet 40/2 (nf 4) input pair, matched, bodies on the tail node t; MP1 takes fb
*                         (the mirror's diode side), MP2 takes vref
*   MNF1, MNF2            nfet 24/4 (6 units of MNN, 14 uA each): folding sinks, matched
*   MNC1, MNC2            nfet 10/1: cascodes (10 uA each); f2 is Cc's low-impedance node
*   MP3, MP4              pfet 16/8: mirror load, matched; MP4's drain a drives the pass gate
*   MPP                   pfet 200/1 (nf 10): pass device, 0.03..2.03 mA (the divider's 31 uA + load)
*   XCC                   MIM 31 x 31 um (2.0 pF): compensation, vout -> f2 (top plate f2, bottom plate vout)
*   XCO1, XCO2            MIM 70 x 70 um twice (20.2 pF): on-chip output capacitor
*   XR1_1..7, XR2_1..11   high_po 2 x 21 um units (3.6 kohm; 65 kohm in all, 31 uA): divider, like units
*                         so the ratio 11/18 holds over the resistor corners and temperature (high_po:
*                         no voltage coefficient in the kit model, hand-sizing.md section 2)
*   XRD1, XRD2            divider dummies (the row's two ends), every terminal on vss
*   MSPa, MSPb            pfet 0.42/20 twice: weak pull-up of su (0.2..1 uA)
*   MSN                   nfet 8/2, gate nb: pulls su to ground once the bias runs
*   MNU                   nfet 1/1 from vdd to f2, gate su: holds f2 high while no bias flows
* Hand analysis: blocks/regulator/hand-sizing.md.
.subckt regulator vdd vss vbg vout vsns
* bias
XMNB  pb   vbg  rb   vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=1
XRB1  rb   rb1  vss  sky130_fd_pr__res_xhigh_po_1p41 l=40
XRB2  rb1  vss  vss  sky130_fd_pr__res_xhigh_po_1p41 l=40
XMPB  pb   pb   vdd  vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1
XMPT  t    pb   vdd  vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 nf=4
XMPN  nb   pb   vdd  vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1
XMNN  nb   nb   vss  vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1
XMPK  ncas pb   vdd  vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1
XMNK  ncas ncas vss  vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 nf=1
* reference filter
XRF1  vbg  rf1  vss  sky130_fd_pr__res_xhigh_po_1p41 l=70
XRF2  rf1  rf2  vss  sky130_fd_pr__res_xhigh_po_1p41 l=70
XRF3  rf2  rf3  vss  sky130_fd_pr__res_xhigh_po_1p41 l=70
XRF4  rf3  vref vss  sky130_fd_pr__res_xhigh_po_1p41 l=70
XCF   vref vss  sky130_fd_pr__cap_mim_m3_1 w=45 l=45
* error amplifier: input pair, folding sinks, cascodes, mirror load
XMP1  f1   fb   t    t   sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 nf=4
XMP2  f2   vref t    t   sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 nf=4
XMNF1 f1   nb   vss  vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=4 nf=6
XMNF2 f2   nb   vss  vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=4 nf=6
XMNC1 y    ncas f1   vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=1
XMNC2 a    ncas f2   vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=1
XMP3  y    y    vdd  vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 nf=2
XMP4  a    y    vdd  vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 nf=2
* pass device
XMPP  vout a    vdd  vdd sky130_fd_pr__pfet_g5v0d10v5 w=200 l=1 nf=10
* compensation (vout -> the cascode's source f2; the MIM's first terminal is its top plate, the second
* its bottom plate (metal3), whose larger capacitance to the substrate goes on vout, not on f2) and the
* on-chip output capacitor (bottom plates on vss)
XCC   f2   vout sky130_fd_pr__cap_mim_m3_1 w=31 l=31
XCO1  vout vss  sky130_fd_pr__cap_mim_m3_1 w=70 l=70
XCO2  vout vss  sky130_fd_pr__cap_mim_m3_1 w=70 l=70
* wake-up: while no bias flows (nb low), the weak pfets MSPa/b (0.2..1 uA) hold su high and MNU pulls f2
* up to su - Vth; once nb rises, MSN (4 units of MNN: 4..14 uA) pulls su to ground and MNU is off (gate
* below its source) for good
XMSPa s1   vss  vdd  vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1
XMSPb su   vss  s1   vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1
XMSN  su   nb   vss  vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 nf=1
XMNU  vdd  su   f2   vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1
* divider: R1 = 7 units vsns -> fb, R2 = 11 units fb -> vss
XR1_1  vsns r1n1 vss sky130_fd_pr__res_high_po w=2 l=21
XR1_2  r1n1 r1n2 vss sky130_fd_pr__res_high_po w=2 l=21
XR1_3  r1n2 r1n3 vss sky130_fd_pr__res_high_po w=2 l=21
XR1_4  r1n3 r1n4 vss sky130_fd_pr__res_high_po w=2 l=21
XR1_5  r1n4 r1n5 vss sky130_fd_pr__res_high_po w=2 l=21
XR1_6  r1n5 r1n6 vss sky130_fd_pr__res_high_po w=2 l=21
XR1_7  r1n6 fb   vss sky130_fd_pr__res_high_po w=2 l=21
XR2_1  fb   r2n1 vss sky130_fd_pr__res_high_po w=2 l=21
XR2_2  r2n1 r2n2 vss sky130_fd_pr__res_high_po w=2 l=21
XR2_3  r2n2 r2n3 vss sky130_fd_pr__res_high_po w=2 l=21
XR2_4  r2n3 r2n4 vss sky130_fd_pr__res_high_po w=2 l=21
XR2_5  r2n4 r2n5 vss sky130_fd_pr__res_high_po w=2 l=21
XR2_6  r2n5 r2n6 vss sky130_fd_pr__res_high_po w=2 l=21
XR2_7  r2n6 r2n7 vss sky130_fd_pr__res_high_po w=2 l=21
XR2_8  r2n7 r2n8 vss sky130_fd_pr__res_high_po w=2 l=21
XR2_9  r2n8 r2n9 vss sky130_fd_pr__res_high_po w=2 l=21
XR2_10 r2n9 r2n10 vss sky130_fd_pr__res_high_po w=2 l=21
XR2_11 r2n10 vss vss sky130_fd_pr__res_high_po w=2 l=21
* divider dummies at both ends of the resistor row
XRD1  vss  vss  vss sky130_fd_pr__res_high_po w=2 l=21
XRD2  vss  vss  vss sky130_fd_pr__res_high_po w=2 l=21
.ends regulator
