# device sizes as in cells/pelreadout_preamp.spice, w the total width in um
set xmpb {w 24 l 2 nf 1}
set xmpn {w 48 l 2 nf 1}
set xmnb {w 37.5 l 1.5 nf 1}
set xmpc {w 24 l 2 nf 1}
set xmcb {w 17.8 l 2 nf 1}
set xmw {w 12 l 2 nf 1}
set xmt1 {w 324 l 2 nf 12 count 2}
set xmt2 {w 324 l 2 nf 12 count 2}
set xmt3 {w 324 l 2 nf 12}
set xmt4 {w 324 l 2 nf 12}
set xm1 {w 200 l 1 nf 5 count 4}
set xm2 {w 200 l 1 nf 5 count 4}
set xm3 {w 200 l 1 nf 5 count 2}
set xm4 {w 200 l 1 nf 5 count 2}
set xmsp {w 500 l 1.5 nf 8 count 2}
set xmsn {w 500 l 1.5 nf 8 count 2}
set xmcp {w 80 l 2 nf 2}
set xmcn {w 80 l 2 nf 2}
set xmld {w 96 l 1 nf 4}
set xmlh {w 96 l 1 nf 4}
set xm6 {w 144 l 1 nf 6}
set xm7 {w 250 l 1.5 nf 4}
set xr1 {w 5.73 l 8 count 8}
set xr2 {w 5.73 l 8 count 4}
set xrs {w 5.73 l 8.9 count 4}
set xrd {w 5.73 l 42}
set xrd_upper {w 5.73 l 42.30}
set xr7 {w 5.73 l 19.2}
set xrnb {w 1.41 l 27}
set xrca {w 1.41 l 65}
set xrcb {w 1.41 l 19.2}
set xrl {w 1.41 l 8.3}
set xrz {w 1.41 l 5}
set xrw {w 0.35 l 48}
set xcc {w 45 l 45}
set xch2 {w 20 l 0.15 nf 4}
set xch2_dummy {w 10 l 0.15 nf 2}
set xch3 {w 24 l 0.15 nf 8}
set xch3_dummy {w 12 l 0.15 nf 4}

# unit orders, with d for a dummy, p and q for the halves of r1, s and t for those of r2
set r12_order {d p q s q p t t p q s q p d}
set rs_order {d p n n p d}
set rd_order {d o1 r1 o2 r2 d}

# tails by row, top row first, and the sinks in one row
set tail_order {{xmt1a xmt2a} {xmt3 xmt4} {xmt2b xmt1b}}
set sink_order {xmspa xmsna xmsnb xmspb}

# chopper switches by set, each as name, source, gate and drain. Each switch stands between two
# half-size dummies, and a set runs from the channel outward with its phases mirrored about the middle.
set ch2_switches {
    xch2a fbo ph1 fbo_gate
    xch2d fbr ph2 fbo_gate
    xch2c fbo ph2 fbr_gate
    xch2b fbr ph1 fbr_gate
}
set ch3_switches {
    xch3a sum_p ph2_b cas_p
    xch3d sum_n ph1_b cas_p
    xch3c sum_p ph1_b cas_n
    xch3b sum_n ph2_b cas_n
}

# width in um of the room beside the feedback gates, where ch2 stands, and of the room beside the
# summing nodes. Ch3 stands past the cascodes instead, since its stubs cannot cross r12 above the room.
set chopper_room 12

# channel tracks, top to bottom: those of the top row alone, those of the pairs, the others of
# both rows, those of the bottom row alone; vss has one track for each row
set tracks {vss ib sense yd yh fbo fbr inp inn fbo_gate fbr_gate s1 s2 s3 s4 sum_p sum_n w1 w2
    ph1 ph1_b ph2 ph2_b d h out vref vcas vbn ycas cz cas_p cas_n rnb r7 rsp rsn vss}

set ports {vdd vss inp inn vref out ib sum_p sum_n sense cas_p cas_n ph1 ph1_b ph2 ph2_b}

# coordinates are in internal units of 5 nm
units internal
snap internal
proc um {x} { return [expr {round($x * 200)}] }
proc size {dims key} { return [dict get $dims $key] }

# sizes of an instance, xm1a taking those of xm1
proc dims {name} {
    if {[info exists ::$name]} { return [set ::$name] }
    return [set ::[string range $name 0 end-1]]
}

# xm1 with a count of 4 stands for xm1a to xm1d
proc instances {name} {
    set dims [uplevel #0 set $name]
    if {![dict exists $dims count]} { return [list $name] }
    return [lmap letter [lrange {a b c d e f g h} 0 [dict get $dims count]-1] { string cat $name $letter }]
}

proc once {names} { return [concat {*}[lmap name $names { list $name 1 }]] }

proc check_order {order counts} {
    foreach {key want} $counts {
        set have [llength [lsearch -all [concat {*}$order] $key]]
        if {$have != $want} { error "order $order holds $have of $key, not $want" }
    }
}

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc via1 {x y} { rect via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}] }
proc via2 {x y} { rect via2 [expr {$x - 30}] [expr {$y - 30}] [expr {$x + 30}] [expr {$y + 30}] }
proc via3 {x y} { rect via3 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}] }

proc stack {x y} {
    rect m2 [expr {$x - 80}] [expr {$y - 60}] [expr {$x + 80}] [expr {$y + 60}]
    via1 $x $y
    via2 $x $y
}

# generator cell with its bounding box at x y, anchored sw or nw
proc place {name device x y anchor args} {
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}[dict remove $args turn]
    select cell $name
    if {[dict exists $args turn]} { clockwise [dict get $args turn] }
    lassign [box values] x1 y1 x2 y2
    set width [expr {$x2 - $x1}]
    set height [expr {$y2 - $y1}]
    if {$anchor eq "nw"} { set y [expr {$y - $height}] }
    move to $x $y
    select clear
    return [list $x $y [expr {$x + $width}] [expr {$y + $height}]]
}

