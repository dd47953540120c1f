* slice PRBS burst: tests/cases/prbs7_burst.pat (Idle / Data / Idle / LP-Idle / Data / Idle, 127
* PRBS7 bits) from the flow's bus source. Rdata and Ridle are written for the flow's decoder
* (flow/lib/bus.tcl ::soslice::decode::prbs -> bit_errors).
*   idd : average supply current of the whole slice (comparators, bias, shift, filter, logic;
*         the level-shift currents leave through BP/BM) over the first data segment
.lib "@LIB@" @CORNER@
.include "@DUT@"
.include "@BUS@"
* rshunt: 1e12 ohm from every node to ground (2 pA at 2 V), a simulator aid: without it the operating
* point starts with 'singular matrix' at an internal node of the level shift's series xhigh_po
* resistors (recovered by gmin stepping, same results within 20 nV; seen in 1 of 3 datacomp chunks)
.option method=gear rshunt=1e12 @SOLVER@
.temp @TEMP@
.param vdd=@VDD@
vdd vdd 0 {vdd}
.include "@BLOCKDIR@/benches/dut_@LEVEL@_@TOPO@.inc"
cl1 rdata 0 20f
cl2 ridle 0 20f
.control
tran 0.5n @TSTOP@
wrdata @WRDATA@ v(rdata) v(ridle) v(bp) v(bm)
* first data segment: bits 24 .. 87 of the pattern (prbs7_burst.pat; idd is taken at 40 Mbit/s only)
let t0 = 24 * @TBIT@
let t1 = 88 * @TBIT@
meas tran iavg avg i(vdd) from=$&t0 to=$&t1
let idd = -iavg
echo RESULT idd $&idd
.endc
.end
