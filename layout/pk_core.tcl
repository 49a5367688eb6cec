# ----------------------------------------------------------------------------
# pk_core.tcl   Magic layout of the OTA core and detector
# ----------------------------------------------------------------------------

# ---------------------------------------------------------------- sizes
# MOS groups: W, L and nf of one schematic device, then the units it is
# drawn as and the fingers of a unit (0.5 units: two devices share one).
# The floorplan places as many units as given here.
#                      W       L       nf    units  fingers
set mos(pair)      {  96      0.55    16     2      8 }  ;# stage 1 M1 M2
set mos(tail)      { 400      0.5     40     2     20 }  ;# stage 1 M3
set mos(load)      {  96      0.3      6     0.5   12 }  ;# stage 1 M4 M5
set mos(drive)     { 256      0.3     16     1     16 }  ;# stage 2 M1 M2
set mos(cascode)   {  80      0.15    16     1     16 }  ;# stage 2 M3 M4
set mos(sinkbias)  {  30      0.5      6     1      6 }  ;# stage 2 M5 M7
set mos(sinkctrl)  {  90      0.5     18     1     18 }  ;# stage 2 M6 M8
set mos(park)      {   2      0.15     1     1      1 }  ;# stage 2 M9 M10
set mos(inv2p)     {   1      0.15     1     1      1 }  ;# stage 2 M11
set mos(inv2n)     {   0.5    0.15     1     1      1 }  ;# stage 2 M12
set mos(detin)     {   1      0.5      1     1      1 }  ;# stage 2 M13 M14
set mos(detload)   {   0.42  16        1     1      1 }  ;# stage 2 M15
set mos(clamp)     {   2      0.15     1     1      1 }  ;# stage 2 M16 M17
set mos(refn)      {  12      0.15     1     1      2 }  ;# detector M1 M5, folded to the row height
set mos(refp)      {  24      0.15     1     1      4 }  ;# detector M2 M6, folded to the row height
set mos(biasn)     {   1.5    0.15     1     1      1 }  ;# detector M3 M7 M11 M15
set mos(biasp)     {   3      0.15     1     1      1 }  ;# detector M4 M8 M12 M16
set mos(outn)      {   9      0.15     1     1      2 }  ;# detector M9 M13, folded to the row height
set mos(outp)      {   7      0.18     1     1      1 }  ;# detector M10 M14
set mos(logn)      {   0.5    0.15     1     1      1 }  ;# detector M18 M21 M22 M24 M30
set mos(logn1)     {   1      0.15     1     1      1 }  ;# detector M27 M28 M31 M33 M35 M37 M39
set mos(logp)      {   1      0.15     1     1      1 }  ;# detector M17 M23 M25 M26 M29
set mos(logp2)     {   2      0.15     1     1      1 }  ;# detector M19 M20 M32 M34 M36 M38

# pair dummies: two fingers of the pair's width and length
set mos(dummy) [list [expr {2.0 * [lindex $mos(pair) 0] / ([lindex $mos(pair) 3] * [lindex $mos(pair) 4])}] \
                     [lindex $mos(pair) 1] 2 1 2]

# MIM capacitors: W, L and units a capacitor (the kit's cell stops at 30 um,
# and the Miller rows place four units)
#                      W       L       units
set cap(miller)    {  31      33       4 }  ;# stage 2 C1 C2
set cap(sense)     {  15.8    15.8     1 }  ;# detector C1 C2
set cap(switch)    {  11.2    11.2     1 }  ;# detector C3 C4
set cap(cm)        {   8       8       1 }  ;# stage 1 C1 C2

# res_high_po: W, L and series segments
#                      W       L       segments
set res(cm)        {   0.35  270      20 }  ;# stage 1 R1 R2, segments set the row height
set res(zero)      {   1.41    1.3     1 }  ;# stage 2 R1 R2

# ---------------------------------------------------------------- grid
set track_pitch  0.8
set track_width  0.4
set lane_pitch   1.0
set row_margin   1.6
set item_gap     1.0

