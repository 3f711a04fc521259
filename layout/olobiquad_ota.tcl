drc off
set top olobiquad_ota
load $top
box values 0 0 0 0

# devices as in the schematic: total w and l in um, fingers, and drain gate source bulk
set devices {
    xmf1  pmos 32   0.5  8  {y1 inp x1 x1}
    xmf2  pmos 32   0.5  8  {y2 inn x2 x2}
    xmsh1 pmos 1    0.13 1  {x1 y1 vdd vdd}
    xmsh2 pmos 1    0.13 1  {x2 y2 vdd vdd}
    xmk1  nmos 4    10   1  {y1 vbn vss vss}
    xmk2  nmos 4    10   1  {y2 vbn vss vss}
    xm1   pmos 32   0.5  8  {d1 inn x1 x1}
    xm2   pmos 32   0.5  8  {d2 inp x2 x2}
    xmd1  nmos 6    0.75 2  {d1 d1 vss vss}
    xmd2  nmos 6    0.75 2  {d2 d2 vss vss}
    xmnm1 nmos 6    0.75 2  {h1 d1 vss vss}
    xmnm2 nmos 6    0.75 2  {h2 d2 vss vss}
    xmnh1 nmos 20   0.5  2  {g1 vbnc h1 vss}
    xmnh2 nmos 20   0.5  2  {g2 vbnc h2 vss}
    xmpe1 pmos 20   0.5  2  {g1 vbpc e1 vdd}
    xmpe2 pmos 20   0.5  2  {g2 vbpc e2 vdd}
    xmpd1 pmos 10   0.5  1  {e1 g1 vdd vdd}
    xmpd2 pmos 10   0.5  1  {e2 g2 vdd vdd}
    xmpsp pmos 12.5 0.5  1  {ap g1 vdd vdd}
    xmpfp pmos 16   1    2  {ap vbp vdd vdd}
    xmpcp pmos 40   0.5  4  {outp vbpc ap vdd}
    xmncp nmos 60   0.75 12 {outp vbnc bp vss}
    xmnsp nmos 7.5  0.75 2  {bp d2 vss vss}
    xmcmp nmos 24   2    4  {bp cmfb vss vss}
    xmpsn pmos 12.5 0.5  1  {an g2 vdd vdd}
    xmpfn pmos 16   1    2  {an vbp vdd vdd}
    xmpcn pmos 40   0.5  4  {outn vbpc an vdd}
    xmncn nmos 60   0.75 12 {outn vbnc bn vss}
    xmnsn nmos 7.5  0.75 2  {bn d1 vss vss}
    xmcmn nmos 24   2    4  {bn cmfb vss vss}
}

# transmission gates: a b en enb, drawn as NAME.n and NAME.p
set gate_sizes {n {1 0.13 1} p {2 0.13 1}}
set switches {
    xs1 {sp vcm p1 p1b}
    xs2 {sbp vbcm p1 p1b}
    xs3 {sp outp p2 p2b}
    xs4 {sbp cmfb p2 p2b}
    xs5 {sn vcm p1 p1b}
    xs6 {sbn vbcm p1 p1b}
    xs7 {sn outn p2 p2b}
    xs8 {sbn cmfb p2 p2b}
}

# mim capacitors: side in um, top plate, bottom plate
set capacitors {
    xcy1   2     {y1 vdd}
    xcy2   2     {y2 vdd}
    xclp_1 23.35 {outp vss}
    xclp_2 23.35 {outp vss}
    xcln_1 23.35 {outn vss}
    xcln_2 23.35 {outn vss}
    xccp   8     {outp cmfb}
    xccn   8     {outn cmfb}
    xcsp   5.6   {sp sbp}
    xcsn   5.6   {sn sbn}
}

# nets of one half and their partners, and the half whose trunks each one uses
set mirrored {
    inp inn x1 x2 y1 y2 d1 d2 g1 g2 e1 e2 h1 h2
    outp outn ap an bp bn sp sn sbp sbn
}
set left_nets {inp x1 y1 d1 g1 e1 h1 outp ap bp sp sbp}

# sides of the differential signal; wires of opposite sides are kept apart, because
# coupling between them counts twice in the differential loop
set positive {inp x1 d1 y2 g2 e2 outp h2 ap bp sp sbp}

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

