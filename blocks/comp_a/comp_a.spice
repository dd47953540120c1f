* comp_a -- reference comparator (paper 000 section II.B, Figs. 7-8):
*   preamplifier (nfet differential pair, diode-connected pfet loads mirrored out),
*   decision circuit (nfet diodes + cross-coupled nfet pair: positive feedback sets the hysteresis),
*   output buffer (self-biased differential-to-single-ended stage) followed by an inverter.
* Pins:
*   inp   non-inverting input (bus line BP), 1.5..2.5 V common mode, 0 V in low-power idle
*   inn   inverting input (bus line BM)
*   out   full-swing digital output, high when v(inp) > v(inn) (with hysteresis);
*         high (defined) when both inputs sit at 0 V (idle)
*   vdd   3.3 V supply (2.97..3.63 V)
*   vss   ground, also the substrate of every nfet
*   ibias 10 uA bias current INTO this pin (from blocks/bias), lands on diode-connected nfet MB0
* Devices: sky130_fd_pr__nfet_g5v0d10v5 / sky130_fd_pr__pfet_g5v0d10v5 only; w, l in um (kit scale 1u).
* Hand analysis: hand-sizing.md.
.subckt comp_a inp inn out vdd vss ibias
* --- bias: diode (w=2.5) takes the 10 uA, tail mirrors 8x (80 uA), leaker 2 uA keeps idle defined
XMB0  ibias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=2 nf=1
XM5   tail  ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 nf=1
XMLK  o1    ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1  l=4 nf=1
* --- preamplifier: input pair and diode-connected pfet loads
XM1   da    inp   tail vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=1
XM2   db    inn   tail vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=1
* dummies at both ends of the interdigitated input-pair row (all terminals on vss)
XMD   vss   vss   vss  vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=1
XM3   da    da    vdd  vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=1
XM4   db    db    vdd  vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=1
* --- preamplifier output currents mirrored into the decision circuit
XM6   xa    da    vdd  vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=1
XM7   xb    db    vdd  vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=1
* --- decision circuit: diodes M10/M13, cross-coupled M11/M12, alpha = (W/L)11/(W/L)10
XM10  xa    xa    vss  vss sky130_fd_pr__nfet_g5v0d10v5 w=3  l=1 nf=1
XM11  xa    xb    vss  vss sky130_fd_pr__nfet_g5v0d10v5 w=4  l=1 nf=1
XM12  xb    xa    vss  vss sky130_fd_pr__nfet_g5v0d10v5 w=4  l=1 nf=1
XM13  xb    xb    vss  vss sky130_fd_pr__nfet_g5v0d10v5 w=3  l=1 nf=1
* --- output buffer: M14/M15 copy the decision currents, pfet mirror M16/M17 compares them at o1
XM14  o1    xa    vss  vss sky130_fd_pr__nfet_g5v0d10v5 w=3  l=1 nf=1
XM15  ob    xb    vss  vss sky130_fd_pr__nfet_g5v0d10v5 w=3  l=1 nf=1
XM16  ob    ob    vdd  vdd sky130_fd_pr__pfet_g5v0d10v5 w=4  l=1 nf=1
XM17  o1    ob    vdd  vdd sky130_fd_pr__pfet_g5v0d10v5 w=4  l=1 nf=1
* --- output inverter
XM21  out   o1    vdd  vdd sky130_fd_pr__pfet_g5v0d10v5 w=4  l=0.5 nf=1
XM22  out   o1    vss  vss sky130_fd_pr__nfet_g5v0d10v5 w=2  l=0.5 nf=1
.ends comp_a
