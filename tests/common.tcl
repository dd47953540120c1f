# common.tcl -- shared set-up for the test files.
package require tcltest 2.5
namespace import -force ::tcltest::*
set ::repo [file dirname [file dirname [file normalize [info script]]]]
if {![namespace exists ::soslice::sim]} {
    foreach f {env models spec block sim check bus} { source [file join $::repo flow lib $f.tcl] }
}
set ::flow [list [info nameofexecutable] [file join $::repo flow soslice.tcl]]
# Run the flow's command line; returns {exitcode output}.
proc flowrun {args} {
    set rc [catch {exec {*}$::flow {*}$args 2>@1} out opts]
    if {$rc} {
        set ec [lindex [dict get $opts -errorcode] 0]
        regsub {\n?child process exited abnormally$} $out {} out
        if {$ec eq "CHILDSTATUS"} { return [list [lindex [dict get $opts -errorcode] 2] $out] }
        return [list 99 $out]
    }
    return [list 0 $out]
}
proc tmpdir {name} {
    set d [file join $::repo build tests $name]
    file delete -force $d
    file mkdir $d
    return $d
}
proc failmsg {script} {
    if {[catch {uplevel 1 $script} msg]} { return $msg }
    return "NO ERROR"
}
# Stage times for the table all.tcl prints at the end (issue 7: CI shows where its time goes).
if {![info exists ::stage_times]} { set ::stage_times {} }
proc timed {stage script} {
    set t0 [clock milliseconds]
    set rc [catch {uplevel 1 $script} res opts]
    lappend ::stage_times [list $stage [expr {([clock milliseconds] - $t0) / 1000.0}]]
    return -options $opts $res
}
# Gates (issue 15): each test that proves a gate with a case just past its limit records it here;
# all.tcl writes build/tests/gates.txt, ending 'GATES: all caught' only when every gate recorded was
# caught (and its case just inside passed) and every gate named in ::gates_expected was recorded.
if {![info exists ::gates]} { set ::gates {} }
proc gate_record {name caught {detail ""}} { lappend ::gates [list $name [expr {$caught ? "caught" : "MISSED"}] $detail] }
set ::gates_expected {
    drc-feol-comp_a drc-metal-comp_a lvs-property-comp_a lvs-short-comp_a lvs-open-comp_a lvs-swap-comp_a
    lvs-swap-slice pex-negcap-comp_a pex-cap-comp_a prbs-rdata prbs-ridle lp_idle-rdata lp_idle-ridle
    react-no-activity lef-width lef-access em-density em-wire em-stripe
    input-layout-comp_a input-loaded input-drc-result input-lef-access input-em
    pex-rcstyle-comp_a pex-rcstyle-limits lvs-pinorder lvs-pinorder-limits
    view-lef view-lef-label view-picture view-datasheet view-datasheet-extracted view-datasheet-report view-report view-plot view-params
    ci-time
}
