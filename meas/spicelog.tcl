namespace eval meas {}

# a batch run's log is void when any line reports an error or an aborted analysis
proc meas::log_errors {text} {
    set pattern {(?i)error|abort|singular|too small|no convergence|iteration limit}
    set number 0

    # failed gmin and source stepping are only steps on the way when source stepping or the
    # transient operating point that ngspice tries last then completes
    set transient [regexp -nocase {transient op finished successfully} $text]
    set found [expr {$transient || [regexp -nocase {source stepping completed} $text]}]
    if {[regexp -nocase {gmin stepping failed} $text] && !$found} {
        return -code error "simulation log: gmin stepping failed and neither source stepping nor the transient operating point completed"
    }
    if {!$transient} {
        append pattern {|source stepping failed}
    }
    foreach line [split $text \n] {
        incr number
        if {[regexp $pattern $line]} {
            return -code error "simulation log line $number: [string trim $line]"
        }
    }
}

# figures echoed by a batch run as "case NAME" followed by "figure = value"
# lines. every case must print every figure exactly once, and any error line
# voids the run
proc meas::log_cases {text cases names} {
    log_errors $text

    set result [dict create]
    set current ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^case (\S+)$} $line -> name]} {
            if {$name ni $cases} {
                return -code error "simulation log has an unknown case $name"
            }
            if {[dict exists $result $name]} {
                return -code error "simulation log has case $name twice"
            }
            dict set result $name [dict create]
            set current $name
        } elseif {[regexp {^(\w+) = (\S+)$} $line -> name value] && $name in $names} {
            if {$current eq ""} {
                return -code error "simulation log prints $name before any case"
            }
            if {[dict exists $result $current $name]} {
                return -code error "simulation log prints $name twice in case $current"
            }
            number "$name of case $current" $value
            dict set result $current $name $value
        }
    }

    foreach name $cases {
        if {![dict exists $result $name]} {
            return -code error "simulation log has no case $name"
        }
        foreach figure $names {
            if {![dict exists $result $name $figure]} {
                return -code error "simulation log has no $figure in case $name"
            }
        }
    }
    return $result
}

# figures echoed once each as "name = value", outside any case. any error line
# voids the run
proc meas::log_values {text names} {
    log_errors $text

    set result [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\s*(\w+) = (\S+)\s*$} $line -> name value] && $name in $names} {
            if {[dict exists $result $name]} {
                return -code error "simulation log line $number prints $name a second time"
            }
            number $name $value
            dict set result $name $value
        }
    }
    foreach name $names {
        if {![dict exists $result $name]} {
            return -code error "simulation log has no $name"
        }
    }
    return $result
}
