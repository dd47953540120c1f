# rcstyle.tcl -- are the RC-corner extractions what the kit's styles make them? (issue 31)
#
# The per-net gate of the pex stage (pexcmp.tcl) compares each style's merged netlist with a C-only
# extraction made in the same Magic run at the same style: a style that was never applied is in both
# sides and passes (c-rcstyle: three identical netlists, PEXCAP PASS). These checks do not share that
# assumption; they hold each corner style against the kit's tech file and against the nominal
# extraction:
#   1. the style used: Magic's own answer to 'extract style' after the extraction, the 'style' line of
#      the .ext it wrote, and its 'resistclasses' line (the sheet resistances it extracted with), which
#      must be the tech file's 'resist' values of that style's variant, class by class (::rcstyle::used);
#   2. net by net against the nominal netlist (::rcstyle::compare): each net's total capacitance
#      (ground + coupling, every subnode mapped to its net) and each net's resistance (the sum of its
#      resistors, when Magic built the same network: the same number of resistors) must move the way
#      the style moves the tech's coefficients, and no further than the tech's largest and smallest
#      ratio of the style's coefficient to the nominal one (::rcstyle::expect).
# The tech file is read, never a number of it copied here: ::rcstyle::tech parses the 'extract'
# section (its 'variants' blocks, 'resist', 'contact' and the 'default*' capacitance rules).
namespace eval ::rcstyle {}

proc ::rcstyle::slurp {f} { set h [open $f r]; set t [read $h]; close $h; return $t }

