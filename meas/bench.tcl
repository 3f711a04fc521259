namespace eval meas {}

# a run's waveform table, written by the deck into its run folder
proc meas::run_table {name columns} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        return -code error "SIGNOFF_DIR is not set, so there is no run folder to read"
    }
    read_table [file join $::env(SIGNOFF_DIR) $name] $columns
}

proc meas::logic_level {} {
    if {![info exists ::env(SIGNOFF_VDD)]} {
        return -code error "SIGNOFF_VDD is not set, so the logic threshold is unknown"
    }
    number SIGNOFF_VDD $::env(SIGNOFF_VDD)
    expr {$::env(SIGNOFF_VDD) / 2.0}
}

# sampling instants just ahead of the falling edges of a phase
proc meas::phase_ends {t phase {guard 2e-9}} {
    set level [logic_level]
    lmap time [edges $t $phase $level fall] {expr {$time - $guard}}
}

proc meas::after_time {times start} {
    set kept [lmap time $times {if {$time > $start} {set time} else continue}]
    if {[llength $kept] == 0} {
        return -code error "no sampling instant after $start"
    }
    return $kept
}

proc meas::figure {name value {format %.5g}} {
    number $name $value
    puts "$name = [format $format $value]"
}

# ngspice start-up file of a command testbench's run folder: one thread, the kit's OSDI models
proc meas::write_spiceinit {dir pdk_root {lines {}}} {
    set osdi [file join $pdk_root ihp-sg13g2 libs.tech ngspice osdi]
    set channel [open [file join $dir .spiceinit] w]
    puts $channel "set num_threads=1"
    puts $channel "set ng_nomodcheck"
    foreach line $lines {
        puts $channel $line
    }
    foreach name {psp103 psp103_nqs r3_cmc mosvar} {
        puts $channel "osdi [file join $osdi $name.osdi]"
    }
    close $channel
}
