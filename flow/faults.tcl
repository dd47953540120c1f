#!/usr/bin/env tclsh
# faults.tcl -- plant the faults a block declares and prove the checks catch them (issue 7).
#   tclsh flow/faults.tcl BLOCK
# Netlist faults ('fault' in block.tcl): a scratch copy of the block folder gets the edited netlist,
# the flow's check runs on it and must FAIL on the named row. Layout faults spacing, short, open and
# size (every block with a layout.tcl has all four): each is a patch file kept with the tests,
# tests/cases/faults/BLOCK-FAULT.patch (a deliberate test bug, never a switch in the product),
# applied to a scratch copy of the repository (flow/lib/scratch.tcl); the sign-off stage that must
# catch it runs in that copy (spacing: DRC; short, open: LVS; size: LVS property errors).
# The clean design runs first, in the same invocation, through the same stages (each bench the
# netlist faults run, on an unedited scratch copy; DRC and LVS of the layout in an unpatched scratch
# copy of the repository): a fault is only proven caught when the clean design passes there.
# Prints one line per clean run (CLEAN ... passed / FAILED) and per fault (caught / missed) and
# exits 1 if any fault was missed or the clean design fails.
set here [file dirname [file normalize [info script]]]
foreach f {env models spec block sim check bus datasheet scratch} { source [file join $here lib $f.tcl] }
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
set haslayout [file exists [file join [dict get $decl dir] layout.tcl]]
if {![dict exists $decl faults] && !$haslayout} { ::soslice::die "blocks/$block declares no netlist fault and has no layout" }
set nfaults [expr {[dict exists $decl faults] ? [dict get $decl faults] : {}}]
# a scratch copy of every block folder (a slice netlist includes its comparators by relative path)
proc scratch_blocks {tag} {
    set sroot [file join [::soslice::build_dir faults $tag] blocks]
    file delete -force $sroot
    file mkdir $sroot
    foreach d [glob -directory [file join $::soslice::root blocks] -type d *] { file copy -force $d $sroot }
    return $sroot
}
proc bench_opts {f} { expr {[dict exists $f bench] ? [list -only [dict get $f bench]] : {}} }
set nclean 0
set cleanfail 0
# the clean design: once per distinct (bench, grid) of the netlist faults
set sroot [scratch_blocks $block-clean]
set done {}
foreach f $nfaults {
    set key [list [bench_opts $f] [dict get $f grid]]
    if {$key in $done} continue
    lappend done $key
    set t0 [clock milliseconds]
    # all benches: the layout area row too, measured by the sign-off's area stage on the copy
    if {![dict exists $f bench] && [file exists [file join $sroot $block layout.tcl]]} {
        run $tclsh [file join $here signoff signoff.tcl] area $block -blockdir [file join $sroot $block]
    }
    lassign [run $tclsh [file join $here soslice.tcl] check $block -blockdir [file join $sroot $block] -grid [dict get $f grid] {*}[bench_opts $f]] rc out
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    set sum [lsearch -inline -regexp [split $out \n] {^check \S+ sch}]
    incr nclean
    if {$rc} { incr cleanfail }
    set what [expr {[dict exists $f bench] ? "bench [dict get $f bench]" : "all benches"}]
    lappend lines [format "CLEAN %-22s %-7s %s, grid %s | %s | %.0f s" "$block/netlist" [expr {$rc ? "FAILED" : "passed"}] $what [dict get $f grid] [expr {$sum eq "" ? [lindex [split [string trim $out] \n] end] : $sum}] $secs]
}
# the clean layout: an unpatched scratch copy of the repository, the same stages as the layout faults
if {$haslayout} {
    set cdir [::soslice::scratch::copy faults-$block-clean]
    foreach stage {drc lvs} pat {{DRC \S+: 0 errors} {LVS \S+: PASS}} {
        set t0 [clock milliseconds]
        lassign [::soslice::scratch::run $cdir $tclsh @flow/signoff/signoff.tcl $stage $block] rc out
        set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
        set hit [lsearch -inline -regexp [split $out \n] $pat]
        set ok [expr {$rc == 0 && $hit ne ""}]
        incr nclean
        if {!$ok} { incr cleanfail }
        lappend lines [format "CLEAN %-22s %-7s layout, no fault -> %s | %s | %.0f s" "$block/$stage" [expr {$ok ? "passed" : "FAILED"}] $stage [expr {$hit eq "" ? [lindex [split [string trim $out] \n] end] : $hit}] $secs]
    }
}
foreach f $nfaults {
    set name [dict get $f name]
    set sroot [scratch_blocks $block-$name]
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
    lassign [run $tclsh [file join $here soslice.tcl] check $block -blockdir $scratch -grid [dict get $f grid] {*}[bench_opts $f]] rc out
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    set hit [lsearch -all -inline -regexp [split $out \n] "^$row .* FAIL\$"]
    set caught [expr {$rc == 1 && [llength $hit]}]
    if {!$caught} { incr missed }
    set shown [expr {[llength $hit] ? [regsub -all {\s+} [lindex $hit 0] { }] : "no FAIL line for $row"}]
    lappend lines [format "FAULT %-22s %-7s %s | %s | %.0f s" "$block/$name" [expr {$caught ? "caught" : "MISSED"}] [dict get $f note] $shown $secs]
}
# the layout faults: each patch applied to a fresh scratch copy, the stage run there; a patch that
# is missing, or does not apply, is a fault not caught
foreach {fault stage pat} {
    spacing drc {DRC \S+: [1-9][0-9]* errors}
    short   lvs {LVS \S+: FAIL}
    open    lvs {LVS \S+: FAIL}
    size    lvs {LVS \S+: FAIL.*[Pp]ropert}
} {
    if {!$haslayout} break
    set patch [file join $::soslice::root tests cases faults $block-$fault.patch]
    set prel [string range $patch [string length $::soslice::root/] end]
    set t0 [clock milliseconds]
    set dir [::soslice::scratch::copy faults-$block-$fault]
    if {![file exists $patch]} {
        lassign [list 0 "" "no patch $prel"] rc out why
    } elseif {[catch {::soslice::scratch::apply $dir $patch} err]} {
        lassign [list 0 "" $err] rc out why
    } else {
        lassign [::soslice::scratch::run $dir $tclsh @flow/signoff/signoff.tcl $stage $block] rc out
        set why "not reported"
    }
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    set hit [lsearch -inline -regexp [split $out \n] $pat]
    set caught [expr {$rc != 0 && $hit ne ""}]
    if {!$caught} { incr missed }
    lappend lines [format "FAULT %-22s %-7s layout fault '%s' (%s) -> %s | %s | %.0f s" "$block/$fault" [expr {$caught ? "caught" : "MISSED"}] $fault $prel $stage [expr {$hit eq "" ? $why : [string map [list $::soslice::root/ {}] $hit]}] $secs]
}
puts [join $lines \n]
::soslice::writefile [file join [::soslice::build_dir $block] faults.txt] "[join $lines \n]\n"
set nf [expr {[llength $lines] - $nclean}]
puts "faults $block: clean design [expr {$cleanfail ? "FAILED $cleanfail of $nclean runs" : "passed $nclean runs"}]; $nf planted, [expr {$nf - $missed}] caught, $missed missed"
exit [expr {($missed || $cleanfail) ? 1 : 0}]
