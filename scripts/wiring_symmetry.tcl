source [file join [file dirname [file dirname [file normalize [info script]]]] meas meas.tcl]

if {[llength $argv] < 1 || [llength $argv] > 2} {
    puts stderr "usage: tclsh scripts/wiring_symmetry.tcl EXTRACTED_NETLIST \[CELL\]"
    exit 1
}
lassign $argv path cell
if {$cell eq ""} {
    set cell olobiquad_ota
}

if {[catch {
    set result [meas::symmetry [meas::wiring_caps [meas::read_text netlist $path] $cell]]
} message]} {
    puts stderr "wiring_symmetry: $message"
    exit 1
}

set heading [format "%-14s %-14s %8s %8s %8s %6s" pair image "C (fF)" "image" "diff" ratio]
puts $heading
foreach row [dict get $result pairs] {
    puts [meas::symmetry_line $row]
}

# ratio is the difference over its allowance, the larger of 2 fF and 10%
puts ""
puts "worst:"
puts [meas::symmetry_line [dict get $result worst]]
set failing [dict get $result failing]
puts ""
puts "failing: [llength $failing] of [llength [dict get $result pairs]] pairs"
foreach row $failing {
    puts [meas::symmetry_line $row]
}
exit [expr {[llength $failing] > 0}]
