# ngspice analysis time of every run of a sign-off folder, from each run's log
if {$argc != 1} {
    puts stderr "usage: tclsh scripts/bench_times.tcl build/signoff/NAME"
    exit 2
}
set root [file join [lindex $argv 0] spec]
if {![file isdirectory $root]} {
    puts stderr "no runs under $root"
    exit 1
}

# a deck's run folder holds run.log; a command bench's holds command.log and
# the logs of the ngspice runs that the command made, which are all counted
set runs [lsort -unique [lmap log [glob -nocomplain -directory $root -- \
    */*/run.log */*/*/run.log */*/command.log */*/*/command.log] {file dirname $log}]]
if {[llength $runs] == 0} {
    puts stderr "no run logs under $root"
    exit 1
}
set total 0.0
puts [format "%-40s %10s" run seconds]
foreach folder $runs {
    set run [string range $folder [string length $root]+1 end]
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
