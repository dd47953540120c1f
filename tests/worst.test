# worst.test -- every worst, least or greatest value the flow judges, reports or lists (issue 34).
# The field's rule: each such pick has a test on unequal inputs, in both orders (every order where
# there are three or more), that fails when min and max (< and >, lindex 0 and end) change places.
# Each test names the function it holds. No simulation and no build results: every input is written
# here (temporary files under build/tests/worst-*), so the file runs alone on a scratch copy:
#   tclsh tests/all.tcl -file worst.test
# (.ci/run applies shared/cases/c-worst, a deliberate swap in check::worst, and requires a failure.)
source [file join [file dirname [info script]] common.tcl]
foreach f {xcheck model datasheet compare unmet em} { source [file join $::repo flow lib $f.tcl] }

# every ordering of a list
proc perms {l} {
    if {[llength $l] <= 1} { return [list $l] }
    set out {}
    for {set i 0} {$i < [llength $l]} {incr i} {
        foreach p [perms [lreplace $l $i $i]] { lappend out [linsert $p 0 [lindex $l $i]] }
    }
    return $out
}
# the distinct results of SCRIPT over every ordering of L (bound to the variable ORDER): one result
# when the pick does not depend on the order
proc over_orders {l script} {
    set res {}
    foreach order [perms $l] {
        uplevel 1 [list set order $order]
        lappend res [uplevel 1 $script]
    }
    return [lsort -unique $res]
}
# a table row as spec::load gives it (only what the picks read)
proc wrow {id min max unit} { dict create id $id parameter $id scope both min $min max $max unit $unit client - }
# run SCRIPT with ::soslice::root pointed at DIR (a temporary tree), restored afterwards
proc with_root {dir script} {
    set saved $::soslice::root
    set ::soslice::root $dir
    try { return [uplevel 1 $script] } finally { set ::soslice::root $saved }
}

# ---- check::worst: the least margin per row (the comparison report's cells and ranking, every
# build/<block>/<level>/check-<grid>.worst and blocks/<block>/full-grid.txt worst case)

test worst-check-worst-issue34 {check::worst: the issue's two entries of tpd_rise_10, in both orders, keep A (12 ns, margin 18), not B (margin 25)} -body {
    set a {tpd_rise_10 A 12.0 PASS 18.0}
    set b {tpd_rise_10 B 5.0 PASS 25.0}
    list [dict get [::soslice::check::worst [list $a $b]] tpd_rise_10] [dict get [::soslice::check::worst [list $b $a]] tpd_rise_10]
} -result {{tpd_rise_10 A 12.0 PASS 18.0} {tpd_rise_10 A 12.0 PASS 18.0}}

test worst-check-worst-orders {check::worst: per row the entry of least margin (a failing one below passing ones), in every order, two rows interleaved} -body {
    set es {
        {r1 c1 10 PASS 7.0 {}} {r1 c2 40 FAIL -3.0 {}} {r1 c3 5 PASS 12.0 {}}
        {r2 c1 2.0 PASS 0.5 {}} {r2 c2 2.6 PASS 1.1 {}}
    }
    over_orders $es {
        set w [::soslice::check::worst $order]
        list [lindex [dict get $w r1] 1] [lindex [dict get $w r2] 1]
    }
} -result {{c2 c1}}

test worst-check-worst-unmeasured {check::worst: an unmeasured figure is the row's worst in any order; a figure not run at the level is none} -body {
    set es {{r1 c1 10 PASS 7.0 {}} {r1 c2 "" UNMEASURED "" why} {r1 c3 5 PASS 2.0 {}} {r2 - "" NOTRUN "" x} {r2 c1 3 PASS 4.0 {}}}
    over_orders $es {
        set w [::soslice::check::worst $order]
        list [lindex [dict get $w r1] 1] [lindex [dict get $w r2] 1]
    }
} -result {{c2 c1}}

# the .worst file the check writes, as the comparison report reads it (compare::worst, compare::cell)
test worst-check-worst-compare-cell {check::worst -> check-short.worst -> the comparison report's cell: the least-margin figure, in both orders} -body {
    set d [tmpdir worst-cmpcell]
    set a {tpd_rise_10 A 12.0 PASS 18.0 {}}
    set b {tpd_rise_10 B 5.0 PASS 25.0 {}}
    set out {}
    foreach order [list [list $a $b] [list $b $a]] {
        ::soslice::writefile [file join $d build comp_x sch check-short.worst] [::soslice::check::worst $order]
        lappend out [with_root $d { ::soslice::compare::cell [::soslice::compare::worst comp_x sch short] tpd_rise_10 }]
    }
    set out
} -result {{12 (+18)} {12 (+18)}}

# the full-grid.txt the full run writes (flow/soslice.tcl: a comment line, the summary, check::worst)
# read by the unmet list (unmet::from_fullgrid): the worst failing figure of the row, in both orders
test worst-check-worst-fullgrid {check::worst -> full-grid.txt -> unmet::from_fullgrid: the row's worst figure (40 ns at B, not 35 ns at A), in both orders} -body {
    set d [tmpdir worst-fullgrid]
    set rows [dict create tpd_rise_10 [wrow tpd_rise_10 - 30 ns]]
    set a {tpd_rise_10 A 35.0 FAIL -5.0 {}}
    set b {tpd_rise_10 B 40.0 FAIL -10.0 {}}
    set out {}
    foreach order [list [list $a $b] [list $b $a]] {
        ::soslice::writefile $d/full-grid.txt "# made by worst.test\nsummary\n[::soslice::check::worst $order]\n"
        lappend out [lindex [::soslice::unmet::from_fullgrid $d $rows x $d/full-grid.txt] 0 1]
    }
    set out
} -result {{FAIL 40 ns at B, limit -..30 ns} {FAIL 40 ns at B, limit -..30 ns}}

# ---- check::stat (a figure's -stat max, min, absmax: judged by the checker)
test worst-check-stat {check::stat: max, min and absmax of unequal values in every order} -body {
    over_orders {3 -7 5} { list [::soslice::check::stat max $order] [::soslice::check::stat min $order] [::soslice::check::stat absmax $order] }
} -result {{5 -7 7}}

test worst-check-stat-absmax {check::stat absmax: the largest magnitude when it is positive, in every order} -body {
    over_orders {-2 6 4} { ::soslice::check::stat absmax $order }
} -result 6

