# datasheet.tcl -- waveform plots (gnuplot) and the block datasheet, both from the flow's results.
namespace eval ::soslice::datasheet {}

# Plots declared in block.tcl with 'plot NAME -bench B ?-when {..}? -signals {names} -title T':
# drawn from the bench's wrdata file at tt/27 C/3.3 V (schematic level) into build/<block>/plots/
# (the committed blocks/<block>/plots/ are compared with them, or written, by the datasheet: view).
# -kind wave (default): the signals against time (ns); eye (or -eye 1): the first signal folded over
# two bit times; sweep: the signals against the wrdata file's own x column as it is (a DC sweep's
# variable, e.g. the temperature; -xlabel names it); histogram: the values of one result of the run
# (-result R, -unit U, -bins N: a Monte Carlo bench's samples, from the flow's results, not a file);
# bode: an ac analysis's gain (dB) and phase (deg), the two -signals, on a log frequency axis.
proc ::soslice::datasheet::plots {decl runs} {
    set made {}
    if {![dict exists $decl plots]} { return $made }
    if {[auto_execok gnuplot] eq ""} { ::soslice::fail "gnuplot is not on PATH (run the README set-up command)" }
    foreach p [dict get $decl plots] {
        set run ""
        foreach r $runs {
            if {[dict get $r bench] ne [dict get $p bench]} continue
            if {[dict get $r corner] ne "tt" || [dict get $r temp] != 27 || [dict get $r vdd] != 3.3} continue
            if {![::soslice::check::matches $r [dict get $p when]]} continue
            set run $r
            break
        }
        set kind [expr {[dict get $p eye] ? "eye" : [dict get $p kind]}]
        if {$run eq "" || ($kind ne "histogram" && ![file exists [dict get $run data]])} {
            ::soslice::fail "plot [dict get $p name]: no waveform of bench [dict get $p bench] at tt/27/3.3 (the bench must 'wrdata @WRDATA@ ...')"
        }
        set png [file join [::soslice::build_dir [dict get $decl block]] plots [dict get $p name].png]
        file mkdir [file dirname $png]
        set cols {}
        set xr ""
        set style ""
        if {$kind eq "histogram"} {
            lassign [histogram $p $run] hist title
            set cols [list "'$hist' using 1:2 with boxes fill solid 0.5 lc rgb '#4060a0' notitle"]
            set xl "[dict get $p result] ([dict get $p unit])"
            set style "set boxwidth 0.9 relative\nset yrange \[0:*\]\n"
        } elseif {$kind eq "sweep"} {
            set i 1
            foreach s [dict get $p signals] {
                lappend cols "'[dict get $run data]' using $i:[expr {$i+1}] with linespoints lw 1.5 pt 7 ps 0.5 title '$s'"
                incr i 2
            }
            set title "[dict get $p title] (tt, 3.3 V)"
            set xl [dict get $p xlabel]
        } elseif {$kind eq "bode"} {
            # a Bode plot: the wrdata file of an ac analysis (x column: the frequency), the first signal
            # the gain in dB on the left axis, the second the phase in degrees on the right axis, on a
            # logarithmic frequency axis; a dashed line marks 0 dB (the unity-gain crossing)
            lassign [dict get $p signals] sg sp
            set cols [list "'[dict get $run data]' using 1:2 axes x1y1 with lines lw 1.5 title '$sg (dB, left)'" \
                          "'[dict get $run data]' using 3:4 axes x1y2 with lines lw 1.5 title '$sp (deg, right)'"]
            set title "[dict get $p title] (tt, 27 C, 3.3 V)"
            set xl "frequency (Hz)"
            set style "set logscale x\nset format x '%.0e'\nset ytics nomirror\nset y2tics\nset y2label 'deg'\nset arrow from graph 0, first 0 to graph 1, first 0 nohead dt 2\n"
        } elseif {$kind eq "eye"} {
            # eye diagram: the first signal folded over two bit times (the bench's RATE in Mbit/s,
            # or its TBIT in seconds), and, when a second signal is given, only while it is low
            # (the slice's Ridle: inside data segments; the transmitter's TxEN: while sending)
            set vars [dict get $run vars]
            if {[dict exists $vars RATE]} {
                set tb2 [format %.6g [expr {2e3 / [::soslice::bus::num [dict get $vars RATE]]}]]
                set rate "[dict get $vars RATE] Mbit/s"
            } elseif {[dict exists $vars TBIT]} {
                set tb2 [format %.6g [expr {2e9 * [::soslice::bus::num [dict get $vars TBIT]]}]]
                set rate "[format %.4g [expr {2e3 / double($tb2)}]] Mbit/s"
            } else {
                ::soslice::fail "plot [dict get $p name]: an eye needs the bench variable RATE (Mbit/s) or TBIT (s)"
            }
            set th [expr {[dict get $run vdd] / 2.0}]
            set y [expr {[llength [dict get $p signals]] > 1 ? "(\$4 < $th ? \$2 : NaN)" : "2"}]
            lappend cols "'[dict get $run data]' using (\$1*1e9 - floor(\$1*1e9/$tb2)*$tb2):$y with dots lw 2 title '[lindex [dict get $p signals] 0]'"
            set title "[dict get $p title] (tt, 27 C, 3.3 V, $rate)"
            set xl "time modulo 2 bit times (ns)"
            set xr "set xrange \[0:$tb2\]\n"
        } else {
            set i 1
            foreach s [dict get $p signals] {
                lappend cols "'[dict get $run data]' using (\$$i*1e9):[expr {$i+1}] with lines lw 1.5 title '$s'"
                incr i 2
            }
            set title "[dict get $p title] (tt, 27 C, 3.3 V)"
            set xl "time (ns)"
        }
        set g "set term pngcairo noenhanced size 640,360 font ',9'\nset output '$png'\nset grid\n"
        append g "set title '$title'\nset xlabel '$xl'\nset ylabel '[dict get $p ylabel]'\n$xr$style"
        append g "set key outside right\nplot [join $cols {, }]\n"
        set gp [file join [file dirname [dict get $run deck]] [dict get $p name].gp]
        ::soslice::writefile $gp $g
        if {[catch {exec {*}[::soslice::gnuplot_cmd] $gp 2>@1} err]} { ::soslice::fail "plot [dict get $p name]: gnuplot: $err" }
        lappend made $png
    }
    return $made
}

