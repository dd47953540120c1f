# model.tcl -- the slice's behavioural Verilog model: its parameters from the flow's measurements,
# and the replay of a SPICE PRBS run through the model (iverilog) for the model-vs-SPICE check.
#
#   tclsh flow/soslice.tcl model slice ?-level pex?   makes build/slice/view/slice_params.vh and holds
#                                                     blocks/slice/slice_params.vh against it (-update 1: writes it)
#   ::soslice::model::replay DATAFILE VDD             model edges for the bus of a SPICE run
#   ::soslice::model::compare DATAFILE VDD            {rdata_edges ridle_edges mismatches report}
namespace eval ::soslice::model {
    # filter stage-1 hold (pulse stretcher): a design value of blocks/slice/hand-sizing.md, not a
    # measurement; it only decides whether a short idle pulse is seen, never a table figure
    variable t_hold 50.0
    # edge tolerances of the model-vs-SPICE check (ns): Rdata data edges within 2.5 ns (the model's
    # fixed delays miss the extracted SPICE's data- and slope-dependent delay by up to 1.3 ns, tt,
    # 18.75 ns edges; a factor 2 on a delay moves an edge by 10 ns); Ridle within 10 % of the
    # smallest reaction-time span of the table (350 ns)
    variable tol_rdata 2.5
    variable tol_ridle 35.0
    # per direction, on the run the delays are fitted on: the median of (model - SPICE) over the
    # Rdata rising data edges and over the falling ones each within tol_dir_abs (0.5 ns: the model
    # triggers at +-HYST/2, the fit measures from the zero crossing: +0.3 ns), and the two medians
    # within tol_dir of each other (0.1 ns: a rise/fall swap of the model moves them apart by twice
    # TPD_FALL - TPD_RISE, 0.32 ns extracted at tt)
    variable tol_dir 0.1
    variable tol_dir_abs 0.5
    variable lp_threshold 0.5
}

# Rows of build/<block>/<level>/results.tsv as dicts.
proc ::soslice::model::results {block level} {
    set p [file join [::soslice::build_dir $block $level] results.tsv]
    if {![file readable $p]} { ::soslice::fail "no $level results for $block (run make check-$block at level $level first)" }
    return [::soslice::sim::load $p]
}

# First value of RESULT at tt/27/3.3 of a bench whose vars contain every pair of 'when'.
proc ::soslice::model::typ {rows bench result {when {}}} {
    foreach r $rows {
        if {[dict get $r bench] ne $bench || [dict get $r result] ne $result} continue
        if {[dict get $r corner] ne "tt" || [dict get $r temp] != 27 || [dict get $r vdd] != 3.3} continue
        set ok 1
        dict for {k v} $when {
            if {![dict exists [dict get $r vars] $k] || [dict get [dict get $r vars] $k] ne $v} { set ok 0 }
        }
        if {$ok} { return [lindex [dict get $r values] 0] }
    }
    ::soslice::fail "no tt/27/3.3 result '$result' of bench '$bench' [expr {$when ne {} ? "with $when" : ""}]"
}

# Crossing times of column col through threshold th: list of {time dir} (dir 1 rising, 0 falling).
proc ::soslice::model::crossings {ts vs th} {
    set out {}
    set prev [expr {[lindex $vs 0] > $th}]
    for {set i 1} {$i < [llength $ts]} {incr i} {
        set v [lindex $vs $i]
        set now [expr {$v > $th}]
        if {$now != $prev} {
            set v0 [lindex $vs $i-1]; set t0 [lindex $ts $i-1]; set t1 [lindex $ts $i]
            set t [expr {$v == $v0 ? $t1 : $t0 + ($th - $v0) * ($t1 - $t0) / ($v - $v0)}]
            lappend out [list $t $now]
            set prev $now
        }
    }
    return $out
}

proc ::soslice::model::median {l} {
    set l [lsort -real $l]
    set n [llength $l]
    if {!$n} { ::soslice::fail "median of an empty list" }
    return [expr {$n % 2 ? [lindex $l [expr {$n/2}]] : ([lindex $l [expr {$n/2-1}]] + [lindex $l [expr {$n/2}]]) / 2.0}]
}

# Data-path delays of a PRBS run (wrdata: rdata ridle bp bm): each Rdata edge while Ridle is low,
# against the last uBus zero crossing of the same direction before it. Returns {rise fall} in ns.
proc ::soslice::model::fit_delays {datafile vdd} {
    lassign [::soslice::decode::wrdata $datafile] ts rd ri bp bm
    set ub [lmap p $bp m $bm {expr {$p - $m}}]
    set bx [crossings $ts $ub 0.0]
    set rise {}; set fall {}
    foreach e [crossings $ts $rd [expr {$vdd / 2.0}]] {
        lassign $e t dir
        if {[::soslice::decode::at $ts $ri $t] > $vdd / 2.0} continue
        set tb ""
        foreach b $bx { lassign $b tt d; if {$tt > $t} break; if {$d == $dir} { set tb $tt } }
        if {$tb eq "" || $t - $tb > 30e-9} continue
        if {$dir} { lappend rise [expr {($t - $tb) * 1e9}] } else { lappend fall [expr {($t - $tb) * 1e9}] }
    }
    if {[llength $rise] < 5 || [llength $fall] < 5} { ::soslice::fail "too few data edges in [file tail $datafile] to fit delays" }
    return [list [median $rise] [median $fall]]
}

