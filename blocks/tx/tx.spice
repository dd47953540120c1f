* tx -- the bus transmitter (issue 23; paper 000 II.A, Fig. 5): an H-bridge of four switches around the
* bus lines, two idle switches to the regulator's reference and two Idle_LP pull-downs, decoded
* one-hot from TxD, TxEN (active low) and the Idle_LP request by our own gates; 3.3 V, g5v0d10v5 only.
*
* States (reference 001 Table 2; the Idle_LP request overrides):
*   lpreq = 1                      Idle_LP  both lines pulled to 0 V through ~1 kohm (MLPP/MLPM + RLPP/RLPM)
*   lpreq = 0, txen = 1            Idle     both lines tied to vref (2 V) through the idle pfets MIP/MIM
*   lpreq = 0, txen = 0, txd = 1   Data_1   BP high (MP1 from vdd), BM low (MN1 to vss)
*   lpreq = 0, txen = 0, txd = 0   Data_0   BM high (MP0 from vdd), BP low (MN0 to vss)
*
* Pins:
*   vdd    3.3 V supply (2.97..3.63 V), the output current's source (up to ~45 mA)
*   vss    ground and substrate, the output current's return
*   txd    3.3 V logic input: the bit to send
*   txen   3.3 V logic input, active low: 0 = send (Data), 1 = Idle
*   lpreq  3.3 V logic input, active high: the Idle_LP request (overrides txen and txd)
*   vref   the regulator's 2 V output: the Idle level (drives only the idle switches' sources)
*   bp bm  the bus lines (into RL 40..45 ohm || 100 pF between them, ~10 pF each to ground)
*
* Devices and roles (hand analysis: hand-sizing.md):
*   gate clamps
*     MN1E, MN0E     pfet, gate vref, source = body = gn1 / gn0, drain vss: hold the nfet switches' gates
*                    at vref + |Vgs| (~3 V) when the supply is higher (the |uBus| spread over the grid)
*   decoder (static CMOS gates, nfet 2/0.5, pfet 4/0.5 unless noted)
*     MTDP/MTDN      inverter: txdn = !txd
*     MTBP/MTBN      inverter: txdb = !txdn (buffer, so both data polarities pass the same number of gates)
*     MLNP/MLNN      inverter: lpn = !lpreq
*     MENP1/MENP2/MENN1/MENN2   NOR2: en = !(txen | lpreq)  (the bridge may drive)
*     MD1P1/MD1P2/MD1N1/MD1N2   NAND2: d1n = !(en & txdb)
*     MD0P1/MD0P2/MD0N1/MD0N2   NAND2: d0n = !(en & txdn)
*     MD1IP/MD1IN    inverter: d1 = !d1n  (Data_1)
*     MD0IP/MD0IN    inverter: d0 = !d0n  (Data_0)
*     MGIP1..4/MGIN1/MGIN2   ratioed gate: ia = !(txen & lpn) OR gp1 low OR gp0 low (pull-ups pfets with
*                    gates txen, lpn, gp1, gp0; pull-down the weak nfet stack txen, lpn): break-before-make,
*                    the idle switches turn on only once both bridge pfets are off (their gates above
*                    vdd - |Vth|), so the bridge never pushes current into the regulator's output
*     MGSP1/MGSN1, MGSP0/MGSN0   skewed inverters (weak pfet 0.42/4, nfet 4/0.5): gs1 = low once gn1 passes
*                    ~Vth_n (MN1 conducting), gs0 likewise for gn0
*     MGIP5, MGIP6   pfets vdd -> ia, gates gs1, gs0: the idle switches also wait for both bridge nfets off
*     MGBP/MGBN      inverter: ib = !ia
*     MGDP/MGDN/MGDS inverter (pfet 16), its pull-down starved by MGDS (gate nb, one bias unit): gi = !ib,
*                    the idle pfets' gate (low = Idle): off fast, on slowly (the regulator takes the
*                    lines' charge over tens of ns instead of a spike)
*     MLGP/MLGN      inverter: lpg = !lpn, the Idle_LP pull-downs' gate (high = Idle_LP)
*   bias (the slew control's current, I = Vgs(MB1)/RB, ~20 uA; no pin)
*     MBP1           pfet diode, the line pb
*     MBP2           pfet mirror of MBP1 into x (MB1's drain)
*     MB1            nfet, gate a, drain x: its Vgs across RB sets the current
*     MB2            nfet, gate x, source a, drain pb: closes the loop
*     RB             xhigh_po from a to vss
*     MSU            weak pfet (0.42/20, gate vss) from vdd into x: start-up (< 1 uA)
*     MBP3           pfet mirror of MBP1 into the nfet diode MBN
*     MBN            nfet diode, the line nb
*   pre-drivers (current-starved inverters: the gate of each output switch charged and discharged by a
*   mirrored bias current: the slewed bus edge)
*     MP1A MP1B MP1C MP1D   gp1 = !d1 (gate of MP1): MP1A pfet source (pb), MP1B pfet in, MP1C nfet in, MP1D nfet sink (nb)
*     MP0A MP0B MP0C MP0D   gp0 = !d0 (gate of MP0)
*     MN1A MN1B MN1C MN1D   gn1 = !d1n = d1 (gate of MN1)
*     MN0A MN0B MN0C MN0D   gn0 = !d0n = d0 (gate of MN0)
*   output switches (L = 0.5 um, multi-finger)
*     MP1            pfet vdd -> bp  (Data_1)
*     MN1            nfet bm -> vss  (Data_1)
*     MP0            pfet vdd -> bm  (Data_0)
*     MN0            nfet bp -> vss  (Data_0)
*   idle switches
*     MIP            pfet vref <-> bp, gate gi, body vdd
*     MIM            pfet vref <-> bm, gate gi, body vdd
*   Idle_LP pull-downs
*     RLPP, MLPP     high_po ~1 kohm from bp to lpp, nfet lpp -> vss (gate lpg)
*     RLPM, MLPM     high_po ~1 kohm from bm to lpm, nfet lpm -> vss (gate lpg)
.subckt tx vdd vss txd txen lpreq vref bp bm
* ---- decoder
XMTDP  txdn txd  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1
XMTDN  txdn txd  vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1
XMTBP  txdb txdn vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1
XMTBN  txdb txdn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1
XMLNP  lpn  lpreq vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1
XMLNN  lpn  lpreq vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1
XMENP1 en1  txen vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1
XMENP2 en   lpreq en1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1
XMENN1 en   txen vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1
XMENN2 en   lpreq vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1
XMD1P1 d1n  en   vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1
XMD1P2 d1n  txdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1
XMD1N1 d1n  en   d1s vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1
XMD1N2 d1s  txdb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1
XMD0P1 d0n  en   vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1
XMD0P2 d0n  txdn vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1
XMD0N1 d0n  en   d0s vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1
XMD0N2 d0s  txdn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1
XMD1IP d1   d1n  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1
XMD1IN d1   d1n  vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1
XMD0IP d0   d0n  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1
XMD0IN d0   d0n  vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1
XMGIP1 ia   txen vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1
XMGIP2 ia   lpn  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1
XMGIP3 ia   gp1  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1
XMGIP4 ia   gp0  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1
XMGIP5 ia   gs1  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1
XMGIP6 ia   gs0  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1
XMGSP1 gs1  gn1  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 nf=1
XMGSN1 gs1  gn1  vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1
XMGSP0 gs0  gn0  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 nf=1
XMGSN0 gs0  gn0  vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1
XMGIN1 ia   txen gis vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1
XMGIN2 gis  lpn  vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1
XMGBP  ib   ia   vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1
XMGBN  ib   ia   vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1
XMGDP  gi   ib   vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=2
XMGDN  gi   ib   gds vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1
XMGDS  gds  nb   vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1
XMLGP  lpg  lpn  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1
XMLGN  lpg  lpn  vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1
* ---- bias: I = Vgs(MB1)/RB
XMBP1  pb   pb   vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=1
XMBP2  x    pb   vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=1
XMB1   x    a    vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=1
XMB2   pb   x    a   vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=1
XRB    a    vss  vss sky130_fd_pr__res_xhigh_po_1p41 l=16
XMSU   x    vss  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1
XMBP3  nb   pb   vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=1
XMBN   nb   nb   vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1
* ---- pre-drivers (current-starved inverters)
XMP1A  p1a  pb   vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=72 l=1 nf=6
XMP1B  gp1  d1   p1a vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=2
XMP1C  gp1  d1   p1d vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=1
XMP1D  p1d  nb   vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=2
XMP0A  p0a  pb   vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=72 l=1 nf=6
XMP0B  gp0  d0   p0a vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=2
XMP0C  gp0  d0   p0d vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=1
XMP0D  p0d  nb   vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=2
XMN1A  n1a  pb   vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=28 l=1 nf=2
XMN1B  gn1  d1n  n1a vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=1
XMN1C  gn1  d1n  n1d vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1
XMN1D  n1d  nb   vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=1
XMN0A  n0a  pb   vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=28 l=1 nf=2
XMN0B  gn0  d0n  n0a vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=1
XMN0C  gn0  d0n  n0d vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1
XMN0D  n0d  nb   vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=1
* ---- gate clamps: the nfet switches' gates held at vref + |Vgs| (~3 V) at high supply
XMN1E  vss  vref gn1 gn1 sky130_fd_pr__pfet_g5v0d10v5 w=30 l=0.5 nf=2
XMN0E  vss  vref gn0 gn0 sky130_fd_pr__pfet_g5v0d10v5 w=30 l=0.5 nf=2
* ---- output switches (H-bridge, M101-M104 of paper 000 Fig. 5)
XMP1   bp   gp1  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=440 l=0.5 nf=16
XMN1   bm   gn1  vss vss sky130_fd_pr__nfet_g5v0d10v5 w=125 l=0.5 nf=10
XMP0   bm   gp0  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=440 l=0.5 nf=16
XMN0   bp   gn0  vss vss sky130_fd_pr__nfet_g5v0d10v5 w=125 l=0.5 nf=10
* ---- idle switches (Idle: both lines to vref)
XMIP   bp   gi   vref vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1
XMIM   bm   gi   vref vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1
* ---- Idle_LP pull-downs (~1 kohm each)
XRLPP  bp   lpp  vss sky130_fd_pr__res_high_po w=2 l=6
XMLPP  lpp  lpg  vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1
XRLPM  bm   lpm  vss sky130_fd_pr__res_high_po w=2 l=6
XMLPM  lpm  lpg  vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1
.ends tx
