# models.test -- the reduced model library gives the same currents as the kit's full library.
source [file join [file dirname [info script]] common.tcl]

proc iv_runs {lib tag corners} {
    set tmpl [::soslice::readfile [file join $::repo tests cases device_iv.spice]]
    set d [tmpdir models-$tag]
    set runs {}
    foreach c $corners {
        foreach temp {-40 125} {
            set deck [file join $d ${c}_$temp.spice]
            ::soslice::writefile $deck [string map [list @LIB@ $lib @CORNER@ $c @TEMP@ $temp] $tmpl]
            lappend runs [dict create bench iv corner $c temp $temp vdd 3.3 vars {} deck $deck log $deck.log data "" level sch]
        }
    }
    return $runs
}
proc by_deck {runs} {
    set out {}
    foreach r [lsort -command ::soslice::sim::cmp $runs] {
        lappend out [file tail [dict get $r deck]] [dict get $r errors] [dict get $r results]
    }
    return $out
}
set ::corners {tt ss ff sf fs tt_mm ff_mm}

test models-1 {the reduced library is made in the cache, outside the repository} -body {
    set lib [::soslice::models::reduced_lib]
    list [file exists $lib] [string match "$::repo/*" $lib]
} -result {1 0}

test models-2 {reduced and full libraries give identical currents at every corner (and mismatch sections)} -body {
    set t0 [clock milliseconds]
    set red [::soslice::sim::run [iv_runs [::soslice::models::reduced_lib] red $::corners] [::soslice::nproc]]
    set t1 [clock milliseconds]
    set full [::soslice::sim::run [iv_runs [::soslice::models::full_lib] full $::corners] [::soslice::nproc]]
    set t2 [clock milliseconds]
    set a [by_deck $red]
    set b [by_deck $full]
    # one-process timing for the README's speed-up figure
    set ts {}
    foreach lib [list [::soslice::models::reduced_lib] [::soslice::models::full_lib]] tag {r1 f1} {
        set r [::soslice::sim::run [iv_runs $lib $tag tt] 1]
        lappend ts [tcl::mathfunc::max {*}[lmap x $r {dict get $x seconds}]]
    }
    puts "    model library: reduced [lindex $ts 0] s, full [lindex $ts 1] s per process; speed-up [format %.1f [expr {[lindex $ts 1] / max(0.001, [lindex $ts 0])}]]x"
    ::soslice::writefile [file join $::repo build speedup.txt] "reduced_s [lindex $ts 0]\nfull_s [lindex $ts 1]\n"
    set nres 0
    foreach {n e r} $a { incr nres [dict size $r] }
    list [expr {$a eq $b}] [expr {$nres >= 4*[llength $::corners]*2}] [lsort -unique [lmap {n e r} $a {set e}]]
} -result {1 1 {{}}}

test models-3 {the mismatch sections draw different devices than the plain corner} -body {
    set r [by_deck [::soslice::sim::run [iv_runs [::soslice::models::reduced_lib] mm {tt tt_mm}] 2]]
    set plain [dict get [lindex $r 2] idn]
    set mm [dict get [lindex $r 8] idn]
    list [llength $mm] [expr {[lindex $mm 0] != [lindex $plain 0]}] [expr {[lindex $mm 0] != [lindex $mm 1]}]
} -result {2 1 1}

test models-4 {an unknown corner is refused with a clear message} -body {
    failmsg { ::soslice::models::check_corner tx }
} -result {unknown corner 'tx' (known: tt ss ff sf fs, each also as <corner>_mm)}
