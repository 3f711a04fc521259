package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root meas meas.tcl]
source [file join $root tests cases make_runs.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] olobiquad-post-[pid]]
file mkdir $scratch
configure -tmpdir $scratch

proc near {value expected tol} {
    if {abs($value - $expected) > $tol} {
        return "$value is not within $tol of $expected"
    }
    return ok
}

# runs a post script on a folder and returns each figure with all its printed values
proc post_all {script folder {vdd 1.2} args} {
    set figures {}
    set saved [array get ::env]
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_VDD) $vdd
    set status [catch {exec [info nameofexecutable] [file join $::root meas $script] {*}$args 2>@1} output]
    array unset ::env SIGNOFF_*
    array set ::env $saved
    if {$status} {
        return -code error $output
    }
    foreach line [split $output \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            return -code error "unparsed line \"$line\""
        }
        dict lappend figures $name $value
    }
    return $figures
}

# the same, with the last value of each figure
proc post {script folder {vdd 1.2} args} {
    set figures {}
    dict for {name values} [post_all $script $folder $vdd {*}$args] {
        dict set figures $name [lindex $values end]
    }
    return $figures
}

proc fresh {name} {
    set folder [makeDirectory $name]
    file delete -force {*}[glob -nocomplain -directory $folder *]
    return $folder
}

set model [meas::loop_model [expr {3.0 / 41}] [expr {3.0 / 41}] [expr {3.0 / 53}] [expr {4.0 / 41}]]
set expected [dict get [meas::coefficients {ci1 41 cin 3 cfb 3 cd 4 ci2 53 ca 3}] gain_20k_db]

test response-known {the response post script reads the loop model's gain and unity dc gain} -body {
    set folder [fresh response]
    runs::response [file join $folder response.txt] $model 50 70 160 -0.2 0.2 0.004
    set figures [post response_post.tcl $folder]
    list [near [dict get $figures gain_20k_db] $expected 0.005] \
        [near [dict get $figures dc_gain_db] 0.0 0.005] \
        [near [dict get $figures release_us] 25.253 0.001]
} -result {ok ok ok}

test response-half {a response at half scale reads -6.02 db of dc gain} -body {
    set folder [fresh half]
    runs::response [file join $folder response.txt] $model 50 70 160 -0.2 0.2 0.0 0.5
    near [dict get [post response_post.tcl $folder] dc_gain_db] -6.0206 0.005
} -result ok

test response-inverted {an inverted output is refused} -body {
    set folder [fresh inverted]
    runs::response [file join $folder response.txt] $model 50 70 160 -0.2 0.2 0.0 -1.0
    post response_post.tcl $folder
} -returnCodes error -match glob -result {*inverted*}

test response-release-coarse {a release inside a span that the deck runs at 1 pC is refused} -body {
    set folder [fresh early]
    runs::response [file join $folder response.txt] $model 40 70 160 -0.2 0.2 0.0
    post response_post.tcl $folder 1.2 -quiet 24.5e-6
} -returnCodes error -match glob -result {*hold falls*inside the run at 1 pC*}

test response-missing {a run folder without its table fails} -body {
    post response_post.tcl [fresh missing]
} -returnCodes error -match glob -result {*response.txt*}

test response-garbled {a garbled row fails} -body {
    set folder [fresh garbled]
    set path [file join $folder response.txt]
    runs::response $path $model 50 70 160 -0.2 0.2 0.0
    set fd [open $path a]
    puts $fd "1e-3 0.1 nonsense 0.0 0.0"
    close $fd
    post response_post.tcl $folder
} -returnCodes error -match glob -result {*}

test response-no-vdd {a run without SIGNOFF_VDD fails} -body {
    set folder [fresh novdd]
    runs::response [file join $folder response.txt] $model 50 70 160 -0.2 0.2 0.0
    post response_post.tcl $folder ""
} -returnCodes error -match glob -result {*SIGNOFF_VDD*}

test settling-known {settling of an exponential is tau ln(kick / band)} -body {
    set folder [fresh settle]
    runs::settling [file join $folder settling.txt] 0.4 -0.3 10e-9
    near [dict get [post settling_post.tcl $folder] t_settle_ns] [expr {10.0 * log(0.3 / 0.0004)}] 0.5
} -result ok

test settling-below {settling from below a negative final value} -body {
    set folder [fresh below]
    runs::settling [file join $folder settling.txt] -0.4 -0.3 10e-9
    near [dict get [post settling_post.tcl $folder] t_settle_ns] [expr {10.0 * log(0.3 / 0.0004)}] 0.5
} -result ok

test settling-slower {twice the time constant reads twice the time} -body {
    set folder [fresh slower]
    runs::settling [file join $folder settling.txt] 0.4 -0.3 20e-9
    near [dict get [post settling_post.tcl $folder] t_settle_ns] [expr {20.0 * log(0.3 / 0.0004)}] 0.5
} -result ok