# ---- check::extreme (tests/gates.test: the measured worst per row and side, moved past and inside)
test worst-check-extreme {check::extreme (gates.test's measured worst): the least on a min side, the greatest on a max side, in every order} -body {
    over_orders {2.5 1.0 4.0} { list [::soslice::check::extreme min $order] [::soslice::check::extreme max $order] }
} -result {{1.0 4.0}}

# ---- spec::judge: the margin to the NEAREST limit (the least of the two distances)
test worst-spec-judge {spec::judge: the margin is the distance to the nearest limit, near either end of a window, and its sign} -body {
    set w [wrow u 150 300 mV]
    lmap v {160 290 140 310} { ::soslice::spec::judge $w $v }
} -result {{PASS 10} {PASS 10} {FAIL -10} {FAIL -10}}

# ---- datasheet::extremes and xcell (the datasheet's worst: the highest figure of a max row, the
# lowest of a min row, both of a window; the least margin) -- tests/crosscheck.test's
# crosscheck-datasheet-worst in every order
test worst-datasheet-extremes {datasheet::extremes + xcell: the extreme on the side of the limit, its condition and note, and the least margin, in every order} -body {
    set rows [dict create tpd_rise_10 [wrow tpd_rise_10 - 30 ns] cmr_high [wrow cmr_high 2.5 - V] udata1 [wrow udata1 150 300 mV]]
    set d [tmpdir worst-ds]
    set ls {
        {tpd_rise_10 sch a 12 ns PASS 18 - 30 na} {tpd_rise_10 sch b 5 ns PASS 25 - 30 nb}
        {cmr_high sch a 3.3 V PASS 0.8 2.5 - na} {cmr_high sch b 2.97 V PASS 0.47 2.5 - nb}
        {udata1 sch a 240 mV PASS 60 150 300 {}} {udata1 sch b 290 mV PASS 10 150 300 {}} {udata1 sch c 160 mV PASS 10 150 300 {}}
    }
    # the whole table forward and backward, and the window row's three lines in every order
    set orders [list $ls [lreverse $ls]]
    foreach p [perms [lrange $ls 4 6]] { lappend orders [concat [lrange $ls 0 3] $p] }
    set res {}
    foreach order $orders {
        ::soslice::writefile $d/check-short.tsv "# check x sch short\n[join [lmap l $order { join $l \t }] \n]\n"
        set x [::soslice::datasheet::extremes $d/check-short.tsv $rows]
        lappend res [list [lmap id {tpd_rise_10 cmr_high udata1} { ::soslice::datasheet::xcell $x [dict get $rows $id] }] \
                         [lmap id {tpd_rise_10 cmr_high udata1} { lrange [dict get $x $id] 0 3 }]]
    }
    lsort -unique $res
} -result [list [list {{{12 ns (na)} a {18 (PASS)}} {{2.97 V (nb)} b {0.47 (PASS)}} {{160 .. 290 mV} {min c; max b} {10 (PASS)}}} \
                    {{5 b 12 a} {2.97 b 3.3 a} {160 c 290 b}}]]

test worst-datasheet-extremes-fail {datasheet::extremes: a failing figure's margin is the least, whichever line comes first} -body {
    set rows [dict create tpd_rise_10 [wrow tpd_rise_10 - 30 ns]]
    set d [tmpdir worst-ds-fail]
    over_orders {{tpd_rise_10 sch a 12 ns PASS 18 - 30 {}} {tpd_rise_10 sch b 33 ns FAIL -3 - 30 {}} {tpd_rise_10 sch c 20 ns PASS 10 - 30 {}}} {
        ::soslice::writefile $d/check-short.tsv [join [lmap l $order { join $l \t }] \n]
        ::soslice::datasheet::xcell [::soslice::datasheet::extremes $d/check-short.tsv $rows] [dict get $rows tpd_rise_10]
    }
} -result {{{33 ns} b {-3 (FAIL)}}}

# ---- datasheet::range (a result with no table row: min .. max over the grid and the condition of the max)
test worst-datasheet-range {datasheet::range: least, greatest and the greatest's condition, in every order} -body {
    over_orders {{5.0 c1} {2.0 c2} {9.0 c3}} { ::soslice::datasheet::range $order }
} -result {{2.0 9.0 c3}}

# ---- datasheet::histogram (the Monte Carlo histogram's bins run from the least to the largest sample)
test worst-datasheet-histogram {datasheet::histogram: bins from the least to the largest value, in every order} -body {
    set d [tmpdir worst-hist]
    set p [dict create name h result v unit V bins 4 title t]
    over_orders {5.0 1.0 2.0} {
        ::soslice::datasheet::histogram $p [dict create results [dict create v $order] deck $d/x.spice]
        string trim [::soslice::readfile $d/h.hist]
    }
} -result [list "1.5 1\n2.5 1\n3.5 0\n4.5 1"]

# ---- compare::score (the comparison ranking's least relative margin and its row; the full-grid
# section's closest row)
test worst-compare-score {compare::score: the least margin relative to the row's span (b: 15 of 150, not a: 6 of 30), in every order} -body {
    set rows [dict create a [wrow a - 30 ns] b [wrow b 150 300 mV] c [wrow c 2.5 - V]]
    set es {{a {a x 24 PASS 6.0}} {b {b x 285 PASS 15.0}} {c {c x 3.5 PASS 1.0}}}
    over_orders $es {
        set w [dict create]
        foreach e $order { dict set w {*}$e }
        lassign [::soslice::compare::score $w [lmap e $order { lindex $e 0 }] $rows] np nf nu rel rr
        list $np $nf $nu [format %.3g $rel] $rr
    }
} -result {{3 0 0 0.1 b}}

test worst-compare-score-fail {compare::score: a failing row is the closest (negative relative margin), in every order} -body {
    set rows [dict create a [wrow a - 30 ns] b [wrow b 150 300 mV] c [wrow c 2.5 - V]]
    set es {{a {a x 24 PASS 6.0}} {b {b x 310 FAIL -10.0}} {c {c x 3.5 PASS 1.0}}}
    over_orders $es {
        set w [dict create]
        foreach e $order { dict set w {*}$e }
        lassign [::soslice::compare::score $w [lmap e $order { lindex $e 0 }] $rows] np nf nu rel rr
        list $np $nf $nu [format %.3g $rel] $rr
    }
} -result {{2 1 0 -0.0667 b}}

test worst-compare-closest {compare::closest: the lesser relative margin of the two levels and its row, either level the lesser} -body {
    list [::soslice::compare::closest 0.3 a 0.1 b] [::soslice::compare::closest 0.1 a 0.3 b]
} -result {{0.1 {b (pex)}} {0.1 {a (sch)}}}

test worst-compare-worst-current {compare::worst_current: the larger idd_comp of the two levels, either level the larger; an unmeasured or missing one skipped} -body {
    set lo [dict create idd_comp {idd_comp c1 120.0 PASS 30.0}]
    set hi [dict create idd_comp {idd_comp c2 150.0 PASS 0.0}]
    set un [dict create idd_comp {idd_comp c3 "" UNMEASURED "" why}]
    list [::soslice::compare::worst_current [list $lo $hi]] [::soslice::compare::worst_current [list $hi $lo]] \
         [::soslice::compare::worst_current [list $un $lo]] [::soslice::compare::worst_current [list $lo ""]] [::soslice::compare::worst_current [list "" {}]]
} -result {150.0 150.0 120.0 120.0 {}}

test worst-compare-peak {compare::peak (the plots' worst per corner): the largest magnitude, in every order} -body {
    over_orders {-9 4 7} { ::soslice::compare::peak $order }
} -result 9

test worst-compare-rank {compare::rank and rank_by_margin: fewest failures, then robust, then least cost; by margin the largest least margin first, in every order} -body {
    set cs [list \
        [dict create tp x nf 0 nu 0 rel 0.2 area 100 idd 50] \
        [dict create tp y nf 0 nu 0 rel 0.3 area 100 idd 80] \
        [dict create tp z nf 0 nu 0 rel 0.05 area 10 idd 10] \
        [dict create tp w nf 1 nu 0 rel 0.5 area 1 idd 1]]
    over_orders $cs {
        list [lmap c [::soslice::compare::rank $order] { dict get $c tp }] [lmap c [::soslice::compare::rank_by_margin $order] { dict get $c tp }]
    }
} -result {{{x y z w} {y x z w}}}

# ---- unmet::worst_figure and from_check (the unmet list's worst failing figure of a row)
test worst-unmet-worst-figure {unmet::worst_figure: the failing figure of least margin, in every order} -body {
    over_orders {{c1 35 ns FAIL -5 {}} {c2 40 ns FAIL -10 {}} {c3 33 ns FAIL -3 {}}} { lindex [::soslice::unmet::worst_figure $order] 0 }
} -result c2

test worst-unmet-from-check {unmet::from_check: the list prints each row's worst failing figure (highest of a max row, lowest of a min row), in every order} -body {
    set d [tmpdir worst-unmet]
    set rows [dict create tpd_rise_10 [wrow tpd_rise_10 - 30 ns] cmr_high [wrow cmr_high 2.5 - V]]
    set ls {
        {tpd_rise_10 sch c1 35 ns FAIL -5 - 30 {}} {tpd_rise_10 sch c2 40 ns FAIL -10 - 30 {}} {tpd_rise_10 sch c3 20 ns PASS 10 - 30 {}}
    }
    set res [over_orders $ls {
        ::soslice::writefile $d/check-short.tsv "# check\n[join [lmap l $order { join $l \t }] \n]\n"
        lindex [::soslice::unmet::from_check $d $rows x sch short $d/check-short.tsv] 0 1
    }]
    set ls {{cmr_high sch c1 2.4 V FAIL -0.1 2.5 - {}} {cmr_high sch c2 2.0 V FAIL -0.5 2.5 - {}} {cmr_high sch c3 3.0 V PASS 0.5 2.5 - {}}}
    lappend res {*}[over_orders $ls {
        ::soslice::writefile $d/check-short.tsv "# check\n[join [lmap l $order { join $l \t }] \n]\n"
        lindex [::soslice::unmet::from_check $d $rows x sch short $d/check-short.tsv] 0 1
    }]
} -result {{FAIL 40 ns at c2, limit -..30 ns (2 of 3 conditions fail)} {FAIL 2 V at c2, limit 2.5..- V (2 of 3 conditions fail)}}

# ---- em.tcl: the largest supply current, the narrowest pin rectangle, the most loaded resistor, the
# strictest reading, the judging threshold, the longest stripe, the nearest terminal
test worst-em-current {em::current: the largest |supply current| over both levels and every stored run, wherever it lies, in both orders} -body {
    set d [tmpdir worst-em-cur]
    set decl [dict create block wblk supplies [list [dict create bench b result idd when {}]]]
    # the largest magnitude: -4 mA at sch tt (a negative value), or 4.5 mA at pex ss
    set cases {
        {{tt 27 3.3 {1e-3 -4e-3 2e-3}} {ss 125 2.97 {3e-3}}} {{ff -40 3.63 {3.5e-3}}}
        {{ff -40 3.63 {3.5e-3}}} {{ss 125 2.97 {3e-3 4.5e-3}} {tt 27 3.3 {1e-3}}}
    }
    set res {}
    foreach {sch pex} $cases {
        foreach rev {0 1} {
            foreach lvl {sch pex} {
                set ls [lmap r [set $lvl] { lassign $r c t v vals; join [list b $c $t $v {} idd [expr {$rev ? [lreverse $vals] : $vals}]] \t }]
                ::soslice::writefile [file join $d build wblk $lvl results-short.tsv] "[join [expr {$rev ? [lreverse $ls] : $ls}] \n]\n"
            }
            lassign [with_root $d { ::soslice::em::current $decl }] amps where
            lappend res [list $amps [lrange $where 0 3]]
        }
    }
    set res
} -result {{0.004 {sch results-short.tsv b tt/27/3.3}} {0.004 {sch results-short.tsv b tt/27/3.3}} {0.0045 {pex results-short.tsv b ss/125/2.97}} {0.0045 {pex results-short.tsv b ss/125/2.97}}}

test worst-em-judge {em::judge: each supply pin held at its narrowest rectangle's narrower side, in every order of its rectangles} -body {
    set layers [dict create met1 [dict create jdc 1.0 junit mA/um] met2 [dict create jdc 2.0 junit mA/um] met3 [dict create jdc 3.0 junit mA/um]]
    # met1 10 x 0.5 (narrower side 0.5 um), met2 0.3 x 5 (0.3 um), met3 2 x 4 (2 um): met2 0.3 um
    over_orders {{met1 0 0 10 0.5} {met2 0 0 0.3 5} {met3 1 1 3 5}} {
        lassign [::soslice::em::judge [dict create VDD [dict create use POWER rects $order]] $layers 0.55e-3] v lines
        list $v [regexp -inline {met\d \S+ um x \S+ mA/um = \S+ mA} [lindex $lines 0]]
    }
} -result {{PASS {{met2 0.300 um x 2.0 mA/um = 0.600 mA}}}}

# synthetic layer figures (the readings need width, jdc, junit, rsq, rcut)
proc wlayers {j1 j2} {
    dict create \
        met1 [dict create type ROUTING width 0.14 jdc $j1 junit mA/um rsq 0.125 rcut ""] \
        met2 [dict create type ROUTING width 0.14 jdc $j2 junit mA/um rsq 0.125 rcut ""] \
        via  [dict create type CUT width 0.15 jdc 0.29 junit mA/via rsq "" rcut 4.5] \
        li1  [dict create type ROUTING width 0.17 jdc "" junit "" rsq 12.8 rcut ""]
}

test worst-em-judge-wires-most-loaded {em::judge_wires: the most loaded resistor named in the head line (80 % before 50 % and 20 %), in every order} -body {
    # metal1 at both ends, 10 um, 1.25 ohm: 1.0 um wide, 1.0 mA allowed
    set its {{r1 a b 1.25 0.5e-3 10.0 metal1 metal1 here ""} {r2 c d 1.25 0.8e-3 10.0 metal1 metal1 here ""} {r3 e f 1.25 0.2e-3 10.0 metal1 metal1 here ""}}
    over_orders $its {
        lassign [::soslice::em::judge_wires $order [wlayers 1.0 2.0]] v lines
        list $v [regexp -inline {the most loaded: \S+ .*\(\d+ %\)} [lindex $lines 0]]
    }
} -result {{PASS {{the most loaded: r2 (c - d, 1.25 ohm, met1 1.00 um wide): 0.800 mA, limit 1.000 mA (80 %)}}}}

test worst-em-judge-wires-strictest {em::judge_wires: a resistor of two plausible layers is held to the stricter reading, whichever layer it is} -body {
    # metal1 and metal2 at both ends: a 1.0 um wire of either layer; the one of the lower jdc holds it
    set it {r1 a b 1.25 0.9e-3 10.0 {metal1 metal2} {metal1 metal2} here ""}
    set out {}
    foreach l [list [wlayers 1.0 2.0] [wlayers 2.0 1.0]] {
        lassign [::soslice::em::judge_wires [list $it] $l] v lines
        lappend out [regexp -inline {met\d 1.00 um wide\): 0.900 mA, limit \S+ mA} [lindex $lines 0]]
    }
    set out
} -result {{{met1 1.00 um wide): 0.900 mA, limit 1.000 mA}} {{met2 1.00 um wide): 0.900 mA, limit 1.000 mA}}}

