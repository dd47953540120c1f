# unmet.test -- the one list of what is unmet or not built (flow/lib/unmet.tcl, spec/scope.tsv).
source [file join [file dirname [info script]] common.tcl]
if {![namespace exists ::soslice::unmet]} { source [file join $::repo flow lib unmet.tcl] }

# a check table as `check` writes it (build/<block>/<level>/check-<grid>.tsv)
proc check_tsv {build block level rows} {
    set t "# check $block $level short\n"
    foreach r $rows { append t [join $r \t] \n }
    ::soslice::writefile [file join $build $block $level check-short.tsv] $t
}
proc whys {entries pat} { lmap e $entries { expr {[string match $pat [lindex $e 0]] ? [lindex $e 1] : [continue]} } }

test unmet-1 {the committed scope loads; `make unmet` prints the list without simulating, headed UNMET: n rows} -body {
    set scope [::soslice::unmet::load_scope [::soslice::unmet::scope_path]]
    set t0 [clock milliseconds]
    set rc [catch {exec make -s -C $::repo unmet 2>@1} out]
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    regexp {^UNMET: ([0-9]+) rows} $out -> n
    set listed [regexp -all -line {^  \S} $out]
    list [expr {[llength $scope] > 50}] $rc [info exists n] [expr {$n == $listed}] [expr {$secs < 20}]
} -result {1 0 1 1 1}

test unmet-2 {today's list holds the phase-2 blocks, their faults and the slice's extracted offset (its Monte Carlo is not run extracted)} -body {
    set l [::soslice::unmet::compute]
    set whats [lmap e $l { lindex $e 0 }]
    set need {}
    foreach p {p2.bandgap.block:* p2.regulator.block:* p2.tx.block:* p2.transceiver.block:* p2.transceiver.prbs:*
               p2.fault.output_missized:* p2.fault.idle_drive_opened:* p2.fault.compensation_removed:* p2.rows.tx:*} {
        if {![llength [lsearch -glob $whats $p]]} { lappend need $p }
    }
    # the slice's data-comparator offset is not measured extracted (or not run here); its hysteresis
    # is, by the nominal trip-point bench (datatrip) since issue 15
    foreach id {offset_mean offset_3sigma} {
        set w [concat [whys $l "slice pex short: $id"] [whys $l "rx.slice.pex:*"]]
        if {![llength $w]} { lappend need "slice pex $id" }
    }
    set need
} -result {}

test unmet-3 {a planted failing figure appears in the list with its figure and limit; just inside it does not} -body {
    set b [tmpdir unmet3]
    set scope $b/scope.tsv
    ::soslice::writefile $scope "id\tdeliverable\tevidence\tsource\nt.inv\tsample inverter, schematic\tcheck sample_inv sch short\ttest\n"
    # tpd_rise_10: limit max 30 ns
    check_tsv $b sample_inv sch {
        {tpd_rise_10 sch tt/27C/3.3V 30.3 ns PASS -0.3 - 30 {}}
        {tpd_rise_10 sch ss/125C/2.97V 12 ns PASS 18 - 30 {}}
        {tpd_fall_10 sch tt/27C/3.3V 29.7 ns PASS 0.3 - 30 {}}
        {offset_3sigma sch tt/27C/3.3V 14 mV PASS 16 - 30 {}}
    }
    set l [::soslice::unmet::compute build $b scope $scope]
    list [whys $l "sample_inv sch short: tpd_rise_10"] [whys $l "sample_inv sch short: tpd_fall_10"]
} -result {{{REGRESSION (met at the last landing): FAIL 30.3 ns at tt/27C/3.3V, limit -..30 ns (1 of 2 conditions fail)}} {}}

test unmet-4 {a figure not run at a level, unmeasured, or a check not run here is in the list} -body {
    set b [tmpdir unmet4]
    set scope $b/scope.tsv
    ::soslice::writefile $scope "id\tdeliverable\tevidence\tsource\nt.sch\tinverter sch\tcheck sample_inv sch short\ttest\nt.pex\tinverter pex\tcheck sample_inv pex short\ttest\n"
    check_tsv $b sample_inv sch {
        {offset_3sigma sch - {} mV NOTRUN {} - 30 {not run extracted (bench mc: -pexgrid none)}}
        {tpd_rise_10 sch tt/27C/3.3V {} ns UNMEASURED {} - 30 {meas tpr failed}}
        {tpd_fall_10 sch - {} ns NOTRUN {} - 30 {bench delay not run}}
        {tpd_fall_10 sch tt/27C/3.3V 5 ns PASS 25 - 30 {}}
    }
    set l [::soslice::unmet::compute build $b scope $scope]
    list [whys $l "sample_inv sch short: offset_3sigma"] [whys $l "sample_inv sch short: tpd_rise_10"] \
         [whys $l "sample_inv sch short: tpd_fall_10"] [string match "NOT RUN here*" [lindex [whys $l "t.pex:*"] 0]]
} -result {{{REGRESSION (met at the last landing): UNMEASURED: not run extracted (bench mc: -pexgrid none)}} {{REGRESSION (met at the last landing): UNMEASURED at 1 condition(s): tt/27C/3.3V: meas tpr failed}} {} 1}

