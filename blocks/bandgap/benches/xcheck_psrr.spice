* bandgap cross-check of the PSRR reports (block.tcl 'xcheck'): a transient with a sine of AMP on the
* supply at FREQ (psrr.spice: an ac analysis), from the operating point, for NPER + 1 periods; the
* flow's Tcl (decode xpsrr) takes the supply's and the output's amplitude at FREQ by a one-bin Fourier
* transform over the last NPER whole periods (the first lets the start settle) and gives
* 20 log10(supply / output). AMP is small enough for the output to stay linear (a 0.66 V supply step
* moves the output by 0.06..0.1 mV) and large enough for a transient at reltol 1e-6 to resolve the
* output (at 66 dB, 50 mV gives 25 uV).
.lib "@LIB@" @CORNER@
.include "@DUT@"
.temp @TEMP@
.option reltol=1e-6
vdd vdd 0 sin(@VDD@ @AMP@ @FREQ@)
vss vss 0 0
xdut vdd vss vbg bandgap
.control
set num_threads=1
let tstop = (@NPER@ + 1)/@FREQ@
let tmax = 1/(100*@FREQ@)
tran $&tmax $&tstop 0 $&tmax
wrdata @WRDATA@ v(vdd) v(vbg)
let npt = length(v(vbg))
echo RESULT points $&npt
.endc
.end
