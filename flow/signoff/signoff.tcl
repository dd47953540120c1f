#!/usr/bin/env tclsh
# soslice layout sign-off driver.
#
#   tclsh flow/signoff/signoff.tcl <stage> <block> ?-blockdir DIR? ?-builddir DIR? ?-klayout 0|1? ?-update 0|1?
#
# stages: layout drc lvs pex lef access area picture all
# -klayout 0 leaves out the DRC stage's informational KLayout second opinion (the gate tests).
# -update 1 writes the committed views (blocks/<block>/<block>.lef, layout.png) when they differ from
# the ones the lef and picture stages make (into build/); without it (CI, the tests) those stages
# compare and fail on a difference, naming the file (flow/lib/views.tcl; the main job and
# `make views` update).
# See flow/signoff/README.md.

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]

proc usage {} {
    puts stderr "usage: tclsh flow/signoff/signoff.tcl <layout|drc|lvs|pex|lef|access|area|picture|all> <block> ?-blockdir DIR? ?-builddir DIR? ?-klayout 0|1? ?-update 0|1?"
    exit 2
}
proc die {msg} { puts stderr "signoff: $msg"; exit 1 }

if {[llength $argv] < 2} usage
lassign $argv stage block
set blockdir [file join $root blocks $block]
set builddir ""
set klayout 1
set update 0
foreach {k v} [lrange $argv 2 end] {
    switch -- $k {
        -blockdir { set blockdir [file normalize $v] }
        -builddir { set builddir [file normalize $v] }
        -klayout  { if {$v ni {0 1}} usage; set klayout $v }
        -update   { if {$v ni {0 1}} usage; set update $v }
        default   usage
    }
}
if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} { puts stderr "signoff: error: PDK_ROOT is not set"; exit 2 }
set pdk [expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}]
set tech [file join $::env(PDK_ROOT) $pdk libs.tech]
set rcfile [file join $tech magic $pdk.magicrc]
# a kit that is not there is bad input (exit 2, one line), never a sign-off run without rules
if {![file isdirectory [file join $::env(PDK_ROOT) $pdk]]} {
    puts stderr "signoff: error: PDK_ROOT=$::env(PDK_ROOT) has no $pdk folder"; exit 2
}
foreach f [list $rcfile [file join $tech netgen ${pdk}_setup.tcl]] {
    if {![file readable $f]} { puts stderr "signoff: error: kit $pdk has no [file tail $f] (looked for $f)"; exit 2 }
}

# build directory: build/<block> for the real block; a scratch block dir gets its own
# directory so it never clobbers the real results.
set scratch [expr {$blockdir ne [file normalize [file join $root blocks $block]]}]
if {$builddir eq ""} {
    set builddir [file join $root build $block]
    if {$scratch} {
        set tag [string map {/ _ . _} [string trimleft [file dirname $blockdir] /]]
        set builddir [file join $root build scratch $tag $block]
    }
}
# committed views (LEF, PNG) go into the block dir
set viewdir $blockdir
set netlist [file join $blockdir $block.spice]
set layoutdir [file join $builddir layout]

foreach f [list [file join $blockdir layout.tcl] $netlist] {
    if {![file exists $f]} { die "missing $f" }
}

# ---------------------------------------------------------------- helpers
proc readfile {f} { set h [open $f r]; set t [read $h]; close $h; return $t }
proc writefile {f t} { file mkdir [file dirname $f]; set h [open $f w]; puts -nonewline $h $t; close $h }

# pins of .subckt <block> in the schematic netlist (handles + continuations)
proc netlist_pins {file cell} {
    set txt [regsub -all {\n\+} [readfile $file] " "]
    foreach line [split $txt \n] {
        if {[regexp -nocase "^\\s*\\.subckt\\s+$cell\\s+(.*)\$" $line -> rest]} {
            set pins {}
            foreach t $rest {
                if {[string first = $t] >= 0} break
                lappend pins $t
            }
            return $pins
        }
    }
    error "no .subckt $cell in $file"
}

# run a program, log to file, return {exitcode output}
proc run {log args} {
    set rc [catch {exec {*}$args 2>@1} out opt]
    if {$rc} {
        set code [lindex [dict get $opt -errorcode] 0]
        if {$code eq "CHILDSTATUS"} { set rc [lindex [dict get $opt -errorcode] 2] } else { set rc 1 }
    }
    writefile $log $out
    return [list $rc $out]
}

# run magic in batch on a script text inside directory dir
proc magic_run {dir name script} {
    global rcfile
    file mkdir $dir
    set sf [file join $dir $name.tcl]
    writefile $sf "$script\nquit -noprompt\n"
    set pwd [pwd]
    cd $dir
    lassign [run [file join $dir $name.log] magic -dnull -noconsole -rcfile $rcfile $sf < /dev/null] rc out
    cd $pwd
    if {$rc} { die "magic failed ($name), see [file join $dir $name.log]" }
    return $out
}

proc timed {what body} {
    set t0 [clock milliseconds]
    uplevel 1 $body
    puts [format "TIME %s %s: %.1f s" $what $::block [expr {([clock milliseconds] - $t0) / 1000.0}]]
}

# copy the layout views into a stage directory (each stage works on its own copy)
proc stage_dir {name} {
    global builddir layoutdir
    set d [file join $builddir $name]
    file mkdir $d
    foreach f [glob -nocomplain -directory $d *.mag *.ext *.res.ext *.sim *.nodes] { file delete $f }
    foreach f [glob -directory $layoutdir *.mag] { file copy -force $f $d }
    return $d
}