# one entry a drawn device: type, w per finger, l, fingers, nets
set table {}
foreach {name type w l nf nets} $devices {
    dict set table $name [list sg13_lv_$type [expr {double($w) / $nf}] $l $nf $nets]
}
foreach {name nets} $switches {
    lassign $nets a b enable enable_bar
    foreach {kind gate bulk} [list n $enable vss p $enable_bar vdd] {
        lassign [dict get $gate_sizes $kind] w l nf
        dict set table $name.$kind [list sg13_lv_${kind}mos [expr {double($w) / $nf}] $l $nf [list $a $gate $b $bulk]]
    }
}
set placed {}

proc mirror {net} {
    global mirrored
    set index [lsearch -exact $mirrored $net]
    expr {$index < 0 ? $net : [lindex $mirrored [expr {$index ^ 1}]]}
}

proc side {net} {
    global positive
    if {$net in $positive} { return 1 }
    if {[mirror $net] in $positive} { return -1 }
    return 0
}

# bulk is left out of the match, so the image keeps the well of its own table entry
proc mirror_device {name} {
    global table
    lassign [dict get $table $name] type w l nf nets
    set image [list $type $w $l $nf [lmap net [lrange $nets 0 2] {mirror $net}]]
    dict for {other entry} $table {
        lset entry 4 [lrange [lindex $entry 4] 0 2]
        if {$entry eq $image} { return $other }
    }
    error "layout error: $name has no mirror image"
}

# finger tokens: NAME is one finger, NAME*N is N, NAME* is all, NAME/N is a share of 1/N
proc fingers {tokens} {
    global table
    set list {}
    foreach token $tokens {
        if {$token eq "dummy"} {
            lappend list dummy
            continue
        }
        set count 1
        set name $token
        regexp {^([^*/]+)\*(\d*)$} $token -> name count
        if {[regexp {^([^*/]+)/(\d+)$} $token -> name parts]} {
            set count [expr {[lindex [dict get $table $name] 3] / $parts}]
            if {$count * $parts != [lindex [dict get $table $name] 3]} {
                error "layout error: the fingers of $name do not split in $parts"
            }
        }
        if {![dict exists $table $name]} {
            error "layout error: no device $name"
        }
        if {$count eq ""} {
            set count [lindex [dict get $table $name] 3]
        }
        lappend list {*}[lrepeat $count $name]
    }
    return $list
}

# strips and gates along a diffusion
# the outer strip is a source where the chain allows, so that drains carry fewer strips and
# end dummies sit on a source
# the output cascodes end on their drains instead, because a dummy's gate and the node's lumped
# diffusion area cost phase on a cascode source and little beside the output load
set loads {outp outn}
proc chain {fingers} {
    global table loads
    set first [lindex [lsearch -all -inline -not -exact $fingers dummy] 0]
    set starts [expr {[lindex [dict get $table $first] 4 0] in $loads ? {0 2} : {2 0}}]
    foreach start $starts {
        set current [lindex [dict get $table $first] 4 $start]
        set strips [list $current]
        set gates {}
        set joined 1
        foreach finger $fingers {
            if {$finger ne "dummy"} {
                lassign [lindex [dict get $table $finger] 4] drain gate source
                if {$current eq $drain} {
                    set current $source
                } elseif {$current eq $source} {
                    set current $drain
                } else {
                    set joined 0
                    break
                }
            } else {
                set gate $current
            }
            lappend gates $gate
            lappend strips $current
        }
        if {$joined} {
            return [list $strips $gates]
        }
    }
    error "layout error: fingers $fingers share no diffusion"
}

# a segment is one generated device: type, w, l, ring net, strips, gates, fingers
proc segment {tokens} {
    global table placed
    set fingers [fingers $tokens]
    set names [lsort -unique [lsearch -all -inline -not -exact $fingers dummy]]
    set kinds [lsort -unique [lmap name $names {lrange [dict get $table $name] 0 2}]]
    set rings [lsort -unique [lmap name $names {lindex [dict get $table $name] 4 3}]]
    if {[llength $kinds] != 1 || [llength $rings] != 1} {
        error "layout error: $names differ in type, size or bulk"
    }
    foreach name $fingers {
        if {$name ne "dummy"} { dict incr placed $name }
    }
    list {*}[lindex $kinds 0] [lindex $rings 0] {*}[chain $fingers] $fingers
}

