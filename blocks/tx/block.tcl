# tx -- the bus transmitter (issue 23): paper 000 II.A Fig. 5, an H-bridge (MP1/MN1 Data_1, MP0/MN0
# Data_0) with slewed pre-drivers, two idle switches to the regulator's 2 V and two Idle_LP pull-downs,
# decoded from TxD, TxEN (active low) and the Idle_LP request. Hand analysis: hand-sizing.md.
# Conditions ([cond NAME]) come from spec/conditions.tsv. area_tx comes from the layout.
#
# Every bench holds the regulator (its vout drives vref) and the bandgap (the regulator's vbg): never an
# ideal reference. Both at schematic level, also in the Tx's extracted benches ('uses -level sch'): the
# Tx's extracted check carries its own parasitics; with the regulator's and bandgap's extractions held
# as well, a tran deck took 3 min 20 s against 1 min 9 s, and every figure moved by at most 2.6 mV
# (the Idle common mode: the regulator's own extracted offset) and 3 ps (tt, 40 ohm). Those two
# blocks' extracted figures are their own checks'; the transceiver (issue 24) holds all of them extracted.
# the delivered pin order (.subckt tx): the LVS stage holds the netlist, and every netlist that
# defines or includes tx, to it; the datasheet prints it
pins vdd vss txd txen lpreq vref bp bm
uses -level sch regulator bandgap

set rloads [cond tx.rload]
set cload  [cond tx.cload]
set edge   [cond tx.txd_edge]

# tran: one transient per load at every grid point (tran.spice): Idle after a power-up, Idle -> Data,
# three bits at 10 Mbit/s, seven at 40 Mbit/s, Data -> Idle, Idle, Idle_LP (0.95 us).
bench tran -file benches/tran.spice -vars [list RLOAD $rloads CLOAD $cload TXEDGE $edge]

# -at {RATE r}: the bit rate a result was measured at inside the one transient (the conditions test holds
# it against the row's rates, as it holds a bench's variables)
figure tx_ubus_data       -bench tran -result ubmin_10 -at {RATE 10}
figure tx_ubus_data       -bench tran -result ubmax_10 -at {RATE 10}
figure tx_ubus_data       -bench tran -result ubmin_40 -at {RATE 40}
figure tx_ubus_data       -bench tran -result ubmax_40 -at {RATE 40}
figure tx_ubus_idle       -bench tran -result ubi_a
figure tx_ubus_idle       -bench tran -result ubi_b
figure tx_cm_idle         -bench tran -result cmi_a
figure tx_cm_idle         -bench tran -result cmi_b
figure tx_cm_step         -bench tran -result cmstep_10 -at {RATE 10}
figure tx_cm_step         -bench tran -result cmstep_40 -at {RATE 40}
figure tx_tpd_fall_10     -bench tran -result tpf_10 -at {RATE 10}
figure tx_tpd_rise_10     -bench tran -result tpr_10 -at {RATE 10}
figure tx_tpd_fall_40     -bench tran -result tpf_40 -at {RATE 40}
figure tx_tpd_rise_40     -bench tran -result tpr_40 -at {RATE 40}
figure tx_tpd_mismatch_10 -bench tran -result mism_10 -at {RATE 10}
figure tx_tpd_mismatch_40 -bench tran -result mism_40 -at {RATE 40}
figure tx_tfall           -bench tran -result tf_10 -at {RATE 10}
figure tx_tfall           -bench tran -result tf_40 -at {RATE 40}
figure tx_trise           -bench tran -result tr_10 -at {RATE 10}
figure tx_trise           -bench tran -result tr_40 -at {RATE 40}
figure tx_tedge_diff      -bench tran -result ted_10 -at {RATE 10}
figure tx_tedge_diff      -bench tran -result ted_40 -at {RATE 40}
figure tx_t_idle_active   -bench tran -result tia
figure tx_t_active_idle   -bench tran -result tai
figure tx_lp_level        -bench tran -result lplev
figure tx_lp_time         -bench tran -result tlp
figure tx_idd_data        -bench tran -result idd_10 -at {RATE 10}
figure tx_idd_data        -bench tran -result idd_40 -at {RATE 40}
figure tx_idd_idle        -bench tran -result iddi
figure area_tx            -decode area
# the Tx's own supply pin (vddt, without the regulator and bandgap): the larger of its averages over the
# 10 and 40 Mbit/s Data windows, for 'em tx' (the supply pins' current density)
supply -bench tran -result idd_tx

