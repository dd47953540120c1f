# gates.test -- every gate has a case just past its limit that must fail (issue 15).
# 1. Each row of the table, each side it has (min, max), each block CI checks and each level: the
#    block's stored results (build/<block>/<level>/results-short.tsv, written by blocks.test) are
#    judged again (check -reuse, no simulation) with that limit moved just past the measured worst
#    figure (FAIL on that row) and just inside it (no figure of the row fails on that side).
#    "Just": by 1 % of the row's span (max - min; a one-sided or zero-span row: 1 % of the larger of
#    its limit's magnitude and one unit).
# 2. The PRBS decoder: one flipped bit of Rdata, one of Ridle; lp_idle: one wrong output.
# The sign-off gates (DRC, LVS, PEX) are in signoff-gates.test.
source [file join [file dirname [info script]] common.tcl]

# the past-limit delta of a row (in its unit)
proc gate_delta {row} {
    set lo [dict get $row min]
    set hi [dict get $row max]
    if {$lo ne "-" && $hi ne "-" && $hi > $lo} { return [expr {0.01 * ($hi - $lo)}] }
    set l [expr {$hi ne "-" ? $hi : $lo}]
    return [expr {0.01 * max(abs($l), 1.0)}]
}

# The row with one side's limit set to $lim and the other side removed (each side judged alone).
proc side_row {row side lim} {
    set r $row
    dict set r min "-"
    dict set r max "-"
    dict set r $side $lim
    return $r
}

