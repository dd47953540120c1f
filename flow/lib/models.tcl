# models.tcl -- the reduced model library, cut at run time from the kit into the cache.
#
# Holds only the kit devices soslice uses, with the five transistor corners (tt ss ff sf fs), each
# also composed with the kit's resistor and capacitor corners (issue 19: <fet>_rh = resistors high +
# capacitors high, _rl = both low, _rhcl = resistors high + capacitors low, _rlch = the reverse; the
# kit's parameters_res_high/low and parameters_cap_high/low, as its sections hh ll hl lh compose them
# with tt), and the mismatch variant of every section (tt_mm, ss_rh_mm ...). Text outside .subckt blocks of each model file is kept
# (parameters, shared .model cards); of the .subckt blocks only the named devices and the
# subcircuits they call are kept.

namespace eval ::soslice::models {
    variable version 7
    # (v7, issue 21: the bandgap's parasitic PNP, from models_bjt.spice, its MIM compensation
    # capacitor and the 5.73 um xhigh_po wrapper of its matched resistors)
    variable devices {
        sky130_fd_pr__nfet_g5v0d10v5
        sky130_fd_pr__pfet_g5v0d10v5
        sky130_fd_pr__res_xhigh_po
        sky130_fd_pr__res_high_po
        sky130_fd_pr__pnp_05v5_W3p40L3p40
        sky130_fd_pr__cap_mim_m3_1
    }
    variable corners {tt ss ff sf fs}
    # resistor/capacitor corners: suffix -> {resistor parameters, capacitor parameters}
    variable rccorners {rh {high high} rl {low low} rhcl {high low} rlch {low high}}
    variable sources {models_fet.spice models_resistors.spice models_capacitors.spice models_bjt.spice}
    # fixed-width wrappers Magic extracts poly resistors as (file under combined/, subckt names)
    variable wrappers {rescap/sky130_fd_pr__model__res.model.spice {sky130_fd_pr__res_xhigh_po_0p69 sky130_fd_pr__res_xhigh_po_1p41 sky130_fd_pr__res_xhigh_po_5p73}}
}

# Split a SPICE model file into {outside-text subckt-dict}.
proc ::soslice::models::split_subckts {text} {
    set outside {}
    set blocks [dict create]
    set cur ""
    set buf {}
    foreach line [split $text \n] {
        if {$cur eq ""} {
            if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
                set cur $name
                set buf [list $line]
            } else {
                lappend outside $line
            }
        } else {
            lappend buf $line
            if {[regexp -nocase {^\s*\.ends\M} $line]} {
                dict set blocks $cur [join $buf \n]
                set cur ""
            }
        }
    }
    if {$cur ne ""} { ::soslice::fail "model file: .subckt $cur has no .ends" }
    return [list [join $outside \n] $blocks]
}

# The subcircuits a block calls (x-lines and continuation lines ending in a subckt name).
proc ::soslice::models::calls {body known} {
    set out {}
    foreach line [split $body \n] {
        if {[regexp -nocase {^\s*x} $line]} {
            foreach tok $line {
                if {[dict exists $known $tok] && $tok ni $out} { lappend out $tok }
            }
        }
    }
    return $out
}

proc ::soslice::models::kit_dir {} {
    return [file join [::soslice::pdk_root] libs.tech combined]
}

# Path of the reduced library; made (or refreshed) on demand.
proc ::soslice::models::reduced_lib {} {
    variable version
    set dir [file join [::soslice::cache_dir] models]
    set lib [file join $dir sky130_soslice.lib.spice]
    set stamp "* soslice reduced library v$version from [kit_dir]"
    if {[file exists $lib]} {
        set f [open $lib r]; gets $f first; close $f
        if {$first eq $stamp} { return $lib }
    }
    build $dir $lib $stamp
    return $lib
}

