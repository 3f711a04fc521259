namespace eval meas {}

# phases held longer than least, each as {phase start end}, in time order
proc meas::slow_phases {t phases least} {
    number least $least
    set level [logic_level]
    set found {}
    dict for {name v} $phases {
        waveform $t $v
        # the waveform is valid, so an error here only means that it has no such edge
        if {[catch {edges $t $v $level rise} rises]} {
            set rises {}
        }
        if {[catch {edges $t $v $level fall} falls]} {
            set falls {}
        }
        foreach start $rises {
            set end ""
            foreach fall $falls {
                if {$fall > $start} {
                    set end $fall
                    break
                }
            }
            if {$end ne "" && $end - $start > $least} {
                lappend found [list $name $start $end]
            }
        }
    }
    if {[llength $found] == 0} {
        return -code error "no phase is held longer than $least s"
    }
    lsort -real -index 1 $found
}

# least-squares slope of v at the given times, which the caller places between
# clock edges, so the dense time steps and spikes around each edge carry no weight
proc meas::drift {t v times} {
    waveform $t $v
    numbers times $times 3
    increasing times $times
    if {[lindex $times 0] < [lindex $t 0] || [lindex $times end] > [lindex $t end]} {
        return -code error "drift times [lindex $times 0] to [lindex $times end] lie outside the record"
    }
    set values [sample $t $v $times]
    set count [llength $times]
    set mean_t 0.0
    set mean_v 0.0
    foreach time $times value $values {
        set mean_t [expr {$mean_t + $time / $count}]
        set mean_v [expr {$mean_v + $value / $count}]
    }
    set sxy 0.0
    set sxx 0.0
    foreach time $times value $values {
        set sxy [expr {$sxy + ($time - $mean_t) * ($value - $mean_v)}]
        set sxx [expr {$sxx + ($time - $mean_t) ** 2}]
    }
    expr {$sxy / $sxx}
}

# instants midway between the edges of a clock of the given half period, from start to end
proc meas::quiet_times {start end first_edge half} {
    foreach name {start end first_edge half} {
        number $name [set $name]
    }
    if {$half <= 0.0} {
        return -code error "half period must be positive, not $half"
    }
    set k [expr {int(ceil(($start - $first_edge) / $half - 0.5))}]
    set times {}
    while {[set time [expr {$first_edge + ($k + 0.5) * $half}]] <= $end} {
        if {$time >= $start} {
            lappend times $time
        }
        incr k
    }
    return $times
}

# Bound on the differential output offset from charge lost at the virtual grounds,
# each given as the single-ended droop across its integrating capacitor over one
# cycle. Each droop is taken as unmatched (one side only), and the loop's DC
# solution carries it out: integrator 2 moves v1 by CI2 d2 / Ca, which integrator 1
# balances through Cd, and integrator 1's own charge through Cfb.
proc meas::offset_bound {counts droop1 droop2} {
    foreach name {ci1 cfb cd ci2 ca} {
        if {[catch {dict get $counts $name} count]} {
            return -code error "unit counts have no $name"
        }
        number $name $count
        if {$count <= 0} {
            return -code error "unit count of $name must be positive, not $count"
        }
        set $name [expr {double($count)}]
    }
    numbers droop1 $droop1
    numbers droop2 $droop2
    set worst1 [worst [lmap x $droop1 {expr {abs($x)}}] max]
    set worst2 [worst [lmap x $droop2 {expr {abs($x)}}] max]
    expr {$ci1 * $worst1 / $cfb + $cd * $ci2 * $worst2 / ($ca * $cfb)}
}
