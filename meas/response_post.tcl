source [file join [file dirname [info script]] meas.tcl]

set table [meas::run_table response.txt {vout vin p1 hold}]
dict with table {}

# samples from the first end of p1 after hold is released
set release [lindex [meas::edges $time $hold [meas::logic_level] fall] 0]
# the deck runs its first 24.5 us at a charge tolerance of 1 pC
set quiet 24.5e-6
if {$release < $quiet} {
    return -code error "hold falls at $release s, inside the run at 1 pC that ends at $quiet s"
}
set ends [meas::after_time [meas::phase_ends $time $p1] $release]
set u [meas::sample $time $vin $ends]
set y [meas::sample $time $vout $ends]

# two samples to fill the loop's state from the cleared integrators
set result [meas::response $u $y 3 [expr {[llength $y] - 1}] 2e6]
meas::figure gain_20k_db [dict get $result gain_20k_db]
meas::figure dc_gain_db [dict get $result dc_gain_db]
meas::figure release_us [expr {$release * 1e6}]
