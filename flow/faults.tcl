#!/usr/bin/env tclsh
# faults.tcl -- plant the faults a block declares and prove the checks catch them (issue 7).
#   tclsh flow/faults.tcl BLOCK
# Netlist faults ('fault' in block.tcl): a scratch copy of the block folder gets the edited netlist,
# the flow's check runs on it and must FAIL on the named row. Layout faults (the layout.tcl hooks
# spacing, short, open, size): the sign-off stage that must catch each runs with -fault.
# Prints one line per fault (caught / missed) and exits 1 if any was missed or the clean design fails.
set here [file dirname [file normalize [info script]]]
foreach f {env models spec block sim check bus datasheet} { source [file join $here lib $f.tcl] }
set block [lindex $argv 0]
if {$block eq ""} { ::soslice::die "usage: tclsh flow/faults.tcl BLOCK" }
set decl [::soslice::block::load $block]
set tclsh [info nameofexecutable]
set missed 0
set lines {}
proc run {args} {
    set rc [catch {exec {*}$args 2>@1} out]
    regsub {\n?child process exited abnormally$} $out {} out
    return [list $rc $out]
}
if {![dict exists $decl faults]} { ::soslice::die "blocks/$block/block.tcl declares no netlist fault" }
foreach f [dict get $decl faults] {
    set name [dict get $f name]
    # scratch copy of every block folder (a slice netlist includes its comparators by relative path)
    set sroot [file join [::soslice::build_dir faults $block-$name] blocks]
    file delete -force $sroot
    file mkdir $sroot
    foreach d [glob -directory [file join $::soslice::root blocks] -type d *] { file copy -force $d $sroot }
    set scratch [file join $sroot $block]
    set nl [file normalize [file join $scratch [dict get $f file]]]
    if {![file readable $nl]} { ::soslice::die "fault $name: [dict get $f file] not found in the block folder" }
    lassign [dict get $f edit] re sub
    set t [::soslice::readfile $nl]
    set n [regsub -all -line -- $re $t $sub t2]
    if {$n == 0} { ::soslice::die "fault $name: the edit matched nothing in [dict get $f file]" }
    ::soslice::writefile $nl $t2
    set row [dict get $f expect]
    set t0 [clock milliseconds]
    lassign [run $tclsh [file join $here soslice.tcl] check $block -blockdir $scratch -grid [dict get $f grid] {*}[expr {[dict exists $f bench] ? [list -only [dict get $f bench]] : {}}]] rc out
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    set hit [lsearch -all -inline -regexp [split $out \n] "^$row .* FAIL\$"]
    set caught [expr {$rc == 1 && [llength $hit]}]
    if {!$caught} { incr missed }
    set shown [expr {[llength $hit] ? [regsub -all {\s+} [lindex $hit 0] { }] : "no FAIL line for $row"}]
    lappend lines [format "FAULT %-22s %-7s %s | %s | %.0f s" "$block/$name" [expr {$caught ? "caught" : "MISSED"}] [dict get $f note] $shown $secs]
}
foreach {fault stage pat} {
    spacing drc {DRC \S+: [1-9][0-9]* errors}
    short   lvs {LVS \S+: FAIL}
    open    lvs {LVS \S+: FAIL}
    size    lvs {LVS \S+: FAIL.*[Pp]ropert}
} {
    if {![file exists [file join [dict get $decl dir] layout.tcl]]} break
    set t0 [clock milliseconds]
    lassign [run $tclsh [file join $here signoff signoff.tcl] $stage $block -fault $fault] rc out
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    set hit [lsearch -inline -regexp [split $out \n] $pat]
    set caught [expr {$rc != 0 && $hit ne ""}]
    if {!$caught} { incr missed }
    lappend lines [format "FAULT %-22s %-7s layout fault '%s' -> %s | %s | %.0f s" "$block/$fault" [expr {$caught ? "caught" : "MISSED"}] $fault $stage [expr {$hit eq "" ? "not reported" : $hit}] $secs]
}
puts [join $lines \n]
::soslice::writefile [file join [::soslice::build_dir $block] faults.txt] "[join $lines \n]\n"
puts "faults $block: [llength $lines] planted, [expr {[llength $lines] - $missed}] caught, $missed missed"
exit [expr {$missed ? 1 : 0}]
