* transceiver: the cross-check of tran.spice (issue 24; flow/lib/xcheck.tcl). The same two frames
* (tran.spice's header), another deck: reltol 1e-4 (tran.spice: 3e-4) and steps of at most 0.2 ns
* (0.5 ns), Gear integration (trapezoidal); another measurement code: no 'meas'.
*   delays, their mismatch, the Data_0 hold, the averages: the flow's Tcl (decode xdelay, xmismatch,
*     xavg) on this run's waveform (wrdata below: 1 TxD of frame 1 only, 2 VDD/2, 3 Rdata, 4 TxD of
*     frame 2 only, 5 TxEN, 6 the supply current; Idle_LP from 3700 ns as tran.spice); TxD outside its frame's data (850..1650 ns,
*     2990..3240 ns) is set to 0, where it is 0 anyway at the window's ends, so that only the frame's
*     data edges count
*   the TSS: the width W of the Data_0 that Rdata shows in the frame's TSS (from Rdata's fall to its
*     rise after the TSS), read as the first samples past VDD/2 on a uniform 20 ps grid: the TSS of
*     N bits shows W - (Ntss - N) Tb (Ntss = 8 at 10 Mbit/s, 24 at 40), so the shortest with at least
*     one bit is N = ceil(Ntss + 1 - W/Tb) (at least 1); tran.spice gets it from two delays instead.
.lib "@LIB@" @CORNER@
.include "@DUT_BANDGAP@"
.include "@DUT_REGULATOR@"
.include "@DUT_TX@"
.include "@DUT_SLICE@"
.include "@DUT@"
.temp @TEMP@
* the linear solver: ngspice's Sparse 1.3 for the schematic, KLU for the extracted netlist (block.tcl
* -levelvars; the slice's extracted PRBS ran 1.6x faster with KLU, edges within 0.1 ns)
.option @SOLVER@
.param vd=@VDD@ tr={@TXEDGE@/0.8}
vdd vdd 0 dc @VDD@
vss vss 0 0
xdut vdd vss txd txen lpreq rdata ridle bp bm transceiver
vtxd txd 0 pwl(0 {vd} 100n {vd} {100n+tr} 0 900n 0 {900n+tr} {vd} 1000n {vd} {1000n+tr} 0 1100n 0 {1100n+tr} {vd}
+ 1300n {vd} {1300n+tr} 0 1500n 0 {1500n+tr} {vd} 1600n {vd} {1600n+tr} 0 1700n 0 {1700n+tr} {vd}
+ 2400n {vd} {2400n+tr} 0 3000n 0 {3000n+tr} {vd} 3025n {vd} {3025n+tr} 0 3050n 0 {3050n+tr} {vd}
+ 3100n {vd} {3100n+tr} 0 3150n 0 {3150n+tr} {vd} 3175n {vd} {3175n+tr} 0 3200n 0 {3200n+tr} {vd}
+ 3225n {vd} {3225n+tr} 0 3250n 0 {3250n+tr} {vd})
vtxen txen 0 pwl(0 {vd} 100n {vd} {100n+tr} 0 1700n 0 {1700n+tr} {vd} 2400n {vd} {2400n+tr} 0 3250n 0 {3250n+tr} {vd})
vlp lpreq 0 pwl(0 0 3700n 0 {3700n+tr} {vd})
rload bp bm @RLOAD@
cload bp bm @CLOAD@
cbp bp 0 10p
cbm bm 0 10p
cl1 rdata 0 20f
cl2 ridle 0 20f
.control
set num_threads=1
option rshunt=1e12 reltol=1e-4 method=gear
* The start (issues 30, 41; hand-sizing.md section 10): the operating point by source stepping, a DC
* power-up (optran 0 0 1: every source raised from 0 in steps, each step's solution the next one's
* guess: a path from the unpowered circuit that stays at physical voltages), and the power-up
* transient (every source ramped from 0 over 10 us, 40 us in all) only when the stepping fails. Not
* Newton from the all-zero guess nor gmin stepping first: on the extracted netlist their iterates
* reach the kit's xhigh_po model beyond ~107 V across a piece, where its resistance falls to zero and
* below, and gmin stepping then ends on such a false root (the level shift's output at 169 kV, both
* lines at -0.83 V; or bp at 4.37 V with mA through the node shunts): at ff_rl/-40 C/3.63 V 8 of 12
* starts with 45 ohm, on 5 of 6 extractions (issue 41). The start is held to the powered-up Idle: Rdata and Ridle
* high and both lines inside the receiver's common-mode range 1.5..2.5 V at the start, and the
* supply current returning through vss: |i(vdd) + i(vss)| averaged over 50..90 ns, before the first
* stimulus edge, < 1 uA (a false root's current leaves through the node shunts, option rshunt; a good
* start leaves ~30 nA there. Not at the start itself: the power-up transient's last 100 ns step
* leaves up to 21 uA of capacitor current there, < 0.4 uA 0.2 ns later; nor the largest value: the
* integration's own ripple reaches +-1 uA around the mean). Any other start is redone by gmin
* stepping (RETRY line; its false roots fail the same test), and a redone start that is no Idle
* either is an error, never a result. ngspice's iteration limit per source step stays at its
* default (itl2 = 50): with 200 a step's Newton iterations reached a false root (bp -0.86 V, 38 mA
* through the shunts) at 2 of 32 measured starts, with 50 at none of 60.
optran 0 0 1 100n 40u 10u
tran 20p 4000n 0 0.2n
let rd0 = v(rdata)[0]
let ri0 = v(ridle)[0]
let bp0 = v(bp)[0]
let bm0 = v(bm)[0]
let ishw0 = i(vdd) + i(vss)
meas tran ishm0 avg ishw0 from=50n to=90n
let ish0 = abs(ishm0)
let tend0 = vecmax(time)
let bad0 = rd0 lt @VDD@/2 or ri0 lt @VDD@/2 or bp0 lt 1.5 or bp0 gt 2.5 or bm0 lt 1.5 or bm0 gt 2.5 or ish0 gt 1u or tend0 lt 90n
if bad0
  echo RETRY start: Rdata $&rd0 Ridle $&ri0 bp $&bp0 bm $&bm0 V and supply current not through vss $&ish0 A (50..90 ns) is no powered-up Idle: gmin stepping instead
  optran 0 1 0 100n 40u 10u
  tran 20p 4000n 0 0.2n
  let rd1 = v(rdata)[0]
  let ri1 = v(ridle)[0]
  let bp1 = v(bp)[0]
  let bm1 = v(bm)[0]
  let ishw1 = i(vdd) + i(vss)
  meas tran ishm1 avg ishw1 from=50n to=90n
  let ish1 = abs(ishm1)
  let tend1 = vecmax(time)
  let bad1 = rd1 lt @VDD@/2 or ri1 lt @VDD@/2 or bp1 lt 1.5 or bp1 gt 2.5 or bm1 lt 1.5 or bm1 gt 2.5 or ish1 gt 1u or tend1 lt 90n
  if bad1
    echo Error: no powered-up Idle at the start: Rdata $&rd1 Ridle $&ri1 bp $&bp1 bm $&bm1 V and supply current not through vss $&ish1 A (50..90 ns)
  end
