#!/usr/bin/env tclsh
# pexcmp.tcl -- per-net capacitance comparison of two ext2spice netlists.
#
#   tclsh pexcmp.tcl REF.spice TEST.spice ?-gnd NODE? ?-min FF? ?-tol PCT? ?-pairs? ?-quiet?
#
# REF  : the C-only netlist (magic: extract all; ext2spice cthresh 0), one node per net.
# TEST : an R+C netlist (ext2spice extresist on) whose nets are split into subnodes.
#
# Mapping of TEST nodes to nets (how magic's extresist names subnodes, resis/ResPrint.c
# and ResRex.c):
#   * a net that keeps its name (a labelled net / port) appears as itself, e.g. "out";
#   * subnodes are <base>.n<k> (network nodes), <base>.t<k> (device terminals) and
#     <base>.r<k> (rare, unnamed resistor ends), where <base> is the net name with a
#     trailing '#' or '!' removed: net a_3776_1818# -> a_3776_1818.t3, a_3776_1818.n0.
#   A node maps to the REF net of the same name; else the suffix .[ntr]<k> is stripped
#   (repeatedly) and <base>, <base>#, <base>! are tried.  Unmapped nodes are reported.
#
# The ground node is the substrate node that ext2spice writes (for these flat cells
# usually the vss port; VSUBS when the substrate has no label).  Default: the first of
# VSUBS vss VSS vgnd VGND gnd GND 0 present in REF, else the node with the most
# capacitors in REF.  Override with -gnd (check the "substrate" line of the .ext).
#
# Per net (not the ground net) it prints: ground C, coupling C and total C in REF and
# TEST, and the ratio TEST/REF of the totals.  A capacitor between two subnodes of the
# same net is internal (counted separately, reported).  With -pairs it also compares
# every coupling pair (net A - net B).  Summary line "SUMMARY" at the end; exit code 0.

namespace eval pexcmp {}

# SPICE number with magnitude suffix -> value in farads ("" if not a number)
proc pexcmp::spice_value {v} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([a-z]*)$} $v -> num suf]} { return "" }
    set suf [string tolower $suf]
    foreach {k m} {meg 1e6 mil 25.4e-6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18} {
        if {[string match $k* $suf]} { return [expr {$num * $m}] }
    }
    return [expr {double($num)}]
}

