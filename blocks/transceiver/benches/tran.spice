* transceiver: delays, current, TSS and Data_0 hold (issue 24; docs/hand-analysis.md section 14).
* Node A's transceiver into the bus RLOAD || CLOAD between bp and bm and 10 pF from each line to ground
* (as the prbs bench), the controller's inputs ideal PWL ramps lasting TXEDGE/0.8 (10-90 % = TXEDGE).
* Two frames, each a transmission start sequence (TSS, a run of Data_0 after Idle, TxD falling with TxEN),
* data, a last Data_0 bit and the return to Idle (TxEN rises), times in ns:
*   0..100      Idle (from the powered-up Idle: the start, control section)
*   100         frame 1, 10 Mbit/s: TxEN and TxD fall: TSS of 8 bits (800 ns, longer than the
*               activity reaction limit 450 ns, so Rdata falls inside it)
*   900..1700   data 1 0 1 1 0 0 1 0: TxD rises at 900, 1100, 1500 and falls at 1000, 1300, 1600
*   1700        TxEN rises (Data_0 -> Idle); Idle until 2400 (idle current averaged over 2200..2400)
*   2400        frame 2, 40 Mbit/s: TSS of 24 bits (600 ns)
*   3000..3250  data 1 0 1 1 0 0 1 0 1 0: TxD rises at 3000, 3050, 3150, 3200, falls at 3025, 3100,
*               3175, 3225
*   3250        TxEN rises (Data_0 -> Idle)
*   3700        the Idle_LP request rises (the lines to 0 V); the run ends at 4000
* Results (s, A; the figures' units come from the table):
*   tpr_10 tpf_10 tpr_40 tpf_40   TxD at VDD/2 to Rdata at VDD/2, the largest over the frame's rising
*               (falling) data edges (the first rise ends the TSS: every history, long run or single bit)
*   mism_10 mism_40               |tpr - tpf| of the frame
*   tact_10 tact_40               TxEN at VDD/2 (falling) to the first fall of Rdata through VDD/2
*   tss_10 tss_40                 the shortest TSS of which Rdata shows at least one Data_0 bit: a TSS
*               of N bits ends with the rise of TxD at N Tb, Rdata rises tpr1 later (the delay of the
*               first rise) and fell at tact, so it shows N Tb + tpr1 - tact of Data_0; at least one bit
*               asks N >= 1 + (tact - tpr1)/Tb: N = ceil of that (at least 1). (hand-sizing.md section 4)
*   hold_10 hold_40               TxEN at VDD/2 (rising, the frame's end: the last bit Data_0) to Rdata
*               rising through VDD/2 (Rdata stays at Data_0 until Ridle rises)
*   idd_10 idd_40                 supply current averaged over the frame (TxEN low + 50 ns .. TxEN high)
*   iddi                          supply current averaged over 2200..2400 ns (Idle, Ridle high)
*   idd_sup                       the larger of idd_10, idd_40 (supply: 'em transceiver')
*   iddlp                         supply current averaged over 3850..4000 ns (Idle_LP, the lines at 0 V)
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
option rshunt=1e12 reltol=3e-4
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
tran 0.1n 4000n 0 0.5n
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
  tran 0.1n 4000n 0 0.5n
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
let idd = -i(vdd)
let half = @VDD@/2
let ub = v(bp) - v(bm)
* frame 1, 10 Mbit/s: TxD edges at 900 (rise), 1000 (fall), 1100 (rise), 1300 (fall), 1500 (rise), 1600 (fall)
meas tran r1 trig v(txd) val=$&half rise=1 targ v(rdata) val=$&half rise=1 td=880n
meas tran r2 trig v(txd) val=$&half rise=2 targ v(rdata) val=$&half rise=1 td=1080n
meas tran r3 trig v(txd) val=$&half rise=3 targ v(rdata) val=$&half rise=1 td=1480n
meas tran f1 trig v(txd) val=$&half fall=2 targ v(rdata) val=$&half fall=1 td=980n
meas tran f2 trig v(txd) val=$&half fall=3 targ v(rdata) val=$&half fall=1 td=1280n
meas tran f3 trig v(txd) val=$&half fall=4 targ v(rdata) val=$&half fall=1 td=1580n
let tpr_10 = max(max(r1, r2), r3)
let tpf_10 = max(max(f1, f2), f3)
let mism_10 = abs(tpr_10 - tpf_10)
echo RESULT tpr_10 $&tpr_10
echo RESULT tpf_10 $&tpf_10
echo RESULT mism_10 $&mism_10
meas tran tact_10 trig v(txen) val=$&half fall=1 targ v(rdata) val=$&half fall=1 td=90n
echo RESULT tact_10 $&tact_10
let n10 = 1 + (tact_10 - r1)/100n
let tss_10 = max(1, ceil(n10))
if tact_10 > 800n
  let tss_10 = 99
end
echo RESULT tss_10 $&tss_10
meas tran hold_10 trig v(txen) val=$&half rise=1 targ v(rdata) val=$&half rise=1 td=1690n
echo RESULT hold_10 $&hold_10
meas tran idd_10 avg idd from=150n to=1700n
echo RESULT idd_10 $&idd_10
meas tran iddi avg idd from=2200n to=2400n
echo RESULT iddi $&iddi
* frame 2, 40 Mbit/s: rises at 3000, 3050, 3150, 3200; falls at 3025, 3100, 3175, 3225 (TxD's 6th..9th
* rises and falls: 3 rises and 4 falls in frame 1 and its TSS)
meas tran s1 trig v(txd) val=$&half rise=5 targ v(rdata) val=$&half rise=1 td=2990n
meas tran s2 trig v(txd) val=$&half rise=6 targ v(rdata) val=$&half rise=1 td=3040n
meas tran s3 trig v(txd) val=$&half rise=7 targ v(rdata) val=$&half rise=1 td=3140n
meas tran s4 trig v(txd) val=$&half rise=8 targ v(rdata) val=$&half rise=1 td=3190n
meas tran g1 trig v(txd) val=$&half fall=6 targ v(rdata) val=$&half fall=1 td=3015n
meas tran g2 trig v(txd) val=$&half fall=7 targ v(rdata) val=$&half fall=1 td=3090n
meas tran g3 trig v(txd) val=$&half fall=8 targ v(rdata) val=$&half fall=1 td=3165n
meas tran g4 trig v(txd) val=$&half fall=9 targ v(rdata) val=$&half fall=1 td=3215n
let tpr_40 = max(max(s1, s2), max(s3, s4))
let tpf_40 = max(max(g1, g2), max(g3, g4))
let mism_40 = abs(tpr_40 - tpf_40)
echo RESULT tpr_40 $&tpr_40
echo RESULT tpf_40 $&tpf_40
echo RESULT mism_40 $&mism_40
meas tran tact_40 trig v(txen) val=$&half fall=2 targ v(rdata) val=$&half fall=1 td=2390n
echo RESULT tact_40 $&tact_40
let n40 = 1 + (tact_40 - s1)/25n
let tss_40 = max(1, ceil(n40))
if tact_40 > 600n
  let tss_40 = 99
end
echo RESULT tss_40 $&tss_40
meas tran hold_40 trig v(txen) val=$&half rise=2 targ v(rdata) val=$&half rise=1 td=3240n
echo RESULT hold_40 $&hold_40
meas tran idd_40 avg idd from=2450n to=3250n
echo RESULT idd_40 $&idd_40
* the larger of the two frames' averages (the supply pins' current density: 'em transceiver')
let idd_sup = max(idd_10, idd_40)
echo RESULT idd_sup $&idd_sup
meas tran iddlp avg idd from=3850n to=4000n
echo RESULT iddlp $&iddlp
wrdata @WRDATA@ v(txd) half v(rdata) v(ridle) v(txen) ub idd
.endc
.end
