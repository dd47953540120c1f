# compare.tcl -- reports/comparison.md: topologies A, B and C side by side against the frozen table,
# from the flow's own results (build/comp_X/{sch,pex}/check-<grid>.worst, results.tsv, area.txt,
# build/slice*/...), with plots, and the recommendation computed from those numbers.
namespace eval ::soslice::compare {
    variable topos {a comp_a "A: reference (preamp + positive-feedback decision + self-biased buffer)"
                    b comp_b "B: clocked latch (400 MHz sample clock)"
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
    lassign [dict get $w $id] id cond v verdict margin
    if {$verdict eq "UNMEASURED"} { return "**unmeasured**" }
    set s [format "%.4g (%+.3g)" $v $margin]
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

# Per-corner values of a result from results.tsv: dict corner -> list of values.
proc ::soslice::compare::bycorner {block level result} {
    set p [file join $::soslice::root build $block $level results.tsv]
    set out [dict create]
    if {![file readable $p]} { return $out }
    foreach line [split [::soslice::readfile $p] \n] {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lassign [split $line \t] bench corner temp vdd vars res values
        if {$res ne $result} continue
        dict lappend out "$corner/$temp/$vdd" {*}$values
    }
    return $out
}

proc ::soslice::compare::gnuplot {name script} {
    set dir [file join $::soslice::root reports plots]
    file mkdir $dir
    set png [file join $dir $name.png]
    set gp [file join [::soslice::build_dir compare] $name.gp]
    ::soslice::writefile $gp "set term pngcairo noenhanced size 640,360 font ',9'\nset output '$png'\nset grid\n$script"
    if {[catch {exec gnuplot $gp 2>@1} err]} { ::soslice::fail "comparison plot $name: gnuplot: $err" }
    return "plots/$name.png"
}

proc ::soslice::compare::plots {} {
    variable topos
    if {[auto_execok gnuplot] eq ""} { ::soslice::fail "gnuplot is not on PATH (run the README set-up command)" }
    set made {}
    set dat [::soslice::build_dir compare]
    # offset histograms (schematic Monte Carlo, all corners of the grid)
    set plots {}
    foreach {t blk title} $topos {
        set vals {}
        dict for {c l} [bycorner $blk sch offset] { lappend vals {*}$l }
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
                set d [bycorner $blk $lvl $res]
                if {![dict size $d]} continue
                set txt ""
                set i 0
                foreach c [lsort [dict keys $d]] {
                    if {$c ni $corners} { lappend corners $c }
                    set mx [tcl::mathfunc::max {*}[lmap v [dict get $d $c] {expr {abs($v)}}]]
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

proc ::soslice::compare::write {rows grid} {
    variable topos
    variable paper
    set ids {}
    dict for {id r} $rows { if {[dict get $r scope] in {comparator both}} { lappend ids $id } }
    set t "# Comparator topologies compared\n\n"
    append t "_Generated by `tclsh flow/soslice.tcl compare` from the flow's results ($grid grid); do not edit._\n\n"
    append t "Each cell: worst value over the $grid grid (margin to the nearest limit, positive = inside).\n"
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
        append t "| $id | [dict get $r min]..[dict get $r max] [dict get $r unit] | [dict get $r client] | $p |"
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
    append t "\n## The slice with each topology\n\n| row | limit | client | paper |"
    set sl [dict create]
    foreach {tp blk title} $topos {
        dict set sl $tp [worst slice sch $grid slice_topo_$tp]
        append t " slice $tp sch |"
    }
    set slpex [worst slice pex $grid]
    set slsch [worst slice sch $grid]
    append t " laid-out slice sch | laid-out slice pex |\n|---|---|---|---|---|---|---|---|---|\n"
    foreach id $sids {
        set r [dict get $rows $id]
        set p [expr {[dict exists $paper $id] ? "[lindex [dict get $paper $id] 0] [lindex [dict get $paper $id] 1]" : "-"}]
        append t "| $id | [dict get $r min]..[dict get $r max] [dict get $r unit] | [dict get $r client] | $p |"
        foreach {tp blk title} $topos { append t " [cell [dict get $sl $tp] $id] |" }
        append t " [cell $slsch $id] | [cell $slpex $id] |\n"
    }
    append t "\n(`slice X sch`: `make compare` runs the slice's schematic check with topology X into\n"
    append t "build/scratch/slice_topo_X; `not run` = that run is missing.)\n"

    # area
    append t "\n## Area\n\n| topology | area (um2) | picture |\n|---|---|---|\n"
    foreach {tp blk title} $topos {
        set a [area $blk]
        set pic [expr {[file exists [file join $::soslice::root blocks $blk layout.png]] ? "!\[$blk\](../blocks/$blk/layout.png)" : "-"}]
        append t "| $title | [expr {$a eq "" ? "no layout" : [format %.0f $a]}] | $pic |\n"
    }

    # plots
    append t "\n## Plots\n\n"
    foreach pl [plots] { lassign $pl title png; append t "$title\n\n!\[$title\]($png)\n\n" }

    # recommendation, computed
    append t "## Recommendation\n\n"
    set cand {}
    foreach {tp blk title} $topos {
        set ws [dict get $w $tp sch]; set wp [dict get $w $tp pex]
        if {$ws eq "" || $wp eq ""} {
            lappend cand [list $tp $blk $title 0 99 99 -1e9 "" [area $blk] "not run at both levels"]
            continue
        }
        lassign [score $ws $ids $rows] np1 nf1 nu1 r1 rr1
        lassign [score $wp $ids $rows] np2 nf2 nu2 r2 rr2
        set rel [expr {min($r1, $r2)}]
        set rr [expr {$r1 <= $r2 ? "$rr1 (sch)" : "$rr2 (pex)"}]
        lappend cand [list $tp $blk $title [expr {$np1 + $np2}] [expr {$nf1 + $nf2}] [expr {$nu1 + $nu2}] $rel $rr [area $blk] ""]
    }
    # rank: fewest failures + unmeasured, then largest smallest relative margin, then smaller area
    set ranked [lsort -command {apply {{x y} {
        set fx [expr {[lindex $x 4] + [lindex $x 5]}]; set fy [expr {[lindex $y 4] + [lindex $y 5]}]
        if {$fx != $fy} { return [expr {$fx < $fy ? -1 : 1}] }
        if {[lindex $x 6] != [lindex $y 6]} { return [expr {[lindex $x 6] > [lindex $y 6] ? -1 : 1}] }
        set ax [lindex $x 8]; set ay [lindex $y 8]
        if {$ax eq "" || $ay eq ""} { return 0 }
        return [expr {$ax < $ay ? -1 : 1}]
    }}} $cand]
    append t "Ranking rule (fixed before the results): fewest failing or unmeasured rows over both levels;\n"
    append t "then the largest smallest margin relative to the limit span (the row closest to failing);\n"
    append t "then the smaller area.\n\n| rank | topology | rows passed | failed | unmeasured | closest row | its relative margin | area um2 |\n|---|---|---|---|---|---|---|---|\n"
    set k 0
    foreach c $ranked {
        lassign $c tp blk title np nf nu rel rr a note
        incr k
        append t "| $k | $title | $np | $nf | $nu | [expr {$rr eq "" ? $note : $rr}] | [expr {$rel < -1e8 ? "-" : [format %.2f $rel]}] | [expr {$a eq "" ? "-" : [format %.0f $a]}] |\n"
    }
    set win [lindex $ranked 0]
    lassign $win wtp wblk wtitle
    append t "\n**Recommended: topology [string toupper $wtp]** ($wtitle).\n\n"
    foreach c [lrange $ranked 1 end] {
        lassign $c tp blk title np nf nu rel rr a note
        append t "- To win, [string toupper $tp] would need: "
        set need {}
        if {$note ne ""} { lappend need $note }
        foreach lvl {sch pex} {
            set wl [dict get $w $tp $lvl]
            foreach id $ids {
                if {$wl eq "" || ![dict exists $wl $id]} continue
                lassign [dict get $wl $id] - cond v verdict margin
                if {$verdict ne "PASS"} { lappend need "$id at $lvl to pass (now $verdict, [format %.4g $v] [dict get $rows $id unit] at $cond)" }
            }
        }
        if {![llength $need]} {
            lassign $win - - - - - - wrel wrr wa
            if {$rel < $wrel} { lappend need [format "its closest row %s to gain margin (relative %.2f against %.2f for %s)" $rr $rel $wrel [string toupper $wtp]] }
            if {$a ne "" && $wa ne "" && $a > $wa} { lappend need [format "%.0f um2 less area (%.0f against %.0f um2)" [expr {$a - $wa}] $a $wa] }
        }
        append t "[join $need {; }].\n"
    }
    set lo [file join $::soslice::root blocks slice layout.tcl]
    append t "\nThe slice laid out whole (`blocks/slice`, cell `slice`) uses topology A; "
    if {$wtp eq "a"} {
        append t "this ranking confirms it.\n"
    } else {
        append t "**this ranking prefers [string toupper $wtp]: the slice layout should be redone with it.**\n"
    }
    set out [file join $::soslice::root reports comparison.md]
    ::soslice::writefile $out $t
    return $out
}
