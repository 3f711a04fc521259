namespace eval meas {
    variable settings {
        phase_ns ci1 cin cfb cd ci2 ca unit_ff gm_us cout_ff cin_ota_ff slew_ua offset_mv
    }
    variable optional_settings {leak1_pa leak2_pa}
}

# width and length of the capacitor units, which every array must share
proc meas::unit_size {path} {
    variable arrays
    set shape ""
    foreach card [spice_cards [read_text netlist $path]] {
        if {![regexp -nocase "^x([join $arrays |])\[pn\]_\[0-9\]+(\\s|\$)" $card]} continue
        set device [device $card]
        set parameters [dict get $device parameters]
        foreach key {w l} {
            if {![dict exists $parameters $key]} {
                return -code error "unit [dict get $device name] has no $key"
            }
            set $key [spice_value [dict get $parameters $key]]
        }
        if {$shape eq ""} {
            set shape [list $w $l [dict get $device name]]
        } elseif {abs($w - [lindex $shape 0]) > 1e-6 * $w || abs($l - [lindex $shape 1]) > 1e-6 * $l} {
            return -code error "units [lindex $shape 2] and [dict get $device name] differ in size"
        }
    }
    if {$shape eq ""} {
        return -code error "netlist $path has no capacitor units"
    }
    dict create w [lindex $shape 0] l [lindex $shape 1]
}

# Transconductance and own output capacitance of an OTA from its gain at one
# frequency on the single-pole slope, without and with an extra load on each
# output. The frequency must lie well above the dominant pole.
proc meas::ota_drive {f gain_own gain_loaded extra} {
    foreach name {f gain_own gain_loaded extra} {
        number $name [set $name]
        if {[set $name] <= 0.0} {
            return -code error "$name must be positive, not [set $name]"
        }
    }
    if {$gain_loaded >= $gain_own} {
        return -code error "the gain with the extra load ($gain_loaded) is not below the gain without it ($gain_own)"
    }
    set w [expr {2.0 * acos(-1.0) * $f}]
    set gm [expr {$w * $extra / (1.0 / $gain_loaded - 1.0 / $gain_own)}]
    dict create gm $gm cout [expr {$gm / ($w * $gain_own)}] gbw [expr {$f * $gain_own}]
}

# Slew current of one output (A) from the fastest differential slopes of a
# rising and a falling full-scale step (V/s) and the load of one side (F). The
# output common mode is held, so each side moves at half the differential
# slope, and the slower edge sets the figure.
proc meas::side_current {rise fall load} {
    foreach name {rise fall load} {
        number $name [set $name]
        if {[set $name] <= 0.0} {
            return -code error "$name must be positive, not [set $name]"
        }
    }
    expr {min($rise, $fall) / 2.0 * $load}
}

# capacitors of a cell from each of its outputs to a supply, as a dict from
# output to a list of {w l}, in the netlist's order; an output without any
# gets an empty list
proc meas::output_loads {text cell outputs supplies} {
    set loads [dict create]
    set names [dict create]
    foreach output $outputs {
        dict set loads $output {}
        dict set names [string tolower $output] $output
    }
    set supplies [string tolower $supplies]
    foreach card [lrange [subckt_cards $text $cell] 1 end-1] {
        if {![string match -nocase x* $card]} continue
        set device [device $card]
        if {[dict get $device model] ne "cap_cmim"} continue
        set nodes [string tolower [dict get $device nodes]]
        if {[llength $nodes] != 2} {
            return -code error "capacitor [dict get $device name] has [llength $nodes] nodes, 2 expected"
        }
        lassign $nodes plus minus
        if {[dict exists $names $plus] && $minus in $supplies} {
            set output [dict get $names $plus]
        } elseif {[dict exists $names $minus] && $plus in $supplies} {
            set output [dict get $names $minus]
        } else {
            continue
        }
        set parameters [dict get $device parameters]
        set size {}
        foreach key {w l} {
            if {![dict exists $parameters $key]} {
                return -code error "capacitor [dict get $device name] has no $key"
            }
            lappend size [spice_value [dict get $parameters $key]]
        }
        dict lappend loads $output $size
    }
    return $loads
}

# the model's settings file: one "name value" line each, then the gain table
# as "gain output dB" lines rising in output
proc meas::model_settings {values gain} {
    variable settings
    variable optional_settings
    set lines {}
    foreach name $settings {
        if {![dict exists $values $name]} {
            return -code error "model setting $name is missing"
        }
        number $name [dict get $values $name]
        lappend lines [format "%s %.9g" $name [dict get $values $name]]
    }
    foreach name $optional_settings {
        if {[dict exists $values $name]} {
            number $name [dict get $values $name]
            lappend lines [format "%s %.9g" $name [dict get $values $name]]
        }
    }
    foreach name [dict keys $values] {
        if {$name ni $settings && $name ni $optional_settings} {
            return -code error "model setting $name is unknown"
        }
    }
    if {[catch {llength $gain} count] || $count < 2} {
        return -code error "the gain table needs at least two points"
    }
    set previous ""
    foreach point $gain {
        if {[catch {llength $point} size] || $size != 2} {
            return -code error "gain point \"$point\" is not an output and a gain"
        }
        lassign $point output db
        number "gain point output" $output
        number "gain point gain" $db
        if {$previous ne "" && $output <= $previous} {
            return -code error "gain points do not rise in output ($previous then $output)"
        }
        set previous $output
        lappend lines [format "gain %.9g %.9g" $output $db]
    }
    return "[join $lines \n]\n"
}
