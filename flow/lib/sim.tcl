# sim.tcl -- expand a block's benches over the grid, run ngspice in parallel, collect results.
if {![namespace exists ::soslice::cond]} { source [file join [file dirname [info script]] cond.tcl] }
namespace eval ::soslice::sim {
    # Monte Carlo: sample k (0, 1, ...) of every MC bench is drawn with 'setseed <seed*100000 + k>'
    # (the deck gets its chunk's seeds as @MCSEEDS@), so a sample is the same whichever chunk runs it,
    # the same seed repeats it bit for bit, and two seeds share no sample
    variable seed [::soslice::cond::get mc.seed]
    # samples per ngspice process (a full-grid Monte Carlo of 200 samples runs as 20 processes)
    variable mcchunk 10
    variable errpat {(?i)(^|\s)error\s*:|timestep too small|simulation\(s\) aborted|doAnalyses:|singular matrix|failed!|no such vector|fatal}
}

# Cartesian product of a vars dict {VAR {v1 v2} ...} -> list of dicts.
proc ::soslice::sim::combos {vars} {
    set out [list [dict create]]
    dict for {k vals} $vars {
        set next {}
        foreach c $out { foreach v $vals { lappend next [dict merge $c [dict create $k $v]] } }
        set out $next
    }
    return $out
}

proc ::soslice::sim::tag {cond combo} {
    lassign $cond c t v
    set s "${c}_T${t}_V${v}"
    dict for {k val} $combo { append s "_${k}[regsub -all {[^A-Za-z0-9.+-]} [file tail $val] {}]" }
    return [string map {- m} $s]
}