# A histogram plot's data: the values of result R of the run (SI) in the plot's unit, counted in
# BINS equal bins from the least to the largest value, written beside the run's deck as
# <name>.hist ("centre count" per line). Returns {file title}: the title gives N, the mean and sigma.
proc ::soslice::datasheet::histogram {p run} {
    set res [dict get $p result]
    if {![dict exists $run results $res] || [llength [dict get $run results $res]] < 2} {
        ::soslice::fail "plot [dict get $p name]: bench [dict get $p bench] has no samples of '$res' at tt/27/3.3 (run its check first)"
    }
    set f [::soslice::spec::factor [dict get $p unit]]
    set vs [lmap v [dict get $run results $res] { expr {$v * $f} }]
    set n [llength $vs]
    set lo [tcl::mathfunc::min {*}$vs]
    set hi [tcl::mathfunc::max {*}$vs]
    set nb [dict get $p bins]
    set w [expr {$hi > $lo ? ($hi - $lo) / double($nb) : 1.0}]
    set counts [lrepeat $nb 0]
    foreach v $vs {
        set b [expr {min($nb - 1, int(($v - $lo) / $w))}]
        lset counts $b [expr {[lindex $counts $b] + 1}]
    }
    set t ""
    for {set b 0} {$b < $nb} {incr b} { append t [format "%.6g %d\n" [expr {$lo + ($b + 0.5) * $w}] [lindex $counts $b]] }
    set hist [file join [file dirname [dict get $run deck]] [dict get $p name].hist]
    ::soslice::writefile $hist $t
    set mean [::soslice::check::stat mean $vs]
    set sigma [expr {[::soslice::check::stat sigma3 $vs] / 3.0}]
    set u [dict get $p unit]
    return [list $hist [format "%s (tt, 27 C, 3.3 V): %d samples, mean %.5g %s, sigma %.3g %s" [dict get $p title] $n $mean $u $sigma $u]]
}

