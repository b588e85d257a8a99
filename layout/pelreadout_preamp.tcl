# device sizes as in cells/pelreadout_preamp.spice, w the total width in um
set xmpb {w 12 l 2 nf 2}
set xmpn {w 24 l 2 nf 4}
set xmnb {w 35.6 l 1.5 nf 4}
set xmpc {w 12 l 2 nf 2}
set xmcb {w 17.8 l 2 nf 2}
set xmt1 {w 162 l 2 nf 6 count 2}
set xmt2 {w 162 l 2 nf 6 count 2}
set xmt3 {w 162 l 2 nf 6}
set xmt4 {w 162 l 2 nf 6}
set xm1 {w 200 l 1 nf 10 count 4}
set xm2 {w 200 l 1 nf 10 count 4}
set xm3 {w 200 l 1 nf 10 count 2}
set xm4 {w 200 l 1 nf 10 count 2}
set xmsp {w 400 l 1.5 nf 40 count 2}
set xmsn {w 400 l 1.5 nf 40 count 2}
set xmcp {w 80 l 2 nf 8}
set xmcn {w 80 l 2 nf 8}
set xmld {w 96 l 1 nf 12}
set xmlh {w 96 l 1 nf 12}
set xm6 {w 144 l 1 nf 18}
set xm7 {w 200 l 1.5 nf 20}
set xr1 {w 5.73 l 8 count 8}
set xr2 {w 5.73 l 8 count 4}
set xrs {w 5.73 l 11.25 count 4}
set xrd {w 5.73 l 42}
set xr7 {w 5.73 l 23.9}
set xrnb {w 1.41 l 33.5}
set xrca {w 1.41 l 65}
set xrcb {w 1.41 l 23}
set xrl {w 1.41 l 8.3}
set xrz {w 1.41 l 5}
set xcc {w 45 l 45}

# unit orders: d dummy, p and q the two halves of r1, s and t those of r2
set r12_order {d p q s q p t t p q s q p d}
set rs_order {d p n n p d}
set rd_order {d o1 r1 o2 r2 d}
set tail_order {xmt1a xmt2a xmt3 xmt4 xmt2b xmt1b}
set sink_order {{xmspa xmsna} {xmsnb xmspb}}

# channel tracks, top to bottom
set tracks {ib inp inn sense fbo fbr vss yd yh cz d h out vref vbn vcas sum_p sum_n
    s1 s2 s3 s4 w1 w2 rnb ycas r7 rsp rsn}

# labelled ports
set ports {vdd vss inp inn vref out ib sum_p sum_n sense}

units internal
snap internal
proc u {x} { return [expr {round($x * 200)}] }
proc size {dims key} { return [dict get $dims $key] }

# instance names of the repeated units: xm1 with count 4 gives xm1a to xm1d
proc units {name} {
    set dims [uplevel #0 set $name]
    set count [expr {[dict exists $dims count] ? [dict get $dims count] : 1}]
    if {$count == 1} { return [list $name] }
    return [lmap i [lrange {a b c d e f g h i j k l} 0 $count-1] { string cat $name $i }]
}

# an order must hold every unit of its devices exactly once
proc check_order {order counts} {
    foreach {key want} $counts {
        set have [llength [lsearch -all [concat {*}$order] $key]]
        if {$have != $want} { error "order $order has $have of $key, not $want" }
    }
}

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc via1 {x y} { rect via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}] }
proc via2 {x y} { rect via2 [expr {$x - 30}] [expr {$y - 30}] [expr {$x + 30}] [expr {$y + 30}] }

proc stack {x y} {
    rect m2 [expr {$x - 80}] [expr {$y - 60}] [expr {$x + 80}] [expr {$y + 60}]
    via1 $x $y
    via2 $x $y
}

# generator cell with its bounding box placed at x y, anchored sw or nw
proc place {name device x y anchor args} {
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}[dict remove $args rotate]
    select cell $name
    if {[dict exists $args rotate]} { clockwise [dict get $args rotate] }
    lassign [box values] x1 y1 x2 y2
    set width [expr {$x2 - $x1}]
    set height [expr {$y2 - $y1}]
    if {$anchor eq "nw"} { set y [expr {$y - $height}] }
    move to $x $y
    select clear
    return [list $x $y [expr {$x + $width}] [expr {$y + $height}]]
}