# Build the list of runs for a block at a level over a grid.
# ROLE: "" for the check's benches, xcheck for the cross-check benches (flow/lib/xcheck.tcl).
proc ::soslice::sim::plan {decl level gridname {role ""}} {
    set block [dict get $decl block]
    set lib [::soslice::models::reduced_lib]
    set out [::soslice::build_dir $block $level]
    set nmc [dict get $::soslice::block::nmc $gridname]
    set runs {}
    dict for {bname b} [dict get $decl benches] {
        if {[dict get $b role] ne $role} continue
        set g [dict get $b grid]
        if {$role eq "xcheck"} { set g xcheck }
        if {$g eq "" || $gridname eq "typ"} { set g $gridname } elseif {$g eq "full"} { set g $gridname }
        # a bench declared -grid typ/short never runs on a larger grid than declared
        if {[dict get $b grid] eq "typ"} { set g typ }
        if {[dict get $b grid] eq "short" && $gridname eq "full"} { set g short }
        # -fullgrid: the grid an expensive bench runs on when the full grid is asked (outside CI),
        # e.g. a Monte Carlo declared -grid typ that the full run takes to the short grid's corners
        if {$gridname eq "full" && [dict get $b fullgrid] ne ""} { set g [dict get $b fullgrid] }
        # -pexgrid caps the grid of an expensive bench on the extracted netlist (the reason is
        # written beside the declaration in block.tcl and printed in the datasheet)
        if {![::soslice::block::runs_at $decl $bname $level]} continue
        if {$level eq "pex" && [dict get $b pexgrid] ne ""} {
            # the cross-check grid (tt and ss_rh) lies between typ and short
            set order {typ xcheck short corners full}
            if {[lsearch $order [dict get $b pexgrid]] < [lsearch $order $g]} { set g [dict get $b pexgrid] }
        }
        set tmpl [::soslice::readfile [dict get $b file]]
        if {[dict get $b mc]} { check_mc_template $bname $tmpl }
        foreach cond [::soslice::block::grid $g] {
            lassign $cond corner temp vdd
            ::soslice::models::check_corner $corner
            # the extracted netlist of the RC-extraction style paired with this corner
            lassign [dut $decl $level $corner] dut rc
            set section [expr {[dict get $b mc] ? "${corner}_mm" : $corner}]
            set cl [combos [dict get $b vars]]
            # -cases: listed variable sets (not a product), each merged into every -vars combination
            if {[llength [dict get $b cases]]} {
                set cl [concat {*}[lmap c $cl { lmap k [dict get $b cases] { dict merge $c $k } }]]
            }
            foreach combo $cl {
                # a case may name the transistor corners it runs at: ON {tt ss} (ss_rh, ss_rl too)
                if {[dict exists $combo ON]} {
                    if {[lindex [::soslice::models::split_corner $corner] 0] ni [dict get $combo ON]} continue
                    set combo [dict remove $combo ON]
                }
                set tg0 [tag $cond $combo]
                # a Monte Carlo bench runs in chunks of samples, each its own ngspice process (the
                # chunks of one condition are merged back into one run by merge_mc)
                set chunks [expr {[dict get $b mc] ? [mc_chunks $nmc] : {{0 0}}}]
                foreach ch $chunks {
                lassign $ch first n
                set tg [expr {[dict get $b mc] ? [format %s_mc%03d $tg0 $first] : $tg0}]
                set deck [file join $out $bname $tg.spice]
                set data [file join $out $bname $tg.data]
                set map [list @LIB@ $lib @CORNER@ $section @TEMP@ $temp @VDD@ $vdd @DUT@ $dut \
                             @ROOT@ $::soslice::root @SEED@ $::soslice::sim::seed @NMC@ $n \
                             @MCSEEDS@ [mc_seeds $first $n] @WRDATA@ $data \
                             @BLOCKDIR@ [dict get $decl dir] @LEVEL@ $level]
                if {[dict exists $combo PATTERN] && [dict exists $combo TXEDGE] && ![dict exists $combo SWING]} {
                    # the transmitter drives the bus: the controller's inputs from the pattern
                    lassign [::soslice::bus::tx_include $out/$bname $tg $combo $vdd] stim tstop tbit
                    lappend map @TXSTIM@ $stim @TSTOP@ $tstop @TBIT@ $tbit
                } elseif {[dict exists $combo PATTERN]} {
                    lassign [::soslice::bus::source_include $out/$bname $tg $combo $vdd] bus tstop tbit
                    lappend map @BUS@ $bus @TSTOP@ $tstop @TBIT@ $tbit
                }
                lappend map {*}[uses_map $decl $level $corner]
                dict for {k v} $combo { lappend map @$k@ $v }
                # -levelvars {sch {VAR v ..} pex {VAR v ..}}: values that differ with the netlist level
                # (e.g. an internal node's name in the schematic and in the flattened extraction)
                if {[dict exists $b levelvars $level]} { dict for {k v} [dict get $b levelvars $level] { lappend map @$k@ $v } }
                set text [string map $map $tmpl]
                if {[regexp {@[A-Z][A-Z0-9_]*@} $text left]} {
                    ::soslice::fail "bench $bname: placeholder $left has no value (declare it in -vars)"
                }
                ::soslice::writefile $deck $text
                set r [dict create block $block bench $bname corner $corner temp $temp vdd $vdd vars $combo \
                           deck $deck log [file rootname $deck].log data $data level $level rc $rc]
                if {[dict get $b mc]} { dict set r mcgroup $tg0 ; dict set r mcfirst $first }
                lappend runs $r
                }
            }
        }
    }
    return $runs
}

# Chunks {first count} of a Monte Carlo run of $nmc samples.
proc ::soslice::sim::mc_chunks {nmc} {
    variable mcchunk
    set out {}
    for {set first 0} {$first < $nmc} {incr first $mcchunk} {
        lappend out [list $first [expr {min($mcchunk, $nmc - $first)}]]
    }
    return $out
}

# The seeds of samples first .. first+n-1 (ngspice prints numbers of more than 6 digits in
# floating point, so the flow writes the seeds out and the bench loops over them as words).
proc ::soslice::sim::mc_seeds {first n} {
    variable seed
    set l {}
    for {set k $first} {$k < $first + $n} {incr k} { lappend l [expr {$seed * 100000 + $k}] }
    return $l
}

