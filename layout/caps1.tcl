namespace eval caps1 {
    variable pitch 17.0
    variable plate 16.4
    variable left 11.5
    variable width [expr {2 * $left + 12 * $pitch - ($pitch - $plate)}]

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

    # top-plate tracks: offset in the row, exit side, spine edges counted from that side
    variable top_nets {
        sum_p {-2.0 left 6.1 10.1}
        c1p_s {-6.0 left 0.0 4.1}
        c1n_s {6.0 right 0.0 4.1}
        sum_n {2.0 right 6.1 10.1}
    }

    # driven tracks: offset in the column, spine height
    variable driven_nets {
        c1p_i {-6.0 3.0} c1n_i {6.0 5.0}
        outp {-3.6 7.0} outn {3.6 9.0}
        c3p_o {-1.2 11.0} c3n_o {1.2 13.0}
    }

    variable port_order {
        vss c1p_i c1p_s c1n_i c1n_s sum_p sum_n outp outn
        c3p_o c3p_s c3n_o c3n_s cgp_o cgp_s cgn_o cgn_s
    }
}

proc caps1::centre_x {column} {
    variable left
    variable pitch
    variable plate
    return [expr {$left + ($column + 1) * $pitch + $plate / 2}]
}

proc caps1::centre_y {row} {
    variable pitch
    variable plate
    return [expr {($row + 1) * $pitch + $plate / 2}]
}

