namespace eval meas {}

apply {{directory} {
    foreach name {check lsq table sample biquad coeff settle worst tone bench netlist spicelog simlog flowreport noise thd model changes symmetry startup tian codes} {
        uplevel #0 [list source [file join $directory $name.tcl]]
    }
}} [file dirname [file normalize [info script]]]

package provide meas 1.0