proc ::soslice::datasheet::header {netlist block} {
    set lines {}
    set pins {}
    set t [::soslice::readfile $netlist]
    foreach line [split $t \n] {
        if {[regexp -nocase "^\\s*\\.subckt\\s+$block\\s+(.*)$" $line -> p]} {
            set pins [lsearch -all -inline -not -regexp $p {=}]
            break
        }
        if {[regexp {^\*\s?(.*)$} $line -> c]} { lappend lines $c }
    }
    return [list [join $lines \n] $pins]
}

# Per row, from a check table (build/<block>/<level>/check-<grid>.tsv): the extremes of the measured
# figures and their conditions (of equal figures, the condition first in the grid's order), and the least margin: dict id -> {lo locond hi hicond margin verdict
# nunmeasured}.
proc ::soslice::datasheet::extremes {path rows {grid short}} {
    set points [expr {[catch {::soslice::block::grid $grid} g] ? {} : $g}]
    set out [dict create]
    if {![file readable $path]} { return $out }
    foreach line [split [::soslice::readfile $path] \n] {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lassign [split $line \t] id lvl cond v unit verdict margin min max note
        if {![dict exists $out $id]} { dict set out $id [list "" "" "" "" "" PASS 0 "" ""] }
        lassign [dict get $out $id] lo lc hi hc m vd nu ln hn
        if {$verdict eq "UNMEASURED"} { incr nu; set vd UNMEASURED }
        if {$verdict in {PASS FAIL} && [string is double -strict $v]} {
            lassign [::soslice::spec::judge [dict get $rows $id] $v] ver mg
            # a tie goes to the condition first in the grid's order (tt first), then in sort order: the
            # view must not depend on the order the runs finished in (issue 33)
            if {$lo eq "" || $v < $lo || ($v == $lo && [before $cond $lc $points])} { set lo $v; set lc $cond; set ln $note }
            if {$hi eq "" || $v > $hi || ($v == $hi && [before $cond $hc $points])} { set hi $v; set hc $cond; set hn $note }
            if {$m eq "" || $mg < $m} { set m $mg }
            if {$ver eq "FAIL" && $vd ne "UNMEASURED"} { set vd FAIL }
        }
        dict set out $id [list $lo $lc $hi $hc $m $vd $nu $ln $hn]
    }
    return $out
}

# Condition A ('corner/TC/VV...', as the check writes it) comes before B: by its point's place in
# POINTS (the grid's {corner temp vdd} list), then as text.
proc ::soslice::datasheet::before {a b points} {
    set ra [llength $points]; set rb $ra
    foreach c {a b} {
        if {[regexp {^([^/ ]+)/(-?[0-9.]+)C/([0-9.]+)V} [set $c] -> k t v]} {
            set i 0
            foreach p $points {
                if {[lindex $p 0] eq $k && [lindex $p 1] == $t && [lindex $p 2] == $v} { set r$c $i; break }
                incr i
            }
        }
    }
    if {$ra != $rb} { return [expr {$ra < $rb}] }
    return [expr {[string compare $a $b] < 0}]
}

# The datasheet's cell of a row: the extreme on the side of its limit (the max of a max-limited row,
# the min of a min-limited row, both of a window), its condition, and the least margin.
proc ::soslice::datasheet::xcell {x row} {
    set id [dict get $row id]
    set unit [dict get $row unit]
    if {![dict exists $x $id]} { return [list "-" "-" "-"] }
    lassign [dict get $x $id] lo lc hi hc m vd nu ln hn
    if {$lo eq ""} { return [list "unmeasured" "-" "UNMEASURED"] }
    set f {{v} { format %.4g $v }}
    if {[dict get $row min] ne "-" && [dict get $row max] ne "-"} {
        set val "[apply $f $lo] .. [apply $f $hi] $unit"
        set at [expr {$lc eq $hc ? $lc : "min $lc; max $hc"}]
    } elseif {[dict get $row max] ne "-"} {
        set val "[apply $f $hi] $unit"; set at $hc
        # a 3-sigma from samples carries its uncertainty (check.tcl sigma3_ci)
        if {$hn ne ""} { append val " ($hn)" }
    } else {
        set val "[apply $f $lo] $unit"; set at $lc
        if {$ln ne ""} { append val " ($ln)" }
    }
    return [list $val $at "[format %.3g $m] ($vd[expr {$nu ? ", $nu unmeasured" : ""}])"]
}

