# unmet.tcl -- the one list of what is unmet or not built (printed by CI, `make unmet`).
#
# Sources, read without simulating:
#   spec/scope.tsv        the brief's deliverables, each with the evidence the flow looks for
#   spec/spec-table.tsv   every row must be measured by a block of the scope
#   build/<block>/<level>/check-<grid>.tsv   the last check of a block (written by `check`)
#   blocks/<block>/full-grid.txt             the committed full-grid worst cases
#   build/<block>/signoff.txt, build/<block>/faults.txt   the last sign-off and planted-fault runs
#   docs/unmet/<row>.md   an "out of reach" record (best figure, analysis, three attempts)
#   build/tests/walltime.txt  the last whole test run's wall time and cores (tests/all.tcl)
# A deliverable leaves the list only when the flow finds its evidence; no state is kept by hand.
# Each entry of the list: {what why where}.
namespace eval ::soslice::unmet {
    variable kinds {block signoff check fullgrid measured file fault rows pass xcheck citime}
}

proc ::soslice::unmet::scope_path {{root ""}} {
    if {$root eq ""} { set root $::soslice::root }
    return [file join $root spec scope.tsv]
}

# The data lines of a tab-separated file of NF fields ('#' lines and blank lines left out), each as
# {where fields} with where = file:line; a line of another width fails, naming NAMES.
proc ::soslice::unmet::tsv_lines {path nf names} {
    set out {}
    set n 0
    foreach line [split [::soslice::readfile $path] \n] {
        incr n
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        set f [split $line \t]
        set where "[file tail $path]:$n"
        if {[llength $f] != $nf} { ::soslice::fail "$where: expected $nf tab-separated fields ($names), found [llength $f]" }
        lappend out [list $where $f]
    }
    return $out
}

# scope.tsv: id <TAB> deliverable <TAB> evidence <TAB> source. Returns a list of dicts.
proc ::soslice::unmet::load_scope {path} {
    variable kinds
    if {![file readable $path]} { ::soslice::fail "scope file $path not readable" }
    set out {}
    set ids {}
    foreach wl [tsv_lines $path 4 "id deliverable evidence source"] {
        lassign $wl where f
        lassign $f id what ev src
        if {$id eq "id"} continue
        if {$id in $ids} { ::soslice::fail "$where: duplicate id '$id'" }
        lappend ids $id
        if {[catch {llength $ev}] || [lindex $ev 0] ni $kinds} {
            ::soslice::fail "$where: evidence '$ev' must start with one of: $kinds"
        }
        lappend out [dict create id $id what $what evidence $ev source $src where $where]
    }
    return $out
}

# Is a block built: its block.tcl loads (netlist present). Returns {ok decl-or-reason}.
proc ::soslice::unmet::block_decl {root block} {
    variable decls
    if {[info exists decls($root,$block)]} { return $decls($root,$block) }
    set bdir [file join $root blocks $block]
    if {![file exists [file join $bdir block.tcl]]} {
        set r [list 0 "no blocks/$block/block.tcl"]
    } elseif {[catch {::soslice::block::load $block $bdir} d]} {
        set r [list 0 $d]
    } else {
        set r [list 1 $d]
    }
    set decls($root,$block) $r
    return $r
}

proc ::soslice::unmet::rel {root path} {
    return [string map [list $root/ {}] $path]
}

# An "out of reach" record of a row: docs/unmet/<row>.md with its best figure, the analysis and
# three recorded attempts. Returns "" when there is none, else the line to print.
proc ::soslice::unmet::out_of_reach {root row} {
    set p [file join $root docs unmet $row.md]
    if {![file readable $p]} { return "" }
    set t [::soslice::readfile $p]
    set miss {}
    if {![regexp -nocase {best figure} $t]} { lappend miss "best figure" }
    if {![regexp -nocase {analysis} $t]} { lappend miss "analysis" }
    foreach k {1 2 3} { if {![regexp -nocase "attempt $k\\M" $t]} { lappend miss "attempt $k" } }
    if {[llength $miss]} { return "docs/unmet/$row.md is incomplete (lacks: [join $miss {, }])" }
    return "OUT OF REACH (docs/unmet/$row.md)"
}

# The worst of a row's failing figures (each {cond value unit verdict margin note}): the least margin,
# the first of equal ones: the figure the unmet list prints for the row.
proc ::soslice::unmet::worst_figure {es} {
    set worst ""
    foreach e $es {
        if {$worst eq "" || [lindex $e 4] < [lindex $worst 4]} { set worst $e }
    }
    return $worst
}

