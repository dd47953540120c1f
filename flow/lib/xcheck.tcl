# xcheck.tcl -- every reported figure checked by an independent measurement (issue 17).
#
# A block declares, in block.tcl, benches with -role xcheck (run only by the cross-check, on the grid
# 'xcheck' of spec/conditions.tsv: tt and an extreme corner) and cross-checks (the second measurement
# may also read another figure bench's stored run, e.g. the PRBS waveforms):
#   xcheck NAME -ref {bench B result R ?when W? ?stat S? ?expr E?}
#               -x   {bench XB ?result R? ?when W? ?stat S? ?expr E? ?decode {PROC ARG ...}?}
#               ?-match {VAR ...}? -tol {ABS REL} -unit U -why TEXT ?-plants {PLANT ...}? ?-samples N?
# -ref names the first measurement (the bench and result a datasheet figure comes from), -x the
# second one, which shares neither the bench nor the measurement code with it (another deck, or a
# waveform read by the flow's own Tcl code: decode). The two agree at a condition when
# |ref - x| <= ABS + REL * |ref| (in unit U; the reason for the tolerance is -why). A reference run and
# a cross-check run are paired at the same corner, temperature and supply and the same value of every
# variable in -match.
# -plants lists the errors tests/crosscheck.test plants into the first measurement, each of which the
# cross-check must catch: x2 (a factor of 2), half, neg (a swapped sense), {swap R2} (the result R2 of
# the same run in place of R: a swapped edge), {stat S2} (the statistic S2 in place of S: min for max).
namespace eval ::soslice::xcheck {}

# The value (SI) of one side on one run.
proc ::soslice::xcheck::side {spec run} {
    if {[llength [dict get $run errors]]} { ::soslice::fail [lindex [dict get $run errors] 0] }
    if {[dict exists $spec decode]} {
        set d [dict get $spec decode]
        return [::soslice::decode::[lindex $d 0] $run {*}[lrange $d 1 end]]
    }
    set fig [dict create stat value]
    foreach k {result expr stat} { if {[dict exists $spec $k]} { dict set fig $k [dict get $spec $k] } }
    return [::soslice::check::value $fig $run]
}

proc ::soslice::xcheck::pairs {xc refruns xruns} {
    set ref [dict get $xc ref]
    set x [dict get $xc x]
    set out {}
    foreach r $refruns {
        if {[dict get $r bench] ne [dict get $ref bench]} continue
        if {[dict exists $ref when] && ![::soslice::check::matches $r [dict get $ref when]]} continue
        foreach q $xruns {
            if {[dict get $q bench] ne [dict get $x bench]} continue
            if {[dict exists $x when] && ![::soslice::check::matches $q [dict get $x when]]} continue
            set same 1
            foreach k {corner temp vdd} { if {[dict get $r $k] ne [dict get $q $k]} { set same 0 } }
            foreach v [dict get $xc match] {
                if {![dict exists $r vars $v] || ![dict exists $q vars $v] || [dict get $r vars $v] ne [dict get $q vars $v]} { set same 0 }
            }
            if {$same} { lappend out [list $r $q] }
        }
    }
    return $out
}

# Whether a cross-check applies at LEVEL: only where its first measurement's bench runs (the slice's
# Monte Carlo benches, -pexgrid none, run at schematic level only); the figure is not reported elsewhere.
proc ::soslice::xcheck::applies {decl xc level} {
    return [::soslice::block::runs_at $decl [dict get $xc ref bench] $level]
}

