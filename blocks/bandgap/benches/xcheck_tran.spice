* bandgap cross-check (block.tcl 'xcheck'): one power-up transient, read by the flow's Tcl decoders
* (flow/lib/xcheck.tcl), never by an ngspice 'meas' or vector arithmetic:
*   the supply ramps 0 -> VDD in RAMP and holds for WINDOW (the startup bench's stimulus and window):
*     bg_startup, bg_tstart: the output's settling into +-1 % of its own held value (xstarted, xsettle),
*     bg_vout: the output's time average over the last 5 us of the window (xmean), against the dc
*     bench's supply sweep,
*     bg_idd: the supply current's charge over the same 5 us divided by the time (xmean), against the
*     dc bench's operating-point current;
*   then the supply steps to VLO and holds PLAT, then to VHI and holds PLAT: bg_line from the two held
*   levels (xlevels: the output's mean over the last 5 us of each plateau), two operating points
*   reached from above and from below, against the dc bench's one sweep VHI -> VLO.
* Numerically apart from the figures' decks: reltol 1e-5 (the defaults 1e-3 there: at 1e-3 a
* transient's plateau levels are off by ~10 uV, a sixth of the line figure, scratch runs at tt and
* ss_rh), and a time step of at most RAMP/50 (the startup bench: RAMP/100), 1 us at most.
.lib "@LIB@" @CORNER@
.include "@DUT@"
.temp @TEMP@
.option reltol=1e-5
.param tr=@RAMP@ tw={@RAMP@+@WINDOW@} tl={@RAMP@+@WINDOW@+@PLAT@}
vdd vdd 0 pwl(0 0 {tr} @VDD@ {tw} @VDD@ {tw+1u} @VLO@ {tl} @VLO@ {tl+1u} @VHI@ {tl+1u+@PLAT@} @VHI@)
vss vss 0 0
xdut vdd vss vbg bandgap
.control
set num_threads=1
let tstop = @RAMP@ + @WINDOW@ + 2*@PLAT@ + 1u
let tmax = @RAMP@/50
if tmax > 1e-6
  let tmax = 1e-6
end
tran $&tmax $&tstop 0 $&tmax
let idd = -i(vdd)
wrdata @WRDATA@ v(vbg) idd v(vdd)
let npt = length(v(vbg))
echo RESULT points $&npt
.endc
.end
