# writes clocked waveform tables in the form the testbenches write, for the post-script tests

namespace eval runs {
    variable period 500e-9
    variable vdd 1.2
}

proc runs::write {path names rows} {
    set fd [open $path w]
    puts $fd [join $names " "]
    foreach row $rows {
        puts $fd [join [lmap x $row {format %.9e $x}] " "]
    }
    close $fd
}

# phase 1 high from 250 ns to 495 ns of every period, with 2 ns edges
proc runs::p1 {t} {
    variable period
    variable vdd
    set phase [expr {fmod($t, $period)}]
    if {$phase < 249e-9 || $phase > 496e-9} {
        return 0.0
    }
    if {$phase < 251e-9} {
        return [expr {$vdd * ($phase - 249e-9) / 2e-9}]
    }
    if {$phase > 494e-9} {
        return [expr {$vdd * (496e-9 - $phase) / 2e-9}]
    }
    return $vdd
}

# output of the loop model sampled in phase 1, held from 100 ns into phase 2
proc runs::response {path fit release step cycles low high offset {scale 1.0}} {
    variable period
    variable vdd
    dict with fit {}
    set y [list 0.0 0.0]
    set u {}
    set rows {}
    for {set k 0} {$k < $cycles} {incr k} {
        lappend u [expr {$k >= $step ? $high : $low}]
        if {$k > $release + 1} {
            lappend y [expr {-$a1 * [lindex $y end] - $a2 * [lindex $y end-1] + $b2 * [lindex $u end-2]}]
        } elseif {$k > 1} {
            lappend y 0.0
        }
        set now [lindex $y end]
        set before [lindex $y end-1]
        foreach offset_ns {0 100 249 251 255 494 496} {
            set t [expr {($k * $period) + $offset_ns * 1e-9}]
            set out [expr {$offset_ns < 100 ? $before : $now}]
            set in [expr {$t >= $step * $period + 100e-9 ? $high : $low}]
            set hold [expr {$t < $release * $period + 255e-9 ? $vdd : 0.0}]
            lappend rows [list $t [expr {$scale * $out + $offset}] $in [p1 $t] $hold]
        }
    }
    write $path {time vout vin p1 hold} $rows
}

# an exponential approach after the sar gate closes, inside one phase 1
proc runs::settling {path final kick tau {held_offset 0.0}} {
    variable vdd
    # the gate's edge crosses half the supply half-way between two points
    set connect 251.5e-9
    set rows {}
    for {set n 0} {$n <= 600} {incr n} {
        set t [expr {$n * 1e-9}]
        set vout [expr {$t < $connect ? $final + $held_offset : $final + $kick * exp(-($t - $connect) / $tau)}]
        set sar [expr {$t < $connect ? 0.0 : ($t > 492e-9 ? 0.0 : $vdd)}]

        # the p cascode dips to 120 mV in the window, the n sink to 30 mV before it
        set window [expr {$t > 300e-9 && $t < 310e-9}]
        set cascode_p [expr {$window ? 0.12 : 0.2}]
        set sink_n [expr {$t < 100e-9 ? 0.03 : 0.25}]
        lappend rows [list $t $vout 0.6 [p1 $t] $sar 0.3 $cascode_p 0.2 0.25 0.3 0.2 0.2 $sink_n]
    }
    write $path {time vout vocm p1 sar source_p cascode_p ncascode_p sink_p source_n cascode_n ncascode_n sink_n} $rows
}

# two common modes decaying to 0.6 V with their own time constants
# integrator 2's virtual ground moves to vg_error from vcmi after release, at once or with
# time constant vg_tau (negative for a growing departure)
proc runs::startup {path tau1 tau2 size cycles {vg_error 0.0} {release 25.25e-6} {vg_tau 0.0}} {
    variable period
    variable vdd
    set rows {}
    for {set n 0} {$n <= $cycles * 50} {incr n} {
        set t [expr {$n * $period / 50}]
        set p1 [p1 $t]
        set p2 [p1 [expr {$t + $period / 2}]]
        set hold [expr {$t < $release ? $vdd : 0.0}]

        # after release, integrator 2's virtual ground sits off vcmi and one follower drops 50 mV
        set after [expr {$t >= $release}]
        set vg2 [expr {0.37 + $after * [vg_departure $vg_error $vg_tau [expr {$t - $release}]]}]
        set vsd [expr {0.2 - $after * 0.05}]
        lappend rows [list $t [expr {0.6 + $size * exp(-$t / $tau1)}] [expr {0.6 + $size * exp(-$t / $tau2)}] \
            0.37 $vg2 $p1 $p2 0.37 $hold 0.2 0.2 $vsd 0.3]
    }
    write $path {time cm1 cm2 vgcm1 vgcm2 p1 p2 vcmi hold vsd11 vsd12 vsd21 vsd22} $rows
}

proc runs::vg_departure {size tau elapsed} {
    if {$tau == 0.0} {
        return $size
    }
    expr {$size * (1.0 - exp(-$elapsed / $tau))}
}

# the common modes alone, as the ramped start-up testbench writes them
proc runs::startup_ramp {path tau1 tau2 size cycles {start 0.0}} {
    variable period
    set rows {}
    for {set n 0} {$n <= $cycles * 50} {incr n} {
        set t [expr {$n * $period / 50}]
        set elapsed [expr {max(0.0, $t - $start)}]
        lappend rows [list $t [expr {0.6 + $size * exp(-$elapsed / $tau1)}] \
            [expr {0.6 + $size * exp(-$elapsed / $tau2)}] [p1 $t] [p1 [expr {$t + $period / 2}]]]
    }
    write $path {time cm1 cm2 p1 p2} $rows
}

# a tone through a gain and a delay, ready from a given time
proc runs::function {path gain delay ready cycles} {
    variable period
    variable vdd
    set w [expr {2.0 * acos(-1.0) * 10e3}]
    set rows {}
    for {set n 0} {$n <= $cycles * 10} {incr n} {
        set t [expr {$n * $period / 10}]
        lappend rows [list $t [expr {0.4 * $gain * sin($w * ($t - $delay))}] [expr {0.4 * sin($w * $t)}] \
            [p1 $t] [expr {$t >= $ready ? $vdd : 0.0}]]
    }
    write $path {time vout vin p1 ready} $rows
}
