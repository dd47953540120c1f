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
} -result {unknown corner 'tx' (known: tt ss ff sf fs, each also as <corner>_rh|_rl|_rhcl|_rlch and <corner>_mm)}

# Issue 19: the resistor/capacitor corners composed with each transistor corner. The reference is the
# same composition built from the kit's own files: the kit's section of the transistor corner in
# combined/sky130.lib.spice with its nominal resistor/capacitor parameter files (and the matching
# rescap/ file) exchanged for the high/low ones, as the kit's sections hh ll hl lh do for tt.
proc composed_kit_lib {d} {
    set kit [::soslice::models::kit_dir]
    set txt [::soslice::readfile [::soslice::models::full_lib]]
    set out "* composed from [file join $kit sky130.lib.spice] by tests/models.test\n"
    foreach c $::soslice::models::corners {
        if {![regexp "(?s)\n\\.lib $c\n(.*?)\n\\.endl $c\n" $txt -> body]} { error "no section $c in the kit library" }
        dict for {rc rcv} $::soslice::models::rccorners {
            lassign $rcv res cap
            set rn [expr {$res eq "high" ? "high" : "low"}]
            set cn [expr {$cap eq "high" ? "high" : "low"}]
            set b [string map [list parameters_res_nom parameters_res_$res parameters_cap_nom parameters_cap_$cap \
                       res_typical__cap_typical res_${rn}__cap_$cn] $body]
            regsub -all -line {^\.include\s+(\S+)} $b ".include [file join $kit {\1}]" b
            append out "\n.lib ${c}_$rc\n$b\n.endl ${c}_$rc\n"
        }
    }
    set f [file join $d composed.lib.spice]
    ::soslice::writefile $f $out
    return $f
}

test models-5 {every composed resistor/capacitor corner equals the same composition from the kit's full files} -body {
    set d [tmpdir models-composed]
    set ref [composed_kit_lib $d]
    set cs {}
    foreach c $::soslice::models::corners { foreach rc [dict keys $::soslice::models::rccorners] { lappend cs ${c}_$rc } }
    set red [by_deck [::soslice::sim::run [iv_runs [::soslice::models::reduced_lib] cred $cs] [::soslice::nproc]]]
    set full [by_deck [::soslice::sim::run [iv_runs $ref cfull $cs] [::soslice::nproc]]]
    # and tt_rh / tt_rl against the kit's own sections hh / ll
    set k1 [by_deck [::soslice::sim::run [iv_runs [::soslice::models::reduced_lib] ctt {tt_rh tt_rl}] 2]]
    set k2 [by_deck [::soslice::sim::run [iv_runs [::soslice::models::full_lib] ckit {hh ll}] 2]]
    set same_kit [expr {[lmap {n e r} $k1 {set r}] eq [lmap {n e r} $k2 {set r}]}]
    list [llength $cs] [expr {$red eq $full}] $same_kit [lsort -unique [lmap {n e r} $red {set e}]]
} -result {20 1 1 {{}}}

test models-6 {the resistor corners move the xhigh_po current by the kit's +-15 % sheet resistance} -body {
    set r [by_deck [::soslice::sim::run [iv_runs [::soslice::models::reduced_lib] rmove {tt tt_rh tt_rl}] 3]]
    # decks sorted by corner: tt_-40 tt_125 tt_rh_-40 tt_rh_125 tt_rl_-40 tt_rl_125
    set ir {}
    foreach {n e res} $r { lappend ir [lindex [dict get $res ir] 0] }
    lassign $ir t0 t1 h0 h1 l0 l1
    # body 2000 +- 300 ohm/sq plus the heads: the current falls 8..14 % at rh and rises 8..18 % at rl
    list [expr {$h0 / $t0 > 0.86 && $h0 / $t0 < 0.92}] [expr {$l0 / $t0 > 1.08 && $l0 / $t0 < 1.18}]
} -result {1 1}
