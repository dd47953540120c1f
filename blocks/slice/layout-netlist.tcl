# layout-netlist.tcl -- read blocks/slice/slice.spice for the slice layout (plain Tcl, no Magic).
#
#   slice::read_netlist FILE TOP
#       flattens .subckt TOP through every subckt defined in FILE itself; instances of cells
#       defined only in included files (bias, comp_a, ...) stay hierarchical.
#       Sets
#         slice::devs : list of {inst model w l nf {term net ...}}   (MOS: g sd0=source sd1=drain
#                       ring=body; resistor: gt=first node gb=second node ring=third node)
#         slice::subs : list of {inst cell {pin net ...}}
#       Flattened instance names join the path with "_" (Xcore_Xflt_XMC); internal nets
#       with "/" (Xcore/Xflt/v1); nets of TOP keep their names.

namespace eval slice {
    variable devs {}
    variable subs {}
    variable defs
    array set defs {}
    variable pinsof
    array set pinsof {}
}

proc slice::spice_lines {file} {
    set h [open $file r]
    set txt [read $h]
    close $h
    set txt [regsub -all {\n\+} $txt " "]
    set out {}
    foreach line [split $txt \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set line [regsub {\s;.*$} $line ""]
        lappend out $line
    }
    return $out
}

# collect .subckt definitions of FILE (and, for pin lists only, of its .include files)
proc slice::scan {file {bodies 1}} {
    variable defs
    variable pinsof
    set cur ""
    foreach line [slice::spice_lines $file] {
        set w [regexp -all -inline {\S+} $line]
        set k [string tolower [lindex $w 0]]
        if {$k eq ".include" || $k eq ".inc"} {
            set f [string trim [lindex $w 1] {"'}]
            set f [file join [file dirname $file] $f]
            if {![file exists $f] && [llength [info procs ::slice::blockfile]]} {
                # scratch copy of the block: the sibling block's netlist from the repository
                catch {set f [slice::blockfile [file tail [file dirname $f]] [file tail $f]]}
            }
            if {[file exists $f]} { slice::scan $f 0 }
        } elseif {$k eq ".subckt"} {
            set cur [lindex $w 1]
            set pins {}
            foreach t [lrange $w 2 end] {
                if {[string first = $t] >= 0} break
                lappend pins $t
            }
            set pinsof($cur) $pins
            if {$bodies} { set defs($cur) {} }
        } elseif {$k eq ".ends"} {
            set cur ""
        } elseif {$cur ne "" && $bodies} {
            lappend defs($cur) $w
        }
    }
}

proc slice::flatten {cell path netmap} {
    variable defs
    variable pinsof
    variable devs
    variable subs
    foreach w $defs($cell) {
        set inst [lindex $w 0]
        set params [dict create]
        set nodes {}
        foreach t [lrange $w 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $t -> k v]} {
                dict set params [string tolower $k] $v
            } else {
                lappend nodes $t
            }
        }
        set model [lindex $nodes end]
        set nodes [lrange $nodes 0 end-1]
        set nets {}
        foreach n $nodes {
            if {[dict exists $netmap $n]} {
                lappend nets [dict get $netmap $n]
            } elseif {$path eq ""} {
                lappend nets $n
            } else {
                lappend nets "$path/$n"
            }
        }
        set name [expr {$path eq "" ? $inst : "[string map {/ _} $path]_$inst"}]
        set ipath [expr {$path eq "" ? $inst : "$path/$inst"}]
        if {[info exists defs($model)]} {
            set m [dict create]
            foreach p $pinsof($model) n $nets { dict set m $p $n }
            slice::flatten $model $ipath $m
        } elseif {[string match -nocase *fet* $model]} {
            lassign $nets d g s b
            set nf [expr {[dict exists $params nf] ? [dict get $params nf] : 1}]
            lappend devs [list $name $model [dict get $params w] [dict get $params l] $nf \
                              [list g $g sd0 $s sd1 $d ring $b]]
        } elseif {[string match -nocase *res* $model]} {
            lassign $nets a b sub
            lappend devs [list $name $model 0 [dict get $params l] 1 [list gt $a gb $b ring $sub]]
        } elseif {[info exists pinsof($model)]} {
            set m {}
            foreach p $pinsof($model) n $nets { lappend m $p $n }
            lappend subs [list $name $model $m]
        } else {
            error "slice::flatten: unknown model $model ($inst in $cell)"
        }
    }
}

proc slice::read_netlist {file top} {
    variable devs {}
    variable subs {}
    slice::scan $file 1
    slice::flatten $top "" [dict create]
}
