package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root meas meas.tcl]
set cases [file join $root tests cases]

proc near {value expected tol} {
    if {abs($value - $expected) > $tol} {
        return "$value is not within $tol of $expected"
    }
    return ok
}

set settings {phase_ns 240 ci1 41 cin 3 cfb 3 cd 4 ci2 53 ca 3 unit_ff 47.9 gm_us 475 cout_ff 2667
    cin_ota_ff 497 slew_ua 39.65 offset_mv 0.0}
set gain {{-0.6 45.6} {0.0 60.1} {0.6 45.6}}

# gains that an OTA of 500 uS and 2.5 pF shows at 1 MHz, alone and with 1 pF more
set w [expr {2.0 * acos(-1.0) * 1e6}]
set own [expr {500e-6 / ($w * 2.5e-12)}]
set loaded [expr {500e-6 / ($w * 3.5e-12)}]

test unit-1.1 {unit size of the drawn arrays} -body {
    set size [meas::unit_size [file join $cases units.spice]]
    list [near [dict get $size w] 5.6e-6 1e-12] [near [dict get $size l] 5.6e-6 1e-12]
} -result {ok ok}

test unit-1.2 {neighbours of other sizes are not units} -body {
    dict get [meas::unit_size [file join $cases units.spice]] w
} -result 5.6e-6

test unit-2.1 {units of different sizes} -body {
    meas::unit_size [file join $cases units_sizes.spice]
} -returnCodes error -match glob -result {units * and * differ in size}

test unit-2.2 {netlist without units} -body {
    meas::unit_size [file join $cases fvf_small.spice]
} -returnCodes error -match glob -result {netlist * has no capacitor units}

test unit-2.3 {missing netlist} -body {
    meas::unit_size [file join $cases nothing.spice]
} -returnCodes error -match glob -result {netlist * does not exist}

test drive-1.1 {transconductance and output capacitance from two loads} -body {
    set drive [meas::ota_drive 1e6 $own $loaded 1e-12]
    list [near [dict get $drive gm] 500e-6 1e-12] [near [dict get $drive cout] 2.5e-12 1e-20] \
        [near [dict get $drive gbw] [expr {500e-6 / (2.0 * acos(-1.0) * 2.5e-12)}] 1e-3]
} -result {ok ok ok}

test drive-2.1 {gains in the wrong order} -body {
    meas::ota_drive 1e6 $loaded $own 1e-12
} -returnCodes error -match glob -result {the gain with the extra load (*) is not below the gain without it (*)}

test drive-2.2 {no extra load} -body {
    meas::ota_drive 1e6 $own $loaded 0
} -returnCodes error -result {extra must be positive, not 0}

test drive-2.3 {garbled gain} -body {
    meas::ota_drive 1e6 28.3x $loaded 1e-12
} -returnCodes error -result {gain_own is not a finite number: "28.3x"}

test side-1.1 {slew current of a side from the slower edge} -body {
    near [meas::side_current 24.3e6 30.1e6 3.27e-12] [expr {24.3e6 / 2.0 * 3.27e-12}] 1e-15
} -result ok

test side-1.2 {either edge may be the slower} -body {
    expr {[meas::side_current 30.1e6 24.3e6 3.27e-12] == [meas::side_current 24.3e6 30.1e6 3.27e-12]}
} -result 1

test side-2.1 {garbled slope} -body {
    meas::side_current 24.3e6 30.1x 3.27e-12
} -returnCodes error -result {fall is not a finite number: "30.1x"}

test side-2.2 {an edge that never moved} -body {
    meas::side_current 0 30.1e6 3.27e-12
} -returnCodes error -result {rise must be positive, not 0}

test side-2.3 {no load} -body {
    meas::side_current 24.3e6 30.1e6 -1e-12
} -returnCodes error -result {load must be positive, not -1e-12}

proc sizes {loads output} {
    lmap size [dict get $loads $output] {format "%.4g %.4g" {*}[lmap x $size {expr {$x * 1e6}}]}
}

test loads-1.1 {capacitors from each output to a supply, either node first} -body {
    set loads [meas::output_loads [meas::read_text netlist [file join $cases loads.spice]] \
        olobiquad_ota {outp outn} {vss vdd}]
    list [sizes $loads outp] [sizes $loads outn]
} -result {{{23.35 23.35} {10 5}} {{23.35 23.35}}}

test loads-1.2 {an ota without its own load} -body {
    meas::output_loads [meas::read_text netlist [file join $cases loads_unloaded.spice]] \
        olobiquad_ota {outp outn} {vss vdd}
} -result {outp {} outn {}}

test loads-2.1 {load capacitor without its length} -body {
    meas::output_loads [meas::read_text netlist [file join $cases loads_garbled.spice]] \
        olobiquad_ota {outp outn} {vss vdd}
} -returnCodes error -result {capacitor xcln_1 has no l}

test loads-2.2 {netlist without the cell} -body {
    meas::output_loads [meas::read_text netlist [file join $cases loads.spice]] \
        olobiquad_bias {outp outn} {vss vdd}
} -returnCodes error -result {netlist has no subcircuit olobiquad_bias}

