# faults.test -- CI proves its own teeth: planted netlist and layout faults must be caught
# (flow/faults.tcl; one line per fault, caught or missed).
source [file join [file dirname [info script]] common.tcl]
# the flow's sample block, and every design block CI runs (tests/cases/blocks-in-ci.txt) that
# declares faults; faults.tcl runs the clean design first and fails if it does not pass
set fblocks {sample_inv}
foreach line [split [::soslice::readfile [file join $::repo tests cases blocks-in-ci.txt]] \n] {
    regsub {#.*$} $line {} line
    lappend fblocks {*}$line
}
foreach block $fblocks {
    set bt [file join $::repo blocks $block block.tcl]
    if {![file exists $bt] || ![regexp -line {^fault } [::soslice::readfile $bt]]} continue
    test faults-$block "$block: every planted fault is caught" -body {
        set rc [timed "$block: planted faults" { catch {exec [info nameofexecutable] [file join $::repo flow faults.tcl] $block 2>@1} out }]
        puts [string map [list $::repo/ {}] $out]
        set rc
    } -result 0
}
