#!/usr/bin/env tclsh
# lefcheck.tcl -- can a router use this LEF? (issue 18)
#   tclsh flow/signoff/lefcheck.tcl LEF CELL OUTDIR ?PINS?
# 0. the input (issue 35: a removed, emptied or cut LEF is never a pass): the MACRO has at least one
#    PIN, every RECT line of it reads as 'RECT x0 y0 x1 y1 ;' (a line the reader cannot take, or a
#    POLYGON it does not read, fails), and with PINS (the netlist's pins; the sign-off's access stage
#    gives them) its pins are exactly those;
# 1. every pin rectangle is on a routing layer of the kit's technology LEF and at least its minimum
#    width (its narrower side);
# 2. OpenROAD reads the kit's technology LEF and ours and routes one net from each pin of the cell,
#    placed in a die of its own, to a pin on the die's edge (global then detailed route, metal1..metal4;
#    flow/signoff/lefaccess.tcl): every net routed, no pin without an access point (DRT-0073), zero
#    detailed-route violations.
# Prints "LEFCHECK CELL: PASS|FAIL (...)", writes OUTDIR/lefcheck.txt. Exit 0 pass, 1 fail, 2 bad input.
set here [file dirname [file normalize [info script]]]
source [file join $here lefread.tcl]
if {[llength $argv] ni {3 4}} { puts stderr "usage: tclsh flow/signoff/lefcheck.tcl LEF CELL OUTDIR ?PINS?"; exit 2 }
lassign $argv lef cell outdir want
set lef [file normalize $lef]; set outdir [file normalize $outdir]
if {[catch {::lefread::techlef} tlef]} { puts stderr "lefcheck: error: $tlef"; exit 2 }
if {![file readable $lef]} { puts stderr "lefcheck: error: no LEF $lef"; exit 2 }
if {[catch {::lefread::pins $lef $cell} pins]} { puts stderr "lefcheck: error: $pins"; exit 2 }
if {[auto_execok openroad] eq ""} { puts stderr "lefcheck: error: openroad is not on PATH"; exit 2 }
set layers [::lefread::layers $tlef]
file mkdir $outdir
set lines {}
set bad {}
# 0. the input: pins there, every rectangle line read
if {![dict size $pins]} { lappend bad "the LEF's MACRO $cell has no PIN" }
if {[llength $argv] == 4} {
    set miss [lmap p $want { expr {[dict exists $pins $p] ? [continue] : $p} }]
    set extra [lmap p [dict keys $pins] { expr {$p in $want ? [continue] : $p} }]
    if {[llength $miss]} { lappend bad "no PIN for netlist pin(s) [join $miss {, }]" }
    if {[llength $extra]} { lappend bad "PIN(s) [join $extra {, }] not in the netlist" }
}
regexp "(?s)MACRO\\s+$cell\\s*\n(.*?)\nEND\\s+$cell\\y" [::lefread::slurp $lef] -> macro
foreach line [split $macro \n] {
    if {[regexp {^\s*(RECT|POLYGON)\M} $line] && ![regexp {^\s*RECT\s+-?[0-9.]+\s+-?[0-9.]+\s+-?[0-9.]+\s+-?[0-9.]+\s*;\s*$} $line]} {
        lappend bad "unread line in the LEF: [string trim $line]"
    }
}
# 1. width and layer of every pin rectangle
dict for {p d} $pins {
    if {![llength [dict get $d rects]]} { lappend bad "$p has no RECT"; continue }
    foreach r [dict get $d rects] {
        lassign $r layer x0 y0 x1 y1
        set w [expr {min(abs($x1 - $x0), abs($y1 - $y0))}]
        if {![dict exists $layers $layer] || [dict get $layers $layer type] ne "ROUTING"} {
            lappend bad "$p on $layer, not a routing layer of the kit"; continue
        }
        set wmin [dict get $layers $layer width]
        set ok [expr {$w >= $wmin - 1e-6}]
        lappend lines [format "WIDTH %s %s %.3f um (minimum %s): %s" $p $layer $w $wmin [expr {$ok ? "ok" : "FAIL"}]]
        if {!$ok} { lappend bad [format "%s %.3f um on %s < %s" $p $w $layer $wmin] }
    }
}
# 2. a router reaches every pin
set env(LA_TLEF) $tlef; set env(LA_LEF) $lef; set env(LA_CELL) $cell; set env(LA_DIR) $outdir
file delete -force [file join $outdir drc.rpt]
set rc [catch {exec openroad -exit -no_init -no_splash [file join $here lefaccess.tcl] 2>@1} out]
set f [open [file join $outdir openroad.log] w]; puts $f $out; close $f
if {![regexp {LEFACCESS-DONE} $out]} {
    lappend bad "OpenROAD did not finish (see [file join $outdir openroad.log])"
} else {
    foreach {all p st} [regexp -all -inline -line {^PIN (\S+): (\S+)$} $out] {
        lappend lines "ROUTE $p: $st"
        if {$st ne "routed"} { lappend bad "$p not routed" }
    }
    foreach {all p} [regexp -all -inline -line {DRT-0073\] No access point for u0/(\S+)} $out] { lappend bad "$p: no access point (DRT-0073)" }
    regexp -line {^DRT violations (\d+)$} $out -> nv
    lappend lines "DRT violations $nv"
    if {$nv > 0} { lappend bad "$nv detailed-route violations (see [file join $outdir drc.rpt])" }
    set nr [llength [regexp -all -inline -line {^PIN \S+: routed$} $out]]
    if {$nr != [dict size $pins]} { lappend bad "$nr of [dict size $pins] pins routed" }
}
set bad [lsort -unique $bad]
set verdict [expr {[llength $bad] ? "FAIL ([join $bad {; }])" : "PASS (every pin at least its layer's minimum width, [dict size $pins] of [dict size $pins] routed, 0 violations)"}]
lappend lines "LEFCHECK $cell: $verdict"
set f [open [file join $outdir lefcheck.txt] w]; puts $f [join $lines \n]; close $f
puts [join $lines \n]
exit [expr {[llength $bad] ? 1 : 0}]
