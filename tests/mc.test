# mc.test -- the Monte Carlo benches' recovery from a non-physical DC point.
#
# Rarely (about 1 sample in 5000 on the full grid) Newton lands on a solution of the kit's xhigh_po
# resistor model in the bias block with the resistor node near 1.4e5 V. Every Monte Carlo bench
# that holds the bias block checks that node after each run and, when it is out of range, draws the
# same sample again (same seed) and runs it from power-up. This test drives the real comp_a offset
# bench into that point: without its start guesses (.nodeset), setseed 4370 at tt/27/3.3 lands on it
# (found by a scan of 1500 seeds). The re-run must give the same offset as the bench with its start
# guesses, which solve that sample directly.
source [file join [file dirname [info script]] common.tcl]

proc mc_deck {name template keep_nodeset} {
    set d [tmpdir mc]
    set t [::soslice::readfile $template]
    if {!$keep_nodeset} {
        # drop the .nodeset line and its continuation lines
        regsub -all -line {^\.nodeset.*$} $t {} t
        regsub -all -line {^\+ v\(xbias.*$} $t {} t
    }
    set map [list @LIB@ [::soslice::models::reduced_lib] @CORNER@ tt_mm @TEMP@ 27 @VDD@ 3.3 \
                 @DUT@ [file join $::repo blocks comp_a comp_a.spice] @ROOT@ $::repo \
                 @SEED@ 4370 @MCSEEDS@ 4370 @NMC@ 1 @CM@ [::soslice::cond::get bus.cm]]
    set deck [file join [file dirname $d] mc-$name.spice]
    ::soslice::writefile $deck [string map $map $t]
    return [dict create bench offset corner tt temp 27 vdd 3.3 vars {} deck $deck log $deck.log data "" level sch]
}

test mc-1 {a sample that lands on the non-physical bias point is re-run from power-up and gives the physical offset} -body {
    set tmpl [file join $::repo blocks comp_a benches offset_mc.spice]
    set runs [::soslice::sim::run [list [mc_deck bare $tmpl 0] [mc_deck guided $tmpl 1]] 2]
    foreach r $runs { dict set by [file tail [dict get $r deck]] $r }
    set bare [dict get $by mc-bare.spice]
    set guided [dict get $by mc-guided.spice]
    set note [expr {[regexp {NOTE sample seed 4370: non-physical bias point v\(xbias.a\) = (\S+) V} [::soslice::readfile [dict get $bare log]] -> va] && $va > 1e4}]
    set note2 [regexp {NOTE sample} [::soslice::readfile [dict get $guided log]]]
    set ob [dict get $bare results offset]
    set og [dict get $guided results offset]
    list [dict get $bare errors] [dict get $guided errors] $note $note2 [expr {abs($ob - $og) < 50e-6}] [expr {abs($og) < 0.05}]
} -result {{} {} 1 0 1 1}

# The 3-sigma's confidence interval printed beside every sampled 3-sigma (issue 18; check.tcl
# sigma3_ci): against the chi-square tables (k = N-1: 29 -> 16.047 / 45.722; 199 -> 161.83 / 239.96;
# 9 -> 2.700 / 19.023), within 1 %, and the interval's sides not swapped.
test mc-2 {the 95 % interval of a 3-sigma from N samples matches the chi-square tables} -body {
    set out {}
    foreach {n lo_chi hi_chi} {30 16.047 45.722 200 161.83 239.96 10 2.700 19.023} {
        set k [expr {$n - 1.0}]
        lassign [::soslice::check::sigma3_ci $n 15.0] lo hi
        set wlo [expr {15.0 * sqrt($k / $hi_chi)}]
        set whi [expr {15.0 * sqrt($k / $lo_chi)}]
        lappend out [expr {abs($lo / $wlo - 1) < 0.01 && abs($hi / $whi - 1) < 0.01 && $lo < 15.0 && $hi > 15.0}]
    }
    set out
} -result {1 1 1}
