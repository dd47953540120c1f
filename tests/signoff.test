# signoff.test -- the layout sign-off flow on the sample block, and the faults it must catch.
source [file join [file dirname [info script]] common.tcl]
set ::signoff [list [info nameofexecutable] [file join $::repo flow signoff signoff.tcl]]
proc so {args} {
    set rc [catch {exec {*}$::signoff {*}$args 2>@1} out opts]
    regsub {\n?child process exited abnormally$} $out {} out
    return [list [expr {$rc ? 1 : 0}] $out]
}

test signoff-1 {sample_inv: DRC zero on drc(full), LVS unique with no property errors, PEX, LEF} -body {
    set r {}
    foreach st {layout drc lvs pex lef area} {
        lassign [so $st sample_inv] rc out
        lappend r $st $rc
    }
    lassign [so drc sample_inv] rc out
    lappend r [regexp {DRC sample_inv: 0 errors} $out]
    lassign [so lvs sample_inv] rc out
    lappend r [regexp {LVS sample_inv: PASS} $out]
} -result {layout 0 drc 0 lvs 0 pex 0 lef 0 area 0 1 1}

test signoff-2 {sample_inv: the extracted netlist meets the same figures (typ grid)} -body {
    lassign [flowrun check sample_inv -level pex -grid typ] rc out
    list $rc [regexp {check sample_inv pex typ: ([0-9]+) figures, \1 PASS} $out]
} -result {0 1}

test signoff-3 {the LEF stage fails on a signal pin whose direction the layout does not declare} -setup {
    set d [file join [tmpdir signoff3] sample_inv]
    file copy [file join $::repo blocks sample_inv] $d
    set t [::soslice::readfile [file join $d layout.tcl]]
    ::soslice::writefile [file join $d layout.tcl] [regsub -line {^set ::pin_direction\(sample_inv\) .*$} $t {set ::pin_direction(sample_inv) {out output}}]
} -body {
    lassign [so layout sample_inv -blockdir $d] rc1 out
    lassign [so lef sample_inv -blockdir $d] rc2 out
    list $rc1 $rc2 [regexp {LEF sample_inv: FAIL \(pin roles: in DIRECTION INOUT USE SIGNAL} $out] [regexp {out DIRECTION} $out]
} -result {0 1 1 0}

# The planted layout faults: each a patch file (tests/cases/faults/sample_inv-FAULT.patch, a deliberate
# test bug) applied to a scratch copy of the repository, where the stage runs (flow/lib/scratch.tcl);
# the clean layout passes the same stages (signoff-1).
if {![namespace exists ::soslice::scratch]} { source [file join $::repo flow lib scratch.tcl] }
foreach {fault stage pat} {
    spacing drc  {DRC sample_inv: [1-9][0-9]* errors}
    size    lvs  {LVS sample_inv: FAIL.*[Pp]ropert}
    short   lvs  {LVS sample_inv: FAIL}
    open    lvs  {LVS sample_inv: FAIL}
} {
    test signoff-fault-$fault "a planted layout fault ($fault, a patch on a scratch copy) is caught by $stage" -body {
        set dir [::soslice::scratch::copy signoff-sample_inv-$fault]
        ::soslice::scratch::apply $dir [file join $::repo tests cases faults sample_inv-$fault.patch]
        lassign [::soslice::scratch::run $dir [info nameofexecutable] @flow/signoff/signoff.tcl $stage sample_inv] rc out
        list [expr {$rc ? 1 : 0}] [regexp $pat $out]
    } -result {1 1}
}
