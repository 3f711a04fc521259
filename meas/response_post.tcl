source [file join [file dirname [info script]] meas.tcl]

# optional: -code K (fclk = clk / 2^K) and -quiet SECONDS, a first span that the deck runs at 1 pC
# before a finer tolerance, in which hold must not fall (none by default)
set options [dict create -code 0 -quiet 0]
if {[llength $argv] % 2 != 0} {
    return -code error "options come in pairs: $argv"
}
foreach {key value} $argv {
    if {![dict exists $options $key]} {
        return -code error "unknown option $key"
    }
    meas::number $key $value
    dict set options $key $value
}
set code [dict get $options -code]
set quiet [dict get $options -quiet]
if {$code != int($code) || $code < 0 || $code > 7} {
    return -code error "code $code is not 0 to 7"
}
set period [expr {500e-9 * (1 << int($code))}]

set table [meas::run_table response.txt {vout vin p1 hold}]
dict with table {}

# samples from the first end of p1 after hold is released
set release [lindex [meas::edges $time $hold [meas::logic_level] fall] 0]
if {$release < $quiet} {
    return -code error "hold falls at $release s, inside the run at 1 pC that ends at $quiet s"
}
set ends [meas::after_time [meas::phase_ends $time $p1] $release]
set spacing [expr {([lindex $ends end] - [lindex $ends 0]) / ([llength $ends] - 1)}]
if {abs($spacing - $period) > 0.01 * $period} {
    return -code error "samples lie [format %.4g $spacing] s apart, not the [format %.4g $period] s of code $code"
}
set u [meas::sample $time $vin $ends]
set y [meas::sample $time $vout $ends]

# The fit works in samples, so its gain at 20 kHz for a 2 MHz rate is the gain at
# f_c = fclk / 100 for every code.
set result [meas::response $u $y 3 [expr {[llength $y] - 1}] 2e6]
meas::figure gain_20k_db [dict get $result gain_20k_db]
meas::figure gain_fc_db [dict get $result gain_20k_db]
meas::figure dc_gain_db [dict get $result dc_gain_db]
meas::figure release_us [expr {$release * 1e6}]
