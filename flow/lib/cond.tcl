# cond.tcl -- the conditions the table's rows are measured at, read from spec/conditions.tsv.
# The grids, the Monte Carlo counts and seed, the bus source's load and every bench value a
# block.tcl takes with [cond NAME] come from there (tests/conditions.test compares them with the
# rows' conditions text and with what the benches run).
namespace eval ::soslice::cond {
    variable data
    variable path ""
    variable here [file dirname [file normalize [info script]]]
}

proc ::soslice::cond::load {{p ""}} {
    variable data
    variable path
    if {$p eq ""} { set p [file join $::soslice::root spec conditions.tsv] }
    if {![file readable $p]} { ::soslice::fail "conditions file $p not readable" }
    array unset data
    set n 0
    foreach line [split [::soslice::readfile $p] \n] {
        incr n
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        set f [split $line \t]
        if {[llength $f] != 4} { ::soslice::fail "[file tail $p]:$n: expected 4 tab-separated fields (name value unit what), found [llength $f]" }
        lassign $f name value unit what
        if {$name eq "name"} continue
        if {[catch {llength $value}]} { ::soslice::fail "[file tail $p]:$n: value of $name is not a list" }
        if {[info exists data($name)]} { ::soslice::fail "[file tail $p]:$n: $name given twice" }
        set data($name) $value
    }
    set path $p
}

# The value (a list) of condition NAME.
proc ::soslice::cond::get {name} {
    variable data
    variable path
    if {$path eq ""} { load }
    if {![info exists data($name)]} { ::soslice::fail "spec/conditions.tsv has no condition '$name'" }
    return $data($name)
}

proc ::soslice::cond::names {} {
    variable data
    variable path
    if {$path eq ""} { load }
    return [lsort [array names data]]
}

# The full grid in words, for the datasheets and the report (and the header of full-grid.txt).
proc ::soslice::cond::grid_text {} {
    return "[llength [get corners.full]] corners {[get corners.full]} x {[join [get temps] {, }]} C x {[join [get vdds] {, }]} V, Monte Carlo [get mc.full] samples per point"
}

# The grid a full-grid.txt was run on (its header, from grid_text), or a note that it names none.
proc ::soslice::cond::grid_of {fullgridfile} {
    set first [lindex [split [::soslice::readfile $fullgridfile] \n] 0]
    if {[regexp {; grid: (.*)$} $first -> g]} { return $g }
    return "the grid of its day (its header names none: run before the resistor/capacitor corners)"
}

# Magic RC-extraction style paired with a transistor corner in the extracted check.
proc ::soslice::cond::rcstyle {corner} {
    set p [get rc.pairs]
    if {![dict exists $p $corner]} { ::soslice::fail "spec/conditions.tsv rc.pairs has no RC style for corner $corner" }
    return [dict get $p $corner]
}

# ---------------------------------------------------------------------------------------------
# The rows' conditions text against this data and against what the benches run (tests/conditions.test).

# What a row's conditions text (and its parameter's rate) asks, as {KEY values}: grid short|tt, RATE,
# EDGE, RLOAD, SWING, CM, CLOAD (SI numbers), MC 1. Each number is read from the text.
proc ::soslice::cond::row_needs {row} {
    set c [dict get $row conditions]
    set p [dict get $row parameter]
    set n [dict create]
    if {[regexp {PVT grid} $c]} { dict set n grid full }
    if {[regexp {tt and extreme corners} $c]} { dict set n grid short }
    if {[regexp {tt_mm and grid corners} $c]} { dict set n grid mc }
    if {[regexp {Monte Carlo|tt_mm|fixed seed} "$p $c"]} { dict set n MC 1 }
    if {[regexp {uBus \+-([0-9.]+) mV} $c -> mv]} { dict set n SWING [expr {$mv / 1000.0}] }
    if {[regexp {edges ([0-9.]+) and ([0-9.]+) ns|([0-9.]+)/([0-9.]+) ns edges} $c -> a b a2 b2]} {
        if {$a eq ""} { set a $a2; set b $b2 }
        dict set n EDGE [list [expr {$a * 1e-9}] [expr {$b * 1e-9}]]
    }
    if {[regexp {([0-9]+)/([0-9]+) ohm} $c -> a b]} { dict set n RLOAD [list [expr {double($a)}] [expr {double($b)}]] }
    if {[regexp {([0-9.]+) pF} $c -> pf]} { dict set n CLOAD [expr {$pf * 1e-12}] }
    if {[regexp {CM ([0-9.]+) V} $c -> cm]} { dict set n CM [expr {double($cm)}] }
    if {[regexp {([0-9]+) and ([0-9]+) Mbit/s} $c -> a b]} {
        dict set n RATE [list [expr {double($a)}] [expr {double($b)}]]
    } elseif {[regexp {([0-9]+) Mbit/s} "$p $c" -> a]} {
        dict set n RATE [list [expr {double($a)}]]
    }
    # phase 2 (issue 20): the transmitter's input edges, the regulator's loads, the bandgap's sweep and ramps
    if {[regexp {TxD edges ([0-9.]+) ns} $c -> e]} { dict set n TXD_EDGE [expr {$e * 1e-9}] }
    if {[regexp {load ([0-9.]+) and ([0-9.]+) mA} $c -> a b]} { dict set n LOAD [list [expr {$a * 1e-3}] [expr {$b * 1e-3}]] }
    if {[regexp {(-?[0-9]+)\.\.(-?[0-9]+) C \(([0-9]+) C steps\)} "$p $c" -> a b st]} { dict set n TC_TEMPS [list $a $b $st] }
    if {[regexp {ramps ([0-9.]+) us and ([0-9.]+) ms} $c -> a b]} { dict set n RAMPS [list [expr {$a * 1e-6}] [expr {$b * 1e-3}]] }
    return $n
}

