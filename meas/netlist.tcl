namespace eval meas {}

# one card per element, continuation lines joined, comments dropped
proc meas::spice_cards {text} {
    set cards {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        regsub {\s*(;|\s\$\s).*$} $line "" line
        if {[string index $line 0] eq "+"} {
            if {[llength $cards] == 0} {
                return -code error "netlist starts with a continuation line"
            }
            lset cards end "[lindex $cards end] [string range $line 1 end]"
        } else {
            lappend cards $line
        }
    }
    return $cards
}

# cards of one subcircuit, its .subckt card first
proc meas::subckt_cards {text cell} {
    set body {}
    set inside 0
    set found 0
    foreach card [spice_cards $text] {
        if {[catch {llength $card}]} {
            return -code error "netlist card is garbled: \"[string range $card 0 60]\""
        }
        set word [string tolower [lindex $card 0]]
        if {$word eq ".subckt"} {
            if {$inside} {
                return -code error "subcircuit [lindex $card 1] is nested in $cell"
            }
            if {[string equal -nocase [lindex $card 1] $cell]} {
                if {$found} {
                    return -code error "netlist defines $cell twice"
                }
                set inside 1
                set found 1
                lappend body $card
            }
        } elseif {$inside} {
            lappend body $card
            if {$word eq ".ends"} {
                set inside 0
            }
        }
    }
    if {!$found} {
        return -code error "netlist has no subcircuit $cell"
    }
    if {$inside} {
        return -code error "subcircuit $cell has no .ends"
    }
    return $body
}

# a kit device card: name, nodes, model and parameters
proc meas::device {card} {
    regsub -all {\s*=\s*} $card = card
    set words [lrange $card 1 end]
    set split [lsearch -regexp $words =]
    if {$split < 0} {
        set split [llength $words]
    }
    set parameters {}
    foreach word [lrange $words $split end] {
        if {![regexp {^([^=]+)=(.+)$} $word -> key value]} {
            return -code error "device [lindex $card 0] has a garbled parameter \"$word\""
        }
        dict set parameters [string tolower $key] $value
    }
    dict create name [lindex $card 0] \
        nodes [lrange $words 0 $split-2] \
        model [string tolower [lindex $words $split-1]] \
        parameters $parameters
}

# devices of one type (pmos unless named) of a cell with their gate on one net and a diffusion on the
# other. drain and source are both accepted because extraction may swap them
proc meas::gate_devices {text cell gate drain {type pmos}} {
    set found {}
    set names {}
    foreach card [lrange [subckt_cards $text $cell] 1 end-1] {
        if {![string match -nocase x* $card]} continue
        set device [device $card]
        set name [string tolower [dict get $device name]]
        if {$name in $names} {
            return -code error "cell $cell has device [dict get $device name] twice"
        }
        lappend names $name
        if {![string match *$type [dict get $device model]]} continue
        set nodes [string tolower [dict get $device nodes]]
        if {[llength $nodes] != 4} {
            return -code error "$type [dict get $device name] has [llength $nodes] nodes, 4 expected"
        }
        lassign $nodes d g s
        if {$g ne [string tolower $gate]} continue
        if {[string tolower $drain] ni [list $d $s]} continue
        lappend found $device
    }
    if {[llength $found] == 0} {
        return -code error "cell $cell has no $type with its gate on $gate and its drain on $drain"
    }
    return $found
}

# total width and the one length of a set of devices
proc meas::device_size {devices} {
    set width 0.0
    set length ""
    foreach device $devices {
        set parameters [dict get $device parameters]
        foreach key {w l} {
            if {![dict exists $parameters $key]} {
                return -code error "device [dict get $device name] has no $key"
            }
            set $key [spice_value [dict get $parameters $key]]
        }
        if {[dict exists $parameters m]} {
            set w [expr {$w * [spice_value [dict get $parameters m]]}]
        }
        if {$length ne "" && abs($l - $length) > 1e-3 * $length} {
            return -code error "devices [join [lmap x $devices {dict get $x name}] ", "] differ in length"
        }
        set length $l
        set width [expr {$width + $w}]
    }
    dict create width $width length $length
}

