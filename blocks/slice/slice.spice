* slice -- receiver slice of the soslice bus driver (paper 000 section II.B, paper 001 Table 3).
*
* Three comparators on the bus pair BP/BM (uBus = BP - BM):
*   comparator 0  inp = BP,   inn = BM      -> c0 : data, high when uBus > 0
*   comparator 1  inp = BP - S, inn = BM     -> c1 : high when uBus > +S   (upper idle-window edge)
*   comparator 2  inp = BP,     inn = BM - S -> c2 : low  when uBus < -S   (lower idle-window edge)
* S = Vgs * Rsh/Rs (~ 0.23 V) is a resistive level shift down: per line a Vgs/R loop sinks
* Ish = Vgs(MNa)/Rs (~ 10 uA) from the line through Rsh, so the shifted node sits S below the line.
* S is a ratio of like xhigh_po resistors times one nfet Vgs, not a copy of a bias current through
* mirrors (their mismatch spread the window too far at the extreme corners; hand-sizing.md 2b).
* Idle (|uBus| < S): c1 = 0 and c2 = 1. Any other state is "activity".
* The activity flag is gated off in low-power idle (both lines near 0 V, detected by two nfets whose
* gates sit on BP and BM), so the slice reports Idle there whatever the comparators do at 0 V.
* Glitch filter: a pulse stretcher (1 uA into ~60 fF MOS cap, ~50 ns) holds the activity flag over
* the short passes through the window at every bit edge; then a current-starved inverter
* discharges (activity, Id = 6 uA) or charges (idle, Ic = 6 uA) a source-drain-tied nfet capacitor
* (~0.42 pF) read by a Schmitt trigger: ~175 ns to Ridle low, ~135 ns to Ridle high (tt, schematic).
* Id/Ic were 4 uA until issue 19: with the resistor corners the extracted slice at sf_rh/125/3.63
* reacted in 476 ns (activity, limit 450) and 425 ns (idle, limit 400) (hand-sizing.md section 4).
* Ridle = Schmitt(vc); Rdata = c0 OR Ridle (Rdata forced to 1 while Ridle is high).
*
* Paper 001 Table 3:  Idle_LP, Idle: Rdata = 1, Ridle = 1;  Data_0: 0, 0;  Data_1: 1, 0.
*
* Top cells (comparator topology as the parameter; they share slice_core):
*   .subckt slice_a bp bm rdata ridle vdd vss        (comp_a, reference comparator)
*   .subckt slice_b bp bm rdata ridle vdd vss clk    (comp_b, clocked latch; clk from outside)
*   .subckt slice_c bp bm rdata ridle vdd vss        (comp_c)
* The comparators (blocks/comp_X/comp_X.spice) and the bias block (blocks/bias/bias.spice) are
* included below (paths relative to this file), so this file is the whole reference for LVS.
*   .subckt slice bp bm rdata ridle vdd vss          the laid-out winner (= slice_a)
* Pins:
*   bp, bm   bus lines; 1.5..2.5 V common mode, 0 V in low-power idle; each line gives ~10 uA to
*            its level shift (sunk from the line through Rsh)
*   rdata    received data (full swing), 1 = Data_1 or idle
*   ridle    idle flag (full swing), 1 = Idle / Idle_LP
*   vdd      3.3 V supply (2.97..3.63 V);  vss ground and substrate
*   clk      (slice_b only) sampling clock of the latch comparators
* Devices: sky130_fd_pr__nfet_g5v0d10v5 / sky130_fd_pr__pfet_g5v0d10v5, sky130_fd_pr__res_xhigh_po;
* w, l in um. Hand analysis: blocks/slice/hand-sizing.md.

.include "../bias/bias.spice"
.include "../comp_a/comp_a.spice"
.include "../comp_b/comp_b.spice"
.include "../comp_c/comp_c.spice"

* ---------------------------------------------------------------------------------------------
* Bias distribution: nb takes 10 uA from the bias block (into the pin, diode-connected nfet).
*   nb : nfet gate bias (10 uA per w=10/l=2)     pb : pfet gate bias (10 uA per w=10/l=2)
.subckt slice_ibias nb pb vdd vss
XMN0  nb   nb   vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=1
XMN1  pb   nb   vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=1
XMP0  pb   pb   vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 nf=1
.ends slice_ibias