# transistor, with the geometry that its straps need
proc mos {name device x y anchor dims {finger {}}} {
    global geo
    set nf [size $dims nf]
    set l [size $dims l]
    if {$finger eq {}} { set finger [expr {double([size $dims w]) / $nf}] }
    set bbox [place $name $device $x $y $anchor w $finger l $l nf $nf guard 0]
    lassign $bbox x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2}]
    # the generator stretches the finger pitch of gates under 0.185 um to 0.48 um
    set pitch [expr {$l < 0.185 ? 96 : [um [expr {$l + 0.29}]]}]
    set strips [lmap k [lsearch -all [lrepeat [expr {$nf + 1}] 0] *] {
        expr {$cx + round(($k - $nf / 2.0) * $pitch)}
    }]
    set gates [lmap a [lrange $strips 0 end-1] b [lrange $strips 1 end] { expr {($a + $b) / 2} }]
    set half [expr {[um $finger] / 2}]
    set contact [expr {[string match *pfet* $device] ? 64 : 55}]
    set geo($name) [dict create cx $cx cy [expr {($y1 + $y2) / 2}] half $half strips $strips gates $gates \
        gate_y [expr {$half + $contact}] length [um $l] bbox $bbox]
    return $bbox
}

# places for a stub on the bar of one parity (0 or 1) or on the gate bar, nearest first to
# the point that lies the fraction toward of the half width from the middle; a via2 on a bar
# keeps off that bar's own via1s
proc spots {name kind toward} {
    global geo
    dict with geo($name) {}
    if {$kind eq "gate"} {
        set places [concat $gates [lrange $strips 1 end-1]]
    } else {
        set places $gates
        foreach x $strips k [lsearch -all $strips *] {
            if {$k % 2 != $kind} { lappend places $x }
        }
    }
    set goal [expr {$cx + $toward * ([lindex $strips end] - [lindex $strips 0]) / 2.0}]
    set order [lmap place $places { list [expr {abs($place - $goal)}] $place }]
    return [lmap item [lsort -real -index 0 $order] { lindex $item 1 }]
}

# m2 bar over the top (1) or bottom (-1) of the fingers, with via1 on every other strip;
# each via gets an m1 patch, since the strips are narrower than a via
proc bar {name parity side} {
    global geo
    dict with geo($name) {}
    set y [expr {$cy + $side * ($half - 80)}]
    foreach x $strips k [lsearch -all $strips *] {
        if {$k % 2 != $parity} continue
        rect m1 [expr {$x - 26}] [expr {$y - 56}] [expr {$x + 26}] [expr {$y + 56}]
        via1 $x $y
    }
    rect m2 [expr {[lindex $strips 0] - 60}] [expr {$y - 40}] [expr {[lindex $strips end] + 60}] [expr {$y + 40}]
    return $y
}

# m1 bar over the top (1) or bottom (-1) gate contacts
proc gate_bar {name side} {
    global geo
    dict with geo($name) {}
    set y [expr {$cy + $side * $gate_y}]
    set reach [expr {$length / 2 - 4}]
    rect m1 [expr {[lindex $gates 0] - $reach}] [expr {$y - $side * 23}] \
        [expr {[lindex $gates end] + $reach}] [expr {$y + $side * 37}]
    return [expr {$y + $side * 7}]
}

# dummy tie: strips and gates joined in m1 on one side
proc comb {name side} {
    global geo
    dict with geo($name) {}
    gate_bar $name $side
    set y [expr {$cy + $side * ($gate_y + 37)}]
    rect m1 [expr {[lindex $strips 0] - 23}] [expr {$cy + $side * ($half - 20)}] [expr {[lindex $strips end] + 23}] $y
    return $y
}

# a pin is a via2 on an m2 bar, a stacked via on m1 or a point on m4, from which a stub runs to
# its track or rail; it lists the places its stub may take, and the stubs are laid at the end.
# Stubs of the top row run in m3 and those of the bottom and inner rows in m4, so that the two
# rows meet only where an m4 stub lands on its track. In the top row vdd runs up to its rail, in
# the bottom row vss down to its own, and every other net, and every net of an inner row, to its
# track in the channel.
set pins {}
proc pin {net places y kind row} {
    global pins
    lappend pins [list $net $places $y $kind $row [llength $places]]
}

# transistor with its source bar on side (1 top, -1 bottom) and its drain and gate bars on the
# other; toward sets where each stub would rather run, drain, gate and source, as in spots.
# A diode's gate joins its drain bar in m2, so it needs no stub of its own.
proc fet {name device x y anchor row side nets toward} {
    global geo
    lassign $nets drain gate source
    lassign $toward to_drain to_gate to_source
    set bbox [mos $name $device $x $y $anchor [dims $name]]
    pin $source [spots $name 0 $to_source] [bar $name 0 $side] via2 $row
    set y_drain [bar $name 1 [expr {-$side}]]
    pin $drain [spots $name 1 $to_drain] $y_drain via2 $row
    set y_gate [gate_bar $name [expr {-$side}]]
    if {$gate eq $drain} {
        set x [lindex [dict get $geo($name) gates] 0]
        rect m2 [expr {$x - 40}] $y_drain [expr {$x + 40}] [expr {$y_gate - $side * 30}]
        via1 $x $y_gate
    } else {
        pin $gate [spots $name gate $to_gate] $y_gate stack $row
    }
    return $bbox
}

