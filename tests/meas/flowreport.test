package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root meas meas.tcl]
set cases [file join $root tests cases]

proc case_text {name} {
    meas::read_text case [file join $::cases $name]
}

test flowreport-1.1 {corner report} -body {
    meas::corner_slacks [case_text flow_corners.rpt] {slow fast}
} -result {setup {slow 398.5561 fast 399.1208} hold {slow 0.5213 fast 0.1546}}

test flowreport-1.2 {worst slack of each check, slow corner listed first} -body {
    set slacks [meas::corner_slacks [case_text flow_corners.rpt] {slow fast}]
    list [meas::worst_keyed [dict get $slacks setup] min] [meas::worst_keyed [dict get $slacks hold] min]
} -result {{slow 398.5561} {fast 0.1546}}

test flowreport-1.3 {worst slack of each check, fast corner listed first} -body {
    set slacks [meas::corner_slacks [case_text flow_corners_fast_first.rpt] {slow fast}]
    list [meas::worst_keyed [dict get $slacks setup] min] [meas::worst_keyed [dict get $slacks hold] min]
} -result {{slow 398.5561} {fast 0.1546}}

test flowreport-1.4 {negative slack is read as it is} -body {
    dict get [meas::corner_slacks "slow setup -0.0210\nslow hold 0.3\n" slow] setup slow
} -result -0.0210

test flowreport-1.5 {route metrics} -body {
    meas::flow_metric [case_text route_metrics.json] detailedroute__route__drc_errors
} -result 0

test flowreport-1.6 {clean route leaves an empty DRC report} -body {
    meas::route_violations [case_text route_drc_clean.rpt]
} -result 0

test flowreport-1.7 {three violations} -body {
    meas::route_violations [case_text route_drc_three.rpt]
} -result 3

# failures
test flowreport-2.1 {corner missing a check} -body {
    meas::corner_slacks [case_text flow_corners_missing.rpt] {slow fast}
} -returnCodes error -result {corner report has no hold slack at fast}

test flowreport-2.2 {nan slack} -body {
    meas::corner_slacks [case_text flow_corners_nan.rpt] {slow fast}
} -returnCodes error -result {hold slack at fast is not a finite number: "-nan"}

test flowreport-2.3 {slack with a unit after it} -body {
    meas::corner_slacks [case_text flow_corners_garbled.rpt] {slow fast}
} -returnCodes error -result {corner report line 4 is not understood: "fast hold 0.1546 ns"}

test flowreport-2.4 {unknown corner} -body {
    meas::corner_slacks [case_text flow_corners_corner.rpt] {slow fast}
} -returnCodes error -result {corner report line 3 names corner nokit, expected one of slow fast}

test flowreport-2.5 {check given twice} -body {
    meas::corner_slacks [case_text flow_corners_twice.rpt] {slow fast}
} -returnCodes error -result {corner report gives the hold slack at fast twice}

test flowreport-2.6 {empty corner report} -body {
    meas::corner_slacks "" {slow fast}
} -returnCodes error -result {corner report has no setup slack at slow}

test flowreport-2.7 {metric missing} -body {
    meas::flow_metric [case_text route_metrics_missing.json] detailedroute__route__drc_errors
} -returnCodes error -result {metrics have no detailedroute__route__drc_errors}

test flowreport-2.8 {metric that is a word} -body {
    meas::flow_metric [case_text route_metrics_word.json] detailedroute__route__drc_errors
} -returnCodes error -result {detailedroute__route__drc_errors is not a finite number: "n/a"}

test flowreport-2.9 {metrics file cut short} -body {
    meas::flow_metric [case_text route_metrics_cut.json] detailedroute__route__drc_errors
} -returnCodes error -result {metrics are not a JSON object}

test flowreport-2.10 {DRC report that starts inside a record} -body {
    meas::route_violations [case_text route_drc_orphan.rpt]
} -returnCodes error -result "DRC report line 1 is not understood: \"\tsrcs: net:_21_\""

test flowreport-2.11 {DRC report with other text} -body {
    meas::route_violations [case_text route_drc_garbled.rpt]
} -returnCodes error -result {DRC report line 1 is not understood: "Detailed routing stopped before its first iteration"}

cleanupTests
