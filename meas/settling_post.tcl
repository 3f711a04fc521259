source [file join [file dirname [info script]] meas.tcl]

set stack {source_p cascode_p ncascode_p sink_p source_n cascode_n ncascode_n sink_n}
set table [meas::run_table settling.txt [list vout vocm p1 sar {*}$stack]]
dict with table {}

set level [meas::logic_level]
set connect [lindex [meas::edges $time $sar $level rise] 0]
set end [lindex [meas::after_time [meas::phase_ends $time $p1 1e-9] $connect] 0]
lassign [meas::sample $time $vout [list $connect $end]] kicked final
lassign [meas::sample $time $vocm [list $connect]] cm_start

# held output, 2 ns before the sar connects
lassign [meas::sample $time $vout [list [expr {$connect - 2e-9}]]] held

set cm_peak 0.0
set least [dict create]
foreach name $stack {
    dict set least $name Inf
}
foreach t $time cm $vocm {*}[concat {*}[lmap name $stack {list $name [set $name]}]] {
    if {$t < $connect || $t > $end} continue
    set cm_peak [expr {max($cm_peak, abs($cm - $cm_start))}]
    foreach name $stack {
        dict set least $name [expr {min([dict get $least $name], [set $name])}]
    }
}

meas::figure t_settle_ns [expr {[meas::settle $time $vout $connect $end] * 1e9}]
meas::figure vout_held_v $held
meas::figure vout_final_v $final
meas::figure held_minus_final_mv [expr {($held - $final) * 1e3}]
meas::figure window_ns [expr {($end - $connect) * 1e9}]
meas::figure cm_peak_mv [expr {$cm_peak * 1e3}]
foreach device {source cascode ncascode sink} {
    set drop [expr {min([dict get $least ${device}_p], [dict get $least ${device}_n])}]
    meas::figure ${device}_vds_min_mv [expr {$drop * 1e3}]
}
