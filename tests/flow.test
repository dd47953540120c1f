# flow.test -- the flow end to end on the demo block, and its clear errors on bad input.
source [file join [file dirname [info script]] common.tcl]
set demo [file join $::repo blocks sample_inv]

proc one_run {template} {
    set d [tmpdir err]
    set deck $d/[file tail $template]
    ::soslice::writefile $deck [string map [list @LIB@ [::soslice::models::reduced_lib] @CORNER@ tt] [::soslice::readfile $template]]
    lindex [::soslice::sim::run [list [dict create bench x corner tt temp 27 vdd 3.3 vars {} deck $deck log $deck.log data "" level sch]] 1] 0
}

test flow-1 {the demo block runs through the short grid and passes the real table} -setup {
    # the area row reads the sign-off flow's area
    exec [info nameofexecutable] [file join $::repo flow signoff signoff.tcl] area sample_inv
} -body {
    lassign [flowrun check sample_inv -blockdir $demo -grid short] rc out
    set last [lindex [split [string trim $out] \n] end]
    list $rc [regexp {check sample_inv sch short: ([0-9]+) figures, \1 PASS, 0 FAIL, 0 UNMEASURED} $last] [regexp {ss_rh/125C/2.97V} $out] [regexp {ff_rl/-40C/3.63V} $out]
} -result {0 1 1 1}

test flow-2 {the checker fails on a figure outside its limit (tests/cases/spec-tight.tsv)} -body {
    lassign [flowrun check sample_inv -blockdir $demo -grid typ -spec [file join $::repo tests cases spec-tight.tsv]] rc out
    list $rc [regexp -line {^tpd_rise_10 .* limit -\.\.0\.5 ns +client < 100 ns +-[0-9.]+ +FAIL$} $out]
} -result {1 1}

test flow-3 {Monte Carlo: a fixed seed repeats bit for bit in any chunking; another seed shares no sample} -body {
    set decl [::soslice::block::load sample_inv $demo]
    set decl [dict set decl benches [dict filter [dict get $decl benches] key mc]]
    set mcruns {}
    # 30 samples: 3 chunks of 10, then 2 of 15 (each chunk one ngspice process), then another seed
    foreach {chunk seed} {10 4242 15 4242 10 4243} {
        set ::soslice::sim::mcchunk $chunk
        set ::soslice::sim::seed $seed
        set ::soslice::buildtag flow3_${chunk}_$seed
        try {
            set plan [::soslice::sim::plan $decl sch typ]
            set r [lindex [::soslice::sim::run $plan 4] 0]
        } finally {
            set ::soslice::sim::mcchunk 10
            set ::soslice::sim::seed 4242
            set ::soslice::buildtag ""
        }
        lappend mcruns [list [llength $plan] [dict get $r chunks] [dict get $r results vm]]
    }
    lassign $mcruns a b c
    set va [lindex $a 2]; set vc [lindex $c 2]
    set shared [llength [lmap v $vc { expr {$v in $va ? $v : [continue]} }]]
    list [lrange $a 0 1] [lrange $b 0 1] [llength $va] [expr {$va eq [lindex $b 2]}] [llength [lsort -unique $va]] $shared
} -result {{3 3} {2 2} 30 1 30 0}

