* regulator load step: the bus returning from Data to Idle (issue 22; reported, no table row). The
* transmitter's bridge drives the lines BP/BM to CMD +- 0.65 V (|uBus| 1.3 V, docs/hand-analysis.md
* section 11) until T0; at T0 the bridge opens and both idle switches (RIDLE each) tie the lines to the
* reference: the bus's 100 pF and 40 ohm termination between the lines and each line's 10 pF to
* ground are then switched onto the output, whose own side holds the on-chip 20 pF and 2 pF of switch
* drains. CMD is the Data common mode: 1.7 V (the lines' charge pulls the output down; the pass device
* must source) and 2.2 V (the lines push it up; only the divider and the load take the charge away),
* the ends of section 11's 1.71..2.21 V. The bridge and the switches are ideal stimuli of the bench.
* The initial point (Data) is the operating point of a power-up (ngspice optran: a 40 us transient
* with every source ramped from 0 over 10 us, its state at the end: it never lands on the non-physical
* xhigh_po states Newton met in loop.spice; rshunt 1e12 as there), so the transient itself covers only
* the step: T0 after its start, TEND in all, steps of at most 2 ns (20 ns steps were seen to bend the
* ringing after the step and move the settling by 40 ns).
* Results (from T0 to the end, TEND): vfinal = the output at TEND; over = max(vout) - vfinal,
* under = vfinal - min(vout); settle = the last time the output is outside +-1 % of vfinal, less T0.
.lib "@LIB@" @CORNER@
.include "@DUT_BANDGAP@"
.include "@DUT@"
.temp @TEMP@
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
option rshunt=1e12
optran 0 0 0 100n 40u 10u
tran 0.5n @TEND@ 0 2n
let n = length(v(vout))
let vf = v(vout)[n-1]
let after = time ge @T0@
let vmx = maximum(v(vout)*after + vf*(1-after))
let vmn = minimum(v(vout)*after + vf*(1-after))
let over = vmx - vf
let under = vf - vmn
let outside = (abs(v(vout) - vf) gt 0.01*vf)*after
let settle = maximum(time*outside) - @T0@
if settle < 0
  let settle = 0
end
echo RESULT vfinal $&vf
echo RESULT over $&over
echo RESULT under $&under
echo RESULT settle $&settle
wrdata @WRDATA@ v(vout) v(bp) v(bm)
.endc
.end
