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

proc ::soslice::em::run {block {jobs 2}} {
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
    set layers [::lefread::layers $tlef]
    lassign [judge [::lefread::pins $lef $block] $layers $amps] verdict lines
    # the extracted wiring, for a block that declares an em bench
    set w [wires $decl $layers $jobs]
    if {[llength $w]} {
        lassign $w wv wl
        lappend lines {*}$wl
        if {$wv ne "PASS"} { set verdict FAIL }
    }
    set text [list [format "EM %s: %s (largest average supply current %.3f mA: %s; the kit's limits are for Tj = 90 C, %s)" \
        $block $verdict [expr {$amps * 1e3}] $where [file tail $tlef]] {*}$lines]
    ::soslice::writefile $out "[join $text \n]\n"
    return [list [expr {$verdict eq "PASS" ? 0 : 1}] [join $text \n]]
}

# ---- The wiring: every extracted resistor against the kit's limits (issue 22) -------------------
# A block that carries milliamps (the regulator's pass device, the transmitter's bridge) declares a
# bench '-role em': an operating point of the extracted netlist (the DUT instantiated as 'xdut', each
# pin on a net of the pin's own name) that ends with 'set filetype=ascii' and 'write @WRDATA@'. The
# flow runs it on its grid at the extracted level, on the nominal RC style's netlist at every point
# (the geometry is what is judged, read with the kit's nominal sheet resistances)
# and takes each extracted resistor's current from its two node voltages. Where the resistor lies:
# Magic's R extraction (build/<block>/pex/nom/<block>_flat.res.ext) gives each resistor node a
# position; Magic is asked which layers are drawn at both ends. A resistor between two points on a
# metal of width W and length L (their Manhattan distance) has R = rsq L / W: W = rsq L / R, and the
# kit's limit is I <= J W. A via array of n cuts has R = rcut / n: n = rcut / R, and I <= n Jcut. Each
# reading whose width is under 0.9 of the layer's minimum (or n under 0.9 cut) cannot be that layer
# and is dropped (a via reading only where the two ends are within 0.5 um: Magic puts both nodes of a
# via array at the array); of the readings left, the worst is judged. Limitation (open work): Magic
# lumps a wire with the vias at its ends into one resistor; when every reading of such a resistor is
# dropped it is listed, not judged, and a via inside a lump whose wire reads plausibly is not judged
# apart from the wire (extresist simplify off changes nothing: measured on the regulator). Inside a
# FET's source/drain stripe (a terminal node of the device at one end, or the channel, a source/drain
# diffusion or its contact at both ends: Magic ties a finger's current to one point of its
# stripe and lumps the diffusion, li1 and contact rows around it, whose resistance reads as one or two
# cuts) the resistor is held to the stripe's row of mcon cuts (the gencell's full-metal stripes:
# contacts over the finger's whole width), the stripe's length from the device line of the .res.ext.
# (an ambiguous resistor is held to its
# strictest reading). A resistor with no metal or via reading (li1, diffusion, poly, well) is
# counted, not judged: the kit's technology LEF gives those layers no current-density figure.
# Resistors carrying less than the smallest current any plausible reading could fail at are skipped.
namespace eval ::soslice::em {
    # Magic tile types (as 'what -list' names them) -> {the metal layers of the technology LEF they
    # hold, the via layer they are}
    variable mtypes {
        metal1 {met1 ""} metal2 {met2 ""} metal3 {met3 ""} metal4 {met4 ""} metal5 {met5 ""}
        viali {met1 mcon} via1 {{met1 met2} via} via2 {{met2 met3} via2} via3 {{met3 met4} via3}
        via4 {{met4 met5} via4} mimcapcontact {met4 ""} mimcap2contact {met5 ""}
    }
}