test settings-1.1 {every setting and the gain table, in order} -body {
    meas::model_settings $settings $gain
} -result {phase_ns 240
ci1 41
cin 3
cfb 3
cd 4
ci2 53
ca 3
unit_ff 47.9
gm_us 475
cout_ff 2667
cin_ota_ff 497
slew_ua 39.65
offset_mv 0
gain -0.6 45.6
gain 0 60.1
gain 0.6 45.6
}

test settings-1.2 {leakage settings follow the others when given} -body {
    lrange [split [meas::model_settings [dict merge $settings {leak2_pa -3.5 leak1_pa 12}] $gain] \n] 12 15
} -result {{offset_mv 0} {leak1_pa 12} {leak2_pa -3.5} {gain -0.6 45.6}}

test settings-1.3 {garbled leakage setting fails} -body {
    meas::model_settings [dict merge $settings {leak1_pa 1e-3x}] $gain
} -returnCodes error -match glob -result {leak1_pa is not a finite number*}

test settings-2.1 {missing setting} -body {
    meas::model_settings [dict remove $settings gm_us] $gain
} -returnCodes error -result {model setting gm_us is missing}

test settings-2.2 {unknown setting} -body {
    meas::model_settings [dict replace $settings gbw 28] $gain
} -returnCodes error -result {model setting gbw is unknown}

test settings-2.3 {gain points out of order} -body {
    meas::model_settings $settings {{-0.6 45.6} {0.6 45.6} {0.0 60.1}}
} -returnCodes error -result {gain points do not rise in output (0.6 then 0.0)}

test settings-2.4 {one gain point} -body {
    meas::model_settings $settings {{0.0 60.1}}
} -returnCodes error -result {the gain table needs at least two points}

test settings-2.5 {gain point without its gain} -body {
    meas::model_settings $settings {{-0.6 45.6} {0.0} {0.6 45.6}}
} -returnCodes error -result {gain point "0.0" is not an output and a gain}

test settings-2.6 {setting that is not a number} -body {
    meas::model_settings [dict replace $settings slew_ua nan] $gain
} -returnCodes error -result {slew_ua is not a finite number: "nan"}

# the model in Icarus, run through its bench's testbench
set scratch [exec mktemp -d]
set sources [lmap name {model/olobiquad_model.sv rtl/olobiquad_seq.sv benches/sg13g2_lgcp_1.sv benches/model_tb.sv} {file join $root $name}]
set built [expr {![catch {exec iverilog -g2012 -o [file join $scratch model.vvp] {*}$sources 2>@1} message]}]
testConstraint icarus $built

proc step {{params ""}} {
    set arguments [list +mode=step +record=[file join $::scratch step.txt] +t_rst_ns=600 \
        +t_step_ns=27600 +t_end_ns=75000 +level=0.1]
    if {$params ne ""} {
        set channel [open [file join $::scratch model.params] w]
        puts -nonewline $channel $params
        close $channel
        lappend arguments +olobiquad_params=[file join $::scratch model.params]
    }
    exec vvp -n [file join $::scratch model.vvp] {*}$arguments 2>@1
    set table [meas::read_table [file join $::scratch step.txt] {vin vout hold ready}]
    set u {}
    set y {}
    foreach x [dict get $table vin] z [dict get $table vout] hold [dict get $table hold] {
        if {!$hold} {
            lappend u $x
            lappend y $z
        }
    }
    meas::response $u $y 3 [expr {[llength $y] - 1}] 2e6
}

test icarus-1.0 {model and testbench compile} -body {
    set built
} -result 1

test icarus-1.1 {an ideal OTA gives the coefficients' response} -constraints icarus -body {
    set ideal [meas::model_settings [dict replace $settings cin_ota_ff 0] {{-1 200} {1 200}}]
    set result [step $ideal]
    list [near [dict get $result gain_20k_db] -3.0230 5e-4] [near [dict get $result dc_gain_db] 0.0 1e-6]
} -result {ok ok}

test icarus-1.2 {defaults run without a settings file, a little below the ideal} -constraints icarus -body {
    set result [step]
    list [expr {[dict get $result gain_20k_db] < -3.0235 && [dict get $result gain_20k_db] > -3.2}] \
        [expr {[dict get $result dc_gain_db] < 0.0 && [dict get $result dc_gain_db] > -0.1}]
} -result {1 1}

test icarus-1.3 {doubled Cd moves the corner by more than 1 dB} -constraints icarus -body {
    set result [step [meas::model_settings [dict replace $settings cd 8] $gain]]
    expr {abs([dict get $result gain_20k_db] + 3.023) > 1.0}
} -result 1

test icarus-2.1 {unknown setting stops the model} -constraints icarus -body {
    step "gbw_mhz 28\n"
} -returnCodes error -match glob -result {*unknown setting gbw_mhz*}

test icarus-2.2 {setting without its number stops the model} -constraints icarus -body {
    step "gm_us fast\n"
} -returnCodes error -match glob -result {*gm_us has no number*}

test icarus-2.3 {missing settings file stops the model} -constraints icarus -body {
    exec vvp -n [file join $scratch model.vvp] +mode=step +record=[file join $scratch step.txt] \
        +t_rst_ns=600 +t_step_ns=27600 +t_end_ns=5000 +level=0.1 +olobiquad_params=[file join $scratch none] 2>@1
} -returnCodes error -match glob -result {*cannot open*}

file delete -force $scratch
cleanupTests
