# em.tcl -- the supply pins of a block against the kit's current-density limit (issue 18).
#   tclsh flow/soslice.tcl em BLOCK
# The current: the largest average supply current the block's benches measured ('supply' in its
# block.tcl), over every stored result (build/<block>/<level>/results-<grid>.tsv, both levels, each
# grid run). The limit: the kit's technology LEF, DCCURRENTDENSITY AVERAGE of the pin's layer (mA per
# um of width, given by the kit at Tj = 90 C; it gives no figure at 125 C, the grid's hottest corner)
# times the narrower side of the pin's narrowest rectangle: wherever a router connects to the pin,
# that piece carries the whole current along the rail. Each supply pin (USE POWER / GROUND) of the
# committed LEF must carry the current: I <= J x w. Writes build/<block>/em.txt.
if {![namespace exists ::lefread]} { source [file join [file dirname [info script]] .. signoff lefread.tcl] }
namespace eval ::soslice::em {}

# {amps where}: the largest |value| of the declared supply results; amps "" when none is stored
proc ::soslice::em::current {decl} {
    set block [dict get $decl block]
    set best ""; set where ""
    foreach level {sch pex} {
        foreach f [lsort [glob -nocomplain -directory [file join $::soslice::root build $block $level] results-*.tsv]] {
            foreach r [::soslice::sim::load $f] {
                foreach s [dict get $decl supplies] {
                    if {[dict get $r bench] ne [dict get $s bench] || [dict get $r result] ne [dict get $s result]} continue
                    set ok 1
                    foreach {k v} [dict get $s when] {
                        if {![dict exists [dict get $r vars] $k] || [dict get $r vars $k] ne $v} { set ok 0 }
                    }
                    if {!$ok} continue
                    foreach v [dict get $r values] {
                        if {![string is double -strict $v]} continue
                        if {$best eq "" || abs($v) > $best} {
                            set best [expr {abs($v)}]
                            set where "$level [file tail $f] [dict get $r bench] [dict get $r corner]/[dict get $r temp]/[dict get $r vdd] [dict get $r vars]"
                        }
                    }
                }
            }
        }
    }
    return [list $best $where]
}

# judge the supply pins of PINS (::lefread::pins) carrying AMPS against LAYERS (::lefread::layers):
# {verdict lines}; verdict PASS or FAIL
proc ::soslice::em::judge {pins layers amps} {
    set lines {}
    set bad 0
    set n 0
    dict for {p d} $pins {
        if {[dict get $d use] ni {POWER GROUND}} continue
        incr n
        set wmin ""; set lay ""
        foreach r [dict get $d rects] {
            lassign $r layer x0 y0 x1 y1
            set w [expr {min(abs($x1 - $x0), abs($y1 - $y0))}]
            if {$wmin eq "" || $w < $wmin} { set wmin $w; set lay $layer }
        }
        if {$wmin eq "" || ![dict exists $layers $lay] || [dict get $layers $lay junit] ne "mA/um"} {
            lappend lines "EM pin $p: FAIL (no rectangle on a metal layer with a current-density limit)"; incr bad; continue
        }
        set j [dict get $layers $lay jdc]
        set imax [expr {$j * $wmin * 1e-3}]
        set ok [expr {$amps <= $imax}]
        if {!$ok} { incr bad }
        lappend lines [format "EM pin %s: %s %.3f um x %s mA/um = %.3f mA allowed, %.3f mA drawn (%.0f %% of the limit): %s" \
            $p $lay $wmin $j [expr {$imax * 1e3}] [expr {$amps * 1e3}] [expr {100.0 * $amps / $imax}] [expr {$ok ? "ok" : "FAIL"}]]
    }
    if {!$n} { lappend lines "EM: FAIL (no supply pin, USE POWER or GROUND, in the LEF)"; incr bad }
    return [list [expr {$bad ? "FAIL" : "PASS"}] $lines]
}

proc ::soslice::em::run {block} {
    set decl [::soslice::block::load $block]
    if {![llength [dict get $decl supplies]]} { ::soslice::fail "blocks/$block/block.tcl declares no supply current ('supply -bench B -result R')" }
    set lef [file join [dict get $decl dir] $block.lef]
    if {![file readable $lef]} { ::soslice::fail "block $block has no LEF ($lef)" }
    if {[catch {::lefread::techlef} tlef]} { ::soslice::fail $tlef }
    lassign [current $decl] amps where
    set out [file join [::soslice::build_dir $block] em.txt]
    if {$amps eq ""} {
        set text "EM $block: FAIL (no stored supply current: run the block's check first)"
        ::soslice::writefile $out "$text\n"
        return [list 1 $text]
    }
    lassign [judge [::lefread::pins $lef $block] [::lefread::layers $tlef] $amps] verdict lines
    set text [list [format "EM %s: %s (largest average supply current %.3f mA: %s; the kit's limits are for Tj = 90 C, %s)" \
        $block $verdict [expr {$amps * 1e3}] $where [file tail $tlef]] {*}$lines]
    ::soslice::writefile $out "[join $text \n]\n"
    return [list [expr {$verdict eq "PASS" ? 0 : 1}] [join $text \n]]
}
