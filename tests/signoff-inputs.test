# signoff-inputs.test -- the sign-off gates on their inputs (issues 35, 31, 32): a gate whose input
# was removed, emptied or cut must fail and say so, never pass on nothing; each case just past its
# limit fails and the case just inside passes; each test records its gate with gate_record.
# The runs here build into build/tests/inputs/<block> (-builddir), never into build/<block>.
source [file join [file dirname [info script]] common.tcl]
source [file join $::repo flow signoff inputs.tcl]
source [file join $::repo flow signoff pexcmp.tcl]
source [file join $::repo flow signoff rcstyle.tcl]
source [file join $::repo flow signoff pins.tcl]
source [file join $::repo flow signoff lefread.tcl]
if {![namespace exists ::soslice::em]} { source [file join $::repo flow lib em.tcl] }
set ::si_signoff [list [info nameofexecutable] [file join $::repo flow signoff signoff.tcl]]
set ::si_lefcheck [list [info nameofexecutable] [file join $::repo flow signoff lefcheck.tcl]]

# run a sign-off stage of BLOCK into build/tests/inputs/BLOCK; {rc output}
proc si_run {stage block args} {
    set rc [catch {exec {*}$::si_signoff $stage $block -builddir [file join $::repo build tests inputs $block] {*}$args 2>@1} out]
    regsub {\n?child process exited abnormally$} $out {} out
    return [list [expr {$rc ? 1 : 0}] $out]
}
proc si_line {out pat} { return [lsearch -inline -regexp [split $out \n] $pat] }
proc si_write {f txt} { set h [open $f w]; puts -nonewline $h $txt; close $h }