# nfets in a row from x, hanging from a p-tap strip whose top is at y, with a strip before,
# between and after them and one under the row, all tied to the vss rail
proc nfet_row {x y devices} {
    set strips {}
    set bottom $y
    foreach {name nets toward} $devices {
        lappend strips $x
        set x [expr {$x + 182}]
        lassign [fet $name sky130_fd_pr__nfet_01v8 $x [expr {$y - 182}] nw bottom -1 $nets $toward] x1 y1 x2 y2
        set bottom [expr {min($bottom, $y1)}]
        set x [expr {$x2 + 100}]
    }
    lappend strips $x
    set left [lindex $strips 0]
    set right [expr {$x + 82}]
    set low [expr {$bottom - 182}]
    tap p $left [expr {$y - 82}] $right $y
    foreach strip $strips { tap p $strip $low [expr {$strip + 82}] $y }
    strap p vss $left $right [expr {$low + 41}] bottom
    return [list $left $low $right $y]
}

# chopper set as a column of nfets from x, stacked from y up (1) or down (-1), each switch between
# its two dummies. Every source and drain bar runs on in m2, and every gate bar in m1, across a
# lane to the right of the column, where each pin may take any place, its own net's first.
proc chopper {switches x y direction row lane} {
    global geo xch2 xch3
    set devices {}
    foreach {name source gate drain} $switches {
        set dims [set ::[string range $name 0 3]]
        set dummy [set ::[string range $name 0 3]_dummy]
        set complement [expr {[string match *_b $gate] ? [string range $gate 0 end-2] : "${gate}_b"}]
        lappend devices ${name}_da $dummy [list $source $complement $source]
        lappend devices $name $dims [list $source $gate $drain]
        lappend devices ${name}_db $dummy [list $drain $complement $drain]
    }
    lassign $lane left right homes
    set places {}
    for {set place $left} {$place <= $right} {incr place 90} { lappend places $place }
    set bottom $y
    set top $y
    foreach {name dims nets} $devices {
        lassign $nets source gate drain
        set anchor [expr {$direction > 0 ? "sw" : "nw"}]
        lassign [mos $name sky130_fd_pr__nfet_01v8_lvt $x $y $anchor $dims] x1 y1 x2 y2
        set y [expr {$direction > 0 ? $y2 + 120 : $y1 - 120}]
        set bottom [expr {min($bottom, $y1)}]
        set top [expr {max($top, $y2)}]
        dict with geo($name) {}
        foreach net [list $source $drain] parity {0 1} side {-1 1} {
            set y_bar [bar $name $parity $side]
            rect m2 [lindex $strips 0] [expr {$y_bar - 40}] [expr {$right + 60}] [expr {$y_bar + 40}]
            pin $net [nearest $places [dict get $homes $net]] $y_bar via2 $row
        }
        set y_gate [gate_bar $name 1]
        set y_under [gate_bar $name -1]
        rect m1 [lindex $gates 0] [expr {$y_gate - 30}] [expr {$right + 80}] [expr {$y_gate + 30}]
        set join [expr {[lindex $strips end] + 130}]
        rect m1 [lindex $gates 0] [expr {$y_under - 30}] [expr {$join + 30}] [expr {$y_under + 30}]
        rect m1 [expr {$join - 30}] [expr {$y_under - 30}] [expr {$join + 30}] [expr {$y_gate + 30}]
        pin $gate [nearest $places [dict get $homes $gate]] $y_gate stack $row
    }
    return [list $x $bottom [expr {$right + 80}] $top]
}

# places sorted by their distance from home
proc nearest {places home} {
    set order [lmap place $places { list [expr {abs($place - $home)}] $place }]
    return [lmap item [lsort -integer -index 0 $order] { lindex $item 1 }]
}

# tap strip 0.41 um across
proc tap {kind x1 y1 x2 y2} {
    rect ${kind}sd $x1 $y1 $x2 $y2
    set cx1 [expr {$x1 + 24}]
    set cy1 [expr {$y1 + 24}]
    set cx2 [expr {$x2 - 24}]
    set cy2 [expr {$y2 - 24}]
    rect ${kind}sc $cx1 $cy1 $cx2 $cy2
    rect mcon $cx1 $cy1 $cx2 $cy2
    if {$x2 - $x1 > $y2 - $y1} {
        rect li [expr {$cx1 - 16}] $cy1 [expr {$cx2 + 16}] $cy2
        rect m1 [expr {$cx1 - 12}] [expr {$cy1 - 23}] [expr {$cx2 + 12}] [expr {$cy2 + 23}]
    } else {
        rect li $cx1 [expr {$cy1 - 16}] $cx2 [expr {$cy2 + 16}]
        rect m1 [expr {$cx1 - 23}] [expr {$cy1 - 12}] [expr {$cx2 + 23}] [expr {$cy2 + 12}]
    }
}

proc ring {kind x1 y1 x2 y2} {
    tap $kind $x1 $y1 $x2 [expr {$y1 + 82}]
    tap $kind $x1 [expr {$y2 - 82}] $x2 $y2
    tap $kind $x1 $y1 [expr {$x1 + 82}] $y2
    tap $kind [expr {$x2 - 82}] $y1 $x2 $y2
}

# horizontal tap strip with two stubs to its rail or track
proc strap {kind net x1 x2 y row} {
    tap $kind $x1 [expr {$y - 41}] $x2 [expr {$y + 41}]
    set places {}
    for {set x [expr {$x1 + 200}]} {$x < $x2 - 200} {incr x 200} { lappend places $x }
    pin $net $places $y stack $row
    pin $net [lreverse $places] $y stack $row
}

proc footprint {device dims {finger {}}} {
    global geo
    set bbox [mos probe $device 0 0 sw $dims $finger]
    select cell probe
    delete
    unset geo(probe)
    return [lrange $bbox 2 3]
}