# list of {node1 node2 farads} for every capacitor line of a netlist (with + continuations)
proc pexcmp::read_caps {file} {
    set h [open $file r]; set txt [read $h]; close $h
    set txt [regsub -all {\n\+} $txt " "]
    set caps {}
    foreach line [split $txt \n] {
        set line [string trim $line]
        if {![regexp -nocase {^c\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b v]} continue
        if {[string match *=* $v]} { regexp -nocase {c=(\S+)} $line -> v }
        set f [pexcmp::spice_value $v]
        # an unread line is never a pass (issue 35)
        if {$f eq ""} { error "pexcmp: cannot read the capacitor value in $file: $line" }
        lappend caps [list $a $b $f]
    }
    return $caps
}

# map a TEST node name to a REF net name (dict of REF nets); "" if no net matches
proc pexcmp::node_net {node nets} {
    set n $node
    while 1 {
        foreach cand [list $n "$n#" "$n!"] {
            if {[dict exists $nets $cand]} { return $cand }
        }
        if {![regsub {\.[ntr][0-9]+$} $n {} n]} { return "" }
    }
}

# accumulate per-net ground / coupling C, and per-pair coupling C
# returns dict: gnd(net) cpl(net) pair(a|b) internal unmapped
proc pexcmp::tally {caps gnd nets} {
    set r [dict create gnd {} cpl {} pair {} internal 0.0 unmapped {} total 0.0]
    foreach c $caps {
        lassign $c a b f
        set na [expr {$a eq $gnd ? $gnd : [pexcmp::node_net $a $nets]}]
        set nb [expr {$b eq $gnd ? $gnd : [pexcmp::node_net $b $nets]}]
        foreach {x nx} [list $a $na $b $nb] {
            if {$nx eq ""} { dict set r unmapped $x 1 }
        }
        if {$na eq "" || $nb eq ""} continue
        dict set r total [expr {[dict get $r total] + $f}]
        if {$na eq $nb} {
            dict set r internal [expr {[dict get $r internal] + $f}]
        } elseif {$na eq $gnd || $nb eq $gnd} {
            set n [expr {$na eq $gnd ? $nb : $na}]
            dict set r gnd $n [expr {([dict exists $r gnd $n] ? [dict get $r gnd $n] : 0.0) + $f}]
        } else {
            foreach n [list $na $nb] {
                dict set r cpl $n [expr {([dict exists $r cpl $n] ? [dict get $r cpl $n] : 0.0) + $f}]
            }
            set k [join [lsort [list $na $nb]] |]
            dict set r pair $k [expr {([dict exists $r pair $k] ? [dict get $r pair $k] : 0.0) + $f}]
        }
    }
    return $r
}

# sum of the values of a dict, in fF
proc pexcmp::dsum {d} { set s 0.0; dict for {k v} $d { set s [expr {$s + $v}] }; return [expr {$s * 1e15}] }

proc pexcmp::get0 {d args} { if {[dict exists $d {*}$args]} { return [dict get $d {*}$args] } ; return 0.0 }

# The substrate node of a reference netlist's capacitors RCAPS when none is given: the first usual name
# present (VSUBS vss VSS vgnd VGND gnd GND 0), else the node named in the most capacitors (the first in
# name order on a tie). tests/worst.test holds the pick in every order.
proc pexcmp::ground {rcaps} {
    set count [dict create]
    foreach c $rcaps { foreach n [lrange $c 0 1] { dict incr count $n } }
    foreach g {VSUBS vss VSS vgnd VGND gnd GND 0} { if {[dict exists $count $g]} { return $g } }
    set gnd ""; set best 0
    foreach n [lsort [dict keys $count]] { if {[dict get $count $n] > $best} { set best [dict get $count $n]; set gnd $n } }
    return $gnd
}

# The per-net gate of the pex stage: every net whose total capacitance (ground + coupling) is above
# MINFF fF in either netlist (the greater of its two totals) must be within TOL % of the reference (the
# C-only extraction). Returns a dict: nets (nets above MINFF), ok (within TOL), worst {net ref test
# ratio} (the judged net of greatest deviation from x1, either way), bad (list of {net ref test ratio},
# fF), judged (every judged net's {net ref test ratio}, in name order), unmapped (test nodes that map to
# no reference net). tests/worst.test holds both picks on unequal nets in every order.
proc pexcmp::gate {ref test gnd {minff 1.0} {tol 10.0}} {
    set rcaps [read_caps $ref]
    set tcaps [read_caps $test]
    set nets [dict create]
    foreach c $rcaps { foreach n [lrange $c 0 1] { dict set nets $n 1 } }
    set R [tally $rcaps $gnd $nets]
    set T [tally $tcaps $gnd $nets]
    set all [lsort -unique [concat [dict keys [dict get $R gnd]] [dict keys [dict get $R cpl]] \
                                   [dict keys [dict get $T gnd]] [dict keys [dict get $T cpl]]]]
    set out [dict create nets 0 ok 0 worst {} bad {} judged {} unmapped [lsort [dict keys [dict get $T unmapped]]]]
    set worstdev -1
    foreach n $all {
        if {$n eq $gnd} continue
        set rt [expr {([get0 $R gnd $n] + [get0 $R cpl $n]) * 1e15}]
        set tt [expr {([get0 $T gnd $n] + [get0 $T cpl $n]) * 1e15}]
        if {$rt <= $minff && $tt <= $minff} continue
        dict incr out nets
        set ratio [expr {$rt > 0 ? $tt / $rt : 1e9}]
        set dev [expr {abs($ratio - 1.0) * 100.0}]
        set e [list $n [format %.3f $rt] [format %.3f $tt] [format %.3f $ratio]]
        dict lappend out judged $e
        if {$dev <= $tol} { dict incr out ok } else { dict lappend out bad $e }
        # the worst is judged on the figures as printed: below their resolution the sums' rounding
        # noise (its order follows Magic's output) picked a different net from run to run (issue 33)
        set pdev [expr {[lindex $e 1] > 0 ? abs([lindex $e 2] / [lindex $e 1] - 1.0) * 100.0 : 1e9}]
        if {$pdev > $worstdev} { set worstdev $pdev; dict set out worst $e }
    }
    return $out
}

# The coupling pairs (tally's 'pair') that differ by more than TOL % of the reference, among those above
# MINFF fF in either netlist (the greater of the two): a list of {pair ref test} in fF, in name order.
proc pexcmp::pairs_bad {R T minff tol} {
    set out {}
    foreach k [lsort -unique [concat [dict keys [dict get $R pair]] [dict keys [dict get $T pair]]]] {
        set a [expr {[pexcmp::get0 $R pair $k]*1e15}]; set b [expr {[pexcmp::get0 $T pair $k]*1e15}]
        if {max($a,$b) > $minff && abs($b - $a) > $tol/100.0 * $a} { lappend out [list $k $a $b] }
    }
    return $out
}

# ------------------------------------------------------------------ main
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: tclsh pexcmp.tcl REF.spice TEST.spice ?-gnd NODE? ?-min fF? ?-tol pct? ?-pairs? ?-quiet?"
    if {[llength $argv] < 2} { puts stderr $usage; exit 2 }
    lassign $argv ref test
    set gnd ""; set minff 1.0; set tol 10.0; set pairs 0; set quiet 0
    set rest [lrange $argv 2 end]
    while {[llength $rest]} {
        set rest [lassign $rest k]
        switch -- $k {
            -gnd   { set rest [lassign $rest gnd] }
            -min   { set rest [lassign $rest minff] }
            -tol   { set rest [lassign $rest tol] }
            -pairs { set pairs 1 }
            -quiet { set quiet 1 }
            default { puts stderr $usage; exit 2 }
        }
    }
    set rcaps [pexcmp::read_caps $ref]
    set tcaps [pexcmp::read_caps $test]
    if {$gnd eq ""} { set gnd [pexcmp::ground $rcaps] }
    set nets [dict create]
    foreach c $rcaps { foreach n [lrange $c 0 1] { dict set nets $n 1 } }
    set R [pexcmp::tally $rcaps $gnd $nets]
    set T [pexcmp::tally $tcaps $gnd $nets]
    if {[dict size [dict get $T unmapped]]} {
        puts "UNMAPPED test nodes (no REF net): [lsort [dict keys [dict get $T unmapped]]]"
    }
    # the judged nets, the worst and the failing ones: the gate's own picks (one implementation)
    set g [pexcmp::gate $ref $test $gnd $minff $tol]
    set bad [lmap e [dict get $g bad] { lindex $e 0 }]
    if {!$quiet} {
        puts [format "%-22s %9s %9s %9s | %9s %9s %9s | %6s" net refGnd refCpl refTot tstGnd tstCpl tstTot ratio]
    }
    foreach e [dict get $g judged] {
        set n [lindex $e 0]
        set rg [expr {[pexcmp::get0 $R gnd $n]*1e15}]; set rc [expr {[pexcmp::get0 $R cpl $n]*1e15}]
        set tg [expr {[pexcmp::get0 $T gnd $n]*1e15}]; set tc [expr {[pexcmp::get0 $T cpl $n]*1e15}]
        set flag [expr {$n in $bad ? " <-- [format %.1f [expr {abs([lindex $e 3] - 1.0) * 100}]]%" : ""}]
        if {!$quiet || $flag ne ""} {
            puts [format "%-22s %9.3f %9.3f %9.3f | %9.3f %9.3f %9.3f | %6s%s" $n $rg $rc [expr {$rg + $rc}] $tg $tc [expr {$tg + $tc}] [lindex $e 3] $flag]
        }
    }
    lassign [dict get $g worst] worst - - wq
    set worstdev [expr {$wq eq "" ? 0.0 : abs($wq - 1.0) * 100}]
    set nbig [dict get $g nets]; set nok [dict get $g ok]
    set rG [pexcmp::dsum [dict get $R gnd]]; set tG [pexcmp::dsum [dict get $T gnd]]
    set rP [pexcmp::dsum [dict get $R pair]]; set tP [pexcmp::dsum [dict get $T pair]]
    if {$pairs} {
        set pk [lsort -unique [concat [dict keys [dict get $R pair]] [dict keys [dict get $T pair]]]]
        set pb [pexcmp::pairs_bad $R $T $minff $tol]
        set pbad [llength $pb]
        foreach e $pb { puts [format "PAIR %-40s ref %9.3f test %9.3f" {*}$e] }
        puts "PAIRS: [llength $pk] coupling pairs, $pbad above $minff fF differ by more than $tol %"
    }
    puts [format "TOTALS ground: ref %.2f test %.2f fF; coupling: ref %.2f test %.2f fF; internal (same-net) C in test %.3f fF" \
              $rG $tG $rP $tP [expr {[dict get $T internal]*1e15}]]
    puts [format "SUMMARY gnd=%s nets>%gfF=%d within%g%%=%d worst=%s (%.1f%%) bad={%s}" \
              $gnd $minff $nbig $tol $nok $worst $worstdev [join $bad " "]]
}
