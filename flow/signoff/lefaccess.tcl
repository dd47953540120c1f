# lefaccess.tcl -- can a router reach every pin of our LEF? (issue 18)
# Run by OpenROAD:  openroad -exit -no_init -no_splash lefaccess.tcl  with the environment
#   LA_TLEF  the kit's technology LEF      LA_LEF  the cell's LEF      LA_CELL  its macro name
#   LA_DIR   a scratch folder (DEF, reports)
# A top design of our own: the cell placed 12 um inside a die, one top-level pin per cell pin on the
# die's top edge (metal4, or metal3 for a pin on metal4), one net between each pair; global route,
# then detailed route on metal1..metal4. Prints one line per cell pin "PIN name: routed|UNROUTED" and
# "DRT violations N"; the caller judges them (flow/signoff/signoff.tcl stage_access).
set tlef $::env(LA_TLEF); set lef $::env(LA_LEF); set cell $::env(LA_CELL); set dir $::env(LA_DIR)
read_lef $tlef
# the supply pins are routed as signals here (the detailed router leaves POWER/GROUND nets to a power
# grid): a copy of the LEF with USE POWER/GROUND read as USE SIGNAL; the geometry is the cell's own
set fh [open $lef]; set txt [read $fh]; close $fh
set fh [open [file join $dir cell-as-signals.lef] w]
puts -nonewline $fh [regsub -all {USE (POWER|GROUND) ;} $txt {USE SIGNAL ;}]
close $fh
read_lef [file join $dir cell-as-signals.lef]
set db [ord::get_db]
set master [$db findMaster $cell]
if {$master eq "NULL"} { puts "LEFACCESS-ERROR no macro $cell in $lef"; exit 1 }
set dbu 1000
set w [$master getWidth]; set h [$master getHeight]
set m [expr {12 * $dbu}]
set pins {}
foreach mt [$master getMTerms] { lappend pins [$mt getName] }
# die: the cell plus the margin, wide enough for the top pins at a 2 um pitch
set dw [expr {max($w + 2*$m, ([llength $pins] + 1) * 2 * 920)}]
set dh [expr {$h + 2*$m}]
set f [open [file join $dir top.def] w]
puts $f "VERSION 5.8 ;\nDIVIDERCHAR \"/\" ;\nBUSBITCHARS \"\[\]\" ;\nDESIGN la_top ;\nUNITS DISTANCE MICRONS $dbu ;"
puts $f "DIEAREA ( 0 0 ) ( $dw $dh ) ;"
puts $f "COMPONENTS 1 ;\n  - u0 $cell + PLACED ( $m $m ) N ;\nEND COMPONENTS"
puts $f "PINS [llength $pins] ;"
set i 1
foreach p $pins {
    set x [expr {460 + ($i - 1) * 2 * 920}]   ;# on the metal4 track grid (offset 0.46, pitch 0.92 um)
    puts $f "  - top_$p + NET n_$p + DIRECTION INOUT + USE SIGNAL\n    + LAYER met4 ( -240 -400 ) ( 240 0 ) + PLACED ( $x $dh ) N ;"
    incr i
}
puts $f "END PINS\nNETS [llength $pins] ;"
foreach p $pins { puts $f "  - n_$p ( PIN top_$p ) ( u0 $p ) + USE SIGNAL ;" }
puts $f "END NETS\nEND DESIGN"
close $f
read_def [file join $dir top.def]
make_tracks
set_routing_layers -signal met1-met4
global_route -allow_congestion
# a pin without an access point stops the detailed router (DRT-0073): reported, not a crash
if {[catch {detailed_route -output_drc [file join $dir drc.rpt] -verbose 0} err]} {
    puts "DRT-STOPPED $err"
}
set block [ord::get_db_block]
foreach p $pins {
    set net [$block findNet n_$p]
    set wire [$net getWire]
    puts "PIN $p: [expr {$wire eq "NULL" ? "UNROUTED" : "routed"}]"
}
set nv 0
if {[file exists [file join $dir drc.rpt]]} {
    set fh [open [file join $dir drc.rpt]]; set t [read $fh]; close $fh
    set nv [regexp -all -line {^violation type} $t]
}
puts "DRT violations $nv"
puts "LEFACCESS-DONE"