# The extract section of TECHFILE for the style named BASE (e.g. ngspice): dict
#   variants {() (hrhc) ...}
#   resist  {variant {{class value} ...}}    in the order of the tech (the .ext's resistclasses)
#   contact {variant {{types value} ...}}
#   cap     {variant {{rule key} {value offset}}}   every default* capacitance rule (offset: sidewall)
proc ::rcstyle::tech {techfile base} {
    set in 0
    set style ""
    set out [dict create variants {} resist {} contact {} cap {}]
    set cur {}
    foreach line [split [slurp $techfile] \n] {
        if {!$in} { if {[regexp {^extract\s*$} $line]} { set in 1 }; continue }
        if {[regexp {^end\s*$} $line]} break
        set line [regsub {#.*$} $line ""]
        set w [regexp -all -inline {\S+} $line]
        if {![llength $w]} continue
        set k [lindex $w 0]
        if {$k eq "style"} {
            set style [lindex $w 1]
            if {$style eq $base} {
                set vs {}
                if {[lindex $w 2] eq "variants"} { set vs [split [join [lrange $w 3 end] ""] ,] }
                if {![llength $vs]} { set vs {()} }
                dict set out variants $vs
                set cur $vs
            }
            continue
        }
        if {$style ne $base} continue
        if {$k eq "variants"} {
            set v [join [lrange $w 1 end] ""]
            set cur [expr {$v eq "*" ? [dict get $out variants] : [split $v ,]}]
            continue
        }
        switch -- $k {
            resist {
                # 'resist TYPES/PLANE VALUE ?corner?'; 'None' types are not electrical (no class)
                if {[lindex $w 2] eq "None"} continue
                foreach v $cur { dict set out resist $v [concat [expr {[dict exists $out resist $v] ? [dict get $out resist $v] : {}}] [list [list [lindex $w 1] [lindex $w 2]]]] }
            }
            contact {
                foreach v $cur { dict set out contact $v [concat [expr {[dict exists $out contact $v] ? [dict get $out contact $v] : {}}] [list [list [lindex $w 1] [lindex $w 2]]]] }
            }
            defaultsidewall {
                # TYPES PLANE CAP ?OFFSET?: C = CAP L / (d + OFFSET)
                set off [expr {[llength $w] > 4 ? [lindex $w 4] : 0}]
                foreach v $cur { dict set out cap $v [list $k {*}[lrange $w 1 2]] [list [lindex $w 3] $off] }
            }
            defaultareacap - defaultperimeter - defaultoverlap - defaultsideoverlap {
                foreach v $cur { dict set out cap $v [list $k {*}[lrange $w 1 end-1]] [list [lindex $w end] 0] }
            }
        }
    }
    if {![llength [dict get $out variants]]} { error "no extract style $base in $techfile" }
    return $out
}

# The expected move of style VARIANT against the nominal variant NOM, from the parsed tech T: dict
#   cdir up|down|none   the way every area, perimeter, overlap and fringe capacitance rule it changes
#                       moves (none: they do not agree, or it changes none)
#   cmin cmax           the smallest and largest ratio of the value of any of its capacitance rules
#                       to the nominal one (sidewall rules included; their offsets, which change too,
#                       are not: Magic's sidewall C is CAP L / (d + OFFSET), so one sidewall term at a
#                       given spacing d moves by CAP' (d + OFF) / (CAP (d + OFF')), which can lie
#                       outside this range: flow/signoff/README.md)
#   rdir rmin rmax      the same for the sheet and contact resistances
proc ::rcstyle::expect {t variant {nom ()}} {
    foreach v [list $variant $nom] {
        if {![dict exists $t cap $v] || ![dict exists $t resist $v]} { error "the tech has no capacitance or resistance rules for variant $v" }
    }
    set cmin ""; set cmax ""; set ups 0; set downs 0
    dict for {key vo} [dict get $t cap $nom] {
        if {![dict exists $t cap $variant $key]} { error "the variant $variant has no rule '$key'" }
        lassign $vo c0 o0
        lassign [dict get $t cap $variant $key] c1 o1
        set r [expr {double($c1) / $c0}]
        if {[lindex $key 0] ne "defaultsidewall"} {
            if {$c1 > $c0} { incr ups } elseif {$c1 < $c0} { incr downs }
        }
        if {$cmin eq "" || $r < $cmin} { set cmin $r }
        if {$cmax eq "" || $r > $cmax} { set cmax $r }
    }
    set cdir [expr {$ups && !$downs ? "up" : (!$ups && $downs ? "down" : "none")}]
    set rmin ""; set rmax ""; set ups 0; set downs 0
    foreach what {resist contact} {
        set a [dict get $t $what $nom]
        set b [dict get $t $what $variant]
        if {[llength $a] != [llength $b]} { error "the variant $variant has [llength $b] $what rules, the nominal [llength $a]" }
        foreach x $a y $b {
            lassign $x k0 r0; lassign $y k1 r1
            if {$k0 ne $k1} { error "the variant $variant's $what rules differ from the nominal's: $k0 / $k1" }
            set r [expr {double($r1) / $r0}]
            if {$r1 > $r0} { incr ups } elseif {$r1 < $r0} { incr downs }
            if {$rmin eq "" || $r < $rmin} { set rmin $r }
            if {$rmax eq "" || $r > $rmax} { set rmax $r }
        }
    }
    set rdir [expr {$ups && !$downs ? "up" : (!$ups && $downs ? "down" : "none")}]
    return [dict create cdir $cdir cmin $cmin cmax $cmax rdir $rdir rmin $rmin rmax $rmax]
}

# The style Magic used for an extraction: problems (empty when it is STYLE). EXT: the .ext Magic wrote;
# ANSWER: Magic's answer to 'extract style' ("" when none); T: the parsed tech; VARIANT: e.g. (hrhc).
proc ::rcstyle::used {ext answer style t variant} {
    set bad {}
    if {$answer ne $style} { lappend bad "Magic's extraction style was '$answer', not $style" }
    if {![file readable $ext]} { return [concat $bad [list "no [file tail $ext]"]] }
    set txt [slurp $ext]
    if {![regexp -line {^style\s+(\S+)\s*$} $txt -> s]} { set s "" }
    if {$s ne $style} { lappend bad "[file tail $ext] was extracted with style '$s', not $style" }
    if {![regexp -line {^resistclasses\s+(.*)$} $txt -> rc]} {
        lappend bad "[file tail $ext] has no resistclasses line"
    } else {
        set want [lmap x [dict get $t resist $variant] { lindex $x 1 }]
        set got [regexp -all -inline {\S+} $rc]
        if {[llength $got] != [llength $want]} {
            lappend bad "[file tail $ext] has [llength $got] resistance classes, the tech's $variant [llength $want]"
        } else {
            set diff {}
            foreach g $got w $want x [dict get $t resist $variant] {
                if {![string is double -strict $g] || $g != $w} { lappend diff "[lindex $x 0] $g (tech $w)" }
            }
            if {[llength $diff]} { lappend bad "[file tail $ext]'s sheet resistances are not the tech's $variant: [join [lrange $diff 0 2] {, }]" }
        }
    }
    return $bad
}

# per net of a netlist: {C R NR}: total capacitance (F: ground + coupling, each capacitor between two
# nets counted on both), resistance (the sum of its resistors, ohm) and number of resistors. NETS: the
# dict of net names (the nominal C-only netlist's); GND: the substrate node.
proc ::rcstyle::nets {file nets gnd} {
    set caps [pexcmp::read_caps $file]
    set T [pexcmp::tally $caps $gnd $nets]
    set out [dict create]
    foreach n [concat [dict keys [dict get $T gnd]] [dict keys [dict get $T cpl]]] {
        if {$n eq $gnd || [dict exists $out $n]} continue
        dict set out $n [list [expr {[pexcmp::get0 $T gnd $n] + [pexcmp::get0 $T cpl $n]}] 0.0 0]
    }
    foreach line [split [regsub -all {\n\+} [slurp $file] " "] \n] {
        if {![regexp -nocase {^\s*r\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b v]} continue
        set r [pexcmp::spice_value $v]
        if {$r eq ""} { error "unreadable resistor in $file: $line" }
        set n [pexcmp::node_net $a $nets]
        if {$n eq ""} { regsub {(\.[ntr][0-9]+)+$} $a {} n }
        if {![dict exists $out $n]} { dict set out $n [list 0.0 0.0 0] }
        lassign [dict get $out $n] c rs k
        dict set out $n [list $c [expr {$rs + $r}] [incr k]]
    }
    return $out
}

# One corner style's nets (S, from ::rcstyle::nets) against the nominal's (N), with the expected move
# E (::rcstyle::expect): dict bad {lines} cnets rnets (nets compared) notr {nets whose resistor
# networks differ} cworst {net ratio} rworst {net ratio} (the ratios nearest 1). MINFF: nets whose
# nominal capacitance is at most MINFF fF are not compared for C.
proc ::rcstyle::compare {N S E {minff 1.0}} {
    set out [dict create bad {} cnets 0 rnets 0 notr {} cworst {} rworst {}]
    dict with E {}
    foreach {dir what} [list $cdir C $rdir R] {
        if {$dir eq "none"} { dict lappend out bad "the tech's style moves its [expr {$what eq "C" ? "capacitance" : "resistance"}] rules both ways: no direction to check" }
    }
    set cw ""; set rw ""
    dict for {n v} $N {
        lassign $v c0 r0 k0
        if {![dict exists $S $n]} { dict lappend out bad "net $n is not in the corner extraction"; continue }
        lassign [dict get $S $n] c1 r1 k1
        if {$c0 * 1e15 > $minff} {
            dict incr out cnets
            set q [expr {$c1 / $c0}]
            set ok [expr {($cdir eq "up" ? $q > 1.0 : $q < 1.0) && $q >= $cmin * (1 - 1e-9) && $q <= $cmax * (1 + 1e-9)}]
            if {!$ok} { dict lappend out bad [format "net %s C %.3f fF against %.3f fF nominal (x%.4f; the tech: %s, x%.3f..x%.3f)" $n [expr {$c1 * 1e15}] [expr {$c0 * 1e15}] $q $cdir $cmin $cmax] }
            if {$cw eq "" || abs($q - 1) < abs([lindex $cw 1] - 1)} { set cw [list $n $q] }
        }
        if {$k0 > 0} {
            if {$k1 != $k0} { dict lappend out notr "$n ($k0/$k1 resistors)"; continue }
            dict incr out rnets
            set q [expr {$r0 > 0 ? $r1 / $r0 : 1.0}]
            set ok [expr {($rdir eq "up" ? $q > 1.0 : $q < 1.0) && $q >= $rmin * (1 - 1e-9) && $q <= $rmax * (1 + 1e-9)}]
            if {!$ok} { dict lappend out bad [format "net %s R %.4g ohm against %.4g ohm nominal (x%.4f; the tech: %s, x%.3f..x%.3f)" $n $r1 $r0 $q $rdir $rmin $rmax] }
            if {$rw eq "" || abs($q - 1) < abs([lindex $rw 1] - 1)} { set rw [list $n $q] }
        }
    }
    if {![dict get $out cnets]} { dict lappend out bad "no net above $minff fF to compare" }
    if {![dict get $out rnets]} { dict lappend out bad "no net with the same resistor network to compare" }
    dict set out cworst $cw
    dict set out rworst $rw
    return $out
}
