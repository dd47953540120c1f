* tx: the transmitter's main transient (issue 23). The Tx with the regulator (its vout drives vref, vsns
* tied to vout) and the bandgap (drives the regulator's vbg), at the grid point, into the bus load RLOAD
* || 100 pF between bp and bm and 10 pF from each line to ground (pads and receiver inputs,
* docs/hand-analysis.md section 11). The Tx has its own supply source (vddt) so that its pin current
* (the current-density check) is read apart from the regulator's and the bandgap's (vddr).
* Inputs from an ideal controller, edges TXEDGE (10-90 %, a 0..VDD ramp of TXEDGE/0.8).
* The run (times in ns):
*   0..50      Idle after a power-up (ngspice optran: every source ramped from 0 over 10 us, the state at
*              40 us): the Idle level and common mode (ubi_a, cmi_a)
*   50         TxEN falls (TxD = 0): Idle -> Data_0 (t_idle_active: TxEN at VDD/2 to |uBus| at 80 % of
*              the Data_0 level of the 10 Mbit/s bit)
*   50..350    10 Mbit/s: Data_0, Data_1 (TxD rises at 150), Data_0 (falls at 250); levels at each bit's
*              end (149, 249, 349), delays and edges of the rise at 150 and the fall at 250
*   350..525   40 Mbit/s: TxD 1,0,1,0,1,0,1 (edges every 25 ns from 350); levels at each bit's end,
*              delays and edges of the rise at 400 and the fall at 425 (each after a 25 ns bit)
*   525        TxEN rises (Data_1 -> Idle): t_active_idle = TxEN at VDD/2 to the last time |uBus| falls
*              under 30 mV
*   525..725   Idle: level and common mode at 720 (ubi_b, cmi_b); supply current averaged over 640..720
*   725        the Idle_LP request rises: lp_time = the request at VDD/2 to the later of the two lines'
*              last fall under 100 mV; lp_level = the higher line at 949 (the run ends at 950)
* The 20-80 % thresholds of both rates are those of the 10 Mbit/s steady levels (Data_0 at 349, Data_1
* at 249); the delays' output threshold their middle. Steps of at most 0.5 ns (0.1 ns moved the edges
* and delays by < 0.03 ns at tt: hand-sizing.md section 9).
.lib "@LIB@" @CORNER@
.include "@DUT_BANDGAP@"
.include "@DUT_REGULATOR@"
.include "@DUT@"
.temp @TEMP@
.param vd=@VDD@ tr={@TXEDGE@/0.8}
vddt vddt 0 dc @VDD@
vddr vddr 0 dc @VDD@
vss vss 0 0
xbg vddr vss vbg bandgap
xreg vddr vss vbg vref vref regulator
xdut vddt vss txd txen lpreq vref bp bm tx
vtxd txd 0 pwl(0 0 150n 0 {150n+tr} {vd} 250n {vd} {250n+tr} 0 350n 0 {350n+tr} {vd} 375n {vd} {375n+tr} 0
+ 400n 0 {400n+tr} {vd} 425n {vd} {425n+tr} 0 450n 0 {450n+tr} {vd} 475n {vd} {475n+tr} 0 500n 0 {500n+tr} {vd})
vtxen txen 0 pwl(0 {vd} 50n {vd} {50n+tr} 0 525n 0 {525n+tr} {vd})
vlp lpreq 0 pwl(0 0 725n 0 {725n+tr} {vd})
rload bp bm @RLOAD@
cload bp bm @CLOAD@
cbp bp 0 10p
cbm bm 0 10p
.control
set num_threads=1
option rshunt=1e12 reltol=3e-4
optran 0 0 0 100n 40u 10u
tran 0.1n 950n 0 0.5n
let ub = v(bp) - v(bm)
let aub = abs(ub)
let cmv = (v(bp) + v(bm))/2
let idd = -(i(vddt) + i(vddr))
let iddtx = -i(vddt)
let half = @VDD@/2
* Idle levels: after the power-up and 195 ns after the return to Idle
meas tran ubi_a find aub at=45n
meas tran cmi_a find cmv at=45n
meas tran ubi_b find aub at=720n
meas tran cmi_b find cmv at=720n
echo RESULT ubi_a $&ubi_a
echo RESULT ubi_b $&ubi_b
echo RESULT cmi_a $&cmi_a
echo RESULT cmi_b $&cmi_b
* 10 Mbit/s levels at each bit's end
meas tran u10a find ub at=149n
meas tran u10b find ub at=249n
meas tran u10c find ub at=349n
meas tran c10a find cmv at=149n
meas tran c10b find cmv at=249n
meas tran c10c find cmv at=349n
let a10 = abs(vector(3))
let a10[0] = abs(u10a)
let a10[1] = abs(u10b)
let a10[2] = abs(u10c)
let ubmin_10 = minimum(a10)
let ubmax_10 = maximum(a10)
let s10 = abs(vector(3))
let s10[0] = abs(c10a - cmi_a)
let s10[1] = abs(c10b - cmi_a)
let s10[2] = abs(c10c - cmi_a)
let cmstep_10 = maximum(s10)
echo RESULT ubmin_10 $&ubmin_10
echo RESULT ubmax_10 $&ubmax_10
echo RESULT cmstep_10 $&cmstep_10
* 40 Mbit/s levels at each bit's end (374 .. 524)
let a40 = abs(vector(7))
let s40 = abs(vector(7))
let k = 0
foreach tb 374n 399n 424n 449n 474n 499n 524n
  meas tran uu find ub at=$tb
  meas tran cc find cmv at=$tb
  let a40[k] = abs(uu)
  let s40[k] = abs(cc - cmi_a)
  let k = k + 1