proc mos {name device x y anchor dev {wf {}}} {
    global geo
    set nf [size $dev nf]
    set l [size $dev l]
    if {$wf eq {}} { set wf [expr {double([size $dev w]) / $nf}] }
    set bbox [place $name $device $x $y $anchor w $wf l $l nf $nf guard 0]
    lassign $bbox x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2}]
    set cy [expr {($y1 + $y2) / 2}]
    set pitch [u [expr {$l + 0.29}]]
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend xs [expr {$cx + round(($k - $nf / 2.0) * $pitch)}]
    }
    set mids {}
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] { lappend mids [expr {($a + $b) / 2}] }
    set gate [expr {[string match *pfet* $device] ? 64 : 55}]
    set hw [expr {[u $wf] / 2}]
    set geo($name) [dict create cx $cx cy $cy hw $hw xs $xs mids $mids gy [expr {$hw + $gate}] \
        l [u $l] bbox $bbox]
    return $bbox
}

# finger midpoints of a device, nearest the k-th first
proc taps {name k} {
    global geo
    return [around [dict get $geo($name) mids] $k]
}

# m2 bar across the fingers with via1 on every other strip, at the top (1) or bottom (-1)
proc sd {name parity side} {
    global geo
    dict with geo($name) {}
    set y [expr {$cy + $side * ($hw - 80)}]
    foreach x $xs k [lsearch -all $xs *] {
        if {$k % 2 != $parity} continue
        rect m1 [expr {$x - 26}] [expr {$y - 56}] [expr {$x + 26}] [expr {$y + 56}]
        via1 $x $y
    }
    rect m2 [expr {[lindex $xs 0] - 60}] [expr {$y - 40}] [expr {[lindex $xs end] + 60}] [expr {$y + 40}]
    return $y
}

# m1 bar over the gate contacts at the top (1) or bottom (-1)
proc gate {name side} {
    global geo
    dict with geo($name) {}
    set y [expr {$cy + $side * $gy}]
    set half [expr {$l / 2 - 4}]
    rect m1 [expr {[lindex $mids 0] - $half}] [expr {$y - $side * 23}] \
        [expr {[lindex $mids end] + $half}] [expr {$y + $side * 37}]
    return [expr {$y + $side * 7}]
}

# m1 comb that ties every strip and gate of a dummy together on one side
proc comb {name side} {
    global geo
    dict with geo($name) {}
    gate $name $side
    set y0 [expr {$cy + $side * ($hw - 20)}]
    set y1 [expr {$cy + $side * ($gy + 37)}]
    rect m1 [expr {[lindex $xs 0] - 23}] $y0 [expr {[lindex $xs end] + 23}] $y1
    return $y1
}

# connections to a channel track or a rail, each a via2 on an m2 bar or a stacked via on m1;
# each lists the places where its stub may go, and the first that is clear of other nets wins
set pins {}
proc pin {net places y kind row} {
    global pins
    lappend pins [list $net $places $y $kind $row [llength $places]]
}

# places ordered by their distance from the k-th
proc around {places k} {
    set order {}
    foreach place $places i [lsearch -all $places *] { lappend order [list [expr {abs($i - $k)}] $place] }
    return [lmap item [lsort -integer -index 0 $order] { lindex $item 1 }]
}

