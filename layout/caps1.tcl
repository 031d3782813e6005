namespace eval caps1 {
    variable pitch_x 19.8
    variable plate 16.4
    variable spine_step 0.8
    variable spine_width [expr {10 * $spine_step + 1.0}]
    variable frame 3.4
    variable left [expr {$spine_width + $frame}]
    variable bottom $frame
    variable width [expr {2 * $left + 11 * $pitch_x + $plate}]

    # channel heights between the rows, from the bottom
    variable gaps {7.6 10.0 7.6 10.0 7.6}
    variable height [expr {2 * $bottom + 6 * $plate + [tcl::mathop::+ {*}$gaps]}]

    # rows from the bottom; the n side mirrors the p side about the vertical centre line
    variable map {
        {C3p C3n C2p C3n C3p C3n C3p C2n C3p C3n}
        {C3n C2p C3n C2p C1n C1p C2n C3p C2n C3p}
        {C3p C2n C3p C2n C1p C1n C2p C3n C2p C3n}
        {C3n C3p C2n C3p C3n C3p C3n C2p C3n C3p}
    }
    variable plates {
        C1p {c1p_s c1p_i} C1n {c1n_s c1n_i}
        C2p {sum_p outp}  C2n {sum_n outn}
        C3p {c1n_s c3p_o} C3n {c1p_s c3n_o}
    }

    # metal2 bus tracks of each channel from its bottom, with grounded tracks between them,
    # so that every net of a row has a bus in the channel above or below it
    variable tracks {
        0 {outp outn}
        1 {c3p_o c1p_s sum_p sum_n c1n_s c3n_o}
        2 {outp c1p_i c1n_i outn}
        3 {c3p_o c1p_s sum_p sum_n c1n_s c3n_o}
        4 {outp outn}
    }

    # metal4 spine index counted from the cell edge of each net's side, grounded spines between
    variable spines {
        sum_p 1 c1p_s 3 outp 5 c3p_o 7 c1p_i 9
        sum_n 1 c1n_s 3 outn 5 c3n_o 7 c1n_i 9
    }

    # tap positions across a unit of the left half, mirrored in the right half
    variable slots {up,top 3.0 up,bottom 6.5 down,top 13.4 down,bottom 9.9}

    variable port_order {
        vss c1p_i c1p_s c1n_i c1n_s sum_p sum_n outp outn
        c3p_o c3p_s c3n_o c3n_s cgp_o cgp_s cgn_o cgn_s
    }
}

proc caps1::unit_x {column} {
    variable left
    variable pitch_x
    return [expr {$left + ($column + 1) * $pitch_x}]
}

proc caps1::unit_y {row} {
    variable bottom
    variable plate
    variable gaps
    set y $bottom
    for {set k 0} {$k <= $row} {incr k} {
        set y [expr {$y + $plate + [lindex $gaps $k]}]
    }
    return $y
}

# centre of the gap left of a column, column 11 giving the outer gap on the right
proc caps1::gap_x {column} {
    variable pitch_x
    variable plate
    return [expr {[unit_x $column] - ($pitch_x - $plate) / 2}]
}

# channel k lies between rows k - 1 and k
proc caps1::channel {k} {
    variable plate
    return [list [expr {[unit_y [expr {$k - 1}]] + $plate}] [unit_y $k]]
}

proc caps1::track_y {k index} {
    variable tracks
    lassign [channel $k] low high
    set count [expr {2 * [llength [dict get $tracks $k]] + 1}]
    return [expr {$low + 0.5 + $index * ($high - $low - 1.0) / ($count - 1)}]
}

proc caps1::net_track {k net} {
    variable tracks
    return [expr {2 * [lsearch [dict get $tracks $k] $net] + 1}]
}

proc caps1::p_side {net} {
    return [regexp {p(_|$)} $net]
}

