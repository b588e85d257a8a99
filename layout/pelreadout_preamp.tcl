# device sizes as in cells/pelreadout_preamp.spice, w the total width in um
set xmpb {w 12 l 2 nf 2}
set xmpn {w 24 l 2 nf 4}
set xmnb {w 37.5 l 1.5 nf 5}
set xmpc {w 12 l 2 nf 2}
set xmcb {w 17.8 l 2 nf 2}
set xmt1 {w 162 l 2 nf 27 count 2}
set xmt2 {w 162 l 2 nf 27 count 2}
set xmt3 {w 162 l 2 nf 27}
set xmt4 {w 162 l 2 nf 27}
set xm1 {w 200 l 1 nf 10 count 4}
set xm2 {w 200 l 1 nf 10 count 4}
set xm3 {w 200 l 1 nf 10 count 2}
set xm4 {w 200 l 1 nf 10 count 2}
set xmsp {w 500 l 1.5 nf 50 count 2}
set xmsn {w 500 l 1.5 nf 50 count 2}
set xmcp {w 80 l 2 nf 8}
set xmcn {w 80 l 2 nf 8}
set xmld {w 96 l 1 nf 12}
set xmlh {w 96 l 1 nf 12}
set xm6 {w 144 l 1 nf 18}
set xm7 {w 250 l 1.5 nf 25}
set xr1 {w 5.73 l 8 count 8}
set xr2 {w 5.73 l 8 count 4}
set xrs {w 5.73 l 8.9 count 4}
set xrd {w 5.73 l 42}
set xr7 {w 5.73 l 19.2}
set xrnb {w 1.41 l 27}
set xrca {w 1.41 l 65}
set xrcb {w 1.41 l 19.2}
set xrl {w 1.41 l 8.3}
set xrz {w 1.41 l 5}
set xcc {w 45 l 45}

# unit orders, with d for a dummy, p and q for the halves of r1, s and t for those of r2
set r12_order {d p q s q p t t p q s q p d}
set rs_order {d p n n p d}
set rd_order {d o1 r1 o2 r2 d}
set tail_order {xmt1a xmt2a xmt3 xmt4 xmt2b xmt1b}
set sink_order {{xmspa xmsna} {xmsnb xmspb}}

# channel tracks, top to bottom
set tracks {ib inp inn sense fbo fbr vss yd yh cz d h out vref vbn vcas sum_p sum_n
    s1 s2 s3 s4 w1 w2 rnb ycas r7 rsp rsn}

set ports {vdd vss inp inn vref out ib sum_p sum_n sense}

# coordinates are in internal units of 5 nm
units internal
snap internal
proc um {x} { return [expr {round($x * 200)}] }
proc size {dims key} { return [dict get $dims $key] }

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
    set pitch [um [expr {$l + 0.29}]]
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

# gate midpoints of a device, nearest the k-th first
proc taps {name k} {
    global geo
    return [around [dict get $geo($name) gates] $k]
}