# Rows of a check table file -> unmet entries. Each value is judged again against the table in
# force, so that a limit never passes on a stale verdict.
proc ::soslice::unmet::from_check {root rows block level grid tsv} {
    set byrow [dict create]
    foreach line [split [::soslice::readfile $tsv] \n] {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lassign [split $line \t] id lvl cond v unit verdict margin min max note
        if {$verdict in {PASS FAIL} && [dict exists $rows $id] && [string is double -strict $v]} {
            lassign [::soslice::spec::judge [dict get $rows $id] $v] verdict margin
        }
        dict lappend byrow $id [list $cond $v $unit $verdict $margin $note]
    }
    set out {}
    set where [rel $root $tsv]
    dict for {id es} $byrow {
        set nfail 0; set nmeas 0; set fails {}; set unm {}; set notrun {}
        foreach e $es {
            lassign $e cond v unit verdict margin note
            switch -- $verdict {
                PASS { incr nmeas }
                FAIL {
                    incr nmeas; incr nfail
                    lappend fails $e
                }
                UNMEASURED { lappend unm "$cond: $note" }
                NOTRUN { lappend notrun $note }
            }
        }
        set what "$block $level $grid: $id"
        if {$nfail} {
            lassign [worst_figure $fails] cond v unit
            set r [dict get $rows $id]
            set why [format "FAIL %s %s at %s, limit %s..%s %s (%d of %d conditions fail)" [::soslice::check::fmt $v] $unit $cond [dict get $r min] [dict get $r max] $unit $nfail [llength $es]]
            set oor [out_of_reach $root $id]
            if {$oor ne ""} { set why "$oor; $why" }
            lappend out [list $what "[regression $root $block $level $id]$why" $where]
        }
        if {[llength $unm]} {
            lappend out [list $what "[regression $root $block $level $id]UNMEASURED at [llength $unm] condition(s): [lindex $unm 0]" $where]
        }
        if {!$nmeas && ![llength $unm] && [llength $notrun]} {
            lappend out [list $what "[regression $root $block $level $id]UNMEASURED: [lindex $notrun 0]" $where]
        }
    }
    return $out
}

# The committed full-grid worst cases (blocks/<block>/full-grid.txt), judged against the table.
proc ::soslice::unmet::from_fullgrid {root rows block path} {
    set fl [split [::soslice::readfile $path] \n]
    set w [join [lrange $fl 2 end] \n]
    set out {}
    set where [rel $root $path]
    if {[catch {dict size $w}]} { return [list [list "$block sch full" "UNMEASURED: $where is not a worst-case table" $where]] }
    dict for {id e} $w {
        lassign $e - cond v verdict margin
        if {![dict exists $rows $id]} {
            lappend out [list "$block sch full: $id" "UNMEASURED: row $id is not in the table" $where]
            continue
        }
        set r [dict get $rows $id]
        if {$verdict eq "UNMEASURED" || ![string is double -strict $v]} {
            lappend out [list "$block sch full: $id" "UNMEASURED at $cond" $where]
            continue
        }
        lassign [::soslice::spec::judge $r $v] verdict margin
        if {$verdict eq "FAIL"} {
            set why [format "FAIL %s %s at %s, limit %s..%s %s" [::soslice::check::fmt $v] [dict get $r unit] $cond [dict get $r min] [dict get $r max] [dict get $r unit]]
            set oor [out_of_reach $root $id]
            if {$oor ne ""} { set why "$oor; $why" }
            lappend out [list "$block sch full: $id" $why $where]
        }
    }
    return $out
}