proc ::soslice::datasheet::cell {w id unit} {
    if {![dict exists $w $id]} { return [list "-" "-" "-"] }
    lassign [dict get $w $id] id cond v verdict margin note
    if {$verdict eq "UNMEASURED"} { return [list "unmeasured" $cond "UNMEASURED"] }
    return [list "[format %.4g $v] $unit[expr {$note ne "" ? " ($note)" : ""}]" $cond "[format %.3g $margin] ($verdict)"]
}

# The range of a result over the grid: PAIRS a list of {value condition}; returns {least greatest
# condition-of-the-greatest} (the datasheet's 'min .. max' and 'at max' of a result with no table row).
proc ::soslice::datasheet::range {pairs} {
    set l [lsort -real -index 0 $pairs]
    return [list [lindex $l 0 0] [lindex $l end 0] [lindex $l end 1]]
}

# Results with no table row (declared with 'report' in block.tcl): range over the grid per value of
# the bench's free variables, at both levels, read from build/<block>/<level>/results-<grid>.tsv.
proc ::soslice::datasheet::reports {decl grid} {
    if {![dict exists $decl reports]} { return "" }
    set block [dict get $decl block]
    set t "\n## Measured without a table row\n\n"
    append t "Range over the $grid grid (min .. max, and the condition of the max), from the flow's results.\n\n"
    append t "| result | what | condition | schematic | at max | extracted | at max |\n|---|---|---|---|---|---|---|\n"
    foreach rp [dict get $decl reports] {
        set bv [dict get $decl benches [dict get $rp bench]]
        set f [::soslice::spec::factor [dict get $rp unit]]
        set u [dict get $rp unit]
        # per level: dict {free-var condition} -> list of {value corner-condition}
        set per {}
        foreach lvl {sch pex} {
            set d [dict create]
            foreach r [::soslice::sim::load [file join [::soslice::build_dir $block $lvl] results-$grid.tsv]] {
                if {[dict get $r bench] ne [dict get $rp bench] || [dict get $r result] ne [dict get $rp result]} continue
                set key {}
                dict for {k v} [dict get $r vars] {
                    if {[dict exists $bv vars $k] && [llength [dict get $bv vars $k]] > 1} { lappend key "$k=[file tail $v]" }
                }
                foreach v [dict get $r values] {
                    dict lappend d [join $key " "] [list [expr {$v * $f}] "[dict get $r corner]/[dict get $r temp]C/[dict get $r vdd]V"]
                }
            }
            dict set per $lvl $d
        }
        set keys [lsort -unique [concat [dict keys [dict get $per sch]] [dict keys [dict get $per pex]]]]
        if {![llength $keys]} { ::soslice::fail "report [dict get $rp name]: bench [dict get $rp bench] printed no '[dict get $rp result]' (run make check-$block first)" }
        foreach key $keys {
            set cells {}
            foreach lvl {sch pex} {
                if {![dict exists $per $lvl $key]} { lappend cells "not run" "-"; continue }
                lassign [range [dict get $per $lvl $key]] lo hi at
                lappend cells "[format %.3g $lo] .. [format %.3g $hi] $u" $at
            }
            append t "| [dict get $rp name] | [dict get $rp what] | [expr {$key eq {} ? {-} : $key}] | [join $cells { | }] |\n"
        }
    }
    return $t
}