# Compare every cross-check of a block that applies at LEVEL (all of them when LEVEL is ""). Returns
# a list of {name cond ref x diff tol verdict why} (values in the cross-check's unit; verdict PASS,
# FAIL or UNMEASURED).
proc ::soslice::xcheck::compare {decl refruns xruns {level ""}} {
    set out {}
    foreach xc [dict get $decl xchecks] {
        if {$level ne "" && ![applies $decl $xc $level]} continue
        set f [::soslice::spec::factor [dict get $xc unit]]
        lassign [dict get $xc tol] tabs trel
        set ps [pairs $xc $refruns $xruns]
        if {![llength $ps]} {
            lappend out [list [dict get $xc name] - "" "" "" "" UNMEASURED "no reference run pairs with a cross-check run"]
            continue
        }
        foreach p $ps {
            lassign $p r q
            set cond "[dict get $r corner]/[dict get $r temp]C/[dict get $r vdd]V"
            if {[dict exists $r rc] && [dict get $r rc] ne ""} { append cond "/[dict get $r rc]" }
            foreach v [dict get $xc match] { append cond " $v=[file tail [dict get $r vars $v]]" }
            set k [expr {[dict exists $xc refscale] ? [dict get $xc refscale] : 1.0}]
            # -samples N: a Monte Carlo result compared sample by sample (the same seeds), first N
            if {[dict get $xc samples] > 0} {
                if {[llength [dict get $r errors]] || [llength [dict get $q errors]]} {
                    lappend out [list [dict get $xc name] $cond "" "" "" "" UNMEASURED [lindex [concat [dict get $r errors] [dict get $q errors]] 0]]
                    continue
                }
                set ra [expr {[dict exists $r results [dict get $xc ref result]] ? [dict get $r results [dict get $xc ref result]] : {}}]
                set xb [expr {[dict exists $q results [dict get $xc x result]] ? [dict get $q results [dict get $xc x result]] : {}}]
                for {set i 0} {$i < [dict get $xc samples]} {incr i} {
                    if {$i >= [llength $ra] || $i >= [llength $xb]} {
                        lappend out [list [dict get $xc name] "$cond sample $i" "" "" "" "" UNMEASURED "sample $i missing"]
                        continue
                    }
                    set a [expr {[lindex $ra $i] * $f * $k}]
                    set b [expr {[lindex $xb $i] * $f}]
                    set d [expr {abs($a - $b)}]
                    set tol [expr {$tabs + $trel * abs($a)}]
                    lappend out [list [dict get $xc name] "$cond sample $i" $a $b $d $tol [expr {$d <= $tol ? "PASS" : "FAIL"}] ""]
                }
                continue
            }
            if {[catch {expr {[side [dict get $xc ref] $r] * $f * $k}} a] || [catch {expr {[side [dict get $xc x] $q] * $f}} b]} {
                lappend out [list [dict get $xc name] $cond "" "" "" "" UNMEASURED [expr {[info exists b] ? $b : $a}]]
                unset -nocomplain a b
                continue
            }
            set d [expr {abs($a - $b)}]
            set tol [expr {$tabs + $trel * abs($a)}]
            lappend out [list [dict get $xc name] $cond $a $b $d $tol [expr {$d <= $tol ? "PASS" : "FAIL"}] ""]
            unset a b
        }
    }
    return $out
}

# A planted error in the first measurement: the reference side of XC changed by PLANT (a factor
# on its value, another result of the same run, another statistic).
proc ::soslice::xcheck::plant {xc plant} {
    set ref [dict get $xc ref]
    switch -- [lindex $plant 0] {
        x2   { dict set xc refscale 2.0 }
        half { dict set xc refscale 0.5 }
        neg  { dict set xc refscale -1.0 }
        swap { dict set ref result [lindex $plant 1] }
        stat { dict set ref stat [lindex $plant 1] }
        default { ::soslice::fail "xcheck [dict get $xc name]: unknown plant '$plant'" }
    }
    dict set xc ref $ref
    return $xc
}

proc ::soslice::xcheck::format_lines {block level lines} {
    set t {}
    foreach l $lines {
        lassign $l name cond a b d tol verdict why
        set fmt {{v} { expr {$v eq "" ? "-" : [format %.4g $v]} }}
        lappend t [format "XCHECK %-8s %-5s %-26s %-40s first %10s  second %10s  |diff| %9s  tol %9s  %s%s" \
                       $block $level $name $cond [apply $fmt $a] [apply $fmt $b] [apply $fmt $d] [apply $fmt $tol] $verdict [expr {$why ne "" ? ": $why" : ""}]]
    }
    return $t
}