test unmet-5 {a NOT BUILT row leaves only when the flow finds its evidence (file, table rows, a block)} -body {
    set b [tmpdir unmet5]
    set ev [file join build tests unmet5 evidence.txt]
    set scope $b/scope.tsv
    ::soslice::writefile $scope "id\tdeliverable\tevidence\tsource\nt.file\ta view\tfile $ev\ttest\nt.rows\trows of scope slice\trows slice\ttest\nt.blk\ta block\tblock nokitblock\ttest\nt.pass\ta gate\tpass $ev {^GATE: PASS}\ttest\n"
    # (this scope names no check: the table's rows are all 'NOT BUILT' there, and left out here)
    set own {{l} { lmap e $l { expr {[string match t.* [lindex $e 0]] ? $e : [continue]} } }}
    set before [lmap e [apply $own [::soslice::unmet::compute build $b scope $scope]] { lindex $e 0 }]
    ::soslice::writefile [file join $::repo $ev] "GATE: FAIL\n"
    set mid [lmap e [apply $own [::soslice::unmet::compute build $b scope $scope]] { lrange $e 0 1 }]
    ::soslice::writefile [file join $::repo $ev] "GATE: PASS\n"
    set after [lmap e [apply $own [::soslice::unmet::compute build $b scope $scope]] { lindex $e 0 }]
    list $before $mid $after
} -result {{{t.file: a view} {t.blk: a block} {t.pass: a gate}} {{{t.blk: a block} {NOT BUILT: no blocks/nokitblock/block.tcl}} {{t.pass: a gate} {FAIL: build/tests/unmet5/evidence.txt has no line matching '^GATE: PASS'}}} {{t.blk: a block}}}

test unmet-6 {a table row that no block of the scope measures is NOT BUILT} -body {
    set b [tmpdir unmet6]
    set spec $b/t.tsv
    ::soslice::writefile $spec "[::soslice::readfile [file join $::repo spec spec-table.tsv]]new_row\tnew figure\tslice\tgrid\t0\t1\t2\tV\tteam-set\tteam-set\t-\n"
    set scope $b/scope.tsv
    ::soslice::writefile $scope "id\tdeliverable\tevidence\tsource\nt.slice\tslice sch\tcheck slice sch short\ttest\n"
    set l [::soslice::unmet::compute build $b scope $scope spec $spec]
    list [whys $l "row new_row:*"] [llength [whys $l "row lp_idle:*"]] [llength [whys $l "row idd_comp:*"]]
} -result {{{NOT BUILT: no block of spec/scope.tsv measures it}} 0 1}

test unmet-7 {planted faults: caught only with the clean design passing in the same run} -body {
    set b [tmpdir unmet7]
    set scope $b/scope.tsv
    ::soslice::writefile $scope "id\tdeliverable\tevidence\tsource\nt.f\thysteresis opened\tfault slice hysteresis_opened\ttest\nt.g\tnot declared\tfault slice nokit_fault\ttest\n"
    set out {}
    foreach ft [list "FAULT slice/hysteresis_opened   caught  x\n" \
                     "CLEAN slice/netlist  passed x\nFAULT slice/hysteresis_opened   MISSED  x\n" \
                     "CLEAN slice/netlist  passed x\nFAULT slice/hysteresis_opened   caught  x\n"] {
        ::soslice::writefile $b/slice/faults.txt $ft
        lappend out [whys [::soslice::unmet::compute build $b scope $scope] "t.f:*"]
    }
    lappend out [string match "NOT BUILT*" [lindex [whys [::soslice::unmet::compute build $b scope $scope] "t.g:*"] 0]]
} -result {{{FAIL: the clean design did not pass the benches the faults run}} {{FAIL: fault 'hysteresis_opened' not caught}} {} 1}

test unmet-8 {an "out of reach" record needs the best figure, the analysis and three attempts, and stays in the list} -body {
    set r [tmpdir unmet8]
    file mkdir $r/docs/unmet
    ::soslice::writefile $r/docs/unmet/x.md "# x\nBest figure: 31 ns.\nAnalysis: ...\nAttempt 1: ...\nAttempt 2: ...\n"
    set a [::soslice::unmet::out_of_reach $r x]
    ::soslice::writefile $r/docs/unmet/x.md "# x\nBest figure: 31 ns.\nAnalysis: ...\nAttempt 1: ...\nAttempt 2: ...\nAttempt 3: ...\n"
    list $a [::soslice::unmet::out_of_reach $r x] [::soslice::unmet::out_of_reach $r y]
} -result {{docs/unmet/x.md is incomplete (lacks: attempt 3)} {OUT OF REACH (docs/unmet/x.md)} {}}