end
let ubmin_40 = minimum(a40)
let ubmax_40 = maximum(a40)
let cmstep_40 = maximum(s40)
echo RESULT ubmin_40 $&ubmin_40
echo RESULT ubmax_40 $&ubmax_40
echo RESULT cmstep_40 $&cmstep_40
* thresholds: 20 / 50 / 80 % between the 10 Mbit/s Data_0 (349) and Data_1 (249) levels
let lo = u10c + 0.2*(u10b - u10c)
let mid = u10c + 0.5*(u10b - u10c)
let hi = u10c + 0.8*(u10b - u10c)
meas tran tr_10 trig ub val=$&lo rise=1 td=150n targ ub val=$&hi rise=1 td=150n
meas tran tf_10 trig ub val=$&hi fall=1 td=250n targ ub val=$&lo fall=1 td=250n
meas tran tr_40 trig ub val=$&lo rise=1 td=400n targ ub val=$&hi rise=1 td=400n
meas tran tf_40 trig ub val=$&hi fall=1 td=425n targ ub val=$&lo fall=1 td=425n
meas tran tpr_10 trig v(txd) val=$&half rise=1 td=149n targ ub val=$&mid rise=1 td=150n
meas tran tpf_10 trig v(txd) val=$&half fall=1 td=249n targ ub val=$&mid fall=1 td=250n
meas tran tpr_40 trig v(txd) val=$&half rise=1 td=399n targ ub val=$&mid rise=1 td=400n
meas tran tpf_40 trig v(txd) val=$&half fall=1 td=424n targ ub val=$&mid fall=1 td=425n
let ted_10 = abs(tr_10 - tf_10)
let ted_40 = abs(tr_40 - tf_40)
let mism_10 = abs(tpr_10 - tpf_10)
let mism_40 = abs(tpr_40 - tpf_40)
echo RESULT tr_10 $&tr_10
echo RESULT tf_10 $&tf_10
echo RESULT tr_40 $&tr_40
echo RESULT tf_40 $&tf_40
echo RESULT ted_10 $&ted_10
echo RESULT ted_40 $&ted_40
echo RESULT tpr_10 $&tpr_10
echo RESULT tpf_10 $&tpf_10
echo RESULT tpr_40 $&tpr_40
echo RESULT tpf_40 $&tpf_40
echo RESULT mism_10 $&mism_10
echo RESULT mism_40 $&mism_40
* Idle -> active: TxEN at VDD/2 (falling) to |uBus| at 80 % of the Data_0 level (149)
let a80 = 0.8*abs(u10a)
meas tran tia trig v(txen) val=$&half fall=1 targ aub val=$&a80 rise=1 td=50n
* active -> Idle: TxEN at VDD/2 (rising) to the last fall of |uBus| under 30 mV before the Idle_LP request
meas tran tai trig v(txen) val=$&half rise=1 td=520n targ aub val=0.03 fall=last td=520n
echo RESULT tia $&tia
echo RESULT tai $&tai
* Idle_LP: the request at VDD/2 to the later of the lines' last falls under 100 mV; the level at 949
meas tran tlpp trig v(lpreq) val=$&half rise=1 targ v(bp) val=0.1 fall=last td=725n
meas tran tlpm trig v(lpreq) val=$&half rise=1 targ v(bm) val=0.1 fall=last td=725n
let tlp = tlpp
if tlpm > tlpp
  let tlp = tlpm
end
meas tran lpp find v(bp) at=949n
meas tran lpm find v(bm) at=949n
let lplev = lpp
if lpm > lpp
  let lplev = lpm
end
echo RESULT tlp $&tlp
echo RESULT lplev $&lplev
* supply currents (A, into the supply pins): Tx + regulator + bandgap over the Data bits (10 Mbit/s:
* 150..350, 40 Mbit/s: 375..525) and in Idle (640..720); the Tx's own pin over the same Data windows
meas tran idd_10 avg idd from=150n to=350n
meas tran idd_40 avg idd from=375n to=525n
meas tran iddi avg idd from=640n to=720n
meas tran itx_10 avg iddtx from=150n to=350n
meas tran itx_40 avg iddtx from=375n to=525n
let idd_tx = itx_10
if itx_40 > itx_10
  let idd_tx = itx_40
end
echo RESULT idd_10 $&idd_10
echo RESULT idd_40 $&idd_40
echo RESULT iddi $&iddi
echo RESULT idd_tx $&idd_tx
* the waveform for the plot (columns 1-5) and for the cross-checks' Tcl decoders (flow/lib/xcheck.tcl),
* columns counted from 1: 1 ub, 2 cm, 3 TxD, 4 TxEN, 5 the request, 6 the supply current (Tx, regulator,
* bandgap), 7 bp, 8 bm, 9 vref, 10 VDD/2 (constant), 11 ub - mid + VDD/2, 12 ub - lo, 13 ub - hi + VDD/2,
* 14 ub - hi, 15 ub - lo + VDD/2, 16 |ub| - 0.8 |Data_0| + VDD/2, 17 0.03 - |ub| + VDD/2,
* 18 0.1 - max(bp, bm) + VDD/2, 19 max(bp, bm), 20 |ub|, 21 the Tx's own supply current
let halfv = 0*ub + half
let c11 = ub - mid + half
let c12 = ub - lo
let c13 = ub - hi + half
let c14 = ub - hi
let c15 = ub - lo + half
let c16 = aub - a80 + half
let c17 = 0.03 - aub + half
let lpmx = (v(bp) + v(bm) + abs(v(bp) - v(bm)))/2
let c18 = 0.1 - lpmx + half
wrdata @WRDATA@ ub cmv v(txd) v(txen) v(lpreq) idd v(bp) v(bm) v(vref) halfv c11 c12 c13 c14 c15 c16 c17 c18 lpmx aub iddtx
.endc
.end
