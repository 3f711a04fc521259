source [file join [file dirname [info script]] meas.tcl]

set table [meas::run_table startup.txt {cm1 cm2 vgcm1 vgcm2 p1 p2 vcmi hold vsd11 vsd12 vsd21 vsd22}]
dict with table {}

# settled levels, at the end of each phase
set ends [lsort -real [concat [meas::phase_ends $time $p1] [meas::phase_ends $time $p2]]]
set cases {}
foreach name {cm1 cm2} {
    set samples [meas::sample $time [set $name] $ends]
    lappend cases $name [meas::last_outside $ends $samples 0.6 0.01]
    meas::figure ${name}_err_mv [expr {([lindex $samples end] - 0.6) * 1e3}]
}
lassign [meas::worst_keyed $cases max] slowest settled
meas::figure cm_settle_us [expr {$settled * 1e6}]

# filtering after hold, one cycle after its release
set release [lindex [meas::edges $time $hold [meas::logic_level] fall] 0]
set filtering [meas::after_time $ends [expr {$release + 500e-9}]]
if {[llength $filtering] < 40} {
    return -code error "only [llength $filtering] phase ends after hold is released, 40 needed"
}
set references [meas::sample $time $vcmi $filtering]
foreach name {vgcm1 vgcm2} {
    set errors [lmap value [meas::sample $time [set $name] $filtering] reference $references {
        expr {abs($value - $reference)}
    }]
    meas::figure vg_cm_err_mv [expr {[meas::worst $errors max] * 1e3}]
}

set drops {}
foreach name {vsd11 vsd12 vsd21 vsd22} {
    lappend drops {*}[meas::sample $time [set $name] $filtering]
}
meas::figure follower_vsd_min_mv [expr {[meas::worst $drops min] * 1e3}]
meas::figure follower_vsd_max_mv [expr {[meas::worst $drops max] * 1e3}]
meas::figure vcmi_v [lindex $vcmi end]
