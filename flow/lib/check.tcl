# check.tcl -- hold every measured figure against the specification table.
namespace eval ::soslice::check {}

proc ::soslice::check::stat {name vals} {
    set n [llength $vals]
    if {$n == 0} { ::soslice::fail "no values" }
    switch -- $name {
        value  { if {$n != 1} { ::soslice::fail "$n values where one was expected (use -stat)" }; return [lindex $vals 0] }
        mean   { return [expr {[tcl::mathop::+ {*}$vals] / double($n)}] }
        sigma3 {
            if {$n < 2} { ::soslice::fail "sigma needs at least 2 samples" }
            set m [expr {[tcl::mathop::+ {*}$vals] / double($n)}]
            set s 0.0
            foreach v $vals { set s [expr {$s + ($v - $m) ** 2}] }
            return [expr {3.0 * sqrt($s / ($n - 1))}]
        }
        max    { return [tcl::mathfunc::max {*}$vals] }
        min    { return [tcl::mathfunc::min {*}$vals] }
        absmax { return [tcl::mathfunc::max {*}[lmap v $vals {expr {abs($v)}}]] }
    }
}

# The 95 % confidence interval of a 3-sigma estimated from N samples (issue 18: 30 samples leave
# it uncertain by about -20 %/+35 %): {lo hi} = S3 * sqrt((N-1) / chi2(0.975|0.025, N-1)), the
# chi-square quantiles by the Wilson-Hilferty approximation (within 0.5 % of the tables for N >= 10).
proc ::soslice::check::sigma3_ci {n s3} {
    if {$n < 3} { ::soslice::fail "a confidence interval of sigma needs at least 3 samples" }
    set k [expr {$n - 1.0}]
    set z 1.959964
    set q {}
    foreach zz [list $z [expr {-$z}]] {
        lappend q [expr {$k * (1.0 - 2.0 / (9.0 * $k) + $zz * sqrt(2.0 / (9.0 * $k))) ** 3}]
    }
    lassign $q chi_hi chi_lo
    return [list [expr {$s3 * sqrt($k / $chi_hi)}] [expr {$s3 * sqrt($k / $chi_lo)}]]
}

proc ::soslice::check::matches {run when} {
    dict for {k v} $when {
        if {![dict exists $run vars $k] || [dict get $run vars $k] ne $v} { return 0 }
    }
    return 1
}

# Value of one figure on one run, in SI. Errors are raised as Tcl errors.
proc ::soslice::check::value {fig run} {
    if {[llength [dict get $run errors]]} { ::soslice::fail [lindex [dict get $run errors] 0] }
    set res [dict get $run results]
    if {[dict exists $fig result]} {
        set name [dict get $fig result]
        if {![dict exists $res $name]} { ::soslice::fail "result '$name' not printed by the bench" }
        return [stat [dict get $fig stat] [dict get $res $name]]
    }
    if {[dict exists $fig expr]} {
        set e [dict get $fig expr]
        foreach v [regexp -all -inline {\$[A-Za-z_][A-Za-z0-9_]*} $e] {
            set n [string range $v 1 end]
            if {![dict exists $res $n]} { ::soslice::fail "result '$n' not printed by the bench" }
        }
        return [::soslice::check::evalexpr $e $res]
    }
    return [::soslice::decode::[dict get $fig decode] $run]
}

proc ::soslice::check::evalexpr {e res} {
    dict for {k v} $res { set $k [lindex $v 0] }
    return [expr $e]
}

proc ::soslice::check::fmt {v} {
    if {$v eq "" || ![string is double -strict $v]} { return $v }
    return [format %.4g $v]
}

