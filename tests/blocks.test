# blocks.test -- every design block: schematic check over the short grid, layout sign-off
# (drc(full) zero, LVS unique with sizes, PEX, LEF and its router access), then the same check on the
# extracted netlist, then its supply pins against the kit's current density.
source [file join [file dirname [info script]] common.tcl]
set ::signoff [list [info nameofexecutable] [file join $::repo flow signoff signoff.tcl]]
if {![namespace exists ::soslice::unmet]} { source [file join $::repo flow lib unmet.tcl] }

# A check passes CI when every figure is met, or when each row that is not (FAIL, UNMEASURED, or not
# run at this level with no other figure measuring it) stands in the unmet list that CI prints at
# the end AND was already unmet at the last landing (spec/unmet-landed.tsv, with its reason): a row
# met at the last landing and missed now is a regression and fails CI, and a row of that record met
# now must leave it. A check that could not run (bad input, a tool missing: exit 2) fails.
proc check_listed {block level rc out} {
    set why [::soslice::unmet::check_gate $block $level short $rc $out]
    if {$why ne ""} { return $why }
    if {$rc} { puts "rows not met, in the unmet list and in spec/unmet-landed.tsv" }
    return 0
}

# A block enters CI when its designer lists it in tests/cases/blocks-in-ci.txt (its schematic
# check, sign-off and extracted check run); from then on a row it fails is in the unmet list CI prints.
set ::ci_blocks {}
foreach line [split [::soslice::readfile [file join $::repo tests cases blocks-in-ci.txt]] \n] {
    regsub {#.*$} $line {} line
    lappend ::ci_blocks {*}$line
}
foreach block $::ci_blocks {
    set dir [file join $::repo blocks $block]
    if {![file exists [file join $dir block.tcl]]} continue
    # a block with no table figure of its own (bias) is signed off only; its figures are those of
    # the comparators and the slice that instantiate it
    set hasfig [regexp -line {^\s*figure } [::soslice::readfile [file join $dir block.tcl]]]
    if {!$hasfig} {
        test block-$block-signoff "$block: drc(full) zero, LVS unique with no property errors, PEX, LEF" -body {
            set rc [timed "$block: sign-off (DRC LVS PEX LEF)" { catch {exec {*}$::signoff all $block 2>@1} out }]
            puts [join [lsearch -all -inline -regexp [split $out \n] {^(DRC|LVS|PEX|PEXCAP|LEF|ACCESS|AREA|SIGNOFF) }] \n]
            set rc
        } -result 0
        # its supply pins against the kit's current density (flow/lib/em.tcl), from its own bench's
        # current over the short grid
        test block-$block-em "$block: supply pins carry its largest supply current (kit current density)" -body {
            lassign [timed "$block: sim sch (short grid) + EM" { flowrun sim $block -grid short }] rc out
            if {$rc} { return "sim exited $rc: [lindex [split $out \n] end]" }
            lassign [flowrun em $block] rc out
            puts $out
            set rc
        } -result 0
        continue
    }
    # sign-off first: the checks hold the layout area (area_comp/area_slice) against the table
    if {[file exists [file join $dir layout.tcl]]} {
        test block-$block-signoff "$block: drc(full) zero, LVS unique with no property errors, PEX, LEF" -body {
            set rc [timed "$block: sign-off (DRC LVS PEX LEF)" { catch {exec {*}$::signoff all $block 2>@1} out }]
            puts [join [lsearch -all -inline -regexp [split $out \n] {^(DRC|LVS|PEX|PEXCAP|LEF|ACCESS|AREA|SIGNOFF) }] \n]
            set rc
        } -result 0
    }
    test block-$block-sch "$block: schematic figures meet the table (short grid)" -body {
        lassign [timed "$block: check sch (short grid)" { flowrun check $block -grid short }] rc out
        puts [join [lrange [split $out \n] end-2 end] \n]
        if {$rc} { puts [join [lsearch -all -inline -regexp [split $out \n] {FAIL|UNMEASURED|error}] \n] }
        check_listed $block sch $rc $out
    } -result 0
    if {![file exists [file join $dir layout.tcl]]} continue
    test block-$block-pex "$block: extracted figures meet the table (short grid)" -body {
        lassign [timed "$block: check pex (short grid)" { flowrun check $block -grid short -level pex }] rc out
        puts [lindex [split $out \n] end]
        if {$rc} { puts [join [lsearch -all -inline -regexp [split $out \n] {FAIL|UNMEASURED|error}] \n] }
        check_listed $block pex $rc $out
    } -result 0
    # the supply pins of its LEF carry the largest supply current both checks measured (flow/lib/em.tcl)
    test block-$block-em "$block: supply pins carry its largest supply current (kit current density)" -body {
        lassign [flowrun em $block] rc out
        puts $out
        set rc
    } -result 0
}
