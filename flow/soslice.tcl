#!/usr/bin/env tclsh
# soslice.tcl -- the flow's command line.
#   tclsh flow/soslice.tcl spec ?-spec FILE?
#   tclsh flow/soslice.tcl models
#   tclsh flow/soslice.tcl sim   BLOCK ?-grid typ|short|full? ?-level sch|pex? ?-j N? ?-blockdir DIR?
#   tclsh flow/soslice.tcl check BLOCK ?same options? ?-spec FILE? ?-rerun {BENCH ..}?
#   tclsh flow/soslice.tcl xcheck BLOCK ?-level sch|pex? ?-j N? ?-reuse 1?
#   tclsh flow/soslice.tcl em BLOCK [-j N]       (supply pins and extracted wiring against the kit's current density)
#   tclsh flow/soslice.tcl unmet ?-build DIR? ?-scope FILE? ?-spec FILE? ?-release 1?
#   tclsh flow/soslice.tcl datasheet BLOCK ?-grid G? ?-update 1?   (views from the last results: made under
#   tclsh flow/soslice.tcl model slice ?-level pex? ?-update 1?      build/, compared with the committed
#   tclsh flow/soslice.tcl compare ?-grid G? ?-update 1?             files, written only with -update 1)
# Exit status: 0 all PASS; 1 a figure FAILed or could not be measured; 2 bad input or tool error.
set here [file dirname [file normalize [info script]]]
foreach f {env models spec block sim check bus datasheet model compare unmet xcheck em views} { source [file join $here lib $f.tcl] }

proc ::soslice::cli_opts {argv defaults} {
    if {[llength $argv] % 2} { ::soslice::fail "options must come in pairs: $argv" }
    set o $defaults
    foreach {k v} $argv {
        set k [string trimleft $k -]
        if {![dict exists $defaults $k]} { ::soslice::fail "unknown option -$k (known: -[join [dict keys $defaults] {, -}])" }
        dict set o $k $v
    }
    return $o
}