# Evaluate one deliverable's evidence. Returns the unmet entries it gives (none when met).
proc ::soslice::unmet::evidence {root build rows item} {
    set ev [dict get $item evidence]
    set what "[dict get $item id]: [dict get $item what]"
    set swhere "spec/scope.tsv ([dict get $item id])"
    set args [lrange $ev 1 end]
    switch -- [lindex $ev 0] {
        block {
            lassign $args b
            lassign [block_decl $root $b] ok d
            if {!$ok} { return [list [list $what "NOT BUILT: $d" $swhere]] }
            return {}
        }
        signoff {
            lassign $args b
            if {![file exists [file join $root blocks $b layout.tcl]]} {
                return [list [list $what "NOT BUILT: no blocks/$b/layout.tcl" $swhere]]
            }
            set f [file join $build $b signoff.txt]
            if {![file readable $f]} { return [list [list $what "NOT RUN here: no sign-off results (make signoff-$b)" [rel $root $f]]] }
            set t [::soslice::readfile $f]
            if {![regexp -line "^SIGNOFF $b: all stages passed\$" $t]} {
                set bad [lsearch -all -inline -regexp [split $t \n] {FAIL|[1-9][0-9]* errors|failed}]
                return [list [list $what "FAIL: [join [lrange $bad 0 1] {; }]" [rel $root $f]]]
            }
            return {}
        }
        check {
            lassign $args b level grid
            lassign [block_decl $root $b] ok d
            if {!$ok} { return [list [list $what "NOT BUILT: $d" $swhere]] }
            if {$level eq "pex" && ![file exists [file join $root blocks $b layout.tcl]]} {
                return [list [list $what "NOT BUILT: no layout (blocks/$b/layout.tcl), so no extracted check" $swhere]]
            }
            set f [file join $build $b $level check-$grid.tsv]
            if {![file readable $f]} {
                return [list [list $what "NOT RUN here: no check results (make check-$b LEVEL=$level GRID=$grid)" [rel $root $f]]]
            }
            return [from_check $root $rows $b $level $grid $f]
        }
        fullgrid {
            lassign $args b
            lassign [block_decl $root $b] ok d
            if {!$ok} { return [list [list $what "NOT BUILT: $d" $swhere]] }
            set f [file join $root blocks $b full-grid.txt]
            if {![file readable $f]} { return [list [list $what "NOT RUN: no full-grid results (make check-$b GRID=full)" [rel $root $f]]] }
            return [from_fullgrid $root $rows $b $f]
        }
        measured {
            lassign $args b id level grid
            lassign [block_decl $root $b] ok d
            if {!$ok} { return [list [list $what "NOT BUILT: $d" $swhere]] }
            if {![regexp -line "^\\s*figure\\s+$id\\M" [::soslice::readfile [file join $root blocks $b block.tcl]]]} {
                return [list [list $what "NOT BUILT: blocks/$b/block.tcl declares no figure for row $id" $swhere]]
            }
            set f [file join $build $b $level check-$grid.tsv]
            if {![file readable $f]} { return [list [list $what "NOT RUN here: no check results (make check-$b LEVEL=$level GRID=$grid)" [rel $root $f]]] }
            foreach line [split [::soslice::readfile $f] \n] {
                lassign [split $line \t] rid - - - - verdict
                if {$rid eq $id && $verdict in {PASS FAIL}} { return {} }
            }
            return [list [list $what "UNMEASURED: no value of $id at $level" [rel $root $f]]]
        }
        file {
            lassign $args p
            if {![file exists [file join $root $p]]} { return [list [list $what "NOT BUILT: no $p" $swhere]] }
            return {}
        }
        fault {
            lassign $args b name
            lassign [block_decl $root $b] ok d
            if {!$ok} { return [list [list $what "NOT BUILT: $d" $swhere]] }
            set layoutfaults {spacing short open size}
            if {$name ni $layoutfaults && ![regexp -line "^\\s*fault\\s+$name\\M" [::soslice::readfile [file join $root blocks $b block.tcl]]]} {
                return [list [list $what "NOT BUILT: blocks/$b/block.tcl declares no fault '$name'" $swhere]]
            }
            set f [file join $build $b faults.txt]
            if {![file readable $f]} { return [list [list $what "NOT RUN here: no planted-fault results (tclsh flow/faults.tcl $b)" [rel $root $f]]] }
            set t [::soslice::readfile $f]
            if {![regexp -line "^CLEAN\\s.*\\spassed" $t] || [regexp -line "^CLEAN\\s.*FAILED" $t]} {
                return [list [list $what "FAIL: the clean design did not pass the benches the faults run" [rel $root $f]]]
            }
            if {![regexp -line "^FAULT\\s+$b/$name\\s+caught\\M" $t]} {
                return [list [list $what "FAIL: fault '$name' not caught" [rel $root $f]]]
            }
            return {}
        }
        rows {
            lassign $args scope
            foreach {id r} $rows { if {[dict get $r scope] eq $scope} { return {} } }
            return [list [list $what "NOT BUILT: the table has no row of scope '$scope'" "spec/spec-table.tsv"]]
        }
        xcheck {
            # the independent cross-checks of a block at a level (issue 17): every figure the block
            # reports has one (else NOT BUILT), and every comparison agrees (build/B/LEVEL/xcheck.txt)
            lassign $args b level
            lassign [block_decl $root $b] ok d
            if {!$ok} { return [list [list $what "NOT BUILT: $d" $swhere]] }
            set out {}
            foreach m [uncovered $d] { lappend out [list "$b: $m" "NOT BUILT: no independent cross-check of this figure" "blocks/$b/block.tcl"] }
            set f [file join $build $b $level xcheck.txt]
            if {![file readable $f]} { lappend out [list $what "NOT RUN here: no cross-check results (tclsh flow/soslice.tcl xcheck $b -level $level)" [rel $root $f]]; return $out }
            set bad 0
            foreach line [split [::soslice::readfile $f] \n] {
                if {[regexp {^XCHECK\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*?)\s+first\s+(\S+)\s+second\s+(\S+)\s+\|diff\|\s+(\S+)\s+tol\s+(\S+)\s+(FAIL|UNMEASURED)(.*)$} $line -> xb xl name cond a x dd tol verdict why]} {
                    incr bad
                    lappend out [list "$b $level xcheck: $name at $cond" "[regression $root $b $level xcheck:$name][expr {$verdict eq "FAIL" ? "FAIL: the first measurement $a and the second $x differ by $dd (tol $tol)" : "UNMEASURED[string trimleft $why]"}]" [rel $root $f]]
                }
            }
            if {!$bad && ![regexp -line {^xcheck \S+ \S+: [0-9]+ comparisons, [0-9]+ agree, 0 disagree} [::soslice::readfile $f]]} {
                lappend out [list $what "FAIL: [rel $root $f] has no summary line" [rel $root $f]]
            }
            return $out
        }
        citime {
            # CI's time budget (issue 43): the last whole test run (`make test`, what .ci/run runs;
            # tests/all.tcl writes build/tests/walltime.txt at its end, before this list) within
            # SECONDS on CORES cores or fewer. A run on more cores than the budget's says nothing of it.
            lassign $args limit cores
            set f [file join $build tests walltime.txt]
            if {![file readable $f]} { return [list [list $what "NOT RUN here: no whole test run timed (make test)" [rel $root $f]]] }
            if {![regexp -line {^WALLTIME\s+([0-9.]+)\s+s\s+cores\s+([0-9]+)} [::soslice::readfile $f] -> secs n]} {
                return [list [list $what "FAIL: [rel $root $f] has no WALLTIME line" [rel $root $f]]]
            }
            set mins [format %.0f [expr {$secs / 60.0}]]
            if {$secs > $limit} {
                return [list [list $what "FAIL: the last whole test run took [format %.0f $secs] s ($mins min) on $n cores, over $limit s" [rel $root $f]]]
            }
            if {$n > $cores} {
                return [list [list $what "UNMEASURED: the last whole test run took [format %.0f $secs] s ($mins min) on $n cores; the budget is for $cores cores" [rel $root $f]]]
            }
            return {}
        }
        pass {
            lassign $args p re
            set f [file join $root $p]
            if {![file readable $f]} { return [list [list $what "NOT BUILT: no $p" $swhere]] }
            if {![regexp -line -- $re [::soslice::readfile $f]]} { return [list [list $what "FAIL: $p has no line matching '$re'" $p]] }
            return {}
        }
    }
}

