* slice window thresholds: slow ramp of uBus = BP - BM at CM 2 V (ideal sources)
*   uBus: 0 -> +400 mV -> 0 -> -400 mV -> 0, 1 us per ramp (0.4 mV/ns)
*   udata1 : uBus where comparator 1 (upper window edge) trips, rising uBus
*   udata0 : uBus where comparator 2 (lower window edge) trips, falling uBus
*   iwp/iwn: |uBus| where comparator 1 / 2 release on the ramp back to 0 (idle window)
* Read at the comparator outputs (xdut.c1, xdut.c2): Ridle follows them only after the glitch filter.
.lib "@LIB@" @CORNER@
.include "@DUT@"
* rshunt: 1e12 ohm from every node to ground (2 pA at 2 V), a simulator aid: without it the operating
* point starts with 'singular matrix' at an internal node of the level shift's series xhigh_po
* resistors (recovered by gmin stepping, same results within 20 nV; seen in 1 of 3 datacomp chunks)
.option method=gear rshunt=1e12 @SOLVER@
.temp @TEMP@
.param vdd=@VDD@
vdd vdd 0 {vdd}
.include "@BLOCKDIR@/benches/dut_@LEVEL@_@TOPO@.inc"
vu u 0 pwl(0 0 0.2u 0 1.2u 0.4 2.2u 0 3.2u -0.4 4.2u 0)
ebp bp 0 vol='@CM@ + v(u)/2'
ebm bm 0 vol='@CM@ - v(u)/2'
cl1 rdata 0 20f
cl2 ridle 0 20f
.control
tran 0.5n 4.2u
* each trip is searched on its own ramp (td = the ramp's start): the clocked comparators' outputs
* settle from an undefined latch state during the first clock periods, and a search from t = 0 read
* that settling edge at uBus = 0 (idle window 0 mV in 30 of 60 Monte Carlo reads, session 5)
meas tran udata1 find v(u) when v(@C1@)={@VDD@/2} rise=1 td=0.2u
meas tran iwp    find v(u) when v(@C1@)={@VDD@/2} fall=1 td=1.2u
meas tran udata0 find v(u) when v(@C2@)={@VDD@/2} fall=1 td=2.2u
meas tran iwn    find v(u) when v(@C2@)={@VDD@/2} rise=1 td=3.2u
let iwn = -iwn
echo RESULT udata1 $&udata1
echo RESULT udata0 $&udata0
echo RESULT iwp $&iwp
echo RESULT iwn $&iwn
.endc
.end
