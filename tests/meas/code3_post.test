package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root meas meas.tcl]
source [file join $root tests cases make_runs.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] olobiquad-code3-[pid]]
file mkdir $scratch
configure -tmpdir $scratch

proc near {value expected tol} {
    if {abs($value - $expected) > $tol} {
        return "$value is not within $tol of $expected"
    }
    return ok
}

proc post {folder args} {
    set figures {}
    set saved [array get ::env]
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_VDD) 1.2
    set status [catch {exec [info nameofexecutable] [file join $::root meas response_post.tcl] {*}$args 2>@1} output]
    array unset ::env SIGNOFF_*
    array set ::env $saved
    if {$status} {
        return -code error $output
    }
    foreach line [split $output \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            return -code error "unparsed line \"$line\""
        }
        dict set figures $name $value
    }
    return $figures
}

# a code-0 record with every time stretched by a factor, as a divided clock makes it
proc stretched {name factor args} {
    set folder [makeDirectory $name]
    set path [file join $folder response.txt]
    runs::response $path {*}$args
    set table [meas::read_table $path]
    set names [dict keys $table]
    set rows {}
    set index 0
    foreach time [dict get $table time] {
        set row [list [expr {$time * $factor}]]
        foreach column [lrange $names 1 end] {
            lappend row [lindex [dict get $table $column] $index]
        }
        lappend rows $row
        incr index
    }
    runs::write $path $names $rows
    return $folder
}

set model [meas::loop_model [expr {3.0 / 41}] [expr {3.0 / 41}] [expr {3.0 / 53}] [expr {4.0 / 41}]]
set expected [dict get [meas::coefficients {ci1 41 cin 3 cfb 3 cd 4 ci2 53 ca 3}] gain_20k_db]

test code3-1.1 {a record at code 3 reads the loop model's gain at f_c and unity dc gain} -body {
    set folder [stretched slow 8 $model 50 70 160 -0.2 0.2 0.004]
    set figures [post $folder -code 3 -quiet 188e-6]
    list [near [dict get $figures gain_fc_db] $expected 0.005] \
        [near [dict get $figures dc_gain_db] 0.0 0.005] \
        [near [dict get $figures release_us] [expr {8 * 25.253}] 0.01]
} -result {ok ok ok}

test code3-1.2 {gain_fc_db and gain_20k_db agree at code 0} -body {
    set folder [stretched fast 1 $model 50 70 160 -0.2 0.2 0.0]
    set figures [post $folder]
    near [dict get $figures gain_fc_db] [dict get $figures gain_20k_db] 0.0
} -result ok

test code3-1.3 {a code-3 record read as code 0 is refused} -body {
    post [stretched wrong0 8 $model 50 70 160 -0.2 0.2 0.0]
} -returnCodes error -match glob -result {*not the 5e-07 s of code 0*}

test code3-1.4 {a code-0 record read as code 3 is refused} -body {
    post [stretched wrong3 1 $model 50 70 160 -0.2 0.2 0.0] -code 3 -quiet 20e-6
} -returnCodes error -match glob -result {*not the 4e-06 s of code 3*}

test code3-1.5 {a release inside the quiet span is refused} -body {
    post [stretched early 8 $model 50 70 160 -0.2 0.2 0.0] -code 3 -quiet 250e-6
} -returnCodes error -match glob -result {*inside the run at 1 pC*}

test code3-1.6 {unknown or garbled options fail} -body {
    set folder [stretched options 8 $model 50 70 160 -0.2 0.2 0.0]
    list [catch {post $folder -period 4e-6} a] [string match {*unknown option*} $a] \
        [catch {post $folder -code three} b] [string match {*not a finite number*} $b] \
        [catch {post $folder -code 9} c] [string match {*not 0 to 7*} $c] \
        [catch {post $folder -code} d] [string match {*pairs*} $d]
} -result {1 1 1 1 1 1 1 1}

cleanupTests
