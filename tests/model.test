# model.test -- the slice's behavioural Verilog model (blocks/slice/slice_model.v) against the
# extracted SPICE: the same PRBS burst runs (the slice's extracted check, tt/27/3.3, from
# blocks.test earlier in this run) replayed through the model with iverilog; every Rdata and Ridle
# edge must match in order and direction, within the tolerances of flow/lib/model.tcl.
source [file join [file dirname [info script]] common.tcl]
source [file join $::repo flow lib model.tcl]
source [file join $::repo flow lib datasheet.tcl]

test model-params-current "committed slice_params.vh equals the parameters the flow derives now (within 5 %)" -body {
    set out [file join [tmpdir model] slice_params.vh]
    ::soslice::model::write_params pex $out
    set now [::soslice::model::read_params $out]
    set com [::soslice::model::read_params [file join $::repo blocks slice slice_params.vh]]
    set bad {}
    dict for {k v} $now {
        if {![dict exists $com $k]} { lappend bad "$k missing"; continue }
        set c [dict get $com $k]
        if {abs($v - $c) > 0.05 * max(abs($v), 1e-3)} { lappend bad "$k committed $c, now $v" }
    }
    set bad
} -result {}

test model-vs-spice "model Rdata/Ridle edges match the extracted SPICE PRBS runs" -body {
    set bad {}
    set runs [::soslice::model::prbs_runs pex]
    foreach data $runs {
        # the first run is the one the delays are fitted on: each direction is held there too
        lassign [::soslice::model::compare $data 3.3 "" [expr {$data eq [lindex $runs 0]}]] b rep
        puts "  $rep"
        lappend bad {*}$b
    }
    puts [join [lrange $bad 0 9] \n]
    llength $bad
} -result 0

test model-catches-wrong-delay "a model with a wrong fall delay (+10 ns) is caught" -body {
    set data [lindex [::soslice::model::prbs_runs pex] 0]
    set d [::soslice::model::read_params [file join $::repo blocks slice slice_params.vh]]
    set dir [tmpdir model-wrong]
    set t [::soslice::readfile [file join $::repo blocks slice slice_params.vh]]
    regsub {parameter real TPD_FALL\s*=\s*[-0-9.eE+]+;} $t "parameter real TPD_FALL = [expr {[dict get $d TPD_FALL] + 10}];" t
    ::soslice::writefile [file join $dir slice_params.vh] $t
    lassign [::soslice::model::compare $data 3.3 $dir] bad rep
    puts "  $rep"
    expr {[llength $bad] > 0}
} -result 1

test model-catches-swapped-edges "a model whose rise and fall delays are swapped is caught (per direction, on the fitted run)" -body {
    set data [lindex [::soslice::model::prbs_runs pex] 0]
    set d [::soslice::model::read_params [file join $::repo blocks slice slice_params.vh]]
    set dir [tmpdir model-swap]
    set t [::soslice::readfile [file join $::repo blocks slice slice_params.vh]]
    regsub {parameter real TPD_RISE\s*=\s*[-0-9.eE+]+;} $t "parameter real TPD_RISE = [dict get $d TPD_FALL];" t
    regsub {parameter real TPD_FALL\s*=\s*[-0-9.eE+]+;} $t "parameter real TPD_FALL = [dict get $d TPD_RISE];" t
    ::soslice::writefile [file join $dir slice_params.vh] $t
    lassign [::soslice::model::compare $data 3.3 $dir 1] bad rep
    puts "  $rep (rise-fall [format %.3f [expr {[dict get $d TPD_RISE] - [dict get $d TPD_FALL]}]] ns)"
    # a swap is visible when rise and fall differ by more than twice the tolerance
    expr {[llength [lsearch -all -glob $bad "rdata*rise/fall swap*"]] > 0 || abs([dict get $d TPD_RISE] - [dict get $d TPD_FALL]) <= $::soslice::model::tol_dir}
} -result 1
