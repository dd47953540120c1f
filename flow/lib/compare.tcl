# compare.tcl -- reports/comparison.md: topologies A, B and C side by side against the frozen table,
# from the flow's own results (build/comp_X/{sch,pex}/check-<grid>.worst, results.tsv, area.txt,
# build/slice*/...), with plots, and the recommendation computed from those numbers.
namespace eval ::soslice::compare {
    # a topology is robust when every row keeps this fraction of its limit span as margin
    variable robust 0.10
    variable topos {a comp_a "A: reference (preamp + positive-feedback decision + self-biased buffer)"
                    b comp_b "B: clocked latch (@CLK@ MHz sample clock)"
                    c comp_c "C: complementary-input continuous-time, cross-coupled hysteresis"}
    # measured figures of the reference papers (quoted, with the line they come from)
    variable paper {
        tpd_fall_10     {5.68 ns   "001 Table 5: receiver delay, negative edge"}
        tpd_rise_10     {9.52 ns   "001 Table 5: receiver delay, positive edge"}
        tpd_mismatch_10 {"< 3.84" ns "001 Table 5: receiver delay mismatch"}
        t_idle_react_10 {207 ns    "001 Table 5: idle reaction time"}
        t_act_react_10  {211 ns    "001 Table 5: activity reaction time"}
    }
}

# The sampling clock of topology B as its benches run it: every `tclk=` of blocks/comp_b/benches and
# the period of every clock pulse source (`Vclk ... pulse(...)`, its 7th value) of the comp_b and slice
# benches must be one period; returns {period_s MHz}. An error names the disagreeing files. ROOT: the
# repository (a scratch copy in the tests).
proc ::soslice::compare::clock {{root ""}} {
    if {$root eq ""} { set root $::soslice::root }
    set periods {}
    foreach f [lsort [concat [glob -nocomplain [file join $root blocks comp_b benches *]] \
                             [glob -nocomplain [file join $root blocks slice benches *]]]] {
        foreach line [split [::soslice::readfile $f] \n] {
            if {[string match {\**} $line]} continue
            # (SPICE numbers read as the bus source reads them, ::soslice::bus::num)
            set p ""
            if {[regexp -nocase {\mtclk\s*=\s*([0-9.eE+-]+[a-z]*)} $line -> p]} {
            } elseif {[regexp -nocase {^\s*vclk\s+\S+\s+\S+\s+pulse\s*\(([^)]*)\)} $line -> args]} { set p [lindex $args 6] }
            if {$p ne "" && ![catch {::soslice::bus::num $p} v]} { dict lappend periods [format %.6g $v] [file tail $f] }
        }
    }
    set ps [lsort -unique -real [dict keys $periods]]
    if {[llength $ps] != 1} {
        error "the benches run more than one sampling clock period (or none): [join [lmap {p fs} $periods {string cat "$p s in [lsort -unique $fs]"}] {; }]"
    }
    set t [lindex $ps 0]
    return [list $t [format %.6g [expr {1e-6 / $t}]]]
}

proc ::soslice::compare::worst {block level grid {tag ""}} {
    set base [expr {$tag eq "" ? [file join $::soslice::root build $block] : [file join $::soslice::root build scratch $tag $block]}]
    set p [file join $base $level check-$grid.worst]
    if {![file readable $p]} { return {} }
    return [::soslice::readfile $p]
}

proc ::soslice::compare::area {block} {
    set p [file join $::soslice::root build $block area.txt]
    if {![file readable $p]} { return "" }
    regexp {area_um2\s+([0-9.eE+-]+)} [::soslice::readfile $p] -> a
    return $a
}

# "value (margin)" cell, or a note.
proc ::soslice::compare::cell {w id} {
    if {$w eq ""} { return "not run" }
    if {![dict exists $w $id]} { return "-" }
    lassign [dict get $w $id] id cond v verdict margin note
    if {$verdict eq "UNMEASURED"} { return "**unmeasured**" }
    set s [format "%.4g (%+.3g)" $v $margin]
    # a sampled 3-sigma with its 95 % interval ("30 samples: 95 % interval a .. b mV")
    if {[regexp {^([0-9]+) samples: 95 % interval (\S+) \.\. (\S+)} $note -> n lo hi]} { append s " \[$lo..$hi, n=$n\]" }
    if {$verdict ne "PASS"} { set s "**$s $verdict**" }
    return $s
}

