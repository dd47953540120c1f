#!/usr/bin/env tclsh
# pexmerge.tcl -- build an R+C netlist from magic's R extraction and its C-only extraction.
#
#   tclsh pexmerge.tcl RC.spice C.spice RESEXT OUT.spice ?-gnd NODE? ?-lumped?
#
# RC.spice : ext2spice output with "ext2spice extresist on" (devices + R networks; its
#            capacitors are wrong, see FINDINGS.md, and are all dropped here)
# C.spice  : ext2spice output of the same flat cell without extresist (extract all;
#            ext2spice cthresh 0): the reference ground and coupling capacitors per net
# RESEXT   : the <cell>.res.ext written by extresist (rnode lines give each subnode's
#            location and magic's own area weight; only used as distribution weights)
# OUT      : RC.spice with every capacitor replaced by the C.spice capacitors, attached
#            to the R-network subnodes:
#   * ground C of net N (C.spice caps N - GND) is split over N's subnodes in proportion
#     to their rnode weights (negative rnode values, a magic area-sign artefact, count 0);
#   * a coupling C between nets A and B (summed over all C.spice caps A - B) is split
#     over the subnodes of the net with fewer weighted subnodes, in proportion to their
#     weights, and each piece goes to the geometrically nearest subnode of the other net;
#     pieces landing on the same subnode pair are summed: each coupling stays one or a
#     few capacitors between the two nets, never a capacitor to ground;
#   * a net without weights (not resistance-extracted, or all rnode weights <= 0) gets its
#     C at one anchor node: the net's own name if it is in RC.spice (port / label), else
#     its first subnode in sorted order; -lumped forces this for every net.
# Per net the totals (ground, coupling, each pair) equal C.spice exactly (to print rounding).
# Subnode names map to nets as in pexcmp.tcl (<base>.n<k>, .t<k>, .r<k>; base = net name
# without a trailing # or !).  GND defaults as in pexcmp.tcl (VSUBS, vss, ... present).

source [file join [file dirname [file normalize [info script]]] pexcmp.tcl]

namespace eval pexmerge {}

# nodes used by the elements of a netlist text (continuations joined); returns a dict
proc pexmerge::netlist_nodes {txt} {
    set nodes [dict create]
    foreach line [split [regsub -all {\n\+} $txt " "] \n] {
        set line [string trim $line]
        if {$line eq "" || [string match {\**} $line]} continue
        set t [regexp -all -inline {\S+} $line]
        switch -regexp -- [string tolower [lindex $t 0]] {
            {^\.subckt} { set ns [lrange $t 2 end] }
            {^[rcl]}    { set ns [lrange $t 1 2] }
            {^x} {
                # X name n1 n2 ... model p=v ...
                set i [lsearch -regexp $t {=}]
                if {$i < 0} { set i [llength $t] }
                set ns [lrange $t 1 [expr {$i - 2}]]
            }
            {^[mqdj]} {
                set i [lsearch -regexp $t {=}]
                if {$i < 0} { set i [llength $t] }
                set ns [lrange $t 1 [expr {$i - 2}]]
            }
            default { set ns {} }
        }
        foreach n $ns { if {![string match *=* $n]} { dict set nodes $n 1 } }
    }
    return $nodes
}

