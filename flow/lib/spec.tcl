# spec.tcl -- read and validate the specification table (spec/spec-table.tsv).
namespace eval ::soslice::spec {
    variable columns {id parameter scope conditions min typ max unit client source revision}
    variable scopes {comparator slice both tx regulator bandgap transceiver}
    # unit -> factor from SI
    variable units {mV 1e3 V 1 ns 1e9 us 1e6 uA 1e6 mA 1e3 um2 1 bool 1 bits 1 dB 1 deg 1 ppm/C 1e6}
    # rows the client's brief (issue 2) requires; every one stays for good
    variable required {
        udata1 udata0 idle_window hysteresis t_idle_react_10 t_idle_react_40 t_act_react_10
        t_act_react_40 tpd_fall_10 tpd_rise_10 tpd_fall_40 tpd_rise_40 tpd_mismatch_10
        tpd_mismatch_40 offset_mean offset_3sigma idd_comp idd_slice area_comp area_slice
        cmr_low cmr_high lp_idle bit_errors
    }
    # the phase-2 rows (issue 20: transmitter, regulator, bandgap, transceiver); every one stays for good
    lappend required {*}{
        tx_ubus_data tx_ubus_idle tx_cm_idle tx_cm_step tx_tpd_fall_10 tx_tpd_rise_10 tx_tpd_fall_40
        tx_tpd_rise_40 tx_tpd_mismatch_10 tx_tpd_mismatch_40 tx_tfall tx_trise tx_tedge_diff
        tx_t_idle_active tx_t_active_idle tx_lp_level tx_lp_time tx_idd_data tx_idd_idle area_tx
        reg_vout reg_vout_3sigma reg_line reg_load reg_loop_gain reg_pm_light reg_pm_heavy reg_psrr_10k
        reg_psrr_1m reg_tstart reg_iq area_reg
        bg_vout bg_vout_3sigma bg_tc bg_line bg_startup bg_tstart bg_idd area_bg
        trx_bit_errors trx_tpd_fall_10 trx_tpd_rise_10 trx_tpd_fall_40 trx_tpd_rise_40
        trx_tpd_mismatch_10 trx_tpd_mismatch_40 trx_idd_data trx_idd_idle area_trx trx_tss_10
        trx_tss_40 trx_d0_hold_10 trx_d0_hold_40
    }
}

proc ::soslice::spec::default_path {} {
    return [file join $::soslice::root spec spec-table.tsv]
}

# Returns a dict id -> row dict. Any malformed row is an error naming file and line.
proc ::soslice::spec::load {{path ""}} {
    variable columns
    variable scopes
    variable units
    if {$path eq ""} { set path [default_path] }
    if {![file readable $path]} { ::soslice::fail "spec table $path not readable" }
    set rows [dict create]
    set header 0
    set n 0
    foreach line [split [::soslice::readfile $path] \n] {
        incr n
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        set f [split $line \t]
        set where "[file tail $path]:$n"
        if {!$header} {
            if {$f ne $columns} { ::soslice::fail "$where: header must be: [join $columns {<TAB>}]" }
            set header 1
            continue
        }
        if {[llength $f] != [llength $columns]} {
            ::soslice::fail "$where: expected [llength $columns] tab-separated fields, found [llength $f]"
        }
        set r [dict create]
        foreach c $columns v $f { dict set r $c [string trim $v] }
        set id [dict get $r id]
        if {![regexp {^[a-z][a-z0-9_]*$} $id]} { ::soslice::fail "$where: bad id '$id'" }
        if {[dict exists $rows $id]} { ::soslice::fail "$where: duplicate id '$id'" }
        if {[dict get $r scope] ni $scopes} {
            ::soslice::fail "$where: scope '[dict get $r scope]' not one of: $scopes"
        }
        if {![dict exists $units [dict get $r unit]]} {
            ::soslice::fail "$where: unit '[dict get $r unit]' unknown (known: [dict keys $units])"
        }
        foreach c {min typ max} {
            set v [dict get $r $c]
            if {$v ne "-" && ![string is double -strict $v]} {
                ::soslice::fail "$where: $c limit '$v' is not a number or '-'"
            }
        }
        if {[dict get $r min] eq "-" && [dict get $r max] eq "-"} {
            ::soslice::fail "$where: row '$id' has neither min nor max limit"
        }
        if {[dict get $r min] ne "-" && [dict get $r max] ne "-" && [dict get $r min] > [dict get $r max]} {
            ::soslice::fail "$where: row '$id' min > max"
        }
        foreach c {parameter conditions client source} {
            if {[dict get $r $c] in {"" -}} { ::soslice::fail "$where: row '$id' has an empty $c field" }
        }
        check_revision $where $id [dict get $r revision]
        dict set rows $id $r
    }
    if {!$header} { ::soslice::fail "[file tail $path]: no header line" }
    return $rows
}