test worst-em-judge-wires-lumps {em::judge_wires: the lumped resistors listed largest current first, in every order} -body {
    # 1 um, 1.25 ohm: 0.1 um of metal1, under 0.9 x its minimum width: lumped, listed by current
    set its {{r1 a b 1.25 2e-3 1.0 metal1 metal1 here ""} {r2 c d 1.25 3e-3 1.0 metal1 metal1 here ""} {r3 e f 1.25 1e-3 1.0 metal1 metal1 here ""}}
    over_orders $its {
        lassign [::soslice::em::judge_wires $order [wlayers 1.0 2.0]] v lines
        lmap l [lrange $lines 1 end] { lindex [regexp -inline {not judged: (\S+)} $l] 1 }
    }
} -result {{r2 r1 r3}}

test worst-em-threshold {em::threshold: the least current any reading could fail at (0.9 x the smallest cut or minimum wire), in every order of the layers} -body {
    set ls [list {met1 {jdc 1.0 junit mA/um width 0.14}} {via {jdc 0.29 junit mA/via width 0.15}} {met3 {jdc 2.0 junit mA/um width 0.3}} {li1 {jdc "" junit "" width 0.17}}]
    over_orders $ls {
        set layers [dict create]
        foreach e $order { dict set layers {*}$e }
        format %.4g [::soslice::em::threshold $layers]
    }
} -result 0.000126