# ---------------------------------------------------------------- stages
proc stage_layout {} {
    global here blockdir block layoutdir netlist
    file delete -force $layoutdir
    file mkdir $layoutdir
    set pins [netlist_pins $netlist $block]
    set s ""
    append s "source [list [file join $here place.tcl]]\n"
    append s "source [list [file join $blockdir layout.tcl]]\n"
    append s "load $block\n"
    append s {
set ports {}
for {set p [port first]} {$p >= 0 && $p ne ""} {set p [port $p next]} {
    lappend ports [port $p name]
    if {[llength $ports] > 1000} break
}
}
    append s "set pins [list $pins]\n"
    append s {
foreach p $pins {
    if {$p ni $ports} { puts "SIGNOFF-ERROR pin $p of the netlist has no port label in the layout" ; quit -noprompt }
}
foreach p $ports {
    if {$p ni $pins} { puts "SIGNOFF-ERROR port $p in the layout is not a pin of the netlist" ; quit -noprompt }
}
set i 0
foreach p $pins { port $p index [incr i] }
# signal directions for the LEF: layout.tcl declares ::pin_direction(CELL) {PIN input|output ...}
# (an array: the slice's script sources its subcells' scripts too); the supply pins keep class
# inout with use power/ground (place::pin); the LEF stage fails on a signal pin left inout, so
# that every direction is a decision
if {[info exists ::pin_direction($block)]} {
    foreach {p d} $::pin_direction($block) {
        if {$p ni $pins} { puts "SIGNOFF-ERROR pin_direction names $p, which is not a pin of the netlist" ; quit -noprompt }
        if {$d ni {input output}} { puts "SIGNOFF-ERROR pin_direction of $p must be input or output, not $d" ; quit -noprompt }
        port $p class $d
    }
}
select top cell
# one cell per command: Magic refuses a command longer than 2048 characters (a hierarchy of
# big blocks holds ~75 device cells)
foreach c [lsearch -all -inline -not -exact [cellname list allcells] "(UNNAMED)"] { writeall force $c }
gds write $block.gds
puts "SIGNOFF-OK layout"
}
    set s [string map [list {$block} $block] $s]
    set out [magic_run $layoutdir layout_run $s]
    if {[regexp {SIGNOFF-ERROR ([^\n]*)} $out -> msg]} { die "layout $block: $msg" }
    if {![regexp {SIGNOFF-OK layout} $out]} { die "layout $block: magic did not finish, see $layoutdir/layout_run.log" }
    writefile [file join $layoutdir stamp] "layout\n"
    puts "LAYOUT $block: [file join $layoutdir $block.mag]"
}

# layout is (re)made when missing or older than its sources
proc need_layout {} {
    global layoutdir block blockdir here
    set mag [file join $layoutdir $block.mag]
    set stamp [file join $layoutdir stamp]
    set redo [expr {![file exists $mag] || ![file exists $stamp]}]
    if {!$redo} {
        set t [file mtime $mag]
        foreach f [list [file join $blockdir layout.tcl] [file join $here place.tcl] [file join $blockdir $block.spice]] {
            if {[file mtime $f] > $t} { set redo 1 }
        }
    }
    if {$redo} { timed layout stage_layout }
}

# What the checking stages load and read (issue 35): flow/signoff/inputs.tcl. loadcheck D: the .mag
# files of the stage's copy in D; loadcheck D OUT: what Magic loaded ({problems summary}).
source [file join $here inputs.tcl]
# the delivered pin order (issue 32): flow/signoff/pins.tcl
source [file join $here pins.tcl]
proc loadcheck {d {out ""}} {
    global block netlist
    if {$out eq ""} { return [list [::soinputs::mag_files $d $block] ""] }
    return [::soinputs::loaded $d $block [netlist_pins $netlist $block] $out]
}
proc loadcheck_script {} { return [::soinputs::script $::block] }
proc loadcheck_fail {what bad} {
    puts "$what $::block: FAIL ([::soinputs::reason $bad])"
    set ::fail 1
}

proc stage_drc {} {
    global block builddir tech pdk
    set d [stage_dir drc]
    file delete [file join $d drc.txt] [file join $d loaded.txt]
    lassign [loadcheck $d] bad
    if {[llength $bad]} { loadcheck_fail DRC $bad; return }
    set s [string map [list @B@ $block @LOADCHECK@ [loadcheck_script]] {
load @B@
@LOADCHECK@
set u0 [units]
units internal
box 0 0 1um 1um
set S [lindex [box values] 2]
units {*}$u0
drc style drc(full)
select top cell
drc check
drc catchup
set n [drc list count total]
set f [open drc.txt w]
puts $f "count $n"
foreach {why boxes} [drc listall why] {
    set ex {}
    foreach b [lrange $boxes 0 2] { set u {}; foreach v $b { lappend u [expr {$v * 1.0 / $S}] }; lappend ex $u }
    puts $f "why [list $why] [llength $boxes] [list $ex]"
}
close $f
puts "SIGNOFF-OK drc"
}]
    set out [magic_run $d drc_run $s]
    if {![regexp {SIGNOFF-OK drc} $out]} { die "drc $block: magic did not finish, see $d/drc_run.log" }
    lassign [loadcheck $d $out] bad loaded
    if {[llength $bad]} { loadcheck_fail DRC $bad; return }
    # drc.txt: one line 'count N', then one 'why {RULE} N {{x0 y0 x1 y1} ...}' per rule; any other
    # line, a second count or none is a failure (an unparsed line is never a pass)
    lassign [::soinputs::drc_result [file join $d drc.txt]] n whys unparsed
    if {[llength $unparsed]} {
        puts "DRC $block: FAIL (unparsed lines in drc.txt: [join [lrange $unparsed 0 2] { | }])"
        set ::fail 1; return
    }
    # the count per rule from listall is authoritative if larger
    set n [::soinputs::drc_total $n $whys]
    puts "DRC $block: $n errors"
    foreach w $whys {
        puts [format "  %4d x %s  at (um) %s" [lindex $w 1] [lindex $w 0] [lindex $w 2]]
    }
    puts "  loaded $loaded"
    # second opinion: the kit's KLayout deck (informational)
    set deck [file join $tech klayout drc ${pdk}_mr.drc]
    set gds [file join $builddir layout $block.gds]
    if {!$::klayout} {
        puts "DRC-KLAYOUT $block: not run (-klayout 0)"
    } elseif {[file exists $deck] && [auto_execok klayout] ne ""} {
        set rep [file join $d klayout.lyrdb]
        file delete $rep
        lassign [run [file join $d klayout.log] klayout -b -r $deck -rd input=$gds -rd top_cell=$block \
                     -rd report=$rep -rd feol=1 -rd beol=1 -rd offgrid=1 -rd floating_met=0 -rd seal=0 -rd thr=2] rc out
        if {[file exists $rep]} {
            set txt [readfile $rep]
            set k [regexp -all {<item>} $txt]
            # rule names of the items
            set cats [dict create]
            foreach {- c} [regexp -all -inline {<item>\s*(?:<tags>[^<]*</tags>\s*)?<category>'?([^<']*)'?</category>} $txt] {
                dict incr cats $c
            }
            puts "DRC-KLAYOUT $block: $k items (informational, [file tail $deck] feol+beol+offgrid)"
            dict for {c m} $cats { puts "  $m x $c" }
        } else {
            puts "DRC-KLAYOUT $block: deck did not run (rc $rc), see [file join $d klayout.log]"
        }
    } else {
        puts "DRC-KLAYOUT $block: not run (no deck or no klayout)"
    }
    if {$n > 0} { set ::fail 1 }
}

