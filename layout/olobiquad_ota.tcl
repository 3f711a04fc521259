drc off
set top olobiquad_ota
load $top
box values 0 0 0 0

proc snap {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

# the kit's via helpers measure the box in internal units
proc via {level x y {size 0.2}} {
    set half [expr {$size / 2.0}]
    box values [snap [expr {$x - $half}]] [snap [expr {$y - $half}]] \
        [snap [expr {$x + $half}]] [snap [expr {$y + $half}]]
    units internal
    sg13g2::via${level}_draw
    units microns
}

proc device {type w l nf} {
    global cache
    set key [list $type $w $l $nf]
    if {![info exists cache($key)]} {
        set params [dict merge [sg13g2::${type}_defaults] [list w $w l $l nf $nf guard 1]]
        set cache($key) [magic::gencell_makecell sg13g2::$type {*}[sg13g2::${type}_check $params]]
    }
    return $cache($key)
}

# routing records
set tracks {}
set rowtop 0.0
set pitch 0.6

# sides of the differential signal; wires of opposite sides are kept apart, because
# coupling between them counts twice in the differential loop
set phase {
    inp 1 x1 1 d1 1 y2 1 g2 1 e2 1 outp 1 h2 1
    inn -1 x2 -1 d2 -1 y1 -1 g1 -1 e1 -1 outn -1 h1 -1
}
proc side {net} {
    global phase
    return [expr {[dict exists $phase $net] ? [dict get $phase $net] : 0}]
}

# channel order: one side, quiet nets, the other side; a wider step where the side flips
proc channel {nets} {
    global pitch
    set sorted [lsort -command {apply {{a b} {expr {[side $b] - [side $a]}}}} $nets]
    set offsets {}
    set offset 0.0
    set last 0
    foreach net $sorted {
        set offset [expr {$offset + ([side $net] * $last < 0 ? 2 * $pitch : $pitch)}]
        if {[side $net] != 0} { set last [side $net] }
        lappend offsets $net $offset
    }
    return $offsets
}

# a row of segments on a shared y, each one generated device with its own tap ring
# a segment is {type w l ring strips gates}: one net per diffusion strip, one per gate
# strips are wired up to the channel above, gates down to the channel below
proc row {segments} {
    global tracks rowtop pitch
    set upper {}
    set lower {}
    set hy 0
    foreach segment $segments {
        lassign $segment type w l ring strips gates
        set hy [expr {max($hy, $w / 2.0 + 0.59)}]
        foreach net [concat [list $ring] $strips] {
            if {$net ni $upper} { lappend upper $net }
        }
        foreach net $gates {
            if {$net ni $lower} { lappend lower $net }
        }
    }
    set upper [channel $upper]
    set lower [channel $lower]
    set y [expr {$rowtop - 0.45 - [lindex $upper end] - $hy}]
    set ytop [expr {$y + $hy}]
    set ybottom [expr {$y - $hy}]

    # rows end at x = 0, next to the trunks
    set width 0.0
    set previous ""
    foreach segment $segments {
        lassign $segment type w l ring strips gates
        if {$previous ne "" && $previous ne [list $ring $w]} {
            set width [expr {$width + ([lindex $previous 0] ne $ring ? 3.0 : 1.0)}]
        }
        set width [expr {$width + [llength $gates] * ($l + 0.38) + 1.02}]
        set previous [list $ring $w]
    }
    set x [expr {-$width}]
    set previous ""
    set spans {}
    foreach segment $segments {
        lassign $segment type w l ring strips gates
        set nf [llength $gates]
        set fingerpitch [expr {$l + 0.38}]
        set hx [expr {$nf * $fingerpitch / 2.0 + 0.51}]
        set ring_top [expr {$y + $w / 2.0 + 0.59}]
        # wells of different nets need 1.8 um apart, and rings of unequal height must not overlap
        if {$previous ne "" && $previous ne [list $ring $w]} {
            set x [expr {$x + ([lindex $previous 0] ne $ring ? 3.0 : 1.0)}]
        }
        set cx [snap [expr {$x + $hx}]]
        getcell [device $type $w $l $nf] child 0 0 parent $cx [snap $y]

        set yt [expr {$ytop + [dict get $upper $ring]}]
        # narrow straps, since a solid metal1 bridge turns the ring into a wide line next to the gate pads (M1.e)
        for {set vx [expr {$cx - $hx + 0.6}]} {$vx < $cx + $hx - 0.5} {set vx [expr {$vx + 1.2}]} {
            rect metal1 [expr {$vx - 0.1}] [expr {$ring_top - 0.08}] [expr {$vx + 0.1}] $yt
            via 1 $vx $yt
        }
        dict lappend spans upper,$ring [expr {$cx - $hx}] [expr {$cx + $hx}]

        set k 0
        foreach net $strips {
            set sx [expr {$cx + ($k - $nf / 2.0) * $fingerpitch}]
            set yt [expr {$ytop + [dict get $upper $net]}]
            via 2 $sx $y
            rect metal3 [expr {$sx - 0.1}] $y [expr {$sx + 0.1}] $yt
            via 2 $sx $yt
            dict lappend spans upper,$net $sx $sx
            incr k
        }
        set k 0
        foreach net $gates {
            set gx [expr {$cx + ($k + 0.5 - $nf / 2.0) * $fingerpitch}]
            set gy [expr {$y - $w / 2.0 - 0.22}]
            # short gates get both pads lengthened to the minimum metal2 area (M2.d)
            if {$l < 0.75} {
                set half [expr {max(0.1, ($l - 0.22) / 2.0)}]
                foreach sign {1 -1} {
                    rect metal2 [expr {$gx - $half}] [expr {$y + $sign * ($w / 2.0 + 0.075)}] \
                        [expr {$gx + $half}] [expr {$y + $sign * ($w / 2.0 + 0.795)}]
                }
            }
            set yt [expr {$ybottom - [dict get $lower $net]}]
            via 2 $gx $gy
            rect metal3 [expr {$gx - 0.1}] $gy [expr {$gx + 0.1}] $yt
            via 2 $gx $yt
            dict lappend spans lower,$net $gx $gx
            incr k
        }
        set x [expr {$cx + $hx}]
        set previous [list $ring $w]
    }

    foreach channel {upper lower} sign {1 -1} base [list $ytop $ybottom] {
        dict for {net offset} [set $channel] {
            set xs [dict get $spans $channel,$net]
            set yt [expr {$base + $sign * $offset}]
            lappend tracks [list $net $yt [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        }
    }
    set rowtop [expr {$ybottom - 0.45 - [lindex $lower end] - 2.0}]
}

# repeat a pattern of nets
proc times {count args} {
    set list {}
    for {set i 0} {$i < $count} {incr i} { lappend list {*}$args }
    return $list
}

# pmos mirrors and fixed sources, vdd shared by every finger
# the half-filled drain strips of ap and an face the end dummies, whose nets are ap and an
set strips [list ap ap {*}[times 5 vdd ap] vdd e1 vdd e2 vdd {*}[times 5 an vdd] an an]
set gates [list ap {*}[times 8 vbp] g1 g1 g1 g1 g1 g2 g2 g2 g2 g2 {*}[times 8 vbp] an]
row [list [list sg13_lv_pmos 4 1 vdd $strips $gates]]

# pmos cascodes
row {
    {sg13_lv_pmos 4 0.5 vdd {outp outp ap outp ap} {outp vbpc vbpc vbpc}}
    {sg13_lv_pmos 4 0.5 vdd {g1 e1 g1} {vbpc vbpc}}
    {sg13_lv_pmos 4 0.5 vdd {g2 e2 g2} {vbpc vbpc}}
    {sg13_lv_pmos 4 0.5 vdd {an outn an outn outn} {vbpc vbpc vbpc outn}}
}

# nmos cascodes
row {
    {sg13_lv_nmos 4 1 vss {outp outp bp outp bp} {outp vbnc vbnc vbnc}}
    {sg13_lv_nmos 2 1 vss {g1 h1 g1} {vbnc vbnc}}
    {sg13_lv_nmos 2 1 vss {g2 h2 g2} {vbnc vbnc}}
    {sg13_lv_nmos 4 1 vss {bn outn bn outn outn} {vbnc vbnc vbnc outn}}
}

# cmfb sinks
set strips {vss vss bp vss bn vss bn vss bp vss bp vss bn vss vss}
row [list [list sg13_lv_nmos 4 2 vss $strips [list vss {*}[times 12 cmfb] vss]]]

# nmos diodes with their copies, diodes in the middle as d1 d2 d2 d1
set strips {bp bp vss bp vss h1 vss d1 vss d2 vss d2 vss d1 vss h2 vss bn vss bn bn}
set gates {bp d2 d2 d2 d1 d1 d1 d1 d2 d2 d2 d2 d1 d1 d2 d2 d1 d1 d1 bn}
row [list [list sg13_lv_nmos 1 1.5 vss $strips $gates]]

# input quad: each well holds half of one side's input and follower fingers, cross-coupled
set well1 {sg13_lv_pmos 4 1 x1 {x1 x1 d1 x1 y1 x1 d1 x1 x1} {x1 inn inn inp inp inn inn x1}}
set well2 {sg13_lv_pmos 4 1 x2 {x2 x2 d2 x2 y2 x2 d2 x2 x2} {x2 inp inp inn inn inp inp x2}}
row [list $well1 $well2]
row [list $well2 $well1]

# shunt devices of the followers
row {
    {sg13_lv_pmos 1 0.13 vdd {x1 vdd} {y1}}
    {sg13_lv_pmos 1 0.13 vdd {vdd x2} {y2}}
}

# follower sinks
row {{sg13_lv_nmos 4 10 vss {y1 vss y2} {vbn vbn}}}

# cmfb switches
row {
    {sg13_lv_nmos 1 0.13 vss {sbp vbcm} {p1}}
    {sg13_lv_nmos 1 0.13 vss {sbp cmfb} {p2}}
    {sg13_lv_nmos 1 0.13 vss {sbn cmfb} {p2}}
    {sg13_lv_nmos 1 0.13 vss {sbn vbcm} {p1}}
    {sg13_lv_nmos 1 0.13 vss {sp vcm} {p1}}
    {sg13_lv_nmos 1 0.13 vss {sp outp} {p2}}
    {sg13_lv_nmos 1 0.13 vss {sn vcm} {p1}}
    {sg13_lv_nmos 1 0.13 vss {sn outn} {p2}}
}
row {
    {sg13_lv_pmos 2 0.13 vdd {sbp vbcm} {p1b}}
    {sg13_lv_pmos 2 0.13 vdd {sbp cmfb} {p2b}}
    {sg13_lv_pmos 2 0.13 vdd {sbn cmfb} {p2b}}
    {sg13_lv_pmos 2 0.13 vdd {sbn vbcm} {p1b}}
    {sg13_lv_pmos 2 0.13 vdd {sp vcm} {p1b}}
    {sg13_lv_pmos 2 0.13 vdd {sp outp} {p2b}}
    {sg13_lv_pmos 2 0.13 vdd {sn vcm} {p1b}}
    {sg13_lv_pmos 2 0.13 vdd {sn outn} {p2b}}
}

# mim capacitors in one column right of the trunks, top plate first as in the schematic
set capacitors {
    {23.35 outp vss} {23.35 outn vss} {23.35 outn vss} {23.35 outp vss}
    {8 outp cmfb} {8 outn cmfb} {5.6 sp sbp} {5.6 sn sbn}
    {4 y1 vdd} {4 y2 vdd} {23.35 outp vss} {23.35 outn vss}
}
set xmax 0
foreach t $tracks { set xmax [expr {max($xmax, [lindex $t 3])}] }

# trunks: one vertical metal3 line for each net that leaves a channel
set nets {}
foreach t $tracks { dict lappend nets [lindex $t 0] [lindex $t 1] }
foreach c $capacitors {
    foreach net [lrange $c 1 2] {
        if {![dict exists $nets $net]} { dict set nets $net {} }
    }
}
set x [expr {$xmax + 2.0}]
set trunk {}
foreach net [lsort -command {apply {{a b} {expr {[side $b] - [side $a]}}}} [dict keys $nets]] {
    set width [expr {$net in {vdd vss} ? 1.0 : 0.3}]
    set x [expr {$x + $width / 2.0}]
    dict set trunk $net [list [snap $x] $width]
    set x [expr {$x + $width / 2.0 + ([side $net] != 0 ? 1.0 : 0.5)}]
}
set spine $x

# capacitors and their metal4 feeds
set gap 2.0
set y 0.0
set feeds {}
foreach c $capacitors {
    lassign $c size plate bottomplate
    set half [expr {$size / 2.0 + 0.6}]
    set cx [snap [expr {$spine + 4.0 + 12.275}]]
    set cy [snap [expr {$y - $half}]]
    if {![info exists cache(cap,$size)]} {
        set params [dict merge [sg13g2::cap_cmim_defaults] [list w $size l $size]]
        set cache(cap,$size) [magic::gencell_makecell sg13g2::cap_cmim {*}[sg13g2::cap_cmim_check $params]]
    }
    getcell $cache(cap,$size) child 0 0 parent $cx $cy
    set left [expr {$cx - $half}]

    set ytop [expr {$cy + $half - 1.6}]
    set xv [expr {$left - 2.2}]
    rect metal6 [expr {$xv - 1.0}] [expr {$ytop - 1.0}] $cx [expr {$ytop + 1.0}]
    rect metal5 [expr {$xv - 0.41}] [expr {$ytop - 0.41}] [expr {$xv + 0.41}] [expr {$ytop + 0.41}]
    via 5 $xv $ytop 0.62
    via 4 $xv $ytop
    lappend feeds [list $plate $xv $ytop]

    set ybot [expr {$cy - $half + 0.6}]
    rect metal5 [expr {$left - 1.0}] [expr {$ybot - 0.3}] [expr {$left + 0.5}] [expr {$ybot + 0.3}]
    via 4 [expr {$left - 0.7}] $ybot
    lappend feeds [list $bottomplate [expr {$left - 0.7}] $ybot]
    set y [expr {$cy - $half - $gap}]
}
foreach f $feeds {
    lassign $f net fx fy
    lassign [dict get $trunk $net] tx
    rect metal4 [expr {$tx - 0.15}] [expr {$fy - 0.15}] [expr {$fx + 0.15}] [expr {$fy + 0.15}]
    via 3 $tx $fy
    dict lappend nets $net $fy
}

# channel tracks on metal2, out to their trunks
foreach t $tracks {
    lassign $t net ty x1 x2
    set ends [dict get $nets $net]
    if {[llength $ends] > 1} {
        lassign [dict get $trunk $net] tx width
        set x2 [expr {$tx + $width / 2.0}]
        via 2 $tx $ty
    }
    rect metal2 [expr {$x1 - 0.15}] [expr {$ty - 0.15}] [expr {$x2 + 0.15}] [expr {$ty + 0.15}]
}
foreach net [dict keys $nets] {
    set ends [dict get $nets $net]
    if {[llength $ends] < 2} { continue }
    lassign [dict get $trunk $net] tx width
    rect metal3 [expr {$tx - $width / 2.0}] [expr {[tcl::mathfunc::min {*}$ends] - 0.15}] \
        [expr {$tx + $width / 2.0}] [expr {[tcl::mathfunc::max {*}$ends] + 0.15}]
}

# ports, on the trunk where there is one
set ports {inp inn outp outn cmfb vcm vbn vbnc vbpc vbp vbcm p1 p1b p2 p2b vdd vss}
set order 1
foreach net $ports {
    set ends [dict get $nets $net]
    if {[llength $ends] > 1} {
        lassign [dict get $trunk $net] tx
        set ty [lindex $ends 0]
        box values [snap [expr {$tx - 0.1}]] [snap [expr {$ty - 0.1}]] [snap [expr {$tx + 0.1}]] [snap [expr {$ty + 0.1}]]
        label $net c metal3
    } else {
        foreach t $tracks {
            if {[lindex $t 0] eq $net} {
                set tx [lindex $t 2]
                set ty [lindex $t 1]
                break
            }
        }
        box values [snap [expr {$tx - 0.1}]] [snap [expr {$ty - 0.1}]] [snap [expr {$tx + 0.1}]] [snap [expr {$ty + 0.1}]]
        label $net c metal2
    }
    select area label
    port make $order
    select clear
    incr order
}

select top cell
puts "olobiquad_ota bbox [box values]"
catch {cellname delete (UNNAMED)}
writeall force
gds write $top.gds
quit -noprompt
