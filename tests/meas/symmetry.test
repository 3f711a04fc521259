package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] meas meas.tcl]

proc netlist {args} {
    join [list "* extracted" ".subckt ota inp inn x1 x2 vss" {*}$args ".ends ota"] \n
}

proc femto {rows} {
    lmap row $rows {
        lassign $row key value image other difference ratio
        list $key [format %.2f [expr {$value * 1e15}]] $image [format %.2f [expr {$other * 1e15}]] \
            [format %.2f [expr {$difference * 1e15}]] [format %.2f $ratio]
    }
}

set known [netlist \
    "X0 x1 inn d1 x1 sg13_lv_pmos w=4u l=1u" \
    "Cw0 vss x1 2.5e-15" \
    "Cw1 vss x2 12.1e-15" \
    "Cw2 inp x1 13.6e-15" \
    "Cw3 inn x2 23.0f" \
    "Cw4 inp x2 10.5e-15" \
    "Cw5 inn x1 10.7e-15" \
    "Cw6 x1 x2 3.1e-15" \
    "Cw7 inp vss 0.4e-15" \
    "Cw8 vss vdd 9.0e-15"]

test symmetry-1.1 {capacitors summed by pair of nets} -body {
    set caps [meas::wiring_caps [netlist "Cw0 x1 vss 1e-15" "Cw1 vss x1 0.5f" "Cw2 x1 x1 4f"] ota]
    list [dict keys $caps] [format %.2e [dict get $caps {vss x1}]]
} -result {{{vss x1}} 1.50e-15}

test symmetry-1.2 {known answer: pairs, worst and failing} -body {
    set result [meas::symmetry [meas::wiring_caps $known ota]]
    list [femto [dict get $result pairs]] [femto [list [dict get $result worst]]] \
        [lmap row [dict get $result failing] {lindex $row 0}]
} -result {{{{inn vss} 0.00 {inp vss} 0.40 0.40 0.20} {{inn x1} 10.70 {inp x2} 10.50 0.20 0.10} {{inn x2} 23.00 {inp x1} 13.60 9.40 4.09} {{vss x1} 2.50 {vss x2} 12.10 9.60 4.80}} {{{vss x1} 2.50 {vss x2} 12.10 9.60 4.80}} {{inn x2} {vss x1}}}

test symmetry-1.3 {a pair within 10% passes above the 2 fF floor} -body {
    set result [meas::symmetry [meas::wiring_caps [netlist "Cw0 vss x1 40f" "Cw1 vss x2 43.9f"] ota]]
    llength [dict get $result failing]
} -result 0

test symmetry-1.4 {worst pick does not depend on the larger side} -body {
    set first [meas::symmetry [meas::wiring_caps [netlist "Cw0 vss x1 2f" "Cw1 vss x2 9f" "Cw2 inp x1 5f" "Cw3 inn x2 9f"] ota]]
    set second [meas::symmetry [meas::wiring_caps [netlist "Cw0 vss x1 9f" "Cw1 vss x2 2f" "Cw2 inp x1 9f" "Cw3 inn x2 5f"] ota]]
    list [femto [list [dict get $first worst]]] [femto [list [dict get $second worst]]]
} -result {{{{vss x1} 2.00 {vss x2} 9.00 7.00 3.50}} {{{vss x1} 9.00 {vss x2} 2.00 7.00 3.50}}}

test symmetry-1.5 {worst pick does not depend on the order of the netlist} -body {
    set first [meas::symmetry [meas::wiring_caps [netlist "Cw0 vss x1 2f" "Cw1 vss x2 9f" "Cw2 inp x1 5f" "Cw3 inn x2 9f"] ota]]
    set second [meas::symmetry [meas::wiring_caps [netlist "Cw3 inn x2 9f" "Cw2 inp x1 5f" "Cw1 vss x2 9f" "Cw0 vss x1 2f"] ota]]
    list [femto [list [dict get $first worst]]] [femto [list [dict get $second worst]]]
} -result {{{{vss x1} 2.00 {vss x2} 9.00 7.00 3.50}} {{{vss x1} 2.00 {vss x2} 9.00 7.00 3.50}}}

test symmetry-1.6 {mirror of a net} -body {
    lmap net {inp x2 sbn vss} {meas::mirror_net $net}
} -result {inn x1 sbp vss}

# failures
test symmetry-2.1 {garbled value} -body {
    meas::wiring_caps [netlist "Cw0 vss x1 2.5e-15" "Cw1 vss x2 n/a"] ota
} -returnCodes error -result {capacitor Cw1 has a garbled value "n/a"}

test symmetry-2.2 {capacitor without a value} -body {
    meas::wiring_caps [netlist "Cw0 vss x1"] ota
} -returnCodes error -result {capacitor Cw0 has 2 fields, at least 3 needed}

test symmetry-2.3 {cell not in the netlist} -body {
    meas::wiring_caps [netlist "Cw0 vss x1 1f"] olobiquad_ota
} -returnCodes error -result {netlist has no subcircuit olobiquad_ota}

test symmetry-2.4 {no capacitors} -body {
    meas::wiring_caps [netlist "X0 x1 inn d1 x1 sg13_lv_pmos w=4u l=1u"] ota
} -returnCodes error -result {cell ota has no capacitors}

test symmetry-2.5 {no capacitor on a mirrored net} -body {
    meas::symmetry [meas::wiring_caps [netlist "Cw0 vss vdd 1f"] ota]
} -returnCodes error -result {no capacitor touches a mirrored net}

test symmetry-2.6 {truncated netlist} -body {
    meas::wiring_caps ".subckt ota inp inn\nCw0 inp vss 1f" ota
} -returnCodes error -result {subcircuit ota has no .ends}

cleanupTests
