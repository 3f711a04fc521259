package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root meas meas.tcl]
set cases [file join $root tests cases]

proc case {name} {
    meas::read_text case [file join $::cases $name]
}

set loops {{y1 x1 s1} {y2 x2 s2}}
set shunt {y1 {1e-6 0.13e-6} y2 {1e-6 0.13e-6}}

# cards of the edited cell
proc cell {text} {
    meas::subckt_cards $text olobiquad_ota
}

test netlist-1.1 {cards joined, comments and inline comments dropped} -body {
    meas::spice_cards "* title\nxa a b\n+ c=1 ; note\n\nxb d e \$ more\n+ f=2"
} -result {{xa a b  c=1} {xb d e  f=2}}

test netlist-1.2 {continuation before any card fails} -body {
    meas::spice_cards "+ w=1u\nxa a b"
} -returnCodes error -match glob -result {*starts with a continuation*}

test netlist-1.3 {cell not in the netlist fails} -body {
    meas::subckt_cards [case fvf_small.spice] olobiquad_bias
} -returnCodes error -result {netlist has no subcircuit olobiquad_bias}

test netlist-1.4 {cell without .ends fails} -body {
    meas::subckt_cards ".subckt olobiquad_ota a b\nxa a b vdd vdd sg13_lv_pmos w=1u l=1u" olobiquad_ota
} -returnCodes error -match glob -result {*has no .ends}

test netlist-1.5 {cell defined twice fails} -body {
    meas::subckt_cards ".subckt c a\n.ends\n.subckt C a\n.ends" c
} -returnCodes error -result {netlist defines c twice}

test netlist-2.1 {device card read into nodes, model and parameters} -body {
    meas::device "X3 d g s b SG13_LV_PMOS w = 2u l=0.13u"
} -result {name X3 nodes {d g s b} model sg13_lv_pmos parameters {w 2u l 0.13u}}

test netlist-2.2 {shunts of the small case, decoys left out} -body {
    set text [case fvf_small.spice]
    list [lmap x [meas::gate_devices $text olobiquad_ota y1 x1] {dict get $x name}] \
        [lmap x [meas::gate_devices $text olobiquad_ota y2 x2] {dict get $x name}]
} -result {xa xb}

test netlist-2.3 {shunts of the ota schematic} -body {
    set text [meas::read_text ota [file join $root ip olobiquad_ota.spice]]
    list [lmap x [meas::gate_devices $text olobiquad_ota y1 x1] {dict get $x name}] \
        [lmap x [meas::gate_devices $text olobiquad_ota y2 x2] {dict get $x name}]
} -result {xmsh1 xmsh2}

test netlist-2.4 {no pmos on the nets fails} -body {
    meas::gate_devices [case fvf_small.spice] olobiquad_ota y1 x3
} -returnCodes error -result {cell olobiquad_ota has no pmos with its gate on y1 and its drain on x3}

test netlist-2.4n {an nmos on the nets is found when nmos is named, the pmos beside it left out} -body {
    lmap x [meas::gate_devices [case fvf_small.spice] olobiquad_ota y1 x1 nmos] {dict get $x name}
} -result {xc}

test netlist-2.4r {the follower of the bias block's vbcm replica, gate on cr and drain on vdd} -body {
    set text [meas::read_text bias [file join $root ip olobiquad_bias.spice]]
    lmap x [meas::gate_devices $text olobiquad_bias cr vdd nmos] {dict get $x name}
} -result {xmsfr}

test netlist-2.5 {device name used twice fails} -body {
    meas::gate_devices ".subckt c x1 y1\nxa x1 y1 vdd vdd sg13_lv_pmos w=1u l=1u\nXA x1 y1 vdd vdd sg13_lv_pmos w=1u l=1u\n.ends" c y1 x1
} -returnCodes error -result {cell c has device XA twice}

test netlist-3.1 {sizes add over fingers} -body {
    meas::device_size [list \
        [meas::device "x1 a g b vdd sg13_lv_pmos w=0.5u l=0.13u"] \
        [meas::device "x2 b g a vdd sg13_lv_pmos w=2e-6 l=130n m=2"]]
} -result {width 4.5e-6 length 1.3e-7}