# common-centroid pair: the upper row runs abba.., the lower row its complement, so each side
# has one unit in every column; a dummy finger ends each row, and a tap ring, a strip between
# the rows and, from four columns on, a strip down the middle keep every finger near a tap.
# The six stubs of a column run on the six strips of a five-finger unit, two of them on gate bars.
proc pair {tag x0 y0 dims sides} {
    set device sky130_fd_pr__pfet_01v8_lvt
    set count [llength [dict get [lindex $sides 0] names]]
    set nf [size $dims nf]
    set finger [expr {double([size $dims w]) / $nf}]
    set gap 100
    set dummy [dict replace $dims nf 1]
    lassign [footprint $device $dims $finger] unit_w unit_h
    set dummy_w [lindex [footprint $device $dummy $finger] 0]
    set middle [expr {$count >= 4 ? $count / 2 : -1}]

    # columns, a dummy at each end
    set x [expr {$x0 + 82 + $gap}]
    set xcols [list $x]
    set x [expr {$x + $dummy_w + $gap}]
    set split {}
    for {set c 0} {$c < $count} {incr c} {
        if {$c == $middle} {
            set split $x
            set x [expr {$x + 82 + $gap}]
        }
        lappend xcols $x
        set x [expr {$x + $unit_w + $gap}]
    }
    lappend xcols $x
    set x2 [expr {$x + $dummy_w + $gap + 82}]
    set last [expr {[llength $xcols] - 1}]
    set yrow1 [expr {$y0 + 82 + $gap}]
    set yrow2 [expr {$yrow1 + $unit_h + 2 * $gap + 82}]
    set y2 [expr {$yrow2 + $unit_h + $gap + 82}]

    # well, ring and strips
    ring n $x0 $y0 $x2 $y2
    tap n $x0 [expr {$yrow2 - $gap - 82}] $x2 [expr {$yrow2 - $gap}]
    if {$split ne {}} { tap n $split $y0 [expr {$split + 82}] $y2 }
    rect nwell [expr {$x0 - 40}] [expr {$y0 - 40}] [expr {$x2 + 40}] [expr {$y2 + 40}]

    # end dummies, tied to the ring
    foreach yr [list $yrow1 $yrow2] r {1 2} {
        foreach c [list 0 $last] xr [list [expr {$x0 + 40}] [expr {$x2 - 40}]] {
            set xc [expr {[lindex $xcols $c] + $dummy_w / 2}]
            mos ${tag}_d$r$c $device [lindex $xcols $c] $yr sw $dummy $finger
            set yc [comb ${tag}_d$r$c -1]
            rect m1 $xr $yc $xc [expr {$yc + 60}]
        }
    }

    # units
    set used {0 0}
    for {set c 0} {$c < $count} {incr c} {
        set upper [expr {($c % 4 == 0 || $c % 4 == 3) ? 0 : 1}]
        foreach r {0 1} yr [list $yrow2 $yrow1] toward {{-1 -0.2 1} {0.6 0.2 -0.6}} {
            set which [expr {$r == 0 ? $upper : 1 - $upper}]
            set s [lindex $sides $which]
            set name [lindex [dict get $s names] [lindex $used $which]]
            lset used $which [expr {[lindex $used $which] + 1}]
            mos $name $device [lindex $xcols [expr {$c + 1}]] $yr sw $dims
            lassign $toward to_drain to_gate to_source
            pin [dict get $s s] [spots $name 0 $to_source] [bar $name 0 1] via2 top
            pin [dict get $s d] [spots $name 1 $to_drain] [bar $name 1 -1] via2 top
            pin [dict get $s g] [spots $name gate $to_gate] [gate_bar $name -1] stack top
        }
    }

    return [list $x0 $y0 $x2 $y2]
}

# well bias between the pairs, from the left edge x of its own well at vdd and with its top at
# y: xmw1 and xmw2 are the two fingers of one cell about a shared source, and each finger's
# resistor stands under it. A drain, its resistor's upper head and its pair's ring are joined
# directly, so nw1 and nw2 need no track. Returns the right edge of the well.
proc well_bias {x y left_ring right_ring} {
    global geo xmw xrw vdd_wells rail_taps
    lassign [mos xmw sky130_fd_pr__pfet_01v8 [expr {$x + 222}] $y nw [dict replace $xmw nf 2] [size $xmw w]] x1 y1 x2 y2
    pin vdd [spots xmw 1 0] [bar xmw 1 1] via2 top
    pin ib [spots xmw gate 0] [gate_bar xmw -1] stack top
    lappend rail_taps [list [expr {$x + 40}] $y1] [list [expr {$x2 + 100}] $y1]
    lappend vdd_wells [list $x [expr {$x2 + 222}] [expr {$y1 - 36}]]
    dict with geo(xmw) {}
    set y_drain [expr {$cy - $half + 80}]

    # resistors 0.6 um under the cell, which keeps their poly clear of the gate heads
    foreach name {xrw1 xrw2} strip [list [lindex $strips 0] [lindex $strips end]] ring [list $left_ring $right_ring] \
        nets {{nw1 w1} {nw2 w2}} {
        lassign [place $name sky130_fd_pr__res_high_po_0p35 [expr {$strip - 35}] [expr {$y1 - 120}] nw \
            l [size $xrw l] nx 1 guard 0] r1 s1 r2 s2
        set head [expr {[um [size $xrw l]] / 2 + 200}]
        set cy_res [expr {($s1 + $s2) / 2}]
        set y_upper [expr {$cy_res + $head}]
        rect m1 [expr {$strip - 26}] [expr {$y_drain - 56}] [expr {$strip + 26}] [expr {$y_drain + 56}]
        via1 $strip $y_drain
        rect m2 [expr {$strip - 40}] [expr {$y_upper - 40}] [expr {$strip + 40}] [expr {$y_drain + 40}]
        via1 $strip $y_upper
        rect m1 [expr {min($strip, $ring) - 60}] [expr {$y_upper - 30}] [expr {max($strip, $ring) + 60}] [expr {$y_upper + 30}]
        set y_lower [expr {$cy_res - $head}]
        rect m1 [expr {$strip - 26}] [expr {$y_lower - 56}] [expr {$strip + 26}] [expr {$y_lower + 56}]
        pin [lindex $nets 1] [list $strip] $y_lower stack top
    }
    return [expr {$x2 + 222}]
}

