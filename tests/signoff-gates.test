# signoff-gates.test -- issue 15: every sign-off gate proven by a case just past its limit, which
# must fail with the right one-line reason, and, where there is one, a case just inside, which must
# pass. Each test records its gate with gate_record (tests/common.tcl).
#
# The cases are patch files, tests/cases/faults/NAME.patch (flow/signoff/README.md, "Gate cases"):
# each a deliberate test bug in comp_a's or the slice's layout script or in the extraction's merge
# (flow/signoff/pexmerge.tcl), applied to a scratch copy of the repository (flow/lib/scratch.tcl,
# build/copies/gates-NAME/), where the sign-off stage runs; the delivered sources have no fault
# switch. The clean runs use one unpatched scratch copy (build/copies/gates-clean/), never build/<block>.
# DRC runs with -klayout 0: the gate is Magic's drc(full) count; KLayout's opinion is informational.
source [file join [file dirname [info script]] common.tcl]
if {![namespace exists ::soslice::scratch]} { source [file join $::repo flow lib scratch.tcl] }

# run a sign-off stage in the scratch copy DIR; returns {rc output} (rc 0 or 1)
proc gso {dir args} {
    lassign [::soslice::scratch::run $dir [info nameofexecutable] @flow/signoff/signoff.tcl {*}$args] rc out
    return [list [expr {$rc ? 1 : 0}] $out]
}
# the patch NAME (tests/cases/faults/NAME.patch) applied to a fresh scratch copy, and the sign-off
# stage ARGS run there; returns {rc output copy-dir} (a patch that does not apply is an error: the
# test fails)
proc gpatch {name args} {
    set dir [::soslice::scratch::copy gates-$name]
    ::soslice::scratch::apply $dir [file join $::repo tests cases faults $name.patch]
    return [list {*}[gso $dir {*}$args] $dir]
}
# the first line of OUT matching the regexp PAT ("" if none)
proc gline {out pat} { return [lsearch -inline -regexp [split $out \n] $pat] }
# a result line for the gate's detail: without the report path, files by their name only
proc gshort {line} { return [regsub -all {/\S+/([^/\s]+)} [regsub { report /\S+$} $line {}] {\1}] }
# the DRC rule lines of OUT: {count why {box ...}} per rule (boxes in um, at most 3 shown)
proc gdrcrules {out} {
    set r {}
    foreach line [split $out \n] {
        if {[regexp {^\s+(\d+) x (.*?)  at \(um\) (.*)$} $line -> n why boxes]} { lappend r [list $n $why $boxes] }
    }
    return $r
}
# the planted region {x0 y0 x1 y1} (um) of a DRC pair patch, written by the patched layout script of
# BLOCK into its layout folder in the copy DIR ("" when it is not there)
proc gregion {dir block} {
    set f [file join $dir build $block layout planted.txt]
    return [expr {[file exists $f] ? [string trim [::soslice::readfile $f]] : ""}]
}
# 1 when every box of BOXES lies inside REGION (um)
proc ginside {boxes region} {
    if {[llength $region] != 4 || ![llength $boxes]} { return 0 }
    lassign $region x0 y0 x1 y1
    foreach b $boxes {
        lassign $b a b2 c d
        if {$a < $x0 - 1e-6 || $b2 < $y0 - 1e-6 || $c > $x1 + 1e-6 || $d > $y1 + 1e-6} { return 0 }
    }
    return 1
}
# the reason of an "LVS <block>: FAIL (reason) report ..." line, PASS, or the line itself
proc glvs {out block} {
    set l [gline $out "^LVS $block: "]
    if {[regexp "^LVS $block: FAIL \\((.*)\\) report " $l -> why]} { return $why }
    if {[regexp "^LVS $block: PASS" $l]} { return PASS }
    return $l
}
# the clean design's stage STAGE of BLOCK, run once per test file in one unpatched scratch copy
proc gclean {stage block} {
    if {![info exists ::gates_clean_dir]} { set ::gates_clean_dir [::soslice::scratch::copy gates-clean] }
    if {![info exists ::gates_clean($stage,$block)]} {
        set ::gates_clean($stage,$block) [gso $::gates_clean_dir $stage $block -klayout 0]
    }
    return $::gates_clean($stage,$block)
}

