package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root meas meas.tcl]
set cases [file join $root tests cases]

proc near {value expected tol} {
    if {abs($value - $expected) > $tol} {
        return "$value is not within $tol of $expected"
    }
    return ok
}

# count samples holding periods of a 0.4 V tone, with harmonics {order dB ...}
proc tone {count periods {harmonics {}} {offset 0.0}} {
    set pi [expr {acos(-1.0)}]
    set values {}
    for {set n 0} {$n < $count} {incr n} {
        set x [expr {2.0 * $pi * $periods * $n / $count}]
        set value [expr {$offset + 0.4 * sin($x + 0.2)}]
        foreach {order db} $harmonics {
            set value [expr {$value + 0.4 * pow(10.0, $db / 20.0) * sin($order * $x + 0.1 * $order)}]
        }
        lappend values $value
    }
    return $values
}

test thd-1.1 {third harmonic at -70 dB reads -70 dB} -body {
    near [dict get [meas::thd [tone 4000 4 {3 -70}] 4] thd_db] -70.0 0.01
} -result ok

test thd-1.2 {fundamental amplitude} -body {
    near [dict get [meas::thd [tone 4000 4 {3 -70}] 4] fundamental] 0.4 1e-9
} -result ok

test thd-1.3 {second and third harmonics add in power} -body {
    near [dict get [meas::thd [tone 1000 5 {2 -70 3 -76}] 5] thd_db] \
        [expr {10.0 * log10(1e-7 + pow(10.0, -7.6))}] 0.01
} -result ok

test thd-1.4 {an offset of ten times the tone changes nothing} -body {
    near [dict get [meas::thd [tone 4000 4 {3 -70} 4.0] 4] thd_db] -70.0 0.01
} -result ok

test thd-1.5 {stated count leaves out higher harmonics} -body {
    list [near [dict get [meas::thd [tone 1000 5 {2 -80 3 -70}] 5 2] thd_db] -80.0 0.01] \
        [near [dict get [meas::thd [tone 1000 5 {2 -70 3 -80}] 5 2] thd_db] -70.0 0.01]
} -result {ok ok}

test thd-1.6 {harmonic just below the Nyquist bin is counted} -body {
    near [dict get [meas::thd [tone 64 1 {31 -60}] 1] thd_db] -60.0 0.01
} -result ok

test thd-1.7 {harmonic amplitudes in order} -body {
    set amplitudes [dict get [meas::thd [tone 1000 5 {2 -60 4 -80}] 5 4] harmonics]
    list [near [lindex $amplitudes 0] 4e-4 1e-9] [near [lindex $amplitudes 1] 0.0 1e-9] \
        [near [lindex $amplitudes 2] 4e-5 1e-9]
} -result {ok ok ok}

test thd-1.8 {a tone at the wrong bin has no fundamental} -body {
    meas::thd [tone 1000 5 {3 -70}] 4
} -returnCodes error -result {the record has no tone at bin 4}

test thd-2.1 {record from a table, whole periods from a start time} -body {
    set table [meas::read_table [file join $cases thd_record.txt] {vout ready}]
    set record [meas::tone_record [dict get $table time] [dict get $table vout] 35.5e-6 4 50e3 2e6]
    list [llength $record] [near [dict get [meas::thd $record 4] thd_db] -70.0 0.01]
} -result {160 ok}

test thd-2.2 {start between samples takes the next one} -body {
    set table [meas::read_table [file join $cases thd_record.txt] {vout}]
    set record [meas::tone_record [dict get $table time] [dict get $table vout] 35.3e-6 1 50e3 2e6]
    expr {[lindex $record 0] == [lindex [dict get $table vout] 20]}
} -result 1

# failures
test thd-3.1 {empty record} -body {
    meas::thd {} 4
} -returnCodes error -result {values has 0 values, at least 8 needed}

test thd-3.2 {garbled sample} -body {
    meas::thd [lreplace [tone 1000 5] 10 10 0.1x] 5
} -returnCodes error -result {values has a value that is not a finite number at index 10: "0.1x"}

test thd-3.3 {not a list} -body {
    meas::thd "\{0.1 0.2" 5
} -returnCodes error -result {values is not a list}

test thd-3.4 {periods not a whole number} -body {
    meas::thd [tone 1000 5] 2.5
} -returnCodes error -result {periods is not an integer: "2.5"}

test thd-3.5 {no period} -body {
    meas::thd [tone 1000 5] 0
} -returnCodes error -result {the record must hold at least one tone period, not 0}

test thd-3.6 {too few samples for a second harmonic} -body {
    meas::thd [tone 8 2] 2
} -returnCodes error -result {at least the second harmonic is needed, not 1}

test thd-3.7 {stated count beyond the Nyquist bin} -body {
    meas::thd [tone 64 1] 1 32
} -returnCodes error -result {harmonic 32 of 1 periods in 64 samples is not below the Nyquist bin}

test thd-3.8 {constant record} -body {
    meas::thd [lrepeat 100 0.6] 2
} -returnCodes error -result {the record has no tone at bin 2}

test thd-3.9 {record with a missing sample} -body {
    set table [meas::read_table [file join $cases thd_gap.txt] {vout}]
    meas::tone_record [dict get $table time] [dict get $table vout] 35.5e-6 4 50e3 2e6
} -returnCodes error -result {samples at 7.500000000e-05 s and 7.600000000e-05 s are not one sample period apart}

test thd-3.10 {record shorter than the periods asked} -body {
    set table [meas::read_table [file join $cases thd_record.txt] {vout}]
    meas::tone_record [dict get $table time] [dict get $table vout] 35.5e-6 5 50e3 2e6
} -returnCodes error -result {the record has fewer than 200 samples from 35.5e-6 s}

test thd-3.11 {periods that are no whole number of samples} -body {
    set table [meas::read_table [file join $cases thd_record.txt] {vout}]
    meas::tone_record [dict get $table time] [dict get $table vout] 35.5e-6 1 30e3 2e6
} -returnCodes error -result {1 periods of 30e3 Hz are not a whole number of samples at 2e6 Hz}

test thd-3.12 {start after the record} -body {
    set table [meas::read_table [file join $cases thd_record.txt] {vout}]
    meas::tone_record [dict get $table time] [dict get $table vout] 1e-3 1 50e3 2e6
} -returnCodes error -result {the record has fewer than 40 samples from 1e-3 s}

test thd-3.13 {time and values differ in length} -body {
    meas::tone_record {0 5e-7 1e-6} {0.1 0.2} 0 1 1e6 2e6
} -returnCodes error -result {t and v differ in length (3 and 2)}

cleanupTests