proc mirror_segment {segment} {
    global placed table
    lassign $segment type w l ring strips gates fingers
    set fingers [lreverse [lmap name $fingers {expr {$name eq "dummy" ? $name : [mirror_device $name]}}]]
    foreach name $fingers {
        if {$name ne "dummy"} {
            dict incr placed $name
            set ring [lindex [dict get $table $name] 4 3]
        }
    }
    list $type $w $l $ring [lreverse [lmap net $strips {mirror $net}]] \
        [lreverse [lmap net $gates {mirror $net}]] $fingers
}

# segments given left to right
proc full {args} {
    lmap tokens $args {segment $tokens}
}

# the left half given, the right half its mirror image
proc halves {args} {
    set left [lmap tokens $args {segment $tokens}]
    concat $left [lreverse [lmap item $left {mirror_segment $item}]]
}

# routing records
set tracks {}
set outlines {}
set rowtop 0.0
set pitch 1.0
set rowcount 0

# lanes of a channel: one side, quiet nets, then the other side in mirror order,
# so that every net has the mirror image of its partner's neighbours
proc channel {nets {first plus}} {
    global pitch
    set plus [lsort [lmap net $nets {expr {[side $net] > 0 ? $net : [continue]}}]]
    set minus [lmap net [lreverse $plus] {expr {[mirror $net] in $nets ? [mirror $net] : [continue]}}]
    set quiet {}
    foreach net [lsort $nets] {
        if {$net in $plus || $net in $minus} continue
        if {[side $net] == 0} {
            lappend quiet $net
        } else {
            lappend minus $net
        }
    }
    # the quiet block begins and ends with one net, repeated when the block holds more
    if {[llength $plus] + [llength $minus] > 0} {
        foreach supply {vss vdd} {
            if {$supply in $quiet} {
                set quiet [list $supply {*}[lsearch -all -inline -not -exact $quiet $supply]]
            }
        }
        if {[llength $quiet] == 0} {
            set quiet {vss}
        } elseif {[llength $quiet] > 1} {
            lappend quiet [lindex $quiet 0]
        }
    }
    set order [concat $plus $quiet $minus]
    if {$first eq "minus"} {
        set order [lreverse $order]
    }
    set lanes {}
    set offset 0.0
    foreach net $order {
        set offset [expr {$offset + $pitch}]
        lappend lanes $net $offset
    }
    return $lanes
}

# lanes of a mirrored channel, where every net of one half lies in its own half
# a net and its partner share a lane, so each half holds its own side next to the row, then the
# quiet nets, then its other side
proc split_channel {nets} {
    global pitch left_nets
    set plus {}
    set minus {}
    set quiet {}
    foreach net [lsort $nets] {
        if {[side $net] == 0} {
            lappend quiet $net
            continue
        }
        set left [expr {$net in $left_nets ? $net : [mirror $net]}]
        if {$left in $plus || $left in $minus} continue
        if {[side $left] > 0} {
            lappend plus $left
        } else {
            lappend minus $left
        }
    }
    if {[llength $plus] + [llength $minus] > 0} {
        foreach supply {vss vdd} {
            if {$supply in $quiet} {
                set quiet [list $supply {*}[lsearch -all -inline -not -exact $quiet $supply]]
            }
        }
        if {[llength $quiet] == 0} {
            set quiet {vss}
        } elseif {[llength $quiet] > 1} {
            lappend quiet [lindex $quiet 0]
        }
    }
    set lanes {}
    set offset 0.0
    foreach net [concat $plus $quiet $minus] {
        set offset [expr {$offset + $pitch}]
        foreach member [lsort -unique [list $net [mirror $net]]] {
            if {$member in $nets || [side $member] == 0} {
                lappend lanes $member $offset
            }
        }
    }
    return $lanes
}

# a channel can be split when every net of one half has its strips or gates in its own half
proc splits {places} {
    global left_nets
    dict for {net xs} $places {
        if {[side $net] == 0} continue
        foreach x $xs {
            if {($net in $left_nets) != ($x < 0)} { return 0 }
        }
    }
    return 1
}

proc lane {lanes net} {
    lindex $lanes [expr {[lsearch -exact $lanes $net] + 1}]
}