# spine positions from the edge of the side, grounded at even indices
proc caps1::spine_offset {index} {
    variable spine_step
    return [expr {0.5 + $index * $spine_step}]
}

proc caps1::spine_x {net} {
    variable spines
    variable width
    set x [spine_offset [dict get $spines $net]]
    return [expr {[p_side $net] ? $x : $width - $x}]
}

proc caps1::um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc caps1::paint_box {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc caps1::erase_box {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    erase $layer
}

proc caps1::square {layer x y half} {
    paint_box $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# mirror of a box about the vertical centre line
proc caps1::mirror_box {layer x1 y1 x2 y2} {
    variable width
    paint_box $layer [expr {$width - $x2}] $y1 [expr {$width - $x1}] $y2
}

# via2 and via3 stacked, with the metal3 between them stretched to its minimum area
proc caps1::island {x y along} {
    if {$along eq "x"} {
        paint_box m3 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    } else {
        paint_box m3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    }
    square via2 $x $y 0.15
    square via3 $x $y 0.15
}

proc caps1::place_unit {name x y size} {
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::cap_cmim $name w $size l $size
}

proc caps1::label_port {name layer x1 y1 x2 y2} {
    variable port_order
    paint_box $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make [expr {[lsearch $port_order $name] + 1}]
    select clear
}

proc caps1::draw_units {} {
    variable map
    set count [dict create]
    for {set row -1} {$row <= 4} {incr row} {
        for {set column -1} {$column <= 10} {incr column} {
            set x [unit_x $column]
            set y [unit_y $row]
            if {$row < 0 || $row > 3 || $column < 0 || $column > 9} {
                place_unit D_${column}_$row $x $y 15.2
                continue
            }
            set group [lindex $map $row $column]
            dict incr count $group
            place_unit ${group}_[expr {[dict get $count $group] - 1}] $x $y 15.2
        }
    }
}

# every tap of the array: channel, net, x, plate edge, direction, plate kind
proc caps1::taps {} {
    variable map
    variable plates
    variable slots
    variable plate
    variable tracks
    set found {}
    for {set row 0} {$row <= 3} {incr row} {
        for {set column 0} {$column <= 9} {incr column} {
            foreach kind {top bottom} net [dict get $plates [lindex $map $row $column]] {
                set up [expr {$net ni [dict get $tracks $row]}]
                set k [expr {$row + $up}]
                set direction [expr {$up ? "up" : "down"}]
                set offset [dict get $slots $direction,$kind]
                if {$column > 4} {set offset [expr {$plate - $offset}]}
                set x [expr {[unit_x $column] + $offset}]
                set edge [expr {$up ? [unit_y $row] + $plate : [unit_y $row]}]
                lappend found [list $k $net $x $edge [expr {$up ? 1 : -1}] $kind]
            }
        }
    }
    return $found
}

# vss cage: metal5 and topmetal1 grids between all units, metal4 and metal3 under the
# channels, metal2 tracks between the buses, and spine shields at both sides
proc caps1::draw_shields {} {
    variable width
    variable height
    variable left
    variable bottom
    variable plate
    variable spine_width
    variable tracks

    set top_frame [expr {[unit_y 4] + $plate + $bottom / 2}]
    set frame_bottom [expr {$bottom / 2}]

    # metal5: spine planes, frame, column gaps, channels
    foreach paint {paint_box mirror_box} {
        $paint m5 0.0 0.0 [expr {$left - 0.9}] $height
    }
    foreach y [list $frame_bottom $top_frame] {
        paint_box m5 0.0 [expr {$y - 0.8}] $width [expr {$y + 0.8}]
    }
    for {set column -1} {$column <= 11} {incr column} {
        set x [gap_x $column]
        paint_box m5 [expr {$x - 0.8}] 0.0 [expr {$x + 0.8}] $height
    }
    for {set k 0} {$k <= 4} {incr k} {
        lassign [channel $k] low high
        paint_box m5 0.0 [expr {$low + 0.6}] $width [expr {$high - 0.6}]
    }

    # topmetal1 grid from frame to frame
    set x1 [expr {[gap_x -1] - 0.82}]
    set x2 [expr {[gap_x 11] + 0.82}]
    set y1 [expr {$frame_bottom - 0.82}]
    set y2 [expr {$top_frame + 0.82}]
    for {set column -1} {$column <= 11} {incr column} {
        set x [gap_x $column]
        paint_box m6 [expr {$x - 0.82}] $y1 [expr {$x + 0.82}] $y2
    }
    set rows [list $frame_bottom $top_frame]
    for {set k 0} {$k <= 4} {incr k} {
        lassign [channel $k] low high
        lappend rows [expr {($low + $high) / 2}]
    }
    foreach y $rows {
        paint_box m6 $x1 [expr {$y - 0.82}] $x2 [expr {$y + 0.82}]
    }

    # metal3 over the buses, metal4 over the taps' neighbours
    foreach paint {paint_box mirror_box} {
        $paint m3 0.1 0.1 [expr {$spine_width + 0.3}] [expr {$height - 0.1}]
    }
    for {set k 0} {$k <= 4} {incr k} {
        lassign [channel $k] low high
        paint_box m3 0.1 [expr {$low + 0.1}] [expr {$width - 0.1}] [expr {$high - 0.1}]
        paint_box m4 [expr {$spine_width + 0.3}] [expr {$low + 0.1}] \
            [expr {$width - $spine_width - 0.3}] [expr {$high - 0.1}]
    }

    # grounded metal2 tracks
    for {set k 0} {$k <= 4} {incr k} {
        set count [expr {2 * [llength [dict get $tracks $k]] + 1}]
        for {set index 0} {$index < $count} {incr index 2} {
            set y [track_y $k $index]
            paint_box m2 0.1 [expr {$y - 0.1}] [expr {$width - 0.1}] [expr {$y + 0.1}]
        }
    }

    # grounded metal4 spines
    foreach paint {paint_box mirror_box} {
        for {set index 0} {$index <= 10} {incr index 2} {
            set x [spine_offset $index]
            $paint m4 [expr {$x - 0.1}] 0.1 [expr {$x + 0.1}] [expr {$height - 0.1}]
        }
    }
}

# holes in the shields around every tap and spine junction
proc caps1::cut_shields {} {
    variable tracks
    foreach tap [taps] {
        lassign $tap k net x edge sign
        set y [track_y $k [net_track $k $net]]
        erase_box m5 [expr {$x - 0.65}] $edge [expr {$x + 0.65}] [expr {$edge + $sign * 1.25}]
        set reach [expr {$edge + $sign * 0.46}]
        erase_box m4 [expr {$x - 1.15}] [expr {min($reach, $y) - 0.5}] \
            [expr {$x + 1.15}] [expr {max($reach, $y) + 0.5}]
        erase_box m3 [expr {$x - 0.6}] [expr {$y - 0.5}] [expr {$x + 0.6}] [expr {$y + 0.5}]
    }
    for {set k 0} {$k <= 4} {incr k} {
        foreach net [dict get $tracks $k] {
            set x [spine_x $net]
            set y [track_y $k [net_track $k $net]]
            erase_box m3 [expr {$x - 0.5}] [expr {$y - 0.6}] [expr {$x + 0.5}] [expr {$y + 0.6}]
        }
    }
}

# a tap leaves its plate into the channel and drops in metal4 onto its bus, a top plate
# through topmetal1 and an island of metal5, a bottom plate through a tab of metal5
proc caps1::draw_taps {} {
    foreach tap [taps] {
        lassign $tap k net x edge sign kind
        set y [track_y $k [net_track $k $net]]
        if {$kind eq "top"} {
            paint_box m6 [expr {$x - 0.82}] [expr {$edge - $sign * 0.9}] \
                [expr {$x + 0.82}] [expr {$edge + $sign * 1.24}]
            paint_box via5 [expr {$x - 0.31}] [expr {$edge + $sign * 0.3}] \
                [expr {$x + 0.31}] [expr {$edge + $sign * 0.92}]
            set reach [expr {$edge + $sign * 0.46}]
        } else {
            paint_box m5 [expr {$x - 0.3}] [expr {$edge - $sign * 0.1}] \
                [expr {$x + 0.3}] [expr {$edge + $sign * 0.92}]
            set reach [expr {$edge + $sign * 0.52}]
        }
        paint_box m4 [expr {$x - 0.15}] $reach [expr {$x + 0.15}] [expr {$y + $sign * 0.15}]
        paint_box via4 [expr {$x - 0.15}] $reach [expr {$x + 0.15}] [expr {$reach + $sign * 0.3}]
        island $x $y x
    }
}

# each bus runs from its spine to its farthest tap
proc caps1::draw_buses {} {
    variable tracks
    set reach [dict create]
    foreach tap [taps] {
        lassign $tap k net x
        dict lappend reach $k,$net $x
    }
    dict for {key xs} $reach {
        lassign [split $key ,] k net
        set y [track_y $k [net_track $k $net]]
        set spine [spine_x $net]
        lappend xs $spine
        paint_box m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$y - 0.15}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$y + 0.15}]
        island $spine $y y
    }
}

