* regulator cross-check of the load-step reports (block.tcl 'xcheck'): the step bench's stimulus (at T0
* the bridge opens and the idle switches tie the bus to the output; step.spice
* says what each element stands for) run again at reltol 1e-5 with steps of at most 1 ns, the waveform
* read by the flow's Tcl: over and under by decode xpeak (the extremes after T0
* against the output's mean over the last HOLD before TEND), settle by decode xsettle (+-1 % around
* that mean, the crossing interpolated between samples), not by ngspice vectors against the last sample.
.lib "@LIB@" @CORNER@
.include "@DUT_BANDGAP@"
.include "@DUT@"
.temp @TEMP@
.option reltol=1e-5
.param t0=@T0@
vdd vdd 0 dc @VDD@
vss vss 0 0
xbg vdd vss vbg bandgap
xreg vdd vss vbg vout vout regulator
vctl ctl 0 dc @LOAD@
bload vout 0 i = v(ctl)*tanh(v(vout)/0.05)
cl vout 0 2p
vsw sw 0 pwl(0 0 {t0} 0 {t0+1n} 1)
vdp dp 0 dc {@CMD@+0.65}
vdm dm 0 dc {@CMD@-0.65}
sdp dp bp sw 0 swbridge
sdm dm bm sw 0 swbridge
sip vout bp sw 0 swidle
sim vout bm sw 0 swidle
.model swidle sw vt=0.5 vh=0.01 ron=@RIDLE@ roff=1e9
.model swbridge sw vt=0.5 vh=0.01 ron=1e9 roff=10
cbus bp bm 100p
rterm bp bm 40
cbp bp 0 10p
cbm bm 0 10p
.control
set num_threads=1
* the Data operating point by a power-up (optran), as in step.spice; then steps of at most 1 ns (the
* figure's bench: 2 ns)
option rshunt=1e12
optran 0 0 0 100n 40u 10u
tran 0.25n @TEND@ 0 1n
wrdata @WRDATA@ v(vout)
let npt = length(v(vout))
echo RESULT points $&npt
.endc
.end
