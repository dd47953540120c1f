# bus.tcl -- FlexRay-like bus source for benches, and the decoders that read bench waveforms.
#
# A pattern file (tests/cases/*.pat) is a list of bus symbols, one per bit time:
#   I = Idle (BP = BM = CM), 1 = Data_1, 0 = Data_0, L = low-power Idle (BP = BM = 0 V).
# 'X*n' repeats symbol X n times; '#' starts a comment.
# The source: each line is an ideal PWL source behind RS = 10 ohm, into RLOAD || 100 pF between BP
# and BM. The source amplitude is scaled so that |uBus| = SWING across the load in steady state. An
# edge is a linear ramp lasting EDGE/0.6, so that its 20-80 % time at the source is EDGE.
if {![namespace exists ::soslice::cond]} { source [file join [file dirname [info script]] cond.tcl] }
namespace eval ::soslice::bus {
    variable rs 10.0
}

proc ::soslice::bus::read_pattern {path} {
    if {[file pathtype $path] ne "absolute"} { set path [file join $::soslice::root $path] }
    if {![file readable $path]} { ::soslice::fail "bus pattern $path not found" }
    set syms {}
    set n 0
    foreach line [split [::soslice::readfile $path] \n] {
        incr n
        regsub {#.*$} $line {} line
        foreach tok $line {
            if {![regexp {^([I01L])(?:\*([0-9]+))?$} $tok -> s rep]} {
                ::soslice::fail "[file tail $path]:$n: bad symbol '$tok' (use I 0 1 L, optionally X*n)"
            }
            if {$rep eq ""} { set rep 1 }
            for {set i 0} {$i < $rep} {incr i} { lappend syms $s }
        }
    }
    if {![llength $syms]} { ::soslice::fail "bus pattern $path is empty" }
    return $syms
}

proc ::soslice::bus::num {v} {
    # SPICE-style suffixes in bench variables: 3.75n, 10M, 40
    if {[regexp -nocase {^([-+0-9.eE]+)(meg|[fpnumkgt])?$} $v -> x s]} {
        set m [dict create f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12]
        return [expr {$s eq "" ? double($x) : $x * [dict get $m [string tolower $s]]}]
    }
    ::soslice::fail "bad number '$v'"
}

# Levels of BP and BM at the source for one symbol.
proc ::soslice::bus::levels {sym cm vsd} {
    switch -- $sym {
        I { return [list $cm $cm] }
        L { return [list 0.0 0.0] }
        1 { return [list [expr {$cm + $vsd/2}] [expr {$cm - $vsd/2}]] }
        0 { return [list [expr {$cm - $vsd/2}] [expr {$cm + $vsd/2}]] }
    }
}

# Writes the include file; returns {path tstop tbit}.
# combo holds PATTERN and optionally RATE (Mbit/s, default 10), EDGE (default 3.75n),
# SWING (V, default 0.6), RLOAD (ohm, default 40), CM (V, default 2.0).
# The bus capacitance is the spec's (bus.cload); a value the bench does not give is refused, except
# CM, which defaults to the bus reference (bus.cm).
proc ::soslice::bus::source_include {dir tag combo vdd} {
    variable rs
    set cload [num [::soslice::cond::get bus.cload]]
    set get {{k} {upvar combo c; if {![dict exists $c $k]} { ::soslice::fail "bus source: the bench gives no $k (declare it in -vars, from spec/conditions.tsv)" }; dict get $c $k}}
    set syms [read_pattern [apply $get PATTERN]]
    set rate [expr {[num [apply $get RATE]] * 1e6}]
    set edge [num [apply $get EDGE]]
    set swing [num [apply $get SWING]]
    set rl [num [apply $get RLOAD]]
    set cm [num [expr {[dict exists $combo CM] ? [dict get $combo CM] : [::soslice::cond::get bus.cm]}]]
    if {$rate <= 0 || $edge <= 0 || $rl <= 0} { ::soslice::fail "bus source: RATE, EDGE and RLOAD must be positive" }
    set tbit [expr {1.0 / $rate}]
    set tr [expr {$edge / 0.6}]
    set vsd [expr {$swing * ($rl + 2*$rs) / $rl}]
    # Each change ramps linearly over tr from the present value; a change that comes before the
    # previous ramp has ended starts from where that ramp had got to (a slow edge at a high rate
    # then never reaches full swing, as on a real bus).
    set prev [lindex $syms 0]
    lassign [levels $prev $cm $vsd] p m
    set pp [list 0 $p]
    set pm [list 0 $m]
    set ramp ""
    set k 0
    foreach s $syms {
        if {$s ne $prev} {
            set t0 [expr {$k * $tbit}]
            set cut 0
            if {$ramp ne ""} {
                lassign $ramp r0 rp0 rm0 rp1 rm1
                set x [expr {($t0 - $r0) / $tr}]
                if {$x < 1.0} {
                    # the open ramp is cut: its end point becomes the value reached at t0
                    set p [expr {$rp0 + $x * ($rp1 - $rp0)}]
                    set m [expr {$rm0 + $x * ($rm1 - $rm0)}]
                    set pp [lreplace $pp end-1 end [format %.6g $t0] [format %.6g $p]]
                    set pm [lreplace $pm end-1 end [format %.6g $t0] [format %.6g $m]]
                    set cut 1
                }
            }
            lassign [levels $s $cm $vsd] np nm
            if {!$cut} {
                lappend pp [format %.6g $t0] [format %.6g $p]
                lappend pm [format %.6g $t0] [format %.6g $m]
            }
            lappend pp [format %.6g [expr {$t0 + $tr}]] $np
            lappend pm [format %.6g [expr {$t0 + $tr}]] $nm
            set ramp [list $t0 $p $m $np $nm]
            set p $np
            set m $nm
            set prev $s
        }
        incr k
    }
    # the run goes one bit plus the delay limit past the last symbol (the source holds it), so that
    # the decoder's latest sampling phase of the last bit still lies inside the waveform
    set tstop [expr {([llength $syms] + 1) * $tbit + [::soslice::decode::limit tpd_max]}]
    set path [file join $dir $tag.bus.spice]
    set t "* FlexRay-like bus source (soslice flow): [file tail [dict get $combo PATTERN]], [llength $syms] bits\n"
    append t "* rate [expr {$rate/1e6}] Mbit/s, edge 20-80 % $edge s, |uBus| $swing V into $rl ohm || [format %g [expr {$cload*1e12}]] pF, CM $cm V\n"
    append t "VBPSRC bp_src 0 PWL([join $pp { }])\n"
    append t "VBMSRC bm_src 0 PWL([join $pm { }])\n"
    append t "RSBP bp_src bp $rs\nRSBM bm_src bm $rs\nRLBUS bp bm $rl\nCLBUS bp bm $cload\n"
    ::soslice::writefile $path $t
    return [list $path $tstop $tbit]
}

# The controller's side of a pattern, for benches that drive the bus with the transmitter (a bench
# whose -vars hold PATTERN and TXEDGE, not SWING): the digital inputs of the transmitter as ideal PWL
# sources on nodes txd, txen and lpreq (paper 001 Table 2: TxEN low sends, TxD the bit; Idle: TxEN
# high; Idle_LP: the request high; TxD idles high), each change a linear ramp lasting TXEDGE/0.8
# (TXEDGE is the 10-90 % time, tx.txd_edge), at the bit boundaries. The bench itself holds the bus
# load. tstop: one bit plus the transceiver's delay limit past the last symbol.
proc ::soslice::bus::tx_include {dir tag combo vdd} {
    foreach k {PATTERN RATE TXEDGE} {
        if {![dict exists $combo $k]} { ::soslice::fail "transmitter stimulus: the bench gives no $k (declare it in -vars, from spec/conditions.tsv)" }
    }
    set syms [read_pattern [dict get $combo PATTERN]]
    set rate [expr {[num [dict get $combo RATE]] * 1e6}]
    set edge [num [dict get $combo TXEDGE]]
    if {$rate <= 0 || $edge <= 0} { ::soslice::fail "transmitter stimulus: RATE and TXEDGE must be positive" }
    set tbit [expr {1.0 / $rate}]
    set tr [expr {$edge / 0.8}]
    # levels {txd txen lpreq} of each symbol, in units of VDD
    set lv [dict create I {1 1 0} L {1 1 1} 0 {0 0 0} 1 {1 0 0}]
    set prev [lindex $syms 0]
    foreach n {txd txen lpreq} x [dict get $lv $prev] { set pw($n) [list 0 [format %.6g [expr {$x * $vdd}]]] }
    set k 0
    foreach sym $syms {
        if {$sym ne $prev} {
            set t0 [expr {$k * $tbit}]
            foreach n {txd txen lpreq} a [dict get $lv $prev] b [dict get $lv $sym] {
                if {$a == $b} continue
                lappend pw($n) [format %.6g $t0] [format %.6g [expr {$a * $vdd}]] [format %.6g [expr {$t0 + $tr}]] [format %.6g [expr {$b * $vdd}]]
            }
            set prev $sym
        }
        incr k
    }
    set tstop [expr {([llength $syms] + 1) * $tbit + [::soslice::decode::limit trx_tpd_max]}]
    set path [file join $dir $tag.txstim.spice]
    set t "* transmitter inputs from a pattern (soslice flow): [file tail [dict get $combo PATTERN]], [llength $syms] bits\n"
    append t "* rate [expr {$rate/1e6}] Mbit/s, input edges 10-90 % $edge s, logic high $vdd V\n"
    foreach n {txd txen lpreq} { append t "V[string toupper $n]SRC $n 0 PWL([join $pw($n) { }])\n" }
    ::soslice::writefile $path $t
    return [list $path $tstop $tbit]
}

# ---------------------------------------------------------------------------------------------
# Decoders used by 'figure -decode NAME': each takes the run dict and returns a value in SI.
# The decoder's excuses are the table's limits (read from spec/spec-table.tsv, in s): the activity
# and idle reaction limits and the receiver delay limit.
namespace eval ::soslice::decode {}
proc ::soslice::decode::limit {var} {
    variable lim
    if {![info exists lim]} {
        set rows [::soslice::spec::load]
        set mx {{rows ids} { tcl::mathfunc::max {*}[lmap id $ids { expr {[dict get $rows $id max] / [::soslice::spec::factor [dict get $rows $id unit]]} }] }}
        set lim [dict create \
            t_act_max  [apply $mx $rows {t_act_react_10 t_act_react_40}] \
            t_idle_max [apply $mx $rows {t_idle_react_10 t_idle_react_40}] \
            tpd_max    [apply $mx $rows {tpd_rise_10 tpd_fall_10 tpd_rise_40 tpd_fall_40}] \
            trx_tpd_max [apply $mx $rows {trx_tpd_rise_10 trx_tpd_fall_10 trx_tpd_rise_40 trx_tpd_fall_40}]]
    }
    return [dict get $lim $var]
}

# Reads an ngspice 'wrdata' file: columns t v1 t v2 ...; returns {times {v1 list} {v2 list} ...}
proc ::soslice::decode::wrdata {path} {
    if {![file readable $path]} { ::soslice::fail "waveform file [file tail $path] not written by the bench" }
    set ts {}
    set cols {}
    foreach line [split [::soslice::readfile $path] \n] {
        set f [string trim $line]
        if {$f eq "" || ![string is double -strict [lindex $f 0]]} continue
        lappend ts [lindex $f 0]
        set i 0
        foreach {t v} $f { lappend col($i) $v; incr i }
    }
    if {![llength $ts]} { ::soslice::fail "waveform file [file tail $path] is empty" }
    set out [list $ts]
    for {set j 0} {$j < $i} {incr j} { lappend out $col($j) }
    return $out
}

# Value of a sampled waveform at time t (last sample at or before t).
proc ::soslice::decode::at {ts vs t} {
    set lo 0
    set hi [expr {[llength $ts] - 1}]
    if {$t <= [lindex $ts 0]} { return [lindex $vs 0] }
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $ts $mid] <= $t} { set lo $mid } else { set hi $mid }
    }
    return [lindex $vs $lo]
}