# busfault: a line shorted to ground while sending (a report, no table row): BP (the bridge is
# symmetric; the cross-check shorts BM), the heaviest load, at every grid point. ALLNODES 1: every node of the Tx at schematic level (the span of all of
# them bounds every device's terminal voltages); extracted (0), the pins and the four gate nets.
# -pexgrid typ: 0.1 ns steps on the extracted netlist cost ~5 min a run; the short's current is the
# output switch's saturation current (the extraction only adds wiring resistance in series, lowering
# it) and the node voltages stay within the rails, which the schematic short grid shows at all three points.
# -fullgrid short: a report (no row); the short grid's extremes bracket the devices' saturation current.
bench busfault -file benches/busfault.spice -vars [list LINE bp RSHORT 0.01 RLOAD [lindex $rloads 0] CLOAD $cload TXEDGE $edge] \
    -levelvars [list sch [list ALLNODES 1 GP1 xdut.gp1 GN1 xdut.gn1 GP0 xdut.gp0 GN0 xdut.gn0] \
                     pex [list ALLNODES 0 GP1 xdut.gp1 GN1 xdut.gn1 GP0 xdut.gp0 GN0 xdut.gn0]] \
    -pexgrid typ -fullgrid short
report fault_ipeak -bench busfault -result ish_peak -unit mA -what "bus fault: a line shorted to ground while sending, largest |current| in the short"
report fault_iavg  -bench busfault -result ish_avg  -unit mA -what "bus fault: the short's current averaged over a Data_1 and a Data_0 bit (10 Mbit/s)"
report fault_vspan -bench busfault -result vspan    -unit V  -what "bus fault: span of every Tx node's voltage over the run (bounds |Vds|, |Vgs|, |Vgd| of every device; g5v0d10v5 rating 5.5 V)"
report fault_vds   -bench busfault -result vsw_max  -unit V  -what "bus fault: largest |Vds| of the output and idle switches"
report fault_vgs   -bench busfault -result vgs_max  -unit V  -what "bus fault: largest |Vgs| of the four output switches"

# eye: 32 bits (PRBS5 and a 1) at 40 Mbit/s into the lightest load, at tt/27/3.3 only (a plot)
# -pexgrid none: the plot is drawn from the schematic run only (docs/flow-api.md); no figure reads it
bench eye -file benches/eye.spice -grid typ -pexgrid none -vars [list TBIT 25n RLOAD [lindex $rloads 0] CLOAD $cload TXEDGE $edge]
plot eye40 -bench eye -kind eye -signals {ubus txen} -title "tx: bus eye, PRBS5 at 40 Mbit/s, 40 ohm || 100 pF" -ylabel V
plot states -bench tran -when [list RLOAD [lindex $rloads 0]] -signals {ubus cm txd txen lpreq} \
    -title "tx: Idle, Data at 10 and 40 Mbit/s, Idle, Idle_LP (40 ohm || 100 pF)" -ylabel V

# em_op: the extracted Tx's operating point sending Data_1 and Data_0 into the heaviest-current load
bench em_op -file benches/em_op.spice -role em -vars [list DATA {1 0} RLOAD [lindex $rloads 0]]