proc ::soslice::main {argv} {
    set cmd [lindex $argv 0]
    switch -- $cmd {
        spec {
            set o [cli_opts [lrange $argv 1 end] {spec ""}]
            set rows [spec::load [dict get $o spec]]
            spec::check_required $rows
            puts "spec table: [dict size $rows] rows, all required rows present, revisions well-formed"
            return 0
        }
        models {
            puts [models::reduced_lib]
            return 0
        }
        sim - check {
            set block [lindex $argv 1]
            if {$block eq "" || [string index $block 0] eq "-"} { fail "usage: $cmd BLOCK ?options?" }
            set o [cli_opts [lrange $argv 2 end] [dict create grid short level sch j [nproc] blockdir "" spec "" tag "" only "" reuse 0 rerun ""]]
            # -reuse 1: judge the results stored by the last run of this block, level and grid again
            # (no simulation; e.g. against another table): nothing is written
            set reuse [expr {$cmd eq "check" && [dict get $o reuse]}]
            set rows [spec::load [dict get $o spec]]
            # -tag NAME: results into build/scratch/NAME/<block> (e.g. the slice with another topology)
            if {[dict get $o tag] ne ""} { set ::soslice::buildtag [dict get $o tag] }
            if {[dict get $o blockdir] ne ""} {
                set bd [file normalize [dict get $o blockdir]]
                if {$bd ne [file normalize [file join $::soslice::root blocks $block]]} {
                    set ::soslice::buildtag [string map {/ _ . _} [string trimleft [file dirname $bd] /]]
                }
            }
            set decl [block::load $block [dict get $o blockdir]]
            # -only {BENCH ..}: run just these benches and hold only their figures (planted faults)
            if {[dict get $o only] ne ""} {
                foreach bn [dict get $o only] {
                    if {![dict exists $decl benches $bn]} { fail "-only: block $block has no bench '$bn'" }
                }
                dict set decl benches [dict filter [dict get $decl benches] script {k v} { expr {$k in [dict get $o only]} }]
                dict set decl figures [lmap f [dict get $decl figures] { expr {[dict exists $f bench] && [dict get $f bench] in [dict get $o only] ? $f : [continue]} }]
                if {[dict exists $decl plots]} { dict set decl plots {} }
                if {[dict get $o tag] eq "" && [dict get $o blockdir] eq ""} { set ::soslice::buildtag only-[join [dict get $o only] -] }
            }
            block::grid [dict get $o grid]
            if {$cmd eq "check" && ![llength [dict get $decl figures]]} {
                fail "blocks/$block/block.tcl declares no figure: a check with nothing to hold against the table cannot fail"
            }
            foreach fig [dict get $decl figures] {
                if {![dict exists $rows [dict get $fig row]]} {
                    fail "blocks/$block/block.tcl: figure names row '[dict get $fig row]', which is not in the spec table"
                }
            }
            set t0 [clock milliseconds]
            set runs [sim::plan $decl [dict get $o level] [dict get $o grid]]
            set out [build_dir $block [dict get $o level]]
            if {$reuse} {
                set runs [sim::reuse $runs [file join $out results-[dict get $o grid].tsv]]
            } elseif {[dict get $o rerun] ne ""} {
                # -rerun {BENCH ..}: simulate only these benches again (a bench fixed after a long run) and
                # take every other bench's results stored by the last run of this grid; the check then
                # writes its files as any check does
                foreach bn [dict get $o rerun] {
                    if {![dict exists $decl benches $bn]} { fail "-rerun: block $block has no bench '$bn'" }
                }
                need_tool ngspice
                set fresh [lmap r $runs { expr {[dict get $r bench] in [dict get $o rerun] ? $r : [continue]} }]
                set kept [lmap r $runs { expr {[dict get $r bench] in [dict get $o rerun] ? [continue] : $r} }]
                set runs [concat [sim::run $fresh [dict get $o j]] [sim::reuse $kept [file join $out results-[dict get $o grid].tsv]]]
            } else {
                need_tool ngspice
                set runs [sim::run $runs [dict get $o j]]
            }
            if {!$reuse} {
                sim::save $runs [file join $out results.tsv]
                # the same, kept per grid (the datasheet's 'report' rows read the grid it is written for)
                file copy -force [file join $out results.tsv] [file join $out results-[dict get $o grid].tsv]
            }
            set nerr 0
            foreach r $runs {
                if {[llength [dict get $r errors]]} {
                    incr nerr
                    puts "sim error: [dict get $r bench] [dict get $r corner]/[dict get $r temp]C/[dict get $r vdd]V [dict get $r vars]: [lindex [dict get $r errors] 0] (log: [dict get $r log])"
                }
            }
            set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
            puts "[expr {$reuse ? "reused" : "sim"}] $block [dict get $o level] [dict get $o grid]: [llength $runs] runs, $nerr with errors, $secs s"
            if {$cmd eq "sim"} { return [expr {$nerr ? 1 : 0}] }
            lassign [check::run $decl $runs $rows [dict get $o level]] lines nfail nbad table covered nnotrun
            set hdr [format "%-16s %-5s %-44s %12s  %-28s %-31s %9s  %s" row level condition measured limit client margin verdict]
            set text [join [concat [list $hdr] $lines] \n]
            puts $text
            set npass [expr {[llength $lines] - $nfail - $nbad - $nnotrun}]
            set summary "check $block [dict get $o level] [dict get $o grid]: [llength $lines] figures, $npass PASS, $nfail FAIL, $nbad UNMEASURED"
            # a figure whose bench does not run at this level is no PASS: counted apart, and its row is
            # in the unmet list when no other figure measures it at this level
            if {$nnotrun} { append summary ", $nnotrun NOT RUN" }
            puts $summary
            # a re-judged table (-reuse) or another table (-spec) leaves the block's check files alone
            if {$reuse || [dict get $o spec] ne ""} { return [expr {($nfail || $nbad) ? 1 : 0}] }
            writefile [file join $out check-[dict get $o grid].txt] "$text\n$summary\n"
            writefile [file join $out check-[dict get $o grid].worst] [check::worst $table]
            writefile [file join $out check-[dict get $o grid].tsv] [check::tsv $table $rows $block [dict get $o level] [dict get $o grid]]
            # the full grid runs outside CI: its worst case per row and its summary line are kept in
            # the block folder (committed), for the datasheet of any later run
            if {[dict get $o grid] eq "full" && [dict get $o level] eq "sch" && [dict get $o blockdir] eq ""
                && [dict get $o tag] eq "" && [dict get $o only] eq "" && [dict get $o spec] eq ""} {
                writefile [file join [dict get $decl dir] full-grid.txt] \
                    "# made on [clock format [clock seconds] -format %Y-%m-%d -gmt 1] by 'tclsh flow/soslice.tcl check $block -grid full' (summary, then the worst case per row); grid: [cond::grid_text]\n$summary\n[check::worst $table]\n"
            }
            if {[dict get $o level] eq "sch" && [dict get $o blockdir] eq "" && [dict get $o tag] eq "" && [dict get $o only] eq ""} {
                foreach p [datasheet::plots $decl $runs] { puts "plot: $p" }
            }
            return [expr {($nfail || $nbad) ? 1 : 0}]
        }
        datasheet {
            # the datasheet and the plots from the last checks, made under build/ and held against
            # blocks/BLOCK/ (-update 1: written there where they differ; flow/lib/views.tcl)
            set block [lindex $argv 1]
            set o [cli_opts [lrange $argv 2 end] [dict create grid short spec "" update 0]]
            set rows [spec::load [dict get $o spec]]
            lassign [datasheet::view [block::load $block] $rows [dict get $o grid] [dict get $o update]] nfail lines
            puts [join $lines \n]
            return [expr {$nfail ? 1 : 0}]
        }
        plots {
            # redraw a block's plots from the waveforms of its last schematic check (no simulation)
            set block [lindex $argv 1]
            set o [cli_opts [lrange $argv 2 end] [dict create grid short]]
            set decl [block::load $block]
            # the runs with their stored results (a histogram plot draws a result's samples)
            set runs [sim::plan $decl sch [dict get $o grid]]
            set stored [file join [build_dir $block sch] results-[dict get $o grid].tsv]
            if {[file readable $stored]} { set runs [sim::reuse $runs $stored] }
            foreach p [datasheet::plots $decl $runs] { puts "plot: $p" }
            return 0
        }
        model {
            # blocks/slice/slice_params.vh from the slice's (and its comparator's) measured results,
            # made into build/slice/view/ and held against the committed file (-update 1: written)
            set o [cli_opts [lrange $argv 2 end] [dict create level pex update 0]]
            if {[lindex $argv 1] ne "slice"} { fail "model: only the slice has a behavioural model" }
            lassign [model::view [dict get $o level] [dict get $o update]] v line
            puts $line
            return [expr {$v eq "FAIL" ? 1 : 0}]
        }
        xcheck {
            # the independent cross-checks of a block's figures (flow/lib/xcheck.tcl): the cross-check
            # benches run on the xcheck grid; the first measurements are the stored results of the
            # block's last short-grid check at that level. -reuse 1: the cross-check runs stored too.
            set block [lindex $argv 1]
            if {$block eq "" || [string index $block 0] eq "-"} { fail "usage: xcheck BLOCK ?options?" }
            set o [cli_opts [lrange $argv 2 end] [dict create level sch j [nproc] reuse 0]]
            set level [dict get $o level]
            set decl [block::load $block]
            if {![llength [dict get $decl xchecks]]} { fail "blocks/$block/block.tcl declares no cross-check" }
            set out [build_dir $block $level]
            set refruns [sim::reuse [sim::plan $decl $level short] [file join $out results-short.tsv]]
            set xplan [sim::plan $decl $level xcheck xcheck]
            if {[dict get $o reuse]} {
                set xruns [sim::reuse $xplan [file join $out results-xcheck.tsv]]
            } else {
                need_tool ngspice
                set xruns [sim::run $xplan [dict get $o j]]
                sim::save $xruns [file join $out results-xcheck.tsv]
            }
            set lines [xcheck::compare $decl $refruns [concat $xruns $refruns] $level]
            set text [xcheck::format_lines $block $level $lines]
            set nbad [llength [lsearch -all -index 6 -not -exact $lines PASS]]
            lappend text "xcheck $block $level: [llength $lines] comparisons, [expr {[llength $lines] - $nbad}] agree, $nbad disagree or unmeasured"
            puts [join $text \n]
            if {![dict get $o reuse]} { writefile [file join $out xcheck.txt] "[join $text \n]\n" }
            return [expr {$nbad ? 1 : 0}]
        }
        em {
            # the supply pins of a block's LEF against the kit's current-density limit (flow/lib/em.tcl)
            set block [lindex $argv 1]
            if {$block eq "" || [string index $block 0] eq "-"} { fail "usage: em BLOCK" }
            set o [cli_opts [lrange $argv 2 end] [dict create j 2]]
            lassign [em::run $block [dict get $o j]] rc text
            puts $text
            return $rc
        }
        unmet {
            # the one list of what is unmet or not built, from the committed files and the last
            # results (no simulation); -release 1: exit 1 while the list holds a row
            set o [cli_opts [lrange $argv 1 end] [dict create build "" scope "" spec "" release 0]]
            set l [unmet::compute build [dict get $o build] scope [dict get $o scope] spec [dict get $o spec]]
            puts -nonewline [unmet::format_list $l]
            if {[dict get $o release] && [llength $l]} {
                puts "release refused: the unmet list holds [llength $l] rows"
                return 1
            }
            return 0
        }
        compare {
            # reports/comparison.md and its plots from the three topologies' and the slice's results,
            # made into build/compare/view/ and held against reports/ (-update 1: written there)
            set o [cli_opts [lrange $argv 1 end] [dict create grid short spec "" update 0]]
            lassign [compare::view [spec::load [dict get $o spec]] [dict get $o grid] [dict get $o update]] nfail lines
            puts [join $lines \n]
            return [expr {$nfail ? 1 : 0}]
        }
        default {
            fail "unknown command '$cmd' (spec, models, sim, check, datasheet, plots, model, xcheck, em, compare, unmet)"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::soslice::main $argv} rc opts]} {
        if {[dict get $opts -errorcode] eq "SOSLICE"} { ::soslice::die $rc }
        ::soslice::die "internal: $rc\n[dict get $opts -errorinfo]"
    }
    exit $rc
}