test worst-em-terminals {em::terminals: a node that is the terminal of several FETs keeps the longest stripe, in both orders of the device lines} -body {
    set d [tmpdir worst-em-term]
    set l1 {device msubckt sky130_fd_pr__nfet_g5v0d10v5 0 0 1 1  "vss.t4" "g.t1" 200 0 "n.t5" 2600 1,1 "vss.t35" 2600 1,1}
    set l2 {device msubckt sky130_fd_pr__nfet_g5v0d10v5 0 0 1 1  "vss.t4" "g.t2" 200 0 "n.t5" 4000 1,1 "vss.t36" 1000 1,1}
    set out {}
    foreach order [list [list $l1 $l2] [list $l2 $l1]] {
        ::soslice::writefile $d/x.res.ext "[join $order \n]\n"
        lappend out [dict get [::soslice::em::terminals $d/x.res.ext] n.t5]
    }
    set out
} -result {20.0 20.0}

test worst-em-longest-stripe {em::longest_stripe: the longer of a resistor's two terminal stripes, either end the longer} -body {
    set t [dict create a 2.0 b 5.0]
    list [::soslice::em::longest_stripe $t {a b}] [::soslice::em::longest_stripe $t {b a}] [::soslice::em::longest_stripe $t {a x}] [::soslice::em::longest_stripe $t {x y}]
} -result {5.0 5.0 2.0 {}}

test worst-em-nearest {em::nearest: the stripe of the nearest terminal to either end, in every order of terminals and ends} -body {
    set res {}
    foreach tp [perms {{0 0 1.5} {100 100 7.0} {300 0 3.0}}] {
        foreach pts {{90 95 200 200} {200 200 90 95}} { lappend res [::soslice::em::nearest [concat {*}$tp] $pts] }
    }
    lsort -unique $res
} -result 7.0

# ---- model::match (the model-vs-SPICE report's worst edge deviation, with its sign)
test worst-model-match {model::match: the worst edge deviation is the largest in magnitude, with its sign, in every order} -body {
    set sp {{1e-9 1} {10e-9 0} {20e-9 1}}
    set md {{2e-9 1} {8e-9 0} {20.5e-9 1}}
    set res {}
    foreach p [perms {0 1 2}] {
        set s [lmap i $p { lindex $sp $i }]
        set m [lmap i $p { lindex $md $i }]
        lassign [::soslice::model::match x $s $m 5.0] bad w
        lappend res [list [llength $bad] [format %+.2f $w]]
    }
    lsort -unique $res
} -result {{0 -2.00}}

# ---- xcheck.tcl: the cross-checks' statistics and decoders that take a max or min
test worst-xcheck-stat {xcheck::stat: max, min and last of edge delays, in every order} -body {
    over_orders {3e-9 1e-9 2e-9} { list [::soslice::xcheck::stat $order max] [::soslice::xcheck::stat $order min] }
} -result {{3e-9 1e-9}}

test worst-xcheck-worst-pairing {xcheck::worst_pairing (decode xmismatch worst): the larger of max(R) - min(F) and max(F) - min(R), in every order and either direction the slower} -body {
    set res {}
    foreach r [perms {10 12 11}] f [perms {5 7 6}] {
        lappend res [::soslice::xcheck::worst_pairing $r $f] [::soslice::xcheck::worst_pairing $f $r]
    }
    lsort -unique $res
} -result 7

# a wrdata file (t v1 t v2 ...) of sampled columns
proc wave_file {path ts args} {
    set lines {}
    set i 0
    foreach t $ts {
        set l {}
        foreach c $args { lappend l $t [lindex $c $i] }
        lappend lines [join $l " "]
        incr i
    }
    ::soslice::writefile $path "[join $lines \n]\n"
}

test worst-xcheck-xpeak {decode::xpeak: max gives the overshoot above the final value, min the undershoot below it, peak first or dip first} -body {
    set d [tmpdir worst-xpeak]
    set ts {0 1 2 3 4 5 6 7 8 9 10}
    set res {}
    foreach name {peakfirst dipfirst} vs {{1.0 1.0 1.3 1.0 1.0 0.8 1.0 1.0 1.0 1.0 1.0} {1.0 1.0 0.8 1.0 1.0 1.3 1.0 1.0 1.0 1.0 1.0}} {
        wave_file $d/$name.data $ts $vs
        set run [dict create data $d/$name.data vars {} vdd 3.3]
        lappend res [format %.3f [::soslice::decode::xpeak $run 1 max 0 10 2]] [format %.3f [::soslice::decode::xpeak $run 1 min 0 10 2]]
    }
    set res
} -result {0.300 0.200 0.300 0.200}

test worst-xcheck-xbox {decode::xbox: (max - min) / (mean x temperature span), positive, whichever way the sweep runs and the value moves} -body {
    set d [tmpdir worst-xbox]
    set res {}
    set k 0
    foreach ts {{-40 27 125} {125 27 -40}} {
        foreach vs {{1.20 1.21 1.19} {1.19 1.21 1.20}} {
            wave_file $d/s$k.data $ts $vs
            lappend res [format %.4g [::soslice::decode::xbox [dict create data $d/s$k.data vars {}] 1]]
            incr k
        }
    }
    lsort -unique $res
} -result 0.000101