# ---- Independent cross-checks (docs/flow-api.md; flow/lib/xcheck.tcl), on the xcheck grid (tt/27/3.3
# and ss_rh/125/2.97), both loads. xtran: the same sequence as tran, another deck (reltol 1e-4 against
# 3e-4, steps <= 0.2 ns against 0.5 ns) and another measurement code (no 'meas': the waveforms on a
# uniform 20 ps grid, levels the sample at the instant, edges and delays the first sample past each
# threshold, averages the mean of the samples; xcheck_tran.spice). Each tolerance is the two methods'
# error bound (in -why); every error in -plants moves the first measurement by more than it.
# -pexgrid typ: extracted, the cross-check runs at tt only (both loads): it proves the second deck and
# its measurement code on the extracted netlist; ss_rh's four extracted runs at 0.2 ns steps took
# 3 min of CI's 2 cores and cross-check the same code (schematic: both points, both loads)
bench xtran -file benches/xcheck_tran.spice -role xcheck -pexgrid typ -vars [list RLOAD $rloads CLOAD $cload TXEDGE $edge]
# xbusfault: the mirror of the bus fault (BM shorted, the sequence mirrored), results by vector code
bench xbusfault -file benches/xcheck_busfault.spice -role xcheck \
    -vars [list LINE bm RSHORT 0.01 RLOAD [lindex $rloads 0] CLOAD $cload TXEDGE $edge] \
    -levelvars [list sch [list ALLNODES 1 GP1 xdut.gp1 GN1 xdut.gn1 GP0 xdut.gp0 GN0 xdut.gn0] \
                     pex [list ALLNODES 0 GP1 xdut.gp1 GN1 xdut.gn1 GP0 xdut.gp0 GN0 xdut.gn0]] -pexgrid typ