# tap strip, 0.41 um across, with contacts, li and m1 along it
proc tap {kind x1 y1 x2 y2} {
    set horizontal [expr {$x2 - $x1 > $y2 - $y1}]
    rect ${kind}sd $x1 $y1 $x2 $y2
    set cx1 [expr {$x1 + 24}]
    set cy1 [expr {$y1 + 24}]
    set cx2 [expr {$x2 - 24}]
    set cy2 [expr {$y2 - 24}]
    rect ${kind}sc $cx1 $cy1 $cx2 $cy2
    rect mcon $cx1 $cy1 $cx2 $cy2
    if {$horizontal} {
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

# tap strip tied to a rail or track through stubs at either end
proc strap {kind net x1 x2 y row} {
    tap $kind $x1 [expr {$y - 41}] $x2 [expr {$y + 41}]
    set places {}
    for {set x [expr {$x1 + 200}]} {$x < $x2 - 200} {incr x 200} { lappend places $x }
    pin $net $places $y stack $row
    pin $net [lreverse $places] $y stack $row
}

# common-centroid pair: two rows of units, one row the complement of the other, so that each
# side has one unit in every column; dummies all round and a tap ring in a well of its own
proc pair_array {tag x0 y0 dev sides well} {
    global geo
    set count [llength [dict get [lindex $sides 0] names]]
    set nf [size $dev nf]
    set wf [expr {double([size $dev w]) / $nf}]
    set gap 100

    # unit size
    set bbox [mos ${tag}_probe sky130_fd_pr__pfet_01v8_lvt 0 0 sw $dev]
    set unit_w [lindex $bbox 2]
    set unit_h [lindex $bbox 3]
    select cell ${tag}_probe
    delete
    set probe [mos ${tag}_probe sky130_fd_pr__pfet_01v8_lvt 0 0 sw [dict replace $dev nf 2] $wf]
    set side_w [lindex $probe 2]
    select cell ${tag}_probe
    delete
    set probe [mos ${tag}_probe sky130_fd_pr__pfet_01v8_lvt 0 0 sw $dev 2]
    set dummy_h [lindex $probe 3]
    select cell ${tag}_probe
    delete

    # columns: dummy, units, dummy
    set inner [expr {$x0 + 82 + $gap}]
    set xcols [list $inner]
    set x [expr {$inner + $side_w + $gap}]
    for {set c 0} {$c < $count} {incr c} {
        lappend xcols $x
        set x [expr {$x + $unit_w + $gap}]
    }
    lappend xcols $x
    set x2 [expr {$x + $side_w + $gap + 82}]

    # rows from the bottom: dummy, lower, upper, dummy
    set yrow0 [expr {$y0 + 82 + $gap}]
    set yrow1 [expr {$yrow0 + $dummy_h + 2 * $gap}]
    set yrow2 [expr {$yrow1 + $unit_h + 500}]
    set yrow3 [expr {$yrow2 + $unit_h + 2 * $gap}]
    set y2 [expr {$yrow3 + $dummy_h + $gap + 82}]

    ring n $x0 $y0 $x2 $y2
    set ymid [expr {$yrow2 - 250}]
    tap n $x0 [expr {$ymid - 41}] $x2 [expr {$ymid + 41}]
    rect nwell [expr {$x0 - 40}] [expr {$y0 - 40}] [expr {$x2 + 40}] [expr {$y2 + 40}]

    # dummy rows, tied to the ring on their outer side
    set last [expr {[llength $xcols] - 1}]
    foreach c [lsearch -all $xcols *] xc $xcols {
        set dnf [expr {($c == 0 || $c == $last) ? 2 : $nf}]
        set d [dict replace $dev nf $dnf]
        mos ${tag}_db$c sky130_fd_pr__pfet_01v8_lvt $xc $yrow0 sw $d 2
        set yc [comb ${tag}_db$c -1]
        rect m1 [expr {$xc + 40}] [expr {$y0 + 40}] [expr {$xc + 200}] $yc
        mos ${tag}_dt$c sky130_fd_pr__pfet_01v8_lvt $xc $yrow3 sw $d 2
        set yc [comb ${tag}_dt$c 1]
        rect m1 [expr {$xc + 40}] [expr {$y2 - 40}] [expr {$xc + 200}] $yc
    }

    # dummy columns, tied to the ring sideways
    foreach yr [list $yrow1 $yrow2] r {1 2} {
        foreach c [list 0 $last] xr [list [expr {$x0 + 40}] [expr {$x2 - 40}]] {
            set name ${tag}_dc$r$c
            mos $name sky130_fd_pr__pfet_01v8_lvt [lindex $xcols $c] $yr sw [dict replace $dev nf 2] $wf
            set yc [comb $name -1]
            set xc [dict get $geo($name) cx]
            rect m1 $xr $yc $xc [expr {$yc + 60}]
        }
    }

    # units: the upper row follows the pattern abba.., the lower row its complement
    set used [dict create a 0 b 0]
    for {set c 0} {$c < $count} {incr c} {
        set upper [expr {($c % 4 == 0 || $c % 4 == 3) ? 0 : 1}]
        foreach r {0 1} yr [list $yrow2 $yrow1] {
            set which [expr {$r == 0 ? $upper : 1 - $upper}]
            set s [lindex $sides $which]
            set key [lindex {a b} $which]
            set name [lindex [dict get $s names] [dict get $used $key]]
            dict incr used $key
            mos $name sky130_fd_pr__pfet_01v8_lvt [lindex $xcols [expr {$c + 1}]] $yr sw $dev
            set ys [sd $name 0 1]
            set yd [sd $name 1 -1]
            set yg [gate $name -1]
            set k [expr {$nf / 2 - 3 + 3 * $r}]
            pin [dict get $s s] [taps $name $k] $ys bar top
            pin [dict get $s d] [taps $name [expr {$k + 1}]] $yd bar top
            pin [dict get $s g] [taps $name [expr {$k + 2}]] $yg stack top
        }
    }

    # well ties from the ring's lower side, under the dummy columns
    foreach c [list 0 $last] {
        set xc [expr {[lindex $xcols $c] + $side_w / 2}]
        pin $well [list $xc [expr {$xc - 180}] [expr {$xc + 180}]] [expr {$y0 + 41}] stack top
    }
    return [list $x0 $y0 $x2 $y2]
}

# resistor units side by side in one generator cell; heads of each unit listed as {top bottom}
proc res_array {name device x y anchor dev nets row} {
    global geo
    set count [llength $nets]
    set bbox [place $name $device $x $y $anchor l [size $dev l] nx $count guard 0]
    lassign $bbox x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2}]
    set cy [expr {($y1 + $y2) / 2}]
    set pitch [expr {[u [size $dev w]] + 96}]
    set head [expr {[u [size $dev l]] / 2 - 16 + 216}]
    # narrow heads take two stubs side by side, wide ones five places across
    set half [expr {[u [size $dev w]] / 2 - 100}]
    set steps [expr {$half < 180 ? {-90 90} : [lmap k {-2 -1 0 1 2} { expr {$k * $half / 2} }]}]
    foreach pair $nets i [lsearch -all $nets *] {
        set xc [expr {$cx + round(($i - ($count - 1) / 2.0) * $pitch)}]
        lassign $pair top bottom
        set places [lmap step $steps { expr {$xc + $step} }]
        pin $top $places [expr {$cy + $head}] stack $row
        pin $bottom [lreverse $places] [expr {$cy - $head}] stack $row
    }
    return $bbox
}