test worst-xcheck-xreact {decode::xreact: act from the FIRST activity, idle from the LAST end of activity, with either burst the faster} -body {
    set d [tmpdir worst-xreact]
    set res {}
    # two bursts (|uBus| 0.6 V from 1 to 3 and from 6 to 8); Ridle falls and rises after each
    foreach name {a b} fall1 {1.4 1.2} rise1 {3.7 3.9} fall2 {6.2 6.4} rise2 {8.9 8.7} {
        set ts {}; set bp {}; set bm {}; set ri {}
        for {set i 0} {$i <= 1000} {incr i} {
            set t [expr {$i / 100.0}]
            set ub [expr {($t >= 1.0 && $t < 3.0) || ($t >= 6.0 && $t < 8.0) ? 0.6 : 0.0}]
            set idle [expr {$t < $fall1 || ($t >= $rise1 && $t < $fall2) || $t >= $rise2}]
            lappend ts $t; lappend bp [expr {2.0 + $ub / 2}]; lappend bm [expr {2.0 - $ub / 2}]; lappend ri [expr {3.3 * $idle}]
        }
        wave_file $d/$name.data $ts $bp $bm $ri
        set run [dict create data $d/$name.data vars {} vdd 3.3]
        lappend res [format %.2f [::soslice::decode::xreact $run act 1 2 3]] [format %.2f [::soslice::decode::xreact $run idle 1 2 3]]
    }
    set res
} -result {0.40 0.90 0.20 0.70}

# ---- decode::limit (the PRBS decoder's excuses: the largest limit of the rows of each kind)
test worst-bus-limit {decode::limit: the largest max limit of the rows it spans, whichever row holds it} -body {
    set t [::soslice::readfile [file join $::repo spec spec-table.tsv]]
    set res {}
    # the first and the last row of the four tpd rows it spans
    foreach row {tpd_rise_10 tpd_fall_40} lim {45 41} {
        set d [tmpdir worst-limit-$row]
        # that row's max limit raised (a test input in a scratch tree; the table itself never changes)
        ::soslice::writefile $d/spec/spec-table.tsv [regsub -line "^($row\\t(?:\[^\\t\]*\\t){5})\[^\\t\]*" $t "\\1$lim"]
        unset -nocomplain ::soslice::decode::lim
        try {
            lappend res [with_root $d { format %.3g [::soslice::decode::limit tpd_max] }]
        } finally { unset -nocomplain ::soslice::decode::lim }
    }
    set res
} -result {4.5e-08 4.1e-08}

# ---- blocks/transceiver/compare.tcl: a row's span (best .. worst) over the check's conditions; the
# script runs on loading, so its proc is read out of the file and held here
test worst-trx-span {transceiver compare.tcl span: least .. greatest of a row over the conditions, in every order} -body {
    set src [::soslice::readfile [file join $::repo blocks transceiver compare.tcl]]
    set i [string first "\nproc span " $src]
    if {$i < 0} { return "no proc span in blocks/transceiver/compare.tcl" }
    set def ""
    foreach line [split [string range $src [expr {$i + 1}] end] \n] {
        append def $line \n
        if {[info complete $def]} break
    }
    namespace eval ::wtrx $def
    set d [tmpdir worst-trx]
    over_orders {{c1 12} {c2 5} {c3 9}} {
        ::soslice::writefile [file join $d build tx sch check-short.tsv] "[join [lmap e $order { join [list tx_tpd_rise_10 sch {*}$e ns PASS 1 - 50 {}] \t }] \n]\n"
        with_root $d { ::wtrx::span $d tx sch short tx_tpd_rise_10 }
    }
} -result {{5 .. 12 ns}}

# ---- the picks audited for issue 42 (other inputs of the same kind): the first or last edge the
# cross-checks' decoders take, the model's fit, the sign-off's counts and boxes, the extraction's
# placement of capacitors, the RC-corner report's nearest net, the supplies and loads the benches run
# at, the transceiver report's spans, and the datasheet's condition of a tie

# ---- xcheck::stat: the last and the k-th edge in time order (decode xdelay HOW last, {nth K})
test worst-xcheck-stat-order {xcheck::stat: last is the last edge in time order and {nth 2} the second, in both orders} -body {
    list [::soslice::xcheck::stat {1e-9 2e-9 3e-9} last] [::soslice::xcheck::stat {3e-9 2e-9 1e-9} last] \
         [::soslice::xcheck::stat {1e-9 2e-9 3e-9 4e-9} {nth 2}] [::soslice::xcheck::stat {4e-9 3e-9 1e-9 2e-9} {nth 2}]
} -result {3e-9 1e-9 2e-9 3e-9}

# a wrdata file of piecewise-constant columns sampled every STEP from 0 to TEND: each column a list of
# {from value} steps (the value from that time on), columns as wave_file writes them
proc step_wave {path tend step args} {
    set ts {}
    set cols [lrepeat [llength $args] {}]
    for {set k 0} {$k * $step <= $tend + 1e-12} {incr k} {
        set t [expr {$k * $step}]
        lappend ts $t
        set i 0
        foreach c $args {
            set v ""
            foreach {from x} $c { if {$t >= $from} { set v $x } }
            lset cols $i [concat [lindex $cols $i] [list $v]]
            incr i
        }
    }
    wave_file $path $ts {*}$cols
}

# ---- xcheck::delays (decode xdelay, xmismatch): each input edge against the FIRST output edge of its
# direction after it (not a later one)
test worst-xcheck-delays-first {xcheck::delays: each input edge to the first output edge of the same direction after it (2 and 3, not a later output edge), with an output glitch between} -body {
    set d [tmpdir worst-delays]
    # input (differential, through 0) rises at 1, falls at 12, rises at 20; the output (through VDD/2) rises at 3, falls
    # at 5, rises at 10, falls at 15 and rises at 23
    step_wave $d/d.data 30 0.5 {0 -1 1 1 12 -1 20 1} {0 0 3 1 5 0 10 1 15 0 23 1}
    set run [dict create data $d/d.data vdd 1.0 vars {}]
    lmap x [::soslice::xcheck::delays $run rise 1 2] { format %.2f $x }
} -result {2.00 3.00}

# ---- decode::xtrip, xtrips: the FIRST trip after FROM (and the K-th), the down trip the first fall
# after the up trip
test worst-xcheck-trips-first {decode::xtrip and xtrips: the first rising trip after FROM, the k-th, and the first falling trip after the up trip (up 2, down 5 of 2, 5, 6, 7)} -body {
    set d [tmpdir worst-trips]
    # u = t (a ramp); the output rises at 2, falls at 5, rises at 6, falls at 7 (each between samples)
    set ts {}; set us {}; set os {}
    for {set k 0} {$k <= 40} {incr k} {
        set t [expr {$k * 0.25}]
        lappend ts $t; lappend us $t
        lappend os [expr {($t > 2.1 && $t < 5.1) || ($t > 6.1 && $t < 7.1) ? 1.0 : 0.0}]
    }
    wave_file $d/t.data $ts $us $os
    set run [dict create data $d/t.data vdd 1.0 vars {}]
    list [format %.3f [::soslice::decode::xtrip $run 1 2 rise]] [format %.3f [::soslice::decode::xtrip $run 1 2 rise 0 2]] \
         [format %.3f [::soslice::decode::xtrip $run 1 2 rise 3]] \
         [format %.3f [::soslice::decode::xtrips $run diff 1 2]] [format %.3f [::soslice::decode::xtrips $run centre 1 2]]
} -result {2.125 6.125 6.125 -3.000 3.625}

