# reference, the one device that rescales the span
set xmref_w 51
set xmref_nf 10

set unit_w 0.5
set unit_l 16
set switch_l 0.35

# steering switches: bit, finger width, fingers, gate to out_p, gate to out_n
set switches {
    5    8    2 d5_b  d5
    4    4    2 d4_b  d4
    3    4    1 d3_b  d3
    2    2    1 d2_b  d2
    1    1    1 d1_b  d1
    0    0.5  1 d0_b  d0
    half 0.42 1 cal   cal_b
}

# unit array: pairs of units placed point-symmetric about the centre, nearest first
set unit_pairs {5 16 4 8 3 4 2 2 1 1 half 1}
set columns 7
set rows 15
set column_pitch 22.5
set row_pitch 1.8

# generator offsets: contacts sit 0.145 um beyond the gate, gate contacts 0.32 um beyond the diffusion
set contact_offset 0.145
set gate_offset 0.32

# tail nets in their track order, half_mid first because its stub comes from the left
set tail_nets {half_mid c5 c4 c3 c2 c1 c0 half}

load pelreadout_trimdac
units microns
snap internal

proc rect {layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# a tap strip under a metal1 bar, n for the well and p for the substrate
proc tap {kind x0 x1 y} {
    rect ${kind}sd $x0 [expr {$y - 0.3}] $x1 [expr {$y + 0.3}]
    rect ${kind}sc [expr {$x0 + 0.2}] [expr {$y - 0.085}] [expr {$x1 - 0.2}] [expr {$y + 0.085}]
    rect li [expr {$x0 + 0.1}] [expr {$y - 0.17}] [expr {$x1 - 0.1}] [expr {$y + 0.17}]
    rect mcon [expr {$x0 + 0.2}] [expr {$y - 0.085}] [expr {$x1 - 0.2}] [expr {$y + 0.085}]
    rect m1 $x0 [expr {$y - 0.3}] $x1 [expr {$y + 0.3}]
}

proc pin {name layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

# the generators draw each device about its own origin, which is put at (x, y)
proc place_device {name type x y w l nf} {
    box values 0 0 0 0
    magic::gencell sky130::$type $name w $w l $l nf $nf m 1 guard 0 topc 1 botc 1
    select cell $name
    lassign [box values] x0 y0 x1 y1
    move to [expr {$x - ($x1 - $x0) / 2.0}] [expr {$y - ($y1 - $y0) / 2.0}]
    select clear
}

# assignment of the array
set centre_row [expr {$rows / 2}]
set centre_column [expr {$columns / 2}]
set candidates {}
for {set row 1} {$row < $rows - 1} {incr row} {
    for {set column 1} {$column < $columns - 1} {incr column} {
        if {$row < $centre_row || ($row == $centre_row && $column < $centre_column)} {
            set dx [expr {($column - $centre_column) * $column_pitch}]
            set dy [expr {($row - $centre_row) * $row_pitch}]
            lappend candidates [list [expr {hypot($dx, $dy)}] $row $column]
        }
    }
}
set candidates [lsort -real -index 0 $candidates]

# the lone bit-0 unit takes the centre, so every group keeps its centroid there
set group($centre_row,$centre_column) 0
foreach {bit pairs} $unit_pairs {
    for {set index 0} {$index < $pairs} {incr index} {
        set candidates [lassign $candidates nearest]
        lassign $nearest distance row column
        set group($row,$column) $bit
        set group([expr {$rows - 1 - $row}],[expr {$columns - 1 - $column}]) $bit
    }
}

# the stacked half unit: its lower device sits left, so its right stub meets an active column
set half_sites {}
foreach site [array names group] {
    if {$group($site) eq "half"} {lappend half_sites [split $site ,]}
}
lassign [lindex [lsort -integer -index 1 $half_sites] 0] half_low_row half_low_column

set half_l [expr {$unit_l / 2.0}]
set contact_x [expr {$half_l + $contact_offset}]
set gate_y [expr {$unit_w / 2.0 + $gate_offset}]
set diffusion_y [expr {$unit_w / 2.0}]
set top_row_y [expr {($rows - 1) * $row_pitch}]
set bottom_bar_y -1.35
set top_bar_y [expr {$top_row_y + 1.35}]
set ib_bar_y [expr {$top_row_y + 2.2}]

proc column_x {column} {
    return [expr {$column * $::column_pitch}]
}

proc row_y {row} {
    return [expr {$row * $::row_pitch}]
}

# track of a tail net in the channel left of a column
proc track_x {column net} {
    set slot [lsearch $::tail_nets $net]
    return [expr {[column_x [expr {$column - 1}]] + $::half_l + 1.1 + 0.6 * $slot}]
}

proc bus_y {net} {
    return [expr {-2.5 - [lsearch $::tail_nets $net]}]
}

# units and dummies
set unit_count 0
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set x [column_x $column]
        set y [row_y $row]
        # a dummy's drain goes to the vdd strip on its left, its gate to the one on its right
        if {![info exists group($row,$column)]} {
            place_device dummy_${row}_$column sky130_fd_pr__pfet_01v8 $x $y $unit_w $unit_l 1
            if {$column == 0} {
                set strip_x [expr {$x - $half_l - 0.7}]
            } else {
                set strip_x [expr {[column_x [expr {$column - 1}]] + $half_l + 0.34}]
            }
            rect m1 $strip_x [expr {$y - $diffusion_y}] [expr {$x - $contact_x}] [expr {$y + $diffusion_y}]
            rect m1 [expr {$x + $half_l - 0.1}] [expr {$y + $gate_y - 0.115}] [expr {$x + $half_l + 0.3}] [expr {$y + $gate_y + 0.115}]
            continue
        }

        set bit $group($row,$column)
        place_device unit_${bit}_$unit_count sky130_fd_pr__pfet_01v8 $x $y $unit_w $unit_l 1
        incr unit_count
        via1 $x [expr {$y + $gate_y}]
        lappend ib_rows($column) [expr {$y + $gate_y}]

        set left_net c$bit
        if {$bit eq "half"} {
            set left_net [expr {$row == $half_low_row && $column == $half_low_column ? "half" : "half_mid"}]
        }
        set track [track_x $column $left_net]
        rect m1 [expr {$track - 0.16}] [expr {$y - $diffusion_y}] [expr {$x - $contact_x}] [expr {$y + $diffusion_y}]
        via1 $track $y
        lappend tracks($column,$left_net) $y

        # the lower half-unit device feeds half_mid from its right-hand side, not vdd
        if {$left_net eq "half"} {
            set track [track_x [expr {$column + 1}] half_mid]
            rect m1 [expr {$x + $contact_x}] [expr {$y - $diffusion_y}] [expr {$track + 0.16}] [expr {$y + $diffusion_y}]
            via1 $track $y
            lappend tracks([expr {$column + 1}],half_mid) $y
        }
    }
}

