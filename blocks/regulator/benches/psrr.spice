* regulator power-supply rejection (reg_psrr_10k, reg_psrr_1m): the supply of both the bandgap and the
* regulator is the ac source (1 V); PSRR = -20 log10 |v(vout)/v(vdd)| in dB, read at 10 kHz and 1 MHz
* (reg.psrr_freq) off an ac sweep of 40 points a decade. LOAD and CL as in loop.spice (the row's load
* is 2 mA; CL the Idle bus capacitance). The operating point as in loop.spice (Newton at reltol 1e-5,
* held against vout = vbg x 18/11, a power-up if it does not regulate).
.lib "@LIB@" @CORNER@
.include "@DUT_BANDGAP@"
.include "@DUT@"
.temp @TEMP@
vdd vdd 0 dc @VDD@ ac 1
vreg vdd vddr dc 0
vss vss 0 0
xbg vdd vss vbg bandgap
xreg vddr vss vbg vout vout regulator
vctl ctl 0 dc @LOAD@
bload vout 0 i = v(ctl)*tanh(v(vout)/0.05)
cl vout 0 @CL@
.control
set num_threads=1
* the operating point: Newton from the all-zero guess (gmin and source stepping if needed), with
* rshunt; if it does not regulate, a power-up instead (optran, RETRY line)
option reltol=1e-5 vntol=1e-8 rshunt=1e12
op
if abs(v(vout) - 18/11*v(vbg)) > 0.01
  echo RETRY op: Newton landed on vout $&v(vout), vbg $&v(vbg): a power-up (optran) instead
  optran 0 0 0 100n 60u 10u
  op
end
if abs(v(vout) - 18/11*v(vbg)) > 0.01
  echo Error: no regulating operating point (vout $&v(vout), vbg $&v(vbg))
end
ac dec 40 10 100meg
let rej = -db(v(vout))
meas ac psrr_10k find rej at=@F10K@
meas ac psrr_1m find rej at=@F1M@
echo RESULT psrr_10k $&psrr_10k
echo RESULT psrr_1m $&psrr_1m
.endc
.end