# ---- decode::xsettle: the time of the LAST exit from the band (a ring that leaves it again later)
test worst-xcheck-settle-last {decode::xsettle: the settling time is from the last sample outside the band (a second excursion at 31..35), not the first} -body {
    set d [tmpdir worst-settle]
    step_wave $d/s.data 100 1.0 {0 0.0 11 1.0 31 1.05 36 1.0}
    format %.2f [::soslice::decode::xsettle [dict create data $d/s.data vdd 3.3 vars {}] 1 0 100 20]
} -result 35.80

# ---- decode::xloop: the unity-gain frequency and the phase margin at the FIRST fall of |T| through 1
test worst-xcheck-loop-first {decode::xloop: ugf and pm at the first fall of |T| through 1 (between 1 and 10 Hz), not the second (100..1000 Hz)} -body {
    set d [tmpdir worst-loop]
    # a = 0, so T = b / (1 - b): b = T / (1 + T) for T = m e^(jp)
    set lines {}
    set pi [expr {acos(-1)}]
    foreach f {1 10 100 1000 10000} m {10 0.5 2 0.5 0.1} p {-10 -60 -100 -150 -170} {
        set tr [expr {$m * cos($p * $pi / 180)}]; set ti [expr {$m * sin($p * $pi / 180)}]
        set dr [expr {1 + $tr}]; set d2 [expr {$dr * $dr + $ti * $ti}]
        set br [expr {($tr * $dr + $ti * $ti) / $d2}]; set bi [expr {($ti * $dr - $tr * $ti) / $d2}]
        lappend lines "$f 0 $f 0 $f $br $f $bi"
    }
    ::soslice::writefile $d/l.data "[join $lines \n]\n"
    set run [dict create data $d/l.data vdd 3.3 vars {}]
    list [format %.3f [::soslice::decode::xloop $run ugf]] [format %.2f [::soslice::decode::xloop $run pm]]
} -result {5.870 131.57}

# ---- model::fit_delays (slice_params.vh's TPD_RISE, TPD_FALL): each Rdata edge against the LAST uBus
# zero crossing of its direction before it (a glitch of the bus before the edge: 10 ns, not 18 ns)
test worst-model-fit-last {model::fit_delays: each Rdata edge from the last uBus crossing of its direction before it (10 ns rise, 12 ns fall), not an earlier one} -body {
    set d [tmpdir worst-fit]
    set rd {}; set ub {}
    for {set c 0} {$c < 8} {incr c} {
        set t0 [expr {$c * 100}]
        # uBus rises at t0, falls at t0+4, rises at t0+8; Rdata rises at t0+18; uBus falls at t0+50,
        # rises at t0+53, falls at t0+56; Rdata falls at t0+68 (each between two 1 ns samples)
        lappend ub $t0 0.3 [expr {$t0 + 4}] -0.3 [expr {$t0 + 8}] 0.3 [expr {$t0 + 50}] -0.3 [expr {$t0 + 53}] 0.3 [expr {$t0 + 56}] -0.3
        lappend rd [expr {$t0 + 18}] 3.3 [expr {$t0 + 68}] 0.0
    }
    set ts {}; set c1 {}; set c2 {}; set c3 {}; set c4 {}
    for {set k 0} {$k <= 800} {incr k} {
        set t [expr {$k + 0.5}]
        set r 0.0; foreach {from x} $rd { if {$t >= $from} { set r $x } }
        set u -0.3; foreach {from x} $ub { if {$t >= $from} { set u $x } }
        lappend ts [expr {$t * 1e-9}]; lappend c1 $r; lappend c2 0.0; lappend c3 [expr {2.0 + $u / 2}]; lappend c4 [expr {2.0 - $u / 2}]
    }
    wave_file $d/f.data $ts $c1 $c2 $c3 $c4
    lmap x [::soslice::model::fit_delays $d/f.data 3.3] { format %.2f $x }
} -result {10.00 12.00}

# ---- the sign-off's DRC count, LVS top-cell verdict and area boundary (flow/signoff/inputs.tcl)
if {![namespace exists ::soinputs]} { source [file join $::repo flow signoff inputs.tcl] }
test worst-signoff-drc-total {soinputs::drc_total: the larger of the count line and the rules' sum, either the larger} -body {
    set whys {{r1 2 {}} {r2 3 {}}}
    list [::soinputs::drc_total 0 $whys] [::soinputs::drc_total 7 $whys] [::soinputs::drc_total 5 {}]
} -result {5 7 5}

test worst-signoff-lvs-top {soinputs::lvs_top: the LAST comparison of the report (the top cell): a subcell's mismatch before it is not the verdict} -body {
    set sub "Subcircuit summary:\nCircuit 1: comp_a |Circuit 2: comp_a\nNetlists do not match.\n"
    set top "Subcircuit summary:\nCircuit 1: slice |Circuit 2: slice\nNetlists match uniquely.\nFinal result: Circuits match uniquely.\n"
    set t [::soinputs::lvs_top "netgen report\n$sub$top"]
    list [expr {$t eq $top}] [regexp {do not match} $t] [expr {[::soinputs::lvs_top "no summary"] eq "no summary"}]
} -result {1 0 1}

