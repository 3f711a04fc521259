namespace eval meas {}

# last time each integrator's output common mode is more than 10 mV from vcm, sampled at
# the end of each phase; the slower integrator's time and each one's final error
proc meas::cm_settle {time p1 p2 cm1 cm2 {vcm 0.6} {band 0.01}} {
    set ends [lsort -real [concat [phase_ends $time $p1] [phase_ends $time $p2]]]
    set cases {}
    set errors {}
    foreach name {cm1 cm2} {
        set samples [sample $time [set $name] $ends]
        lappend cases $name [last_outside $ends $samples $vcm $band]
        lappend errors [expr {[lindex $samples end] - $vcm}]
    }
    lassign [worst_keyed $cases max] slowest settled
    list $settled $errors
}