# ---------------------------------------------------------------------------------------------
# The flow's own waveform measurements (the second measurement of a cross-check reads a wrdata file
# with Tcl, never with an ngspice 'meas' line). Columns are counted from 1 in the order the bench
# writes them: 'wrdata @WRDATA@ v(a) v(b) ...' gives column 1 = v(a), 2 = v(b), ...

# The waveform of a run: {times col1 col2 ...} (cached per file).
proc ::soslice::xcheck::wave {run} {
    variable waves
    set f [dict get $run data]
    if {![info exists waves($f)]} { set waves($f) [::soslice::decode::wrdata $f] }
    return $waves($f)
}

# Crossings of a sampled waveform through TH, in direction DIR (rise or fall), as interpolated times.
proc ::soslice::xcheck::crossings {ts vs th dir} {
    set out {}
    set pt [lindex $ts 0]
    set pv [lindex $vs 0]
    foreach t [lrange $ts 1 end] v [lrange $vs 1 end] {
        if {($dir eq "rise" && $pv < $th && $v >= $th) || ($dir eq "fall" && $pv > $th && $v <= $th)} {
            lappend out [expr {$t == $pt ? $t : $pt + ($th - $pv) * ($t - $pt) / ($v - $pv)}]
        }
        set pt $t
        set pv $v
    }
    return $out
}

# Column K (1-based), or the difference of two columns {K1 K2}.
proc ::soslice::xcheck::col {w k} {
    if {[llength $k] == 2} {
        lassign $k a b
        return [lmap x [lindex $w $a] y [lindex $w $b] { expr {$x - $y} }]
    }
    return [lindex $w $k]
}

# Delays of every edge of direction DIR: the input (column or column pair IN) crossing TIN, to the
# next crossing of the output (column OUT) through VDD/2 in the same direction. Only input edges
# after time FROM count. Returns the delays in s, in time order.
proc ::soslice::xcheck::delays {run dir in out {tin 0.0} {from 0.0}} {
    set w [wave $run]
    set ts [lindex $w 0]
    set ins [crossings $ts [col $w $in] $tin $dir]
    set outs [crossings $ts [col $w $out] [expr {[dict get $run vdd] / 2.0}] $dir]
    set d {}
    foreach ti $ins {
        if {$ti < $from} continue
        foreach to $outs { if {$to > $ti} { lappend d [expr {$to - $ti}]; break } }
    }
    return $d
}

proc ::soslice::xcheck::stat {vals how} {
    if {![llength $vals]} { ::soslice::fail "no edge found in the waveform" }
    switch -- [lindex $how 0] {
        nth  { set k [lindex $how 1]; if {$k > [llength $vals]} { ::soslice::fail "fewer than $k edges" }; return [lindex $vals [expr {$k - 1}]] }
        last { return [lindex $vals end] }
        max  { return [tcl::mathfunc::max {*}$vals] }
        min  { return [tcl::mathfunc::min {*}$vals] }
        mean { return [expr {[tcl::mathop::+ {*}$vals] / double([llength $vals])}] }
        default { ::soslice::fail "unknown statistic '$how'" }
    }
}

# decode: the delay of edges of direction DIR reduced by HOW ({nth K}, last, max, min, mean).
proc ::soslice::decode::xdelay {run dir how in out {from 0.0}} {
    return [::soslice::xcheck::stat [::soslice::xcheck::delays $run $dir $in $out 0.0 $from] $how]
}