# Returns {lines nfail nunmeasured table covered nnotrun}; table: list of {row cond value verdict margin note}
# (verdict PASS, FAIL, UNMEASURED, or NOTRUN for a figure whose bench does not run at this level)
proc ::soslice::check::run {decl runs rows level} {
    set lines {}
    set nfail 0
    set nbad 0
    set table {}
    set covered {}
    set nnotrun 0
    foreach fig [dict get $decl figures] {
        set id [dict get $fig row]
        if {![dict exists $rows $id]} { ::soslice::fail "figure names row '$id', which is not in the spec table" }
        set row [dict get $rows $id]
        lappend covered $id
        set unit [dict get $row unit]
        set lim "[dict get $row min]..[dict get $row max] $unit"
        set got 0
        set pool $runs
        # a bench declared not to run on the extracted netlist (-pexgrid none) has no figure there
        if {[dict exists $fig bench] && ![::soslice::block::runs_at $decl [dict get $fig bench] $level]} {
            set why "not run extracted (bench [dict get $fig bench]: -pexgrid none, reason in block.tcl)"
            lappend lines [format "%-16s %-5s %-44s %12s  %s" $id $level "-" "-" "NOT RUN: $why"]
            lappend table [list $id - "" NOTRUN "" $why]
            incr nnotrun
            continue
        }
        if {![dict exists $fig bench]} {
            # a figure without bench (layout area): one evaluation, no simulation condition
            set pool [list [dict create block [dict get $decl block] bench "" corner layout temp - vdd - vars {} errors {} results {}]]
            dict set fig bench ""
        }
        foreach r $pool {
            if {[dict get $r bench] ne [dict get $fig bench]} continue
            if {![matches $r [dict get $fig when]]} continue
            incr got
            set cond "[dict get $r corner]/[dict get $r temp]C/[dict get $r vdd]V"
            # the extracted level names the RC-extraction style beside the corner
            if {[dict exists $r rc] && [dict get $r rc] ne ""} { append cond "/[dict get $r rc]" }
            if {[dict get $r corner] eq "layout"} { set cond layout }
            dict for {k v} [dict get $r vars] {
                # name the bench variables that take more than one value and the figure leaves free
                set bv [dict get $decl benches [dict get $r bench]]
                set free [expr {![dict exists $bv vars $k] || [llength [dict get $bv vars $k]] > 1}]
                if {![dict exists $fig when $k] && $free} {
                    append cond " $k=[file tail $v]"
                }
            }
            if {[catch {value $fig $r} si]} {
                incr nbad
                lappend lines [format "%-16s %-5s %-44s %12s  limit %-22s client %-24s %9s  %s" $id $level $cond "-" $lim [dict get $row client] "-" "UNMEASURED: $si"]
                lappend table [list $id $cond "" UNMEASURED "" $si]
                continue
            }
            set v [expr {$si * [::soslice::spec::factor $unit]}]
            lassign [::soslice::spec::judge $row $v] verdict margin
            if {$verdict eq "FAIL"} { incr nfail }
            # a 3-sigma from samples: how uncertain the estimate is, printed beside it
            set note ""
            if {[dict exists $fig result] && [dict get $fig stat] eq "sigma3"} {
                set n [llength [dict get $r results [dict get $fig result]]]
                lassign [sigma3_ci $n $v] clo chi
                set note [format "%d samples: 95 %% interval %s .. %s %s" $n [fmt $clo] [fmt $chi] $unit]
            }
            lappend lines [string trimright [format "%-16s %-5s %-44s %12s  limit %-22s client %-24s %9s  %s  %s" $id $level $cond "[fmt $v] $unit" $lim [dict get $row client] [fmt $margin] $verdict $note]]
            lappend table [list $id $cond $v $verdict $margin $note]
        }
        if {!$got} {
            incr nbad
            set why "no run of bench [dict get $fig bench] matches [dict get $fig when]"
            lappend lines [format "%-16s %-5s %-44s %12s  %s" $id $level "-" "-" "UNMEASURED: $why"]
            lappend table [list $id - "" UNMEASURED "" $why]
        }
    }
    return [list $lines $nfail $nbad $table [lsort -unique $covered] $nnotrun]
}

# The extreme of VALS on the side of a limit: the least for a min limit (SIDE min), the greatest for a
# max limit (SIDE max): a row's measured worst figure on that side (tests/gates.test moves the limit
# just past it; tests/worst.test holds it on unequal inputs in both orders).
proc ::soslice::check::extreme {side vals} {
    if {![llength $vals]} { ::soslice::fail "no values" }
    switch -- $side {
        min { return [tcl::mathfunc::min {*}$vals] }
        max { return [tcl::mathfunc::max {*}$vals] }
        default { ::soslice::fail "side '$side' is min or max" }
    }
}

# Worst (least margin) entry per row from a table.
proc ::soslice::check::worst {table} {
    set w [dict create]
    foreach e $table {
        lassign $e id cond v verdict margin
        # a figure not run at this level is no measurement (the unmet list shows the row when no
        # other figure measures it there)
        if {$verdict eq "NOTRUN"} continue
        if {$verdict eq "UNMEASURED"} { dict set w $id $e; continue }
        if {![dict exists $w $id]} { dict set w $id $e; continue }
        set old [dict get $w $id]
        if {[lindex $old 3] eq "UNMEASURED"} continue
        if {$margin < [lindex $old 4]} { dict set w $id $e }
    }
    return $w
}

# The check as a table file, one line per figure and condition, in the row's unit
# (build/<block>/<level>/check-<grid>.tsv: read by the unmet list, flow/lib/unmet.tcl).
proc ::soslice::check::tsv {table rows block level grid} {
    set t "# check $block $level $grid\n# row\tlevel\tcondition\tvalue\tunit\tverdict\tmargin\tmin\tmax\tnote\n"
    foreach e $table {
        lassign $e id cond v verdict margin note
        set r [dict get $rows $id]
        append t [join [list $id $level $cond $v [dict get $r unit] $verdict $margin [dict get $r min] [dict get $r max] [string map {\t " " \n " "} $note]] \t] \n
    }
    return $t
}