# A Monte Carlo bench must draw each sample with its own seed (so that chunks never repeat a
# sample): 'foreach s @MCSEEDS@' ... 'setseed $s' ... 'reset' ... 'end'.
proc ::soslice::sim::check_mc_template {bname tmpl} {
    if {![regexp {foreach\s+(\w+)\s+@MCSEEDS@} $tmpl -> v] || ![regexp "setseed\\s+\\\$$v\\M" $tmpl]} {
        ::soslice::fail "bench $bname: a Monte Carlo bench draws one sample per seed: 'foreach s @MCSEEDS@' with 'setseed \$s' before each reset (see docs/flow-api.md)"
    }
}

# Merge the chunks of each Monte Carlo run back into one run: results in sample order, errors kept.
proc ::soslice::sim::merge_mc {runs} {
    set out {}
    set groups [dict create]
    foreach r $runs {
        if {![dict exists $r mcgroup]} { lappend out $r; continue }
        dict lappend groups [list [dict get $r level] [dict get $r bench] [dict get $r mcgroup]] $r
    }
    dict for {k rs} $groups {
        set rs [lsort -command {apply {{a b} { expr {[dict get $a mcfirst] - [dict get $b mcfirst]} }}} $rs]
        set m [lindex $rs 0]
        set res [dict create]
        set errs {}
        set retries {}
        set secs 0.0
        foreach r $rs {
            dict for {name vals} [dict get $r results] { dict lappend res $name {*}$vals }
            lappend retries {*}[dict get $r retries]
            foreach e [dict get $r errors] { lappend errs "[file tail [dict get $r log]]: $e" }
            set secs [expr {$secs + [dict get $r seconds]}]
        }
        dict set m results $res
        dict set m errors [lrange $errs 0 4]
        dict set m retries $retries
        dict set m seconds $secs
        dict set m logs [lmap r $rs { dict get $r log }]
        dict set m chunks [llength $rs]
        lappend out [dict remove $m mcfirst]
    }
    return $out
}

# The netlist under test at a level and corner, and its RC-extraction style ("" at schematic level):
# the extracted check pairs each corner with an RC style (spec/conditions.tsv rc.pairs: resistors
# high with ngspice(hrhc), low with ngspice(lrlc), nominal with ngspice()).
# the placeholders @DUT_<BLOCK>@ of the blocks a block uses: each at the bench's level and corner's
# RC style, or at schematic level where block.tcl says 'uses -level sch'
proc ::soslice::sim::uses_map {decl level corner} {
    set map {}
    set fixed [expr {[dict exists $decl uselevel] ? [dict get $decl uselevel] : {}}]
    foreach u [dict get $decl uses] {
        set l [expr {[dict exists $fixed $u] ? [dict get $fixed $u] : $level}]
        lappend map @DUT_[string toupper $u]@ [lindex [dut [::soslice::block::load $u] $l $corner] 0]
    }
    return $map
}

proc ::soslice::sim::dut {decl level {corner tt}} {
    set block [dict get $decl block]
    switch -- $level {
        sch { return [list [dict get $decl netlist] ""] }
        pex {
            set rc [::soslice::cond::rcstyle $corner]
            set p [file join [::soslice::build_dir $block pex] [expr {$rc eq "nom" ? "$block.pex.spice" : "$block.pex-$rc.spice"}]]
            if {![file readable $p]} { ::soslice::fail "no extracted netlist $p for $block (run make pex-$block first)" }
            return [list $p $rc]
        }
        default { ::soslice::fail "unknown level '$level' (sch or pex)" }
    }
}