# decode: edge-delay mismatch. HOW pair: |rise - fall| of the reductions RHOW, FHOW of each direction;
# HOW worst: the worst pairing of any rising with any falling edge (max - min both ways).
proc ::soslice::decode::xmismatch {run how in out {from 0.0} {rhow {nth 2}}} {
    set r [::soslice::xcheck::delays $run rise $in $out 0.0 $from]
    set f [::soslice::xcheck::delays $run fall $in $out 0.0 $from]
    if {$how eq "pair"} {
        return [expr {abs([::soslice::xcheck::stat $r $rhow] - [::soslice::xcheck::stat $f $rhow])}]
    }
    return [::soslice::xcheck::worst_pairing $r $f]
}

# The worst pairing of any delay of R with any delay of F (two directions' edge delays): the larger
# of max(R) - min(F) and max(F) - min(R).
proc ::soslice::xcheck::worst_pairing {r f} {
    set a [expr {[stat $r max] - [stat $f min]}]
    set b [expr {[stat $f max] - [stat $r min]}]
    return [expr {max($a, $b)}]
}

# decode: the average of column K (a supply current, A) from T0 to T1, as charge over time
# (trapezoidal integration of the waveform; the first measurement averages with ngspice's meas).
# T0, T1 may be expressions of tbit (a bus run's bit time) and tstop (the last sample).
proc ::soslice::decode::xavg {run k t0 t1 {scale 1.0}} {
    set w [::soslice::xcheck::wave $run]
    set ts [lindex $w 0]
    set vs [::soslice::xcheck::col $w $k]
    set tbit [expr {[dict exists $run vars RATE] ? 1e-6 / [::soslice::bus::num [dict get $run vars RATE]] : 0.0}]
    set tstop [lindex $ts end]
    set t0 [expr [string map [list tbit $tbit tstop $tstop] $t0]]
    set t1 [expr [string map [list tbit $tbit tstop $tstop] $t1]]
    return [expr {$scale * [::soslice::xcheck::mean_between $ts $vs $t0 $t1]}]
}

# decode: the input value (column U) at which the output (column OUT) crosses VDD/2 in direction
# DIR, on a slow ramp (the K-th such crossing, default the first after time FROM).
proc ::soslice::decode::xtrip {run u out dir {from 0.0} {k 1}} {
    set w [::soslice::xcheck::wave $run]
    set ts [lindex $w 0]
    set us [::soslice::xcheck::col $w $u]
    set c [lmap t [::soslice::xcheck::crossings $ts [::soslice::xcheck::col $w $out] [expr {[dict get $run vdd] / 2.0}] $dir] { expr {$t >= $from ? $t : [continue]} }]
    if {[llength $c] < $k} { ::soslice::fail "the output does not cross VDD/2 ($dir) on the ramp" }
    return [::soslice::decode::at_lin $ts $us [lindex $c [expr {$k - 1}]]]
}

# linear interpolation of a sampled waveform at time t
proc ::soslice::decode::at_lin {ts vs t} {
    set pt [lindex $ts 0]; set pv [lindex $vs 0]
    foreach x [lrange $ts 1 end] v [lrange $vs 1 end] {
        if {$x >= $t} { return [expr {$x == $pt ? $v : $pv + ($v - $pv) * ($t - $pt) / ($x - $pt)}] }
        set pt $x; set pv $v
    }
    return $pv
}

# decode: the difference of two trips (hysteresis) or their centre (offset) on a slow ramp:
# HOW diff = up - down, centre = (up + down)/2; the up trip is the first rising crossing after FROM,
# the down trip the first falling crossing after the up trip.
proc ::soslice::decode::xtrips {run how u out {from 0.0}} {
    set w [::soslice::xcheck::wave $run]
    set ts [lindex $w 0]
    set th [expr {[dict get $run vdd] / 2.0}]
    set ups [lmap t [::soslice::xcheck::crossings $ts [::soslice::xcheck::col $w $out] $th rise] { expr {$t >= $from ? $t : [continue]} }]
    if {![llength $ups]} { ::soslice::fail "no rising trip on the ramp" }
    set tu [lindex $ups 0]
    set dns [lmap t [::soslice::xcheck::crossings $ts [::soslice::xcheck::col $w $out] $th fall] { expr {$t > $tu ? $t : [continue]} }]
    if {![llength $dns]} { ::soslice::fail "no falling trip on the ramp" }
    set us [::soslice::xcheck::col $w $u]
    set vu [at_lin $ts $us $tu]
    set vd [at_lin $ts $us [lindex $dns 0]]
    return [expr {$how eq "diff" ? $vu - $vd : ($vu + $vd) / 2.0}]
}

