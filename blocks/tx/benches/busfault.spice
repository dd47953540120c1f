* tx bus fault (issue 23; a report, no table row): one line (LINE: bp or bm) shorted to ground through
* RSHORT while the Tx sends at 10 Mbit/s, with the regulator and the bandgap, into RLOAD || 100 pF and
* 10 pF per line. The run: Idle after a power-up (optran, as tran.spice) until 50 ns; TxEN falls with
* TxD = 1 (Data_1: BP driven high), TxD falls at 150 ns (Data_0: BM high), rises at 250 ns, the end at
* 300 ns. Steps of at most 0.1 ns: with 0.5 ns steps the NAND stacks' internal nodes (d1s, d0s: floating
* while both stacked nfets are off) came out at 7.2 V at ff_rl/-40 (3.1 V with 0.1 ns steps, 3.0 V
* with rshunt 1e9 as well): an integration error on a node of a few fF, not a voltage of the circuit.
* Results:
*   ish_peak  the largest |current| in the short (A)
*   ish_avg   the short's current averaged over the two Data bits 50..250 ns (A)
*   vspan     the highest minus the lowest voltage reached by any node over the run (the Tx's pins, the
*             four switch gates and, at schematic level (ALLNODES 1), every internal node): a bound on |Vds|, |Vgs|, |Vgd| and
*             |Vbs| of every device of the Tx, held against the 5.5 V of the g5v0d10v5 devices
*   vsw_max   the largest |Vds| of the four output switches and the two idle switches (from the pins)
*   vgs_max   the largest |Vgs| of the four output switches (their gates: sch internal nodes; at pex
*             the gate nets' extracted names, GP1 GN1 GP0 GN0)
*   idd_fault the supply current (Tx + regulator + bandgap) averaged over 50..250 ns (A)
.lib "@LIB@" @CORNER@
.include "@DUT_BANDGAP@"
.include "@DUT_REGULATOR@"
.include "@DUT@"
.temp @TEMP@
.param vd=@VDD@ tr={@TXEDGE@/0.8}
vddt vdd 0 dc @VDD@
vddr vddr 0 dc @VDD@
vss vss 0 0
xbg vddr vss vbg bandgap
xreg vddr vss vbg vref vref regulator
xdut vdd vss txd txen lpreq vref bp bm tx
vtxd txd 0 pwl(0 {vd} 150n {vd} {150n+tr} 0 250n 0 {250n+tr} {vd})
vtxen txen 0 pwl(0 {vd} 50n {vd} {50n+tr} 0)
vlp lpreq 0 dc 0
rload bp bm @RLOAD@
cload bp bm @CLOAD@
cbp bp 0 10p
cbm bm 0 10p
* the short: RSHORT from the line to ground, from the start (the Idle before 50 ns holds it at 1 mA)
rsh @LINE@ shn @RSHORT@
vsh shn 0 dc 0
.control
set num_threads=1
option rshunt=1e12
optran 0 0 0 100n 40u 10u
tran 0.1n 300n 0 0.1n
let ish = abs(i(vsh))
meas tran ish_peak max ish from=0 to=300n
meas tran ish_avg avg ish from=50n to=250n
let idd = -(i(vddt) + i(vddr))
meas tran idd_fault avg idd from=50n to=250n
echo RESULT ish_peak $&ish_peak
echo RESULT ish_avg $&ish_avg
echo RESULT idd_fault $&idd_fault
* the span of all node voltages over the run
let vhi = -100
let vlo = 100
foreach nd vdd vss txd txen lpreq vref bp bm @GP1@ @GN1@ @GP0@ @GN0@
  let vn = v($nd)
  let m1 = maximum(vn)
  let m2 = minimum(vn)
  if m1 > vhi
    let vhi = m1
  end
  if m2 < vlo
    let vlo = m2
  end
end
* the internal nodes (schematic level: ALLNODES 1; the extraction names them otherwise)
if @ALLNODES@ > 0
  foreach nd xdut.a xdut.d0 xdut.d0n xdut.d0s xdut.d1 xdut.d1n xdut.d1s xdut.en xdut.en1 xdut.gds xdut.gi xdut.gis xdut.gs0 xdut.gs1 xdut.ia xdut.ib xdut.lpg xdut.lpm xdut.lpn xdut.lpp xdut.n0a xdut.n0d xdut.n1a xdut.n1d xdut.nb xdut.p0a xdut.p0d xdut.p1a xdut.p1d xdut.pb xdut.txdb xdut.txdn xdut.x
    let vn = v($nd)
    let m1 = maximum(vn)
    let m2 = minimum(vn)
    if m1 > vhi
      let vhi = m1
    end
    if m2 < vlo
      let vlo = m2
    end
  end
end
let vspan = vhi - vlo
echo RESULT vspan $&vspan
* the switches' |Vds| from the pins (MP1 vdd-bp, MN0 bp, MP0 vdd-bm, MN1 bm, MIP vref-bp, MIM vref-bm)
let sw = abs(v(vdd) - v(bp))
let sw2 = abs(v(bp))
let sw3 = abs(v(vdd) - v(bm))
let sw4 = abs(v(bm))
let sw5 = abs(v(vref) - v(bp))
let sw6 = abs(v(vref) - v(bm))
let vsw_max = maximum(sw)
foreach q sw2 sw3 sw4 sw5 sw6
  let mq = maximum($q)
  if mq > vsw_max
    let vsw_max = mq
  end
end
echo RESULT vsw_max $&vsw_max
* the output switches' |Vgs|: pfets vdd - gate, nfets gate - vss
let g1 = abs(v(vdd) - v(@GP1@))
let g2 = abs(v(vdd) - v(@GP0@))
let g3 = abs(v(@GN1@))
let g4 = abs(v(@GN0@))
let vgs_max = maximum(g1)
foreach q g2 g3 g4
  let mq = maximum($q)
  if mq > vgs_max
    let vgs_max = mq
  end
end
echo RESULT vgs_max $&vgs_max
wrdata @WRDATA@ ish v(bp) v(bm) v(@GP1@) v(@GN0@) idd
.endc
.end