# resistor units side by side in one generator cell, each with its {top bottom} nets;
# a narrow head takes two stubs side by side, a wide one has nine places across
proc resistors {name device x y anchor dims nets row} {
    set count [llength $nets]
    lassign [place $name $device $x $y $anchor l [size $dims l] nx $count guard 0] x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2}]
    set cy [expr {($y1 + $y2) / 2}]
    set pitch [expr {[um [size $dims w]] + 96}]
    set head [expr {[um [size $dims l]] / 2 + 200}]
    set half [expr {[um [size $dims w]] / 2 - 100}]
    set steps [expr {$half < 180 ? {-90 90} : [lmap k {-4 -3 -2 -1 0 1 2 3 4} { expr {$k * $half / 4} }]}]
    foreach ends $nets i [lsearch -all $nets *] {
        set xc [expr {$cx + round(($i - ($count - 1) / 2.0) * $pitch)}]
        set places [lmap step $steps { expr {$xc + $step} }]
        pin [lindex $ends 0] $places [expr {$cy + $head}] stack $row
        pin [lindex $ends 1] [lreverse $places] [expr {$cy - $head}] stack $row
    }
    return [list $x1 $y1 $x2 $y2]
}

# vertical tap strips {x y} that run from y up to the vdd rail, drawn once the rail is placed
set rail_taps {}

# n-well spans {x1 x2 y1} that run up to the vdd rail
set vdd_wells {}

cellname create pelreadout_preamp
load pelreadout_preamp

# the top row stands on the channel and the bottom row hangs under it; nothing under the pairs
# uses their nets, since their stubs fill the channel down to their tracks
set gap 200
set bottom_row_top 20000
set top_row_bottom [expr {$bottom_row_top + 1200 + 160 * [llength $tracks]}]

# input pair and feedback pair, each in a well of its own, with the wells' bias between them;
# n-wells of different nets stand 1.27 um apart
set sides [list [dict create names [instances xm1] d sum_p g inp s s1] [dict create names [instances xm2] d sum_n g inn s s2]]
lassign [pair in 240 $top_row_bottom $xm1 $sides] x1 y1 x2 y2
set x [expr {$x2 + 40 + 254}]
set bias_w [lindex [footprint sky130_fd_pr__pfet_01v8 [dict replace $xmw nf 2] [size $xmw w]] 0]
set fb_left [expr {$x + 444 + $bias_w + 254 + 40}]
well_bias $x $y2 [expr {$x2 - 41}] [expr {$fb_left + 41}]
set sides [list [dict create names [instances xm3] d sum_n g fbo_gate s s3] [dict create names [instances xm4] d sum_p g fbr_gate s s4]]
lassign [pair fb $fb_left $top_row_bottom $xm3 $sides] x1 y1 x2 y2

# ch2 in the room, on a p-tap strip beside the pair's well and a strap under it
set tap_x [expr {$x2 + 190}]
set column_x [expr {$tap_x + 182}]
set lane_left [expr {$column_x + 442 + 150}]
set homes [dict create]
foreach net {fbo fbo_gate ph1 ph1_b ph2 ph2_b fbr_gate fbr} i {0 1 2 3 4 5 6 7} {
    dict set homes $net [expr {$lane_left + 180 * $i}]
}
lassign [chopper $ch2_switches $column_x [expr {$top_row_bottom + 400}] 1 top \
    [list $lane_left [expr {$lane_left + 180 * 7}] $homes]] c1 c2 c3 c4
tap p $tap_x [expr {$top_row_bottom + 100}] [expr {$tap_x + 82}] $c4
strap p vss $tap_x [expr {$column_x + 442}] [expr {$top_row_bottom + 141}] top

# the chopper room beside the feedback gates, then the tails in three rows of two in a well at
# vdd, with taps round and between them; the stubs of a column keep their places in every row,
# so vdd and ib stubs are shared. Xmpn stands beside them in the same well, since its 48 um
# finger is taller than a row of the bias well.
check_order $tail_order [once [concat [instances xmt1] [instances xmt2] [instances xmt3] [instances xmt4]]]
set tail_w 0
set tail_h 0
foreach name [concat {*}$tail_order] {
    lassign [footprint sky130_fd_pr__pfet_01v8 [dims $name]] w h
    set tail_w [expr {max($tail_w, $w)}]
    set tail_h [expr {max($tail_h, $h)}]
}
set x [expr {$x2 + 400 + [um $chopper_room]}]
set columns [list [expr {$x + 182}] [expr {$x + 182 + $tail_w + 282}]]
set tails_right [expr {[lindex $columns 1] + $tail_w + 100}]
lassign [fet xmpn sky130_fd_pr__pfet_01v8 [expr {$tails_right + 182}] $top_row_bottom sw top 1 {vbn ib vdd} {-1 0 1}] x1 y1 x2 y2
set well_right [expr {$x2 + 100}]
foreach strip [list $x [expr {[lindex $columns 1] - 182}] $tails_right $well_right] {
    lappend rail_taps [list $strip [expr {$top_row_bottom - 211}]]
}
tap n $x [expr {$top_row_bottom - 211}] [expr {$well_right + 82}] [expr {$top_row_bottom - 129}]
set y $top_row_bottom
foreach row [lreverse $tail_order] drain_toward {0.333 -0.333 -0.833} {
    foreach name $row xc $columns {
        fet $name sky130_fd_pr__pfet_01v8 $xc $y sw top 1 [list s[string index $name 3] ib vdd] \
            [list $drain_toward 0 0.833]
    }
    set y [expr {$y + $tail_h + 100}]
    tap n $x $y [expr {$tails_right + 82}] [expr {$y + 82}]
    set y [expr {$y + 182}]
}
lappend vdd_wells [list [expr {$x - 40}] [expr {$well_right + 122}] [expr {$top_row_bottom - 340}]]

