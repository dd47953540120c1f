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

# Gate: the extracted wiring's current density (flow/lib/em.tcl, wires): a resistor read as a metal1
# wire (metal1 at both ends, 10 um between them, 1.25 ohm: 1.0 um wide at 0.125 ohm/square) carries
# 2.8 mA at the kit's limit; a via1 array of 4.5/4 ohm is 4 cuts of 0.29 mA. 1 % over fails, 1 % under
# passes; a resistor with no metal or via at its ends (li1, diffusion) is counted, not judged.
test lef-6 {gate: an extracted wire or via 1 % over the kit's current-density limit fails, 1 % under passes} -body {
    set layers [::lefread::layers [::lefread::techlef]]
    set iw [expr {[dict get $layers met1 jdc] * 1.0e-3}]
    set iv [expr {4 * [dict get $layers via jdc] * 1e-3}]
    set r1 [expr {[dict get $layers met1 rsq] * 10 / 1.0}]
    set r2 [expr {[dict get $layers via rcut] / 4.0}]
    set out {}
    foreach k {1.01 0.99} {
        set items [list [list r1 a b $r1 [expr {$k * $iw}] 10.0 {metal1} {metal1 via1} here] \
                        [list r2 c d $r2 [expr {$k * $iv}] 0.0 {via1 metal3} {via1} here] \
                        [list r3 e f 50.0 0.01 2.0 {locali} {nwell mvnsubdiff} here]]
        lassign [::soslice::em::judge_wires $items $layers] v lines
        lappend out $v [llength [lsearch -all $lines {EM wire *FAIL}]] [regexp {1 on li1} [lindex $lines 0]]
    }
    gate_record em-wire [expr {[lindex $out 0] eq "FAIL" && [lindex $out 1] == 2 && [lindex $out 3] eq "PASS"}] "1.01 x: [lrange $out 0 1]; 0.99 x: [lindex $out 3]"
    list [format %.2f [expr {$iw * 1e3}]] [format %.2f [expr {$iv * 1e3}]] {*}$out
} -result {2.80 1.16 FAIL 2 1 PASS 0 1}

# The readings: a factor 2 in the wire's length, a swapped via count and a width under the layer's
# minimum (not that layer) each move the limit as the kit's figures say.
test lef-7 {wire readings: width from rsq L / R, cuts from rcut / R, implausible layers dropped} -body {
    set layers [::lefread::layers [::lefread::techlef]]
    set a [::soslice::em::readings {metal1} {metal1} 10.0 1.25 $layers]
    set b [::soslice::em::readings {metal1} {metal1} 20.0 1.25 $layers]
    set c [::soslice::em::readings {via1} {metal2} 0.0 [expr {4.5 / 3}] $layers]
    # 0.125 x 1 / 1.25 = 0.1 um < 0.9 x 0.14: not a metal1 wire
    set d [::soslice::em::readings {metal1} {metal1} 1.0 1.25 $layers]
    list [format %.2f [lindex $a 0 2]] [format %.2f [lindex $b 0 2]] [lindex $c 0 1] [format %.1f [lindex $c 0 2]] [llength $d]
} -result {1.00 2.00 via 3.0 0}

# The node voltages of an operating point (ngspice 'write' in ascii) give the resistors' currents.
test lef-8 {an ascii raw file of an operating point: node voltages read back} -body {
    set d [tmpdir lef-raw]
    set deck [file join $d op.spice]
    set raw [file join $d op.raw]
    set f [open $deck w]
    puts $f "* two resistors\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nset filetype=ascii\nwrite $raw\n.endc\n.end"
    close $f
    exec ngspice -b $deck 2>@1
    set v [::soslice::em::rawop $raw]
    format "%.4f %.4f" [dict get $v a] [dict get $v b]
} -result {1.0000 0.7500}

# A wire lumped with its end vias by Magic (metal at both ends, a width under the layer's minimum from
# the whole resistance: a 0.3 um metal2 wire of 10 um and a via, read from metal4 ends as 0.05 um of
# metal4) is not judged (lower bounds only) but listed with its current: the limitation is shown.
test lef-9 {a wire lumped with its vias is listed as not judged, with its current} -body {
    set layers [::lefread::layers [::lefread::techlef]]
    set r [expr {0.125 * 10 / 0.3 + 4.5}]
    lassign [::soslice::em::judge_wires [list [list r1 a b $r 2e-3 10.0 {metal4} {metal4 via3} here]] $layers] v lines
    list $v [regexp {0 resistors judged.*1 lumped} [lindex $lines 0]] [regexp {EM lumped, not judged: r1 .* 2.000 mA} [lindex $lines 1]]
} -result {PASS 1 1}

# Inside a FET's source/drain stripe Magic lumps the diffusion, li1 and contact rows around the one
# point it ties the finger's current to: the resistor is held to the stripe's row of mcon cuts (the
# stripe's length from the .res.ext device line; FETs only, a MIM capacitor's terminal is no stripe).
# 13 um: (13 - 0.29) / 0.36 -> 36 cuts x 0.36 mA = 12.96 mA; 1 % over fails, 1 % under passes; a
# stripe twice as long holds twice the cuts' current.
test lef-10 {device stripes: terminals of FET device lines, held to their row of mcon cuts} -body {
    set d [tmpdir lef-stripe]
    set f [open [file join $d x_flat.res.ext] w]
    puts $f {rnode "bp.t5" 0 303.1 -9179 19029 0}
    puts $f {device msubckt sky130_fd_pr__nfet_g5v0d10v5 -9179 17729 -9178 17730  "vss.t4" "gn0.t10" 200 0 "bp.t5" 2600 150800,5316 "vss.t35" 2600 150800,5316}
    puts $f {device csubckt sky130_fd_pr__cap_mim_m3_1 300 22300 301 22301  "None" "f2.t12" 49280 0 "vout.t2" -18480 49698893,32116}
    close $f
    set t [::soslice::em::terminals [file join $d x_flat.res.ext]]
    set layers [::lefread::layers [::lefread::techlef]]
    set lim [lindex [::soslice::em::readings {} {} 0.1 6.5 $layers 1 13.0] 0 3]
    set lim2 [lindex [::soslice::em::readings {} {} 0.1 6.5 $layers 1 26.0] 0 3]
    set out {}
    foreach k {1.01 0.99} {
        set it [list r28 bp.n3 bp.t5 6.5 [expr {$k * $lim}] 0.1 {nwell mvpdiffc viali via1} {mvpmos metal1} here 13.0]
        lassign [::soslice::em::judge_wires [list $it] $layers] v lines
        lappend out $v
    }
    gate_record em-stripe [expr {[lindex $out 0] eq "FAIL" && [lindex $out 1] eq "PASS"}] "1.01 x: [lindex $out 0]; 0.99 x: [lindex $out 1]"
    list [lsort [dict keys $t]] [dict get $t bp.t5] [format %.2f [expr {$lim * 1e3}]] [expr {$lim2 > 1.9 * $lim}] {*}$out [regexp {device stripe, 36 mcon cuts} $lines]
} -result {{bp.t5 vss.t35} 13.0 12.96 1 FAIL PASS 1}