# ---------------------------------------------------------------- set-up
# Generated cells carry hashed names, so the layout is built afresh each run.
file mkdir build/layout
foreach stale [glob -nocomplain build/layout/*] { file delete $stale }
cd build/layout
drc off
snap internal
load pk_core

proc u {value} { return [expr {int(round($value * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
               [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

# via1 stretched along y, so both metals take the 0.085 um end enclosure
# there and keep to the 0.44 um pitch of the diffusion columns
proc via1 {x y {height 0.26}} {
    set h [expr {max($height, 0.26) / 2.0}]
    rect via1 [expr {$x - 0.13}] [expr {$y - $h}] [expr {$x + 0.13}] [expr {$y + $h}]
    rect m1   [expr {$x - 0.13}] [expr {$y - $h - 0.05}] [expr {$x + 0.13}] [expr {$y + $h + 0.05}]
    rect m2   [expr {$x - 0.14}] [expr {$y - $h - 0.05}] [expr {$x + 0.14}] [expr {$y + $h + 0.05}]
}

proc via2 {x y} {
    box values [u [expr {$x - 0.14}]] [u [expr {$y - 0.14}]] [u [expr {$x + 0.14}]] [u [expr {$y + 0.14}]]
    sky130::via2_draw
}

proc via3 {x y} {
    box values [u [expr {$x - 0.16}]] [u [expr {$y - 0.16}]] [u [expr {$x + 0.16}]] [u [expr {$y + 0.16}]]
    sky130::via3_draw
}

# ---------------------------------------------------------------- device cells
# one generated cell a parameter set, placed by its origin
proc device_cell {kind args} {
    global cells cellsize
    set key [list $kind {*}$args]
    if {![info exists cells($key)]} {
        box values [u -500] [u -500] [u -500] [u -500]
        magic::gencell sky130::$kind scratch {*}$args
        set cells($key) [instance list celldef scratch]
        set bbox [instance list abutment scratch]
        set cellsize($cells($key)) [list [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 200.0}] \
                                         [expr {([lindex $bbox 3] - [lindex $bbox 1]) / 200.0}]]
        select cell scratch
        delete
    }
    return $cells($key)
}

proc place {name cell x y {flip 0}} {
    box values [u $x] [u $y] [u $x] [u $y]
    if {$flip} { getcell $cell child 0 0 v } else { getcell $cell child 0 0 }
    identify $name
}

# ---------------------------------------------------------------- pins
# stub from a device to its net's track (m4 from capacitor plates)
proc pin {channel net x y {layer m2} {width 0.28}} {
    global pins
    lappend pins($channel) [list $net $x $y $layer $width]
}

# ---------------------------------------------------------------- MOS
# orient 1 puts the gate bar up and -1 down; side 1 or -1 puts the gate
# exit right or left. Even and odd diffusion columns take their nets in
# turn from the lists given, and their stubs go toward the gate bar (1) or
# away from it (-1). Gate "tie" shorts a dummy to its even columns.
proc mos_geometry {type group} {
    global mos
    lassign $mos($group) total l nf units fingers
    return [list [expr {double($total) / ($units * $fingers)}] $l $fingers]
}

proc mos_pitch {l nf} {
    set effective $l
    if {$nf > 1 && $l < 0.185} { set effective 0.185 }
    return [expr {$effective + 0.29}]
}

proc mos_cell {type w l nf} {
    set kind sky130_fd_pr__${type}fet_01v8
    return [device_cell $kind w $w l $l nf $nf guard 0 topc 1 botc 1]
}

proc mos_extent {type w l nf} {
    global cellsize
    set cell [mos_cell $type $w $l $nf]
    lassign $cellsize($cell) cw ch
    return [list [expr {$cw / 2.0}] [expr {$ch / 2.0}]]
}

proc column_net {nets j} {
    set index [expr {$j / 2}]
    return [lindex $nets [expr {$index % [llength $nets]}]]
}

proc mos {name type w l nf x y orient side row gate even odd toward_even toward_odd} {
    set cell [mos_cell $type $w $l $nf]
    place $name $cell $x $y [expr {$orient < 0}]
    set p    [mos_pitch $l $nf]
    set gtp  [expr {$type eq "p" ? 0.32 : 0.275}]
    set intc [expr {$nf > 1 && $l < 0.26}]
    set hw   [expr {$w / 2.0}]
    set bar  [expr {$hw + $gtp}]
    set first [expr {$x - $nf * $p / 2.0}]
    set last  [expr {$x + $nf * $p / 2.0}]
    set exit  [expr {$side > 0 ? $last + 0.45 : $first - 0.45}]

    # columns
    for {set j 0} {$j <= $nf} {incr j} {
        set cx [expr {$first + $j * $p}]
        via1 $cx $y [expr {$w - 0.1}]
        if {$j % 2 == 0} {
            set net [column_net $even $j]
            set dir [expr {$orient * $toward_even}]
        } else {
            set net [column_net $odd [expr {$j - 1}]]
            set dir [expr {$orient * $toward_odd}]
        }
        pin [expr {$dir > 0 ? $row : $row - 1}] $net $cx $y
    }

    # gate bars
    set fx1 [expr {$first + $p / 2.0 - 0.145}]
    set fx2 [expr {$last - $p / 2.0 + 0.145}]
    set gy  [expr {$y + $orient * $bar}]

    # Below 0.26 um the kit puts alternate gate contacts on the far side,
    # so a second bar joins them. Elsewhere the far contacts only need the
    # m1 minimum area.
    set by [expr {$y - $orient * $bar}]
    if {$intc && $gate ne "tie"} {
        rect m1 [expr {min($fx1, $exit - 0.115)}] [expr {$by - 0.115}] \
                [expr {max($fx2, $exit + 0.115)}] [expr {$by + 0.115}]
        rect m1 [expr {$exit - 0.115}] [expr {min($by, $gy)}] [expr {$exit + 0.115}] [expr {max($by, $gy)}]
    } else {
        rect m1 [expr {$fx1 - 0.06}] [expr {$by - 0.115}] [expr {$fx2 + 0.06}] [expr {$by + 0.115}]
    }
    if {$gate eq "tie"} {
        rect m1 [expr {$first - 0.115}] [expr {$gy - 0.115}] [expr {$last + 0.115}] [expr {$gy + 0.115}]
        for {set j 0} {$j <= $nf} {incr j 2} {
            set cx [expr {$first + $j * $p}]
            rect m1 [expr {$cx - 0.115}] [expr {$y + $orient * $hw}] [expr {$cx + 0.115}] $gy
        }
        return
    }
    rect m1 [expr {min($fx1, $exit - 0.13)}] [expr {$gy - 0.115}] \
            [expr {max($fx2, $exit + 0.13)}] [expr {$gy + 0.115}]

    set vy [expr {$gy + $orient * 0.1}]
    via1 $exit $vy
    pin [expr {$orient > 0 ? $row : $row - 1}] $gate $exit $vy
}

# ---------------------------------------------------------------- capacitors
# unit size, halved along W and then L as the unit count asks
proc cap_unit {group} {
    global cap
    lassign $cap($group) w l units
    set cols [expr {$units >= 2 ? 2 : 1}]
    set rows [expr {$units >= 4 ? 2 : 1}]
    return [list [expr {$w / double($cols)}] [expr {$l / double($rows)}]]
}

# top plate, then the kit's m4 strap of the bottom plate, both downward.
# A mirrored capacitor has its strap on the left.
proc capacitor {name group x y row top bottom {mirror 0}} {
    lassign [cap_unit $group] w l
    set cell [device_cell sky130_fd_pr__cap_mim_m3_1 w $w l $l]
    box values [u $x] [u $y] [u $x] [u $y]
    if {$mirror} { getcell $cell child 0 0 h } else { getcell $cell child 0 0 }
    identify $name
    set side [expr {$mirror ? -1 : 1}]
    set tx [expr {$x - $side * 0.73}]
    set ty [expr {$y - $l / 2.0 + 0.195}]
    set bx [expr {$x + $side * ($w / 2.0 + 0.67)}]
    set by [expr {$y - $l / 2.0 - 0.14}]
    pin [expr {$row - 1}] $top $tx $ty m4 1.0
    pin [expr {$row - 1}] $bottom $bx $by m4 0.48
}

# ---------------------------------------------------------------- resistors
# segments in series by m1 links, first net on the left segment
proc resistor {name group x y row first second} {
    global res
    lassign $res($group) w l segments
    set length [expr {$l / double($segments)}]
    set kind sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
    set cell [device_cell $kind l $length nx $segments guard 0]
    place $name $cell $x $y
    set pitch [expr {$w + 0.48}]
    set pad   [expr {$length / 2.0 + 1.0}]
    set x0    [expr {$x - ($segments - 1) * $pitch / 2.0}]
    for {set k 0} {$k < $segments - 1} {incr k} {
        set py [expr {$k % 2 == 0 ? $y + $pad : $y - $pad}]
        set xa [expr {$x0 + $k * $pitch}]
        rect m1 [expr {$xa - 0.125}] [expr {$py - 0.4}] [expr {$xa + $pitch + 0.125}] [expr {$py + 0.4}]
    }
    set xb [expr {$x0 + ($segments - 1) * $pitch}]
    via1 $x0 [expr {$y - $pad}] 1.2
    pin [expr {$row - 1}] $first $x0 [expr {$y - $pad}]
    if {$segments % 2 == 0} {
        via1 $xb [expr {$y - $pad}] 1.2
        pin [expr {$row - 1}] $second $xb [expr {$y - $pad}]
    } else {
        via1 $xb [expr {$y + $pad}] 1.2
        pin $row $second $xb [expr {$y + $pad}]
    }
}

# ---------------------------------------------------------------- rows
# row items, placed left to right:
#   mos  NAME GROUP TYPE ORIENT SIDE GATE EVEN ODD TOWARD_EVEN TOWARD_ODD
#   cap  NAME GROUP TOP BOTTOM [mirror]
#   res  NAME GROUP FIRST SECOND
#   gap  WIDTH
proc item_extent {item} {
    global cap res
    switch [lindex $item 0] {
        mos {
            lassign $item kind name group type orient side
            lassign [mos_geometry $type $group] w l nf
            lassign [mos_extent $type $w $l $nf] hx hy
            set left  [expr {$hx + ($side < 0 ? 0.6 : 0.0)}]
            set right [expr {$hx + ($side > 0 ? 0.6 : 0.0)}]
            return [list $left $right $hy]
        }
        cap {
            lassign $item kind name group
            lassign [cap_unit $group] w l
            return [list [expr {$w / 2.0 + 1.3}] [expr {$w / 2.0 + 1.3}] [expr {$l / 2.0 + 0.2}]]
        }
        res {
            lassign $item kind name group
            lassign $res($group) w l segments
            set half [expr {(($segments - 1) * ($w + 0.48) + $w) / 2.0 + 0.2}]
            return [list $half $half [expr {$l / $segments / 2.0 + 2.2}]]
        }
        gap {
            set half [expr {[lindex $item 1] / 2.0}]
            return [list $half $half 0]
        }
    }
}

# row above the current top, centred on the axis items or on itself
proc row {index items {margin {}} {axis {}}} {
    global ytop row_margin item_gap rowbox
    if {$margin eq {}} { set margin $row_margin }
    set x 0.0
    set height 0.0
    set placed {}
    foreach item $items {
        lassign [item_extent $item] left right half
        set cx [expr {$x + $left}]
        lappend placed [list $item $cx $left $right $half]
        set x [expr {$cx + $right + $item_gap}]
        set height [expr {max($height, $half)}]
    }
    set width [expr {$x - $item_gap}]
    set shift [expr {-$width / 2.0}]
    if {$axis ne {}} {
        set sum 0.0
        foreach entry $placed {
            if {[lindex $entry 0 1] in $axis} { set sum [expr {$sum + [lindex $entry 1]}] }
        }
        set shift [expr {-$sum / [llength $axis]}]
    }
    set y [expr {$ytop + $margin + $height}]
    set x1 1e9
    set x2 -1e9
    foreach entry $placed {
        lassign $entry item cx left right half
        set cx [expr {$cx + $shift}]
        set x1 [expr {min($x1, $cx - $left)}]
        set x2 [expr {max($x2, $cx + $right)}]
        if {[lindex $item 0] eq "gap"} { continue }
        set name [lindex $item 1]
        switch [lindex $item 0] {
            mos {
                lassign $item kind name group type orient side gate even odd te to
                lassign [mos_geometry $type $group] w l nf
                mos $name $type $w $l $nf $cx $y $orient $side $index $gate $even $odd $te $to
            }
            cap {
                lassign $item kind name group top bottom mirror
                capacitor $name $group $cx $y $index $top $bottom [expr {$mirror eq "mirror"}]
            }
            res {
                lassign $item kind name group first second
                resistor $name $group $cx $y $index $first $second
            }
        }
        set rowbox($name) [list [expr {$cx - $left}] [expr {$y - $half}] [expr {$cx + $right}] [expr {$y + $half}]]
    }
    set rowbox(row$index) [list $x1 [expr {$y - $height}] $x2 [expr {$y + $height}]]
    set ytop [expr {$y + $height + $margin}]
    return $y
}

# bounding box of named items
proc span {args} {
    global rowbox
    set box {}
    foreach name $args {
        lassign $rowbox($name) x1 y1 x2 y2
        if {$box eq {}} { set box [list $x1 $y1 $x2 $y2]; continue }
        set box [list [expr {min([lindex $box 0], $x1)}] [expr {min([lindex $box 1], $y1)}] \
                      [expr {max([lindex $box 2], $x2)}] [expr {max([lindex $box 3], $y2)}]]
    }
    return $box
}

proc grow {box d} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 - $d}] [expr {$y1 - $d}] [expr {$x2 + $d}] [expr {$y2 + $d}]]
}

# ---------------------------------------------------------------- channels
# Tracks run from the bottom in the order given. Nets in the upper list
# get a second track on top for the row above, so that stubs coming from
# the two rows never cross. Mirrored nets written as outp|outn share one
# height, one in each half, so that both see the same neighbours.
proc channel {index nets {extra 0.0} {upper {}}} {
    global ytop track_pitch channel_nets track_y channel_box shared
    set levels {}
    foreach entry $nets { lappend levels [split $entry |] }
    foreach entry $upper {
        set level {}
        foreach net [split $entry |] { lappend level $net^ }
        lappend levels $level
    }
    set channel_nets($index) [concat {*}$levels]
    set y0 [expr {$ytop + $extra / 2.0 + 0.6}]
    set k 0
    foreach level $levels {
        foreach key $level {
            set track_y($index,$key) [expr {$y0 + $k * $track_pitch}]
        }
        if {[llength $level] > 1} { lappend shared($index) $level }
        incr k
    }
    set bottom $ytop
    set ytop [expr {$y0 + ($k - 1) * $track_pitch + 0.6 + $extra / 2.0}]
    set channel_box($index) [list $bottom $ytop]
}

# ---------------------------------------------------------------- guard rings
# tap ring around a box, pins from the named sides
proc ring {type box clearance net {pinsides {}}} {
    lassign $box x1 y1 x2 y2
    set gx1 [expr {$x1 - $clearance}]
    set gy1 [expr {$y1 - $clearance}]
    set gx2 [expr {$x2 + $clearance}]
    set gy2 [expr {$y2 + $clearance}]
    if {$type eq "p"} {
        set kit [dict create plus_diff_type psd plus_contact_type psc sub_type psub]
    } else {
        set kit [dict create plus_diff_type nsd plus_contact_type nsc sub_type nwell]
    }
    set parameters [dict merge $sky130::ruleset $kit \
        [dict create full_metal 1 viagt 100 viagb 100]]
    box values [u [expr {($gx1 + $gx2) / 2.0}]] [u [expr {($gy1 + $gy2) / 2.0}]] \
               [u [expr {($gx1 + $gx2) / 2.0}]] [u [expr {($gy1 + $gy2) / 2.0}]]
    sky130::guard_ring [expr {$gx2 - $gx1}] [expr {$gy2 - $gy1}] $parameters
    foreach {side channel} $pinsides {
        set ry [expr {$side eq "top" ? $gy2 : $gy1}]
        ring_pins $channel $net $gx1 $gx2 $ry [expr {$side eq "top" ? -1 : 1}]
    }
    return [list $gx1 $gy1 $gx2 $gy2]
}

# ring pins 3 um apart, clear of other stubs
proc ring_pins {channel net x1 x2 y from} {
    global pins
    if {![info exists pins($channel)]} { set pins($channel) {} }
    set crossing {}
    foreach p $pins($channel) {
        if {([lindex $p 2] - $y) * $from > 0} { lappend crossing $p }
    }
    set candidates {}
    for {set x [expr {$x1 + 1.0}]} {$x < $x2 - 1.0} {set x [expr {$x + 0.25}]} { lappend candidates $x }
    foreach p $pins($channel) {
        set px [lindex $p 1]
        if {[lindex $p 0] eq $net && $px > $x1 + 1.0 && $px < $x2 - 1.0} { lappend candidates $px }
    }
    set last -1e9
    foreach x [lsort -real $candidates] {
        if {$x - $last < 3.0} { continue }
        set clear 1
        set own {}
        foreach p $crossing {
            lassign $p other px
            if {$other eq $net && abs($px - $x) < 0.7} { set own $px }
        }
        # own net's stub crossing the ring
        if {$own ne {}} {
            via1 $own $y
            set placed 1
            set last $x
            continue
        }
        foreach p $pins($channel) {
            lassign $p other px
            if {$other eq $net && abs($px - $x) < 0.001} { continue }
            if {abs($px - $x) < 0.7} { set clear 0 }
        }
        if {!$clear} { continue }
        via1 $x $y
        pin $channel $net $x $y
        set placed 1
        set last $x
    }
    if {![info exists placed]} { error "no room for $net pins on the ring side at y = $y" }
}

# ---------------------------------------------------------------- routing
# Stubs on m2 (m4 from capacitors) down or up to the tracks on m3, and m4
# lanes at the sides for nets in several channels
proc route {} {
    global pins channel_nets track_y track_width lane_x channel_box track_reach shared mirrored balanced
    set reach {}
    foreach channel [lsort -integer [array names channel_nets]] {
        if {![info exists pins($channel)]} { set pins($channel) {} }
        set top [lindex $channel_box($channel) 1]
        set stubs {}
        foreach p $pins($channel) {
            lassign $p net x y layer width
            set order [expr {$y > $top ? [list $net^ $net] : [list $net $net^]}]
            set key {}
            foreach candidate $order {
                if {[info exists track_y($channel,$candidate)]} { set key $candidate; break }
            }
            if {$key eq {}} { error "net $net has no track in channel $channel" }
            set ty $track_y($channel,$key)
            set hw [expr {$width / 2.0}]
            rect $layer [expr {$x - $hw}] $y [expr {$x + $hw}] $ty
            if {$layer eq "m2"} { via2 $x $ty } else { via3 $x $ty }
            lappend stubs [list $net $x [expr {min($y, $ty)}] [expr {max($y, $ty)}] $layer $hw]
            dict lappend reach "$channel,$key" $x
        }
        check_stubs $channel $stubs

        # Two tracks of a net without a lane are joined at both ends, so
        # that the joins cross the mirrored nets of both halves alike. A net
        # sharing its height is joined at its outer end alone.
        foreach key $channel_nets($channel) {
            if {[string index $key end] ne "^"} { continue }
            set net [string range $key 0 end-1]
            if {[info exists lane_x($net)] || ![info exists track_y($channel,$net)]} { continue }
            set lo $track_y($channel,$net)
            set hi $track_y($channel,$key)
            set xs [lsort -real [concat [dict get $reach "$channel,$net"] [dict get $reach "$channel,$key"]]]
            set sides {-1 1}
            if {[info exists shared($channel)]} {
                foreach level $shared($channel) {
                    set partner [lsearch -inline -not $level $net]
                    if {$net ni $level || $partner eq {}} { continue }
                    set other [lindex [dict get $reach "$channel,$partner"] 0]
                    set sides [expr {$other > [lindex $xs 0] ? -1 : 1}]
                }
            }
            foreach side $sides {
                set x [free_x $stubs [lindex $xs 0] [lindex $xs end] $lo $hi $side]
                rect m2 [expr {$x - 0.14}] $lo [expr {$x + 0.14}] $hi
                via2 $x $lo
                via2 $x $hi
                lappend stubs [list $net $x $lo $hi m2 0.14]
                dict lappend reach "$channel,$net" $x
                dict lappend reach "$channel,$key" $x
            }
        }
    }
    foreach net [array names lane_x] {
        foreach x $lane_x($net) {
            set ys {}
            foreach channel [array names channel_nets] {
                foreach key [list $net $net^] {
                    if {[info exists track_y($channel,$key)]} {
                        dict lappend reach "$channel,$key" $x
                        lappend ys $track_y($channel,$key)
                        via3 $x $track_y($channel,$key)
                    }
                }
            }
            set ys [lsort -real $ys]
            rect m4 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.2}] \
                    [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.2}]
        }
    }

    # Each track of a mirrored pair is drawn over the mirror image of its
    # partner's reach too, so that both halves carry the same length.
    foreach {first second} $mirrored {
        foreach key [dict keys $reach] {
            lassign [split $key ,] channel name
            set base [string trimright $name ^]
            set mark [string range $name [string length $base] end]
            if {$base eq $first} { set partner $second } elseif {$base eq $second} { set partner $first } else { continue }
            if {![dict exists $reach "$channel,$partner$mark"]} { continue }
            foreach x [dict get $reach "$channel,$partner$mark"] { lappend extra($key) [expr {-$x}] }
        }
    }
    foreach key [array names extra] {
        dict lappend reach $key {*}$extra($key)
    }

    # In a balanced channel every other track spans the centre line evenly,
    # so that the two halves meet the same clock tracks.
    foreach key [dict keys $reach] {
        lassign [split $key ,] channel name
        if {$channel ni $balanced || [string trimright $name ^] in $mirrored} { continue }
        foreach x [dict get $reach $key] { dict lappend reach $key [expr {-$x}] }
    }

    foreach key [dict keys $reach] {
        set xs [lsort -real [dict get $reach $key]]
        set track_reach($key) $xs
        set ty $track_y($key)
        set hw [expr {$track_width / 2.0}]
        rect m3 [expr {[lindex $xs 0] - 0.25}] [expr {$ty - $hw}] [expr {[lindex $xs end] + 0.25}] [expr {$ty + $hw}]
    }
    foreach key [array names track_y] {
        if {![dict exists $reach $key]} { error "track $key has no pin" }
    }

    # shared heights: the two halves must stay apart
    foreach channel [array names shared] {
        foreach level $shared($channel) {
            lassign $level first second
            lassign [list $track_reach($channel,$first) $track_reach($channel,$second)] a b
            if {[lindex $a end] > [lindex $b 0]} { lassign [list $b $a] a b }
            if {[lindex $b 0] - [lindex $a end] < 1.0} {
                error "channel $channel: tracks $first and $second overlap"
            }
        }
    }
}

# x beside the span on one side, clear of m2 between two heights
proc free_x {stubs x1 x2 lo hi side} {
    for {set step 0} {$step < 200} {incr step} {
        foreach x [expr {$side < 0 ? $x1 - 0.6 - $step * 0.1 : $x2 + 0.6 + $step * 0.1}] {
            set clear 1
            foreach stub $stubs {
                lassign $stub net sx slo shi layer hw
                if {$layer ne "m2" || abs($sx - $x) >= $hw + 0.14 + 0.2} { continue }
                if {$slo > $hi + 0.3 || $shi < $lo - 0.3} { continue }
                set clear 0
            }
            if {$clear} { return $x }
        }
    }
    error "no room to join tracks between $x1 and $x2"
}

# stub clashes on one layer
proc check_stubs {channel stubs} {
    set clashes {}
    set n [llength $stubs]
    for {set a 0} {$a < $n} {incr a} {
        lassign [lindex $stubs $a] net1 x1 lo1 hi1 layer1 hw1
        for {set b [expr {$a + 1}]} {$b < $n} {incr b} {
            lassign [lindex $stubs $b] net2 x2 lo2 hi2 layer2 hw2
            if {$layer1 ne $layer2} { continue }
            if {abs($x1 - $x2) >= $hw1 + $hw2 + 0.15} { continue }
            if {$lo1 > $hi2 + 0.2 || $lo2 > $hi1 + 0.2} { continue }
            # one net may share an x
            if {$net1 eq $net2 && abs($x1 - $x2) < 0.001} { continue }
            lappend clashes "$net1 at $x1 ($lo1 to $hi1), $net2 at $x2 ($lo2 to $hi2)"
        }
    }
    if {[llength $clashes]} {
        error "channel $channel: stubs meet: [join $clashes {; }]"
    }
}

# port label at the left end of the lowest track
proc port_label {net index} {
    global track_y channel_nets track_reach
    foreach channel [lsort -integer [array names channel_nets]] {
        if {[info exists track_y($channel,$net)]} {
            set y $track_y($channel,$net)
            set x [expr {[lindex [lsort -real $track_reach($channel,$net)] 0] - 0.2}]
            box values [u $x] [u [expr {$y - 0.2}]] [u [expr {$x + 0.4}]] [u [expr {$y + 0.2}]]
            label $net c metal3
            port make $index
            return
        }
    }
    error "port $net has no track"
}

# ================================================================ floorplan
# Rows and channels from the bottom. Device names end in s1, s2 or c for
# stage 1, stage 2 and the detector; units of one device add a, b, ...
set ytop 0.0
channel 0 {vss vbias ctrl}

# stage 2 sinks, mirrored about the centre line
row 1 {
    {mos M6s2 sinkctrl n -1 -1 ctrl     vss   sp     1 -1}
    {mos M5s2 sinkbias n -1 -1 vbias    vss   sp     1 -1}
    {mos M7s2 sinkbias n -1  1 vbias    vss   sn     1 -1}
    {mos M8s2 sinkctrl n -1  1 ctrl     vss   sn     1 -1}
}
channel 1 {sp|sn vss o1n|o1p ncas} 0.0 {sp|sn}

# cascodes, output detector and its clamps, each clamp beside its own
# output's lane
row 2 {
    {mos M13s2 detin   n  1 -1 drvp     det   vss    1 -1}
    {mos M17s2 clamp   n  1 -1 det      o1n   vss   -1 -1}
    {mos M3s2  cascode n -1 -1 ncas     drvp  sp    -1  1}
    {mos M4s2  cascode n -1  1 ncas     drvn  sn    -1  1}
    {mos M16s2 clamp   n  1  1 det      vss   o1p   -1 -1}
    {mos M14s2 detin   n  1  1 drvn     vss   det   -1  1}
    {mos M12s2 inv2n   n  1  1 en       enb2  vss    1 -1}
} {} {M3s2 M4s2}
ring p [span row1 row2] 0.8 vss {bottom 0}
channel 2 {enb2 det en drvp|drvn vss o1n vdd o1p} 0.0 {vss o1cm vdd drvp|drvn en det enb2}

# PMOS of both stages. The loads share one device with the drains on the
# odd columns, so that o1n and o1p get three diffusions each.
row 3 {
    {mos M15s2 detload p -1 -1 enb2     det   vdd    1 -1}
    {mos M11s2 inv2p   p -1 -1 en       enb2  vdd    1 -1}
    {mos M9s2  park    p -1 -1 en       drvp  vdd    1 -1}
    {mos M1s2  drive   p -1 -1 o1n      vdd   drvp  -1  1}
    {mos M45s1 load    p -1  1 o1cm     vdd   {o1n o1p}  -1  1}
    {mos M2s2  drive   p -1  1 o1p      vdd   drvn  -1  1}
    {mos M10s2 park    p -1  1 en       vdd   drvn  -1  1}
} {} M45s1
set well [ring n [span row3] 0.8 vdd {top 3}]
rect nwell {*}[grow $well 0.6]
channel 3 {vdd o1n vss o1p} 0.0 vdd

# Stage 1: tail units beside the common-centroid pair. The margin and the
# gaps leave room for the pair's deep n-well and its rings.
row 4 {
    {mos M3as1 tail    n  1 -1 ntail    vss   tail  -1  1}
    {gap 5.0}
    {mos MDas1 dummy   n  1 -1 tie      tail  tail   1  1}
    {mos M1as1 pair    n  1 -1 inp      tail  o1n    1 -1}
    {mos M2as1 pair    n  1 -1 inn      tail  o1p    1 -1}
    {mos M2bs1 pair    n  1  1 inn      tail  o1p    1 -1}
    {mos M1bs1 pair    n  1  1 inp      tail  o1n    1 -1}
    {mos MDbs1 dummy   n  1  1 tie      tail  tail   1  1}
    {gap 5.0}
    {mos M3bs1 tail    n  1  1 ntail    vss   tail  -1  1}
} 3.8 {M2as1 M2bs1}
ring p [span M3as1] 0.8 vss {bottom 3}
ring p [span M3bs1] 0.8 vss {bottom 3}

# isolated p-well: p-tap ring on tail, n-well ring on vdd, deep n-well
set pair  [ring p [span MDas1 MDbs1] 0.4 tail]

# p-tap ring to the dummies' outer columns
lassign $rowbox(MDas1) x1 y1 x2 y2
set yc [expr {($y1 + $y2) / 2.0}]
rect li [lindex $pair 0] [expr {$yc - 0.2}] [expr {$x1 + 0.745}] [expr {$yc + 0.2}]
lassign $rowbox(MDbs1) x1 y1 x2 y2
rect li [expr {$x2 - 0.745}] [expr {$yc - 0.2}] [lindex $pair 2] [expr {$yc + 0.2}]

# GDS carries p-well only near diffusion, so tap stripes between the units
# keep the isolated well in one piece for extraction.
set pairunits {MDas1 M1as1 M2as1 M2bs1 M1bs1 MDbs1}
for {set k 0} {$k < [llength $pairunits] - 1} {incr k} {
    set left  $rowbox([lindex $pairunits $k])
    set right $rowbox([lindex $pairunits $k+1])
    set xm [expr {([lindex $left 2] + [lindex $right 0]) / 2.0}]
    rect psd [expr {$xm - 0.15}] [lindex $pair 1] [expr {$xm + 0.15}] [lindex $pair 3]
}
set ntap  [ring n [grow $pair 1.9] 0.0 vdd {bottom 3}]
lassign [grow $pair 3.0] ox1 oy1 ox2 oy2
lassign [grow $pair 0.8] ix1 iy1 ix2 iy2
rect nwell $ox1 $oy1 $ox2 $iy1
rect nwell $ox1 $iy2 $ox2 $oy2
rect nwell $ox1 $iy1 $ix1 $iy2
rect nwell $ix2 $iy1 $ox2 $iy2
rect pwell $ix1 $iy1 $ix2 $iy2
rect dnwell {*}[grow $pair 2.6]
channel 4 {ntail inp tail inn vss}

# detector switches and phase logic, NMOS, switches mirrored
row 5 {
    {mos M1c   refn    n  1 -1 q1d      ap    ref    1  1}
    {mos M3c   biasn   n  1 -1 q1       bp    vbias  1  1}
    {mos M9c   outn    n  1 -1 q2d      ap    outp   1  1}
    {mos M11c  biasn   n  1 -1 q2       bp    ctrl   1  1}
    {mos M18c  logn    n  1  1 en       enb   vss    1 -1}
    {mos M21c  logn    n  1  1 p1       q1b   vss    1 -1}
    {mos M22c  logn    n  1  1 enb      q1b   vss    1 -1}
    {mos M24c  logn    n  1  1 q1b      q1    vss    1 -1}
    {mos M33c  logn1   n  1  1 q1       q1db  vss    1 -1}
    {mos M35c  logn1   n  1  1 q1db     q1d   vss    1 -1}
    {mos M27c  logn1   n  1  1 p2       q2b   nand2  1  1}
    {mos M28c  logn1   n  1  1 en       nand2 vss    1 -1}
    {mos M30c  logn    n  1  1 q2b      q2    vss    1 -1}
    {mos M37c  logn1   n  1  1 q2       q2db  vss    1 -1}
    {mos M39c  logn1   n  1  1 q2db     q2d   vss    1 -1}
    {mos M31c  logn1   n  1  1 enb      ctrl  vss    1 -1}
    {mos M15c  biasn   n  1  1 q2       ctrl  bn     1  1}
    {mos M13c  outn    n  1  1 q2d      outn  an     1  1}
    {mos M7c   biasn   n  1  1 q1       vbias bn     1  1}
    {mos M5c   refn    n  1  1 q1d      an    ref    1  1}
}
ring p [span row5] 0.8 vss {bottom 4}

# Each clock's coupling to bp and bn moves ctrl once a cycle, by the
# coupling to q1b and q2 less that to q1 and q2b, times the supply. A vss
# track keeps the plate tracks off the clock tracks, and the order of q2, q1
# below and of q2b, q1b above gives the longer gate stubs to the pair that
# evens the two sums.
channel 5 {nand2 q2 q1 vss bp|bn ap|an q1d q2d q1b q2b q1db q2db p1 p2 en enb ref vbias outp|outn ctrl} 0.0 \
          {ctrl outp|outn bp|bn ap|an vbias ref vss en enb p1 p2 q2b q1b q1 q2 q1d q2d q1db q2db nor1}

# detector switches and phase logic, PMOS, switches mirrored
row 6 {
    {mos M2c   refp    p -1 -1 q1db     ap    ref    1  1}
    {mos M4c   biasp   p -1 -1 q1b      bp    vbias  1  1}
    {gap 4.0}
    {mos M10c  outp    p -1 -1 q2db     ap    outp   1  1}
    {gap 4.0}
    {mos M12c  biasp   p -1 -1 q2b      bp    ctrl   1  1}
    {mos M17c  logp    p -1  1 en       enb   vdd    1 -1}
    {mos M19c  logp2   p -1  1 p1       nor1  vdd    1 -1}
    {mos M20c  logp2   p -1  1 enb      q1b   nor1   1  1}
    {mos M25c  logp    p -1  1 p2       q2b   vdd    1 -1}
    {mos M23c  logp    p -1  1 q1b      q1    vdd    1 -1}
    {mos M32c  logp2   p -1  1 q1       q1db  vdd    1 -1}
    {mos M34c  logp2   p -1  1 q1db     q1d   vdd    1 -1}
    {mos M29c  logp    p -1  1 q2b      q2    vdd    1 -1}
    {mos M26c  logp    p -1  1 en       q2b   vdd    1 -1}
    {mos M36c  logp2   p -1  1 q2       q2db  vdd    1 -1}
    {mos M38c  logp2   p -1  1 q2db     q2d   vdd    1 -1}
    {mos M16c  biasp   p -1  1 q2b      ctrl  bn     1  1}
    {gap 4.0}
    {mos M14c  outp    p -1  1 q2db     an    outn   1  1}
    {gap 4.0}
    {mos M8c   biasp   p -1  1 q1b      vbias bn     1  1}
    {mos M6c   refp    p -1  1 q1db     an    ref    1  1}
}
foreach group {{M2c M4c} {M12c M16c} {M8c M6c}} {
    set well [ring n [span {*}$group] 0.8 vdd {top 6}]
    rect nwell {*}[grow $well 0.6]
}

# Each output switch's PMOS sits in its own n-well, tied to its output, so
# that no body effect raises its threshold near the top of the swing.
foreach {name output} {M10c outp M14c outn} {
    set well [ring n [span $name] 0.8 $output {bottom 5}]
    rect nwell {*}[grow $well 0.6]
}
channel 6 {vdd drvp|drvn vss o1n|o1p o1cm}

# resistors of both stages and the stage 1 capacitors, mirrored
row 7 {
    {cap C2s1  cm      o1n   o1cm}
    {res R2s1  cm      o1n   o1cm}
    {res R1s2  zero    drvp  zp}
    {res R2s2  zero    drvn  zn}
    {res R1s1  cm      o1cm  o1p}
    {cap C1s1  cm      o1p   o1cm  mirror}
}
ring p [span row7] 0.8 vss {bottom 6}
channel 7 {o1n zp vss zn o1p}

# Miller capacitors, common centroid over two rows, the right half
# mirrored. Channel 8 is channel 7 mirrored, so that each of o1p, o1n, zp
# and zn runs the same length over the two channels.
row 8 {
    {cap C1as2 miller  o1n   zp}
    {cap C2as2 miller  o1p   zn}
    {cap C2bs2 miller  o1p   zn    mirror}
    {cap C1bs2 miller  o1n   zp    mirror}
}
channel 8 {o1p zn vss zp o1n}
row 9 {
    {cap C2cs2 miller  o1p   zn}
    {cap C1cs2 miller  o1n   zp}
    {cap C1ds2 miller  o1n   zp    mirror}
    {cap C2ds2 miller  o1p   zn    mirror}
}
channel 9 {vss ctrl outp|outn} 0.0 vss

# sensing capacitors between dummies
row 10 {
    {cap CDac  sense   vss   vss}
    {cap C1c   sense   ctrl  outp}
    {cap C2c   sense   ctrl  outn  mirror}
    {cap CDbc  sense   vss   vss   mirror}
}
channel 10 {bp|bn ap|an vss}

# switched capacitors between dummies
row 11 {
    {cap CDcc  switch  vss   vss}
    {cap C3c   switch  bp    ap}
    {cap C4c   switch  bn    an   mirror}
    {cap CDdc  switch  vss   vss  mirror}
}

# ---------------------------------------------------------------- lanes
# Pairs mirrored about the centre line, outward from the widest row. Nets
# that serve both halves get a lane on each side, and a vss lane keeps ctrl
# away from the switched capacitors' plates.
set edge 0.0
foreach name [array names rowbox row*] {
    set edge [expr {max($edge, [lindex $rowbox($name) 2])}]
}
set edge [expr {$edge + 2.5}]
set k 0
foreach {left right} {o1n o1p  zp zn  drvp drvn  vss vss  o1cm o1cm  vdd vdd  en en  vbias vbias
                       ctrl ctrl  vss vss  ap an  bp bn  outp outn} {
    lappend lane_x($left)  [expr {-$edge - $k * $lane_pitch}]
    lappend lane_x($right) [expr { $edge + $k * $lane_pitch}]
    incr k
}

# mirrored pairs and balanced channels
set mirrored {o1n o1p  zp zn  drvp drvn  sp sn  inp inn  outp outn  ap an  bp bn}
set balanced 5
route

# ---------------------------------------------------------------- ports
set index 1
foreach net {vdd vss en inp inn drvp drvn outp outn ref p1 p2 ntail ncas vbias o1cm ctrl} {
    port_label $net $index
    incr index
}

# ---------------------------------------------------------------- checks
select top cell
drc on
drc check
drc catchup
set errors [drc list count total]
puts "pk_core DRC errors: $errors"
box values {*}[select bbox]
puts "pk_core size: [expr {[box width] / 200.0}] x [expr {[box height] / 200.0}] um"
catch {cellname delete (UNNAMED)}
writeall force
gds write pk_core
if {$errors != 0} {
    puts [drc listall why]
    exit 1
}
quit -noprompt
