#!/usr/bin/env tclsh
# main.tcl -- the main job (make): the full flow of the receiver slice and the phase-2 blocks.
# For every block in build order: layout sign-off (DRC, LVS, PEX, LEF, area, picture), schematic
# check over the grid, then the check on the extracted netlist; then the slice with topologies B
# and C, the datasheets, the slice model's parameters and the comparison report. The phase-2 blocks
# follow the receiver's, each after the blocks its benches hold (the regulator holds the bandgap,
# the transmitter both; the transceiver all four and the slice).
# Writes build/main-summary.txt; exits non-zero when any stage fails or a piece is missing.
set here [file dirname [file normalize [info script]]]
source [file join $here lib env.tcl]
set grid [expr {[info exists ::env(GRID)] ? $::env(GRID) : "short"}]
set order {bias comp_a comp_b comp_c slice bandgap regulator tx transceiver}
set tclsh [info nameofexecutable]
set rows {}
set bad 0
set informational 0
# A stage's failure fails the main job, except an informational one (the rival topologies' slices:
# their figures are data for the comparison report, where every failing row is printed).
proc stage {name cmd {info 0}} {
    global rows bad informational
    set t0 [clock milliseconds]
    set rc [catch {exec {*}$cmd >@stdout 2>@stderr}]
    set s [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]
    set v [expr {$rc ? ($info ? "FAIL(info)" : "FAIL") : "PASS"}]
    lappend rows [list $name $v $s]
    if {$rc && !$info} { incr bad }
    if {$rc && $info} { incr informational }
    return $rc
}
foreach b $order {
    set d [file join $::soslice::root blocks $b]
    if {![file exists [file join $d block.tcl]]} {
        lappend rows [list "$b" MISSING 0]
        incr bad
        continue
    }
    # a block with no table figure (bias: it has no row of its own) is only signed off; its
    # figures are those of the comparators and the slice that use it
    set hasfig [regexp -line {^\s*figure } [::soslice::readfile [file join $d block.tcl]]]
    # sign-off first: the checks hold the layout area against the table
    if {[file exists [file join $d layout.tcl]]} {
        set so [stage "signoff $b" [list $tclsh [file join $here signoff signoff.tcl] all $b]]
        if {$hasfig} { stage "check $b sch" [list $tclsh [file join $here soslice.tcl] check $b -grid $grid] }
        if {!$so && $hasfig} {
            stage "check $b pex" [list $tclsh [file join $here soslice.tcl] check $b -grid $grid -level pex]
        }
    } else {
        lappend rows [list "layout $b" MISSING 0]
        incr bad
    }
}
# the slice with the other two topologies (schematic), for the comparison report
foreach tp {b c} {
    set ::env(SLICE_TOPO) $tp
    stage "check slice topology $tp sch" [list $tclsh [file join $here soslice.tcl] check slice -grid $grid -tag slice_topo_$tp] 1
    unset ::env(SLICE_TOPO)
}
# the generated views: datasheets, the slice model's parameters, the comparison report
foreach b {comp_a comp_b comp_c slice bandgap regulator tx transceiver} {
    stage "datasheet $b" [list $tclsh [file join $here soslice.tcl] datasheet $b -grid $grid]
}
stage "model parameters" [list $tclsh [file join $here soslice.tcl] model slice -level pex]
stage "comparison report" [list $tclsh [file join $here soslice.tcl] compare -grid $grid]
# the transceiver's Verilog model (its parameters from the extracted loopback, then its edge-by-edge
# check against those SPICE runs) and its comparison with paper 001 Table 6
set trx [file join $::soslice::root blocks transceiver]
stage "transceiver model parameters" [list $tclsh [file join $trx model.tcl] params pex]
stage "transceiver model check" [list $tclsh [file join $trx model.tcl] check pex]
stage "transceiver comparison report" [list $tclsh [file join $trx compare.tcl] -grid $grid]
set t "stage\tverdict\tseconds\n"
foreach r $rows { append t [join $r \t] \n }
::soslice::writefile [file join [::soslice::build_dir] main-summary.txt] $t
puts "\n== main job summary (grid $grid)"
foreach r $rows { puts [format "  %-24s %-8s %8s s" {*}$r] }
puts "main: [expr {[llength $rows] - $bad - $informational}] stages passed, $bad failed or missing"
if {$informational} { puts "main: $informational informational stage(s) failed: the rival topologies' slices (their failing rows are in reports/comparison.md)" }
exit [expr {$bad ? 1 : 0}]
