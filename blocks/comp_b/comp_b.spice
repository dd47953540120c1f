* comp_b -- soslice topology B: clocked regenerative comparator
*   NMOS preamplifier with triode pfet loads (continuous time, isolates the bus from the latch kickback)
*   + StrongARM latch (evaluates while clk is high, resets while clk is low)
*   + NOR SR latch (holds the decision during reset) + output buffer
*   hysteresis: the held decision steers a small current Ih (mirrored from ibias) into the preamp
*   output of the side that confirms the present decision; input-referred trip shift = +-Ih/gm1.
* Pins
*   inp, inn : bus inputs (BP, BM); out is high when v(inp) > v(inn) (+ hysteresis)
*   out      : full-swing CMOS output
*   vdd, vss : 3.3 V supply
*   ibias    : 10 uA bias current flowing INTO this pin (from a PMOS source of the bias block)
*   clk      : square-wave sampling clock, 320 MHz nominal (8 x 40 Mbit/s) (buffered inside the cell)
* Devices: sky130_fd_pr__nfet_g5v0d10v5 / pfet_g5v0d10v5 only
.subckt comp_b inp inn out vdd vss ibias clk
* ---- bias: diode W=8 L=1, tail W=32 -> 40 uA, hysteresis source W=2.5 -> ~3 uA
XMB0  ibias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1
XMT   tail  ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=1
XMH   htail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1
* ---- preamplifier: NMOS pair, triode pfet loads 3/3.5 (gate at vss, ~25..55 kohm over the corners)
XM1   pb inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2
XM2   pa inn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2
XMR1  pb vss vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=3.5
XMR2  pa vss vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=3.5
* ---- hysteresis: q high (out high) sinks Ih from pb -> needs inp < inn - Vh/2 to flip back.
*      Gates driven by the buffered copies o1b (= q) and o1 (= qb): the long wire back to the
*      preamp hangs on an inverter output, not on the SR latch nodes.
XMH1  pb o1b htail vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XMH2  pa o1 htail vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
* ---- clock buffer: clk -> ckb -> ck (ck high = evaluate)
XMC1n ckb clk vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
XMC1p ckb clk vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
XMC2n ck  ckb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
XMC2p ck  ckb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5
* ---- StrongARM latch (tail and inputs 4/0.5, cross-coupled nfets 8/0.5, pfets 2/0.5)
XMS0  st ck vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
XMSA  sa pa st vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
XMSB  sb pb st vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
XMNA  xa xb sa vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5
XMNB  xb xa sb vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5
XMPA  xa xb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
XMPB  xb xa vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
XMRA  xa ck vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5
XMRB  xb ck vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5
XMRSA sa ck vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XMEQ  xa ck xb vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XMRSB sb ck vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
* ---- equal-load inverters on the StrongARM outputs (state-independent load on xa, xb)
XMIAn ia xa vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
XMIAp ia xa vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
XMIBn ib xb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
XMIBp ib xb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
* ---- NOR SR latch: ia high -> q high ; ib high -> q low (set/reset nfets 2/0.5, pfet stacks 8/0.5)
XMQn1 q  ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
XMQn2 q  qb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XMQp1 nq ib vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5
XMQp2 q  qb nq  vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5
XMBn1 qb ia vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
XMBn2 qb q  vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XMBp1 nqb ia vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5
XMBp2 qb q nqb vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5
* ---- output buffer (q -> o1 -> out) and the matching inverter on qb (o1b drives XMH1)
XMO1n o1 q vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XMO1p o1 q vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
XMO2n out o1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
XMO2p out o1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
XMD1n o1b qb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XMD1p o1b qb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
.ends comp_b