# The corners the figures below were measured at (spec/conditions.tsv), and what the Monte Carlo
# holds: the kit's mismatch of the FETs and, where the block (or a block it instantiates) has an
# xhigh_po resistor, the resistor's own mismatch coefficient read from the kit.
proc ::soslice::datasheet::conditions_text {decl} {
    set t "## Conditions\n\n"
    set sg [lmap p [::soslice::cond::get grid.short] { join $p / }]
    set pairs {}
    foreach p [::soslice::cond::get grid.short] { lappend pairs "[lindex $p 0] with ngspice([string map {nom {}} [::soslice::cond::rcstyle [lindex $p 0]]])" }
    append t "Short grid (CI, both levels): [join $sg {, }] (V); the extracted check takes each corner's RC-extraction style: [join $pairs {, }].\n"
    append t "Full grid (schematic, outside CI): [::soslice::cond::grid_text]. A corner `<fet>_rh` / `_rl` is the\n"
    append t "transistor corner with the kit's resistor and capacitor parameters high / low (docs/hand-analysis.md, section 10).\n"
    # the resistor mismatch: modelled by the kit? (its coefficient, from the kit's models_global.spice)
    # a resistor in the block's netlist, or the bias block (a Vgs/R on xhigh_po) in its Monte Carlo benches
    set hasres [regexp -nocase {res_xhigh_po} [::soslice::readfile [dict get $decl netlist]]]
    dict for {bn bd} [dict get $decl benches] {
        if {[dict get $bd mc] && [regexp {blocks/bias/bias\.spice} [::soslice::readfile [dict get $bd file]]]} { set hasres 1 }
    }
    set g [file join [::soslice::models::kit_dir] continuous models_global.spice]
    if {$hasres && [file readable $g] && [regexp {sw_mm_sky130_fd_pr__res_xhigh_po\s*=\s*([0-9.eE+-]+)} [::soslice::readfile $g] -> a]} {
        append t "Monte Carlo: the kit's mismatch of the FETs and of the xhigh_po resistors (sigma = [format %.3g [expr {$a * 100}]] % / sqrt(W L / um2),\n"
        append t "`sw_mm_sky130_fd_pr__res_xhigh_po` in the kit) together: the `_mm` sections switch both with MC_MM_SWITCH, so every\n"
        append t "Monte Carlo figure below holds the resistors' share (the bias current, the slice's level-shift ratio).\n\n"
    } else {
        append t "Monte Carlo: the kit's mismatch of the FETs (the `_mm` sections); the block has no resistor of its own.\n\n"
    }
    return $t
}

