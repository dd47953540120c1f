# faults.test -- CI proves its own teeth: planted netlist and layout faults must be caught
# (flow/faults.tcl; one line per fault, caught or missed).
source [file join [file dirname [info script]] common.tcl]
if {![namespace exists ::soslice::scratch]} { source [file join $::repo flow lib scratch.tcl] }

# Every planted layout or extraction fault is a patch file kept with the tests (issue 36), never a
# switch in the product: each patch says in its first lines that it is a deliberate test bug and
# what it is expected to make fail, and applies to the current sources (a patch left behind by a
# design change fails here, not silently in the test that plants it).
test faults-patches {every tests/cases/faults/*.patch: says DELIBERATE TEST BUG and Expected: before its first diff, and applies to a scratch copy} -body {
    set patches [lsort [glob -nocomplain -directory [file join $::repo tests cases faults] *.patch]]
    set dir [::soslice::scratch::copy faults-patches]
    set bad {}
    foreach p $patches {
        set t [::soslice::readfile $p]
        set head [lindex [regexp -inline {^(.*?)(?:\ndiff --git |$)} $t] 1]
        if {![regexp {^# DELIBERATE TEST BUG, not a design change: } $head] || ![regexp -line {^# Expected} $head]} {
            lappend bad "[file tail $p]: header"
        }
        if {[catch {exec git -C $dir apply --check [file normalize $p] 2>@1} msg]} { lappend bad "[file tail $p]: does not apply: $msg" }
    }
    list [expr {[llength $patches] > 0}] $bad
} -result {1 {}}

# The delivered layout scripts and the sign-off flow have no fault branch (the issue's own check), and
# no deliberate test bug was committed applied.
test faults-no-switch {no place::fault / signoff_faults in blocks/ or flow/, no DELIBERATE TEST BUG in the sources of blocks/ or flow/signoff/ (documents aside)} -body {
    set hits {}
    foreach f [::soslice::scratch::files $::repo] {
        if {![string match blocks/* $f] && ![string match flow/* $f]} continue
        set t [::soslice::readfile [file join $::repo $f]]
        if {[regexp {place::fault|signoff_faults} $t]} { lappend hits "$f: fault switch" }
        if {([string match blocks/* $f] || [string match flow/signoff/* $f]) && ![string match *.md $f] && [regexp -nocase {deliberate test bug} $t]} { lappend hits "$f: a test bug" }
    }
    set hits
} -result {}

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