# spines run from the bottom of their lowest channel to the top of their highest, the c1
# spines on to their cg unit, so that each spine is as long as its mirror
proc caps1::draw_spines {} {
    variable tracks
    set span [dict create]
    for {set k 0} {$k <= 4} {incr k} {
        lassign [channel $k] low high
        foreach net [dict get $tracks $k] {
            if {![dict exists $span $net]} {dict set span $net [expr {$low + 0.2}]}
            dict set span $net [list [lindex [dict get $span $net] 0] [expr {$high - 0.2}]]
        }
    }
    dict for {net ends} $span {
        lassign $ends low high
        set x [spine_x $net]
        if {$net in {c1p_s c1n_s}} {set high [expr {[cg_tap_y] + 0.15}]}
        paint_box m4 [expr {$x - 0.15}] $low [expr {$x + 0.15}] $high
        label_port $net m4 [expr {$x - 0.15}] $low [expr {$x + 0.15}] [expr {$low + 0.5}]
    }
}

proc caps1::cg_y {} {
    variable plate
    return [expr {[unit_y 4] + $plate / 2 - 1.8}]
}

proc caps1::cg_tap_y {} {
    return [expr {[cg_y] - 0.61}]
}

# cg units at the top corners, outside the ring over their c1 spine
proc caps1::draw_cg {} {
    variable width
    set y [cg_y]
    set x [spine_x c1p_s]
    set plate_x [expr {$x - 1.62}]
    erase_box m5 0.0 [expr {$y - 1.5}] [expr {$plate_x + 4.7}] [expr {$y + 4.7}]
    erase_box m5 $width [expr {$y - 1.5}] [expr {$width - $plate_x - 4.7}] [expr {$y + 4.7}]
    place_unit Cgn $plate_x $y 2.9
    place_unit Cgp [expr {$width - $plate_x - 4.1}] $y 2.9

    foreach paint {paint_box mirror_box} {
        $paint m6 [expr {$x - 0.82}] [expr {$y + 0.9}] [expr {$x + 0.82}] [expr {$y - 1.24}]
        $paint via5 [expr {$x - 0.31}] [expr {$y - 0.3}] [expr {$x + 0.31}] [expr {$y - 0.92}]
        $paint via4 [expr {$x - 0.15}] [expr {$y - 0.46}] [expr {$x + 0.15}] [expr {$y - 0.76}]
        $paint m4 [expr {$x - 0.15}] [expr {$y - 0.46}] [expr {$x + 0.15}] [expr {$y - 0.76}]
    }

    label_port cgn_o m5 0.0 [expr {$y + 1.55}] [expr {$plate_x + 0.1}] [expr {$y + 2.55}]
    label_port cgp_o m5 [expr {$width - $plate_x - 0.1}] [expr {$y + 1.55}] $width [expr {$y + 2.55}]

    # ports with no device in the cell
    set y [expr {$y + 6.0}]
    label_port cgn_s m6 0.0 $y 2.0 [expr {$y + 2.0}]
    label_port c3n_s m6 3.7 $y 5.7 [expr {$y + 2.0}]
    label_port cgp_s m6 [expr {$width - 2.0}] $y $width [expr {$y + 2.0}]
    label_port c3p_s m6 [expr {$width - 5.7}] $y [expr {$width - 3.7}] [expr {$y + 2.0}]
}