# output dividers, interleaved so that both ratios see one gradient; the upper units are longer,
# so each run of equal units is a cell of its own, centred on the others and at their pitch
set x [expr {$well_right + 122 + 400}]
set dividers_left $x
set dividers_top $top_row_bottom
check_order $rd_order {o1 1 r1 1 o2 1 r2 1}
set runs {}
foreach unit $rd_order {
    set dims [expr {$unit in {o1 r1} ? $xrd_upper : $xrd}]
    set ends [dict get {d {vss vss} o1 {sense fbo} r1 {vref fbr} o2 {fbo vss} r2 {fbr vss}} $unit]
    if {[llength $runs] > 0 && [lindex $runs end 0] eq $dims} {
        lset runs end 1 [concat [lindex $runs end 1] [list $ends]]
    } else {
        lappend runs [list $dims [list $ends]]
    }
}
foreach run $runs i [lsearch -all $runs *] {
    lassign $run dims nets
    set y [expr {$top_row_bottom - ([um [size $dims l]] - [um [size $xrd l]]) / 2}]
    lassign [resistors xrd$i sky130_fd_pr__res_high_po_5p73 $x $y sw $dims $nets top] x1 y1 x2 y2
    set x [expr {$x2 + 96}]
    set dividers_top [expr {max($dividers_top, $y2)}]
}
set right_edge [expr {$x2 + 400}]

# bias, mirror and output devices in a well at vdd over the dividers
set x $dividers_left
set y [expr {$dividers_top + 600}]
set well_left [expr {$x - 40}]
set well_top $y
lappend rail_taps [list $x [expr {$y - 211}]]
set x [expr {$x + 182}]
foreach {name device nets toward} {
    xmpb sky130_fd_pr__pfet_01v8 {ib ib vdd} {-1 0 1}
    xmpc sky130_fd_pr__pfet_01v8 {vcas ib vdd} {-1 0 1}
    xmld sky130_fd_pr__pfet_01v8_lvt {d d yd} {1 0 -0.5}
    xmlh sky130_fd_pr__pfet_01v8_lvt {h d yh} {1 -0.2 -0.6}
    xm6 sky130_fd_pr__pfet_01v8_lvt {out h vdd} {0.5 -0.5 1}
} {
    lassign [fet $name $device $x $y sw top 1 $nets $toward] x1 y1 x2 y2
    set x [expr {$x2 + $gap}]
    set well_top [expr {max($well_top, $y2)}]
}
set x [expr {$x - $gap + 100}]
lappend rail_taps [list $x [expr {$y - 211}]]
tap n [expr {$well_left + 40}] [expr {$y - 211}] [expr {$x + 82}] [expr {$y - 129}]
tap n [expr {$well_left + 40}] [expr {$well_top + 100}] [expr {$x + 82}] [expr {$well_top + 182}]
lappend vdd_wells [list $well_left [expr {$x + 122}] [expr {$y - 340}]]

# mirror degeneration beside the well
lassign [resistors xrl sky130_fd_pr__res_high_po_1p41 [expr {$x + 122 + 400}] $y sw $xrl {{vdd yd} {vdd yh}} top] x1 y1 x2 y2
set right_edge [expr {max($right_edge, $x2 + 400)}]

# sink resistors, the output sink's resistor, a bias resistor and the zero-nulling resistor, over
# the compensation capacitor
set x 240
set lowest $bottom_row_top
check_order $rs_order [list p [expr {[size $xrs count] / 2}] n [expr {[size $xrs count] / 2}]]
set nets [lmap unit $rs_order { dict get {d {vss vss} p {rsp vss} n {rsn vss}} $unit }]
foreach name {xrs xr7 xrcb xrz} device {5p73 5p73 1p41 1p41} nets [list $nets {{r7 vss}} {{ycas vss}} {{h cz}}] {
    lassign [resistors $name sky130_fd_pr__res_high_po_$device $x $bottom_row_top nw [set $name] $nets inner] x1 y1 x2 y2
    set x [expr {$x2 + 400}]
    set lowest [expr {min($lowest, $y1)}]
}

# compensation capacitor as four units, since the generator stops at 30 um a side; the top
# plates are joined in m4 above, the bottom plates below and brought up its right side, with
# the vias to m3 well clear of the MiM edge
set unit_w [expr {[size $xcc w] / 2.0}]
set unit_l [expr {[size $xcc l] / 2.0}]
lassign [place xcc sky130_fd_pr__cap_mim_m3_1 240 [expr {$lowest - 1000}] nw \
    w $unit_w l $unit_l nx 2 ny 2] x1 y1 x2 y2