# The LVS reference. A netlist that instantiates blocks of ours without defining them (the
# transceiver: its benches get the blocks' netlists through 'uses' in block.tcl) is compared
# against a wrapper, written into the stage dir, that includes blocks/<cell>/<cell>.spice of every
# such cell (next to the block dir, else the repository's: a scratch copy of one block) before the netlist
# itself; a cell with no such file stays undefined (netgen then fails on it, as before).
proc lvs_reference {netlist block d} {
    set txt [regsub -all {\n\+} [readfile $netlist] " "]
    set defined {}
    set used {}
    foreach line [split $txt \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> c]} { lappend defined [string tolower $c] }
        if {[regexp -nocase {^\s*\.include} $line]} { return $netlist }
        if {[regexp -nocase {^\s*x} $line]} {
            regsub {\s[;$].*$} $line "" line
            set cell ""
            foreach t [lrange [regexp -all -inline {\S+} $line] 1 end] {
                if {[string first = $t] >= 0} break
                set cell $t
            }
            if {$cell ne "" && [string tolower $cell] ni $used} { lappend used [string tolower $cell] }
        }
    }
    set inc {}
    foreach c $used {
        if {$c in $defined} continue
        foreach f [list [file join [file dirname [file dirname $netlist]] $c $c.spice] [file join $::root blocks $c $c.spice]] {
            if {[file exists $f]} { lappend inc $f; break }
        }
    }
    if {![llength $inc]} { return $netlist }
    set ref [file join $d $block.ref.spice]
    set w "* LVS reference of $block: the netlists of the blocks it instantiates, then its own\n"
    foreach f $inc { append w ".include \"$f\"\n" }
    append w ".include \"$netlist\"\n"
    writefile $ref $w
    return $ref
}

