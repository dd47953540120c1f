#!/usr/bin/env tclsh
# make-pattern.tcl -- writes the PRBS burst pattern files kept in tests/cases/.
#   tclsh flow/bus/make-pattern.tcl > tests/cases/prbs7_burst.pat          (Idle segments 24 bits)
#   tclsh flow/bus/make-pattern.tcl 8 > tests/cases/prbs7_burst_10.pat     (8 bits: 800 ns at 10 Mbit/s,
#        twice the 400 ns idle-reaction limit, so a 10 Mbit/s run is not mostly Idle)
# PRBS7 (x^7 + x^6 + 1, seed 0x7f): 127 bits, split 64 + 63 around Idle and low-power Idle.
proc prbs7 {n {state 0x7f}} {
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        set b [expr {(($state >> 6) ^ ($state >> 5)) & 1}]
        set state [expr {(($state << 1) | $b) & 0x7f}]
        lappend out $b
    }
    return $out
}
set idle [expr {[llength $argv] ? [lindex $argv 0] : 24}]
set bits [prbs7 127]
puts "# PRBS7 burst (x^7+x^6+1, seed 0x7f), made by flow/bus/make-pattern.tcl"
puts "# Idle -> Data (64 bits) -> Idle -> low-power Idle -> Data (63 bits) -> Idle ($idle-bit Idle segments)"
puts "I*$idle"
puts [lrange $bits 0 63]
puts "I*$idle"
puts "L*$idle"
puts [lrange $bits 64 end]
puts "I*$idle"
