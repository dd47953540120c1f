* slice cross-check (issue 17) of the supply current (benches prbs and idd40: 'meas avg' of i(vdd)
* over the burst's first data segment at 40 Mbit/s): the same stimulus (tests/cases/prbs7_data64.pat,
* the burst's first 88 bits and 4 Idle bits, from the flow's bus source), no meas: the supply current
* is written for the flow's own charge integral (decode xavg: trapezoidal charge over bits 24..88
* divided by the time). Column 1: the current into the slice's vdd pin, A.
.lib "@LIB@" @CORNER@
.include "@DUT@"
.include "@BUS@"
.option method=gear rshunt=1e12 @SOLVER@
.temp @TEMP@
.param vdd=@VDD@
vdd vdd 0 {vdd}
.include "@BLOCKDIR@/benches/dut_@LEVEL@_@TOPO@.inc"
cl1 rdata 0 20f
cl2 ridle 0 20f
.control
set num_threads=1
tran 0.5n @TSTOP@
let isupply = -i(vdd)
wrdata @WRDATA@ isupply
echo RESULT written 1
.endc
.end