cellname create pelreadout_preamp
load pelreadout_preamp
box values 0 0 0 0

# rows: the top row sits on the channel, the bottom row hangs from it
set gap 200
set bottom_top 6800
set top_bottom [expr {$bottom_top + 1200 + 160 * [llength $tracks]}]

# bias and tails in one well at vdd
set x 240
set vdd_wells {}
set well_left [expr {$x - 40}]
set bias_pins {xmpb {ib ib vdd 0 0 1} xmpn {vbn ib vdd 1 2 3} xmpc {vcas ib vdd 0 1 1}}
foreach {name nets} $bias_pins {
    lassign [mos $name sky130_fd_pr__pfet_01v8 $x $top_bottom sw [set $name]] x1 y1 x2 y2
    lassign $nets drain gate source kd kg ks
    pin $source [taps $name $ks] [sd $name 0 1] bar top
    pin $drain [taps $name $kd] [sd $name 1 -1] bar top
    pin $gate [taps $name $kg] [gate $name -1] stack top
    set x [expr {$x2 + $gap}]
}
check_order $tail_order [concat {*}[lmap name [concat {*}[lmap dev {xmt1 xmt2 xmt3 xmt4} { units $dev }]] { list $name 1 }]]
foreach name $tail_order {
    set dev [set [string range $name 0 3]]
    set net [string map {xmt s} [string range $name 0 3]]
    lassign [mos $name sky130_fd_pr__pfet_01v8 $x $top_bottom sw $dev] x1 y1 x2 y2
    pin vdd [taps $name 3] [sd $name 0 1] bar top
    pin $net [taps $name 1] [sd $name 1 -1] bar top
    pin ib [taps $name 2] [gate $name -1] stack top
    set x [expr {$x2 + $gap}]
    set tails_top $y2
}
lappend vdd_wells [list $well_left [expr {$x - $gap + 40}]]

# input pair and feedback pair
set x [expr {$x - $gap + 520}]
set sides [list \
    [dict create names [units xm1] d sum_p g inp s s1] \
    [dict create names [units xm2] d sum_n g inn s s2]]
lassign [pair_array in $x $top_bottom $xm1 $sides w1] x1 y1 x2 y2
set top_height [expr {$y2 - $y1}]
set sides [list \
    [dict create names [units xm3] d sum_n g fbo s s3] \
    [dict create names [units xm4] d sum_p g fbr s s4]]
lassign [pair_array fb [expr {$x2 + 480}] $top_bottom $xm3 $sides w2] x1 y1 x2 y2