# moves the gates of the devices found for each loop {gate drain net} onto
# net, and adds gate and net of each loop to the cell's ports. each set must
# have the total width and the length given for its gate in reference; type as for gate_devices
proc meas::split_gates {text cell loops reference {type pmos}} {
    set cards [subckt_cards $text $cell]
    set existing [string tolower [concat {*}[lmap card $cards {lrange $card 1 end}]]]
    set moved [dict create]
    set found [dict create]
    foreach loop $loops {
        if {[catch {llength $loop} count] || $count != 3} {
            return -code error "loop \"$loop\" is not {gate drain net}"
        }
        lassign $loop gate drain net
        if {[string tolower $net] in $existing} {
            return -code error "net $net is already used in $cell"
        }
        if {![dict exists $reference $gate]} {
            return -code error "no reference size for the devices on $gate"
        }
        set devices [gate_devices $text $cell $gate $drain $type]
        set size [device_size $devices]
        lassign [dict get $reference $gate] width length
        if {abs([dict get $size width] - $width) > 0.01 * $width
                || abs([dict get $size length] - $length) > 1e-3 * $length} {
            return -code error [format "devices on %s (%s) are %.4g um wide and %.4g um long, %.4g um and %.4g um expected" \
                $gate [join [lmap x $devices {dict get $x name}] ", "] \
                [expr {[dict get $size width] * 1e6}] [expr {[dict get $size length] * 1e6}] \
                [expr {$width * 1e6}] [expr {$length * 1e6}]]
        }
        foreach device $devices {
            set name [string tolower [dict get $device name]]
            if {[dict exists $moved $name]} {
                return -code error "device [dict get $device name] closes two loops"
            }
            dict set moved $name $net
        }
        dict set found $gate [lmap x $devices {dict get $x name}]
    }

    # cell rewritten card by card, everything else kept
    set ports [concat {*}[lmap loop $loops {list [lindex $loop 0] [lindex $loop 2]}]]
    set edited [list "[lindex $cards 0] $ports"]
    foreach card [lrange $cards 1 end] {
        set name [string tolower [lindex $card 0]]
        if {[dict exists $moved $name]} {
            regsub -all {\s*=\s*} $card = card
            set card [lreplace $card 2 2 [dict get $moved $name]]
        }
        lappend edited $card
    }

    dict create text [replace_subckt $text $cell $edited] devices $found
}

# devices of one type in a cell whose two diffusions are on the nets a and b,
# in either order, so that extracted fingers are found as well as schematic ones
proc meas::diffusion_devices {text cell type a b} {
    set found {}
    set names {}
    set pair [lsort [string tolower [list $a $b]]]
    foreach card [lrange [subckt_cards $text $cell] 1 end-1] {
        if {![string match -nocase x* $card]} continue
        set device [device $card]
        set name [string tolower [dict get $device name]]
        if {$name in $names} {
            return -code error "cell $cell has device [dict get $device name] twice"
        }
        lappend names $name
        if {![string match *$type [dict get $device model]]} continue
        set nodes [string tolower [dict get $device nodes]]
        if {[llength $nodes] != 4} {
            return -code error "$type [dict get $device name] has [llength $nodes] nodes, 4 expected"
        }
        lassign $nodes d g s
        if {[lsort [list $d $s]] ne $pair} continue
        lappend found $device
    }
    if {[llength $found] == 0} {
        return -code error "cell $cell has no $type between $a and $b"
    }
    return $found
}

# moves the diffusion on net of each named device onto newnet, and adds
# newnet to the cell's ports
proc meas::move_diffusions {text cell names net newnet} {
    set cards [subckt_cards $text $cell]
    set net [string tolower $net]
    set existing [string tolower [concat {*}[lmap card $cards {lrange $card 1 end}]]]
    if {[string tolower $newnet] in $existing} {
        return -code error "net $newnet is already used in $cell"
    }
    set names [string tolower $names]
    set edited [list "[lindex $cards 0] $newnet"]
    set moved {}
    foreach card [lrange $cards 1 end] {
        set name [string tolower [lindex $card 0]]
        if {$name in $names} {
            regsub -all {\s*=\s*} $card = card
            set nodes [string tolower [lrange $card 1 4]]
            if {[lindex $nodes 0] eq $net} {
                set card [lreplace $card 1 1 $newnet]
            } elseif {[lindex $nodes 2] eq $net} {
                set card [lreplace $card 3 3 $newnet]
            } else {
                return -code error "device [lindex $card 0] has no diffusion on $net"
            }
            lappend moved $name
        }
        lappend edited $card
    }
    foreach name $names {
        if {$name ni $moved} {
            return -code error "cell $cell has no device $name"
        }
    }

    replace_subckt $text $cell $edited
}

# the text with one subcircuit's lines replaced by the given cards
proc meas::replace_subckt {text cell cards} {
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -inline -all {\S+} $line]
        if {!$inside && [string equal -nocase [lindex $words 0] .subckt]
                && [string equal -nocase [lindex $words 1] $cell]} {
            set inside 1
            lappend lines {*}$cards
        } elseif {$inside} {
            if {[string equal -nocase [lindex $words 0] .ends]} {
                set inside 0
            }
        } else {
            lappend lines $line
        }
    }
    join $lines \n
}
