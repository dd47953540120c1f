#!/usr/bin/env tclsh
# compare.tcl -- the transceiver against the reference papers' transceivers (paper 001 Table 6),
# generated from the flow's results (issue 24): writes reports/transceiver-comparison.md.
#   tclsh blocks/transceiver/compare.tcl ?-grid short|full? ?-out FILE?
# Our figures: the worst case per row of each check (build/<block>/<level>/check-<grid>.worst, both
# levels) of the transceiver and of the blocks it is made of (the transmitter's |uBus| and delays,
# the receiver slice's delays), the layout area (build/transceiver/area.txt through area_trx), the
# supply range and rates of spec/conditions.tsv. The papers' figures: Table 6 of paper 001, read from
# ../shared/reference/001_*.txt (never retyped). A figure the flow has not produced is written as
# "not run" (and the report says which check to run).
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
foreach f {env cond spec} { source [file join $root flow lib $f.tcl] }

set grid short
set out [file join $root reports transceiver-comparison.md]
foreach {k v} $argv {
    switch -- $k {
        -grid { set grid $v }
        -out  { set out $v }
        default { puts stderr "usage: tclsh blocks/transceiver/compare.tcl ?-grid short|full? ?-out FILE?"; exit 2 }
    }
}

# ---- paper 001 Table 6 (the markdown table of the reference text, after its caption)
proc paper_table6 {root} {
    set files [glob -nocomplain [file join $root .. shared reference 001_*.txt]]
    if {![llength $files]} { ::soslice::fail "paper 001 not found in ../shared/reference" }
    set f [lindex $files 0]
    set lines [split [::soslice::readfile $f] \n]
    set start -1
    set i 0
    foreach l $lines {
        if {[string match "| Table 6*" [string trim $l]]} { set start $i }
        incr i
    }
    if {$start < 0} { ::soslice::fail "no Table 6 in [file tail $f]" }
    set hdr [lmap c [lrange [split [lindex $lines $start] |] 1 end-1] { string trim $c }]
    set rows {}
    foreach l [lrange $lines [expr {$start + 1}] end] {
        set l [string trim $l]
        if {![string match |* $l]} break
        set c [lmap x [lrange [split $l |] 1 end-1] { string trim $x }]
        if {[regexp {^-+$} [lindex $c 1]] || [lindex $c 1] eq ""} continue
        lappend rows [list [clean [lindex $c 1]] {*}[lmap x [lrange $c 2 end] { clean $x }]]
    }
    # the columns: the table's header names them (the first two cells are the caption and the label)
    return [list [file tail $f] [lmap x [lrange $hdr 2 end] { clean $x }] $rows]
}
# the reference text's LaTeX fragments as plain text
proc clean {s} {
    set s [string map {"$" "" "\\mu " "u" "\\mu" "u" "\\approx " "~" "pprox " "~" "\\ " " " "^2" "2" "\\text" "" "\\mathrm" "" "{" "" "}" ""} $s]
    return [string trim [regsub -all {\s+} $s " "]]
}

# ---- our figures: the worst entry of a row in a block's check at a level, or ""
proc worst {root block level grid row} {
    set p [file join [::soslice::build_dir $block $level] check-$grid.worst]
    if {![file readable $p]} { return "" }
    set w [::soslice::readfile $p]
    if {![dict exists $w $row]} { return "" }
    return [dict get $w $row]
}
proc fig {root block level grid row {scale 1.0} {unit ""}} {
    set e [worst $root $block $level $grid $row]
    if {$e eq ""} { return "not run" }
    lassign $e id cond v verdict
    if {![string is double -strict $v]} { return "$verdict" }
    set r [dict get [::soslice::spec::load] $row]
    if {$unit eq ""} { set unit [dict get $r unit] }
    return "[format %.4g [expr {$v * $scale}]] $unit ($cond, $verdict)"
}
# a row's best and worst over every condition of the check's table (.tsv): "lo .. hi unit"
proc span {root block level grid row {scale 1.0} {unit ""}} {
    set p [file join [::soslice::build_dir $block $level] check-$grid.tsv]
    if {![file readable $p]} { return "not run" }
    set vs {}
    foreach l [split [::soslice::readfile $p] \n] {
        set c [split $l \t]
        if {[lindex $c 0] ne $row || ![string is double -strict [lindex $c 3]]} continue
        lappend vs [expr {[lindex $c 3] * $scale}]
        set u [lindex $c 4]
    }
    if {![llength $vs]} { return "not run" }
    if {$unit eq ""} { set unit $u }
    set lo [tcl::mathfunc::min {*}$vs]; set hi [tcl::mathfunc::max {*}$vs]
    return [expr {$lo == $hi ? "[format %.4g $lo] $unit" : "[format %.4g $lo] .. [format %.4g $hi] $unit"}]
}

