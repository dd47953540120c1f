# views.tcl -- the committed views (LEFs, layout pictures, datasheets and their plots, the slice
# model's parameters, the comparison report) against the ones the flow makes now (issue 33).
# Plain Tcl, no other file of the flow needed (the sign-off driver sources it too).
#
# Every generator makes its view under build/ first. Then, by default (CI, the tests), the committed
# file is only compared with it: a difference is a FAIL that names the file and the first differing
# line (a table row: the row and the cells that differ). Only an explicit update (-update 1; the main
# job `make`, `make views`) writes the committed file, and only when it differs.
#
#   ::soslice::views::difference COMMITTED MADE ?MASK? ?EXACT?  "" when equal, else what differs (one line)
#   ::soslice::views::settle COMMITTED MADE UPDATE ?MASK? {same|updated|FAIL LINE}, LINE 'VIEW <file>: ...'
# MASK: a command prefix applied to both texts before they are compared (a part CI cannot remake).
#
# What 'equal' means (a comparison; an update writes whenever a byte differs): a LEF, a layout
# picture, slice_params.vh's names and every other text line exactly. The simulated figures of a
# markdown table (datasheets, the comparison report) within a tolerance, and a plot of simulated
# waveforms by its size only, because the same sources simulate differently on another CPU: glibc picks
# its exp/log routines by the CPU (FMA/AVX2 or not), and a transient's time steps, a Monte Carlo
# sample's trip point, a worst case between two nearly equal corners move with them (measured in
# session 11 with GLIBC_TUNABLES=glibc.cpu.hwcaps=-AVX2,-FMA,-AVX512F on the schematic short grid of
# every CI block: most figures equal to the last digit; comp_c's offset_3sigma 11.81 -> 11.87 mV,
# 7 of its 30 samples moved by up to 0.8 mV; the slice's tpd_rise_40 5.013 -> 5.03 ns and
# tpd_mismatch_40 0.335 -> 0.321 ns with another worst corner; all four slice plots differ in bytes).
# (CI's own run of ef8daed failed one test that its log's tail did not name, where a clean clone of the
# same sources passed all 270 here: this is the one cause found that differs between the machines.)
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

# The extracted figures are compared as the schematic ones are (issue 39; issue 33 had left them out):
# Magic 8.3.629's R extraction is not repeatable in its element order (two extractions of the same
# layout made here differ in element order and in the 6th digit of 8 of 5972 raw resistor values; the
# extracted netlists are equal element for element), and the figures it gives moved by 0.1 % between
# clean-clone CI runs (the slice's extracted tpd_rise_10 10.51 and 10.52 ns; comp_c's extracted
# offset_mean -0.1101 and -0.09817 mV, 0.1 % of its 10 mV limit): far inside the tolerance below.

# slice_params.vh is made from the extracted runs: its values left out here (tests/views.test holds
# each to 2 % of the one made now, the figures' tolerance), its names and every other line compared.
proc ::soslice::views::mask_params {text} {
    regsub -all -line {^(parameter real \S+\s*=\s*)[-+0-9.eE]+;} $text {\1~;}
}

# The tolerance of a simulated figure: 2 % of itself, or 2 % of its table row's limit (the largest
# number of the row's 'limit' cell), whichever is larger; and never below the absolute part of the
# figure's own cross-check tolerance where the datasheet passes it (a figure at the simulator's
# resolution, e.g. comp_b's differential kickback of ~2 uV, known to 1 uV by its cross-check, moved
# 0.00181 -> 0.00159 mV between two extractions of the same layout). The largest cross-CPU change measured was
# 0.5 % of a figure (a Monte Carlo 3-sigma) and 0.4 % of a limit (a delay mismatch, 0.014 ns of 4 ns);
# a figure near zero (an offset mean of -0.06 mV against +-10 mV) moves by a sample's change, which
# only the limit's scale bounds. A stale view moved by more is caught (tests/views.test views-10).
namespace eval ::soslice::views { variable share 0.02 }
proc ::soslice::views::tolerance {x scale} {
    variable share
    expr {$share * max(abs($x), abs($scale))}
}

# A text's numbers (sign, digits, fraction, exponent; '-..30' holds the number 30) and its shape with
# each number replaced by '#'.
proc ::soslice::views::numbers {text} {
    set re {[-+]?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?}
    list [regexp -all -inline -- $re $text] [regsub -all -- $re $text "#"]
}

