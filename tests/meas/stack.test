package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root meas meas.tcl]
set cases [file join $root tests cases]

proc case {name} {
    meas::read_text case [file join $::cases $name]
}

proc names {devices} {
    lsort [lmap device $devices {string tolower [dict get $device name]}]
}

test stack-1.1 {pmos between two nets, drain and source in either order, decoys left out} -body {
    names [meas::diffusion_devices [case fvf_small.spice] olobiquad_ota pmos vdd x1]
} -result {xa xg}

test stack-1.2 {nmos between two nets, pmos on the same nets left out} -body {
    names [meas::diffusion_devices [case fvf_small.spice] olobiquad_ota nmos x1 vss]
} -result {xc}

test stack-1.3 {output stack of the ota schematic, side p} -body {
    set text [meas::read_text ota [file join $root ip olobiquad_ota.spice]]
    list [names [meas::diffusion_devices $text olobiquad_ota pmos vdd ap]] \
        [names [meas::diffusion_devices $text olobiquad_ota pmos ap outp]] \
        [names [meas::diffusion_devices $text olobiquad_ota nmos outp bp]] \
        [names [meas::diffusion_devices $text olobiquad_ota nmos bp vss]]
} -result {{xmpfp xmpsp} xmpcp xmncp {xmcmp xmnsp}}

test stack-1.4 {every finger of the extracted-style copy, side n} -body {
    set text [case fvf_extracted.spice]
    set width 0.0
    foreach device [meas::diffusion_devices $text olobiquad_ota nmos outn bn] {
        set width [expr {$width + [meas::spice_value [dict get $device parameters w]]}]
    }
    list [llength [meas::diffusion_devices $text olobiquad_ota nmos outn bn]] [format %.3g [expr {$width * 1e6}]]
} -result {3 6}

test stack-1.5 {no device between the nets fails} -body {
    meas::diffusion_devices [case fvf_small.spice] olobiquad_ota nmos x2 vss
} -returnCodes error -result {cell olobiquad_ota has no nmos between x2 and vss}

test stack-1.6 {garbled device card fails} -body {
    meas::diffusion_devices ".subckt olobiquad_ota a b\nxa a b vdd sg13_lv_pmos w=1u\n.ends" olobiquad_ota pmos a vdd
} -returnCodes error -match glob -result {*has 3 nodes, 4 expected}

test stack-2.1 {diffusion moved onto a new net, which becomes a port} -body {
    set text [meas::move_diffusions [case fvf_small.spice] olobiquad_ota {xa XG} x1 x1_stack]
    set cards [meas::subckt_cards $text olobiquad_ota]
    list [lindex $cards 0] [lsearch -inline $cards xa*] [lsearch -inline $cards xg*] [lsearch -inline $cards xc*]
} -result {{.subckt olobiquad_ota inp inn vdd vss x1_stack} {xa x1_stack y1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1} {xg x1_stack y2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1} {xc x1 y1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1}}

test stack-2.2 {source side moved when the drain is elsewhere, other cells kept} -body {
    set text [meas::move_diffusions [case fvf_small.spice] olobiquad_ota xa vdd vdd_stack]
    list [lsearch -inline [meas::subckt_cards $text olobiquad_ota] xa*] \
        [lindex [meas::subckt_cards $text other] 1]
} -result {{xa x1 y1 vdd_stack vdd sg13_lv_pmos w=1u l=0.13u ng=1} {xz x1 y1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1}}

test stack-2.3 {device without a diffusion on the net fails} -body {
    meas::move_diffusions [case fvf_small.spice] olobiquad_ota xe x1 x1_stack
} -returnCodes error -result {device xe has no diffusion on x1}

test stack-2.4 {device not in the cell fails} -body {
    meas::move_diffusions [case fvf_small.spice] olobiquad_ota {xa xz} x1 x1_stack
} -returnCodes error -result {cell olobiquad_ota has no device xz}

test stack-2.5 {new net already in the cell fails} -body {
    meas::move_diffusions [case fvf_small.spice] olobiquad_ota xa x1 y2
} -returnCodes error -result {net y2 is already used in olobiquad_ota}

cleanupTests
