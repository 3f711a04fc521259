source [file join [file dirname [info script]] meas.tcl]

set table [meas::run_table startup_ramp.txt {cm1 cm2 p1 p2}]
dict with table {}

lassign [meas::cm_settle $time $p1 $p2 $cm1 $cm2] settled errors
foreach name {cm1 cm2} error $errors {
    meas::figure ${name}_err_mv [expr {$error * 1e3}]
}
meas::figure cm_settle_us [expr {$settled * 1e6}]