test flow-3b {a Monte Carlo bench that does not seed each sample is refused (chunks would repeat samples)} -body {
    set d [tmpdir mcold]
    file copy -force {*}[glob $demo/*] $d
    ::soslice::writefile $d/benches/mc.spice [string map {@MCSEEDS@ 4242} [::soslice::readfile $d/benches/mc.spice]]
    failmsg { ::soslice::sim::plan [::soslice::block::load sample_inv $d] sch typ }
} -match glob -result {bench mc: a Monte Carlo bench draws one sample per seed*}

test flow-3c {-fullgrid: a Monte Carlo bench declared -grid typ runs at typ on the short grid and at the short-grid corners on the full grid} -body {
    set d [tmpdir fullgrid]
    file copy -force {*}[glob $demo/*] $d
    ::soslice::writefile $d/block.tcl [string map {"-mc 1 -grid typ" "-mc 1 -grid typ -fullgrid short"} [::soslice::readfile $d/block.tcl]]
    set decl [::soslice::block::load sample_inv $d]
    set out {}
    foreach g {short full} {
        set mc [lmap r [::soslice::sim::plan $decl sch $g] { expr {[dict get $r bench] eq "mc" ? "[dict get $r corner]/[dict get $r temp]" : [continue]} }]
        lappend out [llength $mc] [lsort -unique $mc]
    }
    set out
} -result {3 tt/27 60 {ff_rl/-40 ss_rh/125 tt/27}}

test flow-4 {a missing PDK_ROOT gives one clear line and exit 2} -body {
    set save $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
    try { lassign [flowrun check sample_inv -blockdir $demo -grid typ] rc out } finally { set ::env(PDK_ROOT) $save }
    list $rc [string trim $out]
} -result {2 {soslice: error: PDK_ROOT is not set (expected e.g. /opt/pdk with sky130A inside)}}

test flow-5 {a missing ngspice gives one clear line and exit 2} -body {
    set save $::env(PATH)
    set ::env(PATH) /nonexistent
    try { lassign [flowrun check sample_inv -blockdir $demo -grid typ] rc out } finally { set ::env(PATH) $save }
    list $rc [string trim $out]
} -result {2 {soslice: error: required tool 'ngspice' is not on PATH (run the README set-up command)}}

test flow-6 {an unknown grid and an unknown option are refused} -body {
    lassign [flowrun check sample_inv -blockdir $demo -grid huge] rc1 out1
    lassign [flowrun check sample_inv -blockdir $demo -speed 3] rc2 out2
    list $rc1 [string trim $out1] $rc2 [string trim $out2]
} -result {2 {soslice: error: unknown grid 'huge' (known: typ short corners full xcheck)} 2 {soslice: error: unknown option -speed (known: -grid, -level, -j, -blockdir, -spec, -tag, -only, -reuse, -rerun)}}

test flow-7 {an ngspice run that did not converge is an error, never a result} -body {
    set r [one_run [file join $::repo tests cases nonconverge.spice]]
    list [dict size [dict get $r results]] [expr {[llength [dict get $r errors]] > 0}]
} -result {0 1}

test flow-7b {a run the bench redoes (RETRY) drops its abort lines; an abort of the redone run stays an error} -body {
    set abort "doAnalyses: TRAN:  Timestep too small; time = 5.3e-08, timestep = 1.25e-22\ntran simulation(s) aborted"
    set r0 [dict create bench x]
    set ok [::soslice::sim::parse $r0 "RESULT offset 1e-3\n$abort\nRETRY sample seed 2: transient stopped\nRESULT offset 2e-3\n" 0]
    set bad [::soslice::sim::parse $r0 "RESULT offset 1e-3\n$abort\nRETRY sample seed 2: transient stopped\n$abort\nRESULT offset 2e-3\n" 0]
    set plain [::soslice::sim::parse $r0 "RESULT offset 1e-3\n$abort\nRESULT offset 2e-3\n" 0]
    list [dict get $ok errors] [llength [dict get $ok retries]] [dict get $ok results] \
        [llength [dict get $bad errors]] [llength [dict get $plain errors]]
} -result {{} 1 {offset {1e-3 2e-3}} 2 2}

test flow-7c {a Newton excursion is forgiven only when gmin or source stepping then converges} -body {
    set exc "Error: 3.89073e+159, 2 out of range for ^\n    in line b.xdut.xrs4.x0.brbody"
    set r0 [dict create bench x]
    set ok [::soslice::sim::parse $r0 "$exc\nNote: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\nRESULT a 1\n" 0]
    set bad [::soslice::sim::parse $r0 "$exc\nNote: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nRESULT a 1\n" 0]
    set last [::soslice::sim::parse $r0 "RESULT a 1\n$exc\n" 0]
    list [dict get $ok errors] [llength [dict get $bad errors]] [llength [dict get $last errors]]
} -result {{} 1 1}

test flow-7d {a singular matrix is forgiven only when gmin or source stepping then converges} -body {
    set sing "Warning: singular matrix:  check node xdut.a_10932_29472.t0"
    set r0 [dict create bench x]
    set ok [::soslice::sim::parse $r0 "$sing\n\nNote: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\nRESULT a 1\n" 0]
    set bad [::soslice::sim::parse $r0 "$sing\nNote: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nRESULT a 1\n" 0]
    set none [::soslice::sim::parse $r0 "RESULT a 1\n$sing\n" 0]
    list [dict get $ok errors] [llength [dict get $bad errors]] [llength [dict get $none errors]]
} -result {{} 1 1}

test flow-8 {a failed meas is an error and the figure is UNMEASURED} -body {
    set r [one_run [file join $::repo tests cases badmeas.spice]]
    set fig [dict create row x when {} stat value result tx]
    list [string match "*out of interval*" [join [dict get $r errors]]] [failmsg {::soslice::check::value $fig $r}]
} -match glob -result {1 *}

test flow-9 {a bench placeholder without a value is refused} -body {
    set d [tmpdir ph]
    file copy -force {*}[glob $demo/*] $d
    ::soslice::writefile $d/block.tcl "bench mc -file benches/mc.spice -grid typ\nfigure offset_3sigma -bench mc -result vm -stat sigma3\n"
    ::soslice::writefile $d/benches/mc.spice "[::soslice::readfile $d/benches/mc.spice]\n* @NOPE@\n"
    failmsg { ::soslice::sim::plan [::soslice::block::load sample_inv $d] sch typ }
} -result {bench mc: placeholder @NOPE@ has no value (declare it in -vars)}

test flow-10 {a figure naming a row that is not in the table is refused} -body {
    set d [tmpdir row]
    file copy -force {*}[glob $demo/*] $d
    ::soslice::writefile $d/block.tcl "bench mc -file benches/mc.spice -grid typ\nfigure no_such_row -bench mc -result vm -stat sigma3\n"
    lassign [flowrun check sample_inv -blockdir $d -grid typ] rc out
    list $rc [string trim $out]
} -result {2 {soslice: error: blocks/sample_inv/block.tcl: figure names row 'no_such_row', which is not in the spec table}}

test flow-11 {the Monte Carlo statistics} -body {
    list [::soslice::check::stat mean {1 2 3}] [::soslice::check::stat sigma3 {1 2 3}] [failmsg {::soslice::check::stat value {1 2}}]
} -result {2.0 3.0 {2 values where one was expected (use -stat)}}

test flow-12 {a 'report' result (no table row) is printed in the datasheet: range per free variable, both levels, its unit} -setup {
    source [file join $::repo flow lib datasheet.tcl]
    set ::soslice::buildtag flow12
    set decl [dict create block kb benches {kick {vars {RSRC {10 10k}}}} \
        reports {{name kick_se_pp bench kick result kick_se_pp unit mV what "kick on one input"}}]
    # results-short.tsv: bench corner temp vdd vars result values (SI)
    ::soslice::writefile [file join [::soslice::build_dir kb sch] results-short.tsv] [join {
        "kick\ttt\t27\t3.3\tRSRC 10\tkick_se_pp\t1e-4"
        "kick\tss\t125\t2.97\tRSRC 10\tkick_se_pp\t4.7e-4"
        "kick\ttt\t27\t3.3\tRSRC 10k\tkick_se_pp\t0.027"
        "kick\tff\t-40\t3.63\tRSRC 10k\tkick_se_pp\t0.107"
        "kick\ttt\t27\t3.3\tRSRC 10k\tother\t5"} \n]\n
    file delete -force [file join [::soslice::build_dir kb pex] results-short.tsv]
} -body {
    set t [::soslice::datasheet::reports $decl short]
    list [regexp -line {^\| kick_se_pp \| kick on one input \| RSRC=10 \| 0\.1 \.\. 0\.47 mV \| ss/125C/2\.97V \| not run \| - \|$} $t] \
         [regexp -line {^\| kick_se_pp \| kick on one input \| RSRC=10k \| 27 \.\. 107 mV \| ff/-40C/3\.63V \| not run \| - \|$} $t] \
         [regexp {other|5000} $t] \
         [failmsg {::soslice::datasheet::reports [dict set decl reports {{name x bench kick result nothing unit mV what y}}] short}]
} -cleanup {
    set ::soslice::buildtag ""
} -result {1 1 0 {report x: bench kick printed no 'nothing' (run make check-kb first)}}

test flow-13 {a kit that is not on the machine (PDK=nokit) gives one clear line and exit 2: flow and sign-off} -body {
    set save $::env(PDK)
    set ::env(PDK) nokit
    try {
        lassign [flowrun check sample_inv -blockdir $demo -grid typ] rc1 out1
        set rc2 [catch {exec [info nameofexecutable] [file join $::repo flow signoff signoff.tcl] drc sample_inv 2>@1} out2 o2]
        set rc2 [expr {$rc2 ? [lindex [dict get $o2 -errorcode] 2] : 0}]
        regsub {\n?child process exited abnormally$} $out2 {} out2
    } finally { set ::env(PDK) $save }
    list $rc1 [string trim $out1] $rc2 [string trim $out2]
} -result [list 2 "soslice: error: PDK_ROOT=$::env(PDK_ROOT) has no nokit folder" 2 "signoff: error: PDK_ROOT=$::env(PDK_ROOT) has no nokit folder"]

test flow-14 {one run folder per ngspice process, beside its deck, with the one-thread .spiceinit} -body {
    set decl [::soslice::block::load sample_inv $demo]
    set ::soslice::buildtag flow14
    try {
        set plan [::soslice::sim::plan $decl sch typ]
        set runs [::soslice::sim::run $plan 4]
    } finally { set ::soslice::buildtag "" }
    # the Monte Carlo bench is 3 chunks (3 processes): every process, chunk or not, has its own folder
    set dirs [lsort -unique [lmap r $plan { string cat [file rootname [dict get $r deck]] .run }]]
    set ok 0
    foreach d $dirs {
        if {[file isdirectory $d] && [regexp -line {^set num_threads=1$} [::soslice::readfile $d/.spiceinit]]} { incr ok }
    }
    # a file an ngspice process writes by a relative name (as bsim4v5.out) lands in its own folder
    set t [tmpdir rundir]
    set runs {}
    foreach k {1 2} {
        ::soslice::writefile $t/d$k.spice "* probe $k\nv1 a 0 $k\nr1 a 0 1k\n.control\nop\nwrdata cwdprobe.txt v(a)\necho RESULT va \$&v(a)\n.endc\n.end\n"
        lappend runs [dict create bench x corner tt temp 27 vdd 3.3 vars {} deck $t/d$k.spice log $t/d$k.log data "" level sch]
    }
    ::soslice::sim::run $runs 2
    set side [lmap k {1 2} { file exists $t/d$k.run/cwdprobe.txt }]
    list [expr {[llength $plan] >= 5}] [expr {[llength $dirs] == [llength $plan]}] [expr {$ok == [llength $plan]}] $side [file exists $t/cwdprobe.txt]
} -result {1 1 1 {1 1} 0}

test flow-14u {uses: @DUT_<BLOCK>@ at the bench's level and RC style, or at schematic level at both levels with -level sch} -body {
    set d [tmpdir uses14]
    file delete -force $d/blk
    file mkdir $d/blk
    ::soslice::writefile $d/blk/blk.spice ".subckt blk a\n.ends\n"
    ::soslice::writefile $d/blk/block.tcl "uses sample_inv\n"
    set plain [::soslice::block::load blk $d/blk]
    ::soslice::writefile $d/blk/block.tcl "uses -level sch sample_inv\n"
    set fixed [::soslice::block::load blk $d/blk]
    set sch [file join $::repo blocks sample_inv sample_inv.spice]
    set a [::soslice::sim::uses_map $plain sch tt]
    set b [::soslice::sim::uses_map $fixed pex ss_rh]
    # the plain form at the extracted level takes (or, not built yet, asks for) the used block's
    # extraction of the corner's RC style
    catch { ::soslice::sim::uses_map $plain pex ss_rh } c
    ::soslice::writefile $d/blk/block.tcl "uses -level pex sample_inv\n"
    set e [failmsg { ::soslice::block::load blk $d/blk }]
    list [expr {$a eq [list @DUT_SAMPLE_INV@ $sch]}] [expr {$b eq [list @DUT_SAMPLE_INV@ $sch]}] \
        [regexp {sample_inv.pex-hrhc.spice} $c] [regexp {takes only sch} $e]
} -result {1 1 1 1}

test flow-15 {plots are drawn when HOME is set but empty (CI runs with an empty HOME)} -body {
    if {![namespace exists ::soslice::datasheet]} { source [file join $::repo flow lib datasheet.tcl] }
    set d [tmpdir plots15]
    file copy -force {*}[glob $demo/*] $d
    file delete -force $d/plots
    set decl [::soslice::block::load sample_inv $d]
    set ::soslice::buildtag flow15
    set save [expr {[info exists ::env(HOME)] ? $::env(HOME) : "-unset-"}]
    set ::env(HOME) ""
    try {
        set runs [::soslice::sim::run [::soslice::sim::plan $decl sch typ] 4]
        set made [::soslice::datasheet::plots $decl $runs]
    } finally {
        set ::soslice::buildtag ""
        if {$save eq "-unset-"} { unset ::env(HOME) } else { set ::env(HOME) $save }
    }
    list [llength $made] [file size [lindex $made 0]]
} -match regexp -result {^1 [0-9]{4,}$}

test flow-15b {the comparison report's plots run gnuplot the same way (one helper): a PNG with HOME empty} -body {
    set d [tmpdir plots15b]
    set save [expr {[info exists ::env(HOME)] ? $::env(HOME) : "-unset-"}]
    set ::env(HOME) ""
    try {
        ::soslice::writefile $d/t.gp "set term pngcairo size 200,100\nset output '$d/t.png'\nplot x\n"
        set rc [catch {exec {*}[::soslice::gnuplot_cmd] $d/t.gp 2>@1} err]
    } finally {
        if {$save eq "-unset-"} { unset ::env(HOME) } else { set ::env(HOME) $save }
    }
    list $rc [expr {[file exists $d/t.png] && [file size $d/t.png] > 100}] [regexp {compare::gnuplot_cmd|soslice::gnuplot_cmd} [::soslice::readfile [file join $::repo flow lib compare.tcl]]]
} -result {0 1 1}

test flow-15c {plot kinds sweep and histogram: a curve against the wrdata x column, a histogram of a result's samples counted by the flow} -body {
    if {![namespace exists ::soslice::datasheet]} { source [file join $::repo flow lib datasheet.tcl] }
    set d [tmpdir plots15c]
    file mkdir $d/blk/plots
    # a temperature sweep as wrdata writes it (x, value), and a run with 12 samples of a result
    set t ""
    foreach x {-40 -25 -10 5 20 35 50 65 80 95 110 125} { append t [format " %.8e  %.8e \n" $x [expr {1.22 - 1e-7 * ($x - 35) ** 2}]] }
    ::soslice::writefile $d/sweep.data $t
    set vals {1.2110 1.2160 1.2180 1.2190 1.2210 1.2210 1.2212 1.2220 1.2220 1.2240 1.2260 1.2300}
    set run [dict create bench b corner tt temp 27 vdd 3.3 vars {} deck $d/run.spice data $d/sweep.data results [dict create vbg $vals]]
    set decl [dict create block blk dir $d/blk plots [list \
        [dict create name curve bench b when {} signals {vbg} title t ylabel V eye 0 kind sweep xlabel "temperature (C)" result "" unit V bins 10] \
        [dict create name hist bench b when {} signals {} title h ylabel samples eye 0 kind histogram xlabel "" result vbg unit mV bins 4]]]
    set made [::soslice::datasheet::plots $decl [list $run]]
    # the counts: 4 bins of 4.75 mV from 1211 to 1230 mV: 1 (the least at the first edge), 3, 6, 2 (the largest in the last bin)
    set counts [lmap l [split [string trim [::soslice::readfile $d/hist.hist]] \n] { lindex $l 1 }]
    set gp [::soslice::readfile $d/curve.gp]
    # a histogram without -result, and an unknown kind, are refused when block.tcl is read
    set e1 [failmsg { ::soslice::block::decl_plot h2 -bench b -kind histogram }]
    set e2 [failmsg { ::soslice::block::decl_plot h3 -bench b -signals {a} -kind polar }]
    list [llength $made] [expr {[file size [lindex $made 0]] > 1000 && [file size [lindex $made 1]] > 1000}] $counts \
        [regexp {using 1:2 with linespoints} $gp] [regexp {result is required} $e1] [regexp {kind must be} $e2]
} -result {2 1 {1 3 6 2} 1 1 1}

test flow-15e {plot kind eye: folded at two bit times from RATE (Mbit/s) or TBIT (s); gated by a second signal only when one is given} -body {
    if {![namespace exists ::soslice::datasheet]} { source [file join $::repo flow lib datasheet.tcl] }
    set d [tmpdir plots15e]
    file mkdir $d/blk/plots
    set t ""
    for {set i 0} {$i < 200} {incr i} { set x [expr {$i * 1e-9}]; append t [format " %.8e %.8e %.8e %.8e\n" $x [expr {sin($x * 1e8)}] $x [expr {$i < 100 ? 0.0 : 3.3}]] }
    ::soslice::writefile $d/w.data $t
    set mk {{d name vars} { dict create bench b corner tt temp 27 vdd 3.3 vars $vars deck $d/$name.spice data $d/w.data results {} }}
    set p1 [dict create name e1 bench b when {} signals {ubus} title t ylabel V eye 0 kind eye xlabel "" result "" unit V bins 10]
    set p2 [dict create name e2 bench b2 when {} signals {ubus txen} title t ylabel V eye 0 kind eye xlabel "" result "" unit V bins 10]
    set r1 [apply $mk $d e1 {TBIT 25n}]
    set r2 [dict replace [apply $mk $d e2 {RATE 10}] bench b2]
    set made [::soslice::datasheet::plots [dict create block blk dir $d/blk plots [list $p1 $p2]] [list $r1 $r2]]
    set g1 [::soslice::readfile $d/e1.gp]; set g2 [::soslice::readfile $d/e2.gp]
    set p3 [dict replace $p1 name e3]
    set e3 [failmsg { ::soslice::datasheet::plots [dict create block blk dir $d/blk plots [list $p3]] [list [apply $mk $d e3 {}]] }]
    list [llength $made] [regexp {floor\(\$1\*1e9/50\)\*50\):2 with dots} $g1] [regexp {40 Mbit/s} $g1] \
        [regexp {/200\)\*200\):\(\$4 < 1\.65 \? \$2 : NaN\)} $g2] [regexp {RATE \(Mbit/s\) or TBIT} $e3]
} -result {2 1 1 1 1}

test flow-15d {the bandgap's cross-check decoders on synthetic waveforms with known answers: xpsrr, xsettle, xstarted, xlevels, xmean, xbox} -body {
    if {![namespace exists ::soslice::xcheck]} { source [file join $::repo flow lib xcheck.tcl] }
    set d [tmpdir decoders15d]
    set pi [expr {acos(-1)}]
    # a 10 kHz sine of 50 mV on 3.3 V and 25.8 uV on 1.22 V, on unequal steps (0.7..1.3 us): 20 log10(50/0.0258) = 65.7467 dB
    set t ""; set x 0.0; set i 0
    while {$x < 4e-4} {
        append t [format "%.10e %.10e %.10e %.10e\n" $x [expr {3.3 + 0.05 * sin(2 * $pi * 1e4 * $x)}] $x [expr {1.22 + 25.8e-6 * sin(2 * $pi * 1e4 * $x + 1.4)}]]
        set x [expr {$x + (($i % 2) ? 0.7e-6 : 1.3e-6)}]; incr i
    }
    append t [format "%.10e %.10e %.10e %.10e\n" 4e-4 3.3 4e-4 [expr {1.22 + 25.8e-6 * sin(2 * $pi * 4 + 1.4)}]]
    ::soslice::writefile $d/sine.data $t
    set psrr [::soslice::decode::xpsrr [dict create data $d/sine.data vars {FREQ 1e4}] 1 2 FREQ 3]
    # a start-up: 0 until the ramp's end (1 us), then 1.2 (1 - exp(-(t - 1 us)/1 us)): within 1 % from ln(100) us = 4.605 us after the ramp
    set t ""
    for {set k 0} {$k <= 4100} {incr k} {
        set x [expr {$k * 1e-8}]
        set v [expr {$x < 1e-6 ? 0.0 : 1.2 * (1 - exp(-($x - 1e-6) / 1e-6))}]
        append t [format "%.10e %.10e %.10e %.10e\n" $x $v $x [expr {$x < 2e-5 ? 2.97 : 3.63}]]
    }
    ::soslice::writefile $d/start.data $t
    set run [dict create data $d/start.data vars {RAMP 1u WINDOW 40u HOLD 10u}]
    set ts [::soslice::decode::xsettle $run 1 RAMP RAMP+WINDOW HOLD]
    set st [::soslice::decode::xstarted $run 1 RAMP+WINDOW HOLD]
    set lv [::soslice::decode::xlevels $run 2 {1.4e-5 1.9e-5} {tstop-5e-6 tstop}]
    set mn [::soslice::decode::xmean $run 2 tstop-5e-6 tstop -1.0]
    # stuck at zero: not started
    ::soslice::writefile $d/stuck.data [join [lmap k {0 1 2 3 4 5} { format "%.10e 1e-6" [expr {$k * 1e-5}] }] \n]
    set st0 [::soslice::decode::xstarted [dict create data $d/stuck.data vars {WINDOW 40u HOLD 10u}] 1 WINDOW HOLD]
    # a parabola against temperature (peak at 35 C), swept downwards: box 1e-7 x (125 - 35)^2 / (mean x 165)
    set t ""
    foreach x {125 110 95 80 65 50 35 20 5 -10 -25 -40} { append t [format "%.8e %.10e\n" $x [expr {1.22 - 1e-7 * ($x - 35) ** 2}]] }
    ::soslice::writefile $d/tc.data $t
    set vals [lmap x {125 110 95 80 65 50 35 20 5 -10 -25 -40} { expr {1.22 - 1e-7 * ($x - 35) ** 2} }]
    set box [::soslice::decode::xbox [dict create data $d/tc.data vars {}] 1]
    set boxexp [expr {(1e-7 * 90 ** 2) / (([tcl::mathop::+ {*}$vals] / 12.0) * 165)}]
    list [expr {abs($psrr - 65.7467) < 0.01}] [expr {abs($ts * 1e6 - 4.6052) < 0.002}] $st $st0 [expr {abs($lv - 0.66) < 1e-9}] [expr {abs($mn + 3.63) < 1e-9}] [expr {abs($box / $boxexp - 1) < 1e-9}]
} -result {1 1 1 0 1 1 1}

test flow-16 {check -reuse judges the stored results again without simulating; no stored results is an error} -body {
    # flow-1 stored build/sample_inv/sch/results-short.tsv
    set save $::env(PATH)
    set ::env(PATH) /nonexistent
    try {
        lassign [flowrun check sample_inv -blockdir $demo -grid short -reuse 1] rc1 out1
        lassign [flowrun check sample_inv -blockdir $demo -grid short -reuse 1 -spec [file join $::repo tests cases spec-tight.tsv]] rc2 out2
    } finally { set ::env(PATH) $save }
    file delete [file join $::repo build sample_inv sch results-full.tsv]
    lassign [flowrun check sample_inv -blockdir $demo -grid full -reuse 1] rc3 out3
    list $rc1 [regexp {check sample_inv sch short: ([0-9]+) figures, \1 PASS, 0 FAIL, 0 UNMEASURED} $out1] [regexp -line {^reused sample_inv} $out1] \
         $rc2 [regexp -line {^tpd_rise_10 .* FAIL$} $out2] $rc3 [regexp {no stored results in .*results-full.tsv} $out3]
} -result {0 1 1 1 1 2 1}

# Issue 18: a sampled 3-sigma is printed with its 95 % interval in the check table, the datasheet
# and the comparison report (the check's note column carries it).
test flow-17 {a sampled 3-sigma carries its 95 % interval in the check table, the datasheet cell and the report cell} -body {
    if {![namespace exists ::soslice::datasheet]} { source [file join $::repo flow lib datasheet.tcl] }
    if {![namespace exists ::soslice::compare]} { source [file join $::repo flow lib compare.tcl] }
    set decl [dict create block s3 benches {mc {mc 1 pexgrid ""}} figures [list [dict create row offset_3sigma bench mc when {} stat sigma3 result off]]]
    set vals {}
    for {set i 0} {$i < 30} {incr i} { lappend vals [expr {0.001 * (($i % 7) - 3)}] }
    set run [dict create bench mc corner tt temp 27 vdd 3.3 vars {} errors {} results [dict create off $vals]]
    lassign [::soslice::check::run $decl [list $run] [::soslice::spec::load] sch] lines - - table
    set note [lindex $table 0 5]
    set v [lindex $table 0 2]
    lassign [::soslice::check::sigma3_ci 30 $v] lo hi
    set w [dict create offset_3sigma [lindex $table 0]]
    set x [dict create offset_3sigma [list $v c $v c 1 PASS 0 $note $note]]
    list [regexp {30 samples: 95 % interval} [lindex $lines 0]] \
         [expr {abs([lindex $note 5] - $lo) < 0.01 * $lo && abs([lindex $note 7] - $hi) < 0.01 * $hi}] \
         [regexp {\(30 samples: 95 % interval} [lindex [::soslice::datasheet::xcell $x [dict replace [dict get [::soslice::spec::load] offset_3sigma] id offset_3sigma]] 0]] \
         [regexp {\[[0-9.]+\.\.[0-9.]+, n=30\]} [::soslice::compare::cell $w offset_3sigma]]
} -result {1 1 1 1}

test flow-18 {-fullgrid corners: a Monte Carlo bench runs at every full-grid corner at 27 C/3.3 V and the short grid's extremes in the full run} -body {
    set d [tmpdir fullgridcorners]
    file copy -force {*}[glob $demo/*] $d
    ::soslice::writefile $d/block.tcl [string map {"-mc 1 -grid typ" "-mc 1 -grid typ -fullgrid corners"} [::soslice::readfile $d/block.tcl]]
    set decl [::soslice::block::load sample_inv $d]
    set pts [lsort -unique [lmap r [::soslice::sim::plan $decl sch full] { expr {[dict get $r bench] eq "mc" ? "[dict get $r corner]/[dict get $r temp]/[dict get $r vdd]" : [continue]} }]]
    set want {}
    foreach c [::soslice::cond::get corners.full] { lappend want $c/27/3.3 }
    foreach p [::soslice::cond::get grid.short] { lappend want [join $p /] }
    list [llength $pts] [expr {$pts eq [lsort -unique $want]}]
} -result {11 1}

# -rerun {BENCH ..}: only those benches are simulated again, every other bench's stored results of the
# grid are taken as they are, and the check writes its files (a bench fixed after a long full run).
test flow-19 {check -rerun simulates the named bench only and takes the others' stored results} -body {
    # flow-1 stored build/sample_inv/sch/results-short.tsv (the demo block: benches delay and mc)
    set f [file join $::repo build sample_inv sch results-short.tsv]
    set before [lsearch -all -inline -glob [split [::soslice::readfile $f] \n] "delay*"]
    after 1100
    set t0 [clock seconds]
    lassign [flowrun check sample_inv -blockdir $demo -grid short -rerun mc -j 2] rc out
    set after [lsearch -all -inline -glob [split [::soslice::readfile $f] \n] "delay*"]
    # the delay decks' logs are untouched, the mc decks' logs are new
    set dlogs [glob [file join $::repo build sample_inv sch delay *.log]]
    set mlogs [glob [file join $::repo build sample_inv sch mc *.log]]
    set dnew [llength [lmap l $dlogs { expr {[file mtime $l] >= $t0 ? $l : [continue]} }]]
    set mnew [llength [lmap l $mlogs { expr {[file mtime $l] >= $t0 ? $l : [continue]} }]]
    list $rc [regexp {check sample_inv sch short: ([0-9]+) figures, \1 PASS} $out] [expr {$before eq $after && [llength $after] > 0}] $dnew [expr {$mnew > 0}] \
         [lindex [flowrun check sample_inv -blockdir $demo -grid short -rerun nobench] 0]
} -result {0 1 1 0 1 2}

# The sampling clock of topology B written in words (issue 44: the README said 400 MHz where every bench
# runs 3.125 ns). Every "N MHz" on a line that names a clock (clock, clk, Tclk, latch; or the line before
# names one) in the README, docs/, the datasheets, netlists, benches, block declarations and reports must
# be the clock the benches run (::soslice::compare::clock). The hand-sizing notes are left out: they
# keep the design's history ("the previous 400 MHz").
if {![namespace exists ::soslice::compare]} {
    foreach f {datasheet model compare} { source [file join $::repo flow lib $f.tcl] }
}
proc clock_claims {root mhz} {
    set files [concat [list [file join $root README.md]] [glob -nocomplain [file join $root docs *.md]] \
        [glob -nocomplain [file join $root reports *.md]] [glob -nocomplain [file join $root blocks * datasheet.md]] \
        [glob -nocomplain [file join $root blocks * *.spice]] [glob -nocomplain [file join $root blocks * block.tcl]] \
        [glob -nocomplain [file join $root blocks * benches *]] [glob -nocomplain [file join $root flow lib compare.tcl]]]
    set bad {}
    foreach f [lsort $files] {
        set prev ""
        set n 0
        foreach line [split [::soslice::readfile $f] \n] {
            incr n
            if {[regexp -nocase {clock|\mclk|tclk|latch} "$prev $line"]} {
                foreach {- v} [regexp -all -inline {([0-9]+(?:\.[0-9]+)?)\s*MHz} $line] {
                    if {abs($v - $mhz) > 1e-6 * $mhz} { lappend bad "[string range $f [string length $root/] end]:$n: $v MHz" }
                }
            }
            set prev $line
        }
    }
    return $bad
}

test flow-20 {one sampling clock: the benches run one period, and every clock figure written in the docs, datasheets, netlists and reports is it; a 400 MHz written in a scratch README, or a bench at another period, is named} -body {
    lassign [::soslice::compare::clock] t mhz
    set clean [clock_claims $::repo $mhz]
    # gates: the README's sentence as it was, and one bench run at 2.5 ns, in a scratch copy
    set d [tmpdir clock]
    foreach sub {docs reports flow/lib blocks/comp_b/benches blocks/slice/benches} { file mkdir $d/$sub }
    file copy $::repo/README.md $d/README.md
    foreach f [glob $::repo/blocks/comp_b/benches/*] { file copy $f $d/blocks/comp_b/benches/ }
    foreach f [glob $::repo/blocks/slice/benches/*] { file copy $f $d/blocks/slice/benches/ }
    ::soslice::writefile $d/README.md "[::soslice::readfile $d/README.md]\n| comp_b | B a clocked latch (400 MHz), C ... |\n"
    set readme [clock_claims $d $mhz]
    set f $d/blocks/comp_b/benches/hysteresis.spice
    ::soslice::writefile $f [string map {tclk=3.125n tclk=2.5n} [::soslice::readfile $f]]
    set bench [catch {::soslice::compare::clock $d} err]
    list $t $mhz $clean [llength $readme] [regexp {^README.md:[0-9]+: 400 MHz$} [lindex $readme 0]] $bench [regexp {2.5e-0?9 s in hysteresis.spice} $err] [regexp {3.125e-0?9 s in .*offset_mc.spice} $err]
} -match regexp -result {^3.125e-0?9 320 \{\} 1 1 1 1 1$}

# The README's `make check-BLOCK` / `make sim-BLOCK` run the flow for every block (they are .PHONY, and
# make skips the implicit-rule search for a phony target: a plain 'check-%:' rule printed "Nothing to
# be done" and ran nothing until session 12). make -n prints the command without running it.
test flow-21 {make check-BLOCK and sim-BLOCK run the flow's check and sim of that block, at the given grid, level and jobs, for every block} -body {
    set bad {}
    foreach bt [glob -directory [file join $::repo blocks] */block.tcl] {
        set b [file tail [file dirname $bt]]
        foreach {t verb} {check check sim sim} {
            set out [exec make -s -C $::repo -n $t-$b GRID=short LEVEL=pex JOBS=3 2>@1]
            if {![regexp "flow/soslice.tcl $verb $b -grid short -level pex -j 3\$" [string trim $out]]} { lappend bad "$t-$b: $out" }
        }
    }
    set bad
} -result {}
