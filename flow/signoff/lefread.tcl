# lefread.tcl -- read the kit's technology LEF and our cells' LEFs (plain Tcl, no tool).
#   ::lefread::techlef                    path of the kit's technology LEF ($PDK_ROOT/$PDK, nominal)
#   ::lefread::layers TLEF                dict layer -> {type T width W jdc J junit mA/um|mA/via
#                                         rsq ohm/square (routing) rcut ohm/cut (via)}
#                                         (WIDTH: the minimum width; DCCURRENTDENSITY AVERAGE: the kit's
#                                         average-current limit, given at Tj = 90 C)
#   ::lefread::pins LEF CELL              dict pin -> {use U dir D rects {{layer x0 y0 x1 y1} ...}}
namespace eval ::lefread {}

proc ::lefread::techlef {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} { error "PDK_ROOT is not set" }
    set pdk [expr {[info exists ::env(PDK)] && $::env(PDK) ne "" ? $::env(PDK) : "sky130A"}]
    set f [file join $::env(PDK_ROOT) $pdk libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef]
    if {![file readable $f]} { error "kit $pdk has no technology LEF (looked for $f)" }
    return $f
}

proc ::lefread::slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }

proc ::lefread::layers {tlef} {
    set out [dict create]
    # line by line: LAYER name ... END name (Tcl's regexp takes the greediness of its first quantifier)
    set blocks [dict create]
    set cur ""
    foreach line [split [slurp $tlef] \n] {
        if {$cur eq ""} {
            if {[regexp {^LAYER\s+(\S+)\s*$} $line -> cur]} { dict set blocks $cur "" }
        } elseif {[regexp "^END\\s+$cur\\s*\$" $line]} {
            set cur ""
        } else {
            dict append blocks $cur "$line\n"
        }
    }
    dict for {name body} $blocks {
        set d [dict create type "" width "" jdc "" junit "" rsq "" rcut ""]
        regexp {(?n)^\s*TYPE\s+(\S+)\s*;} $body -> t; dict set d type $t
        # the minimum width: a WIDTH statement with one value (SPACINGTABLE's WIDTH rows have two)
        if {[regexp {(?n)^\s*WIDTH\s+([0-9.]+)\s*;} $body -> w]} { dict set d width $w }
        if {[regexp {(?n)^\s*DCCURRENTDENSITY\s+AVERAGE\s+([0-9.]+)\s*;\s*#?\s*(mA/um|mA per via)?} $body -> j u]} {
            dict set d jdc $j
            dict set d junit [expr {$u eq "mA per via" ? "mA/via" : "mA/um"}]
        }
        # sheet resistance (ohm/square) of a routing layer, resistance of one cut of a via layer
        if {[regexp {(?n)^\s*RESISTANCE\s+RPERSQ\s+([0-9.]+)\s*;} $body -> r]} { dict set d rsq $r
        } elseif {[regexp {(?n)^\s*RESISTANCE\s+([0-9.]+)\s*;} $body -> r]} { dict set d rcut $r }
        dict set out $name $d
    }
    if {![dict size $out]} { error "no LAYER in $tlef" }
    return $out
}

proc ::lefread::pins {lef cell} {
    set txt [slurp $lef]
    if {![regexp "(?s)MACRO\\s+$cell\\s*\n(.*?)\nEND\\s+$cell\\y" $txt -> body]} { error "no MACRO $cell in $lef" }
    set out [dict create]
    foreach {all name pb} [regexp -all -inline {(?s)\n\s*PIN\s+(\S+)\s*\n(.*?)\n\s*END\s+\1\y} $body] {
        set use SIGNAL; set dir ""
        regexp {USE\s+(\S+)\s*;} $pb -> use
        regexp {DIRECTION\s+(\S+)\s*;} $pb -> dir
        set rects {}
        set layer ""
        foreach line [split $pb \n] {
            if {[regexp {^\s*LAYER\s+(\S+)\s*;} $line -> layer]} continue
            if {[regexp {^\s*RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;} $line -> a b c d]} { lappend rects [list $layer $a $b $c $d] }
        }
        dict set out $name [dict create use $use dir $dir rects $rects]
    }
    return $out
}
