# all.tcl -- runs every tests/*.test in one process and ends with 'N passed, N failed'.
package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
configure -testdir $here -singleproc 1 -verbose {body error} {*}$argv
# keep the totals: the per-file cleanupTests calls are made inert, the totals printed here
proc ::tcltest::cleanupTests {args} {}
# the name of every failing test, printed again beside the counts at the very end (CI's log may show
# only its tail)
set ::failed_tests {}
rename ::tcltest::test ::tcltest::test_counted
proc ::tcltest::test {name args} {
    set before $::tcltest::numTests(Failed)
    set r [uplevel 1 [list ::tcltest::test_counted $name {*}$args]]
    if {$::tcltest::numTests(Failed) > $before} { lappend ::failed_tests "$name ($::__name)" }
    return $r
}
namespace import -force ::tcltest::*
set ::t_start [clock milliseconds]
set ::file_times {}
foreach f [lsort [glob -directory $here *.test]] {
    if {[llength [matchFiles]] && [file tail $f] ni [glob -nocomplain -directory $here -tails {*}[matchFiles]]} continue
    puts "== [file tail $f]"
    set ::__tf [clock milliseconds]
    set ::__name [file tail $f]
    set srcrc [catch {uplevel #0 [list source $f]} err]
    lappend ::file_times [list $::__name [expr {([clock milliseconds] - $::__tf) / 1000.0}]]
    if {$srcrc} {
        puts "ERROR sourcing [file tail $f]: $err"
        lappend ::failed_tests "sourcing [file tail $f]"
        incr ::tcltest::numTests(Failed)
        incr ::tcltest::numTests(Total)
    }
}
if {[info exists ::stage_times] && [llength $::stage_times]} {
    puts "\n== stage times (s)"
    set tot 0.0
    foreach st $::stage_times { puts [format "  %-44s %8.1f" {*}$st]; set tot [expr {$tot + [lindex $st 1]}] }
    puts "== time per test file (s)"
    foreach st $::file_times { puts [format "  %-44s %8.1f" {*}$st] }
    puts [format "  %-44s %8.1f" "whole test run" [expr {([clock milliseconds] - $::t_start) / 1000.0}]]
}
# the gates proven just past their limits (tests record them with gate_record, tests/common.tcl)
if {[info exists ::gates]} {
    set gl {}
    set nmiss 0
    set names {}
    foreach g $::gates {
        lassign $g name verdict detail
        lappend names $name
        if {$verdict ne "caught"} { incr nmiss }
        lappend gl "GATE $name $verdict $detail"
    }
    set absent [lmap n $::gates_expected { expr {$n in $names ? [continue] : $n} }]
    foreach n $absent { lappend gl "GATE $n NOT RUN" }
    lappend gl [expr {$nmiss || [llength $absent] || ![llength $names] ? "GATES: [llength $names] run, $nmiss missed, [llength $absent] not run" : "GATES: all caught ([llength $names] gates)"}]
    file mkdir [file join [file dirname $here] build tests]
    set f [open [file join [file dirname $here] build tests gates.txt] w]
    puts $f [join $gl \n]
    close $f
    puts "\n== gates: [lindex $gl end]"
}
# the whole test run's wall time and cores (the unmet list's row ci.time, spec/scope.tsv: CI within
# 60 minutes on 2 cores): written only by a run of every file (a part of the suite proves nothing of it)
set repo [file dirname $here]
if {[matchFiles] eq "*.test" && [::tcltest::configure -match] eq "*" && [::tcltest::configure -skip] eq "" && [::tcltest::configure -notfile] eq "l.*.test"} {
    if {[catch {exec nproc} ncores]} { set ncores 0 }
    file mkdir [file join $repo build tests]
    set secs [expr {([clock milliseconds] - $::t_start) / 1000.0}]
    set wf [open [file join $repo build tests walltime.txt] w]
    puts $wf "WALLTIME [format %.0f $secs] s cores $ncores [clock format [clock seconds] -format %Y-%m-%dT%H:%M:%S -gmt 1]Z"
    close $wf
    puts "\n== whole test run: [format %.0f $secs] s on $ncores cores (the unmet list's ci.time row: within 3600 s on 2 cores)"
}
# the one list of what is unmet or not built (flow/lib/unmet.tcl), from this run's results: printed
# after the stage times and before the counts; a test fails when it cannot be computed
if {![namespace exists ::soslice::unmet]} {
    foreach f {env spec block check unmet} { source [file join $repo flow lib $f.tcl] }
}
if {[catch {::soslice::unmet::format_list [::soslice::unmet::compute]} ul]} {
    puts "\nUNMET: the list could not be computed: $ul"
    lappend ::failed_tests "the unmet list"
    incr ::tcltest::numTests(Failed)
    incr ::tcltest::numTests(Total)
} else {
    puts "\n[string trimright $ul]"
}
set p $::tcltest::numTests(Passed)
set f $::tcltest::numTests(Failed)
set s $::tcltest::numTests(Skipped)
if {[llength $::failed_tests]} { puts "\nFAILED: [join $::failed_tests {; }]" }
puts "\n$p passed, $f failed, $s skipped"
exit [expr {$f ? 1 : 0}]
