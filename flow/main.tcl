#!/usr/bin/env tclsh
# main.tcl -- the main job (make): the full flow of the receiver slice and the phase-2 blocks.
# For every block in build order: layout sign-off (DRC, LVS, PEX, LEF, area, picture), schematic
# check over the grid, then the check on the extracted netlist; then the slice with topologies B
# and C, the datasheets, the slice model's parameters and the comparison report. The phase-2 blocks
# follow the receiver's, each after the blocks its benches hold (the regulator holds the bandgap,
# the transmitter both; the transceiver all four and the slice).
# Writes build/main-summary.txt; exits non-zero when any stage fails or a piece is missing.
#
#   tclsh flow/main.tcl ?-views update|check? ?-only views?
# The committed views (LEFs, layout pictures, datasheets and their plots, slice_params.vh, the
# comparison reports, the transceiver's parameters: flow/lib/views.tcl) are made under build/ by
# their stages; -views update (the default: `make`, the developer's way to regenerate the
# deliverables before committing) writes each committed file that differs, -views check (`make
# views-check`) only compares and fails naming the file. -only views (`make views`, `make
# views-check`) runs just the view stages, from the last results in build/ (no simulation).
set here [file dirname [file normalize [info script]]]
source [file join $here lib env.tcl]
source [file join $here lib views.tcl]
set grid [expr {[info exists ::env(GRID)] ? $::env(GRID) : "short"}]
set views update
set only ""
foreach {k v} $argv {
    switch -- $k {
        -views { if {$v ni {update check}} { puts stderr "main: -views update|check"; exit 2 }; set views $v }
        -only  { if {$v ne "views"} { puts stderr "main: -only views"; exit 2 }; set only $v }
        default { puts stderr "usage: tclsh flow/main.tcl ?-views update|check? ?-only views?"; exit 2 }
    }
}
set upd [expr {$views eq "update"}]
# sample_inv: the flow's sample block, run for its committed datasheet and views
set order {bias comp_a comp_b comp_c slice bandgap regulator tx transceiver sample_inv}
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
# A stage run by a script that writes committed files itself (the transceiver's model and comparison
# scripts): the files are read before and after, and what changed is reported as the view stages
# report it (-views check: the committed content is put back and the stage fails).
proc view_stage {name cmd files} {
    global upd rows bad
    set before {}
    foreach f $files { dict set before $f [expr {[file exists $f] ? [list [::soslice::views::slurp $f 0]] : ""}] }
    set rc [stage $name $cmd]
    set changed 0
    foreach f $files {
        set was [dict get $before $f]
        set now [expr {[file exists $f] ? [list [::soslice::views::slurp $f 0]] : ""}]
        if {$was eq $now} {
            puts "VIEW [::soslice::views::rel $f]: [expr {$rc ? "not compared: the stage failed" : "same as the one the flow makes now"}]"
            continue
        }
        set tmp [file join [::soslice::build_dir main-views] [file tail $f]]
        if {$now ne ""} { ::soslice::writefile $tmp [lindex $now 0] } else { file delete $tmp }
        if {$was ne ""} { ::soslice::writefile $f [lindex $was 0] } else { file delete $f }
        lassign [::soslice::views::settle $f $tmp $upd] v line
        puts $line
        if {$v eq "FAIL"} { incr changed }
    }
    if {$changed && !$rc} {
        lset rows end 1 FAIL
        incr bad
    }
}
foreach b [expr {$only eq "views" ? {} : $order}] {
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
        set so [stage "signoff $b" [list $tclsh [file join $here signoff signoff.tcl] all $b -update $upd]]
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
foreach tp [expr {$only eq "views" ? {} : {b c}}] {
    set ::env(SLICE_TOPO) $tp
    stage "check slice topology $tp sch" [list $tclsh [file join $here soslice.tcl] check slice -grid $grid -tag slice_topo_$tp] 1
    unset ::env(SLICE_TOPO)
}
# -only views: each layout's LEF and picture (the layout is remade when missing or older than its sources)
if {$only eq "views"} {
    foreach b $order {
        if {![file exists [file join $::soslice::root blocks $b layout.tcl]]} continue
        foreach st {lef picture} {
            stage "$st $b" [list $tclsh [file join $here signoff signoff.tcl] $st $b -update $upd]
        }
    }
}
# the generated views: datasheets and their plots, the slice model's parameters, the comparison report
foreach b {comp_a comp_b comp_c slice bandgap regulator tx transceiver sample_inv} {
    stage "datasheet $b" [list $tclsh [file join $here soslice.tcl] datasheet $b -grid $grid -update $upd]
}
stage "model parameters" [list $tclsh [file join $here soslice.tcl] model slice -level pex -update $upd]
stage "comparison report" [list $tclsh [file join $here soslice.tcl] compare -grid $grid -update $upd]
# the transceiver's Verilog model (its parameters from the extracted loopback, then its edge-by-edge
# check against those SPICE runs) and its comparison with paper 001 Table 6
set trx [file join $::soslice::root blocks transceiver]
view_stage "transceiver model parameters" [list $tclsh [file join $trx model.tcl] params pex] [list [file join $trx transceiver_params.vh]]
if {$only ne "views"} { stage "transceiver model check" [list $tclsh [file join $trx model.tcl] check pex] }
view_stage "transceiver comparison report" [list $tclsh [file join $trx compare.tcl] -grid $grid] [list [file join $::soslice::root reports transceiver-comparison.md]]
set t "stage\tverdict\tseconds\n"
foreach r $rows { append t [join $r \t] \n }
::soslice::writefile [file join [::soslice::build_dir] main-summary.txt] $t
puts "\n== main job summary (grid $grid, views: $views[expr {$only eq "views" ? ", view stages only" : ""}])"
foreach r $rows { puts [format "  %-24s %-8s %8s s" {*}$r] }
puts "main: [expr {[llength $rows] - $bad - $informational}] stages passed, $bad failed or missing"
if {$informational} { puts "main: $informational informational stage(s) failed: the rival topologies' slices (their failing rows are in reports/comparison.md)" }
exit [expr {$bad ? 1 : 0}]
