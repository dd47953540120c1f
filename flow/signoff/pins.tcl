# pins.tcl -- the delivered pin order (issue 32). Sourced by signoff.tcl (the lvs stage); plain Tcl.
#
# netgen pairs pins by name, and the layout stage re-indexes the layout's ports to whatever order the
# netlist's .subckt line has, so a .subckt line with two ports exchanged passes LVS while every
# instance that connects the cell by position is wired wrong. The reference is each block's own
# declaration, 'pins ...' in blocks/<block>/block.tcl (flow/lib/block.tcl reads it): the lvs stage
# holds the .subckt line of the block, and of every block of ours that its LVS reference defines or
# includes (comp_a and bias inside the slice, the four blocks inside the transceiver), to it.
namespace eval ::sopins {}

proc ::sopins::slurp {f} { set h [open $f r]; set t [read $h]; close $h; return $t }

# Every .subckt of FILE and of the files it includes (.include / .inc, relative to the including
# file; recursively): list of {name pins file}, names in lower case, pins up to the first param=value.
# An include that cannot be read is an error (the check cannot run).
proc ::sopins::subckts {file {seen {}}} {
    set file [file normalize $file]
    if {$file in $seen} { return {} }
    lappend seen $file
    if {![file readable $file]} { error "cannot read $file" }
    set out {}
    set txt [regsub -all {\n\+} [slurp $file] " "]
    foreach line [split $txt \n] {
        if {[regexp -nocase {^\s*\.inc(?:lude)?\s+(.*?)\s*$} $line -> inc]} {
            set inc [string trim $inc "\"' "]
            if {[file pathtype $inc] ne "absolute"} { set inc [file join [file dirname $file] $inc] }
            if {![file readable $inc]} { error "[file tail $file] includes $inc, which cannot be read" }
            lappend out {*}[subckts $inc $seen]
        } elseif {[regexp -nocase {^\s*\.subckt\s+(\S+)\s*(.*)$} $line -> name rest]} {
            set pins {}
            foreach t [regexp -all -inline {\S+} $rest] {
                if {[string first = $t] >= 0} break
                lappend pins $t
            }
            lappend out [list [string tolower $name] $pins $file]
        }
    }
    return $out
}

# The difference of a .subckt's pin list ACTUAL from the declared DECL: "" when equal, else the reason:
#   "pins swapped: a <-> b"              two pins exchanged (named in the declared order)
#   "pin order: x y z, declared x z y"   the same pins in another order
#   "pins differ: no a; b not declared"  not the same pins
proc ::sopins::diff {decl actual} {
    if {$decl eq $actual} { return "" }
    if {[lsort $decl] ne [lsort $actual]} {
        set miss [lmap p $decl { expr {$p in $actual ? [continue] : $p} }]
        set extra [lmap p $actual { expr {$p in $decl ? [continue] : $p} }]
        set r {}
        if {[llength $miss]} { lappend r "no [join $miss {, }]" }
        if {[llength $extra]} { lappend r "[join $extra {, }] not declared" }
        if {![llength $r]} { lappend r "[join $actual { }], declared [join $decl { }]" }
        return "pins differ: [join $r {; }]"
    }
    set moved {}
    foreach d $decl a $actual { if {$d ne $a} { lappend moved [list $d $a] } }
    if {[llength $moved] == 2 && [lindex $moved 0 0] eq [lindex $moved 1 1] && [lindex $moved 0 1] eq [lindex $moved 1 0]} {
        return "pins swapped: [lindex $moved 0 0] <-> [lindex $moved 0 1]"
    }
    return "pin order: [join $actual { }], declared [join $decl { }]"
}

# The declared pins of the blocks BLOCKS ({name dir} pairs), read by the flow's own loader
# (flow/lib/block.tcl in ROOT) in an interpreter of its own: dict name -> pins ("" when the block
# declares none), or name -> {error MESSAGE} when its block.tcl cannot be read.
proc ::sopins::declared {root blocks} {
    set i [interp create]
    set out [dict create]
    if {[catch {
        foreach f {env spec cond block} { $i eval [list source [file join $root flow lib $f.tcl]] }
    } err]} {
        interp delete $i
        foreach {b dir} $blocks { dict set out $b [list error "the flow's block loader could not be read: $err"] }
        return $out
    }
    foreach {b dir} $blocks {
        if {[catch {$i eval [list ::soslice::block::load $b $dir]} d]} {
            dict set out $b [list error $d]
        } else {
            dict set out $b [list pins [dict get $d pins]]
        }
    }
    interp delete $i
    return $out
}

# The pin-order reasons of an LVS run: REF the LVS reference netlist of BLOCK (its block dir BDIR),
# XPINS the extracted top-level pins (in order), ROOT the repository. A block of ours is a .subckt
# whose name has a block dir with block.tcl beside BDIR (a scratch copy) or in ROOT/blocks. Returns
# {reasons checked}: reasons as in ::sopins::diff, prefixed by the cell's name for cells other than
# BLOCK; checked: the list of "cell: pins" lines that matched.
proc ::sopins::check {ref block bdir xpins root} {
    set reasons {}
    set checked {}
    if {[catch {::sopins::subckts $ref} subs]} { return [list [list "pin order not checked: $subs"] {}] }
    set ours [list $block $bdir]
    set found [dict create]
    foreach s $subs {
        lassign $s name pins file
        if {$name eq [string tolower $block]} { dict lappend found $block $pins; continue }
        foreach dir [list [file join [file dirname $bdir] $name] [file join $root blocks $name]] {
            if {[file readable [file join $dir block.tcl]]} {
                if {![dict exists $found $name]} { lappend ours $name $dir }
                dict lappend found $name $pins
                break
            }
        }
    }
    if {![dict exists $found $block]} { lappend reasons "no .subckt $block in the reference netlist" }
    set decl [::sopins::declared $root $ours]
    foreach {b dir} $ours {
        set who [expr {$b eq $block ? "" : "$b "}]
        lassign [dict get $decl $b] kind v
        if {$kind eq "error"} { lappend reasons "${who}pins not read: $v"; continue }
        if {![llength $v]} { lappend reasons "${who}declares no pins ([file join $dir block.tcl]: 'pins ...')"; continue }
        if {![dict exists $found $b]} continue
        foreach pins [lsort -unique [dict get $found $b]] {
            set r [::sopins::diff $v $pins]
            if {$r ne ""} { lappend reasons "$who$r" } else { lappend checked "$b: $v" }
        }
        # the extraction of the block itself, in the layout's port order (pins missing or extra are
        # the stage's own reasons: 'pin P not extracted', 'extra extracted pin P')
        if {$b eq $block && [lsort $xpins] eq [lsort $v]} {
            set r [::sopins::diff $v $xpins]
            if {$r ne ""} { lappend reasons "extracted $r" }
        }
    }
    return [list $reasons $checked]
}
