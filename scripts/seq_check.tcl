#!/usr/bin/env tclsh
# usage: tclsh scripts/seq_check.tcl FOLDER

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas meas.tcl]

proc fail {message} {
    puts stderr "seq_check: $message"
    exit 1
}

if {$argc != 1} {
    fail "usage: tclsh scripts/seq_check.tcl FOLDER"
}
set folder [file normalize [lindex $argv 0]]
set deck [file join $root benches seq_check.spice]
set testbench [file join $root benches seq_check_tb.sv]
set rtl [file join $root rtl olobiquad_seq.sv]
set clock_gate [file join $root benches sg13g2_lgcp_1.sv]
set netlist [file join $root build seq olobiquad_seq.spice]

# The deck's sources cross half the supply at these times, so the Icarus
# testbench's parameters must be the same.
set vdd 1.2
set start_ns 100.0
set window_ns 50.0
set nets {hold ready fclk sync_1 pd_sync_1 request code_0 count_1 count_2 count_3 count_4 count_5
    count_6 count_7}

if {![info exists env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set spiceinit $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit
foreach path [list $deck $testbench $rtl $clock_gate $netlist $spiceinit] {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
}
file mkdir $folder
cd $folder
foreach name {rtl_changes.txt seq_check.txt seq_check.log cell_changes.txt} {
    file delete -force $name
}

# expected changes from the rtl
if {[catch {
    exec iverilog -g2012 -Polobiquad_seq_tb.start=$start_ns -o olobiquad_seq_tb.vvp $testbench $rtl $clock_gate 2>@1
    exec vvp -n olobiquad_seq_tb.vvp 2>@1
} message]} {
    fail "icarus failed: $message"
}
if {[catch {meas::read_changes rtl_changes.txt} expected]} {
    fail $expected
}
# hold falls at code 0, rises at the stop for pd and falls again at code 1, while ready
# rises once and falls at the stop
foreach {name levels} {hold {1 0 1 0} ready {0 1 0} code_0 {0 1}} {
    set found [lmap record $expected {
        if {[lindex $record 1] ne $name} continue
        lindex $record 2
    }]
    if {$found ne $levels} {
        fail "the rtl run takes $name through [join $found {, }], not [join $levels {, }], so it is no reference"
    }
}

# the transistor run, on one thread
set handle [open $spiceinit]
set init [read $handle]
close $handle
set handle [open .spiceinit w]
puts $handle $init
puts $handle "set num_threads=1"
puts $handle "set norefvalue"
close $handle

set env(PDK) ihp-sg13g2
set status [catch {exec ngspice -b $deck > seq_check.log 2>@1} message]
set handle [open seq_check.log]
set log [read $handle]
close $handle
if {[regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $log -> seconds]} {
    puts "analysis_time_s = $seconds"
}
set number 0
foreach line [split $log \n] {
    incr number
    if {[regexp -nocase {error|abort|singular|too small|no convergence|iteration limit} $line]} {
        fail "seq_check.log line $number: [string trim $line]"
    }
}
if {[regexp -nocase {gmin stepping failed} $log] && ![regexp -nocase {source stepping completed} $log]} {
    fail "seq_check.log: gmin stepping failed and source stepping did not complete"
}
if {$status} {
    fail "ngspice failed: $message"
}

# compare
if {[catch {
    set table [meas::read_table seq_check.txt [list time {*}$nets]]
    set columns [concat {*}[lmap net $nets {list $net $net}]]
    set actual [meas::logic_changes $table $columns $start_ns [expr {$vdd / 2}]]
    set handle [open cell_changes.txt w]
    foreach record $actual {
        lassign $record time name value
        puts $handle [format "%.3f %s %s" $time $name $value]
    }
    close $handle
    set result [meas::compare_changes $expected $actual $start_ns $window_ns]
} message]} {
    fail $message
}

foreach mismatch [dict get $result mismatches] {
    lassign $mismatch time name what
    puts [format "mismatch at %.3f ns: %s %s" $time $name $what]
}
puts "matched_edges = [dict get $result matched]"
puts "mismatched_edges = [llength [dict get $result mismatches]]"
if {![dict exists $result largest_delay]} {
    fail "no edge matched"
}
puts "largest delay at [dict get $result largest_edge] ns"
puts [format "largest_delay_ns = %.3f" [dict get $result largest_delay]]
if {[llength [dict get $result mismatches]] > 0} {
    exit 1
}