# ---------------------------------------------------------------- issue 35: removed inputs
# The case c-emptylayout (tests/fixtures/shared-cases/c-emptylayout): comp_a's layout replaced, after the layout stage, by a
# well-formed Magic file with no geometry, then by a zero-byte file, then cut after its 300th line
# (each newer than layout.tcl, so the stage does not redraw it). DRC, LVS and PEX must each fail and
# say why; the layout the stage drew passes all three.
set ::si_empty [::soinputs::slurp [file join $::repo tests fixtures shared-cases c-emptylayout empty.mag]]
test inputs-layout-removed {DRC, LVS and PEX fail on comp_a's layout emptied, zero bytes or cut short, and pass on the layout as drawn} -body {
    set lay [file join $::repo build tests inputs comp_a layout comp_a.mag]
    set res {}
    timed "inputs: drc/lvs/pex comp_a on removed layouts" {
        foreach st {drc lvs pex} {
            lassign [si_run $st comp_a -klayout 0] rc out
            lappend res clean-$st $rc
        }
        set keep [file join [file dirname $lay] comp_a.mag.drawn]
        file copy -force $lay $keep
        set lines [split [string trimright [::soinputs::slurp $keep] \n] \n]
        foreach {case txt} [list empty $::si_empty zero "" cut [join [lrange $lines 0 299] \n]\n] {
            si_write $lay $txt
            foreach st {drc lvs pex} {
                lassign [si_run $st comp_a -klayout 0] rc out
                set l [si_line $out "^[string toupper $st] comp_a: "]
                set why [expr {[regexp {FAIL \((the layout has no geometry|the layout could not be read)} $l -> w] ? $w : $l}]
                lappend res $case-$st $rc $why
            }
        }
        file copy -force $keep $lay
        file delete $keep
    }
    set want {clean-drc 0 clean-lvs 0 clean-pex 0}
    foreach {case why} {empty {the layout has no geometry} zero {the layout could not be read} cut {the layout could not be read}} {
        foreach st {drc lvs pex} { lappend want $case-$st 1 $why }
    }
    set det {}
    foreach {c rc w} [lrange $res 6 end] { lappend det "$c exit $rc ($w)" }
    gate_record input-layout-comp_a [expr {$res eq $want}] "comp_a's layout emptied, zero bytes, cut after 300 lines: [join $det {, }]; as drawn: DRC, LVS, PEX exit [lindex $res 1] [lindex $res 3] [lindex $res 5]"
    set res
} -result [list clean-drc 0 clean-lvs 0 clean-pex 0 \
    empty-drc 1 {the layout has no geometry} empty-lvs 1 {the layout has no geometry} empty-pex 1 {the layout has no geometry} \
    zero-drc 1 {the layout could not be read} zero-lvs 1 {the layout could not be read} zero-pex 1 {the layout could not be read} \
    cut-drc 1 {the layout could not be read} cut-lvs 1 {the layout could not be read} cut-pex 1 {the layout could not be read}]

# One subcell (a device) emptied: the top still has its paint and ports, the hierarchy does not.
test inputs-subcell-emptied {DRC fails when one device cell of comp_a is emptied (well-formed, no geometry)} -body {
    set dir [file join $::repo build tests inputs comp_a layout]
    set f [lindex [lsort [glob -directory $dir sky130_fd_pr__pfet_*.mag]] 0]
    file copy -force $f $f.drawn
    si_write $f $::si_empty
    lassign [si_run drc comp_a -klayout 0] rc out
    file copy -force $f.drawn $f
    file delete $f.drawn
    list $rc [regexp "^DRC comp_a: FAIL \\(the layout has no geometry: cell [file rootname [file tail $f]] has neither paint nor subcell\\)" [si_line $out {^DRC comp_a: }]]
} -result {1 1}

# The limits of the load check itself, on Magic's report (loaded.txt): one paint layer in the top
# passes, none fails; a line that is not read fails; Magic's words for a file it could not read fail.
test inputs-loaded-limits {load check: a cell with one paint layer passes, with none (and no subcell) fails; an unread line or a read error fails} -body {
    set d [tmpdir inputs-loaded]
    set ok "LOADCHECK-LOADED\nLOADCHECK-DONE\n"
    set base "top x\nbbox 0.0 0.0 2.0 3.0\nports {a vdd}\n"
    set out {}
    foreach {case txt log} [list \
        inside "${base}cell x 1 0\n" $ok \
        past "${base}cell x 0 0\n" $ok \
        sub-inside "${base}cell x 1 1\ncell y 0 1\ncell z 2 0\n" $ok \
        sub-past "${base}cell x 1 1\ncell y 0 0\n" $ok \
        unread "${base}cell x 1 0\npaint x 3\n" $ok \
        readerr "${base}cell x 1 0\n" "File x contained format error\nCreating new cell\n$ok" \
        noports "top x\nbbox 0.0 0.0 2.0 3.0\nports {a}\ncell x 1 0\n" $ok \
        unfinished "${base}cell x 1 0\n" "LOADCHECK-LOADED\n"] {
        si_write [file join $d loaded.txt] $txt
        lassign [::soinputs::loaded $d x {a vdd} $log] bad sum
        lappend out $case [llength $bad]
    }
    gate_record input-loaded [expr {$out eq {inside 0 past 1 sub-inside 0 sub-past 1 unread 1 readerr 2 noports 1 unfinished 1}}] "loaded.txt: [join $out { }]"
    set out
} -result {inside 0 past 1 sub-inside 0 sub-past 1 unread 1 readerr 2 noports 1 unfinished 1}

test inputs-mag-files {the .mag files: whole passes; zero bytes, a missing '<< end >>' (cut), a non-Magic first line fail} -body {
    set d [tmpdir inputs-mag]
    set whole "magic\ntech sky130A\nmagscale 1 2\n<< metal1 >>\nrect 0 0 10 10\n<< end >>\n"
    set out {}
    foreach {case txt} [list whole $whole zero "" cut [string range $whole 0 end-11] notmagic "hello\n<< end >>\n"] {
        si_write [file join $d x.mag] $txt
        lappend out $case [llength [::soinputs::mag_files $d x]]
    }
    file delete [file join $d x.mag]
    lappend out missing [llength [::soinputs::mag_files $d x]]
} -result {whole 0 zero 1 cut 1 notmagic 1 missing 1}

# The DRC result file: every line read. Whole: count and rules read; a line that is neither 'count N'
# nor a whole 'why' line, a second count, a count missing, a rule whose example box is not four
# numbers: unparsed, the stage fails.
test inputs-drc-result {the DRC result file: every line parsed; an unknown line, a second or missing count, a bad box fail} -body {
    set d [tmpdir inputs-drcres]
    set f [file join $d drc.txt]
    set why {why {Metal1 spacing < 0.14um (met1.2)} 2 {{48.315 1.115 48.32 1.715} {48.175 1.115 48.18 1.715}}}
    set out {}
    foreach {case txt} [list \
        whole "count 2\n$why\n" \
        clean "count 0\n" \
        extra "count 2\n$why\nERROR: something\n" \
        twocounts "count 0\ncount 2\n$why\n" \
        nocount "$why\n" \
        badbox "count 2\n[string map {{48.18 1.715} 48.18} $why]\n" \
        empty ""] {
        si_write $f $txt
        lassign [::soinputs::drc_result $f] n whys unparsed
        lappend out $case [llength $unparsed]
    }
    file delete $f
    lassign [::soinputs::drc_result $f] n whys unparsed
    lappend out missing [llength $unparsed]
    gate_record input-drc-result [expr {$out eq {whole 0 clean 0 extra 1 twocounts 1 nocount 1 badbox 1 empty 1 missing 1}}] [join $out { }]
    set out
} -result {whole 0 clean 0 extra 1 twocounts 1 nocount 1 badbox 1 empty 1 missing 1}

# The LEF-access gate on a removed LEF: a MACRO with its pins removed, a pin left out against the
# netlist's pin list, a RECT line cut: each fails; the committed LEF with its pins passes.
test inputs-lef-access {LEF access: no PIN, a netlist pin without a PIN, an unread RECT line fail; comp_a's committed LEF passes} -body {
    set d [tmpdir inputs-lef]
    set lef [::soinputs::slurp [file join $::repo blocks comp_a comp_a.lef]]
    set pins {inp inn out vdd vss ibias}
    # every PIN block removed
    set nopin [regsub -all {\n\s*PIN (\S+)\s*\n.*?\n\s*END \1\M} $lef ""]
    # the RECT of the first pin's port cut to three numbers
    set cut [regsub {(RECT\s+\S+\s+\S+\s+\S+)\s+\S+\s*;} $lef {\1 ;}]
    set out {}
    foreach {case txt p} [list inside $lef $pins nopin $nopin $pins onepin $lef [lrange $pins 0 end-1] cut $cut $pins] {
        si_write [file join $d comp_a.lef] $txt
        set rc [catch {exec {*}$::si_lefcheck [file join $d comp_a.lef] comp_a [file join $d $case] $p 2>@1} o]
        lappend out $case [expr {$rc ? 1 : 0}]
    }
    gate_record input-lef-access [expr {$out eq {inside 0 nopin 1 onepin 1 cut 1}}] [join $out { }]
    set out
} -result {inside 0 nopin 1 onepin 1 cut 1}

# The EM gate's inputs: the extracted netlist (no subckt, cut before .ends, no resistor, an unread
# resistor line) and the operating point (values cut short) fail; whole files pass.
test inputs-em {EM inputs: an extracted netlist emptied, cut, without resistors or with an unread resistor line fails; an operating point cut short fails; whole ones pass} -body {
    set d [tmpdir inputs-em]
    set f [file join $d x.pex.spice]
    set whole "* x\n.subckt x a b vss\nR0 a a.n1 12.5\nR1 a.n1 b 3.25\nC0 a vss 1f\n.ends\n"
    set out {}
    foreach {case txt} [list inside $whole empty "" cut [string range $whole 0 end-7] nores "* x\n.subckt x a b vss\nC0 a vss 1f\n.ends\n" \
                            badres [string map {12.5 12.5k} $whole]] {
        si_write $f $txt
        lappend out $case [catch {::soslice::em::resistors $f x}]
    }
    set deck [file join $d op.spice]
    set raw [file join $d op.raw]
    si_write $deck "* two resistors\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nset filetype=ascii\nwrite $raw\n.endc\n.end\n"
    exec ngspice -b $deck 2>@1
    lappend out raw [catch {::soslice::em::rawop $raw}]
    set t [::soinputs::slurp $raw]
    si_write $raw [string range $t 0 [expr {[string last "\n" [string trimright $t]] - 1}]]
    lappend out rawcut [catch {::soslice::em::rawop $raw}]
    gate_record input-em [expr {$out eq {inside 0 empty 1 cut 1 nores 1 badres 1 raw 0 rawcut 1}}] [join $out { }]
    set out
} -result {inside 0 empty 1 cut 1 nores 1 badres 1 raw 0 rawcut 1}

# ---------------------------------------------------------------- issue 31: the RC-corner styles
# A scratch copy of the repository (flow/lib/scratch.tcl: build/copies/inputs-NAME) with PATCH (a
# deliberate test bug) applied when given; returns the copy's root. (BLOCKS and DIRS: the parts the
# test uses, all of which the copy holds.)
proc si_scratch {name blocks {patch ""} {dirs {}}} {
    if {![namespace exists ::soslice::scratch]} { source [file join $::repo flow lib scratch.tcl] }
    set d [::soslice::scratch::copy inputs-$name]
    if {$patch ne ""} { ::soslice::scratch::apply $d $patch }
    return $d
}
# the kit's Magic tech file
proc si_techfile {} {
    set pdk [expr {[info exists ::env(PDK)] && $::env(PDK) ne "" ? $::env(PDK) : "sky130A"}]
    return [file join $::env(PDK_ROOT) $pdk libs.tech magic $pdk.tech]
}
# run a sign-off stage in a scratch copy; {rc output}
proc si_srun {root stage block args} {
    set rc [catch {exec [info nameofexecutable] [file join $root flow signoff signoff.tcl] $stage $block {*}$args 2>@1} out]
    regsub {\n?child process exited abnormally$} $out {} out
    return [list [expr {$rc ? 1 : 0}] $out]
}

# The case c-rcstyle (tests/fixtures/shared-cases): the pex stage's 'extract style' line removed, so the hrhc and
# lrlc netlists are nominal extractions under those names (PEXCAP passes: both sides share the error).
# Other inputs of the kind: the style table with hrhc and lrlc exchanged (each netlist named for the
# other corner). Each must fail PEXRC; the clean flow passes it.
test inputs-rcstyle-comp_a {PEXRC: comp_a extracted without selecting the style, or with hrhc and lrlc exchanged, fails; the clean flow passes} -body {
    timed "inputs: pex rcstyle comp_a (dropped, swapped, clean)" {
        set r1 [si_scratch rc-dropped comp_a [file join $::repo tests fixtures shared-cases c-rcstyle extract-style-dropped.patch]]
        lassign [si_srun $r1 pex comp_a] rc1 out1
        set r2 [si_scratch rc-swapped comp_a]
        set f [file join $r2 flow signoff signoff.tcl]
        set t [::soinputs::slurp $f]
        set t2 [string map {{hrhc ngspice(hrhc) lrlc ngspice(lrlc)} {hrhc ngspice(lrlc) lrlc ngspice(hrhc)}} $t]
        si_write $f $t2
        lassign [si_srun $r2 pex comp_a] rc2 out2
        lassign [si_run pex comp_a] rc3 out3
    }
    set l1 [si_line $out1 {^PEXRC comp_a: }]
    set l2 [si_line $out2 {^PEXRC comp_a: }]
    set l3 [si_line $out3 {^PEXRC comp_a: }]
    # the dropped style: Magic's answer, the .ext's style, and every net equal to the nominal
    set c1 [expr {[regexp {hrhc: Magic's extraction style was 'ngspice\(\)', not ngspice\(hrhc\)} $l1]
                  && [regexp {x1\.0000} [si_line $out1 {^  hrhc: }]] && [regexp {PEXCAP comp_a: PASS} $out1]}]
    set c2 [regexp {hrhc: the netlist named hrhc is extracted with style ngspice\(lrlc\)} $l2]
    set caught [expr {$rc1 == 1 && $c1 && $t2 ne $t && $rc2 == 1 && $c2 && $rc3 == 0 && $l3 eq "PEXRC comp_a: PASS"}]
    gate_record pex-rcstyle-comp_a $caught "style dropped: exit $rc1 '[string range $l1 0 160]...'; hrhc/lrlc exchanged: exit $rc2; clean: '$l3'"
    list $rc1 $c1 $rc2 $c2 $rc3 $l3
} -result {1 1 1 1 0 {PEXRC comp_a: PASS}}

# The limits of the net-by-net comparison, from the kit's tech file (never a number of it copied):
# a net whose hrhc capacitance equals the nominal fails, one 0.01 % above passes; one past the
# largest ratio of the style's rules fails, one just under passes; the same for the resistance and
# for lrlc (down); a net whose resistor network differs is listed, not compared.
test inputs-rcstyle-limits {PEXRC net by net: hrhc C or R equal to nominal fails, 0.01 % up passes; past the tech's largest ratio fails, just under passes; lrlc likewise down} -body {
    set tf [si_techfile]
    set t [::rcstyle::tech $tf ngspice]
    set eh [::rcstyle::expect $t (hrhc)]
    set el [::rcstyle::expect $t (lrlc)]
    set N [dict create a {10e-15 100.0 3} b {20e-15 50.0 2}]
    set out {}
    foreach {case E ca ra} [list \
        h-equal $eh 1.0 1.2 h-inside $eh 1.0001 1.2 h-r-equal $eh 1.2 1.0 h-r-inside $eh 1.2 1.0001 \
        h-cmax-past $eh [expr {[dict get $eh cmax] * 1.001}] 1.2 h-cmax-inside $eh [expr {[dict get $eh cmax] * 0.999}] 1.2 \
        h-rmax-past $eh 1.2 [expr {[dict get $eh rmax] * 1.001}] \
        l-equal $el 1.0 0.8 l-inside $el 0.9999 0.8 l-up $el 1.05 0.8 l-r-equal $el 0.8 1.0 \
        l-cmin-past $el [expr {[dict get $el cmin] * 0.999}] 0.8 l-cmin-inside $el [expr {[dict get $el cmin] * 1.001}] 0.8] {
        # net a carries the case; net b moves as the style does
        set bq [expr {[dict get $E cdir] eq "up" ? 1.2 : 0.8}]
        set S [dict create a [list [expr {10e-15 * $ca}] [expr {100.0 * $ra}] 3] b [list [expr {20e-15 * $bq}] [expr {50.0 * $bq}] 2]]
        lappend out $case [llength [dict get [::rcstyle::compare $N $S $E] bad]]
    }
    # a resistor network of another size: listed, not compared
    set S [dict create a {12e-15 120.0 4} b {24e-15 60.0 2}]
    set c [::rcstyle::compare $N $S $eh]
    lappend out notr [llength [dict get $c bad]] [dict get $c notr] [dict get $c rnets]
    set want {h-equal 1 h-inside 0 h-r-equal 1 h-r-inside 0 h-cmax-past 1 h-cmax-inside 0 h-rmax-past 1 l-equal 1 l-inside 0 l-up 1 l-r-equal 1 l-cmin-past 1 l-cmin-inside 0 notr 0 {{a (3/4 resistors)}} 1}
    gate_record pex-rcstyle-limits [expr {$out eq $want}] "hrhc: C [dict get $eh cdir] x[format %.3f [dict get $eh cmin]]..x[format %.3f [dict get $eh cmax]], R [dict get $eh rdir]; lrlc: C [dict get $el cdir], R [dict get $el rdir]; [join $out { }]"
    list [dict get $eh cdir] [dict get $eh rdir] [dict get $el cdir] [dict get $el rdir] {*}$out
} -result {up up down down h-equal 1 h-inside 0 h-r-equal 1 h-r-inside 0 h-cmax-past 1 h-cmax-inside 0 h-rmax-past 1 l-equal 1 l-inside 0 l-up 1 l-r-equal 1 l-cmin-past 1 l-cmin-inside 0 notr 0 {{a (3/4 resistors)}} 1}

# The style Magic used, against the tech: the .ext's style line, its sheet resistances class by class
# and Magic's own answer; one of them off fails.
test inputs-rcstyle-used {PEXRC: an .ext whose style line, one sheet resistance or Magic's answer is not the style fails; the extraction as made passes} -body {
    set ext [file join $::repo build tests inputs comp_a pex hrhc comp_a_flat.ext]
    if {![file exists $ext]} { si_run pex comp_a }
    set tf [si_techfile]
    set t [::rcstyle::tech $tf ngspice]
    set d [tmpdir inputs-rcused]
    set txt [::soinputs::slurp $ext]
    set out {}
    regexp -line {^resistclasses\s+(\S+)\s+(\S+)} $txt -> r0 r1
    foreach {case body answer} [list whole $txt ngspice(hrhc) style [regsub -line {^style .*$} $txt {style ngspice()}] ngspice(hrhc) \
                                   sheet [regsub -line "^(resistclasses \\S+) $r1" $txt "\\1 [expr {$r1 + 1}]"] ngspice(hrhc) \
                                   answer $txt ngspice() noline [regsub -line {^resistclasses .*$} $txt {}] ngspice(hrhc)] {
        si_write [file join $d x.ext] $body
        lappend out $case [llength [::rcstyle::used [file join $d x.ext] $answer ngspice(hrhc) $t (hrhc)]]
    }
    set out
} -result {whole 0 style 1 sheet 1 answer 1 noline 1}

# ---------------------------------------------------------------- issue 32: the delivered pin order
# The cases c-pinorder (tests/fixtures/shared-cases): the slice's .subckt line with rdata and ridle exchanged, and
# comp_a's with inp and inn exchanged (the slice instantiates comp_a by position). netgen pairs pins by
# name and the layout follows the netlist's order, so both passed LVS. Each must now fail naming the
# two pins: the slice's LVS for the first, comp_a's and the slice's for the second; the clean blocks pass.
test inputs-pinorder-cases {LVS: the slice's rdata/ridle and comp_a's inp/inn exchanged on the .subckt line fail, naming the pins (comp_a's in the slice too); clean comp_a and slice pass} -body {
    set blocks {slice comp_a bias comp_b comp_c}
    timed "inputs: lvs pin order (slice, comp_a patched; clean)" {
        set r1 [si_scratch po-slice $blocks [file join $::repo tests fixtures shared-cases c-pinorder slice-ports-swapped.patch] spec]
        lassign [si_srun $r1 lvs slice] rc1 out1
        set r2 [si_scratch po-comp_a $blocks [file join $::repo tests fixtures shared-cases c-pinorder comp_a-ports-swapped.patch] spec]
        lassign [si_srun $r2 lvs comp_a] rc2 out2
        lassign [si_srun $r2 lvs slice] rc3 out3
        lassign [si_run lvs comp_a] rc4 out4
        lassign [si_run lvs slice] rc5 out5
    }
    set why {}
    foreach {rc out b} [list $rc1 $out1 slice $rc2 $out2 comp_a $rc3 $out3 slice $rc4 $out4 comp_a $rc5 $out5 slice] {
        set l [si_line $out "^LVS $b: "]
        lappend why $rc [expr {[regexp "^LVS $b: FAIL \\((.*)\\) report " $l -> w] ? $w : [lindex $l 2]}]
    }
    gate_record lvs-pinorder [expr {$why eq {1 {pins swapped: rdata <-> ridle; extracted pins swapped: rdata <-> ridle} 1 {pins swapped: inp <-> inn; extracted pins swapped: inp <-> inn} 1 {comp_a pins swapped: inp <-> inn} 0 PASS 0 PASS}}] \
        "slice rdata/ridle: [lrange $why 0 1]; comp_a inp/inn: [lrange $why 2 3], the slice: [lrange $why 4 5]; clean: [lrange $why 6 9]"
    set why
} -result {1 {pins swapped: rdata <-> ridle; extracted pins swapped: rdata <-> ridle} 1 {pins swapped: inp <-> inn; extracted pins swapped: inp <-> inn} 1 {comp_a pins swapped: inp <-> inn} 0 PASS 0 PASS}

# The comparison itself: equal passes; two pins exchanged, three rotated, a pin renamed fail, each with
# its reason; on netlists: a subcell's swap is named with the subcell, a block without its declaration
# fails, an include that cannot be read fails (the check cannot run).
test inputs-pinorder-limits {pin order: as declared passes; one exchange, a rotation, a renamed pin, an undeclared block, an unread include fail} -body {
    set out {}
    foreach {case decl actual} {same {a b c d} {a b c d} swap {a b c d} {a c b d} rotate {a b c d} {b c a d} rename {a b c d} {a b c e}} {
        lappend out $case [::sopins::diff $decl $actual]
    }
    set d [tmpdir inputs-pins]
    foreach {b pins txt} {top {a b} ".include \"../sub/sub.spice\"\n.subckt top a b\nXs a b sub\n.ends\n" sub {x y} ".subckt sub x y\nR1 x y 1k\n.ends\n"} {
        file mkdir [file join $d blocks $b]
        si_write [file join $d blocks $b $b.spice] $txt
        si_write [file join $d blocks $b block.tcl] "pins $pins\n"
    }
    set top [file join $d blocks top]
    set chk [list ::sopins::check [file join $top top.spice] top $top {a b} $::repo]
    lappend out clean [lindex [{*}$chk] 0]
    si_write [file join $d blocks sub sub.spice] ".subckt sub y x\nR1 x y 1k\n.ends\n"
    lappend out subswap [lindex [{*}$chk] 0]
    si_write [file join $d blocks sub sub.spice] ".subckt sub x y\nR1 x y 1k\n.ends\n"
    si_write [file join $d blocks top block.tcl] "# no pins\n"
    lappend out undeclared [string match {declares no pins*} [lindex [{*}$chk] 0 0]]
    si_write [file join $d blocks top block.tcl] "pins a b\n"
    file delete [file join $d blocks sub sub.spice]
    lappend out noinclude [string match {pin order not checked: *cannot be read} [lindex [{*}$chk] 0 0]]
    set want {same {} swap {pins swapped: b <-> c} rotate {pin order: b c a d, declared a b c d} rename {pins differ: no d; e not declared} clean {} subswap {{sub pins swapped: x <-> y}} undeclared 1 noinclude 1}
    gate_record lvs-pinorder-limits [expr {$out eq $want}] [join $out { | }]
    set out
} -result {same {} swap {pins swapped: b <-> c} rotate {pin order: b c a d, declared a b c d} rename {pins differ: no d; e not declared} clean {} subswap {{sub pins swapped: x <-> y}} undeclared 1 noinclude 1}
