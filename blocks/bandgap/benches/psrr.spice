* bandgap power-supply rejection (no table row: reported in the datasheet, block.tcl 'report'): the
* supply is the ac source (1 V), the output v(vbg) its transfer; PSRR = -20 log10 |v(vbg)/v(vdd)|,
* in dB, at 10 kHz and 1 MHz (the ac sweep runs 10 Hz..100 MHz, 20 points a decade; the two
* frequencies are read off it by interpolation).
* The operating point: the end of a DC sweep of the supply from 0 V (dc.spice says why not a plain
* 'op'); the 'op' that follows (no reset) starts its Newton iterations from that point, and the ac
* analysis linearises there. The bench checks that the two agree (vbg_op within 1 mV of the sweep's
* end, else an Error line: the ac would be about another circuit state).
.lib "@LIB@" @CORNER@
.include "@DUT@"
.temp @TEMP@
vdd vdd 0 dc @VDD@ ac 1
vss vss 0 0
xdut vdd vss vbg bandgap
.control
set num_threads=1
let step = @VDD@/100
dc vdd 0 @VDD@ $&step
let n = length(v(vbg))
let vsweep = v(vbg)[n-1]
op
let vop = v(vbg)
echo RESULT vbg_op $&vop
if abs(vop - dc1.vsweep) > 1e-3
  echo Error: the operating point before the ac analysis is not the swept one
end
ac dec 20 10 100meg
let rej = -db(v(vbg))
meas ac psrr_10k find rej at=10e3
meas ac psrr_1m find rej at=1e6
echo RESULT psrr_10k $&psrr_10k
echo RESULT psrr_1m $&psrr_1m
.endc
.end
