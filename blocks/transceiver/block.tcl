# transceiver -- one bus node (issue 24): the transmitter, the regulator with its bandgap, and the
# receiver slice (which holds the bias block), laid out whole. Hand analysis: hand-sizing.md.
# Conditions ([cond NAME]) come from spec/conditions.tsv; area_trx from the layout.
# Every bench holds the blocks' own netlists at the bench's level ('uses': @DUT_TX@ ...): at schematic
# level transceiver.spice is only the top cell of the four instances; extracted, the flat cell.
# the delivered pin order (.subckt transceiver): the LVS stage holds the netlist, and every netlist that
# defines or includes transceiver, to it; the datasheet prints it
pins vdd vss txd txen lpreq rdata ridle bp bm
uses tx regulator bandgap slice

set rloads [cond tx.rload]
set cload  [cond tx.cload]
set edge   [cond tx.txd_edge]
set rates  [cond tx.rate]
set p10 tests/cases/trx_burst_10.pat
set p40 tests/cases/trx_burst_40.pat
set solver {sch {SOLVER sparse} pex {SOLVER klu}}
# the Idle_LP bits of each pattern (the prbs runs' result idd_lp, for the record): 10 Mbit/s bits
# 27..31, 40 Mbit/s 58..67; the average leaves the first out (the lines' discharge)
set c10 [list RATE [lindex $rates 0] PATTERN $p10 LP0 28 LP1 32]
set c40 [list RATE [lindex $rates 1] PATTERN $p40 LP0 59 LP1 68]

# ---- PRBS proof (trx_bit_errors). prbs: node A's loopback; prbsb: node B's receiver slice on the same
# bus reads node A's burst. Rate x load covered as an L4 array per bench (tt runs all four cases, each
# extreme two: ON names the transistor corners a case runs at), the two benches crossed so that
# together they run every rate with every load at every corner of the short grid (each run ~60 s at
# schematic level on one core; 16 runs in all). On the full grid (outside CI) every case also runs at
# the sf and fs corners, and ss and ff keep the crossed array (each combination by one of the benches).
# Patterns:
# tests/cases/trx_burst_10.pat (54 bits) and trx_burst_40.pat (126 bits), each Idle -> Data -> Idle ->
# Idle_LP -> Data -> Idle; why so short: hand-sizing.md section 5. -fullgrid full: every case at every
# point of the full grid outside CI.
bench prbs -file benches/prbs.spice -levelvars $solver -grid short -fullgrid full -vars [list CLOAD $cload TXEDGE $edge] -cases [list \
    [concat $c10 RLOAD [lindex $rloads 0] [list ON {tt ss sf fs}]] \
    [concat $c10 RLOAD [lindex $rloads 1] [list ON {tt ff sf fs}]] \
    [concat $c40 RLOAD [lindex $rloads 0] [list ON {tt ff sf fs}]] \
    [concat $c40 RLOAD [lindex $rloads 1] [list ON {tt ss sf fs}]]]
# prbsb -pexgrid typ: node B's receiver is the extracted slice, whose own PRBS ran extracted at the three
# short-grid corners (the slice's check) and which is the same cell as node A's receiver, read at the
# three corners extracted by prbs; node B adds only its place on the lines (its input capacitance and
# ~10 uA per line), which the schematic short grid shows harmless at all three corners.
bench prbsb -file benches/prbsb.spice -levelvars $solver -grid short -fullgrid full -pexgrid typ -vars [list CLOAD $cload TXEDGE $edge] -cases [list \
    [concat $c10 RLOAD [lindex $rloads 0] [list ON {tt ff sf fs}]] \
    [concat $c10 RLOAD [lindex $rloads 1] [list ON {tt ss sf fs}]] \
    [concat $c40 RLOAD [lindex $rloads 0] [list ON {tt ss sf fs}]] \
    [concat $c40 RLOAD [lindex $rloads 1] [list ON {tt ff sf fs}]]]