set why_lvl "a meas 'find' (interpolated) on a run at reltol 3e-4 and 0.5 ns steps against the sample at the same instant of a 20 ps grid of a run at reltol 1e-4 and 0.2 ns steps: the 10 Mbit/s levels are settled (< 0.1 mV apart), the 40 Mbit/s bit ends still move ~3 mV/ns and the two runs' edges sit up to 60 ps apart: 1 mV + 0.2 % (measured up to 0.6 mV, sch, tt); a factor 2, half or sign moves 0.95..1.94 V by 0.47 V or more; the other rate's level in its place by 10 mV or more (the 40 Mbit/s bits end 11..20 mV lower in the schematic, more extracted)"
foreach {r other} {ubmin_10 ubmin_40 ubmax_10 ubmax_40 ubmin_40 ubmin_10 ubmax_40 ubmax_10} {
    xcheck $r -ref [list bench tran result $r] -x [list bench xtran result x$r] -match {RLOAD} \
        -tol {1 0.002} -unit mV -plants [list x2 half neg [list swap $other]] -why $why_lvl
}
set why_ubi "both |uBus| in Idle, read at the same instants (45 ns after the power-up, 195 ns after the return to Idle): two equal idle switches tie the lines to one node, so both runs give 1e-14..1e-10 V; 0.01 mV (a thousandth of the row's limit); a factor 2, half or sign of a figure this close to zero moves it by less (those plants cannot be caught on an exact zero, the row's own planted fault idle_drive_opened shows the bench failing instead); the common mode (2 V) in its place by 2 V"
xcheck ubi_a -ref {bench tran result ubi_a} -x {bench xtran result xubi_a} -match {RLOAD} -tol {0.01 0} -unit mV -plants {{swap cmi_a}} -why $why_ubi
xcheck ubi_b -ref {bench tran result ubi_b} -x {bench xtran result xubi_b} -match {RLOAD} -tol {0.01 0} -unit mV -plants {{swap cmi_b}} -why $why_ubi
set why_cmi "the Idle common mode at the same instants of the two runs: the regulator's settled output through the idle switches (no current): the runs agree to < 0.1 mV (measured < 0.01 mV, sch, tt); 1 mV; a factor 2, half or sign moves 2 V by 1 V or more, the Data level (0.95..1.94 V |uBus|) in its place by 60 mV or more"
xcheck cmi_a -ref {bench tran result cmi_a} -x {bench xtran result xcmi_a} -match {RLOAD} -tol {1 0} -unit mV -plants {x2 half neg {swap ubmin_10}} -why $why_cmi
xcheck cmi_b -ref {bench tran result cmi_b} -x {bench xtran result xcmi_b} -match {RLOAD} -tol {1 0} -unit mV -plants {x2 half neg {swap ubmin_10}} -why $why_cmi
set why_cms "the largest common-mode step over the bit ends of one rate against the Idle level, both from the same instants of the two runs (levels as the |uBus| cross-check: < 0.6 mV apart): 1 mV + 1 % (measured 0.01 mV, sch, tt); a factor 2 or half moves 29..400 mV by 14 mV or more (tolerance 1.3..5 mV); the other rate's step in its place by 3 mV or more"
xcheck cmstep_10 -ref {bench tran result cmstep_10} -x {bench xtran result xcmstep_10} -match {RLOAD} -tol {1 0.01} -unit mV -plants {x2 half neg {swap cmstep_40}} -why $why_cms
xcheck cmstep_40 -ref {bench tran result cmstep_40} -x {bench xtran result xcmstep_40} -match {RLOAD} -tol {1 0.01} -unit mV -plants {x2 half neg {swap cmstep_10}} -why $why_cms
set why_tpd "TxD at VDD/2 to uBus at the middle of its 10 Mbit/s levels: meas (interpolated, 0.5 ns steps, reltol 3e-4) against the first 20 ps samples past each threshold of the other run (each end up to 20 ps early; the runs' edges up to 40 ps apart): 0.1 ns (measured 0.06 ns, sch, tt); a factor 2, half or sign moves 5..9 ns by 2.5 ns or more; the Idle -> active time (9..16 ns) in its place by 3 ns or more (the other edge's delay differs by the mismatch only, 0.05..0.25 ns: the mismatch's own cross-check holds that)"
foreach r {tpr_10 tpf_10 tpr_40 tpf_40} {
    xcheck $r -ref [list bench tran result $r] -x [list bench xtran result x$r] -match {RLOAD} -tol {0.1 0} -unit ns -plants {x2 half neg {swap tia}} -why $why_tpd
}
set why_edge "20 -> 80 % (80 -> 20 %) of the 10 Mbit/s levels: meas against the first 20 ps samples past each threshold of the other run (each end up to 20 ps early): 0.1 ns (measured 0.06 ns, sch, tt); a factor 2, half or sign moves 5.4..14 ns by 2.7 ns or more; the Idle -> active time (9..24 ns) in its place by 3 ns or more"
foreach r {tr_10 tf_10 tr_40 tf_40} {
    xcheck $r -ref [list bench tran result $r] -x [list bench xtran result x$r] -match {RLOAD} -tol {0.1 0} -unit ns -plants {x2 half neg {swap tia}} -why $why_edge
}
set why_ted "|trise - tfall| of the two runs: each edge known to +-40 ps (first samples past two thresholds on a 20 ps grid, the runs' steps): 0.08 ns. The figure is 0.0004..0.07 ns (schematic; up to 0.22 ns extracted) (the two bus edges are made by mirror-image halves of the bridge): a factor 2, half or sign of it moves it by less than the two simulations' resolution, and no second simulation can catch those; the cross-check holds the figure to 0.08 ns of an independent one, and an edge time (5.4..14 ns) in its place is caught"
xcheck ted_10 -ref {bench tran result ted_10} -x {bench xtran result xted_10} -match {RLOAD} -tol {0.08 0} -unit ns -plants {{swap tr_10}} -why $why_ted
xcheck ted_40 -ref {bench tran result ted_40} -x {bench xtran result xted_40} -match {RLOAD} -tol {0.08 0} -unit ns -plants {{swap tr_40}} -why $why_ted
# the delay mismatch: xtran's waveform read by the flow's Tcl (its columns 1 TxD, 2 VDD/2, 3 ub - mid +
# VDD/2: the delays of the rise at 150 ns and the fall at 250 ns; at 400 ns and 425 ns)
set why_mism "the difference of two delays of one run (meas, 0.5 ns steps, reltol 3e-4) against the same difference on the other run's 20 ps grid (reltol 1e-4, 0.2 ns steps), the crossings interpolated by the flow's Tcl: each delay moves with the run's tolerances by up to 20 ps, but the two edges of one run move alike (mirror-image halves of the bridge): the differences measured 0.06..1.9 ps apart (sch, tt and ss_rh; at reltol 1e-3 they had moved by up to 45 ps, which is why tran runs at 3e-4); 5 ps + 5 %; a factor 2 or half moves 0.054..0.13 ns by 27 ps or more (tolerance 7.7..11.5 ps), a sign by 0.1 ns; the rising delay (5.5..9 ns) in its place by 5 ns"
xcheck mism_10 -ref {bench tran result mism_10} -x {bench xtran decode {xmismatch pair {1 2} 3 149e-9 {nth 1}}} -match {RLOAD} -tol {0.005 0.05} -unit ns -plants {x2 half neg {swap tpr_10}} -why $why_mism
xcheck mism_40 -ref {bench tran result mism_40} -x {bench xtran decode {xmismatch pair {1 2} 3 399e-9 {nth 1}}} -match {RLOAD} -tol {0.005 0.05} -unit ns -plants {x2 half neg {swap tpr_40}} -why $why_mism
set why_tt "TxEN at VDD/2 to the threshold (80 % of the Data_0 level; the last time |uBus| > 30 mV): meas against the 20 ps samples of the other run: 0.1 ns + 0.5 % (measured 0.03 ns, sch, tt); a factor 2, half or sign moves 9..24 ns by 4.5 ns or more; the other transition in its place by 6 ns or more"
xcheck tia -ref {bench tran result tia} -x {bench xtran result xtia} -match {RLOAD} -tol {0.1 0.005} -unit ns -plants {x2 half neg {swap tai}} -why $why_tt
xcheck tai -ref {bench tran result tai} -x {bench xtran result xtai} -match {RLOAD} -tol {0.1 0.005} -unit ns -plants {x2 half neg {swap tia}} -why $why_tt
xcheck tlp -ref {bench tran result tlp} -x {bench xtran result xtlp} -match {RLOAD} -tol {0.1 0.005} -unit ns -plants {x2 half neg {swap tai}} \
    -why "the request at VDD/2 to the last time a line is above 100 mV: meas against the 20 ps samples of the other run: 0.1 ns + 0.5 % (measured 0.05 ns, sch, tt); a factor 2, half or sign moves 43..90 ns by 21 ns or more, the active -> Idle time (17..24 ns) in its place by 19 ns or more"
