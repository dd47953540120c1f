# block.tcl -- load a block's declaration (blocks/<block>/block.tcl) and its condition grid.
# The grids and Monte Carlo counts are the spec's conditions (spec/conditions.tsv).
if {![namespace exists ::soslice::cond]} { source [file join [file dirname [info script]] cond.tcl] }
namespace eval ::soslice::block {
    variable grids [dict create typ [::soslice::cond::get grid.typ] short [::soslice::cond::get grid.short] xcheck [::soslice::cond::get grid.xcheck]]
    variable nmc [dict create typ [::soslice::cond::get mc.typ] short [::soslice::cond::get mc.short] full [::soslice::cond::get mc.full] xcheck [::soslice::cond::get mc.xcheck]]
}

proc ::soslice::block::grid {name} {
    variable grids
    if {$name eq "full"} {
        set g {}
        foreach c [::soslice::cond::get corners.full] { foreach t [::soslice::cond::get temps] { foreach v [::soslice::cond::get vdds] { lappend g [list $c $t $v] } } }
        return $g
    }
    # every corner of the full grid at the typical temperature and supply, and the short grid's
    # extremes: the grid of an expensive Monte Carlo bench in the full run (-fullgrid corners)
    if {$name eq "corners"} {
        set g {}
        foreach c [::soslice::cond::get corners.full] { lappend g [list $c 27 3.3] }
        foreach p [dict get $grids short] { if {$p ni $g} { lappend g $p } }
        return $g
    }
    if {![dict exists $grids $name]} { ::soslice::fail "unknown grid '$name' (known: typ short corners full xcheck)" }
    return [dict get $grids $name]
}

proc ::soslice::block::dir {block} {
    set d [file join $::soslice::root blocks $block]
    if {![file isdirectory $d]} { ::soslice::fail "no block folder blocks/$block" }
    return $d
}

# Evaluate blocks/<block>/block.tcl (or -blockdir) and return its declaration dict:
#   netlist, benches {name {file .. mc .. vars .. grid ..}}, figures {list of dicts}
proc ::soslice::block::load {block {bdir ""}} {
    if {$bdir eq ""} { set bdir [dir $block] }
    set decl [file join $bdir block.tcl]
    if {![file readable $decl]} { ::soslice::fail "blocks/$block has no block.tcl" }
    set i [interp create]
    $i eval [list set blockdir $bdir]
    set ::soslice::block::cur [dict create block $block dir $bdir netlist [file join $bdir $block.spice] benches {} figures {} xchecks {} supplies {} uses {} uselevel {} pins {}]
    $i alias bench ::soslice::block::decl_bench
    $i alias figure ::soslice::block::decl_figure
    $i alias netlist ::soslice::block::decl_netlist
    $i alias plot ::soslice::block::decl_plot
    $i alias fault ::soslice::block::decl_fault
    $i alias report ::soslice::block::decl_report
    $i alias xcheck ::soslice::block::decl_xcheck
    $i alias supply ::soslice::block::decl_supply
    $i alias uses ::soslice::block::decl_uses
    $i alias pins ::soslice::block::decl_pins
    # [cond NAME]: a condition of the table (spec/conditions.tsv), e.g. -vars [list RLOAD [cond bus.rload]]
    $i alias cond ::soslice::cond::get
    # [least NAME], [greatest NAME]: the least and the greatest value of a condition as a number (the
    # grid's lowest and highest supply, the lightest and heaviest load), whatever the file's order
    $i alias least ::soslice::cond::least
    $i alias greatest ::soslice::cond::greatest
    # [pairs {VAR NAME ...}]: cases taking the i-th value of every named condition together, e.g.
    # pairs {EDGE bus.edge RLOAD bus.rload} -> {{EDGE 3.75n RLOAD 40} {EDGE 18.75n RLOAD 45}}
    $i alias pairs ::soslice::block::pairs
    if {[catch {$i eval [::soslice::readfile $decl]} err]} {
        interp delete $i
        ::soslice::fail "blocks/$block/block.tcl: $err"
    }
    interp delete $i
    set d $::soslice::block::cur
    if {![file readable [dict get $d netlist]]} { ::soslice::fail "block $block: netlist [dict get $d netlist] missing" }
    return $d
}