proc caps1::paint_box {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# mirror of a box about the vertical centre line
proc caps1::mirror_box {layer x1 y1 x2 y2} {
    variable width
    paint_box $layer [expr {$width - $x2}] $y1 [expr {$width - $x1}] $y2
}

proc caps1::place_unit {name x y size} {
    box values ${x}um ${y}um ${x}um ${y}um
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
    variable pitch
    variable left
    set count [dict create]
    for {set row -1} {$row <= 4} {incr row} {
        for {set column -1} {$column <= 10} {incr column} {
            set x [expr {$left + ($column + 1) * $pitch}]
            set y [expr {($row + 1) * $pitch}]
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

# dummy ring on vss: both plates bridged around the ring
proc caps1::draw_dummy_ring {} {
    variable pitch
    variable left
    set ring {}
    for {set column -1} {$column <= 10} {incr column} {lappend ring [list $column -1]}
    for {set row 0} {$row <= 4} {incr row} {lappend ring [list 10 $row]}
    for {set column 9} {$column >= -1} {incr column -1} {lappend ring [list $column 4]}
    for {set row 3} {$row >= -1} {incr row -1} {lappend ring [list -1 $row]}

    foreach from [lrange $ring 0 end-1] to [lrange $ring 1 end] {
        set x1 [centre_x [lindex $from 0]]
        set y1 [centre_y [lindex $from 1]]
        set x2 [centre_x [lindex $to 0]]
        set y2 [centre_y [lindex $to 1]]
        if {$y1 == $y2} {
            set xa [expr {min($x1, $x2) + 6.0}]
            set xb [expr {max($x1, $x2) - 6.0}]
            foreach layer {m5 m6} {paint_box $layer $xa [expr {$y1 - 2.0}] $xb [expr {$y1 + 2.0}]}
        } else {
            set ya [expr {min($y1, $y2) + 6.0}]
            set yb [expr {max($y1, $y2) - 6.0}]
            foreach layer {m5 m6} {paint_box $layer [expr {$x1 - 2.0}] $ya [expr {$x1 + 2.0}] $yb}
        }
    }

    # topvia1 joins the plates in the gaps next to the four corners, clear of every mim
    foreach {column row} {-1 -1 9 -1 -1 4 9 4} {
        set x [expr {[centre_x $column] + $pitch / 2}]
        set y [centre_y $row]
        paint_box via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    }

    label_port vss m5 $left 0.0 [expr {$left + 4.0}] 0.5
}

# top-plate tracks run in topmetal2 over the plates and driven tracks in metal4 under them,
# so the plates keep the two apart; they meet only where they cross the gaps, at right angles
proc caps1::draw_top_routes {} {
    variable map
    variable plates
    variable top_nets
    variable width
    dict for {net spec} $top_nets {
        lassign $spec offset side spine_x1 spine_x2
        set low {}
        set high {}
        for {set row 0} {$row <= 3} {incr row} {
            set y [expr {[centre_y $row] + $offset}]
            set columns {}
            for {set column 0} {$column <= 9} {incr column} {
                if {[lindex [dict get $plates [lindex $map $row $column]] 0] eq $net} {
                    lappend columns $column
                }
            }
            if {$columns eq {}} continue
            set low [expr {$low eq {} ? $y : min($low, $y)}]
            set high [expr {$high eq {} ? $y : max($high, $y)}]
            foreach column $columns {
                set x [centre_x $column]
                paint_box via6 [expr {$x - 2.0}] [expr {$y - 1.0}] [expr {$x + 2.0}] [expr {$y + 1.0}]
            }
            if {$side eq "left"} {
                set far [expr {[centre_x [lindex $columns end]] + 2.0}]
                paint_box m7 $spine_x1 [expr {$y - 1.0}] $far [expr {$y + 1.0}]
                paint_box via6 $spine_x1 [expr {$y - 1.0}] $spine_x2 [expr {$y + 1.0}]
            } else {
                set far [expr {$width - [centre_x [lindex $columns 0]] + 2.0}]
                mirror_box m7 $spine_x1 [expr {$y - 1.0}] $far [expr {$y + 1.0}]
                mirror_box via6 $spine_x1 [expr {$y - 1.0}] $spine_x2 [expr {$y + 1.0}]
            }
        }
        set spine [list $spine_x1 [expr {$low - 1.0}] $spine_x2 [expr {$high + 1.0}]]
        if {$side eq "left"} {
            paint_box m6 {*}$spine
            label_port $net m6 $spine_x1 [expr {$low - 1.0}] $spine_x2 [expr {$low + 1.0}]
        } else {
            mirror_box m6 {*}$spine
            label_port $net m6 [expr {$width - $spine_x2}] [expr {$low - 1.0}] \
                [expr {$width - $spine_x1}] [expr {$low + 1.0}]
        }
    }
}

# bottom plates: metal4 down each column under the plates, metal3 spines under the bottom dummy row
proc caps1::draw_driven_routes {} {
    variable map
    variable plates
    variable driven_nets
    variable width
    variable plate
    dict for {net spec} $driven_nets {
        lassign $spec offset spine_y
        set spine_x1 {}
        set spine_x2 {}
        for {set column 0} {$column <= 9} {incr column} {
            set rows {}
            for {set row 0} {$row <= 3} {incr row} {
                if {[lindex [dict get $plates [lindex $map $row $column]] 1] eq $net} {
                    lappend rows $row
                }
            }
            if {$rows eq {}} continue
            set x1 [expr {[centre_x $column] + $offset - 0.5}]
            set x2 [expr {$x1 + 1.0}]
            # via4 lands on the rim of the bottom plate, clear of the mim
            foreach row $rows {
                set bottom [expr {[centre_y $row] - $plate / 2}]
                paint_box via4 $x1 [expr {$bottom + 0.1}] $x2 [expr {$bottom + 0.5}]
            }
            set top [expr {[centre_y [lindex $rows end]] - $plate / 2 + 0.6}]
            paint_box m4 $x1 [expr {$spine_y - 0.5}] $x2 $top
            paint_box via3 $x1 [expr {$spine_y - 0.5}] $x2 [expr {$spine_y + 0.5}]
            set spine_x1 [expr {$spine_x1 eq {} ? $x1 : min($spine_x1, $x1)}]
            set spine_x2 [expr {$spine_x2 eq {} ? $x2 : max($spine_x2, $x2)}]
        }
        set y1 [expr {$spine_y - 0.5}]
        set y2 [expr {$spine_y + 0.5}]
        if {$offset < 0} {
            paint_box m3 0.0 $y1 $spine_x2 $y2
            label_port $net m3 0.0 $y1 1.0 $y2
        } else {
            paint_box m3 $spine_x1 $y1 $width $y2
            label_port $net m3 [expr {$width - 1.0}] $y1 $width $y2
        }
    }
}

# cg units at the top corners, off the ring, on the end of their c1 spine
proc caps1::draw_cg {} {
    variable width
    set y [expr {[centre_y 4] - 2.05}]
    place_unit Cgn 0.0 $y 2.9
    place_unit Cgp [expr {$width - 4.1}] $y 2.9

    set spine_top [expr {[centre_y 3] - 7.0}]
    paint_box m6 1.05 $spine_top 3.05 [expr {$y + 2.05}]
    mirror_box m6 1.05 $spine_top 3.05 [expr {$y + 2.05}]

    label_port cgn_o m5 0.0 [expr {$y + 1.05}] 0.5 [expr {$y + 3.05}]
    label_port cgp_o m5 [expr {$width - 0.5}] [expr {$y + 1.05}] $width [expr {$y + 3.05}]

    # ports with no device in the cell
    set y [expr {[centre_y 4] + 4.3}]
    label_port cgn_s m6 0.0 $y 2.0 [expr {$y + 2.0}]
    label_port c3n_s m6 3.7 $y 5.7 [expr {$y + 2.0}]
    label_port cgp_s m6 [expr {$width - 2.0}] $y $width [expr {$y + 2.0}]
    label_port c3p_s m6 [expr {$width - 5.7}] $y [expr {$width - 3.7}] [expr {$y + 2.0}]
}

proc draw_caps1 {} {
    caps1::draw_units
    caps1::draw_dummy_ring
    caps1::draw_top_routes
    caps1::draw_driven_routes
    caps1::draw_cg
}