# decode: reaction times of the idle detection on a bus waveform (columns BP, BM, RIDLE): KIND act =
# from the first time |uBus| exceeds TH (0.3 V) to the first fall of Ridle through VDD/2 after it;
# idle = from the last time |uBus| falls below TH to the last rise of Ridle after it.
proc ::soslice::decode::xreact {run kind bp bm ridle {th 0.3}} {
    set w [::soslice::xcheck::wave $run]
    set ts [lindex $w 0]
    set ub [lmap a [lindex $w $bp] b [lindex $w $bm] { expr {abs($a - $b)} }]
    set ri [lindex $w $ridle]
    set half [expr {[dict get $run vdd] / 2.0}]
    if {$kind eq "act"} {
        set t0 [lindex [::soslice::xcheck::crossings $ts $ub $th rise] 0]
        foreach t [::soslice::xcheck::crossings $ts $ri $half fall] { if {$t > $t0} { return [expr {$t - $t0}] } }
        ::soslice::fail "Ridle does not fall after activity"
    }
    set t0 [lindex [::soslice::xcheck::crossings $ts $ub $th fall] end]
    set r [lindex [::soslice::xcheck::crossings $ts $ri $half rise] end]
    if {$t0 eq "" || $r eq "" || $r < $t0} { ::soslice::fail "Ridle does not rise after the activity ends" }
    return [expr {$r - $t0}]
}

# Times of the decoders below are Tcl expressions of the run's bench variables (SPICE numbers:
# RAMP 1u -> 1e-06) and tstop (the waveform's last sample), e.g. RAMP+WINDOW-HOLD.
proc ::soslice::xcheck::tval {run ts e} {
    array set v [list tstop [lindex $ts end]]
    dict for {k x} [dict get $run vars] { catch { set v($k) [::soslice::bus::num $x] } }
    foreach w [regexp -all -inline {\m[A-Za-z_][A-Za-z0-9_]*\M} $e] {
        if {![info exists v($w)]} { ::soslice::fail "time expression '$e': '$w' is not a number variable of the run" }
    }
    return [expr [regsub -all {\m([A-Za-z_][A-Za-z0-9_]*)\M} $e {$v(\1)}]]
}

# The time average of a sampled waveform from T0 to T1 (trapezoidal, interpolated at both ends).
proc ::soslice::xcheck::mean_between {ts vs t0 t1} {
    if {$t1 <= $t0} { ::soslice::fail "empty averaging window $t0 .. $t1" }
    set q 0.0
    set pt ""; set pv ""
    foreach t $ts v $vs {
        if {$pt ne "" && $t > $pt} {
            set a [expr {max($pt, $t0)}]
            set b [expr {min($t, $t1)}]
            if {$b > $a} {
                set va [expr {$pv + ($v - $pv) * ($a - $pt) / ($t - $pt)}]
                set vb [expr {$pv + ($v - $pv) * ($b - $pt) / ($t - $pt)}]
                set q [expr {$q + 0.5 * ($va + $vb) * ($b - $a)}]
            }
        }
        set pt $t; set pv $v
    }
    if {[lindex $ts end] < $t1 || [lindex $ts 0] > $t0} { ::soslice::fail "the waveform does not cover $t0 .. $t1" }
    return [expr {$q / ($t1 - $t0)}]
}