# the resistors of a flat extracted subcircuit: list of {name a b ohms}; and its port names. The
# input is checked (issue 35: a removed or cut input is never a pass): the file must hold
# '.subckt BLOCK', its '.ends' and at least one resistor, and every resistor line must read as
# 'Rname a b ohms' with a positive number.
proc ::soslice::em::resistors {pexfile block} {
    if {![file readable $pexfile]} { ::soslice::fail "em: no extracted netlist $pexfile (run the sign-off's pex stage first)" }
    set rs {}
    set ports {}
    set in 0
    set ended 0
    foreach line [split [regsub -all {\n\+} [::soslice::readfile $pexfile] " "] \n] {
        if {[regexp -nocase "^\\.subckt\\s+$block\\s+(.*)$" $line -> p]} { set in 1; set ports [string tolower $p]; continue }
        if {!$in} continue
        if {[regexp -nocase {^\.ends} $line]} { set ended 1; break }
        if {[regexp -nocase {^\s*r} $line]} {
            if {![regexp -nocase {^\s*(r\S*)\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)\s*$} $line -> n a b v] || ![string is double -strict $v] || $v <= 0} {
                ::soslice::fail "em: unreadable resistor line in $pexfile: $line"
            }
            lappend rs [list [string tolower $n] [string tolower $a] [string tolower $b] $v]
        }
    }
    if {!$in} { ::soslice::fail "em: $pexfile has no '.subckt $block'" }
    if {!$ended} { ::soslice::fail "em: $pexfile ends inside '.subckt $block' (no .ends: cut short)" }
    if {![llength $ports]} { ::soslice::fail "em: '.subckt $block' of $pexfile has no pins" }
    if {![llength $rs]} { ::soslice::fail "em: '.subckt $block' of $pexfile holds no resistor (no wiring to judge)" }
    return [list $rs $ports]
}