# vdd strips on the sources, broken where half_mid leaves the lower half unit
set half_low_y [row_y $half_low_row]
set left_strip [expr {[column_x 0] - $half_l - 0.9}]
rect m1 $left_strip [expr {$bottom_bar_y - 9.6}] [expr {$left_strip + 0.4}] [expr {$top_bar_y + 0.3}]
for {set column 0} {$column < $columns} {incr column} {
    set strip [expr {[column_x $column] + $half_l + 0.14}]
    if {$column == $half_low_column} {
        rect m1 $strip [expr {$bottom_bar_y - 0.3}] [expr {$strip + 0.4}] [expr {$half_low_y - 0.5}]
        rect m1 $strip [expr {$half_low_y + 0.5}] [expr {$strip + 0.4}] [expr {$top_bar_y + 0.3}]
    } else {
        rect m1 $strip [expr {$bottom_bar_y - 0.3}] [expr {$strip + 0.4}] [expr {$top_bar_y + 0.3}]
    }
}
set array_right [expr {[column_x [expr {$columns - 1}]] + $half_l + 0.54}]
tap n $left_strip $array_right $bottom_bar_y
tap n $left_strip $array_right $top_bar_y

# gates to ib
set first_column 1
set last_column [expr {$columns - 2}]
for {set column $first_column} {$column <= $last_column} {incr column} {
    set x [column_x $column]
    set low [tcl::mathfunc::min {*}$ib_rows($column)]
    rect m2 [expr {$x - 0.15}] [expr {$low - 0.16}] [expr {$x + 0.15}] [expr {$ib_bar_y + 0.2}]
}
rect m2 [expr {[column_x $first_column] - 0.15}] [expr {$ib_bar_y - 0.2}] [expr {[column_x $last_column] + 0.15}] [expr {$ib_bar_y + 0.2}]
pin ib m2 [column_x $first_column] [expr {$ib_bar_y - 0.2}] [expr {[column_x $first_column] + 0.4}] [expr {$ib_bar_y + 0.2}]
pin vdd m1 $left_strip [expr {$top_bar_y - 0.3}] [expr {$left_strip + 0.4}] [expr {$top_bar_y + 0.3}]

