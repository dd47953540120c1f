# lef.test -- can a router use our LEFs (issue 18)? Every committed LEF (blocks/*/*.lef) read by
# OpenROAD with the kit's technology LEF, each pin reached (flow/signoff/lefcheck.tcl), the result in
# build/tests/lef-access.txt (read by the unmet list: '^LEF-ACCESS: all pins reached'); the supply
# pins' current-density judge; and the gates of both just past their limits.
source [file join [file dirname [info script]] common.tcl]
source [file join $::repo flow signoff lefread.tcl]
if {![namespace exists ::soslice::em]} { source [file join $::repo flow lib em.tcl] }
set ::lefcheck [list [info nameofexecutable] [file join $::repo flow signoff lefcheck.tcl]]
proc lefcheck {lef cell name} {
    set d [tmpdir lef-$name]
    set rc [catch {exec {*}$::lefcheck $lef $cell $d 2>@1} out opts]
    if {$rc} { set rc [expr {[lindex [dict get $opts -errorcode] 0] eq "CHILDSTATUS" ? [lindex [dict get $opts -errorcode] 2] : 99}] }
    regsub {\n?child process exited abnormally$} $out {} out
    return [list $rc $out]
}

test lef-1 {every committed LEF: each pin at least its layer's minimum width and reached by OpenROAD's router} -body {
    set lines {}
    set bad {}
    foreach lef [lsort [glob [file join $::repo blocks * *.lef]]] {
        set cell [file rootname [file tail $lef]]
        lassign [timed "lef access: $cell" { lefcheck $lef $cell $cell }] rc out
        set v [lindex [regexp -all -inline -line {^LEFCHECK .*$} $out] end]
        if {$v eq ""} { set v "LEFCHECK $cell: FAIL (exit $rc: [string range $out 0 300])" }
        lappend lines $v
        if {$rc} { lappend bad $cell }
    }
    lappend lines [expr {[llength $bad] || ![llength $lines] ? "LEF-ACCESS: FAIL ([join $bad {, }])" : "LEF-ACCESS: all pins reached ([llength $lines] LEFs)"}]
    file mkdir [file join $::repo build tests]
    ::soslice::writefile [file join $::repo build tests lef-access.txt] "[join $lines \n]\n"
    puts [join $lines \n]
    set bad
} -result {}

# Gate: a metal3 pin one grid step (0.005 um) under the kit's minimum width fails, one at it passes.
test lef-2 {gate: a pin under its layer's minimum width fails the LEF check; at the minimum it passes} -body {
    lassign [lefcheck [file join $::repo tests cases lef pin_under_min.lef] lefcase under] rc1 out1
    lassign [lefcheck [file join $::repo tests cases lef pin_at_min.lef] lefcase atmin] rc2 out2
    set caught [expr {$rc1 == 1 && [regexp {a 0\.295 um on met3 < 0\.3} $out1] && $rc2 == 0}]
    gate_record lef-width $caught "0.295 um met3 pin: exit $rc1; 0.300 um: exit $rc2"
    list $rc1 [regexp {a 0\.295 um on met3 < 0\.3} $out1] $rc2 [regexp {LEFCHECK lefcase: PASS} $out2]
} -result {1 1 0 1}

# Gate: a pin in a hole of the metal1..metal4 obstructions (no way in) is not reached; the same pin
# with metal4 free above it is reached by a via3 from metal4.
test lef-3 {gate: a pin no router can reach fails the LEF check; the same pin open from above passes} -body {
    lassign [lefcheck [file join $::repo tests cases lef pin_enclosed.lef] lefcase enclosed] rc1 out1
    lassign [lefcheck [file join $::repo tests cases lef pin_open_above.lef] lefcase open] rc2 out2
    set c1 [regexp {a: no access point|a not routed} $out1]
    gate_record lef-access [expr {$rc1 == 1 && $c1 && $rc2 == 0}] "enclosed pin: exit $rc1; open above: exit $rc2"
    list $rc1 $c1 $rc2 [regexp {ROUTE a: routed} $out2]
} -result {1 1 0 1}

# Gate: the supply pins' current density (flow/lib/em.tcl): the case's vdd pin is 0.6 um of metal2,
# 2.8 mA/um at Tj = 90 C in the kit's technology LEF: 1.68 mA. 1 % more fails, 1 % less passes; the
# limit comes from the kit's file (a factor 2 in the width or the density would move it past both).
test lef-4 {gate: a supply current 1 % over the pin's current-density limit fails, 1 % under passes} -body {
    set pins [::lefread::pins [file join $::repo tests cases lef pin_at_min.lef] lefcase]
    set layers [::lefread::layers [::lefread::techlef]]
    set imax [expr {[dict get $layers met2 jdc] * 0.6 * 1e-3}]
    lassign [::soslice::em::judge $pins $layers [expr {1.01 * $imax}]] v1 l1
    lassign [::soslice::em::judge $pins $layers [expr {0.99 * $imax}]] v2 l2
    gate_record em-density [expr {$v1 eq "FAIL" && $v2 eq "PASS"}] "1.01 x limit: $v1; 0.99 x: $v2 ([lindex $l2 0])"
    list [format %.3f [expr {$imax * 1e3}]] $v1 $v2
} -result {1.680 FAIL PASS}

# A kit that is not on this machine is bad input (exit 2, one line), never a check without the rules.
test lef-5 {the LEF check with a kit that is not there exits 2 with one line} -body {
    set d [tmpdir lef-nokit]
    set rc [catch {exec env PDK=nokit {*}$::lefcheck [file join $::repo tests cases lef pin_at_min.lef] lefcase $d 2>@1} out opts]
    regsub {\n?child process exited abnormally$} $out {} out
    list [lindex [dict get $opts -errorcode] 2] [regexp {technology LEF} $out] [llength [split [string trim $out] \n]]
} -result {2 1 1}