proc stage_lvs {} {
    global block builddir tech pdk netlist
    set d [stage_dir lvs]
    file delete [file join $d loaded.txt] [file join $d $block.lvs.spice]
    lassign [loadcheck $d] bad
    if {[llength $bad]} { loadcheck_fail LVS $bad; return }
    set s [string map [list @B@ $block @LOADCHECK@ [loadcheck_script]] {
load @B@
@LOADCHECK@
select top cell
extract all
ext2spice lvs
ext2spice -o @B@.lvs.spice
puts "SIGNOFF-OK lvs"
}]
    set out [magic_run $d lvs_run $s]
    if {![regexp {SIGNOFF-OK lvs} $out]} { die "lvs $block: extraction failed, see $d/lvs_run.log" }
    lassign [loadcheck $d $out] bad
    if {[llength $bad]} { loadcheck_fail LVS $bad; return }
    if {![file exists [file join $d $block.lvs.spice]]} { puts "LVS $block: FAIL (Magic wrote no extracted netlist, see $d/lvs_run.log)"; set ::fail 1; return }
    set setup [file join $tech netgen ${pdk}_setup.tcl]
    set rep [file join $d lvs.report]
    file delete $rep [file join $d lvs.json]
    set pwd [pwd]; cd $d
    set ref [lvs_reference $netlist $block $d]
    lassign [run [file join $d netgen.log] netgen -batch lvs "$block.lvs.spice $block" "$ref $block" $setup $rep -json] rc out
    cd $pwd
    if {![file exists $rep]} { puts "LVS $block: FAIL (netgen did not write a report, see $d/netgen.log)"; set ::fail 1; return }
    set txt [readfile $rep]
    # the top-cell comparison is the last one in the report (netgen 1.5 wording: "Netlists match
    # uniquely." / "Netlists match with N symmetries." / "Netlists do not match.", then the pin
    # table "Subcircuit pins:" with one row "layout-pin | schematic-pin" per pin, "**Mismatch**"
    # on the rows it could not pair by name, and "Final result: ...")
    set reasons {}
    set top [::soinputs::lvs_top $txt]
    if {[regexp {Netlists do not match} $top]} {
        lappend reasons "netlists do not match"
    } elseif {[regexp {(?:Netlists|Circuits) match with (\d+) symmetr} $top -> nsym]} {
        lappend reasons "circuits match but not uniquely ($nsym symmetries)"
    } elseif {![regexp {Netlists match uniquely|Circuits match uniquely} $top]} {
        lappend reasons "netlists do not match (no verdict in the report)"
    }
    set matched [expr {[llength $reasons] == 0}]
    if {[regexp {Property errors were found|had property errors} $top]} { lappend reasons "property errors" }
    # the pins: only when the circuits match (otherwise the pin table follows from the mismatch)
    set pairs {}
    if {[regexp {Subcircuit pins:\n[^\n]*\n[-|]+\n(.*?)\n-{20,}} $top -> tbl]} {
        foreach row [split $tbl \n] {
            if {[string first **Mismatch** $row] < 0} continue
            lassign [lmap c [split [string map {**Mismatch** ""} $row] |] { string trim $c }] a b
            lappend pairs [list $a $b]
        }
    }
    if {$matched} {
        set spins [netlist_pins $netlist $block]
        set swaps {}
        set other {}
        foreach pr $pairs {
            lassign $pr a b
            if {[list $b $a] in $pairs} {
                # a swap: the layout's pin A sits on the schematic's net B and B on A; once, in
                # the schematic's pin order
                set sw [lsort -command [list apply {{o x y} {expr {[lsearch $o $x] - [lsearch $o $y]}}} $spins] [list $a $b]]
                if {"[join $sw { <-> }]" ni $swaps} { lappend swaps [join $sw { <-> }] }
            } else {
                lappend other "layout $a is schematic $b"
            }
        }
        if {[llength $swaps]} { lappend reasons "pins swapped: [join $swaps {, }]" }
        if {[llength $other]} { lappend reasons "pin mismatch: [join $other {, }]" }
        if {![llength $pairs] && ([regexp {failed pin matching} $top] || ![regexp {Cell pin lists are equivalent\.} $top])} {
            lappend reasons "pin lists not equivalent"
        }
    }
    # every schematic pin must appear as a top-level port of the extraction
    set xpins [netlist_pins [file join $d $block.lvs.spice] $block]
    foreach p [netlist_pins $netlist $block] {
        if {$p ni $xpins} { lappend reasons "pin $p not extracted" }
    }
    foreach p $xpins {
        if {$p ni [netlist_pins $netlist $block]} { lappend reasons "extra extracted pin $p" }
    }
    # the delivered pin order (issue 32): the .subckt line of the block and of every block of ours the
    # reference defines or includes, against their declarations ('pins' in blocks/<cell>/block.tcl)
    lassign [::sopins::check $ref $block $::blockdir $xpins $::root] preasons pchecked
    lappend reasons {*}$preasons
    set reasons [lmap r $reasons { if {[info exists seen($r)]} continue; set seen($r) 1; set r }]
    if {[llength $reasons]} {
        puts "LVS $block: FAIL ([join $reasons {; }]) report $rep"
        foreach line [split $txt \n] {
            if {[regexp {Property|mismatch|Mismatch|do not match|\(no matching|has no match|Net:|fails|circuit1:| vs\. } $line]} { puts "  $line" }
        }
        set ::fail 1; return
    }
    regexp {Number of devices:\s*(\d+)} $top -> ndev
    puts "LVS $block: PASS (unique match, no property errors, pins equivalent; [expr {[info exists ndev] ? $ndev : {?}}] devices; pins in the declared order: [join [lmap c $pchecked { lindex [split $c :] 0 }] {, }])"
}

proc parse_value {v} {
    set m [dict create T 1e12 G 1e9 MEG 1e6 K 1e3 M 1e-3 MIL 25.4e-6 U 1e-6 N 1e-9 P 1e-12 F 1e-15 A 1e-18]
    if {![regexp -nocase {^([-+]?[0-9.]+(?:[eE][-+]?\d+)?)([a-zA-Z]*)$} $v -> num suf]} { return "" }
    set suf [string toupper $suf]
    foreach k {MEG MIL T G K M U N P F A} {
        if {[string match $k* $suf]} { return [expr {$num * [dict get $m $k]}] }
    }
    return [expr {double($num)}]
}

# The RC-extraction styles of the kit's Magic tech: nominal and the two RC corners (the extracted
# check pairs them with the transistor corners, spec/conditions.tsv rc.pairs).
set pexstyles {nom ngspice() hrhc ngspice(hrhc) lrlc ngspice(lrlc)}

# The extracted netlist of one style: devices and wiring resistance from Magic's R extraction, the
# capacitance of a plain C-only extraction of the same flat cell (Magic 8.3.629's extresist gives a
# net's R subnodes only its coupling capacitance as ground C, drops the substrate C of unlabelled
# nets and counts labelled nets' coupling twice; flow/signoff/README.md). pexmerge.tcl puts each net's
# ground C at one node of its resistor network and keeps every coupling C between the two nets. Returns {netlist C-only-netlist ground-node merge-summary}.
proc pex_style {d key style} {
    global block
    set w [file join $d $key]
    file mkdir $w
    foreach f [glob -nocomplain -directory $w *.mag *.ext *.res.ext *.spice] { file delete $f }
    foreach f [glob -directory $d *.mag] { file copy -force $f $w }
    file delete [file join $w loaded.txt]
    set s [string map [list @B@ $block @S@ $style @LOADCHECK@ [loadcheck_script]] {
load @B@
@LOADCHECK@
select top cell
flatten @B@_flat
load @B@_flat
select top cell
extract style @S@
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o @B@.c.spice
puts "PEXSTYLE-QUERY"
extract style
extresist tolerance 10
extresist all
ext2spice extresist on
ext2spice rthresh 0
ext2spice -o @B@.rc.spice
puts "SIGNOFF-OK pex"
}]
    set out [magic_run $w pex_run $s]
    if {![regexp {SIGNOFF-OK pex} $out]} { die "pex $block ($style): magic failed, see $w/pex_run.log" }
    lassign [loadcheck $w $out] bad
    if {[llength $bad]} { loadcheck_fail PEX $bad; return "" }
    foreach f [list ${block}_flat.ext $block.c.spice $block.rc.spice ${block}_flat.res.ext] {
        if {![file exists [file join $w $f]]} { puts "PEX $block: FAIL (Magic wrote no $f at style $style, see $w/pex_run.log)"; set ::fail 1; return "" }
    }
    # the substrate node ext2spice writes the ground capacitors to
    set gnd ""
    regexp -line {^substrate\s+"([^"]+)"} [readfile [file join $w ${block}_flat.ext]] -> gnd
    if {$gnd eq ""} { die "pex $block ($style): no substrate node in ${block}_flat.ext" }
    # lumped: each net's capacitance at one node of its resistor network (the net's own node when it
    # is labelled, else its first subnode): spreading it over the subnodes by Magic's weights gave
    # comp_b's delays within 5 ps of this but ran 5x slower (5.5 min against 1.1 min for one
    # extracted delay deck: the small C on every resistor node makes the circuit stiff)
    set sum [pexmerge::merge [file join $w $block.rc.spice] [file join $w $block.c.spice] \
                 [file join $w ${block}_flat.res.ext] [file join $w $block.raw.pex.spice] $gnd 1]
    if {[regexp {WARNING} $sum]} { die "pex $block ($style): $sum" }
    # the style Magic says it extracted with (issue 31: 'The current style is "ngspice(hrhc)".')
    set answer ""
    regexp {PEXSTYLE-QUERY\s*\n[^\n]*?The current style is "([^"]*)"} $out -> answer
    return [list [file join $w $block.raw.pex.spice] [file join $w $block.c.spice] $gnd $sum $answer [file join $w ${block}_flat.ext]]
}