set ccx [expr {($x1 + $x2) / 2}]
set ccy [expr {($y1 + $y2) / 2}]
set pitch [um [expr {$unit_w + 3.06}]]
set span [um [expr {$unit_l + 1.6}]]
set plate [expr {$ccx - ($pitch + [um 1.46]) / 2}]
set plates [list $plate [expr {$plate + $pitch}]]
set bottoms [lmap xp $plates { expr {$xp + [um [expr {$unit_w / 2 + 1.4}]]} }]
set top_bar [expr {$ccy + $span + 80}]
set bottom_bar [expr {$ccy - $span - 80}]
foreach xp $plates {
    rect m4 [expr {$xp - 52}] [expr {$ccy + $span}] [expr {$xp + 52}] [expr {$top_bar + 320}]
}
foreach xb $bottoms {
    rect m4 [expr {$xb - 52}] [expr {$ccy - $span}] [expr {$xb + 52}] [expr {$bottom_bar - 100}]
}
set out_x [expr {max($x2 + 350, $x - 200)}]
rect m4 [expr {[lindex $plates 0] - 52}] $top_bar [expr {[lindex $plates end] + 52}] [expr {$top_bar + 320}]
rect m4 [expr {[lindex $bottoms 0] - 52}] [expr {$bottom_bar - 100}] [expr {$out_x + 50}] $bottom_bar
rect m4 [expr {$out_x - 50}] [expr {$bottom_bar - 100}] [expr {$out_x + 50}] [expr {$top_bar + 320}]
set xv [expr {([lindex $plates 0] + [lindex $plates end]) / 2}]
pin cz [list $xv [expr {$xv - 400}] [expr {$xv + 400}] [lindex $plates 0] [lindex $plates end]] [expr {$top_bar + 240}] m4 inner
pin out [list $out_x] [expr {$top_bar + 240}] m4 inner
set blocked [list out [expr {$x1 - 100}] [expr {$bottom_bar - 100}] [expr {$out_x + 50}] $y2 \
    cz [expr {[lindex $plates 0] - 52}] $y2 [expr {[lindex $plates end] + 52}] [expr {$top_bar + 320}] \
    out [expr {$out_x - 50}] $y2 [expr {$out_x + 50}] [expr {$top_bar + 320}]]

# output sink and bias sinks, and two bias resistors standing beside them
set x [expr {max($x, $out_x + 450)}]
lassign [nfet_row $x [expr {$bottom_row_top - 400}] {
    xm7 {out vbn r7} {-0.6 0.3 0}
    xmnb {vbn vbn rnb} {-1 0 1}
    xmcb {vcas vcas ycas} {-1 0 1}
}] x1 y1 x2 y2
foreach name {xrca xrnb} nets {{vref ycas} {rnb vss}} {
    lassign [resistors $name sky130_fd_pr__res_high_po_1p41 [expr {$x2 + 400}] $bottom_row_top nw [set $name] [list $nets] inner] x1 y1 x2 y2
}

# r1 and r2 interdigitated from one unit
if {[dict remove $xr1 count] ne [dict remove $xr2 count]} { error "r1 and r2 must share one unit" }
set half1 [expr {[size $xr1 count] / 2}]
set half2 [expr {[size $xr2 count] / 2}]
check_order $r12_order [list p $half1 q $half1 s $half2 t $half2]
set nets [lmap unit $r12_order { dict get {d {vss vss} p {s1 w1} q {w1 s2} s {s3 w2} t {w2 s4}} $unit }]
lassign [resistors xr12 sky130_fd_pr__res_high_po_5p73 [expr {$x2 + 400}] $bottom_row_top nw $xr1 $nets inner] x1 y1 x2 y2
set r12_right $x2

# summing-node sinks in one interleaved row under them
check_order $sink_order [once [concat [instances xmsp] [instances xmsn]]]
set devices {}
foreach name $sink_order {
    set side [string index $name 3]
    lappend devices $name [list sum_$side vbn rs$side] {-0.6 0.3 0}
}
set y [expr {$y1 - 400}]
lassign [nfet_row $x1 $y $devices] x1 y1 x2 y2

# the room beside the summing nodes, the fold cascodes, then ch3 with its lane clear of r12
lassign [nfet_row [expr {$x2 + 400 + [um $chopper_room]}] $y {
    xmcp {h vcas cas_p} {-1 0.5 0}
    xmcn {d vcas cas_n} {-1 0.5 0}
}] x1 y1 x2 y2
set column_x [expr {$x2 + 100}]
set lane_left [expr {max($column_x + 826 + 150, $r12_right + 180)}]
set homes [dict create]
foreach net {sum_p cas_p ph1 ph1_b ph2 ph2_b cas_n sum_n} i {0 1 2 3 4 5 6 7} {
    dict set homes $net [expr {$lane_left + 180 * $i}]
}
lassign [chopper $ch3_switches $column_x [expr {$y - 182}] -1 bottom \
    [list $lane_left [expr {$lane_left + 180 * 7}] $homes]] c1 c2 x2 c4
set right_edge [expr {max($right_edge, $x2 + 600, $r12_right + 400)}]

# rails over their tap strips, and the vdd wells up to theirs
select top cell
lassign [box values] left lowest right highest
select clear
set vss_rail [expr {$lowest - 600}]
set vdd_rail [expr {$highest + 400}]
rect m2 0 $vss_rail $right_edge [expr {$vss_rail + 200}]
rect m2 0 $vdd_rail $right_edge [expr {$vdd_rail + 200}]
tap p 40 [expr {$vss_rail + 59}] [expr {$right_edge - 40}] [expr {$vss_rail + 141}]
rect via1 100 [expr {$vss_rail + 74}] [expr {$right_edge - 100}] [expr {$vss_rail + 126}]
foreach well $vdd_wells {
    lassign $well x1 x2 y1
    rect nwell $x1 $y1 $x2 [expr {$vdd_rail + 181}]
    tap n [expr {$x1 + 40}] [expr {$vdd_rail + 59}] [expr {$x2 - 40}] [expr {$vdd_rail + 141}]
    rect via1 [expr {$x1 + 100}] [expr {$vdd_rail + 74}] [expr {$x2 - 100}] [expr {$vdd_rail + 126}]
}
foreach strip $rail_taps {
    lassign $strip x y
    tap n $x $y [expr {$x + 82}] [expr {$vdd_rail + 141}]
}

# tracks, a net's first serving the top row and its last the others; the vss tracks meet their
# rail past the right end
set track_y [dict create]
foreach net $tracks i [lsearch -all $tracks *] {
    dict lappend track_y $net [expr {$top_row_bottom - 640 - 160 * $i}]
}
set link [expr {$right_edge - 300}]