proc ::soslice::cond::num {v} {
    # (the numbers are read as the bus source reads them; a block declaration may be loaded without it)
    if {[info commands ::soslice::bus::num] eq ""} { source [file join $::soslice::cond::here bus.tcl] }
    return [::soslice::bus::num $v]
}
proc ::soslice::cond::nums {l} { lsort -real -unique [lmap v $l { num $v }] }
proc ::soslice::cond::same {a b} { expr {[nums $a] eq [nums $b]} }
# The value of condition NAME (a list of numbers, SPICE suffixes allowed) that is the least or the
# greatest as a number, as the table writes it: the grid's lowest and highest supply, the lightest and
# heaviest load (block.tcl: [least vdds], [greatest reg.load]), whatever order the file lists them in.
proc ::soslice::cond::pick {side l} {
    set best ""
    foreach v $l {
        if {$best eq "" || ($side eq "least" ? [num $v] < [num $best] : [num $v] > [num $best])} { set best $v }
    }
    if {$best eq ""} { ::soslice::fail "no value to take the $side of" }
    return $best
}
proc ::soslice::cond::least {name} { pick least [get $name] }
proc ::soslice::cond::greatest {name} { pick greatest [get $name] }

# Violations (a list of lines; none when all agree) of the rows that the blocks measure:
# 1. each number a row's text names equals the condition data (bus.swing or bus.swing_cmr, bus.edge,
#    bus.rload, bus.cload, bus.cm, bus.rate);
# 2. the benches of every figure of the row, over the short grid (CI) and the full grid: a grid row
#    runs at every point of the grid (the full run) and at the short grid's three (CI); a Monte Carlo
#    row at tt in CI and at the short grid's points in the full run; every value of EDGE, RLOAD and
#    RATE the row names runs, and no other; SWING and CM are the row's in every run; a Monte Carlo
#    row's bench is a Monte Carlo bench drawn with the spec's seed.
# plans: dict block -> dict {short RUNS full RUNS} (sim::plan of each); decls: block -> declaration.
proc ::soslice::cond::compare {rows decls plans} {
    set out {}
    set short [get grid.short]
    set full [::soslice::block::grid full]
    dict for {id row} $rows {
        set need [row_needs $row]
        # 1. the text against the data (the transmitter's and transceiver's rows against tx.*: the load
        # the transmitter drives; the receiver's rows against bus.*: the load the bus source drives)
        set tx [expr {[dict get $row scope] in {tx transceiver}}]
        foreach {k name} [list EDGE bus.edge RLOAD [expr {$tx ? "tx.rload" : "bus.rload"}] CLOAD [expr {$tx ? "tx.cload" : "bus.cload"}] \
                              CM bus.cm TXD_EDGE tx.txd_edge LOAD reg.load TC_TEMPS bg.tc_temps RAMPS bg.ramps] {
            if {[dict exists $need $k] && ![same [dict get $need $k] [get $name]]} {
                lappend out "$id: its conditions say $k [dict get $need $k], spec/conditions.tsv $name [get $name]"
            }
        }
        if {[dict exists $need SWING]} {
            set sw [expr {[regexp {common-mode range} [dict get $row parameter]] ? "bus.swing_cmr" : "bus.swing"}]
            if {![same [dict get $need SWING] [get $sw]]} { lappend out "$id: its conditions say uBus +-[dict get $need SWING] V, spec/conditions.tsv $sw [get $sw]" }
        }
        if {[dict exists $need RATE]} {
            set rn [expr {$tx ? "tx.rate" : "bus.rate"}]
            foreach r [dict get $need RATE] {
                if {$r ni [nums [get $rn]]} { lappend out "$id: rate $r Mbit/s is not in spec/conditions.tsv $rn [get $rn]" }
            }
        }
        # 2. the benches of every block that measures the row
        dict for {block decl} $decls {
            set figs [lmap f [dict get $decl figures] { expr {[dict get $f row] eq $id && [dict exists $f bench] ? $f : [continue]} }]
            if {![llength $figs]} continue
            foreach gname {short full} {
                set pts {}
                set vals [dict create]
                foreach f $figs {
                    set b [dict get $decl benches [dict get $f bench]]
                    if {[dict exists $need MC] && ![dict get $b mc]} {
                        if {$gname eq "short"} { lappend out "$id: $block bench [dict get $f bench] is not a Monte Carlo bench" }
                        continue
                    }
                    foreach r [dict get $plans $block $gname] {
                        if {[dict get $r bench] ne [dict get $f bench]} continue
                        if {![::soslice::check::matches $r [dict get $f when]]} continue
                        lappend pts [list [dict get $r corner] [dict get $r temp] [dict get $r vdd]]
                        foreach k {EDGE RLOAD RATE SWING CM} {
                            if {[dict exists $r vars $k]} { dict lappend vals $k [dict get $r vars $k] } elseif {[dict exists $f at $k]} {
                                # measured inside one run at the stimulus the figure declares (-at)
                                dict lappend vals $k [dict get $f at $k]
                            } else { dict lappend vals $k - }
                        }
                    }
                }
                if {![llength $pts]} { lappend out "$id: $block has no run for it on the $gname grid"; continue }
                set pts [lsort -unique $pts]
                set want {}
                if {[dict exists $need grid]} {
                    switch -- [dict get $need grid]/$gname {
                        full/short - mc/full - short/short - short/full { set want $short }
                        full/full { set want $full }
                        mc/short { set want [list [lindex $short 0]] }
                    }
                }
                set miss [lmap p $want { expr {$p in $pts ? [continue] : [join $p /]} }]
                if {[llength $miss]} { lappend out "$id: $block ($gname grid) does not run at [join [lrange $miss 0 4] {, }][expr {[llength $miss] > 5 ? " (and [expr {[llength $miss] - 5}] more)" : ""}]" }
                if {$gname ne "short"} continue
                foreach k {EDGE RLOAD RATE} {
                    if {![dict exists $need $k]} continue
                    set got [dict get $vals $k]
                    if {"-" in $got} { lappend out "$id: $block runs without $k (the row says [dict get $need $k])"; continue }
                    if {![same $got [dict get $need $k]]} { lappend out "$id: $block runs $k [lsort -unique $got], the row says [dict get $need $k]" }
                }
                foreach k {SWING CM} {
                    if {![dict exists $need $k]} continue
                    set got [lsort -unique [dict get $vals $k]]
                    if {"-" in $got} { lappend out "$id: $block runs a bench without $k (the row says [dict get $need $k])"; continue }
                    if {![same $got [dict get $need $k]]} { lappend out "$id: $block runs $k $got, the row says [dict get $need $k]" }
                }
            }
        }
    }
    # the Monte Carlo seed and the extraction pairs are the data's
    if {$::soslice::sim::seed != [get mc.seed]} { lappend out "the flow's Monte Carlo seed $::soslice::sim::seed is not spec/conditions.tsv mc.seed [get mc.seed]" }
    # every corner a grid holds has its RC style, each a corner the model library knows; the style
    # follows the resistor/capacitor corner (rh: hrhc, rl: lrlc, none: nom)
    set used [get corners.full]
    foreach g {grid.typ grid.short grid.xcheck} { foreach p [get $g] { lappend used [lindex $p 0] } }
    foreach c [lsort -unique $used] {
        if {[catch {::soslice::models::split_corner $c} fr]} { lappend out "grid corner $c: $fr"; continue }
        if {![dict exists [get rc.pairs] $c]} { lappend out "rc.pairs gives no RC-extraction style for corner $c"; continue }
        set want [dict get {"" nom rh hrhc rl lrlc rhcl hrhc rlch lrlc} [lindex $fr 1]]
        if {[dict get [get rc.pairs] $c] ne $want} { lappend out "rc.pairs pairs $c with [dict get [get rc.pairs] $c], its resistor corner asks $want" }
    }
    return $out
}
