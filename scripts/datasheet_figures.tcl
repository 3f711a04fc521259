# the datasheet's estimates at typical from one sign-off run folder and one noise run:
# output noise from the ota's density and kT/C, and the settling figures of merit of ota2
# in the sar phase (make datasheet-figures)
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas meas.tcl]

if {$argc != 2} {
    puts stderr "usage: tclsh scripts/datasheet_figures.tcl RUN_FOLDER NOISE_RUN"
    exit 2
}
lassign $argv run noise_run
set corner tt_1p20V_27C
set spec [file join $run spec]

proc printed {path name} {
    set text [meas::read_text log $path]
    if {![regexp -line "^$name = (\\S+)\$" $text -> value]} {
        error "$path prints no $name"
    }
    meas::number $name $value
}

# model settings of the corner
set settings [dict create]
foreach line [split [string trim [meas::read_text settings [file join $spec model $corner model.params]]] \n] {
    if {[lindex $line 0] ne "gain"} {
        dict set settings [lindex $line 0] [meas::number [lindex $line 0] [lindex $line 1]]
    }
}
foreach name {ci1 cin cfb cd ci2 ca unit_ff gm_us slew_ua} {
    if {![dict exists $settings $name]} {
        error "model.params has no $name"
    }
}
dict with settings {}
set counts [dict create ci1 $ci1 cin $cin cfb $cfb cd $cd ci2 $ci2 ca $ca]
set unit [expr {$unit_ff * 1e-15}]

# noise
set density [printed [file join $noise_run spec noise $corner run.log] density_1m_nv]
set gbw [printed [file join $spec model $corner command.log] gbw_mhz]
set result [meas::noise_estimate $counts $unit [expr {$density * 1e-9}] [expr {$gbw * 1e6}] 300.15]
puts [format "unit capacitor %.2f fF, ota density %.2f nV/rtHz at 1 MHz, gbw %.2f MHz" $unit_ff $density $gbw]
dict for {source variance} [dict get $result parts] {
    puts [format "noise %-6s %8.1f uV rms" $source [expr {sqrt($variance) * 1e6}]]
}
set total [dict get $result total_uv]
puts [format "noise total %.1f uV rms at the output, differential" $total]
puts [format "snr %.1f dB for a 0.8 Vpp differential sine" [expr {20.0 * log10(0.4 / sqrt(2.0) / ($total * 1e-6))}]]

# ota2 in the sar phase, load outside the ota only: the sar's 2 pF and cfb sampling the
# output. its own output and input capacitance and its load units stay out
set c_le [expr {2e-12 + $cfb * $unit}]
set supply {}
foreach log [glob -nocomplain -directory [file join $spec offset] -- ${corner}_sample_*/run.log] {
    lappend supply [printed $log idd_ua]
}
if {[llength $supply] == 0} {
    error "no offset samples under [file join $spec offset]"
}
set i_sup [expr {[tcl::mathop::+ {*}$supply] / [llength $supply] * 1e-6}]
set power [expr {1.2 * $i_sup}]
set settle [expr {[printed [file join $spec settling $corner post.log] t_settle_ns] * 1e-9}]
set gbw_le [expr {$gm_us * 1e-6 / (2.0 * acos(-1) * $c_le)}]
# slew_ua is the current of one side, so this is the slew rate of one output
set slew [expr {$slew_ua * 1e-6 / $c_le}]
set step 0.8
puts [format "c_le %.3f pF, i_sup %.2f uA, t_s %.2f ns" \
    [expr {$c_le * 1e12}] [expr {$i_sup * 1e6}] [expr {$settle * 1e9}]]
puts [format "gbw with c_le %.2f MHz, slew rate %.2f V/us a side" [expr {$gbw_le / 1e6}] [expr {$slew / 1e6}]]
puts [format "FOMS %.2f MHz pF/uW" [expr {$c_le * 1e12 * $gbw_le / 1e6 / ($power * 1e6)}]]
puts [format "FOML %.3f V/us pF/uW" [expr {$c_le * 1e12 * $slew / 1e6 / ($power * 1e6)}]]
puts [format "FOM %.3g pF/(uW ns)" [expr {$c_le * 1e12 / ($power * 1e6 * $settle * 1e9)}]]
puts [format "FOM* %.2f for a %.1f V differential step" [expr {$c_le * $step / ($settle * $i_sup)}] $step]