test netlist-3.2 {lengths that differ fail} -body {
    meas::device_size [list \
        [meas::device "x1 a g b vdd sg13_lv_pmos w=0.5u l=0.13u"] \
        [meas::device "x2 b g a vdd sg13_lv_pmos w=0.5u l=0.26u"]]
} -returnCodes error -result {devices x1, x2 differ in length}

test netlist-3.3 {device without w fails} -body {
    meas::device_size [list [meas::device "x1 a g b vdd sg13_lv_pmos l=0.13u"]]
} -returnCodes error -result {device x1 has no w}

test split-1.1 {small case: only the shunt gates move, ports added} -body {
    set split [meas::split_gates [case fvf_small.spice] olobiquad_ota $loops $shunt]
    list [dict get $split devices] [cell [dict get $split text]]
} -result {{y1 xa y2 xb} {{.subckt olobiquad_ota inp inn vdd vss y1 s1 y2 s2} {xa x1 s1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1} {xb x2 s2 vdd vdd SG13_LV_PMOS w=1u l=0.13u ng=1} {xc x1 y1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1} {xd y1 inp x1 x1 sg13_lv_pmos w=4u l=1u ng=1} {xe q y1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1} {xf x2 y1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1} {xg x1 y2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1} {c1 x1 y1 1f} {xt x1 y1 q r vdd vss olobiquad_tg} {.ends olobiquad_ota}}}

test split-1.2 {small case: other cells kept as written} -body {
    set split [meas::split_gates [case fvf_small.spice] olobiquad_ota $loops $shunt]
    list [meas::subckt_cards [dict get $split text] other] [meas::subckt_cards [dict get $split text] olobiquad_tg]
} -result {{{.subckt other x1 y1 vdd} {xz x1 y1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1} {.ends other}} {{.subckt olobiquad_tg a b en enb vdd vss} {xmp a enb b vdd sg13_lv_pmos w=2u l=0.13u ng=1} {.ends olobiquad_tg}}}

test split-1.3 {ota schematic: xmsh1 and xmsh2 move, nothing else} -body {
    set text [meas::read_text ota [file join $root ip olobiquad_ota.spice]]
    set before [cell $text]
    set after [cell [dict get [meas::split_gates $text olobiquad_ota $loops $shunt] text]]
    set changed {}
    foreach old [lrange $before 1 end] new [lrange $after 1 end] {
        if {$old ne $new} {
            lappend changed $new
        }
    }
    list [lindex $after 0] $changed
} -result {{.subckt olobiquad_ota inp inn outp outn cmfb vcm vbn vbnc vbpc vbp vbcm p1 p1b p2 p2b vdd vss y1 s1 y2 s2} {{xmsh1 x1 s1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0} {xmsh2 x2 s2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0}}}

test split-2.1 {extracted style: renumbered, fingers, wiring capacitors} -body {
    set split [meas::split_gates [case fvf_extracted.spice] olobiquad_ota $loops $shunt]
    set moved [lsearch -all -inline -regexp [cell [dict get $split text]] {^\S+ \S+ s[12] }]
    list [dict get $split devices] $moved \
        [llength [lsearch -all -regexp [cell [dict get $split text]] {^X\S* \S+ y[12] }]]
} -result {{y1 X8 y2 X9} {{X8 x1 s1 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0 as=0 pd=0 ps=0} {X9 x2 s2 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0 as=0 pd=0 ps=0}} 0}

test split-2.2 {two fingers a side, one with drain and source swapped} -body {
    set split [meas::split_gates [case fvf_fingers.spice] olobiquad_ota $loops $shunt]
    list [dict get $split devices] \
        [lsearch -all -inline -regexp [cell [dict get $split text]] {^\S+ \S+ s[12] }]
} -result {{y1 {X8 X9} y2 {X10 X11}} {{X8 x1 s1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0 as=0 pd=0 ps=0} {X9 vdd s1 x1 vdd sg13_lv_pmos w=0.5u l=0.13u ad=0 as=0 pd=0 ps=0} {X10 x2 s2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0 as=0 pd=0 ps=0} {X11 vdd s2 x2 vdd sg13_lv_pmos w=0.5u l=0.13u ad=0 as=0 pd=0 ps=0}}}

