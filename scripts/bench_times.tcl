# ngspice analysis time of every run of a sign-off folder, from each run's log
if {$argc != 1} {
    puts stderr "usage: tclsh scripts/bench_times.tcl build/signoff/NAME"
    exit 2
}
set base [lindex $argv 0]
set root [file join $base spec]
if {![file isdirectory $root]} {
    puts stderr "no runs under $root"
    exit 1
}

# a deck's run folder holds run.log; a command bench's holds command.log and
# the logs of the ngspice runs that the command made, which are all counted
# the planted faults' runs are counted too, under the fault's name
proc run_folders {root} {
    lsort -unique [lmap log [glob -nocomplain -directory $root -- \
        */*/run.log */*/*/run.log */*/command.log */*/*/command.log] {file dirname $log}]
}
set runs {}
foreach folder [run_folders $root] {
    lappend runs $folder [string range $folder [string length $root]+1 end]
}
foreach fault [lsort [glob -nocomplain -directory [file join $base faults] -type d -- *]] {
    set spec [file join $fault run spec]
    foreach folder [run_folders $spec] {
        lappend runs $folder "fault [file tail $fault]/[string range $folder [string length $spec]+1 end]"
    }
}
if {[llength $runs] == 0} {
    puts stderr "no run logs under $root"
    exit 1
}
set total 0.0
puts [format "%-40s %10s" run seconds]
foreach {folder run} $runs {
    set seconds {}
    foreach log [lsort [glob -nocomplain -directory $folder -- *.log]] {
        set fd [open $log]
        set text [read $fd]
        close $fd
        lappend seconds {*}[lmap {- value} [regexp -all -inline {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $text] {set value}]
    }
    if {[llength $seconds] == 0} {
        puts [format "%-40s %10s" $run "no time"]
        continue
    }
    set sum [tcl::mathop::+ {*}$seconds]
    set total [expr {$total + $sum}]
    puts [format "%-40s %10.1f" $run $sum]
}
puts [format "%-40s %10.1f" "all runs" $total]