* Level shift down: out = in - S, S = Ish * Rsh with Ish = Vgs(MNa) / Rs (hand-sizing.md section 2).
* A Vgs/R loop per line: MNa (gate on e, fed 2 uA from pb) holds e at its own Vgs; the sink MNs
* (gate g = MNa's drain) carries whatever current puts e there, i.e. Vgs(MNa)/Rs, and pulls it
* from the bus line through Rsh. S = Vgs(MNa) * Rsh/Rs: a ratio of like resistors (same width,
* 16.2/14.9 um pieces) times one Vgs; the bias current only sets MNa's current density, so its
* mirror mismatch reaches S only through MNa's small Vgs change (hand-sizing 2b).
.subckt slice_shift in out pb vdd vss
XMPc  g    pb  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1
XMNa  g    e   vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1
XMNs  out  g   e   vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=1
XRsh  in   out vss sky130_fd_pr__res_xhigh_po_1p41 l=14.9
XRs1  e    r1  vss sky130_fd_pr__res_xhigh_po_1p41 l=16.2
XRs2  r1   r2  vss sky130_fd_pr__res_xhigh_po_1p41 l=16.2
XRs3  r2   r3  vss sky130_fd_pr__res_xhigh_po_1p41 l=16.2
XRs4  r3   vss vss sky130_fd_pr__res_xhigh_po_1p41 l=16.2
.ends slice_shift

* Static CMOS gates (HV devices)
.subckt slice_inv a y vdd vss
XMP  y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1
XMN  y a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
.ends slice_inv

.subckt slice_inv2 a y vdd vss
XMP  y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1
XMN  y a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1
.ends slice_inv2

.subckt slice_nor2 a b y vdd vss
XMPa  n1 a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1
XMPb  y  b n1  vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1
XMNa  y  a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
XMNb  y  b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
.ends slice_nor2

.subckt slice_nand2 a b y vdd vss
XMPa  y  a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1
XMPb  y  b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1
XMNa  y  a n1  vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1
XMNb  n1 b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1
.ends slice_nand2

* Low-power idle detector: lp = high when both bp and bm are below ~ an nfet Vth
.subckt slice_lpdet bp bm lp pb vdd vss
XMP  lp pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 nf=1
XMNa lp bp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1
XMNb lp bm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1
.ends slice_lpdet

* Glitch filter.
* Stage 1 (pulse stretcher): act high discharges v1 at once, act low charges it at I1 ~ 1 uA (pb
*   copy) into C1; act1 = activity, held for ~50 ns after act falls: the short idle pulses at every
*   data edge (uBus passing through the window) never reach stage 2.
* Stage 2 (reaction timer): act1 high discharges vc at Id (nb copy), act1 low charges it at Ic (pb
*   copy); MOS capacitor = source-drain-tied nfet; Schmitt trigger -> sb (low = idle).
.subckt slice_filter act sb nb pb vdd vss
XM1c  n1p pb  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 nf=1
XM1p  v1  act n1p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1
XM1n  v1  act vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
XMC1  vss v1  vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=5 nf=1
Xi1   v1 act1 vdd vss slice_inv
XMPc  ncp pb  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=2 nf=1
XMPs  vc  act1 ncp vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1
XMNs  vc  act1 ncn vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
XMNd  ncn nb  vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=2 nf=1
XMC   vss vc  vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=12 nf=1
* Schmitt trigger (6 transistors)
XMS1  np  vc  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1
XMS2  sb  vc  np  vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1
XMS3  np  sb  vss vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1
XMS4  nn  vc  vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1
XMS5  sb  vc  nn  vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1
XMS6  nn  sb  vdd vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
.ends slice_filter

* ---------------------------------------------------------------------------------------------
* Everything but the comparators and the bias block.
*   bps, bms : shifted lines for comparators 2 and 1;  c0, c1, c2 : comparator outputs
.subckt slice_core bp bm bps bms c0 c1 c2 nb rdata ridle vdd vss
Xib   nb pb vdd vss slice_ibias
XshP  bp bps pb vdd vss slice_shift
XshM  bm bms pb vdd vss slice_shift
Xlp   bp bm lp pb vdd vss slice_lpdet
* idle logic: idle_raw = !c1 & c2 ; act = !idle_raw & !lp
Xi2   c2 c2b vdd vss slice_inv
Xn1   c1 c2b idraw vdd vss slice_nor2
Xn2   idraw lp act vdd vss slice_nor2
Xflt  act sb nb pb vdd vss slice_filter
* outputs: ridle = !sb ; rdata = c0 | ridle = !( !c0 & sb )
Xi3   sb ridle vdd vss slice_inv2
Xi0   c0 c0b vdd vss slice_inv2
Xnd   c0b sb rdata vdd vss slice_nand2
.ends slice_core

* ---------------------------------------------------------------------------------------------
.subckt slice_a bp bm rdata ridle vdd vss
Xbias vdd vss ib0 ib1 ib2 ib3 bias
Xc0   bp  bm  c0 vdd vss ib0 comp_a
Xc1   bps bm  c1 vdd vss ib1 comp_a
Xc2   bp  bms c2 vdd vss ib2 comp_a
Xcore bp bm bps bms c0 c1 c2 ib3 rdata ridle vdd vss slice_core
.ends slice_a

.subckt slice_b bp bm rdata ridle vdd vss clk
Xbias vdd vss ib0 ib1 ib2 ib3 bias
Xc0   bp  bm  c0 vdd vss ib0 clk comp_b
Xc1   bps bm  c1 vdd vss ib1 clk comp_b
Xc2   bp  bms c2 vdd vss ib2 clk comp_b
Xcore bp bm bps bms c0 c1 c2 ib3 rdata ridle vdd vss slice_core
.ends slice_b

.subckt slice_c bp bm rdata ridle vdd vss
Xbias vdd vss ib0 ib1 ib2 ib3 bias
Xc0   bp  bm  c0 vdd vss ib0 comp_c
Xc1   bps bm  c1 vdd vss ib1 comp_c
Xc2   bp  bms c2 vdd vss ib2 comp_c
Xcore bp bm bps bms c0 c1 c2 ib3 rdata ridle vdd vss slice_core
.ends slice_c

* ---------------------------------------------------------------------------------------------
* The laid-out slice: the winner of reports/comparison.md (topology A), whole, one cell.
.subckt slice bp bm rdata ridle vdd vss
Xbias vdd vss ib0 ib1 ib2 ib3 bias
Xc0   bp  bm  c0 vdd vss ib0 comp_a
Xc1   bps bm  c1 vdd vss ib1 comp_a
Xc2   bp  bms c2 vdd vss ib2 comp_a
Xcore bp bm bps bms c0 c1 c2 ib3 rdata ridle vdd vss slice_core
.ends slice