proc around {places k} {
    set order [lmap place $places i [lsearch -all $places *] { list [expr {abs($i - $k)}] $place }]
    return [lmap item [lsort -integer -index 0 $order] { lindex $item 1 }]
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

# a pin is a via2 on an m2 bar, a stacked via on m1 or a via3 on m4, from which an m3 stub runs
# to its track or rail; it lists the places its stub may take, and the stubs are laid at the end
set pins {}
proc pin {net places y kind row} {
    global pins
    lappend pins [list $net $places $y $kind $row [llength $places]]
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

proc footprint {device dims finger} {
    global geo
    set bbox [mos probe $device 0 0 sw $dims $finger]
    select cell probe
    delete
    unset geo(probe)
    return [lrange $bbox 2 3]
}

# common-centroid pair: the upper row runs abba.., the lower row its complement, so each side
# has one unit in every column; dummies all round, a tap ring and a strip between the rows
proc pair {tag x0 y0 dims sides well} {
    set device sky130_fd_pr__pfet_01v8_lvt
    set count [llength [dict get [lindex $sides 0] names]]
    set nf [size $dims nf]
    set finger [expr {double([size $dims w]) / $nf}]
    set gap 100

    lassign [footprint $device $dims $finger] unit_w unit_h
    set side_w [lindex [footprint $device [dict replace $dims nf 2] $finger] 0]
    set dummy_h [lindex [footprint $device $dims 2] 1]

    # columns and rows
    set xcols [list [expr {$x0 + 82 + $gap}]]
    set x [expr {[lindex $xcols 0] + $side_w + $gap}]
    for {set c 0} {$c < $count} {incr c} {
        lappend xcols $x
        set x [expr {$x + $unit_w + $gap}]
    }
    lappend xcols $x
    set x2 [expr {$x + $side_w + $gap + 82}]
    set last [expr {[llength $xcols] - 1}]
    set yrow0 [expr {$y0 + 82 + $gap}]
    set yrow1 [expr {$yrow0 + $dummy_h + 2 * $gap}]
    set yrow2 [expr {$yrow1 + $unit_h + 500}]
    set yrow3 [expr {$yrow2 + $unit_h + 2 * $gap}]
    set y2 [expr {$yrow3 + $dummy_h + $gap + 82}]

    # well, ring and middle strip
    ring n $x0 $y0 $x2 $y2
    tap n $x0 [expr {$yrow2 - 291}] $x2 [expr {$yrow2 - 209}]
    rect nwell [expr {$x0 - 40}] [expr {$y0 - 40}] [expr {$x2 + 40}] [expr {$y2 + 40}]

    # dummy rows
    foreach c [lsearch -all $xcols *] xc $xcols {
        set d [dict replace $dims nf [expr {($c == 0 || $c == $last) ? 2 : $nf}]]
        mos ${tag}_db$c $device $xc $yrow0 sw $d 2
        rect m1 [expr {$xc + 40}] [expr {$y0 + 40}] [expr {$xc + 200}] [comb ${tag}_db$c -1]
        mos ${tag}_dt$c $device $xc $yrow3 sw $d 2
        rect m1 [expr {$xc + 40}] [expr {$y2 - 40}] [expr {$xc + 200}] [comb ${tag}_dt$c 1]
    }

    # dummy columns
    foreach yr [list $yrow1 $yrow2] r {1 2} {
        foreach c [list 0 $last] xr [list [expr {$x0 + 40}] [expr {$x2 - 40}]] {
            set xc [expr {[lindex $xcols $c] + $side_w / 2}]
            mos ${tag}_dc$r$c $device [lindex $xcols $c] $yr sw [dict replace $dims nf 2] $finger
            set yc [comb ${tag}_dc$r$c -1]
            rect m1 $xr $yc $xc [expr {$yc + 60}]
        }
    }

    # units
    set used {0 0}
    for {set c 0} {$c < $count} {incr c} {
        set upper [expr {($c % 4 == 0 || $c % 4 == 3) ? 0 : 1}]
        foreach r {0 1} yr [list $yrow2 $yrow1] {
            set which [expr {$r == 0 ? $upper : 1 - $upper}]
            set s [lindex $sides $which]
            set name [lindex [dict get $s names] [lindex $used $which]]
            lset used $which [expr {[lindex $used $which] + 1}]
            mos $name $device [lindex $xcols [expr {$c + 1}]] $yr sw $dims
            set k [expr {$nf / 2 - 3 + 3 * $r}]
            pin [dict get $s s] [taps $name $k] [bar $name 0 1] via2 top
            pin [dict get $s d] [taps $name [expr {$k + 1}]] [bar $name 1 -1] via2 top
            pin [dict get $s g] [taps $name [expr {$k + 2}]] [gate_bar $name -1] stack top
        }
    }

    # well ties under the dummy columns
    foreach c [list 0 $last] {
        set xc [expr {[lindex $xcols $c] + $side_w / 2}]
        pin $well [list $xc [expr {$xc - 180}] [expr {$xc + 180}]] [expr {$y0 + 41}] stack top
    }
    return [list $x0 $y0 $x2 $y2]
}

# resistor units side by side in one generator cell, each with its {top bottom} nets;
# a narrow head takes two stubs side by side, a wide one has five places across
proc resistors {name device x y anchor dims nets row} {
    set count [llength $nets]
    lassign [place $name $device $x $y $anchor l [size $dims l] nx $count guard 0] x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2}]
    set cy [expr {($y1 + $y2) / 2}]
    set pitch [expr {[um [size $dims w]] + 96}]
    set head [expr {[um [size $dims l]] / 2 + 200}]
    set half [expr {[um [size $dims w]] / 2 - 100}]
    set steps [expr {$half < 180 ? {-90 90} : [lmap k {-2 -1 0 1 2} { expr {$k * $half / 2} }]}]
    foreach ends $nets i [lsearch -all $nets *] {
        set xc [expr {$cx + round(($i - ($count - 1) / 2.0) * $pitch)}]
        set places [lmap step $steps { expr {$xc + $step} }]
        pin [lindex $ends 0] $places [expr {$cy + $head}] stack $row
        pin [lindex $ends 1] [lreverse $places] [expr {$cy - $head}] stack $row
    }
    return [list $x1 $y1 $x2 $y2]
}