test split-2.3 {wiring capacitors stay on y} -body {
    set split [meas::split_gates [case fvf_extracted.spice] olobiquad_ota $loops $shunt]
    lsearch -all -inline -regexp [cell [dict get $split text]] {^Cw}
} -result {{Cw0 x1 y1 0.21f} {Cw1 y1 vss 0.83f} {Cw2 x1 vdd 1.4f} {Cw3 y2 vss 0.81f} {Cw4 x2 y2 0.2f} {Cw5 outp vss 12.5f} {Cw6 outn vss 12.4f} {Cw7 x2 vdd 1.5f} {Cw8 y1 inp 0.05f}}

test split-3.1 {shunt of one side missing fails} -body {
    meas::split_gates [case fvf_missing.spice] olobiquad_ota $loops $shunt
} -returnCodes error -result {cell olobiquad_ota has no pmos with its gate on y2 and its drain on x2}

test split-3.2 {shunt of one side doubled fails} -body {
    meas::split_gates [case fvf_doubled.spice] olobiquad_ota $loops $shunt
} -returnCodes error -result {devices on y1 (X8, X128) are 2 um wide and 0.13 um long, 1 um and 0.13 um expected}

test split-3.3 {half the width fails} -body {
    meas::split_gates [case fvf_extracted.spice] olobiquad_ota $loops {y1 {2e-6 0.13e-6} y2 {1e-6 0.13e-6}}
} -returnCodes error -result {devices on y1 (X8) are 1 um wide and 0.13 um long, 2 um and 0.13 um expected}

test split-3.4 {other length fails} -body {
    meas::split_gates [case fvf_extracted.spice] olobiquad_ota $loops {y1 {1e-6 0.13e-6} y2 {1e-6 0.26e-6}}
} -returnCodes error -result {devices on y2 (X9) are 1 um wide and 0.13 um long, 1 um and 0.26 um expected}

test split-3.5 {new net that already exists fails} -body {
    meas::split_gates [case fvf_small.spice] olobiquad_ota {{y1 x1 q} {y2 x2 s2}} $shunt
} -returnCodes error -result {net q is already used in olobiquad_ota}

test split-3.6 {one device closing both loops fails} -body {
    meas::split_gates [case fvf_small.spice] olobiquad_ota {{y1 x1 s1} {y1 x1 s2}} $shunt
} -returnCodes error -result {device xa closes two loops}

test split-3.7 {garbled loop fails} -body {
    meas::split_gates [case fvf_small.spice] olobiquad_ota {{y1 x1}} $shunt
} -returnCodes error -result {loop "y1 x1" is not {gate drain net}}

test split-3.8 {no reference size fails} -body {
    meas::split_gates [case fvf_small.spice] olobiquad_ota $loops {y1 {1e-6 0.13e-6}}
} -returnCodes error -result {no reference size for the devices on y2}

# a batch log as the fvf deck writes it
set good "Circuit: fvf\nNote: Starting dynamic gmin stepping\ncase side1\nloop_gain_1k_db = 29.6\nugf_mhz = 291.8\npm_deg = 6.99\ncase side2\nloop_gain_1k_db = 29.5\nugf_mhz = 250\npm_deg = 48.2\nout_dm_mv_side1 = 1e-9\n"
set names {loop_gain_1k_db ugf_mhz pm_deg}

test log-1.1 {figures of both cases, in either order} -body {
    list [meas::log_cases $good {side1 side2} $names] [meas::log_cases $good {side2 side1} {pm_deg}]
} -result {{side1 {loop_gain_1k_db 29.6 ugf_mhz 291.8 pm_deg 6.99} side2 {loop_gain_1k_db 29.5 ugf_mhz 250 pm_deg 48.2}} {side1 {pm_deg 6.99} side2 {pm_deg 48.2}}}

test log-1.2 {error line fails} -body {
    meas::log_cases "$good\nError: no such vector foo\n" {side1 side2} $names
} -returnCodes error -match glob -result {*line 13: Error: no such vector foo}