# mirror degeneration and the mirror with the output device, in a well at vdd
set x [expr {$x2 + 480}]
foreach name {xrld xrlh} net {yd yh} {
    lassign [res_array $name sky130_fd_pr__res_high_po_1p41 $x $top_bottom sw $xrl [list [list vdd $net]] top] x1 y1 x2 y2
    set x [expr {$x2 + 400}]
}
set x [expr {$x + 80}]
set well_left [expr {$x - 40}]
foreach {name nets} {xmld {d d yd 2 4 6} xmlh {h d yh 2 4 6} xm6 {out h vdd 3 5 7}} {
    lassign [mos $name sky130_fd_pr__pfet_01v8_lvt $x $top_bottom sw [set $name]] x1 y1 x2 y2
    lassign $nets drain gate source kd kg ks
    pin $source [taps $name $ks] [sd $name 0 1] bar top
    pin $drain [taps $name $kd] [sd $name 1 -1] bar top
    pin $gate [taps $name $kg] [gate $name -1] stack top
    set x [expr {$x2 + $gap}]
}
lappend vdd_wells [list $well_left [expr {$x - $gap + 40}]]

# output dividers, interleaved so that both ratios see the same gradient
set x [expr {$x - $gap + 480}]
check_order $rd_order {o1 1 r1 1 o2 1 r2 1}
set nets {}
foreach unit $rd_order {
    lappend nets [dict get {d {vss vss} o1 {sense fbo} r1 {vref fbr} o2 {fbo vss} r2 {fbr vss}} $unit]
}
lassign [res_array xrd sky130_fd_pr__res_high_po_5p73 $x $top_bottom sw $xrd $nets top] x1 y1 x2 y2

# zero-nulling resistor and compensation capacitor
set x [expr {$x2 + 400}]
lassign [res_array xrz sky130_fd_pr__res_high_po_1p41 $x $top_bottom sw $xrz {{h cz}} top] x1 y1 x2 y2
set x [expr {$x2 + 600}]

# the capacitor as four units, top plates and bottom plates each joined in m4 above and below
set unit_w [expr {[size $xcc w] / 2.0}]
set unit_l [expr {[size $xcc l] / 2.0}]
lassign [place xcc sky130_fd_pr__cap_mim_m3_1 [expr {$x + 400}] [expr {$top_bottom + 600}] sw \
    w $unit_w l $unit_l nx 2 ny 2] x1 y1 x2 y2
set ccx [expr {($x1 + $x2) / 2}]
set ccy [expr {($y1 + $y2) / 2}]
set pitch_x [u [expr {$unit_w + 3.06}]]
set reach [u [expr {$unit_l + 1.6}]]
set plate0 [expr {$ccx - ($pitch_x + [u 1.46]) / 2}]
set plates [list $plate0 [expr {$plate0 + $pitch_x}]]
set bottoms {}
foreach xp $plates {
    lappend bottoms [expr {$xp + [u [expr {$unit_w / 2 + 1.4}]]}]
}
set top_bar [expr {$ccy + $reach + 80}]
set bottom_bar [expr {$ccy - $reach - 80}]
foreach xp $plates {
    rect m4 [expr {$xp - 52}] [expr {$ccy + $reach}] [expr {$xp + 52}] [expr {$top_bar + 100}]
}
foreach xb $bottoms {
    rect m4 [expr {$xb - 52}] [expr {$ccy - $reach}] [expr {$xb + 52}] [expr {$bottom_bar - 320}]
}
set cz_x [expr {$x1 - 350}]
rect m4 [expr {$cz_x - 50}] $top_bar [lindex $plates end] [expr {$top_bar + 100}]
rect m4 [expr {$cz_x - 50}] [expr {$bottom_bar - 320}] [expr {$cz_x + 50}] [expr {$top_bar + 100}]
rect m4 [expr {[lindex $bottoms 0] - 52}] [expr {$bottom_bar - 320}] [expr {[lindex $bottoms end] + 52}] $bottom_bar
pin cz [list $cz_x] [expr {$bottom_bar - 240}] via3 top
set xv [expr {([lindex $bottoms 0] + [lindex $bottoms end]) / 2}]
pin out [list $xv [expr {$xv - 400}] [expr {$xv + 400}]] [expr {$bottom_bar - 240}] via3 top
set right_edge [expr {$x2 + 400}]

