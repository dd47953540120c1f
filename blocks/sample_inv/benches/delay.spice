* sample_inv delay bench: BP of the bus source drives the inverter (sample bench of the flow)
.lib "@LIB@" @CORNER@
.include "@DUT@"
.include "@BUS@"
.temp @TEMP@
vdd vdd 0 @VDD@
xdut bp out vdd 0 sample_inv
cl out 0 20f
.control
tran 0.05n @TSTOP@
meas tran tphl trig v(bp) val=1.65 rise=2 targ v(out) val={@VDD@/2} fall=2
meas tran tplh trig v(bp) val=1.65 fall=2 targ v(out) val={@VDD@/2} rise=2
meas tran iavg avg i(vdd)
echo RESULT tphl $&tphl
echo RESULT tplh $&tplh
let idd = -iavg
echo RESULT idd $&idd
wrdata @WRDATA@ v(bp) v(out)
.endc
.end
