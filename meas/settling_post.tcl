source [file join [file dirname [info script]] meas.tcl]

set stack {source_p cascode_p ncascode_p sink_p source_n cascode_n ncascode_n sink_n}
set table [meas::run_table settling.txt [list vout vocm p1 sar {*}$stack]]
dict with table {}

set level [meas::logic_level]
set connect [lindex [meas::edges $time $sar $level rise] 0]
# the window ends 1 ns before the sar opens, its sampling instant, or before p1 ends if that
# comes first, so the sar gate's own kick as it opens stays out of the final value
set opened [lindex [meas::after_time [meas::edges $time $sar $level fall] $connect] 0]
set end [expr {min([lindex [meas::after_time [meas::phase_ends $time $p1 1e-9] $connect] 0], $opened - 1e-9)}]
lassign [meas::sample $time $vout [list $connect $end]] kicked final
lassign [meas::sample $time $vocm [list $connect]] cm_start

# held output, 2 ns before the sar connects
lassign [meas::sample $time $vout [list [expr {$connect - 2e-9}]]] held

# the window from connection to its end
set inside [lmap t $time {expr {$t >= $connect && $t <= $end}}]
proc window {values} {
    lmap value $values keep $::inside {if {$keep} {set value} else continue}
}
set cm_peak [meas::worst [lmap cm [window $vocm] {expr {abs($cm - $cm_start)}}] max]

meas::figure t_settle_ns [expr {[meas::settle $time $vout $connect $end] * 1e9}]
meas::figure vout_held_v $held
meas::figure vout_final_v $final
meas::figure held_minus_final_mv [expr {($held - $final) * 1e3}]
meas::figure window_ns [expr {($end - $connect) * 1e9}]
meas::figure cm_peak_mv [expr {$cm_peak * 1e3}]
foreach device {source cascode ncascode sink} {
    set drop [meas::worst [concat [window [set ${device}_p]] [window [set ${device}_n]]] min]
    meas::figure ${device}_vds_min_mv [expr {$drop * 1e3}]
}