# bottom row: sink resistors, output sink, bias sinks and cascodes
set x 240
check_order $rs_order [list p [expr {[size $xrs count] / 2}] n [expr {[size $xrs count] / 2}]]
set nets {}
foreach unit $rs_order { lappend nets [dict get {d {vss vss} p {rsp vss} n {rsn vss}} $unit] }
lassign [res_array xrs sky130_fd_pr__res_high_po_5p73 $x $bottom_top nw $xrs $nets bottom] x1 y1 x2 y2
set x [expr {$x2 + 400}]
lassign [res_array xr7 sky130_fd_pr__res_high_po_5p73 $x $bottom_top nw $xr7 {{r7 vss}} bottom] x1 y1 x2 y2
set x [expr {$x2 + 400}]
set nmos_pins {xm7 {out vbn r7 4 6 8} xmnb {vbn vbn rnb 1 2 3} xmcb {vcas vcas ycas 0 1 1}
    xmcp {h vcas sum_p 2 4 6} xmcn {d vcas sum_n 2 4 6}}
foreach {name nets} $nmos_pins {
    lassign [mos $name sky130_fd_pr__nfet_01v8 $x $bottom_top nw [set $name]] x1 y1 x2 y2
    lassign $nets drain gate source kd kg ks
    pin $drain [taps $name $kd] [sd $name 1 1] bar bottom
    pin $source [taps $name $ks] [sd $name 0 -1] bar bottom
    pin $gate [taps $name $kg] [gate $name 1] stack bottom
    set x [expr {$x2 + $gap}]
}

# summing-node sinks, common centroid in two rows
set x [expr {$x + 200}]
set sinks_left $x
set y $bottom_top
check_order $sink_order [concat {*}[lmap name [concat [units xmsp] [units xmsn]] { list $name 1 }]]
foreach row $sink_order k {4 16} {
    set xs $x
    foreach name $row {
        set side [expr {[string index $name 3] eq "p" ? "p" : "n"}]
        lassign [mos $name sky130_fd_pr__nfet_01v8 $xs $y nw [set xms$side]] x1 y1 x2 y2
        pin sum_$side [taps $name $k] [sd $name 1 1] bar bottom
        pin rs$side [taps $name [expr {$k + 2}]] [sd $name 0 -1] bar bottom
        pin vbn [taps $name [expr {$k + 4}]] [gate $name 1] stack bottom
        set xs [expr {$x2 + $gap}]
    }
    set sinks_right $x2
    set sinks_bottom $y1
    set y [expr {$y1 - $gap}]
}

# bias resistors lie flat under the sinks
proc flat {name dev x y nets} {
    lassign [place $name sky130_fd_pr__res_high_po_1p41 $x $y nw l [size $dev l] guard 0 rotate 90] x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2}]
    set cy [expr {($y1 + $y2) / 2}]
    set head [expr {[u [size $dev l]] / 2 - 16 + 216}]
    foreach net $nets side {-1 1} {
        set xh [expr {$cx + $side * $head}]
        pin $net [list $xh [expr {$xh - 150}] [expr {$xh + 150}]] $cy stack bottom
    }
    return [list $x1 $y1 $x2 $y2]
}
lassign [flat xrca $xrca $x [expr {$sinks_bottom - 600}] {vref ycas}] x1 y1 x2 y2
lassign [flat xrnb $xrnb [expr {$x + 800}] [expr {$y1 - 300}] {rnb vss}] x1 y1 x2 y2
flat xrcb $xrcb [expr {$x2 + 600}] $y2 {ycas vss}

# r1 and r2 interdigitated
set x [expr {$sinks_right + 600}]
set half1 [expr {[size $xr1 count] / 2}]
set half2 [expr {[size $xr2 count] / 2}]
check_order $r12_order [list p $half1 q $half1 s $half2 t $half2]
set nets {}
foreach unit $r12_order {
    lappend nets [dict get {d {vss vss} p {s1 w1} q {w1 s2} s {s3 w2} t {w2 s4}} $unit]
}
lassign [res_array xr12 sky130_fd_pr__res_high_po_5p73 $x $bottom_top nw $xr1 $nets bottom] x1 y1 x2 y2
set right_edge [expr {max($right_edge, $x2 + 400)}]