# The datasheet's text, from this run's results, written to OUT (default: build/<block>/view/datasheet.md;
# 'view' holds it against the committed one).
proc ::soslice::datasheet::write {decl rows grid {out ""}} {
    set block [dict get $decl block]
    set b [file join $::soslice::root build $block]
    lassign [header [dict get $decl netlist] $block] desc pins
    if {![file readable [file join $b sch check-$grid.tsv]]} { ::soslice::fail "no schematic check results for $block at grid $grid (run make check-$block first)" }
    set t "# $block datasheet\n\n_Generated by `tclsh flow/soslice.tcl datasheet $block` from the flow's results; do not edit._\n\n"
    # the delivered pin order is the block's declaration ('pins' in block.tcl, issue 32); a netlist whose
    # .subckt line differs is not described
    set declared [dict get $decl pins]
    if {![llength $declared]} { ::soslice::fail "blocks/$block/block.tcl declares no pins ('pins ...'): no datasheet" }
    if {$pins ne $declared} { ::soslice::fail "the .subckt $block line ($pins) is not the declared pin order ($declared): no datasheet" }
    append t "## Description\n\n```\n$desc\n```\n\n## Pins\n\n`[join $declared { }]` (the declared pin order, `pins` in `block.tcl`; the order of `.subckt $block`, held to it by LVS)\n\n"
    append t [conditions_text $decl]
    append t "## Specification: worst case over the $grid grid\n\n"
    append t "Limits from `spec/spec-table.tsv`; the client's figure beside ours. Worst = the extreme on the side of the\nlimit over all conditions: the highest figure of a row with a maximum, the lowest of a row with a minimum, both\nof a window (min .. max); margin = the least over all conditions. Extracted: the condition names the RC-extraction style.\n\n"
    append t "| row | parameter | limit | client | schematic worst | at | margin | extracted worst | at | margin |\n|---|---|---|---|---|---|---|---|---|---|\n"
    set ids [lsort -unique [lmap f [dict get $decl figures] {dict get $f row}]]
    set schx [extremes [file join $b sch check-$grid.tsv] $rows $grid]
    set pexx [extremes [file join $b pex check-$grid.tsv] $rows $grid]
    foreach id [dict keys $rows] {
        if {$id ni $ids} continue
        set r [dict get $rows $id]
        set u [dict get $r unit]
        lassign [xcell $schx $r] sv sc sm
        lassign [xcell $pexx $r] pv pc pm
        append t "| $id | [string map {| \\|} [dict get $r parameter]] | [dict get $r min]..[dict get $r max] $u | [string map {| \\|} [dict get $r client]] | $sv | $sc | $sm | $pv | $pc | $pm |\n"
    }
    set caps {}
    dict for {bn bd} [dict get $decl benches] {
        if {[dict exists $bd pexgrid] && [dict get $bd pexgrid] ne ""} {
            lappend caps "`$bn` [expr {[dict get $bd pexgrid] eq "none" ? "is not run" : "runs on the [dict get $bd pexgrid] grid only"}]"
        }
    }
    if {[llength $caps]} {
        append t "\nExtracted level: [join $caps {; }] (the reason is written beside the bench in `block.tcl`); the\nextracted worst of those rows covers only what was run.\n"
    }
    set missing {}
    dict for {id r} $rows {
        set scope [dict get $r scope]
        set mine [expr {[string match comp* $block] ? {comparator both} : {slice both}}]
        if {$scope in $mine && $id ni $ids} { lappend missing $id }
    }
    if {[llength $missing] && $block ne "sample_inv"} {
        append t "\nRows of this scope that the block does not measure yet: [join $missing {, }].\n"
    }
    # the full grid (run outside CI: make check-BLOCK GRID=full), when its results are there
    set ff [file join [dict get $decl dir] full-grid.txt]
    if {[file readable $ff] && $grid ne "full"} {
        set fl [split [::soslice::readfile $ff] \n]
        set fdate "?"; regexp {([0-9]{4}-[0-9]{2}-[0-9]{2})} [lindex $fl 0] -> fdate
        set fsum [lindex $fl 1]
        set full [join [lrange $fl 2 end] \n]
        append t "\n## Schematic, full grid: worst case\n\n"
        append t "[::soslice::cond::grid_of $ff]\n"
        # benches that the full run takes to a smaller grid (-fullgrid), with their points
        set fg {}
        dict for {bn bd} [dict get $decl benches] {
            if {[dict get $bd role] ne "" || [dict get $bd fullgrid] eq ""} continue
            lappend fg "`$bn` on the [dict get $bd fullgrid] grid ([llength [::soslice::block::grid [dict get $bd fullgrid]]] points)"
        }
        if {[llength $fg]} { append t "In the full run, [join $fg {; }] (the reason is beside the bench in `block.tcl`).\n" }
        append t "(`make check-$block GRID=full`, run outside CI on $fdate; kept in `full-grid.txt`).\n\n`$fsum`\n\n"
        append t "| row | limit | client | worst | at | margin |\n|---|---|---|---|---|---|\n"
        foreach id [dict keys $rows] {
            if {$id ni $ids} continue
            set r [dict get $rows $id]
            lassign [cell $full $id [dict get $r unit]] fv fc fm
            append t "| $id | [dict get $r min]..[dict get $r max] [dict get $r unit] | [string map {| \\|} [dict get $r client]] | $fv | $fc | $fm |\n"
        }
    }
    foreach lvl {sch pex} {
        # the full grid has its own section above (from full-grid.txt)
        foreach g [expr {[file readable $ff] ? {short} : {short full}}] {
            set f [file join $b $lvl check-$g.txt]
            if {[file readable $f]} {
                set last [lindex [split [string trim [::soslice::readfile $f]] \n] end]
                append t "\n- `$last`"
            }
        }
    }
    set rt [reports $decl $grid]
    if {$rt ne ""} { append t "\n" [string trimright $rt \n] }
    append t "\n\n## Layout sign-off\n\n"
    set so [file join $b signoff.txt]
    if {[file readable $so]} {
        # the stages' run times (TIME lines) vary from run to run: not a figure of the view
        set sol [lsearch -all -inline -not -regexp [split [::soslice::readfile $so] \n] {^TIME }]
        append t "```\n[string map [list $::soslice::root/ {}] [join $sol \n]]```\n"
    } else {
        append t "No layout sign-off results yet.\n"
    }
    if {[file exists [file join [dict get $decl dir] layout.png]]} {
        append t "\n!\[layout\](layout.png)\n"
    }
    # the plots the block declares (drawn by its schematic check; 'view' holds them against the committed ones)
    set pl [lsort [lmap p [expr {[dict exists $decl plots] ? [dict get $decl plots] : {}}] { dict get $p name }]]
    if {[llength $pl]} {
        append t "\n## Waveforms\n\n"
        foreach p $pl { append t [format "!\[%s\](plots/%s.png)\n\n" $p $p] }
    }
    if {$out eq ""} { set out [file join $b view datasheet.md] }
    ::soslice::writefile $out $t
    return $out
}