# rnode weights and locations from a .res.ext: dict name -> {weight x y}
proc pexmerge::read_resext {file} {
    set r [dict create]
    set h [open $file r]
    while {[gets $h line] >= 0} {
        if {![regexp {^rnode\s+"([^"]+)"\s+\S+\s+(\S+)\s+(-?\d+)\s+(-?\d+)} $line -> n c x y]} continue
        if {[dict exists $r $n]} {
            lassign [dict get $r $n] w0 x y
            dict set r $n [list [expr {$w0 + $c}] $x $y]
        } else {
            dict set r $n [list [expr {double($c)}] $x $y]
        }
    }
    close $h
    return $r
}

# subnode of net `net` nearest (rnode locations) to node n; the net's anchor when unknown
proc pexmerge::nearest {n net rn sub anchor} {
    set best [dict get $anchor $net]
    if {![dict exists $rn $n] || ![dict exists $sub $net]} { return $best }
    lassign [dict get $rn $n] - x y
    set bd Inf
    foreach m [dict get $sub $net] {
        if {![dict exists $rn $m]} continue
        lassign [dict get $rn $m] - mx my
        set d [expr {hypot(double($mx - $x), double($my - $y))}]
        if {$d < $bd} { set bd $d; set best $m }
    }
    return $best
}

# the node a net's capacitance goes to when it is not spread over its subnodes NS: the net's own name
# when it is one of them (a port or label), else its first subnode in sorted order; the net's name
# when it has none
proc pexmerge::anchor {net ns} {
    if {$net in $ns} { return $net }
    if {[llength $ns]} { return [lindex [lsort $ns] 0] }
    return $net
}

# a coupling capacitor between nets A and B is split over the net with fewer weighted subnodes (WSUB:
# net -> {node weight ...}), each piece going to the nearest subnode of the other: {split other}
# (A when both have as many)
proc pexmerge::split_side {wsub a b} {
    if {[llength [dict get $wsub $b]] < [llength [dict get $wsub $a]]} { return [list $b $a] }
    return [list $a $b]
}

# main entry: returns a summary string
proc pexmerge::merge {rcfile cfile resext outfile {gnd ""} {lumped 0}} {
    set h [open $rcfile r]; set rctxt [read $h]; close $h
    set ccaps [pexcmp::read_caps $cfile]
    set nets [dict create]
    foreach c $ccaps { foreach n [lrange $c 0 1] { dict set nets $n 1 } }
    if {$gnd eq ""} {
        foreach g {VSUBS vss VSS vgnd VGND gnd GND 0} { if {[dict exists $nets $g]} { set gnd $g; break } }
    }
    if {$gnd eq ""} { error "pexmerge: no ground node found in $cfile, give -gnd" }
    set rn [expr {$resext ne "" && [file exists $resext] ? [read_resext $resext] : [dict create]}]

    # subnodes of each net in the RC netlist
    set sub [dict create]
    dict for {n -} [netlist_nodes $rctxt] {
        if {$n eq $gnd} continue
        set net [pexcmp::node_net $n $nets]
        if {$net ne ""} { dict lappend sub $net $n }
    }
    # per net: weighted subnodes {node weight} and anchor
    set wsub [dict create]; set anchor [dict create]
    set ndist 0; set nanch 0; set absent {}
    dict for {net -} $nets {
        if {$net eq $gnd} continue
        set ns [expr {[dict exists $sub $net] ? [lsort [dict get $sub $net]] : {}}]
        set a [anchor $net $ns]
        if {![llength $ns]} { lappend absent $net }
        dict set anchor $net $a
        set wl {}; set wsum 0.0
        if {!$lumped} {
            foreach n $ns {
                if {[dict exists $rn $n]} {
                    set w [lindex [dict get $rn $n] 0]
                    if {$w > 0} { lappend wl $n $w; set wsum [expr {$wsum + $w}] }
                }
            }
        }
        if {$wsum <= 0} { set wl [list $a 1.0]; set wsum 1.0; incr nanch } else { incr ndist }
        set norm {}
        foreach {n w} $wl { lappend norm $n [expr {$w / $wsum}] }
        dict set wsub $net $norm
    }

    # sum C.spice caps per net (ground) and per pair (coupling)
    set g [dict create]; set p [dict create]
    foreach c $ccaps {
        lassign $c a b f
        if {$a eq $b} continue
        if {$a eq $gnd || $b eq $gnd} {
            set n [expr {$a eq $gnd ? $b : $a}]
            dict set g $n [expr {([dict exists $g $n] ? [dict get $g $n] : 0.0) + $f}]
        } else {
            set k [lsort [list $a $b]]
            dict set p $k [expr {([dict exists $p $k] ? [dict get $p $k] : 0.0) + $f}]
        }
    }
    # new capacitors: dict {n1 n2} -> farads
    set out [dict create]
    dict for {n f} $g {
        foreach {s w} [dict get $wsub $n] {
            set k [list $s $gnd]
            dict set out $k [expr {([dict exists $out $k] ? [dict get $out $k] : 0.0) + $f * $w}]
        }
    }
    dict for {k f} $p {
        lassign $k a b
        # split over the net with fewer weighted subnodes
        lassign [split_side $wsub $a $b] a b
        foreach {s w} [dict get $wsub $a] {
            set t [nearest $s $b $rn $sub $anchor]
            set kk [lsort [list $s $t]]
            dict set out $kk [expr {([dict exists $out $kk] ? [dict get $out $kk] : 0.0) + $f * $w}]
        }
    }

    # write: RC netlist without its capacitors, new capacitors before the (last) .ends
    set lines [split $rctxt \n]
    set keep {}; set dropping 0; set ndrop 0
    foreach line $lines {
        if {[regexp -nocase {^\s*c\S*\s} $line]} { set dropping 1; incr ndrop; continue }
        if {$dropping && [string match +* $line]} continue
        set dropping 0
        lappend keep $line
    }
    set capl {}
    set i 0
    dict for {k f} $out {
        if {$f == 0} continue
        lassign $k a b
        lappend capl [format "C%d %s %s %.6gf" $i $a $b [expr {$f * 1e15}]]
        incr i
    }
    set e [lsearch -all -regexp $keep {^\s*\.ends}]
    if {![llength $e]} { error "pexmerge: no .ends in $rcfile" }
    set e [lindex $e end]
    set hdr "* pexmerge: capacitors of [file tail $cfile] on the R network of [file tail $rcfile] (weights [file tail $resext]); $ndrop magic R+C capacitors dropped"
    set res [linsert $keep $e {*}$capl]
    set res [linsert $res 0 $hdr]
    set h [open $outfile w]; puts -nonewline $h [join $res \n]; close $h
    set msg "pexmerge: $outfile: dropped $ndrop capacitors, wrote $i (gnd $gnd, [dict size $g] ground nets, [dict size $p] coupling pairs; nets distributed $ndist, at one node $nanch"
    if {[llength $absent]} { append msg "; WARNING nets with capacitors but no node in [file tail $rcfile]: $absent" }
    return "$msg)"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 4} {
        puts stderr "usage: tclsh pexmerge.tcl RC.spice C.spice RESEXT OUT.spice ?-gnd NODE? ?-lumped?"
        exit 2
    }
    lassign $argv rc c re o
    set gnd ""; set lumped 0
    set rest [lrange $argv 4 end]
    while {[llength $rest]} {
        set rest [lassign $rest k]
        switch -- $k {
            -gnd    { set rest [lassign $rest gnd] }
            -lumped { set lumped 1 }
            default { puts stderr "pexmerge: unknown option $k"; exit 2 }
        }
    }
    puts [pexmerge::merge $rc $c $re $o $gnd $lumped]
}
