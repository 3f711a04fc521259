# writes sampled records of a 50 kHz tone at 2 MHz for the THD tests

set here [file dirname [file normalize [info script]]]
set pi [expr {acos(-1.0)}]

# 0.4 V tone with its third harmonic at -70 dB, one row a cycle, rows from 25.5 us
proc record {name {skip -1}} {
    global here pi
    set third [expr {0.4 * pow(10.0, -70.0 / 20.0)}]
    set channel [open [file join $here $name] w]
    puts $channel "time vin vout hold ready"
    for {set n 0} {$n < 200} {incr n} {
        if {$n == $skip} continue
        set t [expr {25.5e-6 + $n * 500e-9}]
        set x [expr {2.0 * $pi * 50e3 * $t}]
        set vin [expr {0.4 * sin($x)}]
        set vout [expr {0.4 * sin($x - 0.7) + $third * sin(3.0 * ($x - 0.7) + 0.4) + 2e-3}]
        puts $channel [format "%.9e %.12e %.12e 0 %d" $t $vin $vout [expr {$n >= 20}]]
    }
    close $channel
}

record thd_record.txt
record thd_gap.txt 100
