# inputs.tcl -- what the checking stages of the sign-off (drc, lvs, pex) load and read (issue 35).
# Sourced by signoff.tcl; plain Tcl procs, tested alone in tests/signoff-inputs.test.
#
# A stage that checks a layout first proves that it has one. Magic reads a zero-byte or a cut .mag as
# an empty cell ("format error" and "Creating new cell", or nothing at all when the cut falls on a
# line end) and then finds 0 DRC errors in it. So:
#   1. before Magic runs, every .mag of the stage's copy must be a whole Magic file: its first line
#      'magic', its last '<< end >>' (a cut anywhere loses it) (::soinputs::mag_files);
#   2. Magic reports what it loaded (::soinputs::script, after 'load <block>'): loaded.txt holds the
#      top cell, its bounding box, its ports and every cell of the hierarchy with its number of paint
#      layers and subcells; the stage fails on a read error in Magic's own words in its log, on a cell
#      with neither paint nor subcell, on a top cell other than the block, and on ports that are not
#      exactly the netlist's pins (::soinputs::loaded);
#   3. every line of loaded.txt and of the DRC result file is parsed; any other line fails
#      (::soinputs::drc_result).
namespace eval ::soinputs {}

proc ::soinputs::slurp {f} { set h [open $f r]; set t [read $h]; close $h; return $t }

# problems of the .mag files in DIR (the top cell BLOCK's among them): {} when every one is whole
proc ::soinputs::mag_files {d block} {
    set bad {}
    if {![file exists [file join $d $block.mag]]} { lappend bad "no $block.mag" }
    foreach f [lsort [glob -nocomplain -directory $d *.mag]] {
        set n [file tail $f]
        if {[file size $f] == 0} { lappend bad "$n is empty (0 bytes)"; continue }
        set lines [lsearch -all -inline -not -regexp [split [slurp $f] \n] {^\s*$}]
        if {![string match magic* [lindex $lines 0]]} { lappend bad "$n is not a Magic file (its first line is '[string range [lindex $lines 0] 0 40]')" }
        if {[string trim [lindex $lines end]] ne "<< end >>"} { lappend bad "$n is cut short (no '<< end >>' at its end)" }
    }
    return $bad
}

# the Magic script text that reports what was loaded into loaded.txt (after 'load BLOCK'; it ends
# with BLOCK loaded again and the selection cleared)
proc ::soinputs::script {block} {
    return [string map [list @B@ $block] {
puts "LOADCHECK-LOADED"
set lcf [open loaded.txt w]
puts $lcf "top [list [cellname list self]]"
set lcu [units]
units internal
box 0 0 1um 1um
set lcS [lindex [box values] 2]
select top cell
puts $lcf "bbox [lmap v [box values] { expr {$v * 1.0 / $lcS} }]"
units {*}$lcu
set lcp {}
for {set p [port first]} {$p >= 0 && $p ne ""} {set p [port $p next]} {
    lappend lcp [port $p name]
    if {[llength $lcp] > 1000} break
}
puts $lcf "ports [list $lcp]"
# the hierarchy, cell by cell from the top (Magic reads a cell's subcells when the cell is loaded)
set lcq [list @B@]
set lcseen [dict create]
while {[llength $lcq]} {
    set lcq [lassign $lcq c]
    if {[dict exists $lcseen $c]} continue
    dict set lcseen $c 1
    load $c
    select top cell
    select area
    set lck [cellname list children $c]
    puts $lcf "cell [list $c] [llength [lindex [what -list] 0]] [llength $lck]"
    foreach k $lck { if {![dict exists $lcseen $k]} { lappend lcq $k } }
}
load @B@
select clear
close $lcf
puts "LOADCHECK-DONE"
}]
}