# Whether bench NAME of a loaded block runs at LEVEL: not on the extracted netlist when it is
# declared -pexgrid none (the reason is written beside the declaration). The planner, the checker
# (a figure of such a bench is NOT RUN there) and the cross-checks (one whose first measurement does
# not run there does not apply) ask this.
proc ::soslice::block::runs_at {decl name level} {
    return [expr {!($level eq "pex" && [dict get $decl benches $name pexgrid] eq "none")}]
}

proc ::soslice::block::pairs {spec} {
    set n ""
    foreach {var name} $spec {
        set l [llength [::soslice::cond::get $name]]
        if {$n ne "" && $l != $n} { ::soslice::fail "pairs: conditions [join [dict values $spec] {, }] have different numbers of values" }
        set n $l
    }
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        set c {}
        foreach {var name} $spec { lappend c $var [lindex [::soslice::cond::get $name] $i] }
        lappend out $c
    }
    return $out
}

proc ::soslice::block::opts {what allowed args} {
    if {[llength $args] % 2} { ::soslice::fail "$what: options must come in pairs: $args" }
    set o [dict create]
    foreach {k v} $args {
        set k [string trimleft $k -]
        if {$k ni $allowed} { ::soslice::fail "$what: unknown option -$k (allowed: [join $allowed {, }])" }
        dict set o $k $v
    }
    return $o
}

# 'uses ?-level sch? BLOCK ..': other blocks of ours that this block's benches instantiate (the
# regulator's benches hold the bandgap): a bench template gets @DUT_<BLOCK>@ (upper case), that block's
# netlist at the same level (its extraction of the same RC style on the extracted level). '-level sch'
# holds them at schematic level at both levels: the block's own extracted check then carries its own
# parasitics only (the transmitter's extracted benches ran 3x faster with the regulator and bandgap
# schematic, its figures within 2.6 mV and 3 ps; those blocks' extracted figures are their own checks').
proc ::soslice::block::decl_uses {args} {
    variable cur
    set fixed ""
    if {[lindex $args 0] eq "-level"} {
        set fixed [lindex $args 1]
        set args [lrange $args 2 end]
        if {$fixed ne "sch"} { ::soslice::fail "uses: -level takes only sch (the used blocks' schematic netlists at both levels)" }
    }
    foreach b $args {
        if {$b eq [dict get $cur block]} { ::soslice::fail "uses: a block does not use itself" }
        dir $b
        dict lappend cur uses $b
        if {$fixed ne ""} { dict set cur uselevel $b $fixed }
    }
}

# 'pins P1 P2 ...': the block's delivered pin list, in the order of its .subckt line (issue 32). The
# netlist cannot be its own reference (the layout follows whatever order it has): the LVS stage holds
# the .subckt line of the block, and of every block of ours a netlist defines or includes, to this;
# the datasheet prints it. A block that declares none fails LVS.
proc ::soslice::block::decl_pins {args} {
    variable cur
    if {[llength [dict get $cur pins]]} { ::soslice::fail "pins: declared twice" }
    if {![llength $args]} { ::soslice::fail "pins: no pin given" }
    foreach p $args {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_\[\]<>.]*$} $p]} { ::soslice::fail "pins: '$p' is not a pin name" }
    }
    if {[llength [lsort -unique $args]] != [llength $args]} { ::soslice::fail "pins: a pin is named twice in '$args'" }
    dict set cur pins $args
}

proc ::soslice::block::decl_netlist {path} {
    variable cur
    dict set cur netlist [file join [dict get $cur dir] $path]
}