# The figures a block reports whose first measurement has no cross-check (issue 17): each figure's
# bench and result (or every result its expression reads) must be the -ref of a cross-check; a
# decoded figure (area: tests/crosscheck.test; the PRBS bit errors: the decoder's gates) is
# cross-checked elsewhere.
proc ::soslice::unmet::uncovered {decl} {
    set have {}
    foreach xc [dict get $decl xchecks] {
        set r [dict get $xc ref]
        if {[dict exists $r result]} { lappend have [list [dict get $r bench] [dict get $r result]] }
    }
    set miss {}
    foreach f [dict get $decl figures] {
        if {[dict exists $f decode]} continue
        set b [dict get $f bench]
        if {[dict get $decl benches $b role] eq "xcheck"} continue
        if {[dict exists $f result]} {
            if {[list $b [dict get $f result]] ni $have} { lappend miss "[dict get $f row] ($b [dict get $f result])" }
        } else {
            foreach v [regexp -all -inline {\$[A-Za-z_][A-Za-z0-9_]*} [dict get $f expr]] {
                if {[list $b [string range $v 1 end]] ni $have} { lappend miss "[dict get $f row] ($b $v)" }
            }
        }
    }
    return [lsort -unique $miss]
}

# The whole list. Options: root (repository), build (results), scope, spec.
proc ::soslice::unmet::compute {args} {
    variable decls
    array unset decls
    set o [dict merge [dict create root $::soslice::root build "" scope "" spec ""] $args]
    set root [dict get $o root]
    set build [expr {[dict get $o build] ne "" ? [dict get $o build] : [file join $root build]}]
    set scope [load_scope [expr {[dict get $o scope] ne "" ? [dict get $o scope] : [scope_path $root]}]]
    set rows [::soslice::spec::load [expr {[dict get $o spec] ne "" ? [dict get $o spec] : [file join $root spec spec-table.tsv]}]]
    set out {}
    # (the block loader reports through ::soslice::root: point it at the tree being read)
    set saved $::soslice::root
    set ::soslice::root $root
    try {
        foreach item $scope {
            lappend out {*}[evidence $root $build $rows $item]
        }
        # every row of the table is measured by a block of the scope (a block named by a check)
        set measured {}
        foreach item $scope {
            if {[lindex [dict get $item evidence] 0] ne "check"} continue
            lassign [block_decl $root [lindex [dict get $item evidence] 1]] ok d
            if {$ok} { foreach f [dict get $d figures] { lappend measured [dict get $f row] } }
        }
        foreach id [dict keys $rows] {
            if {$id ni $measured} {
                lappend out [list "row $id: [dict get $rows $id parameter]" "NOT BUILT: no block of spec/scope.tsv measures it" "spec/spec-table.tsv"]
            }
        }
    } finally {
        set ::soslice::root $saved
    }
    # one entry per what and why
    set seen {}
    set uniq {}
    foreach e $out {
        set k [lrange $e 0 1]
        if {$k in $seen} continue
        lappend seen $k
        lappend uniq $e
    }
    return $uniq
}