figure trx_bit_errors -bench prbs  -decode prbs
figure trx_bit_errors -bench prbsb -decode prbs
# tran: two frames (10 and 40 Mbit/s: TSS, data, a last Data_0, Idle) per load at every grid point
bench tran -file benches/tran.spice -vars [list RLOAD $rloads CLOAD $cload TXEDGE $edge] -levelvars $solver
figure trx_tpd_rise_10     -bench tran -result tpr_10
figure trx_tpd_fall_10     -bench tran -result tpf_10
figure trx_tpd_rise_40     -bench tran -result tpr_40
figure trx_tpd_fall_40     -bench tran -result tpf_40
figure trx_tpd_mismatch_10 -bench tran -result mism_10
figure trx_tpd_mismatch_40 -bench tran -result mism_40
figure trx_tss_10          -bench tran -result tss_10
figure trx_tss_40          -bench tran -result tss_40
figure trx_d0_hold_10      -bench tran -result hold_10
figure trx_d0_hold_40      -bench tran -result hold_40
figure trx_idd_data        -bench tran -result idd_10
figure trx_idd_data        -bench tran -result idd_40
figure trx_idd_idle        -bench tran -result iddi
report idd_lp -bench tran -result iddlp -unit mA -what "supply current in Idle_LP (the Tx pulling the lines to 0 V, the regulator, bandgap and receiver), averaged over 150 ns from 150 ns after the request (the third state beside trx_idd_data and trx_idd_idle)"
figure area_trx            -decode area
supply -bench tran -result idd_sup

# ---- plots: the loopback waveforms (the 10 Mbit/s burst, 40 ohm) and the bus eye at 40 Mbit/s
# (bench eye: wrdata uBus first, TxEN second, which gates the eye while it is low: while sending; a
# plot only, drawn from the schematic run at tt/27/3.3: -pexgrid none)
plot loopback_10 -bench prbs -when {RATE 10 RLOAD 40} -signals {Rdata Ridle TxD uBus TxEN Idle_LP} \
    -title "transceiver loopback: Idle, Data, Idle, Idle_LP, Data, Idle at 10 Mbit/s (40 ohm || 100 pF)" -ylabel V
plot loopback_40 -bench prbs -when {RATE 40 RLOAD 45} -signals {Rdata Ridle TxD uBus TxEN Idle_LP} \
    -title "transceiver loopback at 40 Mbit/s (45 ohm || 100 pF)" -ylabel V
bench eye -file benches/eye.spice -grid typ -pexgrid none -vars [list RATE [lindex $rates 1] PATTERN tests/cases/trx_eye_40.pat RLOAD [lindex $rloads 0] CLOAD $cload TXEDGE $edge] -levelvars $solver
plot eye40 -bench eye -kind eye -signals {uBus TxEN} -title "transceiver: bus eye, PRBS7 at 40 Mbit/s, 40 ohm || 100 pF" -ylabel V