# PRBS proof: Rdata and Ridle (wrdata columns 1 and 2) against the pattern.
# Data bits are sampled at the best fixed phase within the delay budget (as a receiver's bit
# sampler would); data bits in the first t_act_max of an activity segment and idle bits in the
# first t_idle_max of an idle segment are excused (reaction times), all others count.
# Returns the number of wrong bits (data and idle together).
proc ::soslice::decode::prbs {run} {
    set t_act_max [limit t_act_max]
    set t_idle_max [limit t_idle_max]
    set tpd_max [limit tpd_max]
    set vars [dict get $run vars]
    # a transmitter-driven run (the transceiver's: TxD -> bus -> Rdata): its own delay limit
    if {[dict exists $vars TXEDGE] && ![dict exists $vars SWING]} { set tpd_max [limit trx_tpd_max] }
    set syms [::soslice::bus::read_pattern [dict get $vars PATTERN]]
    set tbit [expr {1.0 / ([::soslice::bus::num [dict get $vars RATE]] * 1e6)}]
    lassign [wrdata [dict get $run data]] ts rd ri
    set vth [expr {[dict get $run vdd] / 2.0}]
    # segment start time of each bit
    set segstart {}
    set prevkind ""
    set k 0
    foreach s $syms {
        set kind [expr {$s in {0 1} ? "data" : "idle"}]
        if {$kind ne $prevkind} { set st [expr {$k * $tbit}]; set prevkind $kind }
        lappend segstart $st
        incr k
    }
    set best ""
    for {set d 0.0} {$d <= $tpd_max + 0.5*$tbit} {set d [expr {$d + 0.5e-9}]} {
        set err 0
        set k 0
        foreach s $syms st $segstart {
            set t [expr {($k + 0.5) * $tbit + $d}]
            incr k
            if {$t > [lindex $ts end]} { incr err; continue }
            set r [expr {[at $ts $rd $t] > $vth}]
            set i [expr {[at $ts $ri $t] > $vth}]
            if {$s in {0 1}} {
                if {$t - $st < $t_act_max} continue
                if {$r != $s || $i != 0} { incr err }
            } else {
                if {$t - $st < $t_idle_max} continue
                if {$r != 1 || $i != 1} { incr err }
            }
        }
        if {$best eq "" || $err < $best} { set best $err }
    }
    return $best
}

# Layout area from the sign-off flow (build/<block>/area.txt: 'area_um2 <value>'), in um2.
proc ::soslice::decode::area {run} {
    set p [file join [::soslice::build_dir [dict get $run block]] area.txt]
    if {![file readable $p]} { ::soslice::fail "no layout area for [dict get $run block] (run make layout-[dict get $run block])" }
    set t [::soslice::readfile $p]
    if {![regexp {area_um2\s+([0-9.eE+-]+)} $t -> a]} { ::soslice::fail "area file $p malformed" }
    return $a
}