# node voltages of an ascii raw file of an operating point: dict name -> volts (lower case, v() stripped)
proc ::soslice::em::rawop {path} {
    set txt [::soslice::readfile $path]
    # the two sections by string search (a regexp with a non-greedy group took minutes on the
    # transmitter's 3600-node files)
    set iv [string first "Variables:" $txt]
    set ia [string first "\nValues:" $txt]
    if {$iv < 0 || $ia < $iv} { ::soslice::fail "em: $path is not an ascii raw file ('set filetype=ascii' then 'write @WRDATA@')" }
    set vars [string range $txt [expr {$iv + 10}] $ia]
    set vals [string range $txt [expr {[string first \n $txt [expr {$ia + 1}]] + 1}] end]
    set names {}
    foreach line [split $vars \n] {
        if {[regexp {^\s*(\d+)\s+(\S+)\s+(\S+)} $line -> i n t]} { lappend names [string tolower $n] $t }
    }
    set nums [regexp -all -inline {[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?} $vals]
    # first number: the point index; then one value per variable (a cut file is never read)
    set nums [lrange $nums 1 end]
    if {![llength $names] || [llength $nums] != [llength $names] / 2} {
        ::soslice::fail "em: $path holds [expr {[llength $names] / 2}] variables and [llength $nums] values (one point of an operating point expected)"
    }
    set out [dict create]
    foreach {n t} $names v $nums {
        if {$t ne "voltage"} continue
        regexp {^v\((.*)\)$} $n -> n
        dict set out $n $v
    }
    return $out
}

# rnode positions of Magic's R extraction: dict node -> {x y} (internal units)
proc ::soslice::em::positions {resext} {
    set out [dict create]
    foreach line [split [::soslice::readfile $resext] \n] {
        if {[regexp {^rnode\s+"([^"]+)"\s+\S+\s+\S+\s+(-?\d+)\s+(-?\d+)} $line -> n x y]} {
            set n [string tolower $n]
            if {![dict exists $out $n]} { dict set out $n [list $x $y] }
        }
    }
    return $out
}

# the FET terminal nodes of Magic's R extraction: dict node -> the terminal's length along the
# gate (um): a FET's source or drain stripe (its finger width). From the 'device' lines of the
# .res.ext: device msubckt TYPE llx lly urx ury "substrate" "gate" glen 0 "term" len attrs "term" len attrs
proc ::soslice::em::terminals {resext} {
    set out [dict create]
    foreach line [split [::soslice::readfile $resext] \n] {
        # FETs only (a MIM capacitor's or a resistor's terminals are not stripes)
        if {![regexp {^device\s+\S+\s+\S*fet\S*\s} $line]} continue
        set q [regexp -all -inline {"[^"]+"\s+-?\d+} $line]
        # the substrate node has no length after it (not matched); the first match is the gate
        foreach t [lrange $q 1 end] {
            regexp {"([^"]+)"\s+(-?\d+)} $t -> n len
            set n [string tolower $n]
            set um [expr {$len * 0.005}]
            if {![dict exists $out $n] || [dict get $out $n] < $um} { dict set out $n $um }
        }
    }
    return $out
}

# the Magic tile types drawn at each point of PTS ({x y} internal units) of the flattened layout in
# DIR (the extraction's copy of the cells): list of type lists, in the order of PTS
proc ::soslice::em::layers_at {dir block pts} {
    set w [file join [file dirname $dir] em-query]
    file delete -force $w
    file mkdir $w
    foreach f [glob -directory $dir *.mag] { file copy $f $w }
    set pf [file join $w points.txt]
    ::soslice::writefile $pf [join $pts \n]\n
    set script [string map [list @B@ $block @P@ $pf] {
load @B@
select top cell
flatten @B@_emq
load @B@_emq
snap internal
set h [open @P@]
set k 0
while {[gets $h line] >= 0} {
    if {[llength $line] != 2} continue
    lassign $line x y
    box values $x $y [expr {$x + 1}] [expr {$y + 1}]
    select clear
    select area
    puts "EMPT $k [lindex [what -list] 0]"
    incr k
}
close $h
puts "EMQ-DONE"
quit -noprompt
}]
    ::soslice::writefile [file join $w query.tcl] $script
    set pdk [file tail [::soslice::pdk_root]]
    set rc [file join [::soslice::pdk_root] libs.tech magic $pdk.magicrc]
    set here [pwd]
    cd $w
    set err [catch {exec magic -dnull -noconsole -rcfile $rc query.tcl < /dev/null 2>@1} out]
    cd $here
    ::soslice::writefile [file join $w query.log] $out
    if {![regexp {EMQ-DONE} $out]} { ::soslice::fail "em: the Magic layer query failed, see [file join $w query.log]" }
    set res [lrepeat [llength $pts] {}]
    set seen 0
    foreach line [split $out \n] {
        if {[regexp {^EMPT\s+(\d+)\s*(.*)$} $line -> k t]} { lset res $k $t; incr seen }
    }
    if {$seen != [llength $pts]} { ::soslice::fail "em: the Magic layer query answered $seen of [llength $pts] points, see [file join $w query.log]" }
    return $res
}

# The readings of one resistor: {kind layer size limitA} for each layer it could be on. TA, TB: the
# tile types at its two ends; L: Manhattan length (um); R: ohms; LAYERS: ::lefread::layers.
proc ::soslice::em::readings {ta tb len r layers {strict 1} {stripe ""}} {
    variable mtypes
    # a resistor from a device terminal: the stripe's diffusion, li1 and contacts lumped (their
    # resistance is the diffusion's and li1's, which the kit gives no figure): held to the row of mcon
    # cuts along the stripe (the gencell's full-metal stripes: contacts over the whole finger, pitch
    # 0.17 + 0.19 um, counted with 0.06 um kept clear at each end)
    if {$stripe ne ""} {
        set d [dict get $layers mcon]
        set n [expr {int(floor(($stripe - 0.17 - 0.12) / 0.36)) + 1}]
        if {$n < 1} { set n 1 }
        return [list [list stripe mcon $n [expr {[dict get $d jdc] * $n * 1e-3}]]]
    }
    set ma {}; set mb {}; set vias {}
    foreach {tl ml} [list $ta ma $tb mb] {
        foreach t $tl {
            if {![dict exists $mtypes $t]} continue
            lassign [dict get $mtypes $t] mets via
            foreach m $mets { lappend $ml $m }
            if {$via ne ""} { lappend vias $via }
        }
    }
    set out {}
    if {$r <= 0} { return $out }
    if {$len > 0} {
        foreach m [lsort -unique $ma] {
            if {$m ni $mb} continue
            set d [dict get $layers $m]
            set wdt [expr {[dict get $d rsq] * $len / $r}]
            if {$strict && $wdt < 0.9 * [dict get $d width]} continue
            lappend out [list wire $m $wdt [expr {[dict get $d jdc] * $wdt * 1e-3}]]
        }
    }
    # a via array's two nodes sit together (Magic puts both at the array); a wire ending on a via is
    # a wire, not a via of its resistance
    if {$len >= 0.5} { return $out }
    foreach v [lsort -unique $vias] {
        set d [dict get $layers $v]
        set n [expr {[dict get $d rcut] / $r}]
        if {$strict && $n < 0.9} continue
        lappend out [list via $v $n [expr {[dict get $d jdc] * $n * 1e-3}]]
    }
    return $out
}

# Judge resistors {name a b ohms amps len ta tb where}: {verdict lines}. A resistor FAILs when its
# current exceeds the limit of any of its readings; one with no reading is counted as not judged.
proc ::soslice::em::judge_wires {items layers} {
    set bad 0; set judged 0; set unjudged 0; set lumped 0; set lumps {}; set stripes 0
    set worst ""; set wr -1
    set lines {}
    foreach it $items {
        lassign $it name a b r amps len ta tb where stripe
        set rd [readings $ta $tb $len $r $layers 1 $stripe]
        if {$stripe ne ""} { incr stripes }
        # metal at both ends but no plausible reading: Magic lumped a wire with the vias or the li1
        # and contacts at its ends into one resistor (its width reads under the layer's minimum).
        # Not judged (the whole resistance gives only lower bounds, which failed the regulator's pass
        # stripes at half their drawn width): listed by current, for the designer to read
        if {![llength $rd] && [llength [readings $ta $tb $len $r $layers 0]]} {
            incr lumped
            lappend lumps [list [expr {abs($amps)}] [format "%s (%s - %s, %.3g ohm): %.3f mA at %s" $name $a $b $r [expr {abs($amps) * 1e3}] $where]]
            continue
        }
        if {![llength $rd]} { incr unjudged; continue }
        incr judged
        set lim ""; set why ""
        foreach x $rd {
            lassign $x kind lay size l
            if {$lim eq "" || $l < $lim} {
                set lim $l
                set why [expr {$kind eq "wire" ? [format "%s %.2f um wide" $lay $size] : ($kind eq "stripe" ? [format "device stripe, %d %s cuts along it" $size $lay] : [format "%s %.1f cuts" $lay $size])}]
            }
        }
        set ratio [expr {abs($amps) / $lim}]
        set txt [format "%s (%s - %s, %.3g ohm, %s): %.3f mA, limit %.3f mA (%.0f %%) at %s" $name $a $b $r $why \
                     [expr {abs($amps) * 1e3}] [expr {$lim * 1e3}] [expr {100 * $ratio}] $where]
        if {$ratio > 1} { incr bad; lappend lines "EM wire $txt: FAIL" }
        if {$ratio > $wr} { set wr $ratio; set worst $txt }
    }
    set head [format "EM wires: %s (%d resistors judged, %d FAIL, %d of them device stripes held to their contact rows; %d on li1, diffusion, poly or well not judged: no kit figure; %d lumped wire-and-via resistors not judged, listed below)" \
                  [expr {$bad ? "FAIL" : "PASS"}] $judged $bad $stripes $unjudged $lumped]
    if {$worst ne ""} { append head "; the most loaded: $worst" }
    foreach l [lrange [lsort -real -decreasing -index 0 $lumps] 0 9] { lappend lines "EM lumped, not judged: [lindex $l 1]" }
    return [list [expr {$bad ? "FAIL" : "PASS"}] [linsert $lines 0 $head]]
}

# The smallest current (A) a plausible reading could fail at: 0.9 of the smallest single cut or
# minimum-width wire of any layer of LAYERS (::lefread::layers) with a figure; resistors carrying
# less are not judged.
proc ::soslice::em::threshold {layers} {
    set ithr ""
    dict for {l d} $layers {
        if {[dict get $d jdc] eq ""} continue
        set i [expr {[dict get $d junit] eq "mA/via" ? 0.9 * [dict get $d jdc] : 0.9 * [dict get $d jdc] * [dict get $d width]}]
        if {$ithr eq "" || $i < $ithr} { set ithr $i }
    }
    return [expr {$ithr * 1e-3}]
}

# The longest device stripe (um) among the NODES that are FET terminals in TERMS (em::terminals:
# node -> length), "" when none is: a resistor at a terminal is held to that stripe's row of cuts.
proc ::soslice::em::longest_stripe {terms nodes} {
    set stripe ""
    foreach nd $nodes {
        if {[dict exists $terms $nd]} {
            set l [dict get $terms $nd]
            if {$stripe eq "" || $l > $stripe} { set stripe $l }
        }
    }
    return $stripe
}

# The length of the terminal nearest (Manhattan) to any of the points PTS {x y x y ...} among TPOS
# {x y length ...} (a net's FET terminals), "" when there is none; the first of equal distances.
proc ::soslice::em::nearest {tpos pts} {
    set near ""; set dmin ""
    foreach {tx ty tl} $tpos {
        foreach {x y} $pts {
            set dd [expr {abs($x - $tx) + abs($y - $ty)}]
            if {$dmin eq "" || $dd < $dmin} { set dmin $dd; set near $tl }
        }
    }
    return $near
}

# Run the block's em benches and judge its extracted wiring: {verdict lines}; {} when it declares none.
proc ::soslice::em::wires {decl layers jobs} {
    set block [dict get $decl block]
    set runs [::soslice::sim::plan $decl pex short em]
    if {![llength $runs]} { return {} }
    # the nominal extraction at every point: a width is read from the kit's nominal sheet resistance,
    # which the RC-corner styles scale (their resistances would read other widths)
    set nomfile [lindex [::soslice::sim::dut $decl pex tt] 0]
    set runs [lmap r $runs {
        if {[dict get $r rc] ne "nom"} {
            set other [lindex [::soslice::sim::dut $decl pex [dict get $r corner]] 0]
            ::soslice::writefile [dict get $r deck] [string map [list $other $nomfile] [::soslice::readfile [dict get $r deck]]]
            dict set r rc nom
        }
        set r
    }]
    set runs [::soslice::sim::run $runs $jobs]
    # each run's own extraction: the netlist, the resistor positions and the layout copy of the RC
    # style paired with its corner (their node numbers differ from style to style)
    set pexroot [::soslice::build_dir $block pex]
    set pos [dict create]
    set terms [dict create]
    set tpos [dict create]
    foreach r $runs {
        set st [expr {[dict get $r rc] eq "" ? "nom" : [dict get $r rc]}]
        if {[dict exists $pos $st]} continue
        set resext [file join $pexroot $st ${block}_flat.res.ext]
        if {![file readable $resext]} { ::soslice::fail "em: no $resext (run the sign-off's pex stage first)" }
        dict set pos $st [positions $resext]
        dict set terms $st [terminals $resext]
        # per net: the terminals' positions and lengths {x y um ...}
        dict for {nd l} [dict get $terms $st] {
            if {![dict exists $pos $st $nd]} continue
            dict lappend tpos "$st/[regsub {\.[^.]*$} $nd {}]" {*}[dict get $pos $st $nd] $l
        }
    }
    # the smallest current a plausible reading could fail at (resistors carrying less are skipped)
    set ithr [threshold $layers]
    set items {}
    foreach r $runs {
        if {[llength [dict get $r errors]]} { ::soslice::fail "em: bench [dict get $r bench] at [dict get $r corner]/[dict get $r temp]/[dict get $r vdd]: [join [dict get $r errors] {; }]" }
        set st nom
        lassign [resistors $nomfile $block] rs ports
        set v [rawop [dict get $r data]]
        foreach p $ports {
            if {![dict exists $v $p]} { ::soslice::fail "em: bench [dict get $r bench] has no node '$p': instantiate the block as xdut with each pin on a net of its own name" }
        }
        set where "[dict get $r corner]/[dict get $r temp]/[dict get $r vdd] [dict get $r vars]"
        foreach x $rs {
            lassign $x name a b ohm
            set va [expr {$a in $ports ? [dict get $v $a] : ([dict exists $v xdut.$a] ? [dict get $v xdut.$a] : "")}]
            set vb [expr {$b in $ports ? [dict get $v $b] : ([dict exists $v xdut.$b] ? [dict get $v xdut.$b] : "")}]
            if {$va eq "" || $vb eq ""} { ::soslice::fail "em: no voltage of xdut.$a or xdut.$b in [dict get $r data]" }
            set amps [expr {($va - $vb) / $ohm}]
            if {abs($amps) < $ithr} continue
            lappend items [list $name $a $b $ohm $amps $where $st]
        }
    }
    # every loaded resistor of every run (a resistor's number names another piece in another style)
    set pts {}
    set judge {}
    foreach it $items {
        lassign $it name a b ohm amps where st
        foreach nd [list $a $b] {
            if {![dict exists $pos $st $nd]} { ::soslice::fail "em: resistor $name's node $nd has no position in $st/${block}_flat.res.ext" }
        }
        lassign [dict get $pos $st $a] xa ya
        lassign [dict get $pos $st $b] xb yb
        lappend pts [list $xa $ya] [list $xb $yb]
        # internal units of 0.005 um (Magic's sky130 grid, magscale 1 2)
        set len [expr {(abs($xa - $xb) + abs($ya - $yb)) * 0.005}]
        # a device terminal at either end: the longer stripe's length (um), else ""
        set stripe [longest_stripe [expr {[dict exists $terms $st] ? [dict get $terms $st] : {}}] [list $a $b]]
        # the nearest terminal of the same net: a resistor inside a stripe (its diffusion, li1 and
        # contact stack, decided from the layers after the query) is held to that stripe's row
        set near ""
        set net [regsub {\.[^.]*$} $a {}]
        if {[dict exists $tpos "$st/$net"]} {
            set near [nearest [dict get $tpos "$st/$net"] [list $xa $ya $xb $yb]]
        }
        lappend judge [list $name $a $b $ohm $amps $len "$where ($st extraction)" $stripe $near]
    }
    # the layout is the same in every style's folder: one query
    set types [expr {[llength $pts] ? [layers_at [file join $pexroot nom] $block $pts] : {}}]
    set items {}
    set k 0
    foreach j $judge {
        lassign $j name a b ohm amps len where stripe near
        set ta [lindex $types $k]; set tb [lindex $types [expr {$k + 1}]]
        # inside a stripe: the channel, a source/drain diffusion or its contact at both ends (Magic
        # ties each finger's current to one point of its stripe and lumps the diffusion, li1 and
        # contact rows around it); a resistor with an end off the devices' diffusion (a band leaving
        # the stripes over a guard ring's tap, a strap) is read as wire or via
        set sd {\m(mv)?[np](diffc|diff|mos)\M}
        if {$stripe eq "" && $near ne "" && [regexp $sd $ta] && [regexp $sd $tb]} { set stripe $near }
        lappend items [list $name $a $b $ohm $amps $len $ta $tb $where $stripe]
        incr k 2
    }
    return [judge_wires $items $layers]
}