# a row's power over the check's conditions: its supply current (mA) times the supply of each
# condition, least .. greatest: "lo .. hi mW", or "not run"
proc power {root block level grid row} {
    set p [file join [::soslice::build_dir $block $level] check-$grid.tsv]
    set ps {}
    if {[file readable $p]} {
        foreach l [split [::soslice::readfile $p] \n] {
            set c [split $l \t]
            if {[lindex $c 0] ne $row || ![string is double -strict [lindex $c 3]]} continue
            regexp {/([0-9.]+)V} [lindex $c 2] -> vv
            lappend ps [expr {[lindex $c 3] * $vv}]
        }
    }
    return [expr {[llength $ps] ? "[format %.4g [tcl::mathfunc::min {*}$ps]] .. [format %.4g [tcl::mathfunc::max {*}$ps]] mW" : "not run"}]
}
# the supply: the typical point's, and the grid's lowest .. highest (spec/conditions.tsv, whatever
# order it lists them in)
proc supply_text {} {
    return "[lindex [::soslice::cond::get grid.typ] 0 2] V ([::soslice::cond::least vdds] .. [::soslice::cond::greatest vdds] V)"
}

lassign [paper_table6 $root] pfile pcols prows
set rates [::soslice::cond::get tx.rate]
set t "# The transceiver against the reference transceivers (paper 001 Table 6)\n\n"
append t "Generated by `tclsh blocks/transceiver/compare.tcl -grid $grid` from the flow's results "
append t "(build/<block>/<level>/check-$grid.tsv of the transceiver, the transmitter and the receiver slice; "
append t "the layout area) and from Table 6 of `$pfile` as read from the reference text. "
append t "Ours: the span over the $grid grid (schematic / extracted) of each figure. Paper 001's Tx/Rx delays exclude "
append t "the logic delay in the bus driver; our transceiver's TxD -> Rdata delay is the whole path (trx_tpd_*). "
append t "Table 6's loads: (*) 40 ohm || 100 pF, (**) 45 ohm || 100 pF.\n\n"
# our figure per Table 6 label (matched by a pattern on the label)
# our figure per Table 6 label (matched by a pattern on the label): {text STRING} or {fig BLOCK ROW SCALE UNIT}
set ours [list \
    {Year}                           [list text -] \
    {Technology}                     [list text "SKY130 (130 nm), 3.3 V g5v0d10v5 devices"] \
    {*uBus while sending*}           [list fig tx tx_ubus_data 1.0 mV] \
    {*uBus while Idle*}              [list fig tx tx_ubus_idle 1.0 mV] \
    {*Transmitter delay negative*}   [list fig tx tx_tpd_fall_10 1.0 ns] \
    {*uBus positive edge*}           [list fig tx tx_tpd_rise_10 1.0 ns] \
    {*Transmitter delay mismatch*}   [list fig tx tx_tpd_mismatch_10 1.0 ns] \
    {*Receiver delay, negative*}     [list fig slice tpd_fall_10 1.0 ns] \
    {*Receiver delay, positive*}     [list fig slice tpd_rise_10 1.0 ns] \
    {*Receiver delay mismatch*}      [list fig slice tpd_mismatch_10 1.0 ns] \
    {Supply voltage}                 [list text [supply_text]] \
    {Power dissipation}              [list fig transceiver trx_idd_data VDD mW] \
    {Area}                           [list fig transceiver area_trx 1e-6 mm2] \
    {Throughput}                     [list text "[join $rates { and }] Mbps"]]
append t "| Table 6 row | ours, schematic | ours, extracted | [join $pcols { | }] |\n"
append t "|---|---|---|[string repeat ---| [llength $pcols]]\n"
foreach r $prows {
    set label [lindex $r 0]
    set sch "-"; set pex "-"
    foreach {pat v} $ours {
        if {![string match $pat $label]} continue
        if {[lindex $v 0] eq "fig"} {
            lassign $v - b row sc u
            if {$sc eq "VDD"} {
                # power: the supply current while sending times the supply of each condition
                foreach lvl {sch pex} { set $lvl [power $root $b $lvl $grid $row] }
            } else {
                set sch [span $root $b sch $grid $row $sc $u]
                set pex [span $root $b pex $grid $row $sc $u]
            }
        } else {
            set sch [lindex $v 1]; set pex $sch
        }
        break
    }
    append t "| $label | $sch | $pex | [join [lrange $r 1 end] { | }] |\n"
}
# the whole path and the rows Table 6 has no line for
append t "\nRows of ours that Table 6 has no line for (the whole node, TxD -> bus -> Rdata):\n\n"
append t "| row | schematic | extracted |\n|---|---|---|\n"
foreach row {trx_tpd_rise_10 trx_tpd_fall_10 trx_tpd_rise_40 trx_tpd_fall_40 trx_tpd_mismatch_10 trx_tpd_mismatch_40 trx_idd_data trx_idd_idle trx_tss_10 trx_tss_40 trx_d0_hold_10 trx_d0_hold_40 trx_bit_errors area_trx} {
    append t "| $row | [span $root transceiver sch $grid $row] | [span $root transceiver pex $grid $row] |\n"
}
set missing {}
foreach b {transceiver tx slice} { foreach lvl {sch pex} {
    if {![file readable [file join [::soslice::build_dir $b $lvl] check-$grid.tsv]]} { lappend missing "tclsh flow/soslice.tcl check $b -grid $grid -level $lvl" }
} }
if {[llength $missing]} { append t "\n\"not run\": no results yet; run [join $missing {; }].\n" }
file mkdir [file dirname $out]
::soslice::writefile $out $t
puts "wrote $out"
