# conditions.test -- the spec's conditions are the flow's conditions (issue 15): spec/conditions.tsv is
# the one place the grids, Monte Carlo counts and seed, bus loads, edges, rates, amplitudes, common
# mode and corner/RC-extraction pairs are written; the flow reads them, and every row's conditions
# text and what the benches of every block that measures it really run are compared with them.
source [file join [file dirname [info script]] common.tcl]

set ::ci_blocks {}
foreach line [split [::soslice::readfile [file join $::repo tests cases blocks-in-ci.txt]] \n] {
    regsub {#.*$} $line {} line
    lappend ::ci_blocks {*}$line
}
# the declarations and the planned runs (short and full grid, schematic; no simulation) of the CI
# blocks that measure rows
proc ci_plans {{edit {}}} {
    set decls [dict create]
    set plans [dict create]
    foreach b $::ci_blocks {
        set d [::soslice::block::load $b]
        if {![llength [dict get $d figures]]} continue
        if {[dict exists $edit $b]} { set d [apply [dict get $edit $b] $d] }
        dict set decls $b $d
        set ::soslice::buildtag conditions-test
        try {
            foreach g {short full} { dict set plans $b $g [::soslice::sim::plan $d sch $g] }
        } finally { set ::soslice::buildtag "" }
    }
    return [list $decls $plans]
}

# (the full grid: tt and each other transistor corner with the resistor/capacitor corners rh and rl, issue 19)
test cond-1 {the flow's grids, Monte Carlo counts and seed and the bus load are those of spec/conditions.tsv} -body {
    set full [::soslice::block::grid full]
    list [expr {[::soslice::block::grid short] eq [::soslice::cond::get grid.short]}] \
         [llength $full] [expr {[lsort -unique [lmap p $full { lindex $p 0 }]] eq [lsort [::soslice::cond::get corners.full]]}] \
         [expr {[lsort -unique [lmap p $full { lindex [::soslice::models::split_corner [lindex $p 0]] 0 }]] eq [lsort [::soslice::cond::get corners]]}] \
         [lsort -unique [lmap p $full { lindex [::soslice::models::split_corner [lindex $p 0]] 1 }]] \
         [expr {$::soslice::block::nmc eq [dict create typ [::soslice::cond::get mc.typ] short [::soslice::cond::get mc.short] full [::soslice::cond::get mc.full] xcheck [::soslice::cond::get mc.xcheck]]}] \
         [expr {$::soslice::sim::seed == [::soslice::cond::get mc.seed]}]
} -result {1 81 1 1 {{} rh rl} 1 1}

test cond-2 {every row: its conditions text agrees with the data, and the benches of every block that measures it run those conditions} -body {
    lassign [ci_plans] decls plans
    ::soslice::cond::compare [::soslice::spec::load] $decls $plans
} -result {}

test cond-3 {a bench that runs one load only where the row says 40/45 ohm is found; so is a row text that disagrees with the data} -body {
    # comp_a's delay bench with the 40 ohm load only (as before issue 15)
    set edit [dict create comp_a {{d} {
        dict set d benches delay cases {{EDGE 3.75n RLOAD 40} {EDGE 18.75n RLOAD 40}}
        return $d
    }}]
    lassign [ci_plans $edit] decls plans
    set v1 [lsearch -all -inline -glob [::soslice::cond::compare [::soslice::spec::load] $decls $plans] "tpd_rise_10: comp_a runs RLOAD*"]
    # a table whose delay rows say 35/45 ohm
    set d [tmpdir cond3]
    ::soslice::writefile $d/t.tsv [string map {"40/45 ohm" "35/45 ohm"} [::soslice::readfile [file join $::repo spec spec-table.tsv]]]
    lassign [ci_plans] decls plans
    set v2 [lsearch -all -inline -glob [::soslice::cond::compare [::soslice::spec::load $d/t.tsv] $decls $plans] "tpd_rise_10: its conditions say RLOAD*"]
    list $v1 $v2
} -result {{{tpd_rise_10: comp_a runs RLOAD 40, the row says 40.0 45.0}} {{tpd_rise_10: its conditions say RLOAD 35.0 45.0, spec/conditions.tsv bus.rload 40 45}}}

test cond-3b {a figure measured inside one run declares its stimulus (-at): one that disagrees with its row is found} -body {
    # the transmitter's 10 Mbit/s falling delay declared as measured at 40 Mbit/s
    set edit [dict create tx {{d} {
        dict set d figures [lmap f [dict get $d figures] {
            if {[dict get $f row] eq "tx_tpd_fall_10"} { dict set f at {RATE 40} }
            set f
        }]
        return $d
    }}]
    lassign [ci_plans $edit] decls plans
    lsearch -all -inline -glob [::soslice::cond::compare [::soslice::spec::load] $decls $plans] "tx_tpd_fall_10:*"
} -result {{tx_tpd_fall_10: tx runs RATE 40, the row says 10.0}}

test cond-4 {a Monte Carlo row measured at typ only in the full run, or a row's CM not run, is found} -body {
    set edit [dict create slice {{d} {
        dict set d benches datacomp fullgrid ""
        dict set d benches window vars CM 1.9
        return $d
    }}]
    lassign [ci_plans $edit] decls plans
    set v [::soslice::cond::compare [::soslice::spec::load] $decls $plans]
    list [llength [lsearch -all -glob $v "offset_mean: slice (full grid) does not run at ss_rh/125/2.97, ff_rl/-40/3.63"]] \
         [llength [lsearch -all -glob $v "udata1: slice runs CM 1.9 2.0, the row says 2.0"]]
} -result {1 1}

test cond-5 {the bus source takes its capacitance from the data and refuses a bench that gives no load} -body {
    set d [tmpdir cond5]
    ::soslice::writefile $d/p.pat "I 1 0"
    lassign [::soslice::bus::source_include $d t [dict create PATTERN $d/p.pat RATE 10 EDGE 3.75n SWING 0.6 RLOAD 45] 3.3] path
    regexp -line {^CLBUS bp bm (\S+)$} [::soslice::readfile $path] -> c
    list [expr {abs($c - [::soslice::bus::num [::soslice::cond::get bus.cload]]) < 1e-18}] \
         [failmsg { ::soslice::bus::source_include $d t [dict create PATTERN $d/p.pat RATE 10 EDGE 3.75n SWING 0.6] 3.3 }]
} -result {1 {bus source: the bench gives no RLOAD (declare it in -vars, from spec/conditions.tsv)}}

test cond-6 {the extracted check pairs each corner with its RC-extraction style (spec/conditions.tsv rc.pairs)} -body {
    set decl [::soslice::block::load comp_a]
    if {![file readable [file join $::repo build comp_a pex comp_a.pex-hrhc.spice]]} { return "no extraction of comp_a (sign-off runs first)" }
    # (the plan writes the decks the extracted check itself writes: the same text)
    set plan [::soslice::sim::plan $decl pex short]
    set bad {}
    foreach r $plan {
        set want [::soslice::cond::rcstyle [dict get $r corner]]
        set deck [::soslice::readfile [dict get $r deck]]
        set f [expr {$want eq "nom" ? "comp_a.pex.spice" : "comp_a.pex-$want.spice"}]
        if {[dict get $r rc] ne $want || [string first "/$f\"" $deck] < 0} { lappend bad "[dict get $r corner]: rc [dict get $r rc]" }
    }
    list [lsort -unique [lmap r $plan { list [dict get $r corner] [dict get $r rc] }]] $bad
} -result {{{ff_rl lrlc} {ss_rh hrhc} {tt nom}} {}}

# Issue 19: each corner of a grid has the RC-extraction style of its resistor corner (rh: hrhc,
# rl: lrlc, none: nom); a pair that says otherwise, or a grid corner the library does not know, is found.
test cond-7 {a corner paired with the wrong RC style, or unknown to the library, is found} -body {
    lassign [ci_plans] decls plans
    set keep $::soslice::cond::data(rc.pairs)
    set keepf $::soslice::cond::data(corners.full)
    try {
        set ::soslice::cond::data(rc.pairs) [dict replace $keep ss_rh nom]
        set v1 [lsearch -all -inline -glob [::soslice::cond::compare [::soslice::spec::load] $decls $plans] "rc.pairs*"]
        set ::soslice::cond::data(rc.pairs) $keep
        set ::soslice::cond::data(corners.full) [concat $keepf ss_rx]
        set v2 [lsearch -all -inline -glob [::soslice::cond::compare [::soslice::spec::load] $decls $plans] "grid corner ss_rx*"]
    } finally {
        set ::soslice::cond::data(rc.pairs) $keep
        set ::soslice::cond::data(corners.full) $keepf
    }
    list $v1 [llength $v2]
} -result {{{rc.pairs pairs ss_rh with nom, its resistor corner asks hrhc}} 1}