proc ::soslice::models::build {dir lib stamp} {
    variable devices
    variable corners
    variable sources
    set kit [file join [kit_dir] continuous]
    if {![file isdirectory $kit]} { ::soslice::fail "kit model folder $kit not found" }
    file mkdir $dir
    # every subckt of every source file, and the text outside them
    set all [dict create]
    set outside [dict create]
    foreach src $sources {
        lassign [split_subckts [::soslice::readfile [file join $kit $src]]] out blocks
        dict set outside $src $out
        dict for {k v} $blocks { dict set all $k [list $src $v] }
    }
    # close the device list over subckt calls
    set want {}
    set todo $devices
    while {[llength $todo]} {
        set todo [lassign $todo d]
        if {$d in $want} continue
        if {![dict exists $all $d]} { ::soslice::fail "device $d not found in the kit models" }
        lappend want $d
        lappend todo {*}[calls [lindex [dict get $all $d] 1] $all]
    }
    set cut "* Cut by soslice from $kit: [join $want {, }]\n"
    foreach src $sources {
        append cut "\n* ---- outside-subckt text of $src\n" [dict get $outside $src] \n
        foreach d $want {
            lassign [dict get $all $d] s body
            if {$s eq $src} { append cut "\n" $body \n }
        }
    }
    variable wrappers
    foreach {wf names} $wrappers {
        lassign [split_subckts [::soslice::readfile [file join [kit_dir] $wf]]] -> wblocks
        foreach n $names {
            if {![dict exists $wblocks $n]} { ::soslice::fail "wrapper $n not found in $wf" }
            append cut "\n* ---- wrapper from $wf\n" [dict get $wblocks $n] \n
        }
    }
    ::soslice::writefile [file join $dir models_cut.spice] $cut
    variable rccorners
    foreach f [concat [lmap c $corners {string cat parameters_fet_ $c .spice}] \
                   [lmap v {nom high low} {string cat parameters_res_ $v .spice}] \
                   [lmap v {nom high low} {string cat parameters_cap_ $v .spice}] models_global.spice] {
        file copy -force [file join $kit $f] [file join $dir $f]
    }
    set t "$stamp\n* Generated at run time; never committed. Sections: [join $corners { }], each also as\n"
    append t "* <corner>_[join [dict keys $rccorners] {|_}] (resistor/capacitor corners) and every one as <section>_mm.\n"
    foreach c $corners {
        foreach rc [concat {""} [dict keys $rccorners]] {
            lassign [expr {$rc eq "" ? {nom nom} : [dict get $rccorners $rc]}] res cap
            foreach mm {0 1} {
                set sec [expr {$rc eq "" ? $c : "${c}_$rc"}]
                if {$mm} { append sec _mm }
                append t "\n.lib $sec\n.param MC_MM_SWITCH=$mm\n.param MC_PR_SWITCH=0\n"
                append t ".param corner_factor=1\n.param process_mc_factor=1\n.param mismatch_factor=1\n"
                foreach f [list parameters_fet_$c.spice parameters_res_$res.spice parameters_cap_$cap.spice \
                               models_global.spice models_cut.spice] {
                    append t ".include \"[file join $dir $f]\"\n"
                }
                append t ".endl $sec\n"
            }
        }
    }
    ::soslice::writefile $lib.tmp $t
    file rename -force $lib.tmp $lib
}

# Full kit library (reference for the identity test).
proc ::soslice::models::full_lib {} {
    return [file join [kit_dir] sky130.lib.spice]
}

proc ::soslice::models::check_corner {corner} {
    variable corners
    variable rccorners
    set base [regsub {_mm$} $corner {}]
    set fet $base
    set rc ""
    regexp {^([a-z]+)_([a-z]+)$} $base -> fet rc
    if {$fet ni $corners || ($rc ne "" && ![dict exists $rccorners $rc])} {
        ::soslice::fail "unknown corner '$corner' (known: [join $corners { }], each also as <corner>_[join [dict keys $rccorners] {|_}] and <corner>_mm)"
    }
    return $corner
}

# {fet rc} of a corner name: ss_rh -> {ss rh}, tt -> {tt ""}, ss_rh_mm -> {ss rh}
proc ::soslice::models::split_corner {corner} {
    set base [regsub {_mm$} [check_corner $corner] {}]
    if {[regexp {^([a-z]+)_([a-z]+)$} $base -> fet rc]} { return [list $fet $rc] }
    return [list $base ""]
}