# ---- Independent cross-checks (docs/flow-api.md; flow/lib/xcheck.tcl), on the xcheck grid (tt/27/3.3
# and ss_rh/125/2.97), both loads. xtran: the same two frames as tran, another deck (Gear, reltol 1e-4
# against 3e-4, steps <= 0.2 ns against 0.5 ns) and another measurement code: the delays, the hold and
# the averages by the flow's Tcl on its waveform (interpolated crossings, trapezoidal charge), the TSS
# from the width of Rdata's Data_0 pulse on a 20 ps grid (xcheck_tran.spice).
bench xtran -file benches/xcheck_tran.spice -role xcheck -vars [list RLOAD $rloads CLOAD $cload TXEDGE $edge] -levelvars $solver
# xtran's waveform: 1 TxD of frame 1 (10 Mbit/s) only, 2 VDD/2, 3 Rdata, 4 TxD of frame 2 (40 Mbit/s)
# only, 5 TxEN, 6 the supply current
set why_tpd "TxD at VDD/2 to Rdata at VDD/2, the largest over the frame's rising (falling) data edges: meas (interpolated, 0.5 ns steps, reltol 3e-4) against the flow's interpolated crossings on the other run (0.2 ns steps, reltol 1e-4): 0.1 ns + 1 % (the measured differences are in hand-sizing.md section 7); a factor 2, half or sign moves 7..20 ns by 3.5 ns or more; the Data_0 hold (150..300 ns) in its place by 130 ns"
foreach {r dir cols} {tpr_10 rise {1 2} tpf_10 fall {1 2} tpr_40 rise {4 2} tpf_40 fall {4 2}} {
    set hold [expr {[string match *_10 $r] ? "hold_10" : "hold_40"}]
    xcheck $r -ref [list bench tran result $r] -x [list bench xtran decode [list xdelay $dir max $cols 3]] -match {RLOAD} \
        -tol {0.1 0.01} -unit ns -plants [list x2 half neg [list swap $hold]] -why $why_tpd
}
set why_mism "|largest rising - largest falling delay| of the frame: meas on one run against the flow's interpolated crossings on the other: the rising and falling delays of one run move alike with the run's tolerances (the same comparator, the bridge's mirror-image halves): 0.03 ns + 5 %; the figure is 0.2..0.5 ns (schematic), so a factor 2 or half moves it by 0.1 ns or more, a sign by 0.4 ns or more; the rising delay (7..20 ns) in its place by 7 ns or more"
xcheck mism_10 -ref {bench tran result mism_10} -x {bench xtran decode {xmismatch pair {1 2} 3 0 max}} -match {RLOAD} -tol {0.03 0.05} -unit ns \
    -plants {x2 half neg {swap tpr_10}} -why $why_mism
xcheck mism_40 -ref {bench tran result mism_40} -x {bench xtran decode {xmismatch pair {4 2} 3 0 max}} -match {RLOAD} -tol {0.03 0.05} -unit ns \
    -plants {x2 half neg {swap tpr_40}} -why $why_mism
set why_tss "the shortest TSS showing one Data_0 bit on Rdata: from two delays of one run (TxEN -> Rdata's fall, the TSS's last TxD edge -> Rdata's rise: N = ceil(1 + (tact - tpr1)/Tb)) against the width of Rdata's Data_0 pulse on the other run's 20 ps grid (N = ceil(Ntss + 1 - W/Tb)): both integers, equal unless 1 + (tact - tpr1)/Tb falls within the two runs' difference (< 0.5 ns, < 0.02 bit) of an integer; 0.5 bit (equal integers); a factor 2, half or sign moves 2..19 bits by 1 bit or more; the other rate's figure in its place by 3 bits or more"
xcheck tss_10 -ref {bench tran result tss_10} -x {bench xtran result xtss_10} -match {RLOAD} -tol {0.5 0} -unit bits -plants {x2 half neg {swap tss_40}} -why $why_tss
xcheck tss_40 -ref {bench tran result tss_40} -x {bench xtran result xtss_40} -match {RLOAD} -tol {0.5 0} -unit bits -plants {x2 half neg {swap tss_10}} -why $why_tss
set why_hold "TxEN (rising: the frame ends on a Data_0 bit) at VDD/2 to Rdata's rise through VDD/2 (Ridle rising): meas against the flow's interpolated crossings on the other run: the idle filter's slow ramp (~100 ns) moves its trip with the runs' tolerances: 0.5 ns + 1 %; a factor 2, half or sign moves 150..300 ns by 75 ns or more, the data delay (7..20 ns) in its place by 130 ns or more"
xcheck hold_10 -ref {bench tran result hold_10} -x {bench xtran decode {xdelay rise {nth 1} {5 2} 3 1650e-9}} -match {RLOAD} -tol {0.5 0.01} -unit ns \
    -plants {x2 half neg {swap tpr_10}} -why $why_hold
xcheck hold_40 -ref {bench tran result hold_40} -x {bench xtran decode {xdelay rise {nth 1} {5 2} 3 3200e-9}} -match {RLOAD} -tol {0.5 0.01} -unit ns \
    -plants {x2 half neg {swap tpr_40}} -why $why_hold
