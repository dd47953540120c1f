# views.test -- the committed views against the ones the flow makes now from this run's results
# (issue 33). Runs after blocks.test (all.tcl sources the files in alphabetical order), whose sign-off
# and checks made the results. Each view is made again under build/ by the flow's own command, without
# -update, so the committed file is only compared: a difference fails, naming the file and the first
# line (a table row: the row and its cells) that differs (flow/lib/views.tcl). The lines go to
# build/tests/views.txt, with the committed views this run cannot make and who makes them.
source [file join [file dirname [info script]] common.tcl]
foreach f {datasheet compare views} {
    if {![namespace exists ::soslice::$f]} { source [file join $::repo flow lib $f.tcl] }
}
set ::signoff [list [info nameofexecutable] [file join $::repo flow signoff signoff.tcl]]
proc so {args} {
    set rc [catch {exec {*}$::signoff {*}$args 2>@1} out opts]
    regsub {\n?child process exited abnormally$} $out {} out
    if {$rc} { set rc [expr {[lindex [dict get $opts -errorcode] 0] eq "CHILDSTATUS" ? [lindex [dict get $opts -errorcode] 2] : 99}] }
    return [list $rc $out]
}
proc viewlines {out} { lsearch -all -inline -regexp [split $out \n] {^VIEW } }
# every VIEW line of this file's runs; the FAIL lines are each test's result
set ::views_seen {}
proc views_keep {lines} {
    lappend ::views_seen {*}$lines
    return [lsearch -all -inline -regexp $lines {^VIEW \S+: FAIL}]
}
set ::views_ci {}
foreach line [split [::soslice::readfile [file join $::repo tests cases blocks-in-ci.txt]] \n] {
    regsub {#.*$} $line {} line
    lappend ::views_ci {*}$line
}
# sample_inv, the flow's sample block: its short-grid checks run here (no other test makes them)
set ::views_blocks [concat $::views_ci sample_inv]

test views-1 {sample_inv: sign-off and short-grid checks at both levels (the results of its datasheet)} -body {
    set r {}
    lassign [timed "views: sample_inv sign-off" { so all sample_inv }] rc out
    lappend r $rc
    foreach lvl {sch pex} {
        lassign [timed "views: sample_inv check $lvl (short grid)" { flowrun check sample_inv -grid short -level $lvl -j 2 }] rc out
        puts [lindex [split $out \n] end]
        lappend r $rc
    }
    set r
} -result {0 0 0}

# Every layout's LEF (exact text, and each pin's label of the layout inside its rectangle in the
# committed LEF) and picture (byte for byte), the transceiver's too (its layout is made here: it is
# not in CI otherwise). A block whose whole sign-off ran in this test run (blocks.test, views-1:
# build/<block>/signoff.txt written since the run began, by stages that compare) is read from there:
# its LEF and PICTURE lines pass only when the committed view is the one made (signoff.tcl).
test views-2 {every committed LEF and layout picture equals the one the sign-off makes now from the layout} -body {
    set bad {}
    foreach d [lsort [glob -directory [file join $::repo blocks] -type d *]] {
        set b [file tail $d]
        if {![file exists [file join $d layout.tcl]]} continue
        set sof [file join $::repo build $b signoff.txt]
        if {[info exists ::t_start] && [file exists $sof] && [file mtime $sof] * 1000 >= $::t_start} {
            set t [::soslice::readfile $sof]
            foreach {st f pass} [list LEF $b.lef "^LEF $b: .*every pin's label inside its rectangle\\)\$" PICTURE layout.png "^PICTURE $b: \\S+ \\(\[0-9\]+ bytes\\)\$"] {
                if {[regexp -line $pass $t]} {
                    views_keep [list "VIEW blocks/$b/$f: same as the one the flow makes now (the sign-off of this run: build/$b/signoff.txt)"]
                } else {
                    lappend bad "[expr {[regexp -line "^$st $b: .*\$" $t l] ? $l : "no $st line for $b"}] (build/$b/signoff.txt)"
                }
            }
            continue
        }
        foreach st {lef picture} {
            lassign [timed "views: $st $b" { so $st $b }] rc out
            set v [viewlines $out]
            if {![llength $v]} { lappend bad "$st $b: exit $rc, no VIEW line: [lindex [split [string trim $out] \n] end]"; continue }
            lappend bad {*}[views_keep $v]
            foreach l [lsearch -all -inline -regexp [split $out \n] {^(LEF|PICTURE) \S+: FAIL}] { lappend bad $l }
            if {$rc && ![llength $bad]} { lappend bad "$st $b: exit $rc: [lindex [split [string trim $out] \n] end]" }
        }
    }
    puts [join $bad \n]
    set bad
} -result {}

# The datasheets and their plots of the blocks CI checks, from this run's results.
test views-3 {every committed datasheet and plot of a block in CI equals the one made now (every figure)} -body {
    set bad {}
    foreach b $::views_blocks {
        if {![file exists [file join $::repo blocks $b datasheet.md]]} continue
        lassign [timed "views: datasheet $b" { flowrun datasheet $b -grid short }] rc out
        set v [viewlines $out]
        if {![llength $v]} { lappend bad "datasheet $b: exit $rc: [lindex [split [string trim $out] \n] end]"; continue }
        lappend bad {*}[views_keep $v]
        if {$rc && ![llength $bad]} { lappend bad "datasheet $b: exit $rc" }
    }
    puts [join $bad \n]
    set bad
} -result {}

# slice_params.vh's values COM against MADE: the lines of each value further apart than the figures'
# tolerance (views.tcl: 2 % of itself), or not made now
proc params_apart {com made} {
    set bad {}
    foreach {- n a} [regexp -all -inline -line {^parameter real (\S+)\s*=\s*(\S+);} $com] {
        if {![regexp -line "^parameter real $n\\s*=\\s*(\\S+);" $made -> b]} { lappend bad "$n: not made now"; continue }
        if {abs($a - $b) > [::soslice::views::tolerance [expr {max(abs($a), abs($b))}] 0]} { lappend bad "VIEW blocks/slice/slice_params.vh: FAIL: $n committed $a, made now $b (more than 2 % apart)" }
    }
    return $bad
}

test views-4 {the committed slice_params.vh equals the one the flow derives now (every parameter within 2 %, every other line as printed)} -body {
    lassign [timed "views: slice_params.vh" { flowrun model slice -level pex }] rc out
    set v [viewlines $out]
    if {![llength $v]} { return "exit $rc: $out" }
    set bad [views_keep $v]
    # the values, made from the extracted runs (which vary from run to run in their last digits, and
    # more on another CPU: T_IDLE 199.852 -> 200.142 ns, 0.15 %, with glibc's other exp/log routines,
    # session 11): each within the figures' tolerance (views.tcl: 2 % of itself) of the one made now
    set com [::soslice::readfile [file join $::repo blocks slice slice_params.vh]]
    set made [::soslice::readfile [file join [::soslice::build_dir slice view] slice_params.vh]]
    lappend bad {*}[params_apart $com $made]
    set bad
} -result {}

# gate: the committed parameters with one value moved 1.5x the tolerance fail, naming it; moved 0.5x,
# they pass (the parameters made by views-4)
test views-4b {gate: a slice_params.vh value moved 1.5x the tolerance fails, naming it; moved 0.5x it passes} -body {
    set made [::soslice::readfile [file join [::soslice::build_dir slice view] slice_params.vh]]
    if {![regexp -line {^parameter real (\S+)\s*=\s*(\S+);} $made all n a]} { return "no parameter made (views-4 makes them)" }
    set out {}
    foreach k {1.5 0.5} {
        set b [format %.6g [expr {$a + $k * [::soslice::views::tolerance $a 0]}]]
        set moved [string map [list $all [string map [list $a $b] $all]] $made]
        set r [params_apart $moved $made]
        lappend out [llength $r] [regexp "FAIL: $n committed $b" $r]
    }
    gate_record view-params [expr {$out eq {1 1 0 0}}] "$n $a moved 1.5x / 0.5x the tolerance: $out"
    set out
} -result {1 1 0 0}

# CI does not run the slice with topologies B and C (the main job does): the report's two columns made
# from them are left out, every other line and figure is compared.
test views-5 {the committed comparison report and its plots equal the ones made now (but the slice B/C columns)} -body {
    lassign [timed "views: comparison report" { flowrun compare -grid short }] rc out
    puts [join [viewlines $out] \n]
    set v [viewlines $out]
    if {![llength $v]} { return "exit $rc: $out" }
    views_keep $v
} -result {}

# No committed view escapes: each one of the flow's kinds was compared above (a 'same' line), or it
# belongs to what only the main job makes (a block not in CI: its datasheet, plots and model
# parameters; the transceiver's report), or it is the record of a full-grid run outside CI.
test views-6 {every committed view was compared by this run or is one only the main job makes (listed)} -body {
    set same [lmap l $::views_seen { expr {[regexp {^VIEW (\S+): same} $l -> f] ? $f : [continue]} }]
    set masked [expr {[llength [lsearch -all -regexp $::views_seen {^VIEW reports/comparison.md: the slice with topologies B and C was not run}]] > 0}]
    set lines {}
    set bad {}
    set files {}
    foreach pat {blocks/*/*.lef blocks/*/layout.png blocks/*/datasheet.md blocks/*/plots/*.png blocks/*/*_params.vh
                 reports/*.md reports/plots/*.png blocks/*/full-grid.txt} {
        foreach f [lsort [glob -nocomplain -directory $::repo $pat]] { lappend files [::soslice::views::rel $f] }
    }
    foreach f $files {
        set b [expr {[regexp {^blocks/([^/]+)/} $f -> b] ? $b : ""}]
        if {$f in $same} {
            lappend lines "CI    $f[expr {$f eq "reports/comparison.md" && $masked ? " (but its slice B/C columns: main job)" : ""}]"
        } elseif {[string match blocks/*/full-grid.txt $f]} {
            lappend lines "FULL  $f: the record of 'make check-$b GRID=full' (outside CI); printed in the datasheet compared above"
        } elseif {$b ne "" && $b ni $::views_blocks} {
            lappend lines "MAIN  $f: block $b is not in CI (tests/cases/blocks-in-ci.txt); 'make' or 'make views-check' compares it"
        } elseif {[string match reports/transceiver* $f]} {
            lappend lines "MAIN  $f: the transceiver is not in CI; 'make' or 'make views-check' compares it"
        } else {
            lappend lines "NONE  $f: no run of this test compared it"
            lappend bad $f
        }
    }
    ::soslice::writefile [file join $::repo build tests views.txt] \
        "[join $::views_seen \n]\n\n[join $lines \n]\nVIEWS: [llength $same] compared, [llength $bad] committed views not compared[expr {[llength $bad] ? " ([join $bad {, }])" : ""}]\n"
    puts [join $lines \n]
    set bad
} -result {}

# Gates, each just past its limit (must fail, naming the file) and just inside (must pass), on a
# scratch copy of sample_inv (its layout takes a second; the copy's committed views are the ones judged).
proc views_scratch {name} {
    set d [file join [tmpdir views-$name] sample_inv]
    file copy [file join $::repo blocks sample_inv] $d
    return $d
}
proc views_edit {file re sub} {
    set t [::soslice::readfile $file]
    if {![regsub -- $re $t $sub t2]} { error "views_edit: $re matched nothing in $file" }
    ::soslice::writefile $file $t2
}

# The LEF text: one coordinate moved by one grid step (5 nm) fails, naming the file; the copy as committed passes.
test views-7 {gate: a committed LEF with one coordinate moved 5 nm fails the lef stage, naming the file; the clean one passes} -body {
    set d1 [views_scratch lef-moved]
    views_edit [file join $d1 sample_inv.lef] {RECT 0\.540 3\.355 0\.840 4\.555} {RECT 0.545 3.355 0.840 4.555}
    lassign [so lef sample_inv -blockdir $d1] rc1 out1
    set d2 [views_scratch lef-clean]
    lassign [so lef sample_inv -blockdir $d2] rc2 out2
    set named [regexp "VIEW [::soslice::views::rel [file join $d1 sample_inv.lef]]: FAIL: differs .* line 16: committed 'RECT 0.545 3.355 0.840 4.555 ;', made now 'RECT 0.540" $out1]
    set f1 [regexp {LEF sample_inv: FAIL} $out1]
    gate_record view-lef [expr {$rc1 == 1 && $named && $f1 && $rc2 == 0}] "one RECT coordinate +0.005 um: exit $rc1; as committed: exit $rc2"
    list $rc1 $named $f1 $rc2 [regexp {VIEW \S+: same} $out2]
} -result {1 1 1 0 1}

# The label check on its own: pin 'in' of sample_inv has its label at (0.690, 3.955); its rectangle's
# top edge 5 nm under the label fails with the label line, at the label's height it is inside (the
# text differs in both, so both fail the text check: only the label line tells them apart).
test views-8 {gate: a pin rectangle 5 nm short of the layout's label fails the label check; at the label it passes} -body {
    set d1 [views_scratch label-out]
    views_edit [file join $d1 sample_inv.lef] {RECT 0\.540 3\.355 0\.840 4\.555} {RECT 0.540 3.355 0.840 3.950}
    lassign [so lef sample_inv -blockdir $d1] rc1 out1
    set d2 [views_scratch label-in]
    views_edit [file join $d2 sample_inv.lef] {RECT 0\.540 3\.355 0\.840 4\.555} {RECT 0.540 3.355 0.840 3.955}
    lassign [so lef sample_inv -blockdir $d2] rc2 out2
    set c1 [regexp {pin in: its label in the layout \(met2 at 0\.690 3\.955\) lies in none of its rectangles} $out1]
    set c2 [regexp {its label in the layout} $out2]
    gate_record view-lef-label [expr {$rc1 == 1 && $c1 && !$c2}] "top edge 3.950 (label at 3.955): label line $c1; top edge 3.955: label line $c2"
    list $rc1 $c1 $rc2 $c2
} -result {1 1 1 0}

test views-9 {gate: a committed layout picture with one byte changed fails the picture stage; the clean one passes} -body {
    set d1 [views_scratch pic-byte]
    set f [file join $d1 layout.png]
    set h [open $f r+]; fconfigure $h -translation binary
    seek $h 100; set c [read $h 1]; seek $h 100
    puts -nonewline $h [binary format c [expr {([scan $c %c] + 1) % 256}]]; close $h
    lassign [so picture sample_inv -blockdir $d1] rc1 out1
    lassign [so picture sample_inv -blockdir [views_scratch pic-clean]] rc2 out2
    set named [regexp "VIEW [::soslice::views::rel [file join $d1 layout.png]]: FAIL: differs .*the bytes differ" $out1]
    gate_record view-picture [expr {$rc1 == 1 && $named && $rc2 == 0}] "one byte changed: exit $rc1; as committed: exit $rc2"
    list $rc1 $named [regexp {PICTURE sample_inv: FAIL} $out1] $rc2
} -result {1 1 1 0}

# A scratch copy of BLOCK's folder for a datasheet gate: {the table's rows, the block's declaration
# pointing at the copy, the copy's folder}
proc views_block {block name} {
    set d [file join [tmpdir views-$name] $block]
    file copy [file join $::repo blocks $block] $d
    set decl [::soslice::block::load $block]
    dict set decl dir $d
    list [::soslice::spec::load] $decl $d
}

# A datasheet figure moved just past the comparison's tolerance (views.tcl: 2 % of the figure or of
# its row's limit, for another CPU's arithmetic) fails, naming the file, the row and the column; moved
# by half of it, and as committed, it passes (comp_a, made by views-3 from this run's results).
test views-10 {gate: a committed datasheet with one figure moved 1.5x the tolerance fails, naming file, row and column; moved 0.5x, and as committed, it passes} -body {
    lassign [views_block comp_a ds] rows decl d
    set clean [::soslice::readfile [file join $d datasheet.md]]
    lassign [::soslice::datasheet::view $decl $rows short 0] n0 l0
    # the first table row with a figure as its schematic worst (cell 5)
    set l [split $clean \n]
    set i [lsearch -regexp $l {^\| row \| parameter}]
    while {[incr i] < [llength $l]} {
        set c [::soslice::views::cells [lindex $l $i]]
        if {[regexp {^([-0-9.e+]*[0-9])( .*)?$} [lindex $c 4] -> fig tail]} break
    }
    set row [lindex $c 0]
    set scale 0
    foreach n [lindex [::soslice::views::numbers [lindex $c 2]] 0] { set scale [expr {max($scale, abs($n))}] }
    set out {}
    foreach k {1.5 0.5} {
        set new [format %.6g [expr {$fig + $k * [::soslice::views::tolerance $fig $scale]}]]
        set cc $c
        lset cc 4 "$new$tail"
        set ll $l
        lset ll $i "| [join $cc { | }] |"
        ::soslice::writefile [file join $d datasheet.md] [join $ll \n]
        lassign [::soslice::datasheet::view $decl $rows short 0] n1 l1
        set hit [lsearch -inline -regexp $l1 "datasheet.md: FAIL: differs .*row '$row', 'schematic worst': committed '$new"]
        puts "  $fig -> $new ($k x the tolerance): $n1 failed: $hit"
        lappend out $n1 [expr {$hit ne ""}]
    }
    gate_record view-datasheet [expr {$out eq {1 1 0 0} && $n0 == 0}] "$row $fig moved 1.5x / 0.5x the tolerance: $out; as committed: $n0 failed"
    list {*}$out $n0
} -result {1 1 0 0 0}

# The extracted column is compared as the schematic one (issue 39: it was left out, so that a doubled
# extracted figure or a FAIL verdict passed): an extracted figure moved 1.5x the tolerance fails, naming
# the row and the column 'extracted worst'; moved 0.5x it passes; its margin cell's verdict turned to
# FAIL (the figure as committed) fails (comp_a, made by views-3 from this run's results).
test views-10b {gate: a committed datasheet's extracted figure moved 1.5x the tolerance fails, naming file, row and column; moved 0.5x it passes; its verdict turned to FAIL fails} -body {
    lassign [views_block comp_a dsx] rows decl d
    set clean [::soslice::readfile [file join $d datasheet.md]]
    set l [split $clean \n]
    set i [lsearch -regexp $l {^\| row \| parameter}]
    set head [::soslice::views::cells [lindex $l $i]]
    set col [lsearch $head "extracted worst"]
    while {[incr i] < [llength $l]} {
        set c [::soslice::views::cells [lindex $l $i]]
        if {[regexp {^([-0-9.e+]*[0-9])( .*)?$} [lindex $c $col] -> fig tail] && [regexp {\(PASS\)$} [lindex $c $col+2]]} break
    }
    set row [lindex $c 0]
    set scale 0
    foreach n [lindex [::soslice::views::numbers [lindex $c 2]] 0] { set scale [expr {max($scale, abs($n))}] }
    set out {}
    foreach k {1.5 0.5 verdict} {
        set cc $c
        if {$k eq "verdict"} {
            lset cc $col+2 [string map {PASS FAIL} [lindex $c $col+2]]
            set want "'margin': committed '[lindex $cc $col+2]'"
        } else {
            set new [format %.6g [expr {$fig + $k * [::soslice::views::tolerance $fig $scale]}]]
            lset cc $col "$new$tail"
            set want "'extracted worst': committed '$new"
        }
        set ll $l
        lset ll $i "| [join $cc { | }] |"
        ::soslice::writefile [file join $d datasheet.md] [join $ll \n]
        lassign [::soslice::datasheet::view $decl $rows short 0] n1 l1
        set hit [lsearch -inline -regexp $l1 "datasheet.md: FAIL: differs .*row '$row', [string map {( \\( ) \\) . \\.} $want]"]
        puts "  $row extracted [lindex $c $col] / [lindex $c $col+2], $k: $n1 failed: $hit"
        lappend out $n1 [expr {$hit ne ""}]
    }
    gate_record view-datasheet-extracted [expr {$out eq {1 1 0 0 1 1}}] "$row extracted $fig moved 1.5x / 0.5x the tolerance, verdict FAIL: $out"
    set out
} -result {1 1 0 0 1 1}

# A reported result (no table row, no limit to scale by) is held to 2 % of itself and never tighter
# than its cross-check's absolute tolerance (datasheet::floors): comp_b's differential kickback at
# RSRC=10 (~2 uV, known to 1 uV) moved 1.5x that floor fails, naming the row; moved 0.5x it passes.
test views-10c {gate: a committed datasheet's reported result moved 1.5x its cross-check's absolute tolerance fails, naming the row; 0.5x passes} -body {
    lassign [views_block comp_b rep] rows decl d
    set floors [::soslice::datasheet::floors $decl]
    set clean [::soslice::readfile [file join $d datasheet.md]]
    set l [split $clean \n]
    set i [lsearch -regexp $l {^\| kick_diff_pp \| .* \| RSRC=10 \|}]
    set c [::soslice::views::cells [lindex $l $i]]
    # the extracted range's first figure (cell 5: 'a .. b mV')
    regexp {^([-0-9.e+]+)( .*)$} [lindex $c 5] -> fig tail
    set floor [dict get $floors kick_diff_pp]
    set out {}
    foreach k {1.5 0.5} {
        set new [format %.6g [expr {$fig + $k * max($floor, [::soslice::views::tolerance $fig 0])}]]
        set cc $c
        lset cc 5 "$new$tail"
        set ll $l
        lset ll $i "| [join $cc { | }] |"
        ::soslice::writefile [file join $d datasheet.md] [join $ll \n]
        lassign [::soslice::datasheet::view $decl $rows short 0] n1 l1
        set hit [lsearch -inline -regexp $l1 "datasheet.md: FAIL: differs .*row 'kick_diff_pp', 'extracted': committed '$new"]
        puts "  kick_diff_pp extracted $fig -> $new ($k x the floor $floor mV): $n1 failed: $hit"
        lappend out $n1 [expr {$hit ne ""}]
    }
    gate_record view-datasheet-report [expr {$out eq {1 1 0 0}}] "kick_diff_pp $fig moved 1.5x / 0.5x its floor $floor mV: $out"
    list $floor {*}$out
} -result {0.001 1 1 0 0}

# A plot of simulated waveforms is held to its size only (views.tcl: its pixels move on another CPU):
# a committed plot of another size fails, naming the file; one with other pixels (a byte of its image
# data changed) passes, as it would from another CPU (comp_c, made by blocks.test).
test views-12 {gate: a committed plot of another size fails, naming the file; other pixels of the same size pass} -body {
    lassign [views_block comp_c plot] rows decl d
    set p [file join $d plots delay_40.png]
    set out {}
    foreach how {size pixels} {
        file copy -force [file join $::repo blocks comp_c plots delay_40.png] $p
        if {$how eq "size"} {
            file copy -force [file join $::repo blocks comp_c layout.png] $p
        } else {
            set h [open $p r+]; fconfigure $h -translation binary
            seek $h 200; set c [read $h 1]; seek $h 200
            puts -nonewline $h [binary format c [expr {([scan $c %c] + 1) % 256}]]; close $h
        }
        lassign [::soslice::datasheet::view $decl $rows short 0] n l
        set hit [lsearch -inline -regexp $l "plots/delay_40.png: FAIL: .*not a PNG of the same size"]
        puts "  $how: $n failed: $hit"
        lappend out $n [expr {$hit ne ""}]
    }
    gate_record view-plot [expr {$out eq {1 1 0 0}}] "another size: [lrange $out 0 1]; other pixels: [lrange $out 2 3]"
    set out
} -result {1 1 0 0}

# The report's mask reaches the two columns CI cannot make, nothing else: a figure changed in the
# slice-A column fails, the same change in the slice-B column is not compared (CI did not run it).
test views-11 {gate: the comparison report's mask leaves out only the slice B/C columns} -body {
    set made [file join $::repo build compare view comparison.md]
    if {![file exists $made]} { return "no $made (views-5 makes it)" }
    set d [tmpdir views-report]
    set out {}
    foreach col {4 6} {
        set t [::soslice::readfile $made]
        set l [split $t \n]
        set i [lsearch -regexp $l {^## The slice with each topology}]
        set i [expr {[lsearch -start $i -regexp $l {^\|---}] + 1}]
        set c [::soslice::views::cells [lindex $l $i]]
        lset c $col "[lindex $c $col]x"
        lset l $i "| [join $c { | }] |"
        ::soslice::writefile [file join $d c$col.md] [join $l \n]
        lassign [::soslice::views::settle [file join $d c$col.md] $made 0 ::soslice::compare::mask_topologies] v line
        lappend out $v
    }
    gate_record view-report [expr {$out eq {FAIL same}}] "slice A sch cell changed: [lindex $out 0]; slice B sch cell changed: [lindex $out 1]"
    set out
} -result {FAIL same}