set ::ci_blocks {}
foreach line [split [::soslice::readfile [file join $::repo tests cases blocks-in-ci.txt]] \n] {
    regsub {#.*$} $line {} line
    lappend ::ci_blocks {*}$line
}

test gates-rows-cli {check -reuse with a table moved just past one row's worst figure fails on that row (command line)} -body {
    # the command line path, once: comp_a's hysteresis (min side), from the stored schematic results
    set res [file join $::repo build comp_a sch results-short.tsv]
    if {![file readable $res]} { return "no stored results $res (blocks.test runs first)" }
    set rows [::soslice::spec::load]
    set decl [::soslice::block::load comp_a]
    set runs [::soslice::sim::reuse [::soslice::sim::plan $decl sch short] $res]
    lassign [::soslice::check::run $decl $runs $rows sch] - - - table
    set vals [lmap e $table { expr {[lindex $e 0] eq "hysteresis" && [lindex $e 3] in {PASS FAIL} ? [lindex $e 2] : [continue]} }]
    # the measured worst on the min side: the least figure (check::extreme, tests/worst.test)
    set worst [::soslice::check::extreme min $vals]
    set d [tmpdir gates-cli]
    set t [::soslice::readfile [file join $::repo spec spec-table.tsv]]
    set out {}
    foreach lim [list [expr {$worst + [gate_delta [dict get $rows hysteresis]]}] [expr {$worst - [gate_delta [dict get $rows hysteresis]]}]] {
        ::soslice::writefile $d/t.tsv [regsub -line {^(hysteresis\t[^\t]*\t[^\t]*\t[^\t]*\t)[^\t]*} $t "\\1[format %.6g $lim]"]
        lassign [flowrun check comp_a -grid short -reuse 1 -spec $d/t.tsv] rc o
        lappend out $rc [llength [lsearch -all -regexp [split $o \n] {^hysteresis .* FAIL$}]]
    }
    set caught [expr {[lindex $out 0] == 1 && [lindex $out 1] >= 1 && [lindex $out 3] == 0}]
    gate_record row-cli-comp_a-hysteresis-min $caught "past: exit [lindex $out 0], [lindex $out 1] FAIL lines; inside: [lindex $out 3] FAIL lines"
    set caught
} -result 1

foreach block $::ci_blocks {
    # a block with no figure of its own (bias) has no row to move
    if {![regexp -line {^\s*figure } [::soslice::readfile [file join $::repo blocks $block block.tcl]]]} continue
    foreach level {sch pex} {
        test gates-rows-$block-$level "$block $level: every row and side fails just past its measured worst figure and passes just inside" -body {
            set res [file join $::repo build $block $level results-short.tsv]
            if {![file readable $res]} { return "no stored results $res (blocks.test runs first)" }
            set rows [::soslice::spec::load]
            set decl [::soslice::block::load $block]
            set runs [::soslice::sim::reuse [::soslice::sim::plan $decl $level short] $res]
            lassign [::soslice::check::run $decl $runs $rows $level] - - - table
            set byrow [dict create]
            foreach e $table {
                lassign $e id cond v verdict
                if {$verdict in {PASS FAIL}} { dict lappend byrow $id $v }
            }
            set bad {}
            set n 0
            dict for {id vals} $byrow {
                set row [dict get $rows $id]
                set d [gate_delta $row]
                foreach side {min max} {
                    if {[dict get $row $side] eq "-"} continue
                    # the measured worst on this side: the least figure of a min side, the greatest of a
                    # max side (check::extreme, held on unequal inputs in both orders by tests/worst.test)
                    set worst [::soslice::check::extreme $side $vals]
                    # past: a min limit above the lowest figure, a max limit below the highest
                    set sign [expr {$side eq "min" ? 1 : -1}]
                    set verdicts {}
                    # the checker itself judges the row's figures (only those: the PRBS decoder
                    # reads every waveform again) against the moved limit
                    set d1 $decl
                    dict set d1 figures [lmap f [dict get $decl figures] { expr {[dict get $f row] eq $id ? $f : [continue]} }]
                    foreach {case lim} [list past [expr {$worst + $sign * $d}] inside [expr {$worst - $sign * $d}]] {
                        set r2 $rows
                        dict set r2 $id [side_row $row $side $lim]
                        lassign [::soslice::check::run $d1 $runs $r2 $level] - nfail - t2
                        set f [llength [lmap e $t2 { expr {[lindex $e 0] eq $id && [lindex $e 3] eq "FAIL" ? 1 : [continue]} }]]
                        lappend verdicts $f
                    }
                    lassign $verdicts fpast finside
                    set caught [expr {$fpast > 0 && $finside == 0}]
                    incr n
                    gate_record row-$block-$level-$id-$side $caught "worst [format %.4g $worst]; $side past [format %.4g [expr {$worst + $sign * $d}]]: $fpast FAIL; inside [format %.4g [expr {$worst - $sign * $d}]]: $finside FAIL"
                    if {!$caught} { lappend bad "$id/$side (past $fpast, inside $finside)" }
                }
            }
            # every row the block declares at this level is measured (a row with no value has no case)
            set declared [lsort -unique [lmap f [dict get $decl figures] { dict get $f row }]]
            set unmeasured [lmap id $declared { expr {[dict exists $byrow $id] ? [continue] : $id} }]
            puts "$block $level: $n row sides proven; rows with no value at this level (in the unmet list): [expr {[llength $unmeasured] ? $unmeasured : "none"}]"
            set bad
        } -result {}
    }
}

# ---- the PRBS decoder: one flipped bit of Rdata or of Ridle is one error; the clean waveform none
# ideal receiver outputs as wrdata columns (t rdata t ridle), delayed by 12 ns; bit FLIP of output COL
# (rdata or ridle) inverted over the whole bit
proc synth_rx {d syms tbit {col ""} {flip -1}} {
    set lines {}
    set k 0
    foreach s $syms {
        for {set j 0} {$j < 10} {incr j} {
            set t [expr {($k + $j/10.0) * $tbit + 12e-9}]
            set rd [expr {$s eq "0" ? 0 : 1}]
            set ri [expr {$s in {I L}}]
            if {$k == $flip && $col eq "rdata"} { set rd [expr {!$rd}] }
            if {$k == $flip && $col eq "ridle"} { set ri [expr {!$ri}] }
            lappend lines "$t [expr {3.3*$rd}] $t [expr {3.3*$ri}]"
        }
        incr k
    }
    ::soslice::writefile $d/w.data [join $lines \n]
}

foreach col {rdata ridle} {
    test gates-prbs-$col "the PRBS decoder counts one error for one flipped bit of [string totitle $col], none on the clean waveform" -body {
        set d [tmpdir gates-prbs-$col]
        set pat tests/cases/prbs7_burst.pat
        set syms [::soslice::bus::read_pattern $pat]
        set run [dict create vdd 3.3 data $d/w.data vars [dict create PATTERN $pat RATE 40]]
        # a data bit well inside a data segment (past the activity reaction excuse) and an idle
        # bit well inside an idle segment: find one of each kind past 600 ns into its segment
        set tbit 25e-9
        set pick {}
        set k 0; set st 0; set prev ""
        foreach s $syms {
            set kind [expr {$s in {0 1} ? "d" : "i"}]
            if {$kind ne $prev} { set st $k; set prev $kind }
            if {$kind eq "d" && ($k - $st) * $tbit > 600e-9 && ![dict exists $pick d]} { dict set pick d $k }
            if {$kind eq "i" && ($k - $st) * $tbit > 600e-9 && ![dict exists $pick i]} { dict set pick i $k }
            incr k
        }
        synth_rx $d $syms $tbit
        set clean [::soslice::decode::prbs $run]
        set flips {}
        foreach kind {d i} {
            synth_rx $d $syms $tbit $col [dict get $pick $kind]
            lappend flips [::soslice::decode::prbs $run]
        }
        set caught [expr {$clean == 0 && [lindex $flips 0] == 1 && [lindex $flips 1] == 1}]
        gate_record prbs-$col $caught "clean $clean errors; one flipped $col bit in data: [lindex $flips 0], in idle: [lindex $flips 1]"
        list $clean $flips
    } -result {0 {1 1}}
}

# ---- lp_idle: the slice's low-power-idle bench on a stand-in DUT (ideal outputs after the bus drops to
# 0 V at 0.6 us): both outputs right passes; one output wrong (Rdata or Ridle stays low) fails
proc lp_standin {tag rdata_end ridle_end} {
    set sroot [file join [tmpdir gates-lp-$tag] blocks]
    file mkdir $sroot
    foreach d [glob -directory [file join $::repo blocks] -type d *] { file copy -force $d $sroot }
    set inc "* stand-in DUT (tests/gates.test): ideal outputs, Data_0 until the bus drops, then Idle_LP\n"
    append inc "vrd rdata 0 pwl(0 0 1.0u 0 1.02u [expr {3.3 * $rdata_end}])\n"
    append inc "vri ridle 0 pwl(0 0 1.0u 0 1.02u [expr {3.3 * $ridle_end}])\n"
    ::soslice::writefile [file join $sroot slice benches dut_sch_a.inc] $inc
    lassign [flowrun check slice -blockdir [file join $sroot slice] -grid typ -only lp] rc out
    return [list $rc [llength [lsearch -all -regexp [split $out \n] {^lp_idle .* FAIL$}]]]
}

test gates-lp_idle "lp_idle: passes with both outputs right, fails on one wrong output (Rdata, then Ridle)" -body {
    set ok [lp_standin ok 1 1]
    set rd [lp_standin rdata 0 1]
    set ri [lp_standin ridle 1 0]
    set inside [expr {$ok eq {0 0}}]
    gate_record lp_idle-rdata [expr {$inside && $rd eq {1 1}}] "both right: exit [lindex $ok 0]; Rdata low: exit [lindex $rd 0], [lindex $rd 1] FAIL"
    gate_record lp_idle-ridle [expr {$inside && $ri eq {1 1}}] "both right: exit [lindex $ok 0]; Ridle low: exit [lindex $ri 0], [lindex $ri 1] FAIL"
    list $ok $rd $ri
} -result {{0 0} {1 1} {1 1}}

# ---- the reaction bench on a stand-in DUT (ideal outputs: Rdata follows the sign of uBus while Ridle
# is low): Ridle falling 0.3 us after the activity starts (0.6 us) and rising 0.3 us after it ends
# passes; Ridle stuck high (a slice that never flags activity, as the extracted slice did at ss/hrhc
# before comp_a's tail was doubled) must give t_act_react_40 as a FAIL with its lower bound, not an
# unmeasured figure
proc react_standin {tag ridle} {
    set sroot [file join [tmpdir gates-react-$tag] blocks]
    file mkdir $sroot
    foreach d [glob -directory [file join $::repo blocks] -type d *] { file copy -force $d $sroot }
    set inc "* stand-in DUT (tests/gates.test): ideal outputs\n$ridle\n"
    append inc "brd rdata 0 v = v(ridle) > 1.65 ? 3.3 : (v(bp) > v(bm) ? 3.3 : 0)\n"
    ::soslice::writefile [file join $sroot slice benches dut_sch_a.inc] $inc
    lassign [flowrun check slice -blockdir [file join $sroot slice] -grid typ -only react40] rc out
    set l [split $out \n]
    return [list $rc [llength [lsearch -all -regexp $l {^t_act_react_40 .* FAIL$}]] [llength [lsearch -all -regexp $l {^t_act_react_40 .*UNMEASURED}]]]
}

test gates-react-no-activity "react bench: a slice that never flags activity fails t_act_react_40 (a lower bound), not unmeasured" -body {
    set ok [react_standin ok "vri ridle 0 pwl(0 3.3 0.9u 3.3 0.91u 0 1.9u 0 1.91u 3.3)"]
    set stuck [react_standin stuck "vri ridle 0 3.3"]
    gate_record react-no-activity [expr {$ok eq {0 0 0} && [lindex $stuck 0] == 1 && [lindex $stuck 1] > 0 && [lindex $stuck 2] == 0}] \
        "Ridle at 0.3 us: exit [lindex $ok 0]; Ridle stuck high: exit [lindex $stuck 0], [lindex $stuck 1] t_act FAIL, [lindex $stuck 2] unmeasured"
    list $ok [lindex $stuck 0] [expr {[lindex $stuck 1] > 0}] [lindex $stuck 2]
} -result {{0 0 0} 1 1 0}