# tracks down to the tail buses
foreach key [array names tracks] {
    lassign [split $key ,] column net
    set x [track_x $column $net]
    set high [tcl::mathfunc::max {*}$tracks($key)]
    rect m2 [expr {$x - 0.15}] [expr {[bus_y $net] - 0.15}] [expr {$x + 0.15}] [expr {$high + 0.16}]
    via2 $x [bus_y $net]
    lappend bus_ends($net) $x
}

# steering switches under the unit bodies, clear of the tracks
set switch_y -15.7
set out_p_y -21.0
set out_n_y -22.0
set pin_y -23.0
set pitch [expr {$switch_l + 2 * $contact_offset}]
set pair 0
foreach {bit w nf gate_p gate_n} $switches {
    set net [expr {$bit eq "half" ? "half" : "c$bit"}]
    foreach side {p n} gate [list $gate_p $gate_n] offset {-2.0 2.0} {
        set x [expr {[column_x $pair] + $offset}]
        place_device switch_${side}_$bit sky130_fd_pr__pfet_01v8_lvt $x $switch_y $w $switch_l $nf
        set out_y [set out_${side}_y]
        for {set contact 0} {$contact <= $nf} {incr contact} {
            set contact_at [expr {$x + ($contact - $nf / 2.0) * $pitch}]
            via1 $contact_at $switch_y
            if {$contact % 2} {
                rect m2 [expr {$contact_at - 0.15}] $switch_y [expr {$contact_at + 0.15}] [bus_y $net]
                via2 $contact_at [bus_y $net]
                lappend bus_ends($net) $contact_at
            } else {
                rect m2 [expr {$contact_at - 0.15}] $out_y [expr {$contact_at + 0.15}] $switch_y
                via2 $contact_at $out_y
                lappend bus_ends(out_$side) $contact_at
            }
        }
        # gate contacts joined in bars, long enough for the metal1 area rule
        set bar [expr {max(($nf - 1) * $pitch / 2.0 + $switch_l / 2.0, 0.3)}]
        foreach side_y {1 -1} {
            set gate_contact_y [expr {$switch_y + $side_y * ($w / 2.0 + $gate_offset)}]
            rect m1 [expr {$x - $bar}] [expr {$gate_contact_y - 0.115}] [expr {$x + $bar}] [expr {$gate_contact_y + 0.115}]
        }
        rect m1 [expr {$x - 0.15}] [expr {$pin_y - 0.5}] [expr {$x + 0.15}] $gate_contact_y
        pin $gate m1 [expr {$x - 0.15}] [expr {$pin_y - 0.5}] [expr {$x + 0.15}] $pin_y
    }
    incr pair
}
tap n $left_strip $array_right [expr {$bottom_bar_y - 9.3}]