# spec/unmet-landed.tsv: what CI's checks left unmet at the last landing, each with its reason
# (tab-separated: block, level, row id or xcheck:NAME, reason). Every other row and cross-check was
# met then, so a FAIL or UNMEASURED figure of one not listed there is a regression and fails CI even
# though the unmet list shows it (tests/blocks.test, tests/crosscheck.test); a listed one that is met
# now must leave the file, or its next regression would pass unseen. Returns {block level what reason}.
proc ::soslice::unmet::landed_path {{root ""}} {
    if {$root eq ""} { set root $::soslice::root }
    return [file join $root spec unmet-landed.tsv]
}
proc ::soslice::unmet::load_landed {{root ""}} {
    if {$root eq ""} { set root $::soslice::root }
    variable landed_cache
    set path [landed_path $root]
    if {![file readable $path]} { ::soslice::fail "[rel $root $path] not readable: the record of what the last landing left unmet is missing" }
    set key [list $path [file mtime $path] [file size $path]]
    if {[info exists landed_cache] && [lindex $landed_cache 0] eq $key} { return [lindex $landed_cache 1] }
    set rows [::soslice::spec::load [file join $root spec spec-table.tsv]]
    set out {}
    set seen {}
    foreach wl [tsv_lines $path 4 "block level what reason"] {
        lassign $wl where f
        lassign $f b lvl what why
        if {$b eq "block"} continue
        if {![file exists [file join $root blocks $b block.tcl]]} { ::soslice::fail "$where: no block '$b'" }
        if {$lvl ni {sch pex}} { ::soslice::fail "$where: level '$lvl' is not sch or pex" }
        if {![string match xcheck:* $what] && ![dict exists $rows $what]} { ::soslice::fail "$where: '$what' is neither a row of the table nor xcheck:NAME" }
        if {[string trim $why] eq ""} { ::soslice::fail "$where: no reason given for $b $lvl $what" }
        if {[list $b $lvl $what] in $seen} { ::soslice::fail "$where: $b $lvl $what listed twice" }
        lappend seen [list $b $lvl $what]
        lappend out [list $b $lvl $what $why]
    }
    set landed_cache [list $key $out]
    return $out
}