# gap between neighbouring segments
# rings of one net and height are shared
# wells of different nets need 1.8 um apart, and rings of unequal height must not overlap
# nwells of one net stand 0.31 um beyond their rings and must be 0.62 um apart or merged (NW.b)
proc spacing {previous type ring w} {
    if {$previous eq "" || $previous eq [list $ring $w]} {
        return 0.0
    }
    if {[lindex $previous 0] ne $ring} {
        return 3.0
    }
    expr {$type eq "sg13_lv_pmos" ? 1.6 : 1.0}
}

# a row of segments centred on x = 0, each one generated device with its own tap ring
# strips are wired up to the channel above, gates down to the channel below
# lanes are split where the channel allows
# plus or minus keeps them whole, with that side next to the row
proc row {segments {first split}} {
    global tracks rowtop pitch rowcount outlines
    incr rowcount
    set top_edge $rowtop
    set first_track [llength $tracks]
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
    set width 0.0
    set previous ""
    foreach segment $segments {
        lassign $segment type w l ring strips gates
        set width [expr {$width + [spacing $previous $type $ring $w]}]
        set width [expr {$width + [llength $gates] * ($l + 0.38) + 1.02}]
        set previous [list $ring $w]
    }

    # strip and gate places, as the placement below finds them
    set x [expr {-$width / 2.0}]
    set previous ""
    set above {}
    set below {}
    foreach segment $segments {
        lassign $segment type w l ring strips gates
        set nf [llength $gates]
        set fingerpitch [expr {$l + 0.38}]
        set hx [expr {$nf * $fingerpitch / 2.0 + 0.51}]
        set x [expr {$x + [spacing $previous $type $ring $w]}]
        set cx [snap [expr {$x + $hx}]]
        dict lappend above $ring [expr {$cx - $hx}] [expr {$cx + $hx}]
        set k 0
        foreach net $strips {
            dict lappend above $net [expr {$cx + ($k - $nf / 2.0) * $fingerpitch}]
            incr k
        }
        set k 0
        foreach net $gates {
            dict lappend below $net [expr {$cx + ($k + 0.5 - $nf / 2.0) * $fingerpitch}]
            incr k
        }
        set x [expr {$cx + $hx}]
        set previous [list $ring $w]
    }
    if {$first eq "split"} {
        set upper [expr {[splits $above] ? [split_channel $upper] : [channel $upper]}]
        set lower [expr {[splits $below] ? [split_channel $lower] : [channel $lower]}]
    } else {
        set upper [channel $upper $first]
        set lower [channel $lower $first]
    }
    set y [expr {$rowtop - 0.45 - [lindex $upper end] - $hy}]
    set ytop [expr {$y + $hy}]
    set ybottom [expr {$y - $hy}]
    set x [expr {-$width / 2.0}]
    set previous ""
    set spans {}
    set centroids {}
    set index 0
    foreach segment $segments {
        lassign $segment type w l ring strips gates fingers
        set nf [llength $gates]
        set fingerpitch [expr {$l + 0.38}]
        set hx [expr {$nf * $fingerpitch / 2.0 + 0.51}]
        set ring_top [expr {$y + $w / 2.0 + 0.59}]
        set x [expr {$x + [spacing $previous $type $ring $w]}]
        set cx [snap [expr {$x + $hx}]]
        getcell [device $type $w $l $nf] child 0 0 parent $cx [snap $y]

        # narrow straps, since a solid metal1 bridge turns the ring into a wide line next to the gate pads (M1.e)
        set yt [expr {$ytop + [lane $upper $ring]}]
        set straps [expr {int((2.0 * $hx - 1.1) / 1.2) + 1}]
        for {set k 0} {$k < $straps} {incr k} {
            set vx [expr {$cx + ($k - ($straps - 1) / 2.0) * 1.2}]
            rect metal1 [expr {$vx - 0.1}] [expr {$ring_top - 0.08}] [expr {$vx + 0.1}] $yt
            via 1 $vx $yt
        }
        dict lappend spans upper,$ring [expr {$cx - $hx}] [expr {$cx + $hx}]

        set k 0
        foreach net $strips {
            set sx [expr {$cx + ($k - $nf / 2.0) * $fingerpitch}]
            set yt [expr {$ytop + [lane $upper $net]}]
            via 2 $sx $y
            rect metal3 [expr {$sx - 0.1}] $y [expr {$sx + 0.1}] $yt
            via 2 $sx $yt
            dict lappend spans upper,$net $sx $sx
            incr k
        }
        set k 0
        foreach net $gates finger $fingers {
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
            set yt [expr {$ybottom - [lane $lower $net]}]
            via 2 $gx $gy
            rect metal3 [expr {$gx - 0.1}] $gy [expr {$gx + 0.1}] $yt
            via 2 $gx $yt
            dict lappend spans lower,$net $gx $gx
            incr k
            incr index
            if {$finger ne "dummy"} {
                dict lappend centroids $finger [list $index $gx]
            }
        }
        set x [expr {$cx + $hx}]
        set previous [list $ring $w]
    }

    # centroids by gate, counted from 1 along the row with dummies, and in um from the axis
    set line "row $rowcount centroids:"
    dict for {name places} $centroids {
        set count [llength $places]
        set position [expr {[tcl::mathop::+ {*}[lmap place $places {lindex $place 0}]] / double($count)}]
        set offset [expr {[tcl::mathop::+ {*}[lmap place $places {lindex $place 1}]] / double($count)}]
        append line [format " %s %.2f (%.3f um)" $name $position $offset]
    }
    puts $line

    # a track also covers the mirror image of its partner's, so that the two are alike
    # where the row itself is not mirrored
    foreach channel {upper lower} sign {1 -1} base [list $ytop $ybottom] {
        foreach {net offset} [set $channel] {
            set xs [expr {[dict exists $spans $channel,$net] ? [dict get $spans $channel,$net] : {0 0}}]
            if {[dict exists $spans $channel,[mirror $net]]} {
                lappend xs {*}[lmap x [dict get $spans $channel,[mirror $net]] {expr {-$x}}]
            }
            set yt [expr {$base + $sign * $offset}]
            lappend tracks [list $net $yt [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        }
    }
    set extent [expr {$width / 2.0 + 1.0}]
    foreach t [lrange $tracks $first_track end] {
        set extent [expr {max($extent, abs([lindex $t 2]), abs([lindex $t 3]))}]
    }
    set rowtop [expr {$ybottom - 0.45 - [lindex $lower end] - 2.0}]
    lappend outlines [list [expr {$rowtop + 1.5}] $top_edge $extent]
}

# pmos mirrors and fixed sources, one diffusion a size
row [halves {dummy xmpfp*} {xmpsp*} {xmpd1*}]

# pmos cascodes
row [halves {dummy xmpcp*} {xmpe1*}]

# nmos cascodes
row [halves {dummy xmncp*} {xmnh1*}]

# cmfb sinks in two mirrored segments, so that bp and bn share one centroid and
# each has two fingers at a diffusion end
row [full {xmcmp xmcmn*2 xmcmp} {xmcmn xmcmp*2 xmcmn}]

# nmos diodes with their copies about one centroid
# the output copies are wider a finger, so they stand in segments of their own at the row ends
# each diode takes one end of both middle segments, so that d1 and d2 see alike wiring, and the
# mirror copies between them come within two fingers of the centroid
# the row has no dummies, because one tied to d1 or d2 adds its gate and the node's lumped
# diffusion area to the mirror pole
row [full {xmnsn xmnsp} {xmd1 xmnm1* xmd2} {xmd2 xmnm2* xmd1} {xmnsp xmnsn}]

# input quad: each well holds half of one side's input and follower fingers, cross-coupled
# the second row turns its channels over, so that each side's lanes lie next to one of the rows
row [halves {dummy xm1/4 xmf1/2 xm1/4 dummy}] plus
row [halves {dummy xm2/4 xmf2/2 xm2/4 dummy}] minus

# shunt devices of the followers
row [halves xmsh1]

# follower sinks
row [full {xmk1* xmk2*}]

# cmfb switches
row [halves xs3.n xs1.n xs2.n xs4.n]
row [halves xs3.p xs1.p xs2.p xs4.p]

dict for {name entry} $table {
    set count [expr {[dict exists $placed $name] ? [dict get $placed $name] : 0}]
    if {$count != [lindex $entry 3]} {
        error "layout error: $name has $count fingers drawn and [lindex $entry 3] in its table"
    }
}

# capacitors of the left column and their mirror images on the right
set caps {}
foreach {name size nets} $capacitors {
    dict set caps $name [list $size $nets]
}
set left_caps {}
set right_caps {}
foreach {name size nets} $capacitors {
    if {[lindex $nets 0] ni $left_nets} continue
    lappend left_caps $name
    set image [list $size [lmap net $nets {mirror $net}]]
    foreach {other other_size other_nets} $capacitors {
        if {$other ni $right_caps && [list $other_size $other_nets] eq $image} {
            lappend right_caps $other
            break
        }
    }
}
if {[llength $left_caps] + [llength $right_caps] != [dict size $caps]} {
    error "layout error: capacitors $left_caps and $right_caps do not pair"
}

# nets on each trunk column; quiet nets have one in both
set connections {}
foreach t $tracks { dict lappend connections [lindex $t 0] [lindex $t 1] }
foreach {name size nets} $capacitors {
    foreach net $nets { dict lappend connections $net feed }
}
set column {}
foreach net [dict keys $connections] {
    if {[llength [dict get $connections $net]] < 2} continue
    if {$net in $left_nets || [side $net] == 0} { lappend column $net }
}

# capacitor column, one a side
set largest [tcl::mathfunc::max {*}[dict values [dict map {name entry} $caps {lindex $entry 0}]]]
set gap 2.0

# each capacitor pair no higher than the top track of its signal nets, so that it adds no trunk
set reach {}
foreach t $tracks {
    dict lappend reach [lindex $t 0] [lindex $t 1]
}
set order {}
foreach left $left_caps right $right_caps {
    set limit 0.0
    foreach net [lindex [dict get $caps $left] 1] {
        if {$net in {vdd vss}} continue
        set limit [expr {min($limit, [tcl::mathfunc::max {*}[dict get $reach $net]])}]
    }
    lappend order [list $left $right $limit]
}
set y 0.0
set heights {}
foreach item [lsort -real -decreasing -index 2 $order] {
    lassign $item left right limit
    set half [expr {[lindex [dict get $caps $left] 0] / 2.0 + 0.6}]
    set cy [snap [expr {min($y, $limit + 1.0) - $half}]]
    dict set heights $left $cy
    dict set heights $right $cy
    set y [expr {$cy - $half - $gap}]
}

# left trunks by rank, each as near the rows as the rows beside it and the trunks already
# placed allow, so that the high-impedance nodes have the shortest tracks
# one side comes first, then vss, the other side and the quiet nets, and the right trunks
# mirror the left ones
set near {y1 g1 h1 e1 d1 x1 inp}
proc trunk_rank {net} {
    global near
    set group [expr {[side $net] < 0 ? 0 : [side $net] > 0 ? 2 : $net eq "vss" ? 1 : $net eq "vdd" ? 3 : 4}]
    set place [lsearch -exact $near $net]
    list $group [expr {$place < 0 ? [llength $near] : $place}]
}
# a span also covers the partner's tracks, since the right trunk is the left one's image
set span {}
foreach t $tracks {
    dict lappend span [lindex $t 0] [lindex $t 1]
    dict lappend span [mirror [lindex $t 0]] [lindex $t 1]
}
foreach name $left_caps {
    lassign [dict get $caps $name] size nets
    set half [expr {$size / 2.0 + 0.6}]
    set cy [dict get $heights $name]
    dict lappend span [lindex $nets 0] [expr {$cy + $half - 1.6}]
    dict lappend span [lindex $nets 1] [expr {$cy - $half + 0.6}]
}
set trunk {}
set columns {}
set spine 0.0
set ranked [lmap net $column {list $net {*}[trunk_rank $net]}]
foreach item [lsort -integer -index 1 [lsort -integer -index 2 $ranked]] {
    set net [lindex $item 0]
    set width [expr {$net in {vdd vss} ? 1.0 : 0.3}]
    set low [expr {[tcl::mathfunc::min {*}[dict get $span $net]] - 1.0}]
    set high [expr {[tcl::mathfunc::max {*}[dict get $span $net]] + 1.0}]
    set x 0.0
    foreach outline $outlines {
        lassign $outline lower upper extent
        if {$lower < $high && $upper > $low} {
            set x [expr {max($x, $extent + 1.0)}]
        }
    }
    set moved 1
    while {$moved} {
        set moved 0
        foreach placed $columns {
            lassign $placed other inner outer lower upper
            set clearance [expr {[side $net] == 0 && [side $other] == 0 ? 0.5 : 1.0}]
            if {$lower < $high && $upper > $low && $x < $outer + $clearance && $x + $width > $inner - $clearance} {
                set x [expr {$outer + $clearance}]
                set moved 1
            }
        }
    }
    set centre [expr {$x + $width / 2.0}]
    dict set trunk left,$net [list [snap [expr {-$centre}]] $width]
    dict set trunk right,[mirror $net] [list [snap $centre] $width]
    lappend columns [list $net $x [expr {$x + $width}] $low $high]
    set spine [expr {max($spine, $x + $width + 1.0)}]
}
set ends {}

# capacitors and their metal4 feeds
foreach names [list $left_caps $right_caps] where {left right} sign {-1 1} {
    foreach name $names {
        lassign [dict get $caps $name] size nets
        lassign $nets plate bottomplate
        set half [expr {$size / 2.0 + 0.6}]
        set cx [snap [expr {$sign * ($spine + 4.0 + $largest / 2.0 + 0.6)}]]
        set cy [dict get $heights $name]
        if {![info exists cache(cap,$size)]} {
            set params [dict merge [sg13g2::cap_cmim_defaults] [list w $size l $size]]
            set cache(cap,$size) [magic::gencell_makecell sg13g2::cap_cmim {*}[sg13g2::cap_cmim_check $params]]
        }
        getcell $cache(cap,$size) child 0 0 parent $cx $cy
        set inner [expr {$cx - $sign * $half}]

        set ytop [expr {$cy + $half - 1.6}]
        set xv [expr {$inner - $sign * 2.2}]
        rect metal6 [expr {$xv - $sign * 1.0}] [expr {$ytop - 1.0}] $cx [expr {$ytop + 1.0}]
        rect metal5 [expr {$xv - 0.41}] [expr {$ytop - 0.41}] [expr {$xv + 0.41}] [expr {$ytop + 0.41}]
        via 5 $xv $ytop 0.62
        via 4 $xv $ytop
        set ybot [expr {$cy - $half + 0.6}]
        rect metal5 [expr {$inner - $sign * 1.0}] [expr {$ybot - 0.3}] [expr {$inner + $sign * 0.5}] [expr {$ybot + 0.3}]
        via 4 [expr {$inner - $sign * 0.7}] $ybot

        foreach net [list $plate $bottomplate] fx [list $xv [expr {$inner - $sign * 0.7}]] fy [list $ytop $ybot] {
            lassign [dict get $trunk $where,$net] tx
            rect metal4 [expr {min($tx, $fx) - 0.15}] [expr {$fy - 0.15}] [expr {max($tx, $fx) + 0.15}] [expr {$fy + 0.15}]
            via 3 $tx $fy
            dict lappend ends $where,$net $fy
        }
    }
}

# channel tracks on metal2, out to their trunks
foreach t $tracks {
    lassign $t net ty x1 x2
    foreach where {left right} {
        if {![dict exists $trunk $where,$net]} continue
        lassign [dict get $trunk $where,$net] tx width
        if {$where eq "left"} {
            set x1 [expr {$tx - $width / 2.0}]
        } else {
            set x2 [expr {$tx + $width / 2.0}]
        }
        via 2 $tx $ty
        dict lappend ends $where,$net $ty
    }
    rect metal2 [expr {$x1 - 0.15}] [expr {$ty - 0.15}] [expr {$x2 + 0.15}] [expr {$ty + 0.15}]
}
dict for {key heights} $ends {
    lassign [dict get $trunk $key] tx width
    rect metal3 [expr {$tx - $width / 2.0}] [expr {[tcl::mathfunc::min {*}$heights] - 0.15}] \
        [expr {$tx + $width / 2.0}] [expr {[tcl::mathfunc::max {*}$heights] + 0.15}]
}

# ports, on a trunk where there is one
set ports {inp inn outp outn cmfb vcm vbn vbnc vbpc vbp vbcm p1 p1b p2 p2b vdd vss}
set order 1
foreach net $ports {
    set key [expr {[dict exists $ends left,$net] ? "left,$net" : "right,$net"}]
    if {[dict exists $ends $key]} {
        lassign [dict get $trunk $key] tx
        set ty [lindex [dict get $ends $key] 0]
        set layer metal3
    } else {
        foreach t $tracks {
            if {[lindex $t 0] eq $net} {
                set tx [lindex $t 2]
                set ty [lindex $t 1]
                break
            }
        }
        set layer metal2
    }
    box values [snap [expr {$tx - 0.1}]] [snap [expr {$ty - 0.1}]] [snap [expr {$tx + 0.1}]] [snap [expr {$ty + 0.1}]]
    label $net c $layer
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
