source [file join [file dirname [info script]] meas.tcl]

set table [meas::run_table wake.txt {cm1 cm2 vgcm1 vgcm2 p1 p2 vcmi vcmi_ref hold pd}]
dict with table {}

set level [meas::logic_level]
set wake [lindex [meas::edges $time $pd $level fall] 0]
set release [lindex [meas::after_time [meas::edges $time $hold $level fall] $wake] 0]

# the common mode from pd falling, so no phase end of power-down or power-up counts
set first [lsearch -bisect -real $time $wake]
set names {time p1 p2 cm1 cm2}
foreach name $names {
    set woken($name) [lrange [set $name] $first end]
}
lassign [meas::cm_settle $woken(time) $woken(p1) $woken(p2) $woken(cm1) $woken(cm2)] settled errors
foreach name {cm1 cm2} error $errors {
    meas::figure ${name}_err_mv [expr {$error * 1e3}]
}
set ends [lsort -real [concat [meas::phase_ends $time $p1] [meas::phase_ends $time $p2]]]
set first_end [lindex [meas::after_time $ends $wake] 0]
meas::figure wake_cm_us [expr {(max($settled, $first_end) - $wake) * 1e6}]

# virtual grounds at the last phase end of hold, against the vcmi of a bias block that was never
# powered down; the filter's own vcmi is printed against the same reference
set last [lindex [lmap end $ends {if {$end > $wake && $end < $release} {set end} else continue}] end]
if {$last eq ""} {
    return -code error "no phase end between pd falling at $wake s and hold falling at $release s"
}
set reference [meas::sample $time $vcmi_ref [list $last]]
foreach name {vgcm1 vgcm2} {
    set value [meas::sample $time [set $name] [list $last]]
    meas::figure vg_cm_err_mv [expr {abs($value - $reference) * 1e3}]
}
meas::figure vcmi_err_mv [expr {([meas::sample $time $vcmi [list $last]] - $reference) * 1e3}]
meas::figure vcmi_v $reference
meas::figure release_us [expr {($release - $wake) * 1e6}]