# "REGRESSION (met at the last landing): " when spec/unmet-landed.tsv does not hold BLOCK LEVEL WHAT
# (a row id or xcheck:NAME), else "": the list says which of its rows CI fails on.
proc ::soslice::unmet::regression {root block level what} {
    if {[catch {load_landed $root} l]} { return "" }
    foreach e $l { if {[lrange $e 0 2] eq [list $block $level $what]} { return "" } }
    return "REGRESSION (met at the last landing): "
}

# The gate of a check (KIND check: FAILING are row ids) or of a block's cross-checks (KIND xcheck:
# FAILING are cross-check names) at LEVEL against spec/unmet-landed.tsv: {regressions stale}, the
# failing ones the record does not hold, and (with STALE 1: a run of the grid the record is of, the
# short grid) the ones it holds that are met now.
proc ::soslice::unmet::landed_gate {block level kind failing {stale 1} {root ""}} {
    set held {}
    set steady {}
    foreach e [load_landed $root] {
        lassign $e b lvl what why
        if {$b ne $block || $lvl ne $level} continue
        if {$kind eq "xcheck" && [string match xcheck:* $what]} { set x [string range $what 7 end] } \
        elseif {$kind eq "check" && ![string match xcheck:* $what]} { set x $what } \
        else continue
        lappend held $x
        # an entry whose reason starts 'intermittent:' (unmet in some runs of the same sources, the
        # cause written there) is not judged stale when met
        if {![string match -nocase "intermittent:*" [string trim $why]]} { lappend steady $x }
    }
    set failing [lsort -unique $failing]
    set reg [lmap x $failing { expr {$x in $held ? [continue] : $x} }]
    set old [expr {$stale ? [lmap x $steady { expr {$x in $failing ? [continue] : $x} }] : {}}]
    return [list $reg $old]
}

# A check's verdict in CI: "" when it passes, else why it fails. RC and OUT are the check command's
# exit code and output. A check that could not run fails; a row it fails must be in the unmet list
# (LISTED 1) and in spec/unmet-landed.tsv (a row met at the last landing and missed now fails CI).
proc ::soslice::unmet::check_gate {block level grid rc out {listed 1} {root ""}} {
    if {$rc != 0 && $rc != 1} { return "check exited $rc" }
    set rows {}
    set notrun {}
    set measured {}
    foreach line [split $out \n] {
        if {![regexp "^(\\S+)\\s+$level\\s" $line -> id]} continue
        if {[regexp {(FAIL|UNMEASURED)} $line]} {
            lappend rows $id
        } elseif {[regexp {NOT RUN} $line]} {
            lappend notrun $id
        } elseif {[regexp {PASS$} $line]} {
            lappend measured $id
        }
    }
    set rows [lsort -unique $rows]
    if {$rc == 1 && ![llength $rows]} { return "check exited 1 with no failing row" }
    if {$listed && [llength $rows]} {
        lassign [listed $block $level $grid $out] - missing
        if {[llength $missing]} { return "not in the unmet list: [join $missing {, }]" }
    }
    # a row no figure measures at this level (its bench not run here: NOT RUN) is unmet there too
    foreach id [lsort -unique $notrun] { if {$id ni $measured && $id ni $rows} { lappend rows $id } }
    lassign [landed_gate $block $level check $rows [expr {$grid eq "short"}] $root] reg stale
    set msg {}
    if {[llength $reg]} { lappend msg "REGRESSION: met at the last landing, missed now (not in spec/unmet-landed.tsv): [join $reg {, }]" }
    if {[llength $stale]} { lappend msg "met now but still in spec/unmet-landed.tsv (remove them): [join $stale {, }]" }
    return [join $msg "; "]
}

# The rows a check's output shows FAIL or UNMEASURED, and those of them the list lacks:
# {rows missing} (CI: a check is green only when every row it fails is in the list).
proc ::soslice::unmet::listed {block level grid out args} {
    set whats [lmap e [compute {*}$args] { lindex $e 0 }]
    set rows {}
    foreach line [split $out \n] {
        if {[regexp "^(\\S+)\\s+$level\\s.*(FAIL|UNMEASURED)" $line -> id]} { lappend rows $id }
    }
    set rows [lsort -unique $rows]
    set missing [lmap id $rows { expr {"$block $level $grid: $id" in $whats ? [continue] : $id} }]
    return [list $rows $missing]
}

proc ::soslice::unmet::format_list {entries} {
    set t "UNMET: [llength $entries] rows\n"
    foreach e $entries {
        lassign $e what why where
        append t "  $what\n      $why\n      evidence: $where\n"
    }
    return $t
}