# The tt PRBS run used to fit the delays, and the other tt runs (for the check).
proc ::soslice::model::prbs_runs {level} {
    # the runs of the slice's current declaration (not stale files of an older one), in case order
    set decl [::soslice::block::load slice]
    set l {}
    foreach r [::soslice::sim::plan $decl $level short] {
        if {[dict get $r bench] ne "prbs" || [dict get $r corner] ne "tt"} continue
        if {![file exists [dict get $r data]]} { ::soslice::fail "no PRBS waveform [file tail [dict get $r data]] (run the slice check at level $level first)" }
        lappend l [dict get $r data]
    }
    if {![llength $l]} { ::soslice::fail "the slice declares no tt PRBS run" }
    return $l
}

proc ::soslice::model::params {level} {
    variable t_hold
    variable lp_threshold
    set sl [results slice $level]
    set ca [results comp_a $level]
    set fit [lindex [prbs_runs $level] 0]
    lassign [fit_delays $fit 3.3] tr tf
    set t_act [expr {[typ $sl react10 t_act {EDGE 3.75n}] * 1e9}]
    set t_idle [expr {[typ $sl react10 t_idle {EDGE 3.75n}] * 1e9 - $t_hold}]
    set p [dict create \
        TPD_RISE $tr TPD_FALL $tf \
        HYST [typ $ca hysteresis hyst] \
        UDATA1 [typ $sl window udata1] UDATA0 [typ $sl window udata0] \
        IWIN [expr {([typ $sl window iwp] + [typ $sl window iwn]) / 2.0}] \
        VLP $lp_threshold T_ACT $t_act T_IDLE $t_idle T_HOLD $t_hold]
    return [list $p $fit]
}

proc ::soslice::model::write_params {level {out ""}} {
    lassign [params $level] p fit
    set t "// slice_params.vh -- generated by `tclsh flow/soslice.tcl model slice -level $level`; do not edit.\n"
    append t "// Measured at tt/27 C/3.3 V on the $level netlist: data-path delays fitted on\n"
    append t "// [file tail $fit]; window edges (bench window), hysteresis (comp_a),\n"
    append t "// reaction times (bench react10, EDGE 3.75n; T_IDLE excludes the T_HOLD stretch).\n"
    append t "// Units: V and ns. VLP and T_HOLD are design values (blocks/slice/hand-sizing.md).\n"
    dict for {k v} $p { append t [format "parameter real %-8s = %.6g;\n" $k $v] }
    if {$out eq ""} { set out [file join [::soslice::build_dir slice view] slice_params.vh] }
    ::soslice::writefile $out $t
    return $out
}

# The committed blocks/slice/slice_params.vh against the one made now from this run's results, every
# figure as printed (flow/lib/views.tcl); UPDATE 1 writes it where it differs. Returns {verdict line}.
proc ::soslice::model::view {level update} {
    set made [write_params $level]
    return [::soslice::views::settle [file join $::soslice::root blocks slice slice_params.vh] $made $update [expr {$update ? "" : "::soslice::views::mask_params"}]]
}

# Replays the bus of a SPICE PRBS run (wrdata columns bp bm) through the model with iverilog.
# Returns {rdata_edges ridle_edges}, each a list of {time_s dir}.
proc ::soslice::model::replay {datafile {incdir ""}} {
    if {$incdir eq ""} { set incdir [file join $::soslice::root blocks slice] }
    if {[auto_execok iverilog] eq ""} { ::soslice::fail "iverilog is not on PATH (run the README set-up command)" }
    lassign [::soslice::decode::wrdata $datafile] ts rd ri bp bm
    set dir [file join [::soslice::build_dir slice model] [file rootname [file tail $datafile]]]
    file mkdir $dir
    set st {}
    set last -1.0
    foreach t $ts p $bp m $bm {
        set tn [expr {$t * 1e9}]
        if {$tn - $last < 0.05} continue
        lappend st [format "%.4f %.6f %.6f" $tn $p $m]
        set last $tn
    }
    ::soslice::writefile [file join $dir stim.txt] "[join $st \n]\n"
    set tb [file join $::soslice::root blocks slice slice_model_tb.v]
    set src [file join $::soslice::root blocks slice slice_model.v]
    exec iverilog -g2012 -o [file join $dir tb.vvp] -I $incdir $tb $src 2>@1
    # (the committed blocks/slice/slice_params.vh: the model as delivered is what is checked)
    set here [pwd]
    cd $dir
    set rc [catch {exec vvp -n tb.vvp +stim=stim.txt 2>@1} out]
    cd $here
    if {$rc} { ::soslice::fail "model replay failed: $out" }
    set rde {}; set rie {}
    foreach line [split $out \n] {
        if {[regexp {^EDGE (rdata|ridle) ([0-9.eE+-]+) ([01])$} $line -> s t v]} {
            if {$s eq "rdata"} { lappend rde [list [expr {$t * 1e-9}] $v] } else { lappend rie [list [expr {$t * 1e-9}] $v] }
        }
    }
    return [list $rde $rie]
}