# The absolute resolution of each reported result of the datasheet (a 'report': no table row, so no
# limit to scale the comparison's tolerance by), by its name, in its unit: the absolute part of the
# tolerance of the cross-check whose first measurement is the report's bench and result (the least of
# them where several are). The committed-view comparison never holds a reported figure tighter than
# that (views.tcl). A figure of a table row is scaled by its limit instead.
proc ::soslice::datasheet::floors {decl} {
    set out [dict create]
    if {![dict exists $decl reports]} { return $out }
    foreach r [dict get $decl reports] {
        foreach xc [dict get $decl xchecks] {
            set ref [dict get $xc ref]
            if {[dict get $ref bench] ne [dict get $r bench] || ![dict exists $ref result] || [dict get $ref result] ne [dict get $r result]} continue
            if {[dict exists $ref expr] || [dict exists $ref stat]} continue
            # (spec::factor U: the number of U in one SI unit)
            set v [expr {abs([lindex [dict get $xc tol] 0]) * [::soslice::spec::factor [dict get $r unit]] / [::soslice::spec::factor [dict get $xc unit]]}]
            if {![dict exists $out [dict get $r name]] || $v < [dict get $out [dict get $r name]]} { dict set out [dict get $r name] $v }
        }
    }
    return $out
}

# The block's committed views made by the flow from this run's results: blocks/<block>/datasheet.md
# (made again into build/<block>/view/) and the plots its schematic check drew into build/<block>/plots/
# (blocks/<block>/plots/<name>.png). UPDATE 0: each is compared with the committed file (a difference
# fails, naming the file: flow/lib/views.tcl); UPDATE 1: the committed file is written where it differs.
# Returns {nfail lines}.
proc ::soslice::datasheet::view {decl rows grid update} {
    set block [dict get $decl block]
    set made [write $decl $rows $grid]
    set pairs [list [file join [dict get $decl dir] datasheet.md] $made]
    if {[dict exists $decl plots]} {
        foreach p [dict get $decl plots] {
            set n [dict get $p name].png
            lappend pairs [file join [dict get $decl dir] plots $n] [file join [::soslice::build_dir $block] plots $n]
        }
    }
    set lines {}
    set nfail 0
    foreach {com new} $pairs {
        # compared (not written) with every figure of both levels within the tolerance (views.tcl)
        lassign [::soslice::views::settle $com $new $update "" [floors $decl]] v line
        if {$v eq "FAIL"} { incr nfail }
        lappend lines $line
    }
    return [list $nfail $lines]
}
