namespace eval meas {}

# a count printed once by an Icarus testbench as "name = N". a line that Icarus
# prints for an error or a fatal stop voids the run
proc meas::sim_count {text name} {
    if {![regexp {^[A-Za-z_]\w*$} $name]} {
        return -code error "count name \"$name\" is not a plain word"
    }
    set values {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp -nocase {\m(error|fatal)\M} $line]} {
            return -code error "simulation log line $number: [string trim $line]"
        }
        if {[regexp "^$name =(.*)\$" $line -> value]} {
            set value [string trim $value]
            if {![regexp {^[0-9]+$} $value]} {
                return -code error "simulation log line $number: $name is not a count: \"$value\""
            }
            lappend values $value
        }
    }
    if {[llength $values] != 1} {
        return -code error "simulation log prints $name [llength $values] times, expected once"
    }
    scan [lindex $values 0] %d count
    return $count
}

# a real figure printed once by an Icarus testbench as "name = X", with the same rules
proc meas::sim_value {text name} {
    if {![regexp {^[A-Za-z_]\w*$} $name]} {
        return -code error "figure name \"$name\" is not a plain word"
    }
    set values {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp -nocase {\m(error|fatal)\M} $line]} {
            return -code error "simulation log line $number: [string trim $line]"
        }
        if {[regexp "^$name =(.*)\$" $line -> value]} {
            set value [string trim $value]
            if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $value]} {
                return -code error "simulation log line $number: $name is not a number: \"$value\""
            }
            lappend values $value
        }
    }
    if {[llength $values] != 1} {
        return -code error "simulation log prints $name [llength $values] times, expected once"
    }
    return [expr {double([lindex $values 0])}]
}
