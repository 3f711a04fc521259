namespace eval meas {}

# worst slack of each corner and check, one "CORNER CHECK SLACK" line each
proc meas::corner_slacks {text corners} {
    set result [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(\S+) (setup|hold) (\S+)$} $line -> corner check value]} {
            return -code error "corner report line $number is not understood: \"$line\""
        }
        if {$corner ni $corners} {
            return -code error "corner report line $number names corner $corner, expected one of $corners"
        }
        if {[dict exists $result $check $corner]} {
            return -code error "corner report gives the $check slack at $corner twice"
        }
        number "$check slack at $corner" $value
        dict set result $check $corner $value
    }
    foreach check {setup hold} {
        foreach corner $corners {
            if {![dict exists $result $check $corner]} {
                return -code error "corner report has no $check slack at $corner"
            }
        }
    }
    return $result
}

# one number of a flow step's metrics file
proc meas::flow_metric {text key} {
    package require json
    if {[catch {json::json2dict $text} metrics] || [catch {dict size $metrics}]} {
        return -code error "metrics are not a JSON object"
    }
    if {![dict exists $metrics $key]} {
        return -code error "metrics have no $key"
    }
    number $key [dict get $metrics $key]
}

# violations in the detailed router's report. it is left empty by a clean route,
# and every other line belongs to a record that starts "violation type:"
proc meas::route_violations {text} {
    set count 0
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^violation type: \S} $line]} {
            incr count
        } elseif {$count == 0 || ![regexp {^\s+\S} $line]} {
            return -code error "DRC report line $number is not understood: \"$line\""
        }
    }
    return $count
}
