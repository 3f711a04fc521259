package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] meas meas.tcl]

proc near {value expected tol} {
    if {abs($value - $expected) > $tol} {
        return "$value is not within $tol of $expected"
    }
    return ok
}

set env(SIGNOFF_VDD) 1.2
set counts {ci1 41 cin 3 cfb 3 cd 4 ci2 53 ca 3}

# two phases with non-overlap: p1 high from rise1 to fall1, p2 from rise2 to fall2
proc phase_pair {rise1 fall1 rise2 fall2 stop dt} {
    set t {}
    set p1 {}
    set p2 {}
    for {set n 0} {$n * $dt <= $stop} {incr n} {
        set time [expr {$n * $dt}]
        lappend t $time
        lappend p1 [expr {$time >= $rise1 && $time < $fall1 ? 1.2 : 0.0}]
        lappend p2 [expr {$time >= $rise2 && $time < $fall2 ? 1.2 : 0.0}]
    }
    list $t $p1 $p2
}

# a ramp with a 3 ns spike after each 500 ns clock edge, on uneven time steps
proc ramp {slope spike} {
    set t {}
    set v {}
    for {set n 0} {$n <= 400} {incr n} {
        set time [expr {$n * 100e-9}]
        lappend t $time
        lappend v [expr {0.6 + $slope * $time}]
        if {$n % 5 == 0 && $n < 400} {
            foreach extra {1e-9 2e-9 3e-9} {
                lappend t [expr {$time + $extra}]
                lappend v [expr {0.6 + $slope * ($time + $extra) + $spike}]
            }
            lappend t [expr {$time + 4e-9}]
            lappend v [expr {0.6 + $slope * ($time + 4e-9)}]
        }
    }
    list $t $v
}

test slow-1.1 {long phases are found in time order, short ones left out} -body {
    lassign [phase_pair 10e-6 42e-6 42.01e-6 74e-6 80e-6 5e-9] t p1 p2
    # a short p1 pulse before the slow ones
    set p1 [lmap time $t value $p1 {expr {$time >= 1e-6 && $time < 1.25e-6 ? 1.2 : $value}}]
    set phases [meas::slow_phases $t [dict create p1 $p1 p2 $p2] 16e-6]
    list [llength $phases] [lmap phase $phases {lindex $phase 0}] \
        [near [lindex $phases 0 1] 10e-6 6e-9] [near [lindex $phases 1 2] 74e-6 6e-9]
} -result {2 {p1 p2} ok ok}

test slow-1.2 {a phase still high at the end of the record is not counted} -body {
    lassign [phase_pair 10e-6 42e-6 42.01e-6 90e-6 80e-6 5e-9] t p1 p2
    lmap phase [meas::slow_phases $t [dict create p1 $p1 p2 $p2] 16e-6] {lindex $phase 0}
} -result p1

test slow-1.3 {no long phase fails} -body {
    lassign [phase_pair 10e-6 12e-6 12.01e-6 14e-6 20e-6 5e-9] t p1 p2
    meas::slow_phases $t [dict create p1 $p1 p2 $p2] 16e-6
} -returnCodes error -match glob -result {no phase is held longer*}

test slow-1.4 {garbled phase waveform fails} -body {
    meas::slow_phases {0 1e-6 2e-6} [dict create p1 {0 x 1.2}] 1e-7
} -returnCodes error -match glob -result {*not a finite number*}

test drift-2.1 {slope of a ramp with spikes at the clock edges} -body {
    lassign [ramp 2.0 5e-3] t v
    near [meas::drift $t $v [meas::quiet_times 1e-6 38e-6 0.0 500e-9]] 2.0 1e-9
} -result ok

test drift-2.2 {a falling ramp reads negative, twice as steep reads twice} -body {
    lassign [ramp -1.0 0.0] t v
    lassign [ramp -2.0 0.0] t2 v2
    set times [meas::quiet_times 1e-6 38e-6 0.0 500e-9]
    list [near [meas::drift $t $v $times] -1.0 1e-9] [near [meas::drift $t2 $v2 $times] -2.0 1e-9]
} -result {ok ok}

test drift-2.3 {times outside the record fail} -body {
    lassign [ramp 1.0 0.0] t v
    meas::drift $t $v {1e-6 20e-6 41e-6}
} -returnCodes error -match glob -result {*outside the record*}

test drift-2.4 {too few times fail} -body {
    lassign [ramp 1.0 0.0] t v
    meas::drift $t $v {5e-6 6e-6}
} -returnCodes error -match glob -result {*at least 3 needed*}

test quiet-2.5 {quiet instants lie midway between edges, inside the window} -body {
    set times [meas::quiet_times 1.1e-6 2.3e-6 0.0005e-6 250e-9]
    list [llength $times] {*}[lmap time $times expected {1.1255e-6 1.3755e-6 1.6255e-6 1.8755e-6 2.1255e-6} {
        near $time $expected 1e-15
    }]
} -result {5 ok ok ok ok ok}

test quiet-2.6 {garbled half period fails} -body {
    meas::quiet_times 0 1e-6 0 abc
} -returnCodes error -match glob -result {*not a finite number*}

# 10 uV a cycle on integrator 1 alone gives 41 / 3 of it, on integrator 2 alone 4 53 / 9
test bound-3.1 {known answers of each integrator} -body {
    list [near [meas::offset_bound $counts {10e-6 0.0} {0.0 0.0}] [expr {41.0 / 3 * 10e-6}] 1e-12] \
        [near [meas::offset_bound $counts {0.0 0.0} {0.0 10e-6}] [expr {4.0 * 53 / 9 * 10e-6}] 1e-12]
} -result {ok ok}

test bound-3.2 {the worst side counts, in either order and either sign} -body {
    set a [meas::offset_bound $counts {3e-6 -8e-6} {5e-6 1e-6}]
    set b [meas::offset_bound $counts {-8e-6 3e-6} {1e-6 -5e-6}]
    list [near $a [expr {41.0 / 3 * 8e-6 + 4.0 * 53 / 9 * 5e-6}] 1e-12] [near $b $a 1e-15]
} -result {ok ok}

test bound-3.3 {equal droops on both sides still count, as unmatched} -body {
    expr {[meas::offset_bound $counts {5e-6 5e-6} {5e-6 5e-6}] > 0.0}
} -result 1

test bound-3.4 {missing unit count fails} -body {
    meas::offset_bound [dict remove $counts cd] {1e-6} {1e-6}
} -returnCodes error -result {unit counts have no cd}

test bound-3.5 {garbled droop fails} -body {
    meas::offset_bound $counts {1e-6 nan} {1e-6}
} -returnCodes error -match glob -result {*not a finite number*}

cleanupTests