# {npass nfail nunmeasured minrelmargin} of a worst-dict over the rows in ids.
proc ::soslice::compare::score {w ids rows} {
    set np 0; set nf 0; set nu 0; set rel 1e9; set relrow ""
    foreach id $ids {
        if {![dict exists $w $id]} continue
        lassign [dict get $w $id] - - v verdict margin
        switch -- $verdict { PASS { incr np } UNMEASURED { incr nu; continue } default { incr nf } }
        set r [dict get $rows $id]
        set lo [dict get $r min]; set hi [dict get $r max]
        set span [expr {($lo ne "-" && $hi ne "-") ? abs($hi - $lo) : ($hi ne "-" ? abs($hi) : abs($lo))}]
        if {$span == 0} continue
        set m [expr {$margin / $span}]
        if {$m < $rel} { set rel $m; set relrow $id }
    }
    return [list $np $nf $nu $rel $relrow]
}

# The closer to failing of a topology's two levels: the least of the schematic's and the extracted
# relative margins R1, R2 with its row RR1 or RR2: {rel "row (sch)"|"row (pex)"}.
proc ::soslice::compare::closest {r1 rr1 r2 rr2} {
    return [list [expr {min($r1, $r2)}] [expr {$r1 <= $r2 ? "$rr1 (sch)" : "$rr2 (pex)"}]]
}

# The worst (largest) comparator supply current idd_comp over worst-dicts WLS (the schematic's and
# the extracted), "" when none measures it: the ranking's cost is area x this current.
proc ::soslice::compare::worst_current {wls} {
    set idd ""
    foreach wl $wls {
        if {$wl ne "" && [dict exists $wl idd_comp] && [lindex [dict get $wl idd_comp] 3] ne "UNMEASURED"} {
            set v [lindex [dict get $wl idd_comp] 2]
            if {$idd eq "" || $v > $idd} { set idd $v }
        }
    }
    return $idd
}

# The largest |value| of VALS (a plot's worst over the bench conditions at one corner).
proc ::soslice::compare::peak {vals} {
    return [tcl::mathfunc::max {*}[lmap v $vals {expr {abs($v)}}]]
}

# A candidate's cost: area x worst current (1e99 when either is unknown).
proc ::soslice::compare::cost {c} { expr {[dict get $c area] eq "" || [dict get $c idd] eq "" ? 1e99 : [dict get $c area] * [dict get $c idd]} }

# The ranking of candidates (dicts with nf nu rel area idd), best first: 1) fewest failing +
# unmeasured rows; 2) robust (every row's margin >= robust x its limit span) before not robust;
# 3) lower cost = area x worst current (the slice pays both three times).
proc ::soslice::compare::rank {cand} {
    return [lsort -command {apply {{x y} {
        set fx [expr {[dict get $x nf] + [dict get $x nu]}]; set fy [expr {[dict get $y nf] + [dict get $y nu]}]
        if {$fx != $fy} { return [expr {$fx < $fy ? -1 : 1}] }
        set rx [expr {[dict get $x rel] >= $::soslice::compare::robust}]
        set ry [expr {[dict get $y rel] >= $::soslice::compare::robust}]
        if {$rx != $ry} { return [expr {$rx ? -1 : 1}] }
        set cx [::soslice::compare::cost $x]; set cy [::soslice::compare::cost $y]
        if {$cx != $cy} { return [expr {$cx < $cy ? -1 : 1}] }
        return 0
    }}} $cand]
}

# The order by worst relative margin alone (fewest failing + unmeasured rows first, then the
# largest least relative margin first), shown beside the ranking.
proc ::soslice::compare::rank_by_margin {cand} {
    return [lsort -real -decreasing -command {apply {{x y} {
        set fx [expr {[dict get $x nf] + [dict get $x nu]}]; set fy [expr {[dict get $y nf] + [dict get $y nu]}]
        if {$fx != $fy} { return [expr {$fx < $fy ? 1 : -1}] }
        expr {[dict get $x rel] < [dict get $y rel] ? -1 : ([dict get $x rel] > [dict get $y rel] ? 1 : 0)}
    }}} $cand]
}