# decode: settling (a start-up time). The final value is the mean of column K over the HOLD before
# TEND; the result is the time at which column K last enters the band of +-BAND x final (interpolated
# between the last sample outside and the next), minus T0 (the end of the supply ramp).
# TEND, HOLD, T0: time expressions (tval).
proc ::soslice::decode::xsettle {run k t0 tend hold {band 0.01}} {
    set w [::soslice::xcheck::wave $run]
    set ts [lindex $w 0]
    set vs [::soslice::xcheck::col $w $k]
    set t0 [::soslice::xcheck::tval $run $ts $t0]
    set te [::soslice::xcheck::tval $run $ts $tend]
    set vf [::soslice::xcheck::mean_between $ts $vs [expr {$te - [::soslice::xcheck::tval $run $ts $hold]}] $te]
    set b [expr {abs($band * $vf)}]
    set last ""
    set i 0
    foreach t $ts v $vs {
        if {$t > $te} break
        if {abs($v - $vf) > $b} { set last $i }
        incr i
    }
    if {$last eq ""} { return [expr {[lindex $ts 0] - $t0}] }
    if {$last >= $i - 1} { ::soslice::fail "column $k is outside the band at the window's end" }
    set ta [lindex $ts $last]; set va [lindex $vs $last]
    set tb [lindex $ts $last+1]; set vb [lindex $vs $last+1]
    set edge [expr {$va > $vf ? $vf + $b : $vf - $b}]
    set tc [expr {$vb == $va ? $tb : $ta + ($edge - $va) * ($tb - $ta) / ($vb - $va)}]
    return [expr {$tc - $t0}]
}

# decode: started (1 or 0). 1 when the mean of column K over the HOLD before TEND is above VMIN and
# every sample of that HOLD lies within +-BAND x that mean (a settled, running output); else 0.
proc ::soslice::decode::xstarted {run k tend hold {band 0.01} {vmin 1.0}} {
    set w [::soslice::xcheck::wave $run]
    set ts [lindex $w 0]
    set vs [::soslice::xcheck::col $w $k]
    set te [::soslice::xcheck::tval $run $ts $tend]
    set th [expr {$te - [::soslice::xcheck::tval $run $ts $hold]}]
    set vf [::soslice::xcheck::mean_between $ts $vs $th $te]
    if {$vf <= $vmin} { return 0 }
    foreach t $ts v $vs {
        if {$t >= $th && $t <= $te && abs($v - $vf) > abs($band * $vf)} { return 0 }
    }
    return 1
}

# decode: |mean of column K over {B0 B1} - mean over {A0 A1}| (two held levels of one run: e.g. the
# output at two supply plateaus, a line sensitivity). The times are expressions (tval).
proc ::soslice::decode::xlevels {run k a b} {
    set w [::soslice::xcheck::wave $run]
    set ts [lindex $w 0]
    set vs [::soslice::xcheck::col $w $k]
    lassign [lmap e $a { ::soslice::xcheck::tval $run $ts $e }] a0 a1
    lassign [lmap e $b { ::soslice::xcheck::tval $run $ts $e }] b0 b1
    return [expr {abs([::soslice::xcheck::mean_between $ts $vs $b0 $b1] - [::soslice::xcheck::mean_between $ts $vs $a0 $a1])}]
}

# decode: the mean of column K over {T0 T1} (time expressions), times SCALE (e.g. -1 for a supply
# current that ngspice gives into the source: charge over time).
proc ::soslice::decode::xmean {run k t0 t1 {scale 1.0}} {
    set w [::soslice::xcheck::wave $run]
    set ts [lindex $w 0]
    set e0 [::soslice::xcheck::tval $run $ts $t0]
    set e1 [::soslice::xcheck::tval $run $ts $t1]
    return [expr {$scale * [::soslice::xcheck::mean_between $ts [::soslice::xcheck::col $w $k] $e0 $e1]}]
}