# Magic's own words for a file it could not read (database/DBio.c)
set ::soinputs::readerrors {contained format error|couldn't be read|Creating new cell|Unexpected end of file|Format error in|Unknown layer|Bad format version|was truncated|not found in search paths}

# {problems summary}: what Magic loaded, from its output OUT (the log up to LOADCHECK-DONE) and the
# loaded.txt it wrote in DIR, against the top cell BLOCK and the netlist's PINS
proc ::soinputs::loaded {d block pins out} {
    set bad {}
    set i [string first LOADCHECK-DONE $out]
    if {$i < 0} { return [list [list "Magic did not report what it loaded"] ""] }
    foreach line [split [string range $out 0 $i] \n] {
        if {[regexp $::soinputs::readerrors $line]} { lappend bad "Magic: [string trim $line]" }
    }
    set f [file join $d loaded.txt]
    if {![file exists $f]} { return [list [concat $bad [list "no loaded.txt"]] ""] }
    set top ""; set bbox ""; set ports ""; set cells {}; set np 0
    foreach line [split [slurp $f] \n] {
        if {[string trim $line] eq ""} continue
        if {[catch {llength $line} len]} { lappend bad "unparsed line in loaded.txt: $line"; continue }
        if {[regexp {^top \S+$} $line] && $len == 2 && $top eq ""} {
            set top [lindex $line 1]
        } elseif {[regexp {^bbox -?[0-9.]+ -?[0-9.]+ -?[0-9.]+ -?[0-9.]+$} $line] && $bbox eq ""} {
            set bbox [lrange $line 1 4]
        } elseif {[regexp {^ports } $line] && $len == 2 && !$np} {
            set ports [lindex $line 1]; set np 1
        } elseif {[regexp {^cell \S+ \d+ \d+$} $line] && $len == 4} {
            lappend cells [lrange $line 1 3]
        } else {
            lappend bad "unparsed line in loaded.txt: $line"
        }
    }
    if {$top ne $block} { lappend bad "the loaded top cell is '$top', not $block" }
    if {[llength $bbox] != 4} { lappend bad "no bounding box reported" }
    set empty {}
    set nl 0; set nsub 0
    foreach c $cells {
        lassign $c name nlay nkid
        if {$nlay == 0 && $nkid == 0} { lappend empty $name }
        if {$name eq $block} { set nl $nlay; set nsub $nkid }
    }
    if {![llength $cells]} { lappend bad "no cell loaded" }
    if {[llength $empty]} {
        lappend bad "[join [lmap c $empty { expr {$c eq $block ? "cell $c (the top) has" : "cell $c has"} }] {, }] neither paint nor subcell"
    }
    if {!$np} { lappend bad "no ports reported" }
    set miss [lmap p $pins { expr {$p in $ports ? [continue] : $p} }]
    set extra [lmap p $ports { expr {$p in $pins ? [continue] : $p} }]
    if {[llength $miss]} { lappend bad "the loaded layout has no port [join $miss {, }]" }
    if {[llength $extra]} { lappend bad "the loaded layout has ports [join $extra {, }] that are not netlist pins" }
    set sum ""
    if {[llength $bbox] == 4} {
        lassign $bbox x0 y0 x1 y1
        set sum [format "%s: %.3f x %.3f um, %d cells, the top with %d paint layers and %d subcell types, %d ports" \
                     $block [expr {$x1 - $x0}] [expr {$y1 - $y0}] [llength $cells] $nl $nsub [llength $ports]]
    }
    return [list $bad $sum]
}

# the reason of a failed load check: "the layout has no geometry: ..." or "the layout could not be read: ..."
proc ::soinputs::reason {bad} {
    set kind [expr {[lsearch -glob $bad "*neither paint nor subcell"] >= 0 ? "the layout has no geometry" : "the layout could not be read"}]
    return "$kind: [join $bad {; }]"
}

# The DRC result file: one line 'count N', then one 'why {RULE} N {{x0 y0 x1 y1} ...}' per rule (at
# most 3 example boxes, each four numbers). Returns {count whys unparsed}: whys a list of {rule n
# boxes}; unparsed the lines that are none of these (a second count, or no count at all, among them).
proc ::soinputs::drc_result {f} {
    if {![file exists $f]} { return [list "" {} [list "(no file [file tail $f])"]] }
    set n ""
    set whys {}
    set unparsed {}
    foreach line [split [slurp $f] \n] {
        if {$line eq ""} continue
        if {[regexp {^count (\d+)$} $line -> c]} {
            if {$n ne ""} { lappend unparsed "second count: $line" }
            set n $c
            continue
        }
        set ok [expr {[regexp {^why } $line] && ![catch {llength $line} len] && $len == 4}]
        if {$ok} {
            lassign $line - why k boxes
            set ok [expr {$why ne "" && [string is digit -strict $k] && $k > 0 && ![catch {llength $boxes} nb] && $nb == min(3, $k)}]
        }
        if {$ok} {
            foreach b $boxes {
                if {[catch {llength $b} lb] || $lb != 4} { set ok 0; break }
                foreach v $b { if {![string is double -strict $v]} { set ok 0 } }
            }
        }
        if {$ok} { lappend whys [list $why $k $boxes] } else { lappend unparsed $line }
    }
    if {$n eq ""} { lappend unparsed "(no 'count' line)" }
    return [list $n $whys $unparsed]
}

# The DRC count the stage reports: the larger of Magic's total (the 'count' line) N and the sum of
# the per-rule counts of WHYS ({rule n boxes}, drc_result): listall's count is authoritative if larger.
proc ::soinputs::drc_total {n whys} {
    set nl 0
    foreach w $whys { incr nl [lindex $w 1] }
    return [expr {$nl > $n ? $nl : $n}]
}

# The top cell's comparison of a netgen report TXT: from its LAST "Subcircuit summary:" on (netgen
# compares the subcells first and the top cell last); the whole text when there is none.
proc ::soinputs::lvs_top {txt} {
    set last [string last "Subcircuit summary:" $txt]
    return [expr {$last >= 0 ? [string range $txt $last end] : $txt}]
}

# The box holding both boxes A and B ({x0 y0 x1 y1} each, lower left then upper right): the least
# lower-left and the greatest upper-right coordinates (the area stage's boundary: Magic's box and the
# GDS's).
proc ::soinputs::bbox_union {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    return [list [expr {min($ax0, $bx0)}] [expr {min($ay0, $by0)}] [expr {max($ax1, $bx1)}] [expr {max($ay1, $by1)}]]
}