proc ::soslice::block::decl_bench {name args} {
    variable cur
    set o [opts "bench $name" {file mc vars cases grid pexgrid fullgrid levelvars role} {*}$args]
    if {![dict exists $o file]} { ::soslice::fail "bench $name: -file is required" }
    set f [file join [dict get $cur dir] [dict get $o file]]
    if {![file readable $f]} { ::soslice::fail "bench $name: template $f not found" }
    set b [dict create file $f mc 0 vars {} cases {} grid "" pexgrid "" fullgrid "" levelvars {} role ""]
    set b [dict merge $b $o]
    dict set b file $f
    if {[dict get $b grid] ni {"" typ short full}} { ::soslice::fail "bench $name: -grid must be typ, short or full" }
    # -role xcheck: a bench of the independent cross-checks (run by 'xcheck' on its grid, not by 'check')
    # -role em: an operating point on the extracted netlist whose node voltages give every extracted
    # resistor's current ('em BLOCK', flow/lib/em.tcl; run on its grid at the extracted level only)
    if {[dict get $b role] ni {"" xcheck em}} { ::soslice::fail "bench $name: -role must be xcheck, em or absent" }
    foreach c [dict get $b cases] {
        if {[catch {dict size $c}] || [dict size $c] == 0} { ::soslice::fail "bench $name: each -cases entry is a {VAR value ...} list" }
    }
    if {[dict get $b fullgrid] ni {"" typ short corners full}} { ::soslice::fail "bench $name: -fullgrid must be typ, short, corners or full" }
    if {[dict get $b pexgrid] ni {"" none typ short full}} { ::soslice::fail "bench $name: -pexgrid must be none, typ, short or full" }
    dict set cur benches $name $b
}

proc ::soslice::block::decl_figure {row args} {
    variable cur
    # -at {VAR value ..}: the stimulus a result was measured at when its bench holds several in one
    # run (the transmitter's one transient measures both bit rates: -at {RATE 10}); the conditions
    # test (flow/lib/cond.tcl) holds these against the row as it holds a bench's variables
    set o [opts "figure $row" {bench when result expr stat decode at} {*}$args]
    if {[dict exists $o at] && [llength [dict get $o at]] % 2} { ::soslice::fail "figure $row: -at takes {VAR value ...}" }
    if {![dict exists $o bench] && ![dict exists $o decode]} { ::soslice::fail "figure $row: -bench is required" }
    if {[dict exists $o bench] && ![dict exists [dict get $cur benches] [dict get $o bench]]} {
        ::soslice::fail "figure $row: bench '[dict get $o bench]' is not declared (declare benches first)"
    }
    set n 0
    foreach k {result expr decode} { if {[dict exists $o $k]} { incr n } }
    if {$n != 1} { ::soslice::fail "figure $row: give exactly one of -result, -expr, -decode" }
    set f [dict merge [dict create row $row when {} stat value at {}] $o]
    if {[dict get $f stat] ni {value mean sigma3 max min absmax}} {
        ::soslice::fail "figure $row: -stat must be value, mean, sigma3, max, min or absmax"
    }
    dict lappend cur figures $f
}

proc ::soslice::block::decl_plot {name args} {
    variable cur
    set o [opts "plot $name" {bench when signals title ylabel eye kind xlabel result unit bins} {*}$args]
    set p [dict merge [dict create name $name when {} title $name ylabel V eye 0 kind wave xlabel "" result "" unit V bins 10 signals {}] $o]
    if {[dict get $p kind] ni {wave eye sweep histogram bode}} { ::soslice::fail "plot $name: -kind must be wave, eye, sweep, histogram or bode" }
    if {[dict get $p kind] eq "bode" && [llength [dict get $p signals]] != 2} { ::soslice::fail "plot $name: a bode plot has two signals (the gain in dB, the phase in deg)" }
    set need [expr {[dict get $p kind] eq "histogram" ? {bench result} : {bench signals}}]
    foreach k $need { if {![dict exists $o $k]} { ::soslice::fail "plot $name: -$k is required" } }
    if {[dict get $p kind] eq "histogram" && [catch {::soslice::spec::factor [dict get $p unit]}]} { ::soslice::fail "plot $name: unknown unit '[dict get $p unit]'" }
    if {![string is integer -strict [dict get $p bins]] || [dict get $p bins] < 2} { ::soslice::fail "plot $name: -bins is an integer of 2 or more" }
    dict lappend cur plots $p
}