proc stage_pex {} {
    global block builddir netlist pexstyles here
    source [file join $here pexmerge.tcl]
    set d [stage_dir pex]
    lassign [loadcheck $d] bad
    if {[llength $bad]} { loadcheck_fail PEX $bad; return }
    set spins [netlist_pins $netlist $block]
    set capcheck {}
    set capfail 0
    set rcruns [dict create]
    file mkdir [file join $builddir pex]
    foreach {key style} $pexstyles {
        set r [pex_style $d $key $style]
        if {$r eq ""} return
        lassign $r rawf cf gnd msum answer ext
        dict set rcruns $key [list $style $answer $ext $cf $gnd]
        set raw [readfile $rawf]
        set xpins [netlist_pins $rawf ${block}_flat]
        if {[lsort $xpins] ne [lsort $spins]} { die "pex $block: extracted pins {$xpins} differ from netlist pins {$spins}" }
        if {$xpins eq $spins} {
            # same order: just rename the flat subckt to <block>
            set txt [regsub -all -line "^(\\.subckt|\\.ends)\\s+${block}_flat\\y" $raw "\\1 $block"]
            set txt [regsub -all -line "^\\.ends\\s*\$" $txt ".ends"]
        } else {
            # reorder through a wrapper with the schematic's pin order
            set txt "$raw\n.subckt $block $spins\nXpex $xpins ${block}_flat\n.ends $block\n"
        }
        set txt "* $block extracted by flow/signoff, style $style: Magic R extraction (extresist) with the capacitance of a C-only extraction (pexmerge.tcl)\n$txt"
        set outf [file join $builddir pex [expr {$key eq "nom" ? "$block.pex.spice" : "$block.pex-$key.spice"}]]
        writefile $outf $txt
        # no negative capacitors
        set nneg 0; set ncap 0; set nres 0; set ctot 0.0
        set unread {}
        foreach line [split [regsub -all {\n\+} $txt " "] \n] {
            if {[regexp -nocase {^\s*(c\S*)\s+\S+\s+\S+\s+(\S+)} $line -> nm val]} {
                # a capacitor whose value is not read is never skipped (issue 35)
                if {[string match -nocase *=* $val]} { regexp -nocase {^c=(\S+)$} $val -> val }
                set v [parse_value $val]
                if {$v eq ""} { lappend unread $line; continue }
                incr ncap
                set ctot [expr {$ctot + $v}]
                if {$v < 0} { incr nneg; puts "  negative capacitor: $line" }
            } elseif {[regexp -nocase {^\s*r\S*\s} $line]} { incr nres }
        }
        if {$nneg} { puts "PEX $block: FAIL ($nneg negative capacitors) $outf"; set ::fail 1; return }
        if {[llength $unread]} { puts "PEX $block: FAIL ([llength $unread] capacitor lines not read: [lindex $unread 0]) $outf"; set ::fail 1; return }
        if {!$ncap || !$nres} { puts "PEX $block: FAIL ($ncap capacitors and $nres resistors extracted at $style) $outf"; set ::fail 1; return }
        # the per-net gate: every net's total capacitance against the C-only extraction
        if {[catch {pexcmp::gate $cf $outf $gnd 1.0 10.0} g]} { puts "PEX $block: FAIL (the per-net gate could not run: $g)"; set ::fail 1; return }
        lassign [dict get $g worst] wn wr wt wq
        set line [format "%s: %d of %d nets above 1 fF within 10 %% of the C-only extraction, worst %s %s fF against %s fF (x%s)" $key [dict get $g ok] [dict get $g nets] $wn $wt $wr $wq]
        if {[llength [dict get $g bad]] || [llength [dict get $g unmapped]] || ![dict get $g nets]} {
            incr capfail
            append line "; FAIL: [join [lmap e [dict get $g bad] { format {%s %s fF against %s fF} [lindex $e 0] [lindex $e 2] [lindex $e 1] }] {, }]"
            if {[llength [dict get $g unmapped]]} { append line "; unmapped nodes: [lrange [dict get $g unmapped] 0 4]" }
        }
        lappend capcheck $line
        dict lappend rcruns $key $outf
        puts [format "PEX %s: %s (%s: %d R, %d C, total C %.3f fF, pins %s)" $block $outf $style $nres $ncap [expr {$ctot*1e15}] $spins]
    }
    set verdict [expr {$capfail ? "FAIL" : "PASS"}]
    writefile [file join $builddir pex capcheck.txt] "PEXCAP $block: $verdict\n[join $capcheck \n]\n"
    puts "PEXCAP $block: $verdict ([join $capcheck { | }])"
    if {$capfail} { set ::fail 1 }
    pex_rcstyles $rcruns
}