# ---------------------------------------------------------------- DRC
test gates-drc-feol-comp_a {DRC: two MV diffusions 0.295 um apart (diff/tap.15a: 0.30) fail with exactly that one error; 0.300 um passes} -body {
    timed "gates: drc feol comp_a (past, inside)" {
        lassign [gpatch comp_a-drc_feol drc comp_a -klayout 0] rc1 out1 dir1
        lassign [gpatch comp_a-drc_feol_ok drc comp_a -klayout 0] rc2 out2
    }
    set l1 [gline $out1 {^DRC comp_a: }]
    set l2 [gline $out2 {^DRC comp_a: }]
    set rules [gdrcrules $out1]
    lassign [lindex $rules 0] n why boxes
    set in [ginside $boxes [gregion $dir1 comp_a]]
    set caught [expr {$rc1 == 1 && $l1 eq "DRC comp_a: 1 errors" && [llength $rules] == 1 && $n == 1 && [string match *(diff/tap.15a) $why] && $in
                      && $rc2 == 0 && $l2 eq "DRC comp_a: 0 errors" && ![llength [gdrcrules $out2]]}]
    gate_record drc-feol-comp_a $caught "past (gap 0.295 um): '$l1' $n x $why; inside (gap 0.300 um): '$l2'"
    list $rc1 $l1 [llength $rules] $n $why $in $rc2 $l2
} -result {1 {DRC comp_a: 1 errors} 1 1 {MV Diffusion spacing < 0.3um (diff/tap.15a)} 1 0 {DRC comp_a: 0 errors}}

# Magic marks both facing edges of one met1.2 violation (the rule's two type lists differ, so it is
# checked from either side): one violation, two error boxes, both inside the planted pair
test gates-drc-metal-comp_a {DRC: two metal1 squares 0.135 um apart (met1.2: 0.14) fail with that one violation only; 0.140 um passes} -body {
    timed "gates: drc metal comp_a (past, inside)" {
        lassign [gpatch comp_a-drc_metal drc comp_a -klayout 0] rc1 out1 dir1
        lassign [gpatch comp_a-drc_metal_ok drc comp_a -klayout 0] rc2 out2
    }
    set l1 [gline $out1 {^DRC comp_a: }]
    set l2 [gline $out2 {^DRC comp_a: }]
    set rules [gdrcrules $out1]
    lassign [lindex $rules 0] n why boxes
    set in [ginside $boxes [gregion $dir1 comp_a]]
    set caught [expr {$rc1 == 1 && $l1 eq "DRC comp_a: 2 errors" && [llength $rules] == 1 && $n == 2 && [string match *(met1.2) $why] && $in
                      && $rc2 == 0 && $l2 eq "DRC comp_a: 0 errors" && ![llength [gdrcrules $out2]]}]
    gate_record drc-metal-comp_a $caught "past (gap 0.135 um): '$l1' $n x $why (the two facing edges of one violation); inside (gap 0.140 um): '$l2'"
    list $rc1 $l1 [llength $rules] $n $why $in $rc2 $l2
} -result {1 {DRC comp_a: 2 errors} 1 2 {Metal1 spacing < 0.14um (met1.2)} 1 0 {DRC comp_a: 0 errors}}

test gates-drc-spacing-comp_a {comp_a's input-pair row squeezed (guard-ring taps 0.265 um apart) fails on the FEOL rule diff/tap.3 only; taps 0.27 um apart pass} -body {
    timed "gates: drc spacing comp_a (past, inside)" {
        lassign [gpatch comp_a-spacing drc comp_a -klayout 0] rc1 out1
        lassign [gpatch comp_a-spacing_ok drc comp_a -klayout 0] rc2 out2
    }
    set rules [gdrcrules $out1]
    list $rc1 [regexp {^DRC comp_a: [1-9][0-9]* errors$} [gline $out1 {^DRC comp_a: }]] [lmap r $rules { lindex $r 1 }] $rc2 [gline $out2 {^DRC comp_a: }]
} -result {1 1 {{MV Diffusion to MV tap spacing < 0.27um (diff/tap.3)}} 0 {DRC comp_a: 0 errors}}