# taps within reach of every device: over the tails, over the bottom row and under the sinks
set well [lindex $vdd_wells 0]
strap n vdd [expr {[lindex $well 0] + 40}] [expr {[lindex $well 1] - 40}] [expr {$tails_top + 170}] top
strap p vss 40 [expr {$right_edge - 40}] [expr {$bottom_top + 259}] bottom
strap p vss $sinks_left $sinks_right [expr {$sinks_bottom - 259}] bottom

# rails: vdd over the top row, vss under the bottom row, each on its tap strip
set lowest $bottom_top
foreach name [array names geo] {
    set lowest [expr {min($lowest, [lindex [dict get $geo($name) bbox] 1])}]
}
foreach {name} {xrs xr7 xr12 xrca xrnb xrcb} {
    select cell $name
    set lowest [expr {min($lowest, [lindex [box values] 1])}]
}
select clear
set vss_rail [expr {$lowest - 600}]
set vdd_rail [expr {max($top_bottom + $top_height, $top_bar + 100) + 400}]
rect m2 0 $vss_rail $right_edge [expr {$vss_rail + 200}]
rect m2 0 $vdd_rail $right_edge [expr {$vdd_rail + 200}]
tap p 40 [expr {$vss_rail + 59}] [expr {$right_edge - 40}] [expr {$vss_rail + 141}]
rect via1 100 [expr {$vss_rail + 74}] [expr {$right_edge - 100}] [expr {$vss_rail + 126}]
foreach well $vdd_wells {
    lassign $well x1 x2
    rect nwell $x1 [expr {$top_bottom - 340}] $x2 [expr {$vdd_rail + 181}]
    strap n vdd [expr {$x1 + 40}] [expr {$x2 - 40}] [expr {$top_bottom - 170}] top
    tap n [expr {$x1 + 40}] [expr {$vdd_rail + 59}] [expr {$x2 - 40}] [expr {$vdd_rail + 141}]
    rect via1 [expr {$x1 + 100}] [expr {$vdd_rail + 74}] [expr {$x2 - 100}] [expr {$vdd_rail + 126}]
}

# channel: one m2 track for each net, an m3 stub from every pin; pins with fewer places go first
set track_y [dict create]
foreach net $tracks i [lsearch -all $tracks *] {
    dict set track_y $net [expr {$top_bottom - 640 - 160 * $i}]
}
proc clear {net x low high} {
    global stubs
    foreach stub $stubs {
        lassign $stub other xo lo hi
        set apart [expr {abs($x - $xo)}]
        if {$apart >= 180 || $low >= $hi + 60 || $lo >= $high + 60} continue
        # stubs of one net may overlap, but not stand closer than the spacing
        if {$other ne $net || $apart >= 120 || $low >= $hi || $lo >= $high} { return 0 }
    }
    return 1
}
set stubs {}
set clashes 0
set link [expr {$right_edge - 300}]
lappend stubs [list vss $link [expr {$vss_rail + 40}] [expr {[dict get $track_y vss] + 60}]]
dict lappend reach_x vss $link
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
    foreach place $places { if {[clear $net $place $low $high]} { set x $place; break } }
    if {$x eq {}} {
        puts "no clear stub for $net near $places at $y"
        incr clashes
        set x [lindex $places 0]
    }
    switch $kind {
        bar { via2 $x $y }
        stack { stack $x $y }
        via3 { rect via3 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}] }
    }
    rect m3 [expr {$x - 60}] $low [expr {$x + 60}] $high
    via2 $x $target
    lappend stubs [list $net $x $low $high]
    dict lappend reach_x $net $x
}

# vss track reaches the bottom rail past the right end
rect m3 [expr {$link - 60}] [expr {$vss_rail + 40}] [expr {$link + 60}] [expr {[dict get $track_y vss] + 60}]
via2 $link [expr {$vss_rail + 100}]
via2 $link [dict get $track_y vss]

foreach net $tracks {
    set xs [lsort -integer [dict get $reach_x $net]]
    set y [dict get $track_y $net]
    rect m2 [expr {[lindex $xs 0] - 200}] [expr {$y - 40}] [expr {[lindex $xs end] + 200}] [expr {$y + 40}]
}

# ports
foreach net $ports {
    if {$net eq "vdd"} {
        set x 400; set y [expr {$vdd_rail + 100}]
    } elseif {$net eq "vss"} {
        set x 400; set y [expr {$vss_rail + 100}]
    } else {
        set x [expr {[lindex [lsort -integer [dict get $reach_x $net]] 0] - 100}]
        set y [dict get $track_y $net]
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