# vias that tie the shields into one vss net
proc caps1::draw_ground_vias {} {
    variable tracks
    variable width
    variable height
    variable plate
    variable bottom
    for {set column -1} {$column <= 11} {incr column} {
        set x [gap_x $column]
        foreach y [list [expr {$bottom / 2}] [expr {[unit_y 4] + $plate + $bottom / 2}]] {
            square via5 $x $y 0.31
        }
        for {set k 0} {$k <= 4} {incr k} {
            lassign [channel $k] low high
            set middle [expr {($low + $high) / 2}]
            square via5 $x [expr {$middle - 1.8}] 0.31
            square via4 [expr {$x + 0.4}] [expr {$middle + 1.8}] 0.15
            square via3 [expr {$x + 0.4}] $middle 0.15
            set count [expr {2 * [llength [dict get $tracks $k]] + 1}]
            for {set index 0} {$index < $count} {incr index 2} {
                square via2 [expr {$x - 0.4}] [track_y $k $index] 0.15
            }
        }
    }

    # spine shields to the planes above and below, between the channels
    for {set row -1} {$row <= 3} {incr row} {
        set y [expr {[unit_y $row] + $plate / 2}]
        for {set index 0} {$index <= 10} {incr index 2} {
            set x [spine_offset $index]
            foreach via {via3 via4} shift {-1.0 1.0} {
                square $via $x [expr {$y + $shift}] 0.15
                square $via [expr {$width - $x}] [expr {$y + $shift}] 0.15
            }
        }
    }
}

