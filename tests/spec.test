# spec.test -- the specification table: present, complete, well-formed, frozen.
source [file join [file dirname [info script]] common.tcl]

test spec-1 {the committed table loads and holds every required row} -body {
    set rows [::soslice::spec::load]
    ::soslice::spec::check_required $rows
} -result 1

test spec-2 {every row prints a client figure and a source} -body {
    set bad {}
    dict for {id r} [::soslice::spec::load] {
        if {[dict get $r client] in {"" -} || [dict get $r source] in {"" -}} { lappend bad $id }
    }
    set bad
} -result {}

proc table_with {edit} {
    set d [tmpdir spec]
    set t [::soslice::readfile [file join $::repo spec spec-table.tsv]]
    set t [{*}$edit $t]
    ::soslice::writefile $d/t.tsv $t
    return $d/t.tsv
}

test spec-3 {a missing required row is an error} -body {
    set p [table_with {apply {{t} {regsub -line {^hysteresis\t.*$} $t {}}}}]
    failmsg { ::soslice::spec::check_required [::soslice::spec::load $p] }
} -result {spec table misses required rows: hysteresis}

test spec-4 {a limit with two revisions is an error} -body {
    set p [table_with {apply {{t} {regsub -line {(^hysteresis\t.*\t)-$} $t {\1rev1: 20 -> 25 mV: noise floor from hand analysis; rev2: 25 -> 30 mV: again}}}}]
    failmsg { ::soslice::spec::load $p }
} -match glob -result {*row 'hysteresis' has more than one revision*}

test spec-5 {a revision without a reason is an error} -body {
    set p [table_with {apply {{t} {regsub -line {(^hysteresis\t.*\t)-$} $t {\1rev1: 20 -> 25 mV: }}}}]
    failmsg { ::soslice::spec::load $p }
} -match glob -result {*row 'hysteresis' revision*}

test spec-6 {a malformed row (missing field) names file and line} -body {
    set p [table_with {apply {{t} {regsub -line {\tteam-set\t(team-set \(hand analysis\)\t-)$} $t {\t\1}}}}]
    failmsg { ::soslice::spec::load $p }
} -match regexp -result {t\.tsv:[0-9]+: expected 11 tab-separated fields, found [0-9]+}

test spec-7 {a limit that is not a number is an error} -body {
    set p [table_with {apply {{t} {regsub -line {^(hysteresis\t[^\t]*\t[^\t]*\t[^\t]*\t)20} $t {\1twenty}}}}]
    failmsg { ::soslice::spec::load $p }
} -match glob -result {*min limit 'twenty' is not a number*}

test spec-8 {the revised rows have exactly one reasoned revision} -body {
    set n 0
    dict for {id r} [::soslice::spec::load] { if {[dict get $r revision] ne "-"} { incr n } }
    expr {$n >= 1}
} -result 1

test spec-9 {judge: inside passes with margin, outside fails} -body {
    set r [dict get [::soslice::spec::load] udata1]
    list [::soslice::spec::judge $r 200] [::soslice::spec::judge $r 320]
} -result {{PASS 50} {FAIL -20}}

test spec-10 {the command line reports a malformed table with one line and exit 2} -body {
    set p [table_with {apply {{t} {string map {"\tmV\t+150..+300 mV" "\tmv\t+150..+300 mV"} $t}}}]
    lassign [flowrun spec -spec $p] rc out
    list $rc [llength [split [string trim $out] \n]] [string match "*unit 'mv' unknown*" $out]
} -result {2 1 1}

# Issue 20: every phase-2 row (scopes tx, regulator, bandgap, transceiver) is team-set from a section
# of docs/hand-analysis.md that its source names; the section exists and its heading covers the row
# (spec::check_sources); a row naming a section that is not there, or one its heading does not cover,
# or a revised phase-2 row, is found.
test spec-11 {every phase-2 row names a section of the hand analysis that exists and covers it} -body {
    ::soslice::spec::check_sources [::soslice::spec::load]
} -result {54 {}}

test spec-12 {a phase-2 row naming a missing section, one its section does not cover, or a revised one, is found} -body {
    set d [tmpdir spec12]
    set t [::soslice::readfile [file join $::repo spec spec-table.tsv]]
    regsub {(\ntx_lp_time\t[^\n]*)section 11} $t {\1section 19} t
    regsub {(\nreg_iq\t[^\n]*)section 12} $t {\1section 13} t
    regsub -line {^(bg_idd\t.*)\t-$} $t "\\1\trev1: 100 -> 150: the first layout drew more current" t
    ::soslice::writefile $d/t.tsv $t
    lindex [::soslice::spec::check_sources [::soslice::spec::load $d/t.tsv]] 1
} -result {{tx_lp_time: docs/hand-analysis.md has no section 19} {reg_iq: section 13 covers rows bg_*, area_bg} {bg_idd: a phase-2 row is set once, never revised}}
