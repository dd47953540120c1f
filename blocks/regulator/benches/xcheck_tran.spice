* regulator cross-check of the DC figures (block.tcl 'xcheck'): one transient, read by the flow's Tcl
* decoders (flow/lib/xcheck.tcl), never by an ngspice 'meas' or vector arithmetic. It starts at 0 V:
* the supply ramps 0 -> VDD in 10 us at the lightest load (one transient throughout, no operating point
* search; the dc bench takes each of its points from a power-up of its own, optran), then:
*   held until TA: reg_vout (light) = the output's mean over the last 5 us before TA (xmean), reg_iq =
*     the regulator's supply current's charge over the same 5 us divided by the time (xmean);
*   the load steps to LHEAVY (1 us ramp) and holds until TB: reg_vout (heavy) = the mean over the
*     last 5 us before TB; reg_load = the two held levels' difference (xlevels);
*   the supply steps to VLO (1 us) and holds until TC, then to VHI and holds until TD: reg_line =
*     the two held levels' difference at the heaviest load (xlevels),
* against the dc bench's power-up states (the supply current: a sweep's end). Time step at most 50 ns,
* reltol 1e-5; TA is 50 us after the ramp (17 time constants of the reference filter, 2.9 us at
* ss_rh/125 C), every later plateau 20 us.
.lib "@LIB@" @CORNER@
.include "@DUT_BANDGAP@"
.include "@DUT@"
.temp @TEMP@
.option reltol=1e-5
vdd vdd 0 pwl(0 0 10u @VDD@ @TB@ @VDD@ {@TB@+1u} @VLO@ @TC@ @VLO@ {@TC@+1u} @VHI@ @TD@ @VHI@)
vreg vdd vddr dc 0
vss vss 0 0
xbg vdd vss vbg bandgap
xreg vddr vss vbg vout vout regulator
vctl ctl 0 pwl(0 @LLIGHT@ @TA@ @LLIGHT@ {@TA@+1u} @LHEAVY@)
bload vout 0 i = v(ctl)*tanh(v(vout)/0.05)
.control
set num_threads=1
tran 10n @TD@ 0 50n
let iq = i(vreg)
wrdata @WRDATA@ v(vout) iq v(vdd)
let npt = length(v(vout))
echo RESULT points $&npt
.endc
.end
