package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tests cases make_runs.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] olobiquad-wake-[pid]]
file mkdir $scratch
configure -tmpdir $scratch

proc near {value expected tol} {
    if {abs($value - $expected) > $tol} {
        return "$value is not within $tol of $expected"
    }
    return ok
}

proc post {folder} {
    set figures {}
    set saved [array get ::env]
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_VDD) 1.2
    set status [catch {exec [info nameofexecutable] [file join $::root meas wake_post.tcl] 2>@1} output]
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

proc fresh {name} {
    set folder [makeDirectory $name]
    file delete -force {*}[glob -nocomplain -directory $folder *]
    return $folder
}

# pd falls at 1.1 us (its crossing reads 1.095 us on the 10 ns grid) and fclk restarts at 2.3 us, inside a phase 1, which is held high before
# that; hold falls at 26.005 us. both common modes sit at 0.6 V + size in power-down and decay from pd falling.
# the filter's vcmi sits vcmi_error from the reference's 0.5 V, integrator 1's virtual ground on it,
# integrator 2's vg_error further off in hold, jumping 50 mV at the release.
# clocked makes the phases run through power-down too, so their ends there must be ignored
proc wake_run {path tau1 tau2 size {vg_error 0.0} {clocked 0} {vcmi_error 0.0}
        {columns {time cm1 cm2 vgcm1 vgcm2 p1 p2 vcmi vcmi_ref hold pd}}} {
    set wake 1.1e-6
    set restart 2.3e-6
    set release 26.005e-6
    set rows {}
    for {set n 0} {$n <= 54 * 50} {incr n} {
        set t [expr {$n * 10e-9}]
        set running [expr {$clocked || $t >= $restart}]
        set p1 [expr {$running ? [runs::p1 $t] : 1.2}]
        set p2 [expr {$running ? [runs::p1 [expr {$t + 250e-9}]] : 0.0}]
        set elapsed [expr {max(0.0, $t - $wake)}]
        set hold [expr {$t < $release ? 1.2 : 0.0}]
        set pd [expr {$t < $wake ? 1.2 : 0.0}]
        set vcmi [expr {0.5 + $vcmi_error}]
        set vg2 [expr {$vcmi + $vg_error + ($t >= $release ? 0.05 : 0.0)}]
        set row [dict create time $t cm1 [expr {0.6 + $size * exp(-$elapsed / $tau1)}] \
            cm2 [expr {0.6 + $size * exp(-$elapsed / $tau2)}] vgcm1 $vcmi vgcm2 $vg2 \
            p1 $p1 p2 $p2 vcmi $vcmi vcmi_ref 0.5 hold $hold pd $pd]
        lappend rows [lmap name $columns {dict get $row $name}]
    }
    runs::write $path $columns $rows
}

# the settling time is interpolated between phase ends, which come every 250 ns
test wake-order {the slower common mode is picked, in either order, timed from pd falling} -body {
    set first [fresh first]
    set second [fresh second]
    wake_run [file join $first wake.txt] 1e-6 2e-6 0.3
    wake_run [file join $second wake.txt] 2e-6 1e-6 0.3
    set slow [expr {2.0 * log(0.3 / 0.01)}]
    list [near [lindex [dict get [post $first] wake_cm_us] 0] $slow 0.13] \
        [near [lindex [dict get [post $second] wake_cm_us] 0] $slow 0.13]
} -result {ok ok}

test wake-sign {a common mode starting below vcm reads the same time as one above} -body {
    set folder [fresh below]
    wake_run [file join $folder wake.txt] 1e-6 2e-6 -0.3
    near [lindex [dict get [post $folder] wake_cm_us] 0] [expr {2.0 * log(0.3 / 0.01)}] 0.13
} -result ok

test wake-powerdown-ignored {phase ends in power-down do not count, however far the common mode is} -body {
    set folder [fresh clocked]
    wake_run [file join $folder wake.txt] 1e-6 2e-6 0.3 0.0 1
    near [lindex [dict get [post $folder] wake_cm_us] 0] [expr {2.0 * log(0.3 / 0.01)}] 0.13
} -result ok

test wake-first-end {a common mode inside the band at once reads the first phase end after pd falls} -body {
    set folder [fresh inside]
    wake_run [file join $folder wake.txt] 1e-6 1e-6 0.005
    near [lindex [dict get [post $folder] wake_cm_us] 0] [expr {(2.495e-6 - 2e-9 - 1.095e-6) * 1e6}] 1e-6
} -result ok

test wake-vg-known {integrator 2's virtual ground 4 mV below vcmi at the end of hold reads 4 mV, the jump after it none} -body {
    set folder [fresh vg]
    wake_run [file join $folder wake.txt] 1e-6 1e-6 0.3 -0.004
    set figures [post $folder]
    list [near [lindex [dict get $figures vg_cm_err_mv] 0] 0.0 1e-6] \
        [near [lindex [dict get $figures vg_cm_err_mv] 1] 4.0 1e-6] \
        [near [lindex [dict get $figures release_us] 0] 24.91 1e-3]
} -result {ok ok ok}

test wake-vg-above {a virtual ground 7 mV above vcmi reads 7 mV, as one below does} -body {
    set folder [fresh vgabove]
    wake_run [file join $folder wake.txt] 1e-6 1e-6 0.3 0.007
    set errors [dict get [post $folder] vg_cm_err_mv]
    list [near [lindex $errors 0] 0.0 1e-6] [near [lindex $errors 1] 7.0 1e-6]
} -result {ok ok}

test wake-vcmi-high {a vcmi still 6 mV high at the end of hold reads 6 mV on both virtual grounds} -body {
    set folder [fresh vcmihigh]
    wake_run [file join $folder wake.txt] 1e-6 1e-6 0.3 0.0 0 0.006
    set figures [post $folder]
    list [near [lindex [dict get $figures vg_cm_err_mv] 0] 6.0 1e-6] \
        [near [lindex [dict get $figures vg_cm_err_mv] 1] 6.0 1e-6] \
        [near [lindex [dict get $figures vcmi_err_mv] 0] 6.0 1e-6]
} -result {ok ok ok}

test wake-unsettled {a common mode still off at the end fails} -body {
    set folder [fresh unsettled]
    wake_run [file join $folder wake.txt] 1e-6 30e-6 0.3
    post $folder
} -returnCodes error -match glob -result {*still more than*}

test wake-no-pd {a record without pd fails} -body {
    set folder [fresh nopd]
    wake_run [file join $folder wake.txt] 1e-6 1e-6 0.3 0.0 0 0.0 {time cm1 cm2 vgcm1 vgcm2 p1 p2 vcmi vcmi_ref hold}
    post $folder
} -returnCodes error -match glob -result {*pd*}

test wake-garbled {a garbled value fails} -body {
    set folder [fresh garbled]
    set path [file join $folder wake.txt]
    wake_run $path 1e-6 1e-6 0.3
    set fd [open $path]
    set text [read $fd]
    close $fd
    set fd [open $path w]
    puts -nonewline $fd [regsub {\n(\S+) (\S+)} $text "\n\\1 abc"]
    close $fd
    post $folder
} -returnCodes error -result {*} -match glob

test wake-missing {a missing record fails} -body {
    post [fresh missing]
} -returnCodes error -match glob -result {*wake.txt*}

cleanupTests
