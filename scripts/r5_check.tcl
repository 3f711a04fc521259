# R5 cross-check of the design review: the operating points that the loop
# testbench gives the common modes (its dc paths hold the virtual grounds at vcmi
# and the outputs by a continuous replica of the cmfb) against a clocked
# start-up run, at the end of the last p1 and the last p2.
#
# usage: tclsh scripts/r5_check.tcl LOOP_DM_RUN STARTUP_RUN
#   LOOP_DM_RUN  run folder of loop_dm (its run.log)
#   STARTUP_RUN  run folder of startup at the same corner (its startup.txt)
#
# prints each difference in mV and the largest; exits 1 when one is over the
# review's 1 mV, or when a file, value or phase can't be read
source [file join [file dirname [file dirname [file normalize [info script]]]] meas meas.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh scripts/r5_check.tcl LOOP_DM_RUN STARTUP_RUN"
    exit 1
}
lassign $argv loop_run startup_run
set limit_mv 1.0

# clocked name, loop testbench name
set pairs {vgcm1 vg1_cm cm1 v1_cm vgcm2 vg2_cm cm2 out_cm}

set names {}
foreach phase {p1 p2} {
    foreach {clocked loop} $pairs {
        lappend names ${loop}_i1$phase
    }
}
set points [meas::log_values [meas::read_text log [file join $loop_run run.log]] $names]

set table [meas::read_table [file join $startup_run startup.txt] {cm1 cm2 vgcm1 vgcm2 p1 p2}]
dict with table {}

set worst 0.0
foreach phase {p1 p2} {
    set clock [set $phase]
    set level [expr {([tcl::mathfunc::max {*}$clock] + [tcl::mathfunc::min {*}$clock]) / 2.0}]
    set ends [meas::edges $time $clock $level fall]
    if {[llength $ends] < 2} {
        puts stderr "startup run has [llength $ends] falling edges of $phase, at least 2 needed"
        exit 1
    }
    # 2 ns before the last falling edge, and one cycle earlier to show what still moves
    set last [expr {[lindex $ends end] - 2e-9}]
    set before [expr {[lindex $ends end-1] - 2e-9}]
    foreach {clocked loop} $pairs {
        lassign [meas::sample $time [set $clocked] [list $before $last]] earlier value
        set diff_mv [expr {($value - [dict get $points ${loop}_i1$phase]) * 1e3}]
        set drift_mv [expr {($value - $earlier) * 1e3}]
        meas::figure ${loop}_${phase}_diff_mv $diff_mv
        meas::figure ${loop}_${phase}_last_cycle_mv $drift_mv
        set worst [expr {max($worst, abs($diff_mv))}]
    }
}
meas::figure worst_diff_mv $worst
if {$worst > $limit_mv} {
    puts "R5 cross-check misses: [format %.2f $worst] mV against $limit_mv mV"
    exit 1
}
puts "R5 cross-check met: [format %.2f $worst] mV against $limit_mv mV"
