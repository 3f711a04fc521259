package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root meas meas.tcl]
set cases [file join $root tests cases]

proc rounded {records} {
    lmap record $records {
        lassign $record time name value
        list [format %.3f $time] $name $value
    }
}

proc summary {result} {
    set line [list [dict get $result matched] [llength [dict get $result mismatches]]]
    if {[dict exists $result largest_delay]} {
        lappend line [format %.3f [dict get $result largest_delay]] [dict get $result largest_edge]
    }
    return $line
}

set expected {
    {100.0 hold 1} {100.0 ready 0}
    {25250.5 hold 0} {113250.5 ready 1}
}

test changes-1.1 {records are read in order} -body {
    meas::read_changes [file join $cases changes_good.txt]
} -result {{100.000 hold 1} {100.000 ready 0} {25250.500 hold 0} {113250.500 ready 1}}

test changes-1.2 {levels at start and crossings from a table} -body {
    set table [meas::read_table [file join $cases changes_table.txt]]
    rounded [meas::logic_changes $table {hold hold ready ready} 20.0 0.6]
} -result {{20.000 hold 0} {20.000 ready 0} {50.000 hold 1} {250.000 hold 0} {250.000 ready 1} {350.000 hold 1}}

test changes-1.3 {crossings before start only set the level} -body {
    set table [meas::read_table [file join $cases changes_table.txt]]
    rounded [meas::logic_changes $table {hold hold} 60.0 0.6]
} -result {{60.000 hold 1} {250.000 hold 0} {350.000 hold 1}}

test changes-1.4 {known answer} -body {
    summary [meas::compare_changes $expected {
        {100.0 hold 1} {100.0 ready 0}
        {25251.106 hold 0} {113251.011 ready 1}
    } 100.0 50.0]
} -result {2 0 0.606 hold@25250.5}

test changes-1.5 {largest delay, largest first} -body {
    summary [meas::compare_changes $expected {
        {100.0 hold 1} {100.0 ready 0}
        {25251.2 hold 0} {113250.9 ready 1}
    } 100.0 50.0]
} -result {2 0 0.700 hold@25250.5}

test changes-1.6 {largest delay, largest last} -body {
    summary [meas::compare_changes $expected {
        {100.0 hold 1} {100.0 ready 0}
        {25250.9 hold 0} {113251.2 ready 1}
    } 100.0 50.0]
} -result {2 0 0.700 ready@113250.5}

test changes-1.7 {a glitch counts its two changes} -body {
    set result [meas::compare_changes $expected {
        {100.0 hold 1} {100.0 ready 0}
        {24750.8 hold 0} {24751.0 hold 1}
        {25250.9 hold 0} {113250.9 ready 1}
    } 100.0 50.0]
    list [summary $result] [dict get $result mismatches]
} -result {{2 2 0.400 hold@25250.5} {{24750.8 hold {unexpected change to 0}} {24751.0 hold {unexpected change to 1}}}}

test changes-1.8 {a change a cycle late is missing and unexpected} -body {
    set result [meas::compare_changes $expected {
        {100.0 hold 1} {100.0 ready 0}
        {25750.9 hold 0} {113250.9 ready 1}
    } 100.0 50.0]
    list [summary $result] [dict get $result mismatches]
} -result {{1 2 0.400 ready@113250.5} {{25250.5 hold {change to 0 missing}} {25750.9 hold {unexpected change to 0}}}}

test changes-1.9 {a change ahead of the rtl does not match} -body {
    summary [meas::compare_changes $expected {
        {100.0 hold 1} {100.0 ready 0}
        {25250.4 hold 0} {113250.9 ready 1}
    } 100.0 50.0]
} -result {1 2 0.400 ready@113250.5}

test changes-1.10 {a wrong level at start} -body {
    set result [meas::compare_changes $expected {
        {100.0 hold 0} {100.0 ready 0}
        {25250.9 hold 0} {113250.9 ready 1}
    } 100.0 50.0]
    dict get $result mismatches
} -result {{100.0 hold {level 1 expected, 0 found}}}

test changes-1.11 {an unknown level in the rtl never matches} -body {
    set result [meas::compare_changes {{100.0 hold x} {200.0 hold 1}} {{100.0 hold 1}} 100.0 50.0]
    list [dict get $result matched] [dict get $result mismatches]
} -result {0 {{100.0 hold {level x expected, 1 found}} {200.0 hold {change to 1 missing}}}}

# failures
test changes-2.1 {missing file} -body {
    meas::read_changes [file join $cases no_such_changes.txt]
} -returnCodes error -match glob -result {changes * does not exist}

test changes-2.2 {empty file} -body {
    meas::read_changes [file join $cases changes_empty.txt]
} -returnCodes error -match glob -result {changes * is empty}

test changes-2.3 {line without a value} -body {
    meas::read_changes [file join $cases changes_short.txt]
} -returnCodes error -match glob -result {changes * line 2 is garbled: "100.000 ready"}

test changes-2.4 {unbalanced brace} -body {
    meas::read_changes [file join $cases changes_garbled.txt]
} -returnCodes error -match glob -result {changes * line 3 is garbled: *}

test changes-2.5 {time that is not a number} -body {
    meas::read_changes [file join $cases changes_nan.txt]
} -returnCodes error -match glob -result {changes * line 3 has a time that is not a number: "nan"}

test changes-2.6 {value that is not a logic level} -body {
    meas::read_changes [file join $cases changes_value.txt]
} -returnCodes error -match glob -result {changes * line 3 has a value that is not 0, 1, x or z: "2"}

test changes-2.7 {time going back} -body {
    meas::read_changes [file join $cases changes_back.txt]
} -returnCodes error -match glob -result {changes * line 4 goes back in time}

test changes-2.8 {nets differ at start} -body {
    meas::compare_changes $expected {{100.0 hold 1} {25250.9 hold 0}} 100.0 50.0
} -returnCodes error -result {nets at start differ: expected has hold ready, actual has hold}

test changes-2.9 {change of a net without a level} -body {
    meas::compare_changes $expected {{100.0 hold 1} {100.0 ready 0} {200.0 sync_0 1}} 100.0 50.0
} -returnCodes error -result {actual changes sync_0, which has no level at start}

test changes-2.10 {garbled record} -body {
    meas::compare_changes $expected {{100.0 hold 1} {100.0 ready}} 100.0 50.0
} -returnCodes error -result {actual has a garbled record: "100.0 ready"}

test changes-2.11 {nothing at start} -body {
    meas::compare_changes {{200.0 hold 1}} {{200.0 hold 1}} 100.0 50.0
} -returnCodes error -result {expected has no level at start 100.0}

test changes-2.12 {negative window} -body {
    meas::compare_changes $expected $expected 100.0 -1
} -returnCodes error -result {window -1 is negative}

test changes-2.13 {start outside the table} -body {
    set table [meas::read_table [file join $cases changes_table.txt]]
    meas::logic_changes $table {hold hold} 500.0 0.6
} -returnCodes error -match glob -result {start 500.0 ns is outside the waveform*}

test changes-2.14 {column missing from the table} -body {
    set table [meas::read_table [file join $cases changes_table.txt]]
    meas::logic_changes $table {hold hold count_1 count_1} 20.0 0.6
} -returnCodes error -result {table has no column count_1}

test changes-2.15 {garbled time in a record} -body {
    meas::compare_changes $expected {{100.0 hold 1} {100.0 ready 0} {n/a hold 0}} 100.0 50.0
} -returnCodes error -result {actual time of hold is not a finite number: "n/a"}

cleanupTests
