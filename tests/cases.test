# cases.test -- the independent checker's cases (tests/fixtures/shared-cases/, copied unchanged from
# shared/cases): each deliberate test bug is planted in a scratch copy of the repository
# (flow/lib/scratch.tcl: the working tree copied to build/copies/<name>/, the patch applied with git
# apply there) and the gate it names must fail there. The real tree and its build/ are never touched.
#   c-regress      a design change that misses a row met at the last landing: the check of each block
#                  the patch touches, at tt/27 C/3.3 V, must fail as a regression (issue 29)
#   c-pinorder     two ports of a .subckt line swapped: LVS of that block and of every CI block whose
#                  netlist includes it must fail, naming the two pins (issue 32)
#   c-rcstyle      the pex stage's extraction style dropped: the extraction of comp_a must fail (issue 31)
#   c-worst        a worst/least pick swapped: the tests of those picks (tests/worst.test) must fail
#                  in the copy (issue 34)
#   c-emptylayout  comp_a's layout emptied (a Magic file with no geometry, then a zero-byte file)
#                  after its layout stage: the DRC stage must fail on each (issue 35)
#   c-staleview    a committed LEF that no longer matches the layout: CI's check of the committed
#                  views must fail, naming the file (issue 33)
#   c-extview      a committed datasheet's or the report's extracted cell made stale (doubled, a FAIL
#                  verdict): the committed-view comparison must fail, naming the file and row (issue 39)
#   c-worst2       the capacitance gate's worst net or its choice of nets swapped min for max: the
#                  tests of those picks (tests/worst.test) must fail in the copy (issue 42)
# A case folder of an unknown kind, or a case that cannot be planted (the patch does not apply), fails.
source [file join [file dirname [info script]] common.tcl]
if {![namespace exists ::soslice::scratch]} { source [file join $::repo flow lib scratch.tcl] }
if {![namespace exists ::soslice::unmet]} { source [file join $::repo flow lib unmet.tcl] }
set ::cases_dir [file join $::repo tests fixtures shared-cases]
set ::tclsh [info nameofexecutable]

