* comp_c -- topology C: complementary (rail-to-rail) input, continuous-time comparator
*           with built-in hysteresis (current summing into cross-coupled NMOS loads).
* Why this topology (hand-sizing.md sec. 1, decided before sizing): A and B both sense the bus with a
*   single NMOS input pair, which needs CM >= Vgs,n + Vdsat ~ 1.1-1.4 V and so loses the bottom of the
*   0..3 V bus range (low-power Idle puts both lines at 0 V); a single PMOS pair would lose the top
*   instead (CM <= VDD - |Vgs,p| - Vdsat ~ 1.6 V at 2.97 V). C runs a PMOS and an NMOS pair in parallel
*   into the same summing nodes: one of them is always on from below 0 V to above VDD. It is
*   continuous time (no clock: no sampling uncertainty, kickback or clock current, B's weak points)
*   and its hysteresis is a W ratio (1.25) divided by gm/Id, which to first order does not move
*   when the CM hands over from one pair to the other.
* Pins:
*   inp, inn : comparator inputs (bus BP/BM); CM range from below 0 V to about VDD (hand-sizing.md sec. 8)
*   out      : full-swing digital output, high when v(inp) > v(inn) (with hysteresis)
*   vdd, vss : 3.3 V supply (2.97..3.63 V), ground
*   ibias    : 10 uA bias current flowing INTO this pin (from a PMOS output of blocks/bias)
* Structure (see hand-sizing.md):
*   PMOS pair mp1/mp2 (own n-well tied to the tail) sinks its drain currents straight into
*   the summing nodes a/b. NMOS pair mn1/mn2 drains into PMOS diodes whose mirrors inject into
*   b/a, so both pairs steer current the same way. Summing nodes are loaded by NMOS diodes
*   (mnda/mndb) with cross-coupled NMOS (mnxa/mnxb, ratio 1.25) for hysteresis. Output stage
*   mnoa/mnob + PMOS mirror -> o1, two inverters -> out.
.subckt comp_c inp inn out vdd vss ibias
* ---- bias: 10 uA in -> NMOS reference; NMOS tail 40 uA; PMOS reference 10 uA -> PMOS tail 40 uA
xmnb0 ibias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1
xmnb1 pb    ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1
xmnt  tn    ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 nf=1
xmpb  pb    pb    vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 nf=1
xmpt  tp    pb    vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=32 l=2 nf=1
* ---- PMOS input pair (low CM), body tied to tail node tp
xmp1  a     inp   tp  tp  sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=1
xmp2  b     inn   tp  tp  sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=1
* ---- NMOS input pair (high CM)
xmn1  dn1   inp   tn  vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=1
xmn2  dn2   inn   tn  vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=1
* ---- PMOS folding mirrors: mn1 current -> b, mn2 current -> a
xmpd1 dn1   dn1   vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=1
xmpm1 b     dn1   vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=1
xmpd2 dn2   dn2   vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=1
xmpm2 a     dn2   vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=1
* ---- summing-node loads with hysteresis (cross-coupled / diode = 15/12 = 1.25)
xmnda a     a     vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=1 nf=1
xmndb b     b     vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=1 nf=1
xmnxa a     b     vss vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=1 nf=1
xmnxb b     a     vss vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=1 nf=1
* ---- output stage: b-side current mirrored up, a-side pulls down
xmnoa o1    a     vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=1 nf=1
xmnob po    b     vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=1 nf=1
xmpo1 po    po    vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=1
xmpo2 o1    po    vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=1
* ---- buffers
xmni1 o2    o1    vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
xmpi1 o2    o1    vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1
xmni2 out   o2    vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1
xmpi2 out   o2    vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1
.ends comp_c