# Matches edges of SPICE and model in order: same count and direction, each within tol (ns).
proc ::soslice::model::match {name sp md tol} {
    set bad {}
    if {[llength $sp] != [llength $md]} {
        lappend bad "$name: SPICE has [llength $sp] edges, the model [llength $md]"
    }
    set worst 0.0
    foreach a $sp b $md {
        if {$a eq "" || $b eq ""} break
        lassign $a ta da; lassign $b tb db
        set d [expr {($tb - $ta) * 1e9}]
        if {abs($d) > abs($worst)} { set worst $d }
        if {$da != $db || abs($d) > $tol} {
            lappend bad [format "%s: SPICE edge %s at %.2f ns, model %s at %.2f ns" $name \
                [expr {$da ? "rise" : "fall"}] [expr {$ta*1e9}] [expr {$db ? "rise" : "fall"}] [expr {$tb*1e9}]]
        }
    }
    return [list $bad $worst]
}

# The median of (model - SPICE) edge time over the Rdata edges of one direction (1 rise, 0 fall)
# while Ridle is low (the data path), in ns; pairs taken in order as match does.
proc ::soslice::model::dir_offset {sp md dir ts ri vdd} {
    set d {}
    foreach a $sp b $md {
        if {$a eq "" || $b eq ""} break
        lassign $a ta da; lassign $b tb db
        if {$da != $dir || $db != $dir} continue
        if {[::soslice::decode::at $ts $ri $ta] > $vdd / 2.0} continue
        lappend d [expr {($tb - $ta) * 1e9}]
    }
    if {![llength $d]} { return "" }
    return [median $d]
}

# FIT: 1 on the run the delays were fitted on, where each direction's median is held too.
proc ::soslice::model::compare {datafile vdd {incdir ""} {fit 0}} {
    variable tol_rdata
    variable tol_ridle
    variable tol_dir
    variable tol_dir_abs
    lassign [::soslice::decode::wrdata $datafile] ts rd ri
    set th [expr {$vdd / 2.0}]
    set sp_rd [crossings $ts $rd $th]
    set sp_ri [crossings $ts $ri $th]
    lassign [replay $datafile $incdir] md_rd md_ri
    # Rdata edges within the Ridle tolerance of a Ridle edge (SPICE's or the model's) are made by
    # Ridle (Rdata = c0 | Ridle: Rdata follows Ridle's edge, or a model glitch when its Ridle edge
    # lands a few ns before a data edge): Ridle's check covers them; the data edges are matched alone
    set near {{e ri} { foreach r $ri { if {abs([lindex $e 0] - [lindex $r 0]) < $::soslice::model::tol_ridle * 1e-9} { return 1 } }; return 0 }}
    set sp_d [lmap e $sp_rd { expr {[apply $near $e [concat $sp_ri $md_ri]] ? [continue] : $e} }]
    set md_d [lmap e $md_rd { expr {[apply $near $e [concat $sp_ri $md_ri]] ? [continue] : $e} }]
    lassign [match rdata $sp_d $md_d $tol_rdata] b1 w1
    lassign [match ridle $sp_ri $md_ri $tol_ridle] b2 w2
    set rep [format "%s: Rdata %d data edges (worst %+.2f ns, tol %.1f), Ridle %d edges (worst %+.2f ns, tol %.0f)" \
        [file tail $datafile] [llength $sp_d] $w1 $tol_rdata [llength $sp_ri] $w2 $tol_ridle]
    set b3 {}
    if {$fit} {
        set meds {}
        foreach dir {1 0} name {rise fall} {
            set m [dir_offset $sp_d $md_d $dir $ts $ri $vdd]
            if {$m eq ""} { lappend b3 "rdata $name: no edge of that direction to compare"; continue }
            lappend meds $m
            append rep [format ", %s median %+.3f ns (tol %.1f)" $name $m $tol_dir_abs]
            if {abs($m) > $tol_dir_abs} { lappend b3 [format "rdata %s: the model's edges are %+.3f ns off SPICE's (median)" $name $m] }
        }
        if {[llength $meds] == 2} {
            set dd [expr {[lindex $meds 0] - [lindex $meds 1]}]
            append rep [format ", rise - fall %+.3f ns (tol %.2f)" $dd $tol_dir]
            if {abs($dd) > $tol_dir} { lappend b3 [format "rdata: the model's rise and fall edges are off SPICE's by %+.3f ns apart (a rise/fall swap?)" $dd] }
        }
    }
    return [list [concat $b1 $b2 $b3] $rep]
}

# Reads "parameter real NAME = VALUE;" lines of a params file into a dict.
proc ::soslice::model::read_params {path} {
    set d [dict create]
    foreach line [split [::soslice::readfile $path] \n] {
        if {[regexp {parameter real\s+(\w+)\s*=\s*([-0-9.eE+]+)} $line -> k v]} { dict set d $k $v }
    }
    return $d
}