# tail and output buses
foreach net [concat $tail_nets out_p out_n] {
    set y [expr {$net eq "out_p" ? $out_p_y : $net eq "out_n" ? $out_n_y : [bus_y $net]}]
    set x0 [tcl::mathfunc::min {*}$bus_ends($net)]
    set x1 [tcl::mathfunc::max {*}$bus_ends($net)]
    rect m3 [expr {$x0 - 0.25}] [expr {$y - 0.25}] [expr {$x1 + 0.25}] [expr {$y + 0.25}]
}
pin out_p m3 [expr {[column_x 0] - 2.4}] [expr {$out_p_y - 0.25}] [expr {[column_x 0] - 1.6}] [expr {$out_p_y + 0.25}]
pin out_n m3 [expr {[column_x 0] + 1.6}] [expr {$out_n_y - 0.25}] [expr {[column_x 0] + 2.4}] [expr {$out_n_y + 0.25}]

# reference above the array, diode-connected through its top gate bar
set reference_w [expr {double($xmref_w) / $xmref_nf}]
set reference_x [column_x $centre_column]
set reference_y [expr {$ib_bar_y + 1.2 + $reference_w / 2.0 + $gate_offset + 0.2}]
set reference_pitch [expr {$unit_l + 2 * $contact_offset}]
place_device xmref sky130_fd_pr__pfet_01v8 $reference_x $reference_y $reference_w $unit_l $xmref_nf
set reference_top [expr {$reference_y + $reference_w / 2.0 + $gate_offset}]
set reference_vdd_y [expr {$reference_y - $reference_w / 4.0}]
set reference_left [expr {$reference_x - $xmref_nf / 2.0 * $reference_pitch}]
rect m1 [expr {$reference_left - 0.115}] [expr {$reference_top - 0.115}] [expr {$reference_x + $xmref_nf / 2.0 * $reference_pitch + 0.115}] [expr {$reference_top + 0.115}]
for {set contact 0} {$contact <= $xmref_nf} {incr contact} {
    set x [expr {$reference_left + $contact * $reference_pitch}]
    if {$contact % 2} {
        rect m1 [expr {$x - 0.115}] [expr {$reference_y + $reference_w / 2.0 - 0.1}] [expr {$x + 0.115}] $reference_top
    } else {
        via1 $x $reference_vdd_y
    }
}
rect m2 [expr {min($reference_left, $left_strip) - 0.16}] [expr {$reference_vdd_y - 0.2}] [expr {$reference_x + $xmref_nf / 2.0 * $reference_pitch + 0.16}] [expr {$reference_vdd_y + 0.2}]
rect m2 [expr {$left_strip + 0.05}] $top_bar_y [expr {$left_strip + 0.35}] $reference_vdd_y
via1 [expr {$left_strip + 0.2}] $top_bar_y
set link_x [expr {$reference_left + ($xmref_nf / 2 + 0.5) * $reference_pitch}]
set link_y [expr {$reference_y - $reference_w / 2.0 - $gate_offset}]
via1 $link_x $link_y
rect m2 [expr {$link_x - 0.15}] $ib_bar_y [expr {$link_x + 0.15}] $link_y

# one well for every device, substrate tap outside it
set left_edge [expr {min($reference_left, $left_strip) - 1.0}]
set right_edge [expr {max(2 * $reference_x - $reference_left, $array_right) + 1.0}]
rect nwell $left_edge [expr {$switch_y - 5.0}] $right_edge [expr {$reference_top + 1.0}]
set substrate_x $left_edge
tap p $substrate_x [expr {$substrate_x + 2.0}] [expr {$switch_y - 7.0}]
pin vss m1 $substrate_x [expr {$switch_y - 7.3}] [expr {$substrate_x + 2.0}] [expr {$switch_y - 6.7}]

select top cell
gds write build/layout/pelreadout_trimdac.gds
quit -noprompt