# A measured result with no table row, printed in the datasheet (e.g. comp_b's kickback):
#   report NAME -bench B -result RES -unit U -what TEXT
# The datasheet lists its range per bench condition at both levels, from results-<grid>.tsv.
proc ::soslice::block::decl_report {name args} {
    variable cur
    set o [opts "report $name" {bench result unit what} {*}$args]
    foreach k {bench result unit what} { if {![dict exists $o $k]} { ::soslice::fail "report $name: -$k is required" } }
    if {![dict exists [dict get $cur benches] [dict get $o bench]]} {
        ::soslice::fail "report $name: bench '[dict get $o bench]' is not declared (declare benches first)"
    }
    if {[catch {::soslice::spec::factor [dict get $o unit]}]} { ::soslice::fail "report $name: unknown unit '[dict get $o unit]'" }
    dict lappend cur reports [dict merge [dict create name $name] $o]
}

# A cross-check of a reported figure by an independent measurement (issue 17; flow/lib/xcheck.tcl):
#   xcheck NAME -ref {bench B result R ..} -x {bench XB ..} ?-match {VAR ..}? -tol {ABS REL} -unit U -why TEXT ?-plants {..}?
proc ::soslice::block::decl_xcheck {name args} {
    variable cur
    set o [opts "xcheck $name" {ref x match tol unit why plants samples} {*}$args]
    foreach k {ref x tol unit why} { if {![dict exists $o $k]} { ::soslice::fail "xcheck $name: -$k is required" } }
    foreach side {ref x} {
        set sp [dict get $o $side]
        if {[catch {dict size $sp}] || ![dict exists $sp bench]} { ::soslice::fail "xcheck $name: -$side is a dict with a bench" }
        if {![dict exists [dict get $cur benches] [dict get $sp bench]]} { ::soslice::fail "xcheck $name: bench '[dict get $sp bench]' is not declared" }
    }
    if {[dict get $o x bench] eq [dict get $o ref bench]} { ::soslice::fail "xcheck $name: the second measurement shares the first one's bench" }
    if {[dict get $cur benches [dict get $o ref bench] role] eq "xcheck"} { ::soslice::fail "xcheck $name: the first measurement is a figure's bench, not a cross-check bench" }
    if {[llength [dict get $o tol]] != 2} { ::soslice::fail "xcheck $name: -tol is {ABS REL}" }
    if {[catch {::soslice::spec::factor [dict get $o unit]}]} { ::soslice::fail "xcheck $name: unknown unit '[dict get $o unit]'" }
    dict lappend cur xchecks [dict merge [dict create name $name match {} plants {} samples 0] $o]
}

# The block's average supply current, for the current-density check of its supply pins (issue 18;
# flow/lib/em.tcl): 'supply -bench B -result R ?-when {VAR value ..}?'. The check takes the largest
# magnitude of R over every stored result of B (each grid, both levels); several declarations: the
# largest of all.
proc ::soslice::block::decl_supply {args} {
    variable cur
    set o [opts "supply" {bench result when} {*}$args]
    foreach k {bench result} { if {![dict exists $o $k]} { ::soslice::fail "supply: -$k is required" } }
    if {![dict exists [dict get $cur benches] [dict get $o bench]]} { ::soslice::fail "supply: bench '[dict get $o bench]' is not declared (declare benches first)" }
    dict lappend cur supplies [dict merge [dict create when {}] $o]
}

# A planted netlist fault (issue 7): 'fault NAME -edit {REGEXP REPLACEMENT} -expect ROWID -note TEXT
#   ?-file PATH? ?-bench NAME? ?-grid G?'. PATH (relative to the block folder, default <block>.spice)
# is the netlist edited, in a scratch copy of all block folders; -bench runs only that bench.
# The flow applies the regsub to a scratch copy of the netlist (never the committed one) and the
# check of row ROWID must then FAIL.
proc ::soslice::block::decl_fault {name args} {
    variable cur
    set o [opts "fault $name" {edit expect note grid file bench} {*}$args]
    foreach k {edit expect} { if {![dict exists $o $k]} { ::soslice::fail "fault $name: -$k is required" } }
    if {[llength [dict get $o edit]] != 2} { ::soslice::fail "fault $name: -edit takes {REGEXP REPLACEMENT}" }
    dict lappend cur faults [dict merge [dict create name $name note "" grid typ file [dict get $cur block].spice] $o]
}
