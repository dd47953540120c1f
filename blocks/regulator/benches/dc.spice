* regulator DC figures at the grid point: the output at the lightest and heaviest load (reg_vout), the
* load regulation |vout(LHEAVY) - vout(LLIGHT)| (reg_load), the quiescent current (reg_iq: the
* regulator's own supply current at the lightest load, without the bandgap: vreg measures the
* regulator's branch alone), the supply current at the heaviest load (the supply pin's current
* density), and the line regulation at the heaviest load, |vout(VHI) - vout(VLO)| with VLO and VHI the
* grid's lowest and highest supply (reg_line).
* The supply currents come from the end of a supply sweep from 0 V at the lightest load (reg_iq) and a
* sweep of the load on from there (the heaviest load's supply current): at a power-up's state ngspice
* reports the sources' currents 6.5 uA high (73.1 against 66.6 uA at tt, where the sweep, the device
* currents' sum and a transient's charge over time agree). The voltages: each operating point is the
* state of a power-up (ngspice optran: every source ramped from 0 over 10 us, the transient's state
* at 60 us, 17 time constants of the slowest settling, the reference filter, after the ramp) at
* reltol 1e-5. optran hands back the transient's last time point as the state,
* with no DC Newton solution after it: the state is known to that point's Newton stop (reltol x 2 V).
* At reltol 1e-4 (0.2 mV) the extracted power-up states moved with the netlist's element order: the
* line figure by 7.6 uV between two extractions (tt), mc.spice's samples by 3.7..7.4 uV and one CI
* run's by 0.19 mV (issue 40), against the cross-checks' 20..50 uV; 1e-5 costs about twice the time.
* Not a Newton solution from zero: Newton's stopping rule is loose in
* these two high-gain loops (the bandgap's and the regulator's). Ends of supply sweeps at reltol 1e-3
* put the bandgap's output 3.7 mV off at fs_rl/-40/2.97 and two such sweeps (one per load) 3.4 mV
* apart, a load figure of 7.96 mV where the power-up gives 1.89 mV (with vbg the same at both loads to
* 10 uV); at reltol 1e-4 the sweeps jumped to another state (vbg 1.32 V) there and at sf/-40. A plain
* 'op' from the all-zero guess needs gmin stepping at most points, which lands now and then on a
* non-physical xhigh_po state. rshunt 1e15: 1 fA per volt from every node to ground, so that the
* power-up's all-zero first step has no floating node. 1e12 (1 pA per volt) moved the extracted output
* by 63..71 uV (tt, ss_rh): the extraction splits the xhigh_po resistors' Mohm nets into many subnodes,
* each with its own shunt (a transient without shunts gave the output 63 uV higher at tt, as did this
* bench at 1e15, within 3 uV; schematic: < 4 uV either way).
* Every operating point is held against the loop's own equation, vout = vbg x 18/11 within 10 mV (the
* regulator's own error is < 3 mV on nominal devices), and the bandgap's output against its value at
* the first point (within 1 mV: the regulator's load and the bandgap do not share a supply here):
* else an error line, never a figure from another state. The load is a current sink that fades out
* below 0.1 V (tanh), so that the power-up is not pulled below ground while the output is not yet up;
* at 2 V it is the load to 1e-17.
.lib "@LIB@" @CORNER@
.include "@DUT_BANDGAP@"
.include "@DUT@"
.temp @TEMP@
vdd vdd 0 dc @VDD@
vreg vdd vddr dc 0
vss vss 0 0
xbg vdd vss vbg bandgap
xreg vddr vss vbg vout vout regulator
vctl ctl 0 dc @LLIGHT@
bload vout 0 i = v(ctl)*tanh(v(vout)/0.05)
.control
set num_threads=1
option rshunt=1e15
* 0. the supply currents: the end of a DC sweep of the supply from 0 V at the lightest load (100 steps),
*    then a sweep of the load on to the heaviest (no reset: one continuous path)
let step = @VDD@/100
dc vdd 0 @VDD@ $&step
let n = length(v(vout))
let iq = i(vreg)[n-1]
let vsw = v(vout)[n-1]
let vbgsw = v(vbg)[n-1]
if abs(vsw - 18/11*vbgsw) > 0.01
  echo Error: the supply sweep ends off the regulating state (vout $&vsw, vbg $&vbgsw)
end
echo RESULT iq $&iq
let lstep = (@LHEAVY@ - @LLIGHT@)/20
dc vctl @LLIGHT@ @LHEAVY@ $&lstep
let n = length(v(vout))
let idd_heavy = i(vreg)[n-1]
let vsw = v(vout)[n-1]
let vbgsw = v(vbg)[n-1]
if abs(vsw - 18/11*vbgsw) > 0.01
  echo Error: the load sweep ends off the regulating state (vout $&vsw, vbg $&vbgsw)
end
echo RESULT idd_heavy $&idd_heavy
* the voltages: power-ups (optran)
reset
alter vctl dc=@LLIGHT@
option reltol=1e-5 vntol=1e-8 rshunt=1e15
optran 0 0 0 100n 60u 10u
* 1. the grid point, lightest load
op
let vlight = v(vout)
let vbgl = v(vbg)
if abs(vlight - 18/11*vbgl) > 0.01
  echo Error: the light-load point is off the regulating state (vout $&vlight, vbg $&vbgl)
end
echo RESULT vout_light $&vlight
echo RESULT vbg $&vbgl
set vlight_s = $&vlight
set vbg_s = $&vbgl
* 2. the grid point, heaviest load
alter vctl dc=@LHEAVY@
op
let vheavy = v(vout)
if abs(vheavy - 18/11*v(vbg)) > 0.01 or abs(v(vbg) - $vbg_s) > 1e-3
  echo Error: the heavy-load point is off the regulating state (vout $&vheavy, vbg $&v(vbg))
end
echo RESULT vout_heavy $&vheavy
let dload = abs(vheavy - $vlight_s)
echo RESULT vload $&dload
* 3. the line at the heaviest load: the supply at VLO, then at VHI
alter vdd dc=@VLO@
op
let vlo = v(vout)
if abs(vlo - 18/11*v(vbg)) > 0.01 or abs(v(vbg) - $vbg_s) > 1e-2
  echo Error: the VLO point is off the regulating state (vout $&vlo, vbg $&v(vbg))
end
echo RESULT vout_lo $&vlo
set vlo_s = $&vlo
alter vdd dc=@VHI@
op
let vhi = v(vout)
if abs(vhi - 18/11*v(vbg)) > 0.01 or abs(v(vbg) - $vbg_s) > 1e-2
  echo Error: the VHI point is off the regulating state (vout $&vhi, vbg $&v(vbg))
end
echo RESULT vout_hi $&vhi
let dline = abs(vhi - $vlo_s)
echo RESULT vline $&dline
.endc
.end
