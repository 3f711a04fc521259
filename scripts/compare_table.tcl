# settling and static current of the project's ota against the class-a reference,
# from the run folders of make compare
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas meas.tcl]

if {$argc != 1} {
    puts stderr "usage: tclsh scripts/compare_table.tcl RUN_FOLDER"
    exit 2
}
set run [lindex $argv 0]
set slow ss_1p08V_85C
set typical tt_1p20V_27C

proc printed {path name} {
    set text [meas::read_text log $path]
    set values [regexp -all -inline -line "^$name = (\\S+)\$" $text]
    if {[llength $values] != 2} {
        error "$path prints $name [expr {[llength $values] / 2}] times, once expected"
    }
    meas::number "$name in $path" [lindex $values 1]
}

if {[catch {
    set rows {}
    foreach ota {project classa} {
        dict set rows $ota settle [printed [file join $run $ota spec settling $slow post.log] t_settle_ns]
        foreach corner [list $typical $slow] {
            set idle [printed [file join $run ${ota}_idle spec ota_idle $corner run.log] idd_ua]
            if {$idle <= 0.0} {
                error "the $ota ota draws $idle uA at $corner"
            }
            dict set rows $ota $corner $idle
        }
    }
} message]} {
    puts stderr "compare: $message"
    exit 1
}

set names {project "project ota, extracted" classa "class-a reference, schematic"}
set format "%-32s %14s %14s %14s"
puts [format $format "" "settling (ns)" "static (uA)" "static (uA)"]
puts [format $format ota $slow $typical $slow]
foreach ota {project classa} {
    puts [format $format [dict get $names $ota] [format %.2f [dict get $rows $ota settle]] \
        [format %.2f [dict get $rows $ota $typical]] [format %.2f [dict get $rows $ota $slow]]]
}
puts [format $format "ratio, project to class-a" "" \
    [format %.3f [expr {[dict get $rows project $typical] / [dict get $rows classa $typical]}]] \
    [format %.3f [expr {[dict get $rows project $slow] / [dict get $rows classa $slow]}]]]
