# crosscheck.test -- every reported figure checked by an independent measurement (issue 17).
# For each CI block that declares cross-checks (block.tcl 'xcheck', flow/lib/xcheck.tcl), at both
# levels: the cross-check benches run (tt and ss_rh/125/2.97) and compare with the first measurement
# (the stored results of blocks.test); a disagreement, and a reported figure without a cross-check,
# is a row of the unmet list (spec/scope.tsv 'xcheck': CI is green with it only because the list
# shows it). Then every error each agreeing cross-check lists in -plants (a factor 2, a swapped edge
# or sense, min for max) is planted into the first measurement and must make it fail. The layout
# area is cross-checked here: Magic's bounding box = the LEF SIZE = the GDS bounding box.
# Writes build/tests/crosscheck.txt ('CROSSCHECK: all agree' when everything holds).
source [file join [file dirname [info script]] common.tcl]
foreach f {xcheck unmet} { if {![namespace exists ::soslice::$f]} { source [file join $::repo flow lib $f.tcl] } }
if {![info exists ::xc_lines]} { set ::xc_lines {} }
proc xc_record {line ok} { lappend ::xc_lines [list $line $ok] }

set ::ci_blocks {}
foreach line [split [::soslice::readfile [file join $::repo tests cases blocks-in-ci.txt]] \n] {
    regsub {#.*$} $line {} line
    lappend ::ci_blocks {*}$line
}

# Magic's area (build/<block>/area.txt, the sign-off's area stage), the LEF's SIZE and the GDS
# bounding box read by KLayout: three readers, equal to the 1 nm they are printed to (width and
# height of the LEF and the GDS each; the areas within 1 nm on the boundary).
proc xc_area {block} {
    set a [file join $::repo build $block area.txt]
    set lef [file join $::repo blocks $block $block.lef]
    set gds [file join $::repo build $block layout $block.gds]
    foreach f [list $a $lef $gds] { if {![file readable $f]} { return [list 0 "AREA $block: no $f (sign-off runs first)"] } }
    regexp {area_um2\s+(\S+)} [::soslice::readfile $a] -> am
    regexp {SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} [::soslice::readfile $lef] -> lw lh
    if {![info exists am] || ![info exists lw]} { return [list 0 "AREA $block: area.txt or LEF SIZE unreadable"] }
    set py [expr {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne "" ? $::env(PYTHON_EXE) : "python3"}]
    set script "import klayout.db as db, sys\nl = db.Layout()\nl.read(sys.argv\[1\])\nc = l.cell(sys.argv\[2\])\nb = c.dbbox()\nprint(b.width(), b.height())\n"
    if {[catch {exec $py -c $script $gds $block 2>@1} gw]} { return [list 0 "AREA $block: KLayout could not read the GDS: $gw"] }
    lassign $gw gw gh
    set al [expr {$lw * $lh}]
    set ag [expr {$gw * $gh}]
    # equal to the 1 nm the numbers are printed to (a boundary 5 nm short on one side fails)
    set tol [expr {0.0011 * ($lw + $lh)}]
    set ok [expr {abs($am - $al) <= $tol && abs($am - $ag) <= $tol && abs($lw - $gw) <= 0.0011 && abs($lh - $gh) <= 0.0011}]
    return [list $ok [format "AREA %s: Magic %.3f um2, LEF %.3f x %.3f = %.3f um2, GDS %.3f x %.3f = %.3f um2 (tol %.3f) %s" $block $am $lw $lh $al $gw $gh $ag $tol [expr {$ok ? "agree" : "DISAGREE"}]]]
}

foreach block $::ci_blocks {
    set decl [::soslice::block::load $block]
    if {![llength [dict get $decl figures]]} continue
    # a figure with no cross-check is an unmet row (NOT BUILT: spec/scope.tsv 'xcheck'), printed here
    set m [::soslice::unmet::uncovered $decl]
    if {[llength $m]} { puts "$block: figures without a cross-check (in the unmet list): [join $m {, }]" }
    foreach level {sch pex} {
        test crosscheck-$block-$level "$block $level: every cross-check agrees with the first measurement" -body {
            if {![llength [dict get $decl xchecks]]} { return "no cross-check declared" }
            lassign [timed "$block: cross-checks $level" { flowrun xcheck $block -level $level }] rc out
            puts [lindex [split [string trim $out] \n] end]
            set bad [lsearch -all -inline -regexp [split $out \n] {^XCHECK .* (FAIL|UNMEASURED)}]
            if {[llength $bad]} { puts [join [lrange $bad 0 9] \n] }
            # a disagreement is an unmet row (spec/scope.tsv 'xcheck'): CI is green with it only because
            # the list shows it; a cross-check that could not run (exit 2) fails
            # and a cross-check that agreed at the last landing (not in spec/unmet-landed.tsv as
            # xcheck:NAME) and disagrees now is a regression: it fails CI
            if {$rc != 0 && $rc != 1} { return "xcheck exited $rc" }
            if {$rc == 1 && ![llength $bad]} { return "xcheck exited 1 with no disagreement" }
            set listed [lmap e [::soslice::unmet::compute] { lindex $e 0 }]
            set missing {}
            set names {}
            foreach l $bad {
                regexp {^XCHECK\s+\S+\s+\S+\s+(\S+)\s+(.*?)\s+first} $l -> name cond
                lappend names $name
                if {"$block $level xcheck: $name at $cond" ni $listed} { lappend missing "$name at $cond" }
            }
            if {[llength $missing]} { return "not in the unmet list: [join $missing {; }]" }
            lassign [::soslice::unmet::landed_gate $block $level xcheck $names] reg stale
            set msg {}
            if {[llength $reg]} { lappend msg "REGRESSION: agreed at the last landing, disagrees now (not in spec/unmet-landed.tsv): [join $reg {, }]" }
            if {[llength $stale]} { lappend msg "agrees now but still in spec/unmet-landed.tsv (remove them): [join [lmap x $stale {string cat xcheck: $x}] {, }]" }
            if {[llength $msg]} { return [join $msg "; "] }
            if {[llength $bad]} { puts "disagreements, in the unmet list and in spec/unmet-landed.tsv: [llength $bad]" }
            return 0
        } -result 0
        test crosscheck-$block-$level-planted "$block $level: every planted error in a first measurement makes its cross-check fail" -body {
            if {![llength [dict get $decl xchecks]]} { return "no cross-check declared" }
            set out [::soslice::build_dir $block $level]
            set refruns [::soslice::sim::reuse [::soslice::sim::plan $decl $level short] [file join $out results-short.tsv]]
            set xruns [::soslice::sim::reuse [::soslice::sim::plan $decl $level xcheck xcheck] [file join $out results-xcheck.tsv]]
            set missed {}
            set n 0
            foreach xc [dict get $decl xchecks] {
                # a figure not reported at this level (its bench does not run here) has nothing to plant into
                if {![::soslice::xcheck::applies $decl $xc $level]} continue
                # a cross-check that disagrees already is in the unmet list; its plants prove nothing
                set d0 $decl
                dict set d0 xchecks [list $xc]
                if {[llength [lsearch -all -index 6 -not -exact [::soslice::xcheck::compare $d0 $refruns [concat $xruns $refruns]] PASS]]} continue
                foreach p [dict get $xc plants] {
                    set d1 $decl
                    dict set d1 xchecks [list [::soslice::xcheck::plant $xc $p]]
                    set l [::soslice::xcheck::compare $d1 $refruns [concat $xruns $refruns]]
                    incr n
                    if {![llength [lsearch -all -index 6 -exact $l FAIL]]} { lappend missed "[dict get $xc name]: $p" }
                }
            }
            xc_record "PLANTED $block $level: $n planted errors, [expr {$n - [llength $missed]}] caught[expr {[llength $missed] ? ", missed: [join $missed {; }]" : ""}]" [expr {![llength $missed] && $n > 0}]
            list [expr {$n > 0}] $missed
        } -result {1 {}}
    }
    if {![file exists [file join $::repo blocks $block layout.tcl]]} continue
    test crosscheck-$block-area "$block: the area from Magic's bounding box = the LEF SIZE = the GDS bounding box" -body {
        lassign [xc_area $block] ok line
        xc_record $line $ok
        set ok
    } -result 1
}

test crosscheck-area-planted "the area cross-check fails on a LEF whose SIZE is off by a factor of 2 in one direction" -body {
    set block comp_a
    set lef [file join $::repo blocks $block $block.lef]
    if {![file readable [file join $::repo build $block area.txt]]} { return "no sign-off of $block" }
    set save [::soslice::readfile $lef]
    try {
        regexp {SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $save -> w h
        ::soslice::writefile $lef [regsub {SIZE\s+\S+\s+BY} $save "SIZE [expr {2 * $w}] BY"]
        lassign [xc_area $block] ok line
    } finally { ::soslice::writefile $lef $save }
    xc_record "PLANTED area: LEF width x2 -> [expr {$ok ? "missed" : "caught"}]" [expr {!$ok}]
    set ok
} -result 0

test crosscheck-datasheet-worst "the datasheet's worst of a row is the extreme on the side of its limit: max of a max row, min of a min row, both of a window" -body {
    if {![namespace exists ::soslice::datasheet]} { source [file join $::repo flow lib datasheet.tcl] }
    set rows [::soslice::spec::load]
    set d [tmpdir ds-worst]
    # tpd_rise_10: max 30 ns; cmr_high: min 2.5 V; udata1: 150..300 mV
    set t "# check x sch short\n"
    foreach l {
        {tpd_rise_10 sch a 12 ns PASS 18 - 30 {}} {tpd_rise_10 sch b 5 ns PASS 25 - 30 {}}
        {cmr_high sch a 3.3 V PASS 0.8 2.5 - {}} {cmr_high sch b 2.97 V PASS 0.47 2.5 - {}}
        {udata1 sch a 240 mV PASS 60 150 300 {}} {udata1 sch b 290 mV PASS 10 150 300 {}} {udata1 sch c 160 mV PASS 10 150 300 {}}
    } { append t [join $l \t] \n }
    ::soslice::writefile $d/check-short.tsv $t
    set x [::soslice::datasheet::extremes $d/check-short.tsv $rows]
    set r [lmap id {tpd_rise_10 cmr_high udata1} { lrange [::soslice::datasheet::xcell $x [dict get $rows $id]] 0 1 }]
    xc_record "DATASHEET worst on the side of the limit: $r" [expr {$r eq {{{12 ns} a} {{2.97 V} b} {{160 .. 290 mV} {min c; max b}}}}]
    set r
} -result {{{12 ns} a} {{2.97 V} b} {{160 .. 290 mV} {min c; max b}}}

# the summary for the unmet list (spec/scope.tsv check.independent)
set ::xc_all [expr {[llength $::xc_lines] > 0}]
foreach l $::xc_lines { if {![lindex $l 1]} { set ::xc_all 0 } }
file mkdir [file join $::repo build tests]
::soslice::writefile [file join $::repo build tests crosscheck.txt] \
    "[join [lmap l $::xc_lines { lindex $l 0 }] \n]\n[expr {$::xc_all ? "CROSSCHECK: all agree" : "CROSSCHECK: a planted error missed, the area disagrees or the datasheet worst is off"}]\n"