# decode: the box temperature coefficient of column K over a sweep whose first column (the wrdata
# x column) is the temperature: (max - min) / (mean of the points x (highest - lowest temperature)),
# in 1/C (whatever the sweep's direction or step).
proc ::soslice::decode::xbox {run k} {
    set w [::soslice::xcheck::wave $run]
    set ts [lindex $w 0]
    set vs [::soslice::xcheck::col $w $k]
    if {[llength $vs] < 3} { ::soslice::fail "a temperature sweep of [llength $vs] points" }
    set mean [expr {[tcl::mathop::+ {*}$vs] / double([llength $vs])}]
    set span [expr {[tcl::mathfunc::max {*}$ts] - [tcl::mathfunc::min {*}$ts]}]
    return [expr {([tcl::mathfunc::max {*}$vs] - [tcl::mathfunc::min {*}$vs]) / ($mean * $span)}]
}

# decode: a supply rejection from a transient with a sine on the supply: the amplitudes of columns
# KSUP (the supply) and KOUT (the output) at the frequency FREQ (Hz, a number or a run variable), each
# by a one-bin Fourier transform (trapezoidal integrals of v cos and v sin) over the last NPER whole
# periods of the run, each column less its mean over them; the result 20 log10(supply amplitude /
# output amplitude), in dB.
proc ::soslice::decode::xpsrr {run ksup kout freq nper} {
    set w [::soslice::xcheck::wave $run]
    set ts [lindex $w 0]
    set f [::soslice::xcheck::tval $run $ts $freq]
    set t1 [lindex $ts end]
    set t0 [expr {$t1 - $nper / $f}]
    if {$t0 < [lindex $ts 0]} { ::soslice::fail "the run is shorter than $nper periods" }
    set amps {}
    foreach k [list $ksup $kout] {
        set vs [::soslice::xcheck::col $w $k]
        # the window's mean taken out first: on unequal time steps the trapezoidal sums of cos and
        # sin over whole periods are not exactly 0, and the output's 1.2 V would leak into the bin
        # (at 100 steps a period, by far more than a 65 dB rejection leaves of the sine)
        set mean [::soslice::xcheck::mean_between $ts $vs $t0 $t1]
        set vs [lmap v $vs { expr {$v - $mean} }]
        set c 0.0; set s 0.0
        set pt ""; set pv ""
        foreach t $ts v $vs {
            if {$pt ne "" && $t > $t0 && $t > $pt} {
                set a [expr {max($pt, $t0)}]
                set va [expr {$pv + ($v - $pv) * ($a - $pt) / ($t - $pt)}]
                set wa [expr {2 * acos(-1) * $f * $a}]
                set wb [expr {2 * acos(-1) * $f * $t}]
                set c [expr {$c + 0.5 * ($va * cos($wa) + $v * cos($wb)) * ($t - $a)}]
                set s [expr {$s + 0.5 * ($va * sin($wa) + $v * sin($wb)) * ($t - $a)}]
            }
            set pt $t; set pv $v
        }
        lappend amps [expr {2.0 * hypot($c, $s) / ($t1 - $t0)}]
    }
    lassign $amps as ao
    if {$ao <= 0} { ::soslice::fail "no output at $f Hz" }
    return [expr {20.0 * log10($as / $ao)}]
}