# Per-corner values of a result from the results of the report's grid (results-<grid>.tsv: results.tsv
# is the last run of any grid): dict corner -> list of values.
proc ::soslice::compare::bycorner {block level result grid} {
    set p [file join $::soslice::root build $block $level results-$grid.tsv]
    set out [dict create]
    foreach r [::soslice::sim::load $p] {
        if {[dict get $r result] ne $result} continue
        dict lappend out "[dict get $r corner]/[dict get $r temp]/[dict get $r vdd]" {*}[dict get $r values]
    }
    return $out
}

# the report's plots are drawn into build/compare/view/plots/ ('view' holds them against reports/plots/)
proc ::soslice::compare::gnuplot {name script} {
    set dir [file join [::soslice::build_dir compare view] plots]
    file mkdir $dir
    set png [file join $dir $name.png]
    set gp [file join [::soslice::build_dir compare] $name.gp]
    ::soslice::writefile $gp "set term pngcairo noenhanced size 640,360 font ',9'\nset output '$png'\nset grid\n$script"
    if {[catch {exec {*}[::soslice::gnuplot_cmd] $gp 2>@1} err]} { ::soslice::fail "comparison plot $name: gnuplot: $err" }
    return "plots/$name.png"
}

proc ::soslice::compare::plots {grid} {
    variable topos
    if {[auto_execok gnuplot] eq ""} { ::soslice::fail "gnuplot is not on PATH (run the README set-up command)" }
    set made {}
    set dat [::soslice::build_dir compare]
    # offset histograms (schematic Monte Carlo, all corners of the grid)
    set plots {}
    foreach {t blk title} $topos {
        set vals {}
        dict for {c l} [bycorner $blk sch offset $grid] { lappend vals {*}$l }
        if {![llength $vals]} continue
        ::soslice::writefile [file join $dat off_$t.dat] "[join [lmap v $vals {expr {$v * 1e3}}] \n]\n"
        lappend plots "'[file join $dat off_$t.dat]' using (bin(\$1)):(1.0) smooth freq with boxes fs transparent solid 0.4 title '[string toupper $t] ([llength $vals] samples)'"
    }
    if {[llength $plots]} {
        lappend made [list "Offset over Monte Carlo (schematic, all grid corners)" [gnuplot offset_hist \
            "bw=1.0\nbin(x)=bw*floor(x/bw)+bw/2\nset boxwidth bw\nset xlabel 'offset (mV)'\nset ylabel 'samples'\nplot [join $plots {, }]\n"]]
    }
    # delay and current per corner, schematic and extracted
    foreach {res name ylabel scale title} {tpr delay_rise "tpd rise (ns)" 1e9 "Rise delay per corner"
                                          tpf delay_fall "tpd fall (ns)" 1e9 "Fall delay per corner"
                                          idd current "supply current (uA)" 1e6 "Comparator current per corner"} {
        set lines {}
        set corners {}
        foreach {t blk title2} $topos {
            foreach lvl {sch pex} {
                set d [bycorner $blk $lvl $res $grid]
                if {![dict size $d]} continue
                set txt ""
                set i 0
                foreach c [lsort [dict keys $d]] {
                    if {$c ni $corners} { lappend corners $c }
                    set mx [peak [dict get $d $c]]
                    append txt "[lsearch $corners $c] [expr {$mx * $scale}]\n"
                }
                ::soslice::writefile [file join $dat ${name}_${t}_$lvl.dat] $txt
                lappend lines "'[file join $dat ${name}_${t}_$lvl.dat]' using 1:2 with linespoints title '[string toupper $t] $lvl'"
            }
        }
        if {![llength $lines]} continue
        set xt [join [lmap c $corners {format {"%s" %d} $c [lsearch $corners $c]}] ", "]
        lappend made [list "$title (worst over the bench conditions)" [gnuplot $name \
            "set xtics ($xt) rotate by -20\nset ylabel '$ylabel'\nset key outside right\nset xrange \[-0.5:[expr {[llength $corners]-0.5}]\]\nplot [join $lines {, }]\n"]]
    }
    return $made
}

# The recommendation from the candidates (one dict per topology, as write makes them): {winner ranked
# bymargin}, the winner the first of the ranking (tests/worst.test worst-compare-recommend).
proc ::soslice::compare::recommend {cand} {
    set ranked [rank $cand]
    list [lindex $ranked 0] $ranked [rank_by_margin $cand]
}