test worst-signoff-bbox-union {soinputs::bbox_union (the area stage's boundary): the least lower-left and the greatest upper-right of the two boxes, in both orders} -body {
    set a {0 -1 5 3}; set b {-2 0 4 6}
    list [::soinputs::bbox_union $a $b] [::soinputs::bbox_union $b $a]
} -result {{-2 -1 5 6} {-2 -1 5 6}}

# ---- pexmerge (the extracted netlist the extracted check simulates): the nearest subnode, the net a
# coupling is split over, the anchor node
if {![namespace exists ::pexmerge]} { source [file join $::repo flow signoff pexmerge.tcl] }
test worst-pexmerge-nearest {pexmerge::nearest: the subnode of the other net nearest to the node (b.n2 at 1 um, not b.n1 at 5 or b.n3 at 9), in every order} -body {
    set rn [dict create a.n1 {1 0 0} b.n1 {1 3 4} b.n2 {1 1 0} b.n3 {1 0 9} b.n4 {0 0 0}]
    set anchor [dict create b b.n1]
    # b.n4 has no weight line of its own below (not in rn): left out
    dict unset rn b.n4
    over_orders {b.n1 b.n2 b.n3 b.n4} { ::pexmerge::nearest a.n1 b $rn [dict create b $order] $anchor }
} -result b.n2

test worst-pexmerge-split {pexmerge::split_side: a coupling is split over the net with FEWER weighted subnodes, either net named first; as many: the first} -body {
    set w [dict create a {a.n1 0.5 a.n2 0.3 a.n3 0.2} b {b.n1 1.0} c {c.n1 0.5 c.n2 0.5} e {e.n1 0.5 e.n2 0.5}]
    list [::pexmerge::split_side $w a b] [::pexmerge::split_side $w b a] [::pexmerge::split_side $w c a] [::pexmerge::split_side $w a c] [::pexmerge::split_side $w c e]
} -result {{b a} {b a} {c a} {c a} {c e}}

test worst-pexmerge-anchor {pexmerge::anchor: the net's own node when it has one, else its first subnode in sorted order, in every order} -body {
    list [over_orders {n.n2 n.n10 n.n1} { ::pexmerge::anchor n $order }] [over_orders {n.n2 n n.n1} { ::pexmerge::anchor n $order }] [::pexmerge::anchor n {}]
} -result {n.n1 n n}

# ---- rcstyle::compare: the PEXRC line's net nearest nominal (the ratio nearest 1), C and R
if {![namespace exists ::rcstyle]} { source [file join $::repo flow signoff rcstyle.tcl] }
test worst-rcstyle-nearest {rcstyle::compare: cworst and rworst are the nets whose ratio is nearest 1 (C: b x1.05, not a x0.9 or c x1.6; R: c x1.1), in every order} -body {
    set E [dict create cdir up cmin 1.0 cmax 2.0 rdir up rmin 1.0 rmax 2.0]
    set es {{a 10e-15 100.0 9e-15 120.0} {b 20e-15 50.0 21e-15 75.0} {c 30e-15 10.0 48e-15 11.0}}
    over_orders $es {
        set N [dict create]; set S [dict create]
        foreach e $order {
            lassign $e n c0 r0 c1 r1
            dict set N $n [list $c0 $r0 2]; dict set S $n [list $c1 $r1 2]
        }
        set c [::rcstyle::compare $N $S $E]
        list [lindex [dict get $c cworst] 0] [lindex [dict get $c rworst] 0]
    }
} -result {{b c}}

# ---- cond::least, greatest (block.tcl [least NAME], [greatest NAME]): the grid's lowest and highest
# supply and the lightest and heaviest load, whatever order spec/conditions.tsv lists them in; the
# benches that run at them (the bandgap's and the regulator's line and load figures)
test worst-cond-least-greatest {cond::pick: the least and the greatest value as a number (SPICE suffixes read), in every order} -body {
    list [over_orders {3.63 2.97 3.3} { list [::soslice::cond::pick least $order] [::soslice::cond::pick greatest $order] }] \
         [over_orders {2m 0 500u} { list [::soslice::cond::pick least $order] [::soslice::cond::pick greatest $order] }]
} -result {{{2.97 3.63}} {{0 2m}}}

test worst-block-supplies-loads {bandgap and regulator block.tcl: the line benches run from the lowest to the highest supply, the load ones at the lightest and heaviest load, with conditions.tsv in either order} -body {
    set d [tmpdir worst-cond]
    set t [::soslice::readfile [file join $::repo spec conditions.tsv]]
    set out {}
    foreach rev {0 1} {
        set tt $t
        if {$rev} {
            regsub -line {^vdds\t([^\t]*)} $tt "vdds\t[lreverse [::soslice::cond::get vdds]]" tt
            regsub -line {^reg.load\t([^\t]*)} $tt "reg.load\t[lreverse [::soslice::cond::get reg.load]]" tt
        }
        ::soslice::writefile $d/conditions.tsv $tt
        ::soslice::cond::load $d/conditions.tsv
        try {
            set bg [::soslice::block::load bandgap]
            set rg [::soslice::block::load regulator]
            lappend out [list [::soslice::cond::get vdds] [dict get $bg benches dc vars] [dict get $rg benches dc vars] \
                [lmap f [dict get $rg figures] { expr {[dict get $f row] in {reg_pm_light reg_pm_heavy} ? [list [dict get $f row] [dict get $f when]] : [continue]} }]]
        } finally { ::soslice::cond::load }
    }
    set out
} -result {{{2.97 3.3 3.63} {VLO 2.97 VHI 3.63} {LLIGHT 0 LHEAVY 2m VLO 2.97 VHI 3.63} {{reg_pm_light {LOAD 0}} {reg_pm_heavy {LOAD 2m}}}} {{3.63 3.3 2.97} {VLO 2.97 VHI 3.63} {LLIGHT 0 LHEAVY 2m VLO 2.97 VHI 3.63} {{reg_pm_light {LOAD 0}} {reg_pm_heavy {LOAD 2m}}}}}

# ---- blocks/transceiver/compare.tcl: the power span and the supply text (its procs read out of the
# file, as worst-trx-span does)
proc trx_proc {name} {
    set src [::soslice::readfile [file join $::repo blocks transceiver compare.tcl]]
    set i [string first "\nproc $name " $src]
    if {$i < 0} { return -code error "no proc $name in blocks/transceiver/compare.tcl" }
    set def ""
    foreach line [split [string range $src [expr {$i + 1}] end] \n] {
        append def $line \n
        if {[info complete $def]} break
    }
    namespace eval ::wtrx $def
}
test worst-trx-power {transceiver compare.tcl power: least .. greatest of current x the condition's supply (29.04 at 3.63 V .. 35.64 at 2.97 V), in every order} -body {
    trx_proc power
    set d [tmpdir worst-trx-power]
    over_orders {{tt/27C/3.3V 10} {ss_rh/125C/2.97V 12} {ff_rl/-40C/3.63V 8}} {
        ::soslice::writefile [file join $d build transceiver sch check-short.tsv] "[join [lmap e $order { join [list trx_idd_data sch {*}$e mA PASS 1 - 20 {}] \t }] \n]\n"
        with_root $d { ::wtrx::power $d transceiver sch short trx_idd_data }
    }
} -result {{29.04 .. 35.64 mW}}

test worst-trx-supply {transceiver compare.tcl supply_text: the typical supply and the lowest .. highest, with conditions.tsv in either order} -body {
    trx_proc supply_text
    set d [tmpdir worst-trx-supply]
    set t [::soslice::readfile [file join $::repo spec conditions.tsv]]
    set out {}
    foreach v {{2.97 3.3 3.63} {3.63 3.3 2.97}} {
        ::soslice::writefile $d/conditions.tsv [regsub -line {^vdds\t[^\t]*} $t "vdds\t$v"]
        ::soslice::cond::load $d/conditions.tsv
        try { lappend out [::wtrx::supply_text] } finally { ::soslice::cond::load }
    }
    set out
} -result {{3.3 V (2.97 .. 3.63 V)} {3.3 V (2.97 .. 3.63 V)}}

# ---- datasheet::extremes, before: of equal figures the condition first in the grid's order (issue
# 33), not the first in text order, whichever line comes first
test worst-datasheet-tie {datasheet::extremes: of equal figures the condition first in the short grid (ss_rh before ff_rl, against text order), on a max and a min row, in both orders} -body {
    set rows [dict create tpd_rise_10 [wrow tpd_rise_10 - 30 ns] cmr_high [wrow cmr_high 2.5 - V]]
    set d [tmpdir worst-ds-tie]
    set ls {
        {tpd_rise_10 sch ff_rl/-40C/3.63V 12 ns PASS 18 - 30 {}} {tpd_rise_10 sch ss_rh/125C/2.97V 12 ns PASS 18 - 30 {}} {tpd_rise_10 sch tt/27C/3.3V 9 ns PASS 21 - 30 {}}
        {cmr_high sch ff_rl/-40C/3.63V 2.9 V PASS 0.4 2.5 - {}} {cmr_high sch ss_rh/125C/2.97V 2.9 V PASS 0.4 2.5 - {}} {cmr_high sch tt/27C/3.3V 3.1 V PASS 0.6 2.5 - {}}
    }
    over_orders [lrange $ls 0 2] {
        ::soslice::writefile $d/check-short.tsv "[join [lmap l [concat $order [lreverse [lrange $ls 3 5]]] { join $l \t }] \n]\n"
        set x [::soslice::datasheet::extremes $d/check-short.tsv $rows]
        list [lindex [::soslice::datasheet::xcell $x [dict get $rows tpd_rise_10]] 1] [lindex [::soslice::datasheet::xcell $x [dict get $rows cmr_high]] 1]
    }
} -result {{ss_rh/125C/2.97V ss_rh/125C/2.97V}}


# ---- pexcmp::gate (flow/signoff/pexcmp.tcl): the per-net capacitance gate of every pex stage (issue 42).
# Its two picks: the worst net printed in every PEXCAP line (the greatest deviation from x1, either way),
# and which nets are judged (the greater of a net's two totals above 1 fF). The netlists are written here,
# their capacitor lines in every order.
if {![namespace exists ::pexcmp]} { source [file join $::repo flow signoff pexcmp.tcl] }
# REF and TEST netlists from {net refF testF} (ground capacitors to vss, fF), lines in the given order
proc capnets {dir name order} {
    set r ""; set t ""; set k 0
    foreach e $order {
        lassign $e n rf tf
        incr k
        append r "C$k $n vss ${rf}f\n"
        append t "C$k $n.n0 vss [expr {$tf / 2.0}]f\nC[incr k 100] $n.t1 vss [expr {$tf / 2.0}]f\n"
    }
    ::soslice::writefile $dir/$name.ref.spice $r
    ::soslice::writefile $dir/$name.test.spice $t
    list $dir/$name.ref.spice $dir/$name.test.spice
}
test worst-pexcmp-gate-worst {pexcmp::gate: the worst net is the one of greatest deviation from x1 (either way), in every order: x0.85 before x0.95, x1.00 and x1.12; x1.20 before x0.85} -body {
    set d [tmpdir worst-pexcmp]
    set out {}
    foreach nets {{{a 30 30} {ibias 26.831 22.806} {c 20 19} {e 10 11.2}} {{a 30 30} {ibias 26.831 22.806} {f 10 12}}} {
        lappend out [over_orders $nets {
            lassign [capnets $d w $order] ref test
            set g [::pexcmp::gate $ref $test vss 1.0 10.0]
            list [dict get $g worst] [lsort [lmap e [dict get $g bad] { lindex $e 0 }]]
        }]
    }
    set out
} -result {{{{ibias 26.831 22.806 0.850} {e ibias}}} {{{f 10.000 12.000 1.200} {f ibias}}}}

test worst-pexcmp-gate-nets {pexcmp::gate: a net is judged when its total is above 1 fF in EITHER netlist (5 -> 0.5 fF and 0.5 -> 5 fF judged and failing, 0.5 -> 0.6 fF not), in every order} -body {
    set d [tmpdir worst-pexcmp]
    over_orders {{a 10 10} {fell 5 0.5} {rose 0.5 5} {tiny 0.5 0.6}} {
        lassign [capnets $d n $order] ref test
        set g [::pexcmp::gate $ref $test vss 1.0 10.0]
        list [dict get $g nets] [dict get $g ok] [lsort [lmap e [dict get $g judged] { lindex $e 0 }]] [lsort [lmap e [dict get $g bad] { lindex $e 0 }]] [lindex [dict get $g worst] 0]
    }
} -result {{3 1 {a fell rose} {fell rose} rose}}

test worst-pexcmp-ground {pexcmp::ground: the node named in the most capacitors when no usual substrate name is there, in every order} -body {
    over_orders {{a sub 1e-15} {b sub 1e-15} {a b 1e-15} {c sub 1e-15}} { ::pexcmp::ground $order }
} -result {sub}

test worst-pexcmp-pairs {pexcmp::pairs_bad: a coupling pair is judged when above 1 fF in EITHER netlist (5 -> 0.5 fF and 0.5 -> 5 fF listed, 0.5 -> 0.6 fF not)} -body {
    set R [dict create pair [dict create a|b 5e-15 c|d 0.5e-15 e|f 0.5e-15 g|h 10e-15]]
    set T [dict create pair [dict create a|b 0.5e-15 c|d 5e-15 e|f 0.6e-15 g|h 10e-15]]
    lmap e [::pexcmp::pairs_bad $R $T 1.0 10.0] { lindex $e 0 }
} -result {a|b c|d}

# ---- the comparison report's recommended topology (compare::recommend, used by compare::write)
test worst-compare-recommend {compare::recommend: the recommended topology is the first of the ranking (x, not w with a failing row), in every order} -body {
    set cs [list \
        [dict create tp x nf 0 nu 0 rel 0.2 area 100 idd 50] \
        [dict create tp y nf 0 nu 0 rel 0.3 area 100 idd 80] \
        [dict create tp w nf 1 nu 0 rel 0.5 area 1 idd 1]]
    over_orders $cs {
        lassign [::soslice::compare::recommend $order] win ranked bymargin
        list [dict get $win tp] [lmap c $bymargin { dict get $c tp }]
    }
} -result {{x {y x w}}}

# ---- the committed views' tolerance (views.tcl): 2 % of the figure or of the row's limit, the larger;
# the row's scale is the largest number of its limit cell
if {![namespace exists ::soslice::views]} { source [file join $::repo flow lib views.tcl] }
test worst-views-tolerance {views::tolerance and linesame: the larger of the figure and the limit's largest number sets the tolerance, either the larger, either sign} -body {
    set out {}
    foreach {x scale} {50 100 100 50 -50 100 -100 -50} { lappend out [::soslice::views::tolerance $x $scale] }
    set h {row limit worst}
    # limit 20..100 mV: the scale is 100 (2 mV), not 20 (0.4 mV); 30 -> 31.9 within, 30 -> 32.1 beyond
    foreach {a b} {30 31.9 30 32.1 31.9 30} {
        lappend out [expr {[::soslice::views::linesame "| r | 20..100 mV | $a mV |" "| r | 20..100 mV | $b mV |" $h] eq ""}]
    }
    # a figure above its limit's scale: 2 % of the figure (200 -> 203.9 within, 204.1 beyond)
    foreach {a b} {200 203.9 200 204.1} {
        lappend out [expr {[::soslice::views::linesame "| r | -..10 V | $a V |" "| r | -..10 V | $b V |" $h] eq ""}]
    }
    set out
} -result {2.0 2.0 2.0 2.0 1 0 1 1 0}

# ---- datasheet::floors: a reported result's resolution, the least absolute tolerance of its cross-checks
test worst-datasheet-floors {datasheet::floors: the least of a report's cross-checks' absolute tolerances (in the report's unit), in every order} -body {
    set xcs [list \
        [dict create name a ref {bench k result r} tol {0.005 0.01} unit mV] \
        [dict create name b ref {bench k result r} tol {2e-6 0} unit V] \
        [dict create name c ref {bench k result other} tol {0.0001 0} unit mV] \
        [dict create name d ref {bench k result r} tol {0.004 0} unit mV]]
    over_orders $xcs {
        ::soslice::datasheet::floors [dict create reports [list [dict create name r bench k result r unit mV]] xchecks $order]
    }
} -result {{r 0.002}}

cleanupTests
