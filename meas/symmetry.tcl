namespace eval meas {
    # nets of one half and their partners in the other
    variable mirrored_nets {
        inp inn x1 x2 y1 y2 d1 d2 g1 g2 e1 e2 h1 h2
        outp outn ap an bp bn sp sn sbp sbn
    }
}

# capacitors of one cell in farad, summed over each pair of nets
proc meas::wiring_caps {text cell} {
    set caps {}
    foreach card [lrange [subckt_cards $text $cell] 1 end-1] {
        set name [lindex $card 0]
        if {![string match -nocase c* $name]} continue
        if {[llength $card] < 4} {
            return -code error "capacitor $name has [expr {[llength $card] - 1}] fields, at least 3 needed"
        }
        lassign $card name first second value
        if {[catch {spice_value $value} farad]} {
            return -code error "capacitor $name has a garbled value \"$value\""
        }
        if {$first eq $second} continue
        set key [lsort [list $first $second]]
        dict set caps $key [expr {([dict exists $caps $key] ? [dict get $caps $key] : 0.0) + $farad}]
    }
    if {[dict size $caps] == 0} {
        return -code error "cell $cell has no capacitors"
    }
    return $caps
}

proc meas::mirror_net {net} {
    variable mirrored_nets
    set index [lsearch -exact $mirrored_nets $net]
    if {$index < 0} {
        return $net
    }
    lindex $mirrored_nets [expr {$index ^ 1}]
}

# every capacitor that touches a mirrored net against its mirror image, a missing
# one counting as zero; a pair of a net with its own partner has no image
# the lesser of the two keys names the pair, so the order of the netlist does not matter
proc meas::mirror_pairs {caps} {
    variable mirrored_nets
    set pairs {}
    foreach key [dict keys $caps] {
        lassign $key first second
        if {$first ni $mirrored_nets && $second ni $mirrored_nets} continue
        set image [lsort [list [mirror_net $first] [mirror_net $second]]]
        if {$image eq $key} continue
        if {[string compare $image $key] < 0} {
            lassign [list $image $key] key image
        }
        if {[dict exists $pairs $key]} continue
        set value [expr {[dict exists $caps $key] ? [dict get $caps $key] : 0.0}]
        set other [expr {[dict exists $caps $image] ? [dict get $caps $image] : 0.0}]
        dict set pairs $key [list $key $value $image $other]
    }
    lsort -index 0 [dict values $pairs]
}

# a pair agrees within the larger of an absolute and a relative allowance
proc meas::symmetry {caps {absolute 2e-15} {relative 0.1}} {
    number "absolute allowance" $absolute
    number "relative allowance" $relative
    set rows {}
    set failing {}
    set worst {}
    foreach pair [mirror_pairs $caps] {
        lassign $pair key value image other
        set difference [expr {abs($value - $other)}]
        set allowance [expr {max($absolute, $relative * max($value, $other))}]
        set ratio [expr {$difference / $allowance}]
        set row [list $key $value $image $other $difference $ratio]
        lappend rows $row
        if {$ratio > 1.0} {
            lappend failing $row
        }
        if {$worst eq "" || $ratio > [lindex $worst 5]} {
            set worst $row
        }
    }
    if {[llength $rows] == 0} {
        return -code error "no capacitor touches a mirrored net"
    }
    dict create pairs $rows worst $worst failing $failing
}

proc meas::symmetry_line {row} {
    lassign $row key value image other difference ratio
    format "%-14s %-14s %8.2f %8.2f %8.2f %6.2f" [join $key -] [join $image -] \
        [expr {$value * 1e15}] [expr {$other * 1e15}] [expr {$difference * 1e15}] $ratio
}