# Run all runs with at most $jobs ngspice processes at once. Returns runs with results, in the order
# of RUNS (as 'reuse' does), not in the order they finished: the check's table, and every view made
# from it (a datasheet's condition of a tie), must not depend on which process ends first (issue 33).
proc ::soslice::sim::run {runs jobs} {
    set n 0
    variable pending [lmap r $runs { dict set r runidx [incr n] }]
    variable active 0
    variable done {}
    ::soslice::need_tool ngspice
    while {[llength $pending] || $active} {
        while {$active < $jobs && [llength $pending]} {
            set pending [lassign $pending r]
            start $r
        }
        vwait ::soslice::sim::active
    }
    set done [lsort -command {apply {{a b} { expr {[dict get $a runidx] - [dict get $b runidx]} }}} $done]
    return [merge_mc [lmap r $done { dict remove $r runidx }]]
}

# Each ngspice process starts in a run folder of its own, beside its deck (<deck>.run/), whose
# .spiceinit sets one thread: the flow runs -j N processes itself, and ngspice's default two OpenMP
# threads cost ~1.6x the CPU for ~1.2x the speed. A process writes its side files (bsim4v5.out) there,
# so no two processes, and no two flows sharing a cache, share a working folder.
proc ::soslice::sim::rundir {deck} {
    set d [file rootname $deck].run
    file mkdir $d
    ::soslice::writefile [file join $d .spiceinit] "* made by soslice flow/lib/sim.tcl (one run folder per ngspice process)\nset num_threads=1\n"
    return $d
}

proc ::soslice::sim::start {r} {
    variable active
    set here [pwd]
    set rd [rundir [dict get $r deck]]
    cd $rd
    set rc [catch {open "|ngspice -b [list [dict get $r deck]] 2>@1" r} fh]
    cd $here
    if {$rc} { return -code error $fh }
    fconfigure $fh -blocking 0
    dict set r t0 [clock milliseconds]
    dict set r rundir $rd
    set ::soslice::sim::buf($fh) ""
    fileevent $fh readable [list ::soslice::sim::drain $fh $r]
    incr active
}

proc ::soslice::sim::drain {fh r} {
    variable active
    variable done
    append ::soslice::sim::buf($fh) [read $fh]
    if {![eof $fh]} return
    fconfigure $fh -blocking 1
    set rc 0
    if {[catch {close $fh} err opts]} { set rc 1 }
    set text $::soslice::sim::buf($fh)
    unset ::soslice::sim::buf($fh)
    ::soslice::writefile [dict get $r log] $text
    dict set r seconds [expr {([clock milliseconds] - [dict get $r t0]) / 1000.0}]
    lappend done [parse $r $text $rc]
    incr active -1
}

# Parse RESULT lines; record errors (non-convergence, failed meas, empty values).
proc ::soslice::sim::parse {r text rc} {
    variable errpat
    set res [dict create]
    set errs {}
    set kept {}
    set retries {}
    set excursion {}
    foreach line [split $text \n] {
        # A B-source evaluated out of range inside a Newton iteration (the xhigh_po model's
        # voltage coefficient at a wild iterate): ngspice rejects the iteration and steps gmin or
        # the sources. Recovered when that stepping completes before the next result; else an error.
        # A singular matrix at the first Newton iteration from the all-zero guess (an extracted
        # netlist's node held only through gmin at that point: bandgap pex, one Monte Carlo sample) is
        # the same: recovered when gmin or source stepping completes, else an error.
        if {[regexp {out of range for \^|out of range for pow|singular matrix} $line]} {
            lappend excursion [string trim $line]
            continue
        }
        if {[regexp {(gmin|source) stepping completed} $line]} { set excursion {} }
        if {[regexp {^RESULT\s} $line] && [llength $excursion]} {
            lappend errs {*}$excursion
            set excursion {}
        }
        if {[regexp {^RESULT\s+(\S+)\s*(.*)$} $line -> name val]} {
            set val [string trim $val]
            if {$val eq "" || ![string is double -strict $val]} {
                lappend errs "result $name not measured"
            } else {
                dict lappend res $name $val
            }
        } elseif {[regexp {^RETRY\s} $line]} {
            # the bench redoes the run whose abort lines came before: those are not errors
            # (an abort of the redone run comes after this line and stays one)
            set errs $kept
            lappend retries [string trim $line]
        } elseif {[regexp $errpat $line]} {
            lappend errs [string trim $line]
        }
        if {[regexp {^RETRY\s|^RESULT\s} $line]} { set kept $errs }
    }
    lappend errs {*}$excursion
    if {$rc && ![llength $errs]} { lappend errs "ngspice exited with an error" }
    if {![regexp {RESULT} $text] && ![llength $errs]} { lappend errs "bench printed no RESULT line" }
    dict set r results $res
    dict set r errors [lrange [lsort -unique $errs] 0 4]
    dict set r retries $retries
    return $r
}