# The report's text, from this run's results, written to OUT (default build/compare/view/comparison.md).
proc ::soslice::compare::write {rows grid {out ""}} {
    variable paper
    # topology B's clock as its benches run it (clock above), not a figure written here
    set topos [string map [list @CLK@ [lindex [clock] 1]] $::soslice::compare::topos]
    set ids {}
    dict for {id r} $rows { if {[dict get $r scope] in {comparator both}} { lappend ids $id } }
    set t "# Comparator topologies compared\n\n"
    append t "_Generated by `tclsh flow/soslice.tcl compare` from the flow's results ($grid grid); do not edit._\n\n"
    append t "Each cell: worst value over the $grid grid (margin to the nearest limit, positive = inside); a 3-sigma\n"
    append t "from Monte Carlo samples carries its 95 % interval \[low..high, n = samples\] (chi-square).\n"
    append t "**Bold** = fails or unmeasured. The paper column quotes the reference's silicon measurement.\n\n"
    append t "| row | limit | client | paper |"
    foreach {tp blk title} $topos { append t " [string toupper $tp] sch | [string toupper $tp] pex |" }
    append t "\n|---|---|---|---|[string repeat ---|---| 3]\n"
    set w [dict create]
    foreach {tp blk title} $topos {
        dict set w $tp sch [worst $blk sch $grid]
        dict set w $tp pex [worst $blk pex $grid]
    }
    foreach id $ids {
        set r [dict get $rows $id]
        set p [expr {[dict exists $paper $id] ? "[lindex [dict get $paper $id] 0] [lindex [dict get $paper $id] 1]" : "-"}]
        append t "| $id | [dict get $r min]..[dict get $r max] [dict get $r unit] | [string map {| \\|} [dict get $r client]] | $p |"
        foreach {tp blk title} $topos {
            append t " [cell [dict get $w $tp sch] $id] | [cell [dict get $w $tp pex] $id] |"
        }
        append t "\n"
    }
    append t "\nPaper figures: "
    dict for {id v} $paper { append t "$id from [lindex $v 2]; " }
    append t "paper `../shared/reference/001_810531a126c1c4b5.txt` (grep -n \"Table 5\").\n"

    # slice rows with each topology (schematic), winner also extracted
    set sids {}
    dict for {id r} $rows { if {[dict get $r scope] eq "slice"} { lappend sids $id } }
    append t "\n## The slice with each topology\n\n| row | limit | client | paper | slice A sch (laid out) | slice A pex (laid out) | slice B sch | slice C sch |\n|---|---|---|---|---|---|---|---|\n"
    set slsch [worst slice sch $grid]
    set slpex [worst slice pex $grid]
    set slb [worst slice sch $grid slice_topo_b]
    set slc [worst slice sch $grid slice_topo_c]
    foreach id $sids {
        set r [dict get $rows $id]
        set p [expr {[dict exists $paper $id] ? "[lindex [dict get $paper $id] 0] [lindex [dict get $paper $id] 1]" : "-"}]
        append t "| $id | [dict get $r min]..[dict get $r max] [dict get $r unit] | [string map {| \\|} [dict get $r client]] | $p | [cell $slsch $id] | [cell $slpex $id] | [expr {$id eq "area_slice" ? "not laid out" : [cell $slb $id]}] | [expr {$id eq "area_slice" ? "not laid out" : [cell $slc $id]}] |\n"
    }
    append t "\n(`slice X sch`: the main job (`make`) runs the slice's schematic check with topology X into\n"
    append t "build/scratch/slice_topo_X; `not run` = that run is missing.)\n"

    # the full schematic grid, run outside CI (blocks/<block>/full-grid.txt, written by that run)
    append t "\n## Full schematic grid (outside CI)\n\n"
    append t "Summary line of each block's `full-grid.txt` (written by `make check-BLOCK GRID=full`), the grid it was run on\n"
    append t "and its row closest to failing. The full grid today: [::soslice::cond::grid_text].\n\n"
    append t "| block | summary | grid | closest row | at | margin |\n|---|---|---|---|---|---|\n"
    set fgblocks [concat [lmap {tp blk title} $topos {set blk}] slice]
    foreach blk $fgblocks {
        set ff [file join $::soslice::root blocks $blk full-grid.txt]
        if {![file readable $ff]} { append t "| $blk | **not run** | - | - | - | - |\n"; continue }
        set fl [split [::soslice::readfile $ff] \n]
        set fw [join [lrange $fl 2 end] \n]
        set cids [expr {$blk eq "slice" ? [dict keys $rows] : $ids}]
        lassign [score $fw $cids $rows] - - - rel rr
        set at "-"; set mg "-"
        if {$rr ne "" && [dict exists $fw $rr]} {
            lassign [dict get $fw $rr] - at v verdict margin
            set mg [format "%.4g %s (%.0f %% of the span)" $margin [dict get $rows $rr unit] [expr {100.0 * $rel}]]
        }
        set sum "`[lindex $fl 1]`"
        if {[regexp {[1-9][0-9]* (FAIL|UNMEASURED)} $sum]} { set sum "**$sum**" }
        append t "| $blk | $sum | [::soslice::cond::grid_of $ff] | [expr {$rr eq "" ? "-" : $rr}] | $at | $mg |\n"
    }

    # area
    append t "\n## Area\n\n| topology | area (um2) | picture |\n|---|---|---|\n"
    foreach {tp blk title} $topos {
        set a [area $blk]
        set pic [expr {[file exists [file join $::soslice::root blocks $blk layout.png]] ? "!\[$blk\](../blocks/$blk/layout.png)" : "-"}]
        append t "| $title | [expr {$a eq "" ? "no layout" : [format %.0f $a]}] | $pic |\n"
    }

    # plots
    append t "\n## Plots\n\n"
    foreach pl [plots $grid] { lassign $pl title png; append t "$title\n\n!\[$title\]($png)\n\n" }

    # recommendation, computed
    variable robust
    append t "## Recommendation\n\n"
    set cand {}
    foreach {tp blk title} $topos {
        set ws [dict get $w $tp sch]; set wp [dict get $w $tp pex]
        set a [area $blk]
        set idd [worst_current [list $ws $wp]]
        if {$ws eq "" || $wp eq ""} {
            lappend cand [dict create tp $tp blk $blk title $title np 0 nf 0 nu 99 rel -1e9 rr "not run at both levels" area $a idd $idd]
            continue
        }
        lassign [score $ws $ids $rows] np1 nf1 nu1 r1 rr1
        lassign [score $wp $ids $rows] np2 nf2 nu2 r2 rr2
        lassign [closest $r1 $rr1 $r2 $rr2] rel rr
        lappend cand [dict create tp $tp blk $blk title $title np [expr {$np1 + $np2}] nf [expr {$nf1 + $nf2}] \
            nu [expr {$nu1 + $nu2}] rel $rel rr $rr area $a idd $idd]
    }
    lassign [recommend $cand] win ranked bymargin
    append t "Ranking rule: (1) fewest failing or unmeasured rows over both levels; (2) *robust* before not:\n"
    append t "every row keeps a margin of at least [expr {int($robust*100)}] % of its limit span (the smallest relative margin, the\n"
    append t "row closest to failing, is shown); (3) the lower cost, area x worst supply current, since the slice\n"
    append t "carries three comparators. The rule was written after the first results of A and C were seen;\n"
    append t "the ranking by worst relative margin alone is given too, so the reader sees how it would change.\n\n"
    append t "| rank | topology | rows passed | failed | unmeasured | closest row | relative margin | area um2 | worst current uA | area x current (um2 mA) |\n|---|---|---|---|---|---|---|---|---|---|\n"
    set k 0
    foreach c $ranked {
        incr k
        set rel [dict get $c rel]
        append t "| $k | [dict get $c title] | [dict get $c np] | [dict get $c nf] | [dict get $c nu] | [dict get $c rr] | [expr {$rel < -1e8 ? "-" : [format %.2f $rel]}] | [expr {[dict get $c area] eq "" ? "-" : [format %.0f [dict get $c area]]}] | [expr {[dict get $c idd] eq "" ? "-" : [format %.0f [dict get $c idd]]}] | [expr {[cost $c] >= 1e99 ? "-" : [format %.0f [expr {[cost $c]/1000.0}]]}] |\n"
    }
    set wtp [dict get $win tp]
    append t "\nBy worst relative margin alone the order would be: [join [lmap c $bymargin {string toupper [dict get $c tp]}] {, }].\n"
    append t "\n**Recommended: topology [string toupper $wtp]** ([dict get $win title]).\n\n"
    foreach c [lrange $ranked 1 end] {
        set need {}
        if {[dict get $c nu] >= 99} { lappend need [dict get $c rr] }
        foreach lvl {sch pex} {
            set wl [dict get $w [dict get $c tp] $lvl]
            foreach id $ids {
                if {$wl eq "" || ![dict exists $wl $id]} continue
                lassign [dict get $wl $id] - cond v verdict margin
                if {$verdict eq "UNMEASURED"} { lappend need "$id at $lvl to be measured (at $cond)" } \
                elseif {$verdict ne "PASS"} { lappend need "$id at $lvl to pass (now $verdict, [format %.4g $v] [dict get $rows $id unit] at $cond)" }
            }
        }
        if {![llength $need]} {
            if {[dict get $c rel] < $robust} {
                lappend need [format "its closest row %s to reach a %.0f %% margin (now %.2f)" [dict get $c rr] [expr {$robust*100}] [dict get $c rel]]
            }
            if {[cost $c] > [cost $win] && [cost $win] < 1e99} {
                lappend need [format "its area x current to drop by %.0f %% (%.0f against %.0f um2 mA: e.g. %.0f um2 at its current, or %.0f uA at its area)" \
                    [expr {100.0 * (1 - [cost $win] / [cost $c])}] [expr {[cost $c]/1000.0}] [expr {[cost $win]/1000.0}] \
                    [expr {[cost $win] / [dict get $c idd]}] [expr {[cost $win] / [dict get $c area]}]]
            }
        }
        append t "- To win, [string toupper [dict get $c tp]] would need: [join $need {; }].\n"
    }
    set lo [file join $::soslice::root blocks slice layout.tcl]
    append t "\nThe slice laid out whole (`blocks/slice`, cell `slice`) uses topology A; "
    if {$wtp eq "a"} {
        append t "this ranking confirms it.\n"
    } else {
        append t "**this ranking prefers [string toupper $wtp]: the slice layout should be redone with it.**\n"
    }
    if {$out eq ""} { set out [file join [::soslice::build_dir compare view] comparison.md] }
    ::soslice::writefile $out $t
    return $out
}

