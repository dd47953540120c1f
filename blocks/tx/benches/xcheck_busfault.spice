* tx bus fault, the cross-check (issue 23; flow/lib/xcheck.tcl): the mirror of busfault.spice, BM shorted
* to ground through RSHORT (the bridge is symmetric by construction: MP0/MN1 take the roles of MP1/MN0),
* the sequence mirrored (TxD = 0 first: Data_0 drives BM high into the short, Data_1 at 150 ns, Data_0 at
* 250 ns), the end at 300 ns; steps of at most 0.1 ns
* (busfault.spice's reason). Results by vector code, not meas: xish_peak = maximum() of the short's
* current; xvspan from the elementwise maximum and minimum of every node's waveform (one vector each);
* xvsw_max, xvgs_max likewise. The waveform: 1 |short current|, 2 the supply current.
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
vtxd txd 0 pwl(0 0 150n 0 {150n+tr} {vd} 250n {vd} {250n+tr} 0)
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
let idd = -(i(vddt) + i(vddr))
let xish_peak = maximum(ish)
echo RESULT xish_peak $&xish_peak
* every node's running extremes, elementwise: hi = max over nodes, lo = min over nodes at each time
let hi = v(vdd)
let lo = v(vdd)
foreach nd vss txd txen lpreq vref bp bm @GP1@ @GN1@ @GP0@ @GN0@
  let hi = (hi + v($nd) + abs(hi - v($nd)))/2
  let lo = (lo + v($nd) - abs(lo - v($nd)))/2
end
if @ALLNODES@ > 0
  foreach nd xdut.a xdut.d0 xdut.d0n xdut.d0s xdut.d1 xdut.d1n xdut.d1s xdut.en xdut.en1 xdut.gds xdut.gi xdut.gis xdut.gs0 xdut.gs1 xdut.ia xdut.ib xdut.lpg xdut.lpm xdut.lpn xdut.lpp xdut.n0a xdut.n0d xdut.n1a xdut.n1d xdut.nb xdut.p0a xdut.p0d xdut.p1a xdut.p1d xdut.pb xdut.txdb xdut.txdn xdut.x
    let hi = (hi + v($nd) + abs(hi - v($nd)))/2
    let lo = (lo + v($nd) - abs(lo - v($nd)))/2
  end
end
let xvspan = maximum(hi) - minimum(lo)
echo RESULT xvspan $&xvspan
* the switches' |Vds| and the output switches' |Vgs|, elementwise maxima
let a1 = abs(v(vdd) - v(bp))
let a2 = abs(v(bp))
let a3 = abs(v(vdd) - v(bm))
let a4 = abs(v(bm))
let a5 = abs(v(vref) - v(bp))
let a6 = abs(v(vref) - v(bm))
let m12 = (a1 + a2 + abs(a1 - a2))/2
let m34 = (a3 + a4 + abs(a3 - a4))/2
let m56 = (a5 + a6 + abs(a5 - a6))/2
let m14 = (m12 + m34 + abs(m12 - m34))/2
let msw = (m14 + m56 + abs(m14 - m56))/2
let xvsw_max = maximum(msw)
echo RESULT xvsw_max $&xvsw_max
let b1 = abs(v(vdd) - v(@GP1@))
let b2 = abs(v(vdd) - v(@GP0@))
let b3 = abs(v(@GN1@))
let b4 = abs(v(@GN0@))
let n12 = (b1 + b2 + abs(b1 - b2))/2
let n34 = (b3 + b4 + abs(b3 - b4))/2
let mg = (n12 + n34 + abs(n12 - n34))/2
let xvgs_max = maximum(mg)
echo RESULT xvgs_max $&xvgs_max
wrdata @WRDATA@ ish idd
.endc
.end