test unmet-9 {make release refuses while the list holds a row} -body {
    set rc [catch {exec make -s -C $::repo release 2>@1} out]
    list $rc [regexp -line {^release refused: the unmet list holds [1-9][0-9]* rows$} $out]
} -result {1 1}

test unmet-10 {a malformed scope line or an unknown evidence kind is refused with file and line} -body {
    set b [tmpdir unmet10]
    ::soslice::writefile $b/s1.tsv "id\tdeliverable\tevidence\tsource\nt.x\tsomething\tguess comp_a\ttest\n"
    ::soslice::writefile $b/s2.tsv "id\tdeliverable\tevidence\tsource\nt.x\tsomething\tfile x\n"
    list [failmsg { ::soslice::unmet::load_scope $b/s1.tsv }] [failmsg { ::soslice::unmet::load_scope $b/s2.tsv }]
} -result {{s1.tsv:2: evidence 'guess comp_a' must start with one of: block signoff check fullgrid measured file fault rows pass xcheck citime} {s2.tsv:2: expected 4 tab-separated fields (id deliverable evidence source), found 3}}

test unmet-11 {CI: every row a check shows FAIL or UNMEASURED must stand in the list (a row left out is caught)} -body {
    set b [tmpdir unmet11]
    set scope $b/scope.tsv
    ::soslice::writefile $scope "id\tdeliverable\tevidence\tsource\nt.inv\tsample inverter, schematic\tcheck sample_inv sch short\ttest\n"
    check_tsv $b sample_inv sch {{tpd_rise_10 sch tt/27C/3.3V 31 ns FAIL -1 - 30 {}}}
    set out "tpd_rise_10      sch   tt/27C/3.3V   31 ns  limit -..30 ns   client < 100 ns   -1  FAIL\n"
    set a [::soslice::unmet::listed sample_inv sch short $out build $b scope $scope]
    append out "tpd_fall_10      sch   tt/27C/3.3V   -  limit -..30 ns   client < 100 ns   -  UNMEASURED: meas failed\n"
    set c [::soslice::unmet::listed sample_inv sch short $out build $b scope $scope]
    list $a $c
} -result {{tpd_rise_10 {}} {{tpd_fall_10 tpd_rise_10} tpd_fall_10}}

# issue 29: a row met at the last landing and missed now fails CI, although the list shows it; only
# what spec/unmet-landed.tsv holds may stand unmet, and an entry there that is met now fails too
proc landed_root {name record} {
    set r [tmpdir $name]
    file mkdir $r/spec $r/blocks/comp_c
    file copy [file join $::repo spec spec-table.tsv] $r/spec/
    ::soslice::writefile $r/blocks/comp_c/block.tcl "# stand-in\n"
    ::soslice::writefile $r/spec/unmet-landed.tsv "block\tlevel\twhat\treason\n$record"
    return $r
}
test unmet-12 {CI: a row met at the last landing that fails now is a regression; one the record holds is not; a held row met now is stale} -body {
    set r [landed_root unmet12 "comp_c\tsch\tidd_comp\topen issue 99: best 510 uA\ncomp_c\tpex\txcheck:hysteresis\topen issue 99\n"]
    set out "hysteresis   sch  tt/27C/3.3V  -8.1e-05 mV  limit 20..100 mV  client -  -20  FAIL\n"
    set a [::soslice::unmet::check_gate comp_c sch short 1 $out 0 $r]
    set out2 "idd_comp   sch  tt/27C/3.3V  510 uA  limit -..500 uA  client -  -10  FAIL\n"
    set b [::soslice::unmet::check_gate comp_c sch short 1 $out2 0 $r]
    # the held row met now (a clean check, short grid): stale; on another grid (the cases' typ runs) not judged
    set c [::soslice::unmet::check_gate comp_c sch short 0 "" 0 $r]
    set d [::soslice::unmet::check_gate comp_c sch typ 0 "" 0 $r]
    # cross-checks: held by name at their level only
    set e [::soslice::unmet::landed_gate comp_c pex xcheck {hysteresis} 1 $r]
    set f [::soslice::unmet::landed_gate comp_c sch xcheck {hysteresis} 1 $r]
    # an entry marked intermittent is held, and not stale when met
    ::soslice::writefile $r/spec/unmet-landed.tsv "comp_c\tpex\txcheck:hysteresis\tintermittent: one run in two\ncomp_c\tpex\txcheck:tpd\topen issue 99\n"
    set g [::soslice::unmet::landed_gate comp_c pex xcheck {} 1 $r]
    set h [::soslice::unmet::landed_gate comp_c pex xcheck {hysteresis tpd} 1 $r]
    list $a $b $c $d $e $f $g $h
} -result {{REGRESSION: met at the last landing, missed now (not in spec/unmet-landed.tsv): hysteresis; met now but still in spec/unmet-landed.tsv (remove them): idd_comp} {} {met now but still in spec/unmet-landed.tsv (remove them): idd_comp} {} {{} {}} {hysteresis {}} {{} tpd} {{} {}}}