# The slice table's columns of topologies B and C (cells 7 and 8 of its rows) replaced by '-': the
# part of the report made from the slice checks with topologies B and C, which only the main job runs.
proc ::soslice::compare::mask_topologies {text} {
    set out {}
    set in 0
    foreach line [split $text \n] {
        if {[string match "## The slice with each topology*" $line]} { set in 1 } \
        elseif {[string match "## *" $line]} { set in 0 }
        if {$in && [string match "| *" $line] && ![string match "| row *" $line]} {
            set c [::soslice::views::cells $line]
            if {[llength $c] == 8} { set line "| [join [lreplace $c 6 7 - -] { | }] |" }
        }
        lappend out $line
    }
    return [join $out \n]
}

# reports/comparison.md and reports/plots/*.png against the ones made now from this run's results
# (flow/lib/views.tcl: every figure of both levels within the tolerance, a plot by its size); UPDATE 1
# writes them where they differ. When the slice with topology B or C was not run here (CI runs
# neither; the main job runs both), the report's columns made from them are left out of the comparison
# (mask_topologies), and the report is not written. ROOT: where the committed report lies (the
# repository; a copy in tests/cases.test). Returns {nfail lines}.
proc ::soslice::compare::view {rows grid update {root ""}} {
    if {$root eq ""} { set root $::soslice::root }
    file delete -force [file join [::soslice::build_dir compare view] plots]
    set made [write $rows $grid]
    set mask ""
    set lines {}
    if {[worst slice sch $grid slice_topo_b] eq "" || [worst slice sch $grid slice_topo_c] eq ""} {
        set mask ::soslice::compare::mask_topologies
        lappend lines "VIEW reports/comparison.md: the slice with topologies B and C was not run here (the main job runs it): its two columns are not compared"
    }
    set nfail 0
    set pairs [list [file join $root reports comparison.md] $made]
    foreach png [lsort [glob -nocomplain -directory [file join [::soslice::build_dir compare view] plots] *.png]] {
        lappend pairs [file join $root reports plots [file tail $png]] $png
    }
    foreach {com new} $pairs {
        set m [expr {$new eq $made ? $mask : ""}]
        lassign [::soslice::views::settle $com $new $update $m] v line
        if {$v eq "FAIL"} { incr nfail }
        lappend lines $line
    }
    return [list $nfail $lines]
}

