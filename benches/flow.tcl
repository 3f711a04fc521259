# usage: tclsh benches/flow.tcl
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas meas.tcl]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

if {![info exists env(FLOW_HOME)] || ![file isfile [file join $env(FLOW_HOME) Makefile]]} {
    fail "FLOW_HOME does not hold the OpenROAD flow scripts"
}
set work [file join $root build flow]
set log [file join $work flow.log]
set platform ihp-sg13g2
set design olobiquad_seq
set corners {slow fast}

# routed from an empty work folder, with none of the caller's make options
file delete -force $work
file mkdir $work
foreach name {MAKEFLAGS MFLAGS MAKEOVERRIDES MAKELEVEL} {
    unset -nocomplain env($name)
}
set start [clock seconds]
if {[catch {exec make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=$work finish >& $log} message]} {
    fail "the flow stopped ($message), see $log"
}
puts stderr "flow: routed in [expr {[clock seconds] - $start}] s, log $log"

set reports [file join $work reports $platform $design base]
set logs [file join $work logs $platform $design base]
if {[catch {
    set slacks [meas::corner_slacks [meas::read_text "corner report" [file join $reports 6_corners.rpt]] $corners]
    set metrics [meas::read_text "final metrics" [file join $logs 6_report.json]]
    set route_metrics [meas::read_text "route metrics" [file join $logs 5_2_route.json]]
    set drc [meas::route_violations [meas::read_text "DRC report" [file join $reports 5_route_drc.rpt]]]
    set route_errors [meas::flow_metric $route_metrics detailedroute__route__drc_errors]

    # the corner report must agree with the flow's own worst slack
    foreach check {setup hold} {
        set worst($check) [meas::worst_keyed [dict get $slacks $check] min]
        set flow_worst [meas::flow_metric $metrics finish__timing__${check}__ws]
        if {abs([lindex $worst($check) 1] - $flow_worst) > 1e-3} {
            error "worst $check slack is [lindex $worst($check) 1] ns in the corner report, $flow_worst ns in the metrics"
        }
        dict for {corner value} [dict get $slacks $check] {
            puts stderr "flow: $check slack at $corner $value ns"
        }
    }
    if {$drc != $route_errors} {
        error "the DRC report lists $drc violations, the route metrics $route_errors"
    }
} message]} {
    fail $message
}

meas::figure setup_slack_ns [lindex $worst(setup) 1] %.4f
meas::figure hold_slack_ns [lindex $worst(hold) 1] %.4f
meas::figure route_violations $drc %d