# Results file: one line per run and result name.
# The rows of a results.tsv written by save, as dicts {bench corner temp vdd vars result values};
# none when the file is not there.
proc ::soslice::sim::load {path} {
    set out {}
    if {![file readable $path]} { return $out }
    foreach line [split [::soslice::readfile $path] \n] {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lassign [split $line \t] bench corner temp vdd vars result values
        lappend out [dict create bench $bench corner $corner temp $temp vdd $vdd vars $vars result $result values $values]
    }
    return $out
}

# The planned runs with the results a former run stored in results.tsv (check -reuse: the table is
# judged again without simulating). A planned run with no stored result gets an error, never a value.
proc ::soslice::sim::reuse {runs path} {
    set stored [load $path]
    if {![llength $stored]} { ::soslice::fail "no stored results in $path (run the check once without -reuse)" }
    set idx [dict create]
    foreach r $stored {
        dict lappend idx [list [dict get $r bench] [dict get $r corner] [dict get $r temp] [dict get $r vdd] [dict get $r vars]] $r
    }
    set out {}
    set blank [dict create results {} errors {} retries {} seconds 0.0]
    foreach r [merge_mc [lmap r $runs { dict merge $r $blank }]] {
        set k [list [dict get $r bench] [dict get $r corner] [dict get $r temp] [dict get $r vdd] [dict get $r vars]]
        set res [dict create]
        set errs {}
        set retries {}
        if {![dict exists $idx $k]} {
            lappend errs "no stored result for this run in [file tail $path]"
        } else {
            foreach e [dict get $idx $k] {
                switch -- [dict get $e result] {
                    ERROR   { lappend errs [lindex [dict get $e values] 0] }
                    RETRY   { lappend retries [lindex [dict get $e values] 0] }
                    default { dict set res [dict get $e result] [dict get $e values] }
                }
            }
        }
        dict set r results $res
        dict set r errors $errs
        dict set r retries $retries
        lappend out $r
    }
    return $out
}

proc ::soslice::sim::save {runs path} {
    set t "# bench\tcorner\ttemp\tvdd\tvars\tresult\tvalues\n"
    foreach r [lsort -command ::soslice::sim::cmp $runs] {
        set vars [dict get $r vars]
        dict for {k v} [dict get $r results] {
            append t "[dict get $r bench]\t[dict get $r corner]\t[dict get $r temp]\t[dict get $r vdd]\t$vars\t$k\t$v\n"
        }
        foreach e [dict get $r errors] {
            append t "[dict get $r bench]\t[dict get $r corner]\t[dict get $r temp]\t[dict get $r vdd]\t$vars\tERROR\t[list $e]\n"
        }
        foreach e [dict get $r retries] {
            append t "[dict get $r bench]\t[dict get $r corner]\t[dict get $r temp]\t[dict get $r vdd]\t$vars\tRETRY\t[list $e]\n"
        }
    }
    ::soslice::writefile $path $t
}

proc ::soslice::sim::cmp {a b} {
    return [string compare [dict get $a deck] [dict get $b deck]]
}