test settling-held {the held output and its difference from the end of the window} -body {
    set folder [fresh held]
    runs::settling [file join $folder settling.txt] 0.4 -0.3 10e-9 0.0005
    set figures [post settling_post.tcl $folder]
    list [near [dict get $figures vout_held_v] 0.4005 1e-6] \
        [near [dict get $figures held_minus_final_mv] 0.5 0.001]
} -result {ok ok}

test settling-stack {the least drop of each output-stack device inside the window only} -body {
    set folder [fresh stack]
    runs::settling [file join $folder settling.txt] 0.4 -0.3 10e-9
    set figures [post settling_post.tcl $folder]
    list [near [dict get $figures cascode_vds_min_mv] 120.0 1e-6] \
        [near [dict get $figures sink_vds_min_mv] 250.0 1e-6] \
        [near [dict get $figures source_vds_min_mv] 300.0 1e-6] \
        [near [dict get $figures ncascode_vds_min_mv] 200.0 1e-6]
} -result {ok ok ok ok}

test startup-order {the slower common mode is picked, in either order} -body {
    set first [fresh first]
    set second [fresh second]
    runs::startup [file join $first startup.txt] 1e-6 1.5e-6 0.6 80
    runs::startup [file join $second startup.txt] 1.5e-6 1e-6 0.6 80
    set slow [expr {1.5 * log(0.6 / 0.01)}]
    list [near [dict get [post startup_post.tcl $first] cm_settle_us] $slow 0.26] \
        [near [dict get [post startup_post.tcl $second] cm_settle_us] $slow 0.26]
} -result {ok ok}

test startup-settle-coarse {a common mode that settles inside the deck's span at 1 pC is refused} -body {
    set folder [fresh slowcm]
    runs::startup [file join $folder startup.txt] 1e-6 3e-6 0.6 80
    post startup_post.tcl $folder
} -returnCodes error -match glob -result {*settles at*inside the run at 1 pC*}

test startup-release-coarse {a release inside the deck's span at 1 pC is refused} -body {
    set folder [fresh earlyhold]
    runs::startup [file join $folder startup.txt] 1e-6 1e-6 0.6 80 0.0 20e-6
    post startup_post.tcl $folder
} -returnCodes error -match glob -result {*hold falls*inside the run at 1 pC*}

test startup-vg-known {a virtual ground 4 mV below vcmi after release reads 4 mV, the other 0, neither moving} -body {
    set folder [fresh vgknown]
    runs::startup [file join $folder startup.txt] 1e-6 1e-6 0.6 80 -0.004
    set figures [post_all startup_post.tcl $folder]
    list [near [lindex [dict get $figures vg_cm_err_mv] 0] 0.0 1e-6] \
        [near [lindex [dict get $figures vg_cm_err_mv] 1] 4.0 1e-6] \
        [near [lindex [dict get $figures vg_cm_rise_mv] 1] 0.0 1e-6]
} -result {ok ok ok}

# integrator 2's virtual ground after a release at 25.25 us, at a phase end
proc vg_at {size tau t} {
    runs::vg_departure $size $tau [expr {$t - 25.25e-6}]
}

# the last ends of p1 and p2 in an 80-cycle record, and the change over 10 cycles before each
proc vg_rise {size tau} {
    set rises [lmap t {39.993e-6 39.743e-6} {
        expr {abs([vg_at $size $tau $t] - [vg_at $size $tau [expr {$t - 5e-6}]]) * 1e3}
    }]
    tcl::mathfunc::max {*}$rises
}

# the phase whose last end shows the larger rise
proc phase_of_rise {size tau} {
    lassign [lmap t {39.993e-6 39.743e-6} {
        expr {abs([vg_at $size $tau $t] - [vg_at $size $tau [expr {$t - 5e-6}]])}
    }] p1 p2
    expr {$p1 > $p2 ? "p1" : "p2"}
}

test startup-vg-settling {a virtual ground still creeping reads its last value and its rise over the last 10 cycles} -body {
    set folder [fresh vgcreep]
    runs::startup [file join $folder startup.txt] 1e-6 1e-6 0.6 80 -0.004 25.25e-6 5e-6
    set figures [post_all startup_post.tcl $folder]
    list [near [lindex [dict get $figures vg_cm_err_mv] 1] [expr {-1e3 * [vg_at -0.004 5e-6 39.993e-6]}] 1e-4] \
        [near [lindex [dict get $figures vg_cm_rise_mv] 1] [vg_rise -0.004 5e-6] 1e-4] \
        [near [lindex [dict get $figures vg_cm_rise_mv] 0] 0.0 1e-9]
} -result {ok ok ok}