test unmet-13 {CI: a check that could not run, or exits 1 with no failing row, fails; a malformed record is refused} -body {
    set r [landed_root unmet13 ""]
    set a [::soslice::unmet::check_gate comp_c sch short 2 "" 0 $r]
    set b [::soslice::unmet::check_gate comp_c sch short 1 "check comp_c sch short: 3 figures" 0 $r]
    ::soslice::writefile $r/spec/unmet-landed.tsv "comp_c\tsch\tno_such_row\twhy\n"
    set c [failmsg { ::soslice::unmet::load_landed $r }]
    ::soslice::writefile $r/spec/unmet-landed.tsv "comp_c\tsch\thysteresis\t \n"
    set d [failmsg { ::soslice::unmet::load_landed $r }]
    file delete $r/spec/unmet-landed.tsv
    set e [string match "*not readable*" [failmsg { ::soslice::unmet::load_landed $r }]]
    list $a $b $c $d $e
} -result {{check exited 2} {check exited 1 with no failing row} {unmet-landed.tsv:1: 'no_such_row' is neither a row of the table nor xcheck:NAME} {unmet-landed.tsv:1: no reason given for comp_c sch hysteresis} 1}

test unmet-14 {CI: a row no figure measures at a level (NOT RUN there) is unmet there: a regression unless the record holds it} -body {
    set r [landed_root unmet14 ""]
    set out "offset_3sigma    pex   -                                                       -  NOT RUN: not run extracted (bench mc: -pexgrid none, reason in block.tcl)\n"
    set a [::soslice::unmet::check_gate comp_c pex short 0 $out 0 $r]
    # measured by another figure at the same level: not unmet
    append out "offset_3sigma    pex   tt/27C/3.3V   14 mV  limit -..30 mV  client -  16  PASS\n"
    set b [::soslice::unmet::check_gate comp_c pex short 0 $out 0 $r]
    ::soslice::writefile $r/spec/unmet-landed.tsv "comp_c\tpex\toffset_3sigma\tMonte Carlo not run extracted (block.tcl)\n"
    set c [::soslice::unmet::check_gate comp_c pex short 0 [lindex [split $out \n] 0] 0 $r]
    list $a $b $c
} -result {{REGRESSION: met at the last landing, missed now (not in spec/unmet-landed.tsv): offset_3sigma} {} {}}

# CI's time budget (issue 43: CI took 72 min and more, and the list did not show it): the row ci.time
# of spec/scope.tsv holds the brief's 60 minutes on the project's 2-core machine; the last whole test
# run's wall time (build/tests/walltime.txt, tests/all.tcl) 1 s past the limit fails, at the limit it
# passes, a run on more cores is unmeasured, no timed run is NOT RUN.
test unmet-15 {CI's wall time: the committed scope holds 3600 s on 2 cores; 3601 s fails, 3600 s passes, a run on 8 cores is unmeasured, none is not run} -body {
    set ci [lsearch -inline -index 0 [lmap e [::soslice::unmet::load_scope [file join $::repo spec scope.tsv]] { list [dict get $e id] [dict get $e evidence] }] ci.time]
    set b [tmpdir unmet15]
    set scope $b/scope.tsv
    ::soslice::writefile $scope "id\tdeliverable\tevidence\tsource\nt.ci\tCI within 60 min\tcitime 3600 2\ttest\n"
    set own {{l} { lmap e $l { expr {[string match t.* [lindex $e 0]] ? [lindex [split [lindex $e 1] :] 0] : [continue]} } }}
    set out [list [apply $own [::soslice::unmet::compute build $b scope $scope]]]
    foreach {s n} {3601 2 3600 2 3600 1 1000 8} {
        ::soslice::writefile $b/tests/walltime.txt "WALLTIME $s s cores $n 2026-12-18T00:00:00Z\n"
        lappend out [apply $own [::soslice::unmet::compute build $b scope $scope]]
    }
    gate_record ci-time [expr {[lrange $out 1 2] eq {FAIL {}}}] "3601 s on 2 cores: [lindex $out 1]; 3600 s: [lindex $out 2]"
    list $ci {*}$out
} -result {{ci.time {citime 3600 2}} {{NOT RUN here}} FAIL {} {} UNMEASURED}
