namespace eval meas {}

# logic changes as "time name value" records, times in ns, values 0, 1 or x
proc meas::read_changes {path} {
    set text [read_text changes $path]
    set records {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[catch {llength $line} count] || $count != 3} {
            return -code error "changes $path line $number is garbled: \"[string range $line 0 60]\""
        }
        lassign $line time name value
        if {![string is double -strict $time] || [catch {expr {abs($time)}} size] || $size == Inf} {
            return -code error "changes $path line $number has a time that is not a number: \"$time\""
        }
        if {![regexp {^\w+$} $name]} {
            return -code error "changes $path line $number has a garbled name: \"$name\""
        }
        set value [string tolower $value]
        if {$value ni {0 1 x z}} {
            return -code error "changes $path line $number has a value that is not 0, 1, x or z: \"$value\""
        }
        if {[llength $records] > 0 && $time < [lindex $records end 0]} {
            return -code error "changes $path line $number goes back in time"
        }
        lappend records [list $time $name $value]
    }
    if {[llength $records] == 0} {
        return -code error "changes $path is empty"
    }
    return $records
}

# the same records from a waveform table (times in s): the level at start (in
# ns) and every crossing of level after it
proc meas::logic_changes {table columns start level} {
    number start $start
    number level $level
    set t [column $table time]
    set records {}
    foreach {name column} $columns {
        set v [column $table $column]
        waveform $t $v
        set first [expr {[lindex $t 0] * 1e9}]
        set last [expr {[lindex $t end] * 1e9}]
        if {$start < $first || $start > $last} {
            return -code error "start $start ns is outside the waveform ($first to $last ns)"
        }
        set value [expr {[lindex [sample $t $v [list [expr {$start * 1e-9}]]] 0] > $level}]
        lappend records [list $start $name $value]

        set previous_t [lindex $t 0]
        set previous_v [lindex $v 0]
        foreach time [lrange $t 1 end] voltage [lrange $v 1 end] {
            if {($previous_v > $level) != ($voltage > $level)} {
                set crossing [expr {($previous_t + ($level - $previous_v) * ($time - $previous_t) / ($voltage - $previous_v)) * 1e9}]
                if {$crossing > $start} {
                    lappend records [list $crossing $name [expr {$voltage > $level}]]
                }
            }
            set previous_t $time
            set previous_v $voltage
        }
    }
    lsort -real -index 0 $records
}

# Each expected change is paired with the first actual change of the same net
# and value that comes no earlier and at most window later. Differing levels
# at start and unpaired changes on either side count as mismatches.
proc meas::compare_changes {expected actual start window} {
    number start $start
    number window $window
    if {$window < 0} {
        return -code error "window $window is negative"
    }

    foreach side {expected actual} {
        set levels($side) [dict create]
        set later($side) [dict create]
        foreach record [set $side] {
            if {[catch {llength $record} count] || $count != 3} {
                return -code error "$side has a garbled record: \"$record\""
            }
            lassign $record time name value
            number "$side time of $name" $time
            if {$time <= $start} {
                dict set levels($side) $name $value
            } else {
                dict lappend later($side) $name [list $time $value]
            }
        }
    }
    set names [lsort [dict keys $levels(expected)]]
    if {[llength $names] == 0} {
        return -code error "expected has no level at start $start"
    }
    if {$names ne [lsort [dict keys $levels(actual)]]} {
        return -code error "nets at start differ: expected has $names, actual has [lsort [dict keys $levels(actual)]]"
    }
    foreach side {expected actual} {
        foreach name [dict keys $later($side)] {
            if {$name ni $names} {
                return -code error "$side changes $name, which has no level at start"
            }
        }
    }

    set mismatches {}
    set delays {}
    foreach name $names {
        set level [dict get $levels(expected) $name]
        if {$level ni {0 1} || $level ne [dict get $levels(actual) $name]} {
            lappend mismatches [list $start $name "level $level expected, [dict get $levels(actual) $name] found"]
        }

        set pending [expr {[dict exists $later(actual) $name] ? [dict get $later(actual) $name] : {}}]
        set changes [expr {[dict exists $later(expected) $name] ? [dict get $later(expected) $name] : {}}]
        foreach change $changes {
            lassign $change time value
            set found -1
            set index 0
            foreach candidate $pending {
                lassign $candidate other other_value
                if {$other_value eq $value && $other >= $time && $other <= $time + $window} {
                    set found $index
                    break
                }
                incr index
            }
            if {$found < 0} {
                lappend mismatches [list $time $name "change to $value missing"]
            } else {
                lappend delays "$name@$time" [expr {[lindex $pending $found 0] - $time}]
                set pending [lreplace $pending $found $found]
            }
        }
        foreach candidate $pending {
            lassign $candidate other other_value
            lappend mismatches [list $other $name "unexpected change to $other_value"]
        }
    }

    set result [dict create mismatches [lsort -real -index 0 $mismatches] matched [expr {[llength $delays] / 2}]]
    if {[llength $delays] > 0} {
        lassign [worst_keyed $delays max] edge delay
        dict set result largest_delay $delay
        dict set result largest_edge $edge
    }
    return $result
}