test startup-vg-rise-order {the larger rise of the two phases is picked, whichever phase ends later} -body {
    set first [fresh vgdecay]
    set second [fresh vggrow]
    runs::startup [file join $first startup.txt] 1e-6 1e-6 0.6 80 -0.004 25.25e-6 3e-6
    runs::startup [file join $second startup.txt] 1e-6 1e-6 0.6 80 -0.0001 25.25e-6 -3e-6
    set decaying [lindex [dict get [post_all startup_post.tcl $first] vg_cm_rise_mv] 1]
    set growing [lindex [dict get [post_all startup_post.tcl $second] vg_cm_rise_mv] 1]
    list [near $decaying [vg_rise -0.004 3e-6] 1e-4] [near $growing [vg_rise -0.0001 -3e-6] 0.005] \
        [phase_of_rise -0.004 3e-6] [phase_of_rise -0.0001 -3e-6]
} -result {ok ok p2 p1}

test startup-vg-before-release {an error during hold does not count} -body {
    set folder [fresh vghold]
    runs::startup [file join $folder startup.txt] 1e-6 1e-6 0.6 80 -0.004 35e-6
    post_all startup_post.tcl $folder
} -returnCodes error -match glob -result {*phase ends after hold*}

test startup-follower {the follower's least and greatest drop over the filtering cycles} -body {
    set folder [fresh follower]
    runs::startup [file join $folder startup.txt] 1e-6 1e-6 0.6 80
    set figures [post_all startup_post.tcl $folder]
    list [near [dict get $figures follower_vsd_max_mv] 300.0 1e-6] \
        [near [dict get $figures follower_vsd_min_mv] 150.0 1e-6]
} -result {ok ok}

test startup-unsettled {a common mode still off at the end fails} -body {
    set folder [fresh unsettled]
    runs::startup [file join $folder startup.txt] 1e-6 30e-6 0.6 80
    post startup_post.tcl $folder
} -returnCodes error -match glob -result {*still more than*}

test startup-ramp-order {the ramped start-up picks the slower common mode, in either order} -body {
    set first [fresh rampfirst]
    set second [fresh rampsecond]
    runs::startup_ramp [file join $first startup_ramp.txt] 1e-6 2e-6 0.6 44 10e-6
    runs::startup_ramp [file join $second startup_ramp.txt] 2e-6 1e-6 0.6 44 10e-6
    set slow [expr {10.0 + 2.0 * log(0.6 / 0.01)}]
    list [near [dict get [post startup_ramp_post.tcl $first] cm_settle_us] $slow 0.26] \
        [near [dict get [post startup_ramp_post.tcl $second] cm_settle_us] $slow 0.26]
} -result {ok ok}

test startup-ramp-errors {the final error of each common mode} -body {
    set folder [fresh ramperrors]
    runs::startup_ramp [file join $folder startup_ramp.txt] 1e-6 2e-6 -0.3 44 10e-6
    set figures [post startup_ramp_post.tcl $folder]
    list [near [dict get $figures cm1_err_mv] [expr {-300.0 * exp(-12.0 / 1.0)}] 1e-3] \
        [near [dict get $figures cm2_err_mv] [expr {-300.0 * exp(-12.0 / 2.0)}] 1e-2]
} -result {ok ok}

test startup-ramp-unsettled {a common mode still off at the end of the ramped record fails} -body {
    set folder [fresh rampunsettled]
    runs::startup_ramp [file join $folder startup_ramp.txt] 1e-6 30e-6 0.6 44 10e-6
    post startup_ramp_post.tcl $folder
} -returnCodes error -match glob -result {*still more than*}

test startup-ramp-missing {a ramped run folder without its table fails} -body {
    post startup_ramp_post.tcl [fresh rampmissing]
} -returnCodes error -match glob -result {*does not exist*}

test startup-ramp-garbled {a ramped table with a word in it fails} -body {
    set folder [fresh rampgarbled]
    set path [file join $folder startup_ramp.txt]
    runs::startup_ramp $path 1e-6 2e-6 0.6 44 10e-6
    set fd [open $path a]
    puts $fd "2.2e-05 0.6 0.6 oops 0.0"
    close $fd
    post startup_ramp_post.tcl $folder
} -returnCodes error -match glob -result {*not a number*}

test function-known {a tone 0.3 db down reads 0.037 db under the ideal} -body {
    set folder [fresh tone]
    runs::function [file join $folder function.txt] [expr {10 ** (-0.3 / 20)}] 1e-6 20e-6 300
    near [dict get [post function_post.tcl $folder] gain_err_db] [expr {-0.3 + 10.0 * log10(1.0625)}] 0.002
} -result ok

test function-not-ready {a run in which ready never rises fails} -body {
    set folder [fresh never]
    runs::function [file join $folder function.txt] 1.0 1e-6 1.0 300
    post function_post.tcl $folder
} -returnCodes error -match glob -result {*no rise crossing*}

cleanupTests
file delete -force $scratch