set why_idd "the supply current (Tx, regulator, bandgap, slice) averaged over the frame (TxEN low): meas avg on the run's own steps against the flow's trapezoidal charge on the other run: 0.05 mA + 0.5 %; a factor 2, half or sign moves 25..50 mA by 12 mA or more; the Idle current (~1 mA) in its place by 24 mA or more"
xcheck idd_10 -ref {bench tran result idd_10} -x {bench xtran decode {xavg 6 150e-9 1700e-9}} -match {RLOAD} -tol {0.05 0.005} -unit mA -plants {x2 half neg {swap iddi}} -why $why_idd
xcheck idd_40 -ref {bench tran result idd_40} -x {bench xtran decode {xavg 6 2450e-9 3250e-9}} -match {RLOAD} -tol {0.05 0.005} -unit mA -plants {x2 half neg {swap iddi}} -why $why_idd
xcheck iddi -ref {bench tran result iddi} -x {bench xtran decode {xavg 6 2200e-9 2400e-9}} -match {RLOAD} -tol {0.002 0.01} -unit mA -plants {x2 half neg {swap idd_10}} \
    -why "the Idle supply current (static: the regulator, bandgap, the Tx's and the slice's bias) averaged over 2200..2400 ns by meas and by the flow's trapezoidal charge on the other run: 2 uA + 1 %; a factor 2, half or sign moves 0.7..1.5 mA by 0.35 mA or more, a Data current in its place by 20 mA"
xcheck idd_sup -ref {bench tran result idd_sup} -x {bench xtran decode {xavg 6 150e-9 1700e-9}} -match {RLOAD} -tol {0.5 0.02} -unit mA -plants {x2 half neg {swap iddi}} \
    -why "the supply figure (the larger of the two frames' averages, for the supply pins' current density) against the 10 Mbit/s frame's average on the other run: the two frames' averages differ by < 0.1 mA (the same bus levels, a few more edges at 40 Mbit/s): 0.5 mA + 2 %; a factor 2, half or sign moves 25..50 mA by 12 mA or more, the Idle current in its place by 24 mA"

xcheck idd_lp -ref {bench tran result iddlp} -x {bench xtran decode {xavg 6 3850e-9 4000e-9}} -match {RLOAD} -tol {0.002 0.01} -unit mA -plants {x2 half neg {swap idd_10}} \
    -why "the Idle_LP supply current (static: 0.27..0.37 mA, schematic short grid, the receiver's comparators starved with both lines at 0 V) averaged over 3850..4000 ns by meas and by the flow's trapezoidal charge on the other run: 2 uA + 1 %; a factor 2, half or sign moves it by 0.13 mA or more, a Data current in its place by 20 mA"

# ---- planted faults (flow/faults.tcl; spec/scope.tsv p2.fault.*; the phase-2 faults of the Tx and the
# regulator are declared in their blocks: output_missized, idle_drive_opened, the compensation removed).
# Transceiver-level faults are wiring faults of the composition (transceiver.spice):
# rx_swapped: the receiver slice's bus inputs crossed (Xrx bm bp): every data bit read inverted
fault rx_swapped -edit {{^(Xrx +)bp +bm } {\1bm bp }} \
    -bench prbs -expect trx_bit_errors -note "Xrx's bus inputs crossed (bm on the slice's bp pin, bp on its bm)"
# rx_outputs_swapped: Rdata and Ridle crossed at the slice's outputs: Ridle reads the data in every frame
fault rx_outputs_swapped -edit {{^(Xrx +bp +bm +)rdata +ridle } {\1ridle rdata }} \
    -bench prbs -expect trx_bit_errors -note "Xrx's outputs crossed (the slice's rdata on the ridle pin, ridle on rdata)"
# (the regulator's output cut from the Tx's vref is not a transceiver fault the rows can catch: the
# idle lines then sink towards 0 V, which the receiver reads as Idle_LP, i.e. Ridle = Rdata = 1 as in
# Idle; measured: 0 bit errors, Ridle's edges within 5 ns, only the Idle current drops 0.94 -> 0.35 mA,
# below the row's maximum. The Tx's own fault idle_drive_opened catches it with tx_cm_idle;
# hand-sizing.md section 9.)