test log-1.3 {aborted analysis fails} -body {
    meas::log_cases "doAnalyses: TRAN:  Timestep too small\n$good" {side1 side2} $names
} -returnCodes error -match glob -result {*line 1:*}

test log-1.4 {missing case fails} -body {
    meas::log_cases $good {side1 side2 side3} $names
} -returnCodes error -result {simulation log has no case side3}

test log-1.5 {missing figure fails} -body {
    meas::log_cases [string map {"ugf_mhz = 250\n" ""} $good] {side1 side2} $names
} -returnCodes error -result {simulation log has no ugf_mhz in case side2}

test log-1.6 {figure that is not a number fails} -body {
    meas::log_cases [string map {"pm_deg = 48.2" "pm_deg = nan"} $good] {side1 side2} $names
} -returnCodes error -match glob -result {pm_deg of case side2 is not a finite number*}

test log-1.7 {figure printed twice in a case fails} -body {
    meas::log_cases "$good\npm_deg = 50\n" {side1 side2} $names
} -returnCodes error -result {simulation log prints pm_deg twice in case side2}

test log-1.8 {figure before any case fails} -body {
    meas::log_cases "pm_deg = 50\n$good" {side1 side2} $names
} -returnCodes error -result {simulation log prints pm_deg before any case}

test log-1.9 {case printed twice fails} -body {
    meas::log_cases "$good\ncase side1\n" {side1 side2} $names
} -returnCodes error -result {simulation log has case side1 twice}

test log-1.10 {empty log fails} -body {
    meas::log_cases "" {side1 side2} $names
} -returnCodes error -result {simulation log has no case side1}

test fvf-log-source-stepping {an operating point found by source stepping after gmin stepping failed is read} -body {
    set text "Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\nNote: Source stepping completed\n$good"
    dict get [meas::log_cases $text {side1 side2} {pm_deg}] side2 pm_deg
} -result 48.2

test fvf-log-transient-op {an operating point found by the transient operating point after both steppings failed is read} -body {
    set text "Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n$good"
    dict get [meas::log_cases $text {side1 side2} {pm_deg}] side2 pm_deg
} -result 48.2

test fvf-log-transient-op-failed {a failed transient operating point voids the run} -body {
    meas::log_cases "Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\nNote: Transient op started\nError: Transient op failed, timestep too small\n$good" {side1 side2} {pm_deg}
} -returnCodes error -match glob -result {*neither source stepping nor the transient operating point completed*}

test fvf-log-gmin-only {gmin stepping failed with no completed source stepping voids the run} -body {
    meas::log_cases "Warning: Dynamic gmin stepping failed\n$good" {side1 side2} {pm_deg}
} -returnCodes error -match glob -result {*gmin stepping failed*}

# operating points as loop_dm echoes them before its cases
set points "Circuit: loop_dm\nvcmi_i1p1 = 0.388231\nout_cm_i1p1 = 0.597685\nout_cm_i1p2 = 0.5977\ncase i1p1\npm_deg = 63.2\n"

test log-2.1 {values printed once each, in any order} -body {
    meas::log_values $points {out_cm_i1p2 vcmi_i1p1}
} -result {vcmi_i1p1 0.388231 out_cm_i1p2 0.5977}

test log-2.2 {a value printed twice fails} -body {
    meas::log_values "$points\nvcmi_i1p1 = 0.4\n" {vcmi_i1p1}
} -returnCodes error -result {simulation log line 8 prints vcmi_i1p1 a second time}

test log-2.3 {a missing value fails} -body {
    meas::log_values $points {vcmi_i1p1 out_cm_i2p1}
} -returnCodes error -result {simulation log has no out_cm_i2p1}

test log-2.4 {a value that is not a number fails} -body {
    meas::log_values [string map {0.5977 garbled} $points] {out_cm_i1p2}
} -returnCodes error -match glob -result {out_cm_i1p2 is not a finite number*}

test log-2.5 {an error line fails} -body {
    meas::log_values "$points\nError: no such vector foo\n" {vcmi_i1p1}
} -returnCodes error -match glob -result {*line 8: Error: no such vector foo}

cleanupTests
