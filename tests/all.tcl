# all.tcl -- runs every tests/*.test in one process and ends with 'N passed, N failed'.
package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
configure -testdir $here -singleproc 1 -verbose {body error} {*}$argv
# keep the totals: the per-file cleanupTests calls are made inert, the totals printed here
proc ::tcltest::cleanupTests {args} {}
foreach f [lsort [glob -directory $here *.test]] {
    if {[llength [matchFiles]] && [file tail $f] ni [glob -nocomplain -directory $here -tails {*}[matchFiles]]} continue
    puts "== [file tail $f]"
    if {[catch {uplevel #0 [list source $f]} err]} {
        puts "ERROR sourcing [file tail $f]: $err"
        incr ::tcltest::numTests(Failed)
        incr ::tcltest::numTests(Total)
    }
}
set p $::tcltest::numTests(Passed)
set f $::tcltest::numTests(Failed)
set s $::tcltest::numTests(Skipped)
puts "\n$p passed, $f failed, $s skipped"
exit [expr {$f ? 1 : 0}]