end
let half = @VDD@/2
let halfv = 0*v(txd) + half
let tw = time
let c10 = v(txd)*(tw ge 850n)*(tw le 1650n)
let c40 = v(txd)*(tw ge 2990n)*(tw le 3240n)
let iddw = -i(vdd)
wrdata @WRDATA@ c10 halfv v(rdata) c40 v(txen) iddw
let rdr = v(rdata)
linearize rdr
let half = @VDD@/2
let dt = 20p
let nt = length(rdr)
let tt = vector(nt)*dt
define firstup(w, th, t1, t2) minimum(tt*(w ge th)*(tt ge t1)*(tt le t2) + 1*(1 - (w ge th)*(tt ge t1)*(tt le t2)))
define firstdn(w, th, t1, t2) minimum(tt*(w le th)*(tt ge t1)*(tt le t2) + 1*(1 - (w le th)*(tt ge t1)*(tt le t2)))
let w10 = firstup(rdr, half, 900n, 1000n) - firstdn(rdr, half, 100n, 900n)
let w40 = firstup(rdr, half, 3000n, 3025n) - firstdn(rdr, half, 2400n, 3000n)
let xtss_10 = max(1, ceil(9 - w10/100n))
let xtss_40 = max(1, ceil(25 - w40/25n))
echo RESULT xw_10 $&w10
echo RESULT xw_40 $&w40
echo RESULT xtss_10 $&xtss_10
echo RESULT xtss_40 $&xtss_40
.endc
.end