xcheck lplev -ref {bench tran result lplev} -x {bench xtran result xlplev} -match {RLOAD} -tol {0 0.1} -unit mV -plants {x2 half neg {swap ubi_b}} \
    -why "the higher line 224 ns into Idle_LP: the 1 kohm pull-downs against the lines' leakage (0.3 uV..0.13 mV): the runs differ by their tolerance on so small a level (measured 2.4 %, sch, tt); 10 %; a factor 2 or half moves it by 50 % or more, a sign by 200 %, the Idle |uBus| (1e-10 V) in its place by 99 %"
set why_idd "the supply current (Tx, regulator, bandgap) averaged over the Data bits: meas avg on the run's own steps against the mean of the 20 ps samples of the other run: the runs' tolerances and the samples' 20 ps edges: 0.05 mA + 0.5 % (measured 0.05 %, sch, tt); a factor 2, half or sign moves 21..46 mA by 10 mA or more, the other rate's average (2..3 mA apart) in its place by 2 mA or more"
xcheck idd_10 -ref {bench tran result idd_10} -x {bench xtran result xidd_10} -match {RLOAD} -tol {0.05 0.005} -unit mA -plants {x2 half neg {swap idd_40}} -why $why_idd
xcheck idd_40 -ref {bench tran result idd_40} -x {bench xtran result xidd_40} -match {RLOAD} -tol {0.05 0.005} -unit mA -plants {x2 half neg {swap idd_10}} -why $why_idd
xcheck iddi -ref {bench tran result iddi} -x {bench xtran result xiddi} -match {RLOAD} -tol {0.001 0.01} -unit mA -plants {x2 half neg {swap idd_10}} \
    -why "the Idle supply current (static: regulator, bandgap, the Tx's bias) averaged over 120 ns by meas and by the mean of the other run's samples: 1 uA + 1 % (measured < 0.01 %, sch, tt); a factor 2, half or sign moves 0.18..0.28 mA by 90 uA or more, a Data current in its place by 20 mA"
