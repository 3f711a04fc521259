package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root meas meas.tcl]

proc near {value expected tol} {
    if {abs($value - $expected) > $tol * abs($expected)} {
        return "$value is not within [expr {$tol * 100}]% of $expected"
    }
    return ok
}

# variance gain of g / (1 + a1 z^-1 + a2 z^-2)
proc all_pole {g a1 a2} {
    expr {$g * $g * (1.0 + $a2) / ((1.0 - $a2) * ((1.0 + $a2) ** 2 - $a1 * $a1))}
}

set drawn {ci1 41 cin 3 cfb 3 cd 4 ci2 53 ca 3}
set coefficients [meas::coefficients $drawn]
dict with coefficients {}
set scale [expr {1.0 + $d}]
set input_gain [all_pole [expr {$b * $c / $scale}] [expr {-(2.0 + $d) / $scale}] [expr {(1.0 + $bfb * $c) / $scale}]]

test noise-1.1 {input branch follows the closed form of the loop} -body {
    near [meas::noise_gain $coefficients in] $input_gain 1e-9
} -result ok

test noise-1.2 {ota1 charge is weighted by every input branch of integrator 1} -body {
    set ratio [expr {(($b + $bfb + $d) / $b) ** 2}]
    near [meas::noise_gain $coefficients ota1] [expr {$ratio * $input_gain}] 1e-9
} -result ok

test noise-1.3 {feedback branch equals input branch when cin = cfb} -body {
    near [meas::noise_gain $coefficients fb] $input_gain 1e-9
} -result ok

test noise-1.4 {integrator 2 sees less of its own branch than a factor of two off} -body {
    set gain [meas::noise_gain $coefficients a]
    expr {$gain > 0.0 && abs($gain - 2.0 * $input_gain) > 0.1 * $input_gain}
} -result 1

test noise-2.1 {kT/C of the input branch, 4 kT/C a cycle differential} -body {
    set result [meas::noise_estimate $drawn 48e-15 1e-12 10e6 300.0]
    set expected [expr {4.0 * 1.380649e-23 * 300.0 / (3 * 48e-15) * $input_gain}]
    near [dict get $result parts in] $expected 1e-9
} -result ok

test noise-2.2 {ota noise scales with density squared and bandwidth} -body {
    set one [dict get [meas::noise_estimate $drawn 48e-15 20e-9 10e6 300.0] parts held]
    set two [dict get [meas::noise_estimate $drawn 48e-15 40e-9 20e6 300.0] parts held]
    list [near $one [expr {400e-18 * acos(-1) / 2.0 * 10e6}] 1e-9] [near $two [expr {8.0 * $one}] 1e-9]
} -result {ok ok}

test noise-2.3 {total is the root of the summed parts} -body {
    set result [meas::noise_estimate $drawn 48e-15 20e-9 10e6 300.0]
    set sum 0.0
    dict for {name value} [dict get $result parts] {set sum [expr {$sum + $value}]}
    near [dict get $result total_uv] [expr {sqrt($sum) * 1e6}] 1e-12
} -result ok

test noise-3.1 {unknown source fails} -body {
    meas::noise_gain $coefficients sar
} -returnCodes error -match glob -result {no noise source "sar"*}

test noise-3.2 {missing coefficient fails} -body {
    meas::noise_gain {b 0.07 c 0.05 d 0.1} in
} -returnCodes error -result {coefficients have no bfb}

test noise-3.3 {garbled density fails} -body {
    meas::noise_estimate $drawn 48e-15 twenty 10e6 300.0
} -returnCodes error -match glob -result {density is not a finite number*}

test noise-3.4 {negative capacitance fails} -body {
    meas::noise_estimate $drawn -48e-15 20e-9 10e6 300.0
} -returnCodes error -match glob -result {unit must be positive*}

test noise-3.5 {missing unit count fails} -body {
    meas::noise_estimate {ci1 41 cin 3 cfb 3 cd 4 ci2 53} 48e-15 20e-9 10e6 300.0
} -returnCodes error -result {unit counts have no ca}

test noise-3.6 {cycle count must be an integer} -body {
    meas::noise_gain $coefficients in 1e4
} -returnCodes error -match glob -result {cycles is not an integer*}

cleanupTests
