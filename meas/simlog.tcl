namespace eval meas {}

# the value printed once by an Icarus testbench as "name = value", which must match pattern.
# a line that Icarus prints for an error or a fatal stop voids the run
proc meas::sim_printed {text name pattern label kind} {
    if {![regexp {^[A-Za-z_]\w*$} $name]} {
        return -code error "$label name \"$name\" is not a plain word"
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
            if {![regexp $pattern $value]} {
                return -code error "simulation log line $number: $name is not $kind: \"$value\""
            }
            lappend values $value
        }
    }
    if {[llength $values] != 1} {
        return -code error "simulation log prints $name [llength $values] times, expected once"
    }
    return [lindex $values 0]
}

# a count printed once by an Icarus testbench
proc meas::sim_count {text name} {
    scan [sim_printed $text $name {^[0-9]+$} count "a count"] %d count
    return $count
}

# a real figure printed once by an Icarus testbench
proc meas::sim_value {text name} {
    set value [sim_printed $text $name {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} figure "a number"]
    return [expr {double($value)}]
}