# A revision field is '-' or exactly one 'rev1: <old> -> <new>: <reason>'.
proc ::soslice::spec::check_revision {where id rev} {
    if {$rev eq "-"} return
    if {[regexp -all {rev[0-9]+:} $rev] > 1} {
        ::soslice::fail "$where: row '$id' has more than one revision (the table is frozen after one)"
    }
    if {![regexp {^rev1:\s*(\S.*?)\s*->\s*(\S+(?:\s+\S+)?)\s*:\s*(.*)$} $rev -> old new reason]} {
        ::soslice::fail "$where: row '$id' revision must read 'rev1: <old> -> <new>: <reason>'"
    }
    if {[string length [string trim $reason]] < 10} {
        ::soslice::fail "$where: row '$id' revision has no reason"
    }
}

# Check the client's required rows are all present.
proc ::soslice::spec::check_required {rows} {
    variable required
    set missing {}
    foreach id $required { if {![dict exists $rows $id]} { lappend missing $id } }
    if {[llength $missing]} { ::soslice::fail "spec table misses required rows: [join $missing {, }]" }
    return 1
}

# Phase 2 (issue 20): every row of the scopes tx, regulator, bandgap, transceiver is team-set from a
# section of docs/hand-analysis.md named in its source ("docs/hand-analysis.md section N"); the section's
# heading "## N. ... (rows GLOB, ...)" covers the row's id; such a row is set once (no revision).
# Returns {number-of-phase-2-rows {problems}}.
proc ::soslice::spec::check_sources {rows {doc ""}} {
    if {$doc eq ""} { set doc [file join $::soslice::root docs hand-analysis.md] }
    set text [::soslice::readfile $doc]
    set bad {}
    set n 0
    dict for {id r} $rows {
        if {[dict get $r scope] ni {tx regulator bandgap transceiver}} continue
        incr n
        if {![regexp {docs/hand-analysis\.md section ([0-9]+)} [dict get $r source] -> sec]} { lappend bad "$id: its source names no section of docs/hand-analysis.md"; continue }
        if {![regexp -line "^## $sec\\. .*\\(rows (\[^)\]*)\\)" $text -> globs]} { lappend bad "$id: docs/hand-analysis.md has no section $sec"; continue }
        set hit 0
        foreach g [split $globs ,] { if {[string match [string trim $g] $id]} { set hit 1 } }
        if {!$hit} { lappend bad "$id: section $sec covers rows $globs" }
        if {[dict get $r revision] ne "-"} { lappend bad "$id: a phase-2 row is set once, never revised" }
    }
    return [list $n $bad]
}

proc ::soslice::spec::factor {unit} {
    variable units
    return [dict get $units $unit]
}

# Judge a value (already in the row's unit). Returns {PASS|FAIL margin}.
proc ::soslice::spec::judge {row value} {
    set lo [dict get $row min]
    set hi [dict get $row max]
    set m {}
    if {$lo ne "-"} { lappend m [expr {$value - $lo}] }
    if {$hi ne "-"} { lappend m [expr {$hi - $value}] }
    set margin [tcl::mathfunc::min {*}$m]
    return [list [expr {$margin >= 0 ? "PASS" : "FAIL"}] $margin]
}