# dummy ring on vss: each dummy tied to the grid on its outer side
proc caps1::draw_dummy_ties {} {
    variable plate
    for {set row -1} {$row <= 4} {incr row} {
        for {set column -1} {$column <= 10} {incr column} {
            if {$row >= 0 && $row <= 3 && $column >= 0 && $column <= 9} continue
            set x [unit_x $column]
            set y [expr {[unit_y $row] + $plate / 2}]
            if {$column <= 4} {
                set grid [gap_x $column]
                paint_box m5 $grid [expr {$y - 0.5}] [expr {$x + 0.1}] [expr {$y + 0.5}]
                paint_box m6 $grid [expr {$y - 0.82}] [expr {$x + 0.9}] [expr {$y + 0.82}]
            } else {
                set grid [gap_x [expr {$column + 1}]]
                paint_box m5 [expr {$x + $plate - 0.1}] [expr {$y - 0.5}] $grid [expr {$y + 0.5}]
                paint_box m6 [expr {$x + $plate - 0.9}] [expr {$y - 0.82}] $grid [expr {$y + 0.82}]
            }
        }
    }
    label_port vss m5 0.0 0.0 4.0 0.5
}

proc draw_caps1 {} {
    caps1::draw_units
    caps1::draw_shields
    caps1::draw_cg
    caps1::cut_shields
    caps1::draw_taps
    caps1::draw_buses
    caps1::draw_spines
    caps1::draw_ground_vias
    caps1::draw_dummy_ties
}