# ---------------------------------------------------------------- LVS
test gates-lvs-property-comp_a {LVS: XM22 w +1.5% (past the kit's 1% tolerance) and the M1 halves w=12 fail on properties; w +1% passes} -body {
    timed "gates: lvs property comp_a (3 runs)" {
        lassign [gpatch comp_a-size_tol lvs comp_a] rc1 out1
        lassign [gpatch comp_a-size lvs comp_a] rc2 out2
        lassign [gpatch comp_a-size_tol_ok lvs comp_a] rc3 out3
    }
    set r1 [glvs $out1 comp_a]; set r2 [glvs $out2 comp_a]; set r3 [glvs $out3 comp_a]
    lassign {? ? ?} wl ws delta
    regexp {w circuit1: (\S+)\s+circuit2: (\S+)\s+\(delta=([^,]*),} $out1 -> wl ws delta
    set caught [expr {$rc1 == 1 && $r1 eq "property errors" && $rc2 == 1 && $r2 eq "property errors" && $rc3 == 0 && $r3 eq "PASS"}]
    gate_record lvs-property-comp_a $caught "past (XM22 w 2.03 vs 2, delta $delta): '[gshort [gline $out1 {^LVS comp_a: }]]'; inside (w 2.02): '[gshort [gline $out3 {^LVS comp_a: }]]'"
    list $rc1 $r1 $wl $ws $rc2 $r2 $rc3 $r3
} -result {1 {property errors} 2.03 2 1 {property errors} 0 PASS}

test gates-lvs-short-comp_a {LVS: a metal3 bridge inp-inn fails (netlists do not match); the same bridge one via short of the inn trunk passes} -body {
    timed "gates: lvs short comp_a (past, inside)" {
        lassign [gpatch comp_a-short lvs comp_a] rc1 out1
        lassign [gpatch comp_a-short_ok lvs comp_a] rc2 out2
    }
    set r1 [glvs $out1 comp_a]; set r2 [glvs $out2 comp_a]
    gate_record lvs-short-comp_a [expr {$rc1 == 1 && $r1 eq "netlists do not match; pin inn not extracted" && $rc2 == 0 && $r2 eq "PASS"}] \
        "past: '[gshort [gline $out1 {^LVS comp_a: }]]'; inside (bridge without its inn via2): '[gshort [gline $out2 {^LVS comp_a: }]]'"
    list $rc1 $r1 $rc2 $r2
} -result {1 {netlists do not match; pin inn not extracted} 0 PASS}

test gates-lvs-open-comp_a {LVS: M11's gate stub left out fails (netlists do not match); the clean layout passes} -body {
    timed "gates: lvs open comp_a (past, clean)" {
        lassign [gpatch comp_a-open lvs comp_a] rc1 out1
        lassign [gclean lvs comp_a] rc2 out2
    }
    set r1 [glvs $out1 comp_a]; set r2 [glvs $out2 comp_a]
    gate_record lvs-open-comp_a [expr {$rc1 == 1 && $r1 eq "netlists do not match" && $rc2 == 0 && $r2 eq "PASS"}] \
        "past: '[gshort [gline $out1 {^LVS comp_a: }]]'; clean: '[gshort [gline $out2 {^LVS comp_a: }]]'"
    list $rc1 $r1 $rc2 $r2
} -result {1 {netlists do not match} 0 PASS}

test gates-lvs-swap-comp_a {LVS: the inp/inn pin labels swapped fail on the pins only (pins swapped: inp <-> inn); the clean layout passes} -body {
    timed "gates: lvs swap comp_a (past, clean)" {
        lassign [gpatch comp_a-swap lvs comp_a] rc1 out1
        lassign [gclean lvs comp_a] rc2 out2
    }
    set r1 [glvs $out1 comp_a]; set r2 [glvs $out2 comp_a]
    gate_record lvs-swap-comp_a [expr {$rc1 == 1 && $r1 eq "pins swapped: inp <-> inn" && $rc2 == 0 && $r2 eq "PASS"}] \
        "past: '[gshort [gline $out1 {^LVS comp_a: }]]'; clean: '[gshort [gline $out2 {^LVS comp_a: }]]'"
    list $rc1 $r1 $rc2 $r2
} -result {1 {pins swapped: inp <-> inn} 0 PASS}

test gates-lvs-swap-slice {LVS: the slice's bp/bm pin labels swapped fail on the pins only (pins swapped: bp <-> bm); the clean slice passes} -body {
    timed "gates: lvs swap slice (past, clean)" {
        lassign [gpatch slice-swap lvs slice] rc1 out1
        lassign [gclean lvs slice] rc2 out2
    }
    set r1 [glvs $out1 slice]; set r2 [glvs $out2 slice]
    gate_record lvs-swap-slice [expr {$rc1 == 1 && $r1 eq "pins swapped: bp <-> bm" && $rc2 == 0 && $r2 eq "PASS"}] \
        "past: '[gshort [gline $out1 {^LVS slice: }]]'; clean: '[gshort [gline $out2 {^LVS slice: }]]'"
    list $rc1 $r1 $rc2 $r2
} -result {1 {pins swapped: bp <-> bm} 0 PASS}

# ---------------------------------------------------------------- PEX
test gates-pex-negcap-comp_a {PEX: one extracted capacitor negated fails (1 negative capacitors); the clean extraction passes} -body {
    timed "gates: pex negcap comp_a (past, clean)" {
        lassign [gpatch pex-negcap pex comp_a] rc1 out1
        lassign [gclean pex comp_a] rc2 out2
    }
    set l1 [gline $out1 {^PEX comp_a: }]
    set l2 [gline $out2 {^PEX comp_a: }]
    set past [regexp {^PEX comp_a: FAIL \(1 negative capacitors\) } $l1]
    set nneg [llength [lsearch -all -regexp [split $out1 \n] {^  negative capacitor: }]]
    set clean [expr {![string match {*FAIL*} $l2] && [regexp {^PEX comp_a: \S+ \(\S+: \d+ R, \d+ C, } $l2]}]
    gate_record pex-negcap-comp_a [expr {$rc1 == 1 && $past && $nneg == 1 && $rc2 == 0 && $clean}] \
        "past: '[gshort $l1]'; clean: '[gshort $l2]'"
    list $rc1 $past $nneg $rc2 $clean
} -result {1 1 1 0 1}

test gates-pex-cap-comp_a {PEX per-net gate: one net's capacitance cut to 85 % or raised to 115 % fails, 95 % passes} -body {
    timed "gates: pex per-net capacitance comp_a (85, 115, 95 %)" {
        lassign [gpatch pex-capcut pex comp_a] rc1 out1
        lassign [gpatch pex-capraise pex comp_a] rc2 out2
        lassign [gpatch pex-capnear pex comp_a] rc3 out3
    }
    set l1 [gline $out1 {^PEXCAP comp_a: }]
    set l2 [gline $out2 {^PEXCAP comp_a: }]
    set l3 [gline $out3 {^PEXCAP comp_a: }]
    # each style fails on the scaled net alone (the port net with the largest capacitor to ground)
    set n1 [regexp -all {FAIL: \S+ [0-9.]+ fF against [0-9.]+ fF( \||\)$)} $l1]
    set n2 [regexp -all {FAIL: \S+ [0-9.]+ fF against [0-9.]+ fF( \||\)$)} $l2]
    set ok3 [regexp {^PEXCAP comp_a: PASS } $l3]
    set caught [expr {$rc1 == 1 && $n1 == 3 && $rc2 == 1 && $n2 == 3 && $rc3 == 0 && $ok3}]
    gate_record pex-cap-comp_a $caught "85 %: exit $rc1, $n1 styles fail on the one net; 115 %: exit $rc2, $n2; 95 %: exit $rc3 [expr {$ok3 ? "PASS" : "not PASS"}]"
    list $rc1 $n1 $rc2 $n2 $rc3 $ok3
} -result {1 3 1 3 0 1}
