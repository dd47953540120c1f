* tx: the cross-check of tran.spice (issue 23; flow/lib/xcheck.tcl). The same sequence of states and
* inputs (tran.spice's header), another deck: reltol 1e-4 (tran.spice: 3e-4) and steps of
* at most 0.2 ns (0.5 ns), and another measurement code: no 'meas'; the waveforms are put on a uniform
* 20 ps grid (linearize, at the tran's print step) and every figure is read from the samples by vector arithmetic: a level is the
* sample at the instant, an edge or a delay the first sample past its threshold in a window (each time
* to within one 20 ps sample, early by up to 20 ps), an average the mean of the samples of a window.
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
option rshunt=1e12 reltol=1e-4
optran 0 0 0 100n 40u 10u
tran 20p 950n 0 0.2n
let ubr = v(bp) - v(bm)
let cmr = (v(bp) + v(bm))/2
let iddr = -(i(vddt) + i(vddr))
let iddtr = -i(vddt)
let txdr = v(txd)
let txenr = v(txen)
let lpr = v(lpreq)
let bpr = v(bp)
let bmr = v(bm)
linearize ubr cmr iddr iddtr txdr txenr lpr bpr bmr
let dt = 20p
let ub = ubr
let nt = length(ub)
let tt = vector(nt)*dt
let half = @VDD@/2
* sample at time T: index T/dt (the grid starts at 0)
define at(w, t) w[floor(t/dt + 0.5)]
* first sample at or past a threshold, rising (w ge th) or falling (w le th), between t1 and t2
define firstup(w, th, t1, t2) minimum(tt*(w ge th)*(tt ge t1)*(tt le t2) + 1*(1 - (w ge th)*(tt ge t1)*(tt le t2)))
define firstdn(w, th, t1, t2) minimum(tt*(w le th)*(tt ge t1)*(tt le t2) + 1*(1 - (w le th)*(tt ge t1)*(tt le t2)))
let aub = abs(ub)
let cm = cmr
let xubi_a = at(aub, 45n)
let xubi_b = at(aub, 720n)
let xcmi_a = at(cm, 45n)
let xcmi_b = at(cm, 720n)
echo RESULT xubi_a $&xubi_a
echo RESULT xubi_b $&xubi_b
echo RESULT xcmi_a $&xcmi_a
echo RESULT xcmi_b $&xcmi_b
let u10 = vector(3)
let c10 = vector(3)
let u10[0] = at(ub, 149n)
let u10[1] = at(ub, 249n)
let u10[2] = at(ub, 349n)
let c10[0] = at(cm, 149n)
let c10[1] = at(cm, 249n)
let c10[2] = at(cm, 349n)
let xubmin_10 = minimum(abs(u10))
let xubmax_10 = maximum(abs(u10))
let xcmstep_10 = maximum(abs(c10 - xcmi_a))
let u40 = vector(7)
let c40 = vector(7)
let k = 0
while k < 7
  let tb = 374n + k*25n
  let u40[k] = at(ub, tb)
  let c40[k] = at(cm, tb)
  let k = k + 1
end
let xubmin_40 = minimum(abs(u40))
let xubmax_40 = maximum(abs(u40))
let xcmstep_40 = maximum(abs(c40 - xcmi_a))
echo RESULT xubmin_10 $&xubmin_10
echo RESULT xubmax_10 $&xubmax_10
echo RESULT xubmin_40 $&xubmin_40
echo RESULT xubmax_40 $&xubmax_40
echo RESULT xcmstep_10 $&xcmstep_10
echo RESULT xcmstep_40 $&xcmstep_40
* thresholds from this run's own 10 Mbit/s levels
let d1 = u10[1]
let d0 = u10[2]
let lo = d0 + 0.2*(d1 - d0)
let mid = d0 + 0.5*(d1 - d0)
let hi = d0 + 0.8*(d1 - d0)
let txd = txdr
let txen = txenr
let xtr_10 = firstup(ub, hi, 150n, 250n) - firstup(ub, lo, 150n, 250n)
let xtf_10 = firstdn(ub, lo, 250n, 350n) - firstdn(ub, hi, 250n, 350n)
let xtr_40 = firstup(ub, hi, 400n, 425n) - firstup(ub, lo, 400n, 425n)
let xtf_40 = firstdn(ub, lo, 425n, 450n) - firstdn(ub, hi, 425n, 450n)
let xted_10 = abs(xtr_10 - xtf_10)
let xted_40 = abs(xtr_40 - xtf_40)
let xtpr_10 = firstup(ub, mid, 150n, 250n) - firstup(txd, half, 149n, 160n)
let xtpf_10 = firstdn(ub, mid, 250n, 350n) - firstdn(txd, half, 249n, 260n)
let xtpr_40 = firstup(ub, mid, 400n, 425n) - firstup(txd, half, 399n, 410n)
let xtpf_40 = firstdn(ub, mid, 425n, 450n) - firstdn(txd, half, 424n, 435n)
let xmism_10 = abs(xtpr_10 - xtpf_10)
let xmism_40 = abs(xtpr_40 - xtpf_40)
echo RESULT xtr_10 $&xtr_10
echo RESULT xtf_10 $&xtf_10
echo RESULT xtr_40 $&xtr_40
echo RESULT xtf_40 $&xtf_40
echo RESULT xted_10 $&xted_10
echo RESULT xted_40 $&xted_40
echo RESULT xtpr_10 $&xtpr_10
echo RESULT xtpf_10 $&xtpf_10
echo RESULT xtpr_40 $&xtpr_40
echo RESULT xtpf_40 $&xtpf_40
echo RESULT xmism_10 $&xmism_10
echo RESULT xmism_40 $&xmism_40
* Idle -> active: TxEN under VDD/2 to |uBus| past 80 % of the Data_0 level; active -> Idle: TxEN past
* VDD/2 to the last sample of |uBus| above 30 mV (before the request at 725)
let a80 = 0.8*abs(d0)
let xtia = firstup(aub, a80, 50n, 150n) - firstdn(txen, half, 49n, 60n)
let xtai = maximum(tt*(aub gt 0.03)*(tt ge 525n)*(tt le 720n)) + dt - firstup(txen, half, 524n, 535n)
echo RESULT xtia $&xtia
echo RESULT xtai $&xtai
* Idle_LP: the request past VDD/2 to the last sample of either line above 100 mV; the level at 949
let lpmx = (bpr + bmr + abs(bpr - bmr))/2
let xtlp = maximum(tt*(lpmx gt 0.1)*(tt ge 725n)) + dt - firstup(lpr, half, 724n, 735n)
let xlplev = at(lpmx, 949n)
echo RESULT xtlp $&xtlp
echo RESULT xlplev $&xlplev
* supply currents: the mean of the samples of each window
let w10 = (tt ge 150n)*(tt lt 350n)
let w40 = (tt ge 375n)*(tt lt 525n)
let wi = (tt ge 640n)*(tt lt 720n)
let xidd_10 = mean(iddr*w10)/mean(w10)
let xidd_40 = mean(iddr*w40)/mean(w40)
let xiddi = mean(iddr*wi)/mean(wi)
echo RESULT xidd_10 $&xidd_10
echo RESULT xidd_40 $&xidd_40
echo RESULT xiddi $&xiddi
* the waveform for the flow's Tcl (the delay mismatch): 1 TxD, 2 VDD/2, 3 ub - mid + VDD/2
let halfv = 0*ub + half
let c3 = ub - mid + half
wrdata @WRDATA@ txd halfv c3
.endc
.end