set ::ci_blocks {}
foreach line [split [::soslice::readfile [file join $::repo tests cases blocks-in-ci.txt]] \n] {
    regsub {#.*$} $line {} line
    lappend ::ci_blocks {*}$line
}

# the files a patch changes (its 'diff --git a/X b/X' lines)
proc patch_files {patch} {
    set fl {}
    foreach {- f} [regexp -all -inline -line {^diff --git a/(\S+) b/\S+$} [::soslice::readfile $patch]] { lappend fl $f }
    return [lsort -unique $fl]
}
proc patch_blocks {patch} {
    set bl {}
    foreach {- f} [regexp -all -inline -line {^diff --git a/(\S+) b/\S+$} [::soslice::readfile $patch]] {
        if {[regexp {^blocks/([^/]+)/} $f -> b]} { lappend bl $b }
    }
    return [lsort -unique $bl]
}
# CI blocks with a layout whose netlist includes block B's netlist (the slice holds comp_a and bias)
proc includers {b} {
    set out {}
    foreach c $::ci_blocks {
        if {$c eq $b || ![file exists [file join $::repo blocks $c layout.tcl]]} continue
        set nl [file join $::repo blocks $c $c.spice]
        if {[file readable $nl] && [regexp -line "^\\.include\\s+\"?\\.\\./$b/$b\\.spice" [::soslice::readfile $nl]]} { lappend out $c }
    }
    return $out
}
# a copy named after the case, with the patch applied; returns the copy's folder
proc case_copy {kind file} {
    set d [::soslice::scratch::copy case-$kind-[file rootname [file tail $file]]]
    if {[file extension $file] eq ".patch"} { puts "[file tail $file]: [::soslice::scratch::apply $d $file]" }
    return $d
}
proc tail_lines {out n} { return [join [lrange [split [string trim $out] \n] end-[expr {$n - 1}] end] \n] }

# ---- c-regress: the check of each touched block at the typical point must fail as a regression.
# The copies' checks are started together in the background when this file is read (each is a
# separate flow run in its own copy, so they share the cores instead of waiting for each other);
# each test then waits for its own (polling once a second, at most 3600 times).
proc bg_start {dir tag script} {
    set log [file join $dir $tag.log]
    set rcf [file join $dir $tag.rc]
    file delete $rcf
    set ::env(SOSLICE_CACHE) [::soslice::cache_dir]
    exec sh -c "( $script ) > '$log' 2>&1; echo \$? > '$rcf'" &
    return [list $log $rcf]
}
proc bg_wait {job} {
    lassign $job log rcf
    for {set i 0} {$i < 3600 && ![file exists $rcf]} {incr i} { after 1000 }
    if {![file exists $rcf]} { return [list 99 "still running after 3600 polls: $log"] }
    return [list [string trim [::soslice::readfile $rcf]] [::soslice::readfile $log]]
}
set ::regress_jobs {}
foreach patch [lsort [glob -nocomplain -directory [file join $::cases_dir c-regress] *.patch]] {
    set name [file rootname [file tail $patch]]
    # (not started when the run's -match leaves its test out)
    set wanted 0
    foreach m [::tcltest::configure -match] { if {[string match $m cases-regress-$name]} { set wanted 1 } }
    if {!$wanted} continue
    if {[catch {
        set d [case_copy regress $patch]
        set blocks [lmap b [patch_blocks $patch] { expr {$b in $::ci_blocks && [regexp -line {^\s*figure } [::soslice::readfile [file join $::repo blocks $b block.tcl]]] ? $b : [continue]} }]
        set jobs {}
        foreach b $blocks {
            # the layout area row reads the copy's own sign-off area (its layout as patched)
            set sc ""
            if {[file exists [file join $d blocks $b layout.tcl]]} { append sc "'$::tclsh' '$d/flow/signoff/signoff.tcl' area $b >/dev/null 2>&1; " }
            append sc "'$::tclsh' '$d/flow/soslice.tcl' check $b -grid typ"
            lappend jobs $b [bg_start $d check-$b $sc]
        }
        dict set ::regress_jobs $name [list $d $jobs]
    } err]} { dict set ::regress_jobs $name [list "" $err] }
}
foreach patch [lsort [glob -nocomplain -directory [file join $::cases_dir c-regress] *.patch]] {
    test cases-regress-[file rootname [file tail $patch]] "c-regress [file tail $patch]: the touched block's check at tt fails, naming a row met at the last landing" -body {
        lassign [dict get $::regress_jobs [file rootname [file tail $patch]]] d jobs
        if {$d eq ""} { return "the case could not be planted: $jobs" }
        if {![llength $jobs]} { return "the patch touches no CI block with figures" }
        set verdicts {}
        foreach {b job} $jobs {
            lassign [timed "cases: c-regress [file tail $patch] ($b typ)" { bg_wait $job }] rc out
            puts [lsearch -inline -regexp [split $out \n] "^check $b "]
            set why [::soslice::unmet::check_gate $b sch typ $rc $out 0 $d]
            puts "$b: [expr {$why eq "" ? "the gate PASSES" : $why}]"
            # caught: the gate fails as a regression, and on a row with a measured figure out of its
            # limit (not only one the copy could not measure)
            set failed [lmap l [split $out \n] { expr {[regexp {^(\S+)\s+sch\s.*\sFAIL$} $l -> id] ? $id : [continue]} }]
            set reg [expr {[regexp {^REGRESSION: [^:]*: ([^;]*)} $why -> r] ? [split [string map {", " ,} $r] ,] : {}}]
            lappend verdicts [expr {[llength [lmap x $reg { expr {$x in $failed ? $x : [continue]} }]] > 0}]
        }
        # every touched block's gate fails as a regression
        expr {[llength $verdicts] && [lsearch $verdicts 0] < 0}
    } -result 1
}

# ---- c-pinorder: LVS of the touched block and of the CI blocks that include it fails, naming both pins
foreach patch [lsort [glob -nocomplain -directory [file join $::cases_dir c-pinorder] *.patch]] {
    test cases-pinorder-[file rootname [file tail $patch]] "c-pinorder [file tail $patch]: LVS fails on the swapped ports, for the block and every block holding it" -body {
        # the two ports that changed places, from the patch's own .subckt lines
        set t [::soslice::readfile $patch]
        if {![regexp -line {^-\.subckt\s+(\S+)\s+(.*)$} $t -> sub old] || ![regexp -line {^\+\.subckt\s+\S+\s+(.*)$} $t -> new]} { return "no .subckt line changed in the patch" }
        set moved [lsort [lmap a $old b $new { expr {$a ne $b ? $a : [continue]} }]]
        set d [case_copy pinorder $patch]
        set res {}
        foreach b [concat [patch_blocks $patch] [includers $sub]] {
            if {![file exists [file join $::repo blocks $b layout.tcl]]} continue
            lassign [timed "cases: c-pinorder [file tail $patch] (lvs $b)" { ::soslice::scratch::run $d $::tclsh @flow/signoff/signoff.tcl lvs $b }] rc out
            set line [lsearch -inline -regexp [split $out \n] "^LVS $b: "]
            puts "$b: exit $rc: $line"
            set named [expr {[llength $moved] == 2 && [string first [lindex $moved 0] $line] >= 0 && [string first [lindex $moved 1] $line] >= 0}]
            lappend res [expr {$rc != 0 && [string match "LVS $b: FAIL*" $line] && $named}]
        }
        expr {[llength $res] && [lsearch $res 0] < 0}
    } -result 1
}

# ---- c-rcstyle: the extraction of comp_a in the copy must fail
foreach patch [lsort [glob -nocomplain -directory [file join $::cases_dir c-rcstyle] *.patch]] {
    test cases-rcstyle-[file rootname [file tail $patch]] "c-rcstyle [file tail $patch]: the extraction (pex stage of comp_a) fails" -body {
        set d [case_copy rcstyle $patch]
        lassign [timed "cases: c-rcstyle [file tail $patch] (pex comp_a)" { ::soslice::scratch::run $d $::tclsh @flow/signoff/signoff.tcl pex comp_a }] rc out
        puts [join [lsearch -all -inline -regexp [split $out \n] {^(PEX|PEXCAP|PEXRC)}] \n]
        expr {$rc != 0}
    } -result 1
}

# ---- c-worst: the tests of the worst/least/greatest picks fail in the copy
foreach patch [lsort [glob -nocomplain -directory [file join $::cases_dir c-worst] *.patch]] {
    test cases-worst-[file rootname [file tail $patch]] "c-worst [file tail $patch]: the tests of the worst-value picks fail" -body {
        set d [case_copy worst $patch]
        lassign [::soslice::scratch::run $d $::tclsh @tests/all.tcl -file worst.test] rc out
        set counts [lsearch -inline -regexp [split $out \n] {^[0-9]+ passed, [0-9]+ failed}]
        puts "worst.test in the copy: $counts"
        expr {$rc != 0 && [regexp {^[0-9]+ passed, ([1-9][0-9]*) failed} $counts]}
    } -result 1
}

# ---- c-emptylayout: DRC of comp_a fails on a layout with no geometry and on a zero-byte layout
if {[file isdirectory [file join $::cases_dir c-emptylayout]]} {
    test cases-emptylayout "c-emptylayout: the DRC stage fails on comp_a's layout emptied, and on it truncated to zero bytes" -body {
        set d [case_copy emptylayout empty]
        lassign [::soslice::scratch::run $d $::tclsh @flow/signoff/signoff.tcl layout comp_a] rc out
        if {$rc} { return "the layout stage of the copy failed: [tail_lines $out 2]" }
        set mag [file join $d build comp_a layout comp_a.mag]
        if {![file exists $mag]} { return "no $mag after the layout stage" }
        set res {}
        foreach how {empty zero} {
            if {$how eq "empty"} {
                file copy -force [file join $::cases_dir c-emptylayout empty.mag] $mag
            } else {
                close [open $mag w]
            }
            # newer than layout.tcl and the netlist, so the stage does not redraw it
            file mtime $mag [expr {[clock seconds] + 5}]
            lassign [::soslice::scratch::run $d $::tclsh @flow/signoff/signoff.tcl drc comp_a -klayout 0] rc out
            set line [lsearch -inline -regexp [split $out \n] {^DRC comp_a}]
            puts "$how layout: exit $rc: [expr {$line eq "" ? [tail_lines $out 1] : $line}]"
            lappend res [expr {$rc != 0 && ![regexp {DRC comp_a: 0 errors} $out]}]
        }
        set res
    } -result {1 1}
}

# ---- c-staleview: a stale committed LEF in the copy; CI's check of the committed views fails on it
if {[file readable [file join $::cases_dir c-staleview slice.lef]]} {
    test cases-staleview "c-staleview: the committed views' check fails on a stale slice.lef, naming the file" -body {
        set d [case_copy staleview stale]
        file copy -force [file join $::cases_dir c-staleview slice.lef] [file join $d blocks slice slice.lef]
        lassign [timed "cases: c-staleview (lef slice)" { ::soslice::scratch::run $d $::tclsh @flow/signoff/signoff.tcl lef slice }] rc out
        set line [lsearch -inline -regexp [split $out \n] {^LEF slice}]
        puts "exit $rc: $line"
        # the committed file is left as it was (the check compares, it does not overwrite)
        set kept [expr {[::soslice::readfile [file join $d blocks slice slice.lef]] eq [::soslice::readfile [file join $::cases_dir c-staleview slice.lef]]}]
        list [expr {$rc != 0}] [string match "*blocks/slice/slice.lef*" $line] $kept
    } -result {1 1 1}
}

# ---- c-extview: a stale committed view's extracted cell (a figure doubled, a FAIL verdict); the
# committed-view comparison the flow makes (datasheet::view for a block's datasheet, compare::view for
# the report: the same procs `datasheet BLOCK` and `compare` run, views.test) must fail on it, naming the
# file and the row. The patch is applied to a copy of the committed view (the block's folder, or the
# reports folder), which the comparison then reads in place of the committed one; the views made now
# come from this run's results (blocks.test), as in views.test.
if {![namespace exists ::soslice::compare]} {
    foreach f {datasheet model compare views} { source [file join $::repo flow lib $f.tcl] }
}
foreach patch [lsort [glob -nocomplain -directory [file join $::cases_dir c-extview] *.patch]] {
    test cases-extview-[file rootname [file tail $patch]] "c-extview [file tail $patch]: the committed-view comparison fails, naming the file and the row" -body {
        set files [patch_files $patch]
        if {[llength $files] != 1} { return "the patch changes [llength $files] files, not one committed view: $files" }
        set f [lindex $files 0]
        # the row the patch changes: the first cell of its removed table line
        if {![regexp -line {^-\|\s*([^|]*?)\s*\|} [::soslice::readfile $patch] -> row]} { return "the patch changes no table row" }
        set d [tmpdir case-extview-[file rootname [file tail $patch]]]
        set b ""
        if {[regexp {^blocks/([^/]+)/datasheet\.md$} $f -> b]} {
            file mkdir $d/blocks
            file copy [file join $::repo blocks $b] $d/blocks/$b
        } elseif {$f eq "reports/comparison.md"} {
            file copy [file join $::repo reports] $d/reports
        } else {
            return "not a committed datasheet or report: $f"
        }
        exec git -C $d init -q
        set rows [::soslice::spec::load]
        if {$b ne ""} {
            set decl [::soslice::block::load $b]
            dict set decl dir $d/blocks/$b
            set cmp [list ::soslice::datasheet::view $decl $rows short 0]
        } else {
            set cmp [list ::soslice::compare::view $rows short 0 $d]
        }
        # the copy as committed passes (else the case proves nothing), then the patched one must fail
        lassign [{*}$cmp] n0 lines0
        if {$n0} { return "the committed view already differs from the one made now: [lsearch -all -inline -regexp $lines0 FAIL]" }
        puts "[file tail $patch]: [::soslice::scratch::apply $d $patch {stale committed view}]"
        lassign [{*}$cmp] n lines
        # (the VIEW line names the copy's file: .../blocks/slice/datasheet.md)
        set hit [lsearch -inline -regexp $lines "^VIEW (\\S*/)?[string map {. \\.} $f]: FAIL: .*row '[string map {. \\.} $row]'"]
        puts "$f row $row: $n failed: [expr {$hit eq "" ? [join [lsearch -all -inline -regexp $lines FAIL] {; }] : $hit}]"
        expr {$n > 0 && $hit ne ""}
    } -result 1
}

# ---- c-worst2: the per-net capacitance gate's picks swapped: a CI test must fail in the copy
# (tests/worst.test holds pexcmp::gate's worst net and its choice of nets on unequal inputs)
foreach patch [lsort [glob -nocomplain -directory [file join $::cases_dir c-worst2] *.patch]] {
    test cases-worst2-[file rootname [file tail $patch]] "c-worst2 [file tail $patch]: the tests of the capacitance gate's picks fail" -body {
        set d [case_copy worst2 $patch]
        lassign [::soslice::scratch::run $d $::tclsh @tests/all.tcl -file worst.test] rc out
        set counts [lsearch -inline -regexp [split $out \n] {^[0-9]+ passed, [0-9]+ failed}]
        puts "worst.test in the copy: $counts; [lsearch -all -inline -regexp [split $out \n] {^FAILED: }]"
        expr {$rc != 0 && [regexp {^[0-9]+ passed, ([1-9][0-9]*) failed} $counts]}
    } -result 1
}

# every case folder is of a kind this file runs
test cases-kinds "every folder of tests/fixtures/shared-cases is a kind this file plants" -body {
    lmap k [glob -nocomplain -directory $::cases_dir -type d -tails *] { expr {$k in {c-regress c-pinorder c-rcstyle c-worst c-emptylayout c-staleview c-extview c-worst2} ? [continue] : $k} }
} -result {}
