namespace eval meas {
    variable boltzmann 1.380649e-23
}

# the loop, one step per clock cycle, with a unit charge injected at one point
#   (1 + d) v1' = v1 + b u - bfb v2 + inject1
#   v2' = v2 + c v1 + inject2
# in: input branch (b), fb: feedback branch (bfb), d: damping branch (d),
# a: integrator 2's input branch (c), ota1 and ota2: charge that each ota's
# noise leaves on its integrating capacitor through every input branch
proc meas::noise_weights {coefficients} {
    foreach name {b bfb c d} {
        if {![dict exists $coefficients $name]} {
            return -code error "coefficients have no $name"
        }
        set $name [dict get $coefficients $name]
        number $name [set $name]
    }
    dict create \
        in [list $b 0.0] fb [list [expr {-$bfb}] 0.0] d [list $d 0.0] a [list 0.0 $c] \
        ota1 [list [expr {$b + $bfb + $d}] 0.0] ota2 [list 0.0 $c]
}

# sum of the squared impulse response from one injection point to v2
proc meas::noise_gain {coefficients source {cycles 20000}} {
    set weights [noise_weights $coefficients]
    if {![dict exists $weights $source]} {
        return -code error "no noise source \"$source\", only [join [dict keys $weights] {, }]"
    }
    index cycles $cycles
    lassign [dict get $weights $source] w1 w2
    set b [dict get $coefficients b]
    set bfb [dict get $coefficients bfb]
    set c [dict get $coefficients c]
    set d [dict get $coefficients d]

    set v1 [expr {$w1 / (1.0 + $d)}]
    set v2 $w2
    set sum 0.0
    for {set n 0} {$n < $cycles} {incr n} {
        set sum [expr {$sum + $v2 * $v2}]
        set next1 [expr {($v1 - $bfb * $v2) / (1.0 + $d)}]
        set v2 [expr {$v2 + $c * $v1}]
        set v1 $next1
    }
    if {$sum != $sum || $sum <= 0.0} {
        return -code error "noise gain of $source is not a positive number"
    }
    return $sum
}

# output noise of the filter, differential, as an estimate:
#   every switched capacitor leaves kT/C on each side in each phase, 4 kT/C differential per cycle
#   each ota's white input noise density s is sampled with the noise bandwidth pi/2 beta gbw
#   of its integrating phase, and ota2's is held again in the sar phase with beta about 1
# counts: unit counts ci1 cin cfb cd ci2 ca; unit: one unit's capacitance in farad
proc meas::noise_estimate {counts unit density gbw temp} {
    variable boltzmann
    foreach name {unit density gbw temp} {
        number $name [set $name]
        if {[set $name] <= 0.0} {
            return -code error "$name must be positive, not [set $name]"
        }
    }
    set coefficients [coefficients $counts]
    foreach name {ci1 cin cfb cd ci2 ca} {
        set $name [dict get $counts $name]
    }
    set kt [expr {$boltzmann * $temp}]
    set s [expr {$density * $density}]
    set beta1 [expr {double($ci1) / ($ci1 + $cin + $cfb + $cd)}]
    set beta2 [expr {double($ci2) / ($ci2 + $ca)}]

    set variance [dict create \
        in [expr {4.0 * $kt / ($cin * $unit)}] \
        fb [expr {4.0 * $kt / ($cfb * $unit)}] \
        d [expr {4.0 * $kt / ($cd * $unit)}] \
        a [expr {4.0 * $kt / ($ca * $unit)}] \
        ota1 [expr {$s * acos(-1) / 2.0 * $beta1 * $gbw}] \
        ota2 [expr {$s * acos(-1) / 2.0 * $beta2 * $gbw}]]

    set parts [dict create]
    set total 0.0
    dict for {source value} $variance {
        set part [expr {$value * [noise_gain $coefficients $source]}]
        dict set parts $source $part
        set total [expr {$total + $part}]
    }
    set held [expr {$s * acos(-1) / 2.0 * $gbw}]
    dict set parts held $held
    set total [expr {$total + $held}]
    dict create parts $parts total_uv [expr {sqrt($total) * 1e6}]
}
