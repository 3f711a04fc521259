namespace eval meas {}

# amplitude of bin k of a record, a cosine of that amplitude reading exactly it
proc meas::dft_amplitude {values k} {
    set count [llength $values]
    set w [expr {2.0 * acos(-1.0) * $k / $count}]
    set re 0.0
    set im 0.0
    set n 0
    foreach x $values {
        set re [expr {$re + $x * cos($w * $n)}]
        set im [expr {$im - $x * sin($w * $n)}]
        incr n
    }
    expr {2.0 * hypot($re, $im) / $count}
}

# THD of a record holding exactly periods tone periods, over harmonics 2 to
# harmonics, or every harmonic below the Nyquist bin when harmonics is empty
proc meas::thd {values periods {harmonics ""}} {
    numbers values $values 8
    index periods $periods
    set count [llength $values]
    if {$periods < 1} {
        return -code error "the record must hold at least one tone period, not $periods"
    }
    set highest [expr {($count - 1) / (2 * $periods)}]
    if {$harmonics eq ""} {
        set harmonics $highest
    }
    index harmonics $harmonics
    if {$harmonics < 2} {
        return -code error "at least the second harmonic is needed, not $harmonics"
    }
    if {$harmonics > $highest} {
        return -code error "harmonic $harmonics of $periods periods in $count samples is not below the Nyquist bin"
    }

    # the mean is taken out so a large offset costs no precision
    set mean [expr {[tcl::mathop::+ {*}$values] / $count}]
    set values [lmap x $values {expr {$x - $mean}}]

    set fundamental [dft_amplitude $values $periods]
    set largest [tcl::mathfunc::max {*}[lmap x $values {expr {abs($x)}}]]
    if {$fundamental <= 1e-9 * $largest || $fundamental == 0.0} {
        return -code error "the record has no tone at bin $periods"
    }
    set power 0.0
    set amplitudes {}
    for {set h 2} {$h <= $harmonics} {incr h} {
        set amplitude [dft_amplitude $values [expr {$h * $periods}]]
        lappend amplitudes $amplitude
        set power [expr {$power + $amplitude * $amplitude}]
    }
    if {$power == 0.0} {
        return -code error "the harmonics have no power, so THD is not a finite figure"
    }
    dict create thd_db [expr {10.0 * log10($power / ($fundamental * $fundamental))}] \
        fundamental $fundamental harmonics $amplitudes
}

# rows of a sampled record from the first at or after start, exactly periods
# tone periods long, with the rows evenly spaced at the sample rate
proc meas::tone_record {t values start periods f fs} {
    waveform $t $values
    number start $start
    index periods $periods
    number f $f
    number fs $fs
    if {$f <= 0.0 || $fs <= 0.0 || $periods < 1} {
        return -code error "tone frequency, sample rate and periods must be positive"
    }
    set length [expr {$periods * $fs / $f}]
    set count [expr {round($length)}]
    if {abs($length - $count) > 1e-6 * $length} {
        return -code error "$periods periods of $f Hz are not a whole number of samples at $fs Hz"
    }

    set first -1
    set i 0
    foreach time $t {
        if {$time >= $start} {
            set first $i
            break
        }
        incr i
    }
    if {$first < 0 || $first + $count > [llength $t]} {
        return -code error "the record has fewer than $count samples from $start s"
    }
    set last [expr {$first + $count - 1}]
    set times [lrange $t $first $last]
    set step [expr {1.0 / $fs}]
    set previous [lindex $times 0]
    foreach time [lrange $times 1 end] {
        if {abs($time - $previous - $step) > 1e-3 * $step} {
            return -code error "samples at $previous s and $time s are not one sample period apart"
        }
        set previous $time
    }
    lrange $values $first $last
}
