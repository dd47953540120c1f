# bus.test -- the bus source and the PRBS decoder.
source [file join [file dirname [info script]] common.tcl]

test bus-1 {the PRBS burst case holds 127 data bits and every bus state} -body {
    set s [::soslice::bus::read_pattern tests/cases/prbs7_burst.pat]
    set n 0
    foreach x $s { if {$x in {0 1}} { incr n } }
    list $n [expr {"I" in $s}] [expr {"L" in $s}] [expr {"0" in $s}] [expr {"1" in $s}]
} -result {127 1 1 1 1}

test bus-2 {a bad symbol in a pattern names file, line and symbol} -body {
    set d [tmpdir bus]
    ::soslice::writefile $d/bad.pat "I*4\n1 0 X\n"
    failmsg { ::soslice::bus::read_pattern $d/bad.pat }
} -result {bad.pat:2: bad symbol 'X' (use I 0 1 L, optionally X*n)}

test bus-3 {source levels: Data_1 gives +SWING across the load, LP idle both lines at 0} -body {
    set d [tmpdir bus3]
    ::soslice::writefile $d/p.pat "I 1 0 L"
    lassign [::soslice::bus::source_include $d t [dict create PATTERN $d/p.pat RATE 10 EDGE 3.75n SWING 0.6 RLOAD 40] 3.3] path tstop tbit
    set t [::soslice::readfile $path]
    regexp {VBPSRC bp_src 0 PWL\(([^)]*)\)} $t -> bp
    # at 150 ns (bit 1, Data_1) the source is CM + vsd/2, vsd = 0.6*(40+20)/40 = 0.9;
    # tstop = (4 bits + 1) x 100 ns + the 30 ns delay limit
    list [format %.3g $tstop] [lindex $bp 7] [lindex $bp end]
} -result {5.3e-07 2.45 0.0}

proc synth {d syms tbit rdelay idelay {flip -1}} {
    # ideal receiver outputs as wrdata columns: t rdata t ridle
    set lines {}
    set k 0
    set idle 1
    foreach s $syms {
        for {set j 0} {$j < 10} {incr j} {
            set t [expr {($k + $j/10.0) * $tbit + $rdelay}]
            set rd [expr {$s eq "0" ? 0 : 1}]
            if {$k == $flip} { set rd [expr {!$rd}] }
            set ri [expr {$s in {I L}}]
            lappend lines "$t [expr {3.3*$rd}] $t [expr {3.3*$ri}]"
        }
        incr k
    }
    ::soslice::writefile $d/w.data [join $lines \n]
}

test bus-4 {the PRBS decoder counts zero on ideal outputs and one on a flipped bit} -body {
    set d [tmpdir bus4]
    set syms [::soslice::bus::read_pattern tests/cases/prbs7_burst.pat]
    set run [dict create vdd 3.3 data $d/w.data vars [dict create PATTERN tests/cases/prbs7_burst.pat RATE 10]]
    synth $d $syms 100e-9 12e-9 0
    set a [::soslice::decode::prbs $run]
    synth $d $syms 100e-9 12e-9 0 60
    set b [::soslice::decode::prbs $run]
    list $a $b
} -result {0 1}

# The transmitter's inputs from a pattern (benches whose transmitter drives the bus: PATTERN and
# TXEDGE, no SWING): Data_1 = TxEN low, TxD high; Data_0 = both low; Idle = TxEN high; Idle_LP = the
# request high; ramps of TXEDGE/0.8 at the bit boundaries; the run one bit plus the transceiver's
# delay limit (80 ns) past the last symbol (6 bits + 1 at 100 ns + 80 ns).
test bus-5 {transmitter stimulus: TxD, TxEN and the Idle_LP request per symbol, at the bit boundaries} -body {
    set d [tmpdir bus5]
    ::soslice::writefile $d/p.pat "I 1 0 0 L I"
    lassign [::soslice::bus::tx_include $d t [dict create PATTERN $d/p.pat RATE 10 TXEDGE 1n] 3.3] path tstop tbit
    set t [::soslice::readfile $path]
    foreach n {TXD TXEN LPREQ} { regexp "V${n}SRC \[a-z\]+ 0 PWL\\((\[^)\]*)\\)" $t -> pw($n) }
    set e [failmsg { ::soslice::bus::tx_include $d u [dict create PATTERN $d/p.pat RATE 10] 3.3 }]
    list [format %.3g $tstop] $pw(TXD) $pw(TXEN) $pw(LPREQ) [regexp {gives no TXEDGE} $e]
} -result {7.8e-07 {0 3.3 2e-07 3.3 2.0125e-07 0 4e-07 0 4.0125e-07 3.3} {0 3.3 1e-07 3.3 1.0125e-07 0 4e-07 0 4.0125e-07 3.3} {0 0 4e-07 0 4.0125e-07 3.3 5e-07 3.3 5.0125e-07 0} 1}