# The RC-corner styles against the kit's tech file and the nominal extraction (issue 31,
# flow/signoff/rcstyle.tcl): the style Magic used (its answer, the .ext's style and sheet resistances)
# at every style, and each corner netlist net by net against the nominal one in the direction and
# within the ratios of the tech's rules. RUNS: key -> {style answer ext c-only gnd netlist}.
# Prints "PEXRC <block>: PASS|FAIL (...)", writes build/<block>/pex/rcstyle.txt.
proc pex_rcstyles {runs} {
    global block builddir tech pdk here
    source [file join $here rcstyle.tcl]
    set lines {}
    set bad {}
    set techfile [file join $tech magic $pdk.tech]
    lassign [dict get $runs nom] - - - ncf gnd nnet
    if {[catch {
        set nets [dict create]
        foreach c [pexcmp::read_caps $ncf] { foreach n [lrange $c 0 1] { dict set nets $n 1 } }
        set N [::rcstyle::nets $nnet $nets $gnd]
        set parsed [dict create]
        dict for {key run} $runs {
            lassign $run style answer ext cf g outf
            if {![regexp {^([^(]+)(\(.*\))$} $style -> base variant]} { error "style '$style' is not BASE(VARIANT)" }
            if {![dict exists $parsed $base]} { dict set parsed $base [::rcstyle::tech $techfile $base] }
            set t [dict get $parsed $base]
            # the netlist's name is its style: pex-hrhc.spice is ngspice(hrhc) (the extracted check pairs
            # the corners with the styles by these names: spec/conditions.tsv rc.pairs)
            if {$variant ne [expr {$key eq "nom" ? "()" : "($key)"}]} { lappend bad "$key: the netlist named $key is extracted with style $style" }
            foreach p [::rcstyle::used $ext $answer $style $t $variant] { lappend bad "$key: $p" }
            if {$key eq "nom"} { lappend lines "$key: extracted with $answer (the .ext's style and sheet resistances checked)"; continue }
            # the move the netlist's name promises (pex-hrhc.spice: the tech's (hrhc) variant)
            set e [::rcstyle::expect $t "($key)"]
            set cmp [::rcstyle::compare $N [::rcstyle::nets $outf $nets $gnd] $e]
            foreach p [dict get $cmp bad] { lappend bad "$key: $p" }
            lassign [dict get $cmp cworst] cwn cwq
            lassign [dict get $cmp rworst] rwn rwq
            set l [format "%s: extracted with %s; C %s net by net (%d nets above 1 fF, the tech's rules x%.3f..x%.3f), nearest nominal %s x%.4f; R %s (%d nets, x%.3f..x%.3f), nearest %s x%.4f" \
                       $key $answer [dict get $e cdir] [dict get $cmp cnets] [dict get $e cmin] [dict get $e cmax] $cwn [expr {$cwq eq "" ? 0 : $cwq}] \
                       [dict get $e rdir] [dict get $cmp rnets] [dict get $e rmin] [dict get $e rmax] $rwn [expr {$rwq eq "" ? 0 : $rwq}]]
            if {[llength [dict get $cmp notr]]} { append l "; R not compared, Magic's resistor network differs: [join [dict get $cmp notr] {, }]" }
            lappend lines $l
        }
    } err]} { lappend bad "the check could not run: $err" }
    set verdict [expr {[llength $bad] ? "FAIL" : "PASS"}]
    set head "PEXRC $block: $verdict"
    if {[llength $bad]} { append head " ([llength $bad] problems: [join [lrange $bad 0 3] {; }])" }
    writefile [file join $builddir pex rcstyle.txt] "$head\n[join $lines \n]\n[join [lmap b $bad { string cat {FAIL } $b }] \n]\n"
    puts $head
    foreach l $lines { puts "  $l" }
    if {[llength $bad]} { set ::fail 1 }
}

# The LEF is made in build/<block>/lef/ and held against the committed view blocks/<block>/<block>.lef
# (issue 33): the same text, since both come from the same Magic run on the same layout.
# Independently of the text, every pin's label in the layout's GDS lies inside one of that pin's
# rectangles, on its layer, in the made LEF and in the committed one (lef_labels). -update 1 writes the committed file when it differs.
proc stage_lef {} {
    global block builddir netlist viewdir here
    set d [stage_dir lef]
    set lef [file join $viewdir $block.lef]
    set made [file join $d $block.lef]
    file delete $made
    # the LEF boundary is the bounding box of every layer of the GDS (gds_bbox), with Magic's box
    set s [string map [list @B@ $block @L@ $made @GB@ [gds_bbox]] {
load @B@
select top cell
units microns
lassign [box values] mx0 my0 mx1 my1
lassign {@GB@} gx0 gy0 gx1 gy1
box values [expr {min($mx0, $gx0)}] [expr {min($my0, $gy0)}] [expr {max($mx1, $gx1)}] [expr {max($my1, $gy1)}]
units internal
property FIXED_BBOX [box values]
lef write @L@ -hide
puts "SIGNOFF-OK lef"
}]
    set out [magic_run $d lef_run $s]
    if {![regexp {SIGNOFF-OK lef} $out] || ![file exists $made]} { die "lef $block: magic failed, see $d/lef_run.log" }
    set txt [readfile $made]
    set bad {}
    foreach p [netlist_pins $netlist $block] {
        if {![regexp "PIN $p\\s*\n(.*?)END $p\\y" $txt -> body] || ![regexp {PORT.*?RECT} $body]} {
            lappend bad $p
        }
    }
    if {[llength $bad]} { puts "LEF $block: FAIL (no PIN/PORT/RECT for: $bad)"; set ::fail 1; return }
    # every pin's role is deliberate: vdd USE POWER, vss USE GROUND, a signal pin INPUT or OUTPUT
    # (declared by ::pin_direction in the block's layout.tcl)
    foreach p [netlist_pins $netlist $block] {
        regexp "PIN $p\\s*\n(.*?)END $p\\y" $txt -> body
        set dir ""; set use ""
        regexp {DIRECTION\s+(\S+)\s*;} $body -> dir
        regexp {USE\s+(\S+)\s*;} $body -> use
        set want [dict create vdd POWER vss GROUND]
        if {[dict exists $want $p]} {
            if {$use ne [dict get $want $p]} { lappend bad "$p USE $use (want [dict get $want $p])" }
        } elseif {$use ne "SIGNAL" || $dir ni {INPUT OUTPUT}} {
            lappend bad "$p DIRECTION $dir USE $use (declare it in ::pin_direction of layout.tcl)"
        }
    }
    if {[llength $bad]} { puts "LEF $block: FAIL (pin roles: [join $bad {; }])"; set ::fail 1; return }
    regexp {SIZE\s+(\S+)\s+BY\s+(\S+)} $txt -> w h
    # the pins' labels of the layout inside their rectangles: the LEF made now
    set lab [lef_labels $made]
    if {[llength $lab]} { puts "LEF $block: FAIL ([rel $made]: [join $lab {; }])"; set ::fail 1; return }
    source [file join $here .. lib views.tcl]
    lassign [::soslice::views::settle $lef $made $::update] verdict vline
    puts $vline
    set why {}
    if {$verdict eq "FAIL"} { lappend why "[rel $lef] differs from the LEF the flow makes now ([rel $made])" }
    # the committed LEF read on its own against the layout's labels
    if {[file exists $lef]} {
        foreach p [lef_labels $lef] { lappend why "[rel $lef]: $p" }
    }
    if {[llength $why]} { puts "LEF $block: FAIL ([join $why {; }])"; set ::fail 1; return }
    puts "LEF $block: $lef (SIZE $w x $h um, pins ok, every pin's label inside its rectangle)"
}

proc rel {path} {
    set p [file normalize $path]
    if {[string first $::root/ $p] == 0} { return [string range $p [string length $::root/] end] }
    return $p
}

# The top cell's port labels of the layout's GDS, read by KLayout: list of {text layer x y} (um) of the
# texts that sit on a pin box (datatype 16, which Magic writes under a port label only; a plain net
# label, as on a routing trunk, has none) of the same layer.
proc gds_labels {} {
    global block builddir
    set gds [file join $builddir layout $block.gds]
    set py [expr {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne "" ? $::env(PYTHON_EXE) : "python3"}]
    set script {
import klayout.db as db, sys
l = db.Layout()
l.read(sys.argv[1])
c = l.cell(sys.argv[2])
pins = {}
for li in l.layer_indexes():
    i = l.get_info(li)
    if i.datatype == 16:
        pins[i.layer] = [s.box for s in c.shapes(li).each() if s.is_box()]
for li in l.layer_indexes():
    i = l.get_info(li)
    for s in c.shapes(li).each():
        if s.is_text():
            p = db.Point(s.text.x, s.text.y)
            if any(b.contains(p) for b in pins.get(i.layer, [])):
                print('%s %d %.4f %.4f' % (s.text_string, i.layer, s.text.x * l.dbu, s.text.y * l.dbu))
print('END')
}
    if {[catch {exec $py -c $script $gds $block 2>@1} out] || [lindex [split [string trim $out] \n] end] ne "END"} {
        die "$block: KLayout (python module klayout, \$PYTHON_EXE) could not read the labels of $gds: $out"
    }
    return [lrange [split [string trim $out] \n] 0 end-1]
}

# Every netlist pin has a port label in the top cell of the GDS, and each of its port labels lies
# inside (or on the edge of) a rectangle of that pin, on the label's layer, in LEF (the kit's GDS
# layers 67..72: li1, met1..met5). The LEF's coordinates are placed on the GDS's by its
# ORIGIN: the macro's lower-left corner is (-ORIGIN), the GDS bounding box's lower-left corner.
# Returns the problems found (none: every label inside).
proc lef_labels {lef} {
    global block netlist here
    if {![namespace exists ::lefread]} { source [file join $here lefread.tcl] }
    set txt [readfile $lef]
    if {![regexp {ORIGIN\s+(\S+)\s+(\S+)\s*;} $txt -> ox oy]} { return [list "no ORIGIN in the LEF"] }
    # the GDS read once per run
    if {![info exists ::gds_read]} { set ::gds_read [list [gds_bbox] [gds_labels]] }
    lassign $::gds_read bb labels
    lassign $bb gx0 gy0
    set sx [expr {$gx0 + $ox}]; set sy [expr {$gy0 + $oy}]
    if {[catch {::lefread::pins $lef $block} pins]} { return [list $pins] }
    set lname {67 li1 68 met1 69 met2 70 met3 71 met4 72 met5}
    set bad {}
    foreach p [netlist_pins $netlist $block] {
        set mine [lsearch -all -inline -index 0 -exact $labels $p]
        if {![llength $mine]} { lappend bad "pin $p has no port label in the top cell of the layout"; continue }
        if {![dict exists $pins $p]} { lappend bad "pin $p is not in the LEF"; continue }
        foreach l $mine {
            lassign $l - ly x y
            if {![dict exists $lname $ly]} { lappend bad "pin $p: port label on GDS layer $ly, no routing layer of the LEF"; continue }
            set layer [dict get $lname $ly]
            set in 0
            foreach r [dict get $pins $p rects] {
                lassign $r rl x0 y0 x1 y1
                if {$rl ne $layer} continue
                if {$x >= $x0 + $sx - 0.0005 && $x <= $x1 + $sx + 0.0005 && $y >= $y0 + $sy - 0.0005 && $y <= $y1 + $sy + 0.0005} { set in 1; break }
            }
            if {!$in} {
                set rs [lmap r [dict get $pins $p rects] { format "%s %s %s %s %s" {*}$r }]
                lappend bad [format "pin %s: its label in the layout (%s at %.3f %.3f) lies in none of its rectangles (%s)" $p $layer [expr {$x - $sx}] [expr {$y - $sy}] [join $rs {, }]]
            }
        }
    }
    return $bad
}

# Can a router use the LEF? (issue 18) Every pin at least its layer's minimum width, and OpenROAD,
# with the kit's technology LEF, routes a net to every pin of the cell placed alone (lefcheck.tcl).
proc stage_access {} {
    global block builddir viewdir here netlist
    set lef [file join $viewdir $block.lef]
    if {![file exists $lef]} { die "access $block: no LEF $lef (run the lef stage)" }
    set d [file join $builddir access]
    file delete -force $d
    # the netlist's pins: the LEF must hold exactly those (a LEF emptied or cut is no pass)
    lassign [run [file join $builddir access.log] [info nameofexecutable] [file join $here lefcheck.tcl] $lef $block $d [netlist_pins $netlist $block]] rc out
    if {$rc == 2} { die "access $block: [string trim $out]" }
    regexp -line {^LEFCHECK \S+: (.*)$} $out -> verdict
    puts "ACCESS $block: $verdict"
    if {$rc} { set ::fail 1 }
}

# The bounding box (um) of every layer the GDS holds, read by KLayout: the cell's boundary for the LEF
# and the area. Magic's own bounding box leaves out the layers it derives when it writes the GDS (the
# MV marker hvi, drawn 5 nm past the diffusion), which then stood 5 nm outside the LEF (issue 18).
proc gds_bbox {} {
    global block builddir
    set gds [file join $builddir layout $block.gds]
    set py [expr {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne "" ? $::env(PYTHON_EXE) : "python3"}]
    set script "import klayout.db as db, sys\nl = db.Layout()\nl.read(sys.argv\[1\])\nb = l.cell(sys.argv\[2\]).dbbox()\nprint('%.3f %.3f %.3f %.3f' % (b.left, b.bottom, b.right, b.top))\n"
    if {[catch {exec $py -c $script $gds $block 2>@1} bb] || [llength $bb] != 4} {
        die "$block: KLayout (python module klayout, \$PYTHON_EXE) could not read the bounding box of $gds: $bb"
    }
    return $bb
}

proc stage_area {} {
    global block builddir
    set d [stage_dir area]
    set s [string map [list @B@ $block] {
load @B@
select top cell
units microns
set f [open bbox.txt w]
puts $f [box values]
close $f
puts "SIGNOFF-OK area"
}]
    magic_run $d area_run $s
    lassign [readfile [file join $d bbox.txt]] mx0 my0 mx1 my1
    # the boundary holds every layer: Magic's box and the GDS's (the LEF's SIZE, stage_lef)
    lassign [gds_bbox] gx0 gy0 gx1 gy1
    lassign [::soinputs::bbox_union [list $mx0 $my0 $mx1 $my1] [list $gx0 $gy0 $gx1 $gy1]] x0 y0 x1 y1
    set a [expr {($x1 - $x0) * ($y1 - $y0)}]
    set f [file join $builddir area.txt]
    writefile $f [format "area_um2 %.3f\n" $a]
    puts [format "AREA %s: %.3f um2 (%.3f x %.3f um) -> %s" $block $a [expr {$x1-$x0}] [expr {$y1-$y0}] $f]
}

# The layout picture, made in build/<block>/picture/ and held against the committed view
# blocks/<block>/layout.png byte for byte (KLayout draws the same GDS into the same PNG; issue 33).
# -update 1 writes the committed file when it differs.
proc stage_picture {} {
    global block builddir here tech pdk viewdir
    set gds [file join $builddir layout $block.gds]
    set png [file join $viewdir layout.png]
    set lyp [file join $tech klayout tech $pdk.lyp]
    set d [file join $builddir picture]
    file mkdir $d
    set made [file join $d layout.png]
    file delete $made
    lassign [run [file join $d klayout.log] klayout -zz -r [file join $here picture.rb] \
                 -rd input=$gds -rd output=$made -rd lyp=$lyp -rd size=480] rc out
    if {$rc || ![file exists $made]} { die "picture $block: klayout failed, see $d/klayout.log" }
    set sz [file size $made]
    if {$sz > 200000} { die "picture $block: $made is $sz bytes (> 200 KB)" }
    source [file join $here .. lib views.tcl]
    lassign [::soslice::views::settle $png $made $::update] verdict vline
    puts $vline
    if {$verdict eq "FAIL"} { puts "PICTURE $block: FAIL ([rel $png] differs from the picture the flow makes now, [rel $made])"; set ::fail 1; return }
    puts "PICTURE $block: $png ($sz bytes)"
}

# ---------------------------------------------------------------- main
set stages {layout drc lvs pex lef access area picture}
if {$stage eq "all"} {
    set todo $stages
} elseif {$stage in $stages} {
    set todo [list $stage]
} else usage

set ::fail 0
set ::summary ""
foreach st $todo {
    if {$st eq "layout"} {
        timed layout stage_layout
        continue
    }
    need_layout
    if {$stage eq "all"} {
        # keep going over all stages, report the overall status at the end
        set rc [catch {exec [info nameofexecutable] [info script] $st $block -blockdir $blockdir -builddir $builddir \
                          -klayout $klayout -update $update 2>@1} out]
        puts $out
        append ::summary $out \n
        if {$rc} { incr fail }
    } else {
        timed $st stage_$st
    }
}
if {$stage eq "all"} {
    # the result lines of every stage, for the datasheet
    set keep [lsearch -all -inline -regexp [split $::summary \n] {^(DRC|DRC-KLAYOUT|LVS|PEX|PEXCAP|PEXRC|LEF|ACCESS|AREA|PICTURE|TIME) }]
    lappend keep "SIGNOFF $block: [expr {$fail ? "$fail stage(s) failed" : "all stages passed"}]"
    writefile [file join $builddir signoff.txt] "[join $keep \n]\n"
}
if {$fail} { puts "SIGNOFF $block: $fail stage(s) failed"; exit 1 }
