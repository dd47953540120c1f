* tx bus eye at 40 Mbit/s (issue 23; the datasheet's eye plot, -kind eye, folded at two bit times
* TBIT): the Tx with the regulator and the bandgap into RLOAD || 100 pF, 10 pF per line, sending a
* PRBS5 sequence (x^5 + x^3 + 1, 31 bits: every 5-bit pattern but 00000) and a final 1: 32 bits of
* TBIT from 50 ns, TxEN low from 50 ns to the end (the plot keeps the samples while TxEN is low).
* Result: eye_open, the smallest |uBus| at the bits' centres (the vertical opening, V).
.lib "@LIB@" @CORNER@
.include "@DUT_BANDGAP@"
.include "@DUT_REGULATOR@"
.include "@DUT@"
.temp @TEMP@
.param vd=@VDD@ tr={@TXEDGE@/0.8} tb=@TBIT@
vddt vddt 0 dc @VDD@
vddr vddr 0 dc @VDD@
vss vss 0 0
xbg vddr vss vbg bandgap
xreg vddr vss vbg vref vref regulator
xdut vddt vss txd txen lpreq vref bp bm tx
vtxd txd 0 pwl(
+ 0 {vd} {50n+1*tb} {vd} {50n+1*tb+tr} {0} {50n+5*tb} {0} {50n+5*tb+tr} {vd} {50n+6*tb} {vd} 
+ {50n+6*tb+tr} {0} {50n+8*tb} {0} {50n+8*tb+tr} {vd} {50n+9*tb} {vd} {50n+9*tb+tr} {0} 
+ {50n+10*tb} {0} {50n+10*tb+tr} {vd} {50n+12*tb} {vd} {50n+12*tb+tr} {0} {50n+14*tb} {0} 
+ {50n+14*tb+tr} {vd} {50n+19*tb} {vd} {50n+19*tb+tr} {0} {50n+22*tb} {0} {50n+22*tb+tr} {vd} 
+ {50n+24*tb} {vd} {50n+24*tb+tr} {0} {50n+25*tb} {0} {50n+25*tb+tr} {vd} {50n+28*tb} {vd} 
+ {50n+28*tb+tr} {0} {50n+29*tb} {0} {50n+29*tb+tr} {vd} {50n+30*tb} {vd} {50n+30*tb+tr} {0} 
+ {50n+31*tb} {0} {50n+31*tb+tr} {vd} )
vtxen txen 0 pwl(0 {vd} 40n {vd} {40n+tr} 0)
vlp lpreq 0 dc 0
rload bp bm @RLOAD@
cload bp bm @CLOAD@
cbp bp 0 10p
cbm bm 0 10p
.control
set num_threads=1
option rshunt=1e12
optran 0 0 0 100n 40u 10u
let tstop = 50n + 32*@TBIT@
tran 0.1n $&tstop 0 0.5n
let ub = v(bp) - v(bm)
let aub = abs(ub)
let op = 100
let k = 1
while k < 32
  let tc = 50n + (k + 0.5)*@TBIT@
  meas tran uc find aub at=$&tc
  if uc < op
    let op = uc
  end
  let k = k + 1
end
echo RESULT eye_open $&op
wrdata @WRDATA@ ub v(txen)
.endc
.end