# narrow resistor turned on its side
proc flat {name dims x y nets} {
    lassign [place $name sky130_fd_pr__res_high_po_1p41 $x $y nw l [size $dims l] guard 0 turn 90] x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2}]
    set head [expr {[um [size $dims l]] / 2 + 200}]
    foreach net $nets side {-1 1} {
        set xh [expr {$cx + $side * $head}]
        pin $net [list $xh [expr {$xh - 150}] [expr {$xh + 150}]] [expr {($y1 + $y2) / 2}] stack bottom
    }
    return [list $x1 $y1 $x2 $y2]
}

proc transistors {row device y anchor side list} {
    global x gap
    foreach {name nets} $list {
        lassign $nets drain gate source kd kg ks
        set dims [uplevel #0 set [expr {[info exists ::$name] ? $name : [string range $name 0 end-1]}]]
        lassign [mos $name $device $x $y $anchor $dims] x1 y1 x2 y2
        pin $source [taps $name $ks] [bar $name 0 $side] via2 $row
        pin $drain [taps $name $kd] [bar $name 1 [expr {-$side}]] via2 $row
        pin $gate [taps $name $kg] [gate_bar $name [expr {-$side}]] stack $row
        set x [expr {$x2 + $gap}]
    }
}

cellname create pelreadout_preamp
load pelreadout_preamp

# the top row stands on the channel and the bottom row hangs under it
set gap 200
set bottom_row_top 6800
set top_row_bottom [expr {$bottom_row_top + 1200 + 160 * [llength $tracks]}]
set vdd_wells {}

# bias and tails, one well at vdd
set x 240
set well_left [expr {$x - 40}]
transistors top sky130_fd_pr__pfet_01v8 $top_row_bottom sw 1 \
    {xmpb {ib ib vdd 0 0 1} xmpn {vbn ib vdd 1 2 3} xmpc {vcas ib vdd 0 1 1}}
check_order $tail_order [once [concat [instances xmt1] [instances xmt2] [instances xmt3] [instances xmt4]]]
foreach name $tail_order {
    transistors top sky130_fd_pr__pfet_01v8 $top_row_bottom sw 1 [list $name [list s[string index $name 3] ib vdd 1 2 3]]
    set tails_top [lindex [dict get $geo($name) bbox] 3]
}
lappend vdd_wells [list $well_left [expr {$x - $gap + 40}]]

# input pair and feedback pair
set sides [list [dict create names [instances xm1] d sum_p g inp s s1] [dict create names [instances xm2] d sum_n g inn s s2]]
lassign [pair in [expr {$x - $gap + 520}] $top_row_bottom $xm1 $sides w1] x1 y1 x2 y2
set top_height [expr {$y2 - $y1}]
set sides [list [dict create names [instances xm3] d sum_n g fbo s s3] [dict create names [instances xm4] d sum_p g fbr s s4]]
lassign [pair fb [expr {$x2 + 480}] $top_row_bottom $xm3 $sides w2] x1 y1 x2 y2

# mirror degeneration, then the mirror and output device in a well at vdd
set x [expr {$x2 + 480}]
foreach name {xrld xrlh} net {yd yh} {
    lassign [resistors $name sky130_fd_pr__res_high_po_1p41 $x $top_row_bottom sw $xrl [list [list vdd $net]] top] x1 y1 x2 y2
    set x [expr {$x2 + 400}]
}
set x [expr {$x + 80}]
set well_left [expr {$x - 40}]
transistors top sky130_fd_pr__pfet_01v8_lvt $top_row_bottom sw 1 \
    {xmld {d d yd 2 4 6} xmlh {h d yh 2 4 6} xm6 {out h vdd 3 5 7}}
lappend vdd_wells [list $well_left [expr {$x - $gap + 40}]]

# output dividers, interleaved so that both ratios see one gradient
check_order $rd_order {o1 1 r1 1 o2 1 r2 1}
set nets [lmap unit $rd_order { dict get {d {vss vss} o1 {sense fbo} r1 {vref fbr} o2 {fbo vss} r2 {fbr vss}} $unit }]
lassign [resistors xrd sky130_fd_pr__res_high_po_5p73 [expr {$x - $gap + 480}] $top_row_bottom sw $xrd $nets top] x1 y1 x2 y2

# zero-nulling resistor
lassign [resistors xrz sky130_fd_pr__res_high_po_1p41 [expr {$x2 + 400}] $top_row_bottom sw $xrz {{h cz}} top] x1 y1 x2 y2

# compensation capacitor as four units, since the generator stops at 30 um a side; the top
# plates are joined in m4 above, the bottom plates below, with the vias to m3 well clear of
# the MiM edge
set unit_w [expr {[size $xcc w] / 2.0}]
set unit_l [expr {[size $xcc l] / 2.0}]
lassign [place xcc sky130_fd_pr__cap_mim_m3_1 [expr {$x2 + 1000}] [expr {$top_row_bottom + 600}] sw \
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
    rect m4 [expr {$xp - 52}] [expr {$ccy + $span}] [expr {$xp + 52}] [expr {$top_bar + 100}]
}
foreach xb $bottoms {
    rect m4 [expr {$xb - 52}] [expr {$ccy - $span}] [expr {$xb + 52}] [expr {$bottom_bar - 320}]
}
set cz_x [expr {$x1 - 350}]
rect m4 [expr {$cz_x - 50}] $top_bar [lindex $plates end] [expr {$top_bar + 100}]
rect m4 [expr {$cz_x - 50}] [expr {$bottom_bar - 320}] [expr {$cz_x + 50}] [expr {$top_bar + 100}]
rect m4 [expr {[lindex $bottoms 0] - 52}] [expr {$bottom_bar - 320}] [expr {[lindex $bottoms end] + 52}] $bottom_bar
pin cz [list $cz_x] [expr {$bottom_bar - 240}] via3 top
set xv [expr {([lindex $bottoms 0] + [lindex $bottoms end]) / 2}]
pin out [list $xv [expr {$xv - 400}] [expr {$xv + 400}]] [expr {$bottom_bar - 240}] via3 top
set right_edge [expr {$x2 + 400}]

# sink resistors and the output sink's resistor
set x 240
check_order $rs_order [list p [expr {[size $xrs count] / 2}] n [expr {[size $xrs count] / 2}]]
set nets [lmap unit $rs_order { dict get {d {vss vss} p {rsp vss} n {rsn vss}} $unit }]
lassign [resistors xrs sky130_fd_pr__res_high_po_5p73 $x $bottom_row_top nw $xrs $nets bottom] x1 y1 x2 y2
lassign [resistors xr7 sky130_fd_pr__res_high_po_5p73 [expr {$x2 + 400}] $bottom_row_top nw $xr7 {{r7 vss}} bottom] x1 y1 x2 y2

# output sink, bias sinks and cascodes
set x [expr {$x2 + 400}]
transistors bottom sky130_fd_pr__nfet_01v8 $bottom_row_top nw -1 \
    {xm7 {out vbn r7 4 6 8} xmnb {vbn vbn rnb 1 2 3} xmcb {vcas vcas ycas 0 1 1}
     xmcp {h vcas sum_p 2 4 6} xmcn {d vcas sum_n 2 4 6}}

# summing-node sinks, common centroid in two rows
set x [expr {$x + 200}]
set sinks_left $x
set y $bottom_row_top
check_order $sink_order [once [concat [instances xmsp] [instances xmsn]]]
foreach row $sink_order k {4 16} {
    set xs $x
    foreach name $row {
        set side [string index $name 3]
        lassign [mos $name sky130_fd_pr__nfet_01v8 $xs $y nw [set xms$side]] x1 y1 x2 y2
        pin sum_$side [taps $name $k] [bar $name 1 1] via2 bottom
        pin rs$side [taps $name [expr {$k + 2}]] [bar $name 0 -1] via2 bottom
        pin vbn [taps $name [expr {$k + 4}]] [gate_bar $name 1] stack bottom
        set xs [expr {$x2 + $gap}]
    }
    set sinks_right $x2
    set sinks_bottom $y1
    set y [expr {$y1 - $gap}]
}

# bias resistors flat under the sinks
lassign [flat xrca $xrca $x [expr {$sinks_bottom - 600}] {vref ycas}] x1 y1 x2 y2
lassign [flat xrnb $xrnb [expr {$x + 800}] [expr {$y1 - 300}] {rnb vss}] x1 y1 x2 y2
flat xrcb $xrcb [expr {$x2 + 600}] $y2 {ycas vss}

# r1 and r2 interdigitated from one unit
if {[dict remove $xr1 count] ne [dict remove $xr2 count]} { error "r1 and r2 must share one unit" }
set half1 [expr {[size $xr1 count] / 2}]
set half2 [expr {[size $xr2 count] / 2}]
check_order $r12_order [list p $half1 q $half1 s $half2 t $half2]
set nets [lmap unit $r12_order { dict get {d {vss vss} p {s1 w1} q {w1 s2} s {s3 w2} t {w2 s4}} $unit }]
lassign [resistors xr12 sky130_fd_pr__res_high_po_5p73 [expr {$sinks_right + 600}] $bottom_row_top nw $xr1 $nets bottom] x1 y1 x2 y2
set right_edge [expr {max($right_edge, $x2 + 400)}]

# taps within the 15 um latch-up reach of every device
set well [lindex $vdd_wells 0]
strap n vdd [expr {[lindex $well 0] + 40}] [expr {[lindex $well 1] - 40}] [expr {$tails_top + 170}] top
strap p vss 40 [expr {$right_edge - 40}] [expr {$bottom_row_top + 259}] bottom
strap p vss $sinks_left $sinks_right [expr {$sinks_bottom - 259}] bottom

# rails over their tap strips, and the vdd wells up to theirs
set lowest $bottom_row_top
foreach name [concat [array names geo] {xrs xr7 xr12 xrca xrnb xrcb}] {
    select cell $name
    set lowest [expr {min($lowest, [lindex [box values] 1])}]
}
select clear
set vss_rail [expr {$lowest - 600}]
set vdd_rail [expr {max($top_row_bottom + $top_height, $top_bar + 100) + 400}]
rect m2 0 $vss_rail $right_edge [expr {$vss_rail + 200}]
rect m2 0 $vdd_rail $right_edge [expr {$vdd_rail + 200}]
tap p 40 [expr {$vss_rail + 59}] [expr {$right_edge - 40}] [expr {$vss_rail + 141}]
rect via1 100 [expr {$vss_rail + 74}] [expr {$right_edge - 100}] [expr {$vss_rail + 126}]
foreach well $vdd_wells {
    lassign $well x1 x2
    rect nwell $x1 [expr {$top_row_bottom - 340}] $x2 [expr {$vdd_rail + 181}]
    strap n vdd [expr {$x1 + 40}] [expr {$x2 - 40}] [expr {$top_row_bottom - 170}] top
    tap n [expr {$x1 + 40}] [expr {$vdd_rail + 59}] [expr {$x2 - 40}] [expr {$vdd_rail + 141}]
    rect via1 [expr {$x1 + 100}] [expr {$vdd_rail + 74}] [expr {$x2 - 100}] [expr {$vdd_rail + 126}]
}

# the vss track meets its rail past the right end
set track_y [dict create]
foreach net $tracks i [lsearch -all $tracks *] {
    dict set track_y $net [expr {$top_row_bottom - 640 - 160 * $i}]
}
set link [expr {$right_edge - 300}]
rect m3 [expr {$link - 60}] [expr {$vss_rail + 40}] [expr {$link + 60}] [expr {[dict get $track_y vss] + 60}]
via2 $link [expr {$vss_rail + 100}]
via2 $link [dict get $track_y vss]
set stubs [list [list vss $link [expr {$vss_rail + 40}] [expr {[dict get $track_y vss] + 60}]]]
dict lappend stub_x vss $link

# a stub stays 0.3 um from any other net's; one net's stubs may only lie on one line
proc clear {net x low high} {
    global stubs
    foreach stub $stubs {
        lassign $stub other xo lo hi
        set apart [expr {abs($x - $xo)}]
        if {$apart >= 180 || $low >= $hi + 60 || $lo >= $high + 60} continue
        if {$other ne $net || $apart > 0} { return 0 }
    }
    return 1
}

# stubs, pins with the fewest places first
set clashes 0
foreach p [lsort -integer -index 5 $pins] {
    lassign $p net places y kind row
    if {$net eq "vdd"} {
        set target [expr {$vdd_rail + 100}]
    } elseif {$net eq "vss" && $row eq "bottom"} {
        set target [expr {$vss_rail + 100}]
    } else {
        set target [dict get $track_y $net]
    }
    set low [expr {min($y, $target) - 60}]
    set high [expr {max($y, $target) + 60}]
    set x {}
    foreach place $places {
        if {[clear $net $place $low $high]} { set x $place; break }
    }
    if {$x eq {}} {
        puts "no clear stub for $net from $places at $y"
        incr clashes
        set x [lindex $places 0]
    }
    $kind $x $y
    rect m3 [expr {$x - 60}] $low [expr {$x + 60}] $high
    via2 $x $target
    lappend stubs [list $net $x $low $high]
    dict lappend stub_x $net $x
}
foreach net $tracks {
    set xs [lsort -integer [dict get $stub_x $net]]
    set y [dict get $track_y $net]
    rect m2 [expr {[lindex $xs 0] - 200}] [expr {$y - 40}] [expr {[lindex $xs end] + 200}] [expr {$y + 40}]
}

# port labels on m2
foreach net $ports {
    switch $net {
        vdd { set x 400; set y [expr {$vdd_rail + 100}] }
        vss { set x 400; set y [expr {$vss_rail + 100}] }
        default {
            set x [expr {[lindex [lsort -integer [dict get $stub_x $net]] 0] - 100}]
            set y [dict get $track_y $net]
        }
    }
    box values [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
    label $net c m2
    port make
}

select top cell
drc check
drc catchup
set errors [drc list count total]
puts "drc errors: $errors"
if {$errors > 0} { puts [drc listall why] }

file mkdir build/layout
gds write build/layout/pelreadout_preamp.gds
if {$clashes > 0 || $errors > 0} { exit 1 }
quit -noprompt