# a stub stays 0.3 um from any other net's on its layer, and an m4 stub off the capacitor's
# plates; one net's stubs may only lie on one line
proc clear {layer net x low high} {
    global stubs blocked
    foreach stub $stubs($layer) {
        lassign $stub other xo lo hi
        set apart [expr {abs($x - $xo)}]
        if {$apart >= 180 || $low >= $hi + 60 || $lo >= $high + 60} continue
        if {$other ne $net || $apart > 0} { return 0 }
    }
    if {$layer eq "m4"} {
        foreach {other x1 y1 x2 y2} $blocked {
            if {$other ne $net && $x > $x1 - 180 && $x < $x2 + 180 && $low < $y2 && $high > $y1} { return 0 }
        }
    }
    return 1
}

# places every pin in the order given, each on the first of its places that is clear, and
# returns the choices and the pins that found none
proc route {order} {
    global stubs track_y vdd_rail vss_rail link
    set stubs(m3) {}
    set stubs(m4) {}
    foreach y [concat [expr {$vss_rail + 100}] [dict get $track_y vss]] {
        lappend stubs(m3) [list vss $link [expr {$y - 60}] [expr {$y + 60}]]
    }
    lappend stubs(m4) [list vss $link [expr {$vss_rail + 40}] [expr {[lindex [dict get $track_y vss] 0] + 60}]]
    set choices {}
    set failed {}
    foreach p $order {
        lassign $p net places y kind row
        if {$net eq "vdd" && $row eq "top"} {
            set target [expr {$vdd_rail + 100}]
        } elseif {$net eq "vss" && $row eq "bottom"} {
            set target [expr {$vss_rail + 100}]
        } elseif {$row eq "top"} {
            set target [lindex [dict get $track_y $net] 0]
        } else {
            set target [lindex [dict get $track_y $net] end]
        }
        set low [expr {min($y, $target) - 60}]
        set high [expr {max($y, $target) + 60}]
        set layer [expr {$row eq "top" ? "m3" : "m4"}]
        set x {}
        foreach place $places {
            if {![clear $layer $net $place $low $high]} continue
            if {$layer eq "m4" && ![clear m3 $net $place [expr {$target - 60}] [expr {$target + 60}]]} continue
            set x $place
            break
        }
        if {$x eq {}} {
            lappend failed $p
            set x [lindex $places 0]
        }
        lappend stubs($layer) [list $net $x $low $high]
        if {$layer eq "m4"} { lappend stubs(m3) [list $net $x [expr {$target - 60}] [expr {$target + 60}]] }
        lappend choices [list $p $x $target $layer]
    }
    return [list $choices $failed]
}

# stubs, the top row's first and each row's pins with the fewest places first; a pin that
# found no place goes to the front for another pass, since a top row stub can block a landing
set order [concat [lsort -integer -index 5 [lsearch -all -inline -index 4 $pins top]] \
    [lsort -integer -index 5 [lsearch -all -inline -not -index 4 $pins top]]]
for {set pass 0} {$pass < 10} {incr pass} {
    lassign [route $order] choices failed
    if {$failed eq {}} break
    foreach p $failed {
        set order [concat [list $p] [lsearch -all -inline -not -exact $order $p]]
    }
}
foreach p $failed { puts "no clear stub for [lindex $p 0] from [lindex $p 1] at [lindex $p 2]" }
set clashes [llength $failed]

# the vss link from the rail to both vss tracks
set top_vss [lindex [dict get $track_y vss] 0]
rect m4 [expr {$link - 60}] [expr {$vss_rail + 40}] [expr {$link + 60}] [expr {$top_vss + 60}]
foreach y [concat [expr {$vss_rail + 100}] [dict get $track_y vss]] {
    rect m3 [expr {$link - 60}] [expr {$y - 60}] [expr {$link + 60}] [expr {$y + 60}]
    via3 $link $y
    via2 $link $y
    dict lappend track_x $y $link
}

# the chosen stubs, an m4 one with via3 at both ends
foreach choice $choices {
    lassign $choice p x target layer
    lassign $p net places y kind row
    set low [expr {min($y, $target) - 60}]
    set high [expr {max($y, $target) + 60}]
    if {$layer eq "m3"} {
        $kind $x $y
        rect m3 [expr {$x - 60}] $low [expr {$x + 60}] $high
    } else {
        if {$kind ne "m4"} {
            $kind $x $y
            rect m3 [expr {$x - 60}] [expr {$y - 60}] [expr {$x + 60}] [expr {$y + 60}]
            via3 $x $y
        }
        rect m4 [expr {$x - 60}] $low [expr {$x + 60}] $high
        rect m3 [expr {$x - 60}] [expr {$target - 60}] [expr {$x + 60}] [expr {$target + 60}]
        via3 $x $target
    }
    via2 $x $target
    dict lappend track_x $target $x
}
dict for {y xs} $track_x {
    if {$y > $vdd_rail - 500 || $y < $vss_rail + 500} continue
    set xs [lsort -integer $xs]
    rect m2 [expr {[lindex $xs 0] - 200}] [expr {$y - 40}] [expr {[lindex $xs end] + 200}] [expr {$y + 40}]
}

# port labels on m2
foreach net $ports {
    switch $net {
        vdd { set x 400; set y [expr {$vdd_rail + 100}] }
        vss { set x 400; set y [expr {$vss_rail + 100}] }
        default {
            set y [lindex [dict get $track_y $net] 0]
            set x [expr {[lindex [lsort -integer [dict get $track_x $y]] 0] - 100}]
        }
    }
    box values [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
    label $net c m2
    port make
}

select top cell
lassign [box values] x1 y1 x2 y2
puts [format "outline: %.2f by %.2f um" [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
drc check
drc catchup
set errors [drc list count total]
puts "drc errors: $errors"
if {$errors > 0} { puts [drc listall why] }

file mkdir build/layout
gds write build/layout/pelreadout_preamp.gds
if {$clashes > 0 || $errors > 0} { exit 1 }
quit -noprompt
