# views.tcl -- the committed views (LEFs, layout pictures, datasheets and their plots, the slice
# model's parameters, the comparison report) against the ones the flow makes now (issue 33).
# Plain Tcl, no other file of the flow needed (the sign-off driver sources it too).
#
# Every generator makes its view under build/ first. Then, by default (CI, the tests), the committed
# file is only compared with it: a difference is a FAIL that names the file and the first differing
# line (a table row: the row and the cells that differ). Only an explicit update (-update 1; the main
# job `make`, `make views`) writes the committed file, and only when it differs.
#
#   ::soslice::views::difference COMMITTED MADE ?MASK?   "" when equal, else what differs (one line)
#   ::soslice::views::settle COMMITTED MADE UPDATE ?MASK? {same|updated|FAIL LINE}, LINE 'VIEW <file>: ...'
# MASK: a command prefix applied to both texts before they are compared (a part CI cannot remake).
namespace eval ::soslice::views {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

proc ::soslice::views::rel {path} {
    variable root
    set p [file normalize $path]
    if {[string first $root/ $p] == 0} { return [string range $p [string length $root/] end] }
    return $p
}

proc ::soslice::views::slurp {path binary} {
    set h [open $path r]
    if {$binary} { fconfigure $h -translation binary }
    set t [read $h]
    close $h
    return $t
}

proc ::soslice::views::binary_file {path} {
    expr {[string tolower [file extension $path]] in {.png .gds .gz}}
}

proc ::soslice::views::clip {s} {
    set s [string trim $s]
    expr {[string length $s] > 140 ? "[string range $s 0 136]..." : $s}
}

# The cells of a markdown table row ('| a | b \| c | d |'), escaped bars kept inside their cell.
proc ::soslice::views::cells {line} {
    set l [string map {\\| \x01} [string trim $line]]
    set l [string trim $l |]
    return [lmap c [split $l |] { string trim [string map {\x01 \\|} $c] }]
}

# What differs between two lines: a table row by its cells, named by its first cell; other lines
# shown from the first character that differs.
proc ::soslice::views::linediff {a b} {
    if {[string match |* [string trim $a]] && [string match |* [string trim $b]]} {
        set ca [cells $a]; set cb [cells $b]
        if {[llength $ca] == [llength $cb]} {
            set d {}
            for {set i 0} {$i < [llength $ca]} {incr i} {
                if {[lindex $ca $i] ne [lindex $cb $i]} {
                    lappend d "cell [expr {$i + 1}]: committed '[clip [lindex $ca $i]]', made now '[clip [lindex $cb $i]]'"
                }
            }
            return "row '[clip [lindex $ca 0]]', [join [lrange $d 0 2] {; }][expr {[llength $d] > 3 ? " (and [expr {[llength $d] - 3}] more cells)" : ""}]"
        }
    }
    set n [string length $a]
    for {set i 0} {$i < $n && [string index $a $i] eq [string index $b $i]} {incr i} {}
    set from [expr {max(0, $i - 40)}]
    set pre [expr {$from > 0 ? "..." : ""}]
    return "committed '$pre[clip [string range $a $from end]]', made now '$pre[clip [string range $b $from end]]'"
}

# The extracted figures of a view left out of a comparison (issue 33): Magic 8.3.629's R extraction
# is not repeatable from run to run (node order, and on some nets the resistor network), so two runs
# of the same sources give extracted figures that differ in their last printed digits (measured
# between two clean-clone CI runs: comp_c's extracted offset_mean -0.1101 and -0.09817 mV, the
# slice's extracted tpd_rise_10 10.51 and 10.52 ns). In every markdown table, a column whose header
# names the extracted level ('pex', 'extracted'), and the 'at' / 'at max' / 'margin' columns that
# follow it, are masked; every other cell and line is compared as printed.
proc ::soslice::views::mask_extracted {text} {
    set out {}
    set cols {}
    foreach line [split $text \n] {
        if {![string match |* [string trim $line]]} { set cols {}; lappend out $line; continue }
        set c [cells $line]
        if {![llength $cols]} {
            # a table's header row: which columns are extracted
            set m 0
            foreach h $c {
                if {[regexp -nocase {pex|extracted} $h]} { set m 1 } elseif {$h ni {at {at max} margin}} { set m 0 }
                lappend cols $m
            }
            lappend out $line
            continue
        }
        if {[llength $c] == [llength $cols]} {
            set c [lmap x $c m $cols { expr {$m && $x ne "-" ? "(extracted)" : $x} }]
            set line "| [join $c { | }] |"
        }
        lappend out $line
    }
    return [join $out \n]
}

# slice_params.vh is made from the extracted runs: its values left out here (tests/views.test holds
# each to 0.1 % of the one made now), its names and every other line compared.
proc ::soslice::views::mask_params {text} {
    regsub -all -line {^(parameter real \S+\s*=\s*)[-+0-9.eE]+;} $text {\1~;}
}

proc ::soslice::views::difference {committed made {mask ""}} {
    if {![file exists $made]} { return "the flow made no [rel $made]" }
    if {![file exists $committed]} { return "not committed (the flow makes [rel $made])" }
    set bin [binary_file $made]
    set a [slurp $committed $bin]
    set b [slurp $made $bin]
    if {$mask ne ""} { set a [{*}$mask $a]; set b [{*}$mask $b] }
    if {$a eq $b} { return "" }
    if {$bin} { return "the bytes differ ([string length $a] committed, [string length $b] made now by [rel $made])" }
    set la [split $a \n]; set lb [split $b \n]
    set first -1
    for {set i 0} {$i < max([llength $la], [llength $lb])} {incr i} {
        if {[lindex $la $i] ne [lindex $lb $i]} { set first $i; break }
    }
    set what "line [expr {$first + 1}]: [linediff [lindex $la $first] [lindex $lb $first]]"
    # how much differs in all: the lines of each that the other does not hold
    set ca [dict create]; set cb [dict create]
    foreach l $la { dict incr ca $l }
    foreach l $lb { dict incr cb $l }
    set ka 0; set kb 0
    dict for {l n} $ca { incr ka [expr {max(0, $n - ([dict exists $cb $l] ? [dict get $cb $l] : 0))}] }
    dict for {l n} $cb { incr kb [expr {max(0, $n - ([dict exists $ca $l] ? [dict get $ca $l] : 0))}] }
    append what " (in all $ka committed lines not made now, $kb made lines not committed)"
    return $what
}

# Compare (UPDATE 0) or write (UPDATE 1) the committed view from the one made now.
proc ::soslice::views::settle {committed made update {mask ""}} {
    set d [difference $committed $made $mask]
    set name [rel $committed]
    if {$d eq ""} { return [list same "VIEW $name: same as the one the flow makes now"] }
    if {![file exists $made]} { return [list FAIL "VIEW $name: FAIL: $d"] }
    if {$update} {
        if {$mask ne "" && [file exists $committed]} {
            # a masked part of the view was not remade by this run: the committed file is kept
            return [list FAIL "VIEW $name: FAIL: not written, this run did not make all of it: $d"]
        }
        file mkdir [file dirname $committed]
        file copy -force $made $committed
        return [list updated "VIEW $name: updated from [rel $made] (was: $d)"]
    }
    return [list FAIL "VIEW $name: FAIL: differs from the one the flow makes now: $d; `make views` writes it"]
}