# Two lines of the same markdown table (HEADER: its header cells) agree: every cell equal in its shape
# (its words: a verdict PASS/FAIL, 'unmeasured', a unit) and its numbers within the tolerance, at both
# levels (schematic and extracted columns alike), but the 'at' cells (the condition of a worst case,
# which flips between two nearly equal corners); a line outside a table must be equal. Returns "" or
# what differs.
proc ::soslice::views::linesame {a b header {floors {}}} {
    if {$a eq $b} { return "" }
    if {![llength $header] || ![string match |* [string trim $a]] || ![string match |* [string trim $b]]} { return [linediff $a $b] }
    set ca [cells $a]; set cb [cells $b]
    if {[llength $ca] != [llength $cb] || [llength $ca] != [llength $header]} { return [linediff $a $b] }
    set scale 0
    foreach h $header x $ca {
        if {[string tolower $h] eq "limit"} { foreach n [lindex [numbers $x] 0] { set scale [expr {max($scale, abs($n))}] } }
    }
    # the figure's own resolution: the absolute part of its cross-check's tolerance (FLOORS, by the
    # row's first cell, in the cell's unit; datasheet::floors)
    set floor [expr {[dict exists $floors [lindex $ca 0]] ? [dict get $floors [lindex $ca 0]] : 0.0}]
    set d {}
    set words 0
    foreach h $header x $ca y $cb {
        if {$x eq $y || [string tolower $h] in {at {at max}}} continue
        lassign [numbers $x] nx sx
        lassign [numbers $y] ny sy
        set ok [expr {$sx eq $sy && [llength $nx] == [llength $ny]}]
        if {!$ok} { incr words }
        if {$ok} {
            foreach p $nx q $ny {
                if {abs($p - $q) > max($floor, [tolerance [expr {max(abs($p), abs($q))}] $scale])} { set ok 0; break }
            }
        }
        if {!$ok} { lappend d "'$h': committed '[clip $x]', made now '[clip $y]'" }
    }
    if {![llength $d]} { return "" }
    set why [expr {$words ? "its words or verdict differ" : "beyond [format %g [expr {100 * $::soslice::views::share}]] % of the figure or of the row's limit[expr {$floor > 0 ? " and its cross-check's absolute tolerance $floor" : ""}]"}]
    return "row '[clip [lindex $ca 0]]', [join [lrange $d 0 2] {; }] ($why)"
}

# A plot's width and height (its PNG header), or "" when it is not a PNG.
proc ::soslice::views::png_size {path} {
    set h [open $path rb]
    set head [read $h 24]
    close $h
    if {[string range $head 0 7] ne "\x89PNG\r\n\x1a\n" || [binary scan $head @16IuIu w ht] != 2} { return "" }
    return "$w x $ht"
}

# A plot drawn from simulated waveforms (blocks/*/plots/, reports/plots/), as opposed to a layout picture.
proc ::soslice::views::plot_file {path} {
    expr {[string tolower [file extension $path]] eq ".png" && [file tail [file dirname $path]] eq "plots"}
}

proc ::soslice::views::difference {committed made {mask ""} {exact 0} {floors {}}} {
    if {![file exists $made]} { return "the flow made no [rel $made]" }
    if {![file exists $committed]} { return "not committed (the flow makes [rel $made])" }
    set bin [binary_file $made]
    if {!$exact && [plot_file $committed]} {
        set sa [png_size $committed]; set sb [png_size $made]
        if {$sa ne "" && $sa eq $sb} { return "" }
        return "the plot is not a PNG of the same size ('$sa' committed, '$sb' made now by [rel $made])"
    }
    set a [slurp $committed $bin]
    set b [slurp $made $bin]
    if {$mask ne ""} { set a [{*}$mask $a]; set b [{*}$mask $b] }
    if {$a eq $b} { return "" }
    if {$bin} { return "the bytes differ ([string length $a] committed, [string length $b] made now by [rel $made])" }
    set la [split $a \n]; set lb [split $b \n]
    set first -1
    set approx [expr {!$exact && [string tolower [file extension $committed]] eq ".md"}]
    set header {}
    for {set i 0} {$i < max([llength $la], [llength $lb])} {incr i} {
        set x [lindex $la $i]; set y [lindex $lb $i]
        if {$approx} {
            # a table's header: the row after it is '|---|...'
            if {![string match |* [string trim $x]]} { set header {} } elseif {[regexp {^\|\s*---} [string trim [lindex $la $i+1]]]} { set header [cells $x] }
            set why [linesame $x $y $header $floors]
        } else {
            set why [expr {$x eq $y ? "" : [linediff $x $y]}]
        }
        if {$why ne ""} { set first $i; break }
    }
    if {$first < 0} { return "" }
    set what "line [expr {$first + 1}]: $why"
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
proc ::soslice::views::settle {committed made update {mask ""} {floors {}}} {
    set d [difference $committed $made $mask $update $floors]
    set name [rel $committed]
    if {$d eq ""} {
        if {!$update && [plot_file $committed]} {
            return [list same "VIEW $name: same size as the one the flow makes now (a plot of simulated waveforms: its pixels move on another CPU and are not compared, views.tcl)"]
        }
        if {!$update && [string tolower [file extension $committed]] eq ".md"} {
            return [list same "VIEW $name: same as the one the flow makes now (its figures within 2 % of themselves or of their row's limit, views.tcl)"]
        }
        return [list same "VIEW $name: same as the one the flow makes now"]
    }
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