# the bus fault: BP shorted (busfault) against BM shorted (xbusfault, the mirrored sequence): the
# bridge is symmetric by construction
set why_flt "the mirror image of the fault (the other line shorted, the other bit first) in another deck, its peak read by maximum() over the vector and its average by the flow's Tcl: the bridge is symmetric by construction (the same devices in mirrored roles), the runs agree to the decoder's two sequences (measured 0.1 %, sch, tt)"
xcheck fault_ipeak -ref {bench busfault result ish_peak} -x {bench xbusfault result xish_peak} -match {RLOAD} -tol {1 0.02} -unit mA -plants {x2 half neg {swap ish_avg}} \
    -why "$why_flt: 1 mA + 2 %; a factor 2, half or sign moves 44..101 mA by 22 mA or more, the average (9..15 mA lower) in its place by 5 mA or more"
xcheck fault_iavg -ref {bench busfault result ish_avg} -x {bench xbusfault decode {xmean 1 50e-9 250e-9}} -match {RLOAD} -tol {1 0.02} -unit mA -plants {x2 half neg {swap ish_peak}} \
    -why "$why_flt, the average over the two Data bits by meas avg and by the flow's trapezoidal mean of the other run: 1 mA + 2 %; a factor 2, half or sign moves 38..80 mA by 19 mA or more, the peak (5..15 mA higher) in its place by 5 mA or more"
xcheck fault_vspan -ref {bench busfault result vspan} -x {bench xbusfault result xvspan} -match {RLOAD} -tol {0.05 0.02} -unit V -plants {x2 half neg {swap ish_peak}} \
    -why "$why_flt; the span from per-node extremes (loops of maximum/minimum) against elementwise running extremes over all nodes: 50 mV + 2 %; a factor 2, half or sign moves 3..4.6 V by 1.5 V or more, the short's peak current (0.04..0.1 in A) in its place by 2.9 V (the switches' |Vds| is no swap to catch: extracted, where only the pins and the gate nets are read, the span is the supply, as |Vds| is)"
xcheck fault_vds -ref {bench busfault result vsw_max} -x {bench xbusfault result xvsw_max} -match {RLOAD} -tol {0.05 0.02} -unit V -plants {x2 half neg {swap ish_peak}} \
    -why "$why_flt; the largest of six |Vds| by loops against elementwise maxima: 50 mV + 2 %; a factor 2, half or sign moves 3..3.6 V by 1.5 V or more, the short's peak current (0.04..0.09 in A) in its place by 2.9 V"
xcheck fault_vgs -ref {bench busfault result vgs_max} -x {bench xbusfault result xvgs_max} -match {RLOAD} -tol {0.05 0.02} -unit V -plants {x2 half neg {swap ish_peak}} \
    -why "$why_flt; the largest of four |Vgs| by loops against elementwise maxima: 50 mV + 2 %; a factor 2, half or sign moves 3..3.6 V by 1.5 V or more, the short's peak current in its place by 2.9 V"

# ---- planted faults (flow/faults.tcl; spec/scope.tsv p2.fault.*)
# output_missized: the Data_1 pfet MP1 at a quarter of its width (110 um, 4 fingers): Rp x4 in Data_1,
# |uBus| of the Data_1 bits falls to ~0.55 V at ss_rh/125/2.97 (hand-sizing.md section 3): tx_ubus_data
# must fail.
fault output_missized -edit {{^(XMP1 +bp +gp1 +vdd +vdd +sky130_fd_pr__pfet_g5v0d10v5) w=440 l=0.5 nf=16} {\1 w=110 l=0.5 nf=4}} \
    -bench tran -expect tx_ubus_data -note "XMP1 (Data_1 pfet) w=440 nf=16 -> w=110 nf=4"
# idle_drive_opened: the idle switches' sources cut from vref (a net of their own, nothing else on it):
# in Idle the lines float (the bridge off, the pull-downs off), the common mode is no longer the
# reference: tx_cm_idle must fail.
fault idle_drive_opened -edit {{^(XMI[PM] +b[pm] +gi +)vref } {\1vopen }} \
    -bench tran -expect tx_cm_idle -note "XMIP, XMIM sources moved from vref to an open net"