# decode: a loop gain from two ac runs of a loop broken at one wire (the regulator's xcheck_loop
# bench): a voltage source V in series (v(R) = v(L) + V) and a current source I into the node R (the
# loop's input side). Columns (real vectors, counted from 1): 1, 2 = real and imaginary part of a =
# v(R) in the run with V = 1, I = 0; 3, 4 = real and imaginary part of b = i(V) (the current through
# the source, from R to L) in the run with V = 0, I = 1. With the network at the break as any linear
# two-port, the loop gain is T = (b - a)/(1 + a - b) (the same return ratio as Middlebrook's
# (Tv Ti - 1)/(Tv + Ti + 2), written in the two measured quantities). WHAT: {gain F} = 20 log10 |T|
# at the frequency F (Hz; interpolated in log f), ugf = the first frequency where |T| falls through 1
# (interpolated in log f against dB), pm = 180 + the phase of T there (degrees, unwrapped from the
# first frequency of the sweep, where T is taken as positive real: the phase there must lie within
# +-90 deg).
proc ::soslice::decode::xloop {run what} {
    set w [::soslice::xcheck::wave $run]
    set fs [lindex $w 0]
    set db {}; set ph {}
    set prev ""
    foreach ar [lindex $w 1] ai [lindex $w 2] br [lindex $w 3] bi [lindex $w 4] {
        # T = (b - a) / (1 + a - b)
        set nr [expr {$br - $ar}]; set ni [expr {$bi - $ai}]
        set dr [expr {1.0 + $ar - $br}]; set di [expr {$ai - $bi}]
        set d2 [expr {$dr * $dr + $di * $di}]
        if {$d2 == 0} { ::soslice::fail "xloop: 1 + a - b is zero" }
        set tr [expr {($nr * $dr + $ni * $di) / $d2}]
        set ti [expr {($ni * $dr - $nr * $di) / $d2}]
        set mag [expr {hypot($tr, $ti)}]
        if {$mag <= 0} { ::soslice::fail "xloop: |T| is zero" }
        lappend db [expr {20.0 * log10($mag)}]
        set p [expr {atan2($ti, $tr) * 180.0 / acos(-1)}]
        if {$prev eq ""} {
            if {abs($p) > 90} { ::soslice::fail "xloop: the loop gain at [lindex $fs 0] Hz is not positive (phase $p deg): not a negative-feedback loop" }
        } else {
            while {$p - $prev > 180} { set p [expr {$p - 360}] }
            while {$p - $prev < -180} { set p [expr {$p + 360}] }
        }
        lappend ph $p
        set prev $p
    }
    switch -- [lindex $what 0] {
        gain {
            set f [::soslice::bus::num [lindex $what 1]]
            set lf [lmap x $fs { expr {log10($x)} }]
            return [::soslice::decode::at_lin $lf $db [expr {log10($f)}]]
        }
        ugf - pm {
            set i 0
            foreach f $fs g $db {
                if {$i > 0 && [lindex $db $i-1] > 0 && $g <= 0} {
                    set f0 [expr {log10([lindex $fs $i-1])}]; set g0 [lindex $db $i-1]
                    set x [expr {($g0 / ($g0 - $g))}]
                    set lu [expr {$f0 + $x * (log10($f) - $f0)}]
                    if {[lindex $what 0] eq "ugf"} { return [expr {pow(10, $lu)}] }
                    set p0 [lindex $ph $i-1]
                    return [expr {180.0 + $p0 + $x * ([lindex $ph $i] - $p0)}]
                }
                incr i
            }
            ::soslice::fail "xloop: |T| does not fall through 1 in the sweep"
        }
        default { ::soslice::fail "xloop: unknown measure '$what' (gain F, ugf, pm)" }
    }
}

# decode: the largest excursion of column K away from its final value after a step: the final value
# is the mean of column K over the HOLD before TEND; DIR max gives max(column) - final, DIR min gives
# final - min(column), over the samples from T0 to TEND. T0, TEND, HOLD: time expressions (tval).
proc ::soslice::decode::xpeak {run k dir t0 tend hold} {
    set w [::soslice::xcheck::wave $run]
    set ts [lindex $w 0]
    set vs [::soslice::xcheck::col $w $k]
    set a [::soslice::xcheck::tval $run $ts $t0]
    set te [::soslice::xcheck::tval $run $ts $tend]
    set vf [::soslice::xcheck::mean_between $ts $vs [expr {$te - [::soslice::xcheck::tval $run $ts $hold]}] $te]
    set sel [lmap t $ts v $vs { expr {$t >= $a && $t <= $te ? $v : [continue]} }]
    if {![llength $sel]} { ::soslice::fail "xpeak: no sample between $a and $te" }
    switch -- $dir {
        max { return [expr {[tcl::mathfunc::max {*}$sel] - $vf}] }
        min { return [expr {$vf - [tcl::mathfunc::min {*}$sel]}] }
        default { ::soslice::fail "xpeak: DIR is max or min" }
    }
}
