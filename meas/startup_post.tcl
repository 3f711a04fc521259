source [file join [file dirname [info script]] meas.tcl]

set table [meas::run_table startup.txt {cm1 cm2 vgcm1 vgcm2 p1 p2 vcmi hold vsd11 vsd12 vsd21 vsd22}]
dict with table {}

lassign [meas::cm_settle $time $p1 $p2 $cm1 $cm2] settled errors
foreach name {cm1 cm2} error $errors {
    meas::figure ${name}_err_mv [expr {$error * 1e3}]
}
meas::figure cm_settle_us [expr {$settled * 1e6}]

# the deck runs from 10 us to 24.5 us at a charge tolerance of 1 pC, so the settling time and
# the filtering record must both lie outside that span
set coarse {10e-6 24.5e-6}
if {$settled > [lindex $coarse 0]} {
    return -code error "the common mode settles at $settled s, inside the run at 1 pC from [lindex $coarse 0] s"
}

# filtering after hold, one cycle after its release
set ends [lsort -real [concat [meas::phase_ends $time $p1] [meas::phase_ends $time $p2]]]
set release [lindex [meas::edges $time $hold [meas::logic_level] fall] 0]
if {$release < [lindex $coarse 1]} {
    return -code error "hold falls at $release s, inside the run at 1 pC that ends at [lindex $coarse 1] s"
}
set filtering [meas::after_time $ends [expr {$release + 500e-9}]]
if {[llength $filtering] < 40} {
    return -code error "only [llength $filtering] phase ends after hold is released, 40 needed"
}

# integrator 2's virtual ground creeps for tens of cycles after the release, so the worst
# distance is read over the whole record and its change over the last 10 cycles is printed
set references [meas::sample $time $vcmi $filtering]
foreach name {vgcm1 vgcm2} {
    set errors [lmap value [meas::sample $time [set $name] $filtering] reference $references {
        expr {$value - $reference}
    }]
    meas::figure vg_cm_err_mv [expr {[meas::worst [lmap error $errors {expr {abs($error)}}] max] * 1e3}]
    set last [expr {[llength $errors] - 1}]
    set rises [lmap index [list $last [expr {$last - 1}]] {
        expr {abs([lindex $errors $index] - [lindex $errors $index-20])}
    }]
    meas::figure vg_cm_rise_mv [expr {[meas::worst $rises max] * 1e3}]
}

set drops {}
foreach name {vsd11 vsd12 vsd21 vsd22} {
    lappend drops {*}[meas::sample $time [set $name] $filtering]
}
meas::figure follower_vsd_min_mv [expr {[meas::worst $drops min] * 1e3}]
meas::figure follower_vsd_max_mv [expr {[meas::worst $drops max] * 1e3}]
meas::figure vcmi_v [lindex $vcmi end]
