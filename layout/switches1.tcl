namespace eval switches1 {
    variable pitch 0.48
    variable column 1.6
    variable driver_column 1.44
    variable y
    variable track_y
    variable points
    variable labelled
}

proc switches1::um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc switches1::fill {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc switches1::vwire {layer x y1 y2} {
    fill $layer [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
}

proc switches1::hwire {layer y x1 x2} {
    fill $layer $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
}

# even metals run vertically, odd metals horizontally
proc switches1::via {n x y} {
    foreach metal [list $n [expr {$n + 1}]] {
        if {$metal == 1} {
            fill m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        } elseif {$metal % 2} {
            fill m$metal [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
        } else {
            fill m$metal [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
        }
    }
    fill via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc switches1::pin {net layer x y1 y2} {
    variable labelled
    if {[info exists labelled($net)]} return
    set labelled($net) 1
    fill $layer [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
    label $net c $layer
    port make
}

# the gate pad ends at edge, below an nmos and above a pmos; returns the stretch
# of the source and drain stripes and the height where the gate meets metal2
proc switches1::mos {name type w l x edge} {
    set out [expr {$type eq "nmos" ? -1 : 1}]
    set y [expr {$edge - $out * ($w / 2.0 + 0.27)}]
    set centre [expr {$y - $out * 0.095}]
    set contacts [expr {$out < 0 ? {topc 0 botc 1} : {topc 1 botc 0}}]
    set gate [expr {$edge - $out * 0.145}]

    # under 1 um the generator's gate via sits 0.12 um from the drain and source metal2
    # (M2.b), so these gates leave on metal1 and take their via1 beyond the pad
    if {$w < 1} {
        lappend contacts viagate 0
        set gate [expr {$edge + $out * 0.25}]
        fill m1 [expr {$x - 0.15}] [expr {$edge - $out * 0.145}] [expr {$x + 0.15}] $gate
        via 1 $x $gate
    }
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf 1 guard 0 {*}$contacts
    set def [instance list celldef $name]
    select cell $name
    delete
    getcell $def child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
    return [list [expr {$centre - $w / 2.0 + 0.15}] [expr {$centre + $w / 2.0 - 0.15}] $gate]
}

# stripes pass a gate pad this far off the gate centre, clear of its metal2
proc switches1::offset {l} {
    return [expr {$l >= 0.5 ? 0.46 : 0.42}]
}

proc switches1::channel {name base slots} {
    variable pitch
    variable track_y
    set y $base
    foreach slot $slots {
        foreach net $slot {
            set track_y($name,$net) $y
        }
        set y [expr {$y + $pitch}]
    }
    return [expr {$y - $pitch}]
}

# metal2 to the net's track, 0.8 um at least (M2.d)
proc switches1::drop {channel net x y} {
    variable track_y
    variable points
    set track $track_y($channel,$net)
    set way [expr {$track > $y ? 1 : -1}]
    vwire m2 $x $y [expr {$track + $way * max(0.15, 0.8 - abs($track - $y))}]
    via 2 $x $track
    lappend points($channel,$net) $x
}

# metal4 trunk through its channels
proc switches1::trunk {net x bottom channels} {
    variable track_y
    variable points
    set top $bottom
    foreach channel $channels {
        set track $track_y($channel,$net)
        via 3 $x $track
        lappend points($channel,$net) $x
        set top [expr {max($top, $track)}]
    }
    vwire m4 $x $bottom $top
}

# driver output onto a metal4 trunk
proc switches1::lift {net x side channel} {
    variable y
    set trunk_x [expr {$x + 0.45 * $side}]
    via 2 $x $y(lift)
    hwire m3 $y(lift) [expr {$x - 0.15 * $side}] [expr {$trunk_x + 0.15 * $side}]
    via 3 $trunk_x $y(lift)
    trunk $net $trunk_x $y(lift) $channel
}

proc switches1::tracks {} {
    variable track_y
    variable points
    foreach key [array names points] {
        set xs [lsort -real $points($key)]
        hwire m3 $track_y($key) [expr {[lindex $xs 0] - 0.15}] [expr {[lindex $xs end] + 0.15}]
    }
}

proc switches1::tap {type x1 x2 y} {
    fill $type $x1 [expr {$y - 0.18}] $x2 [expr {$y + 0.18}]
    fill [string map {sd sc} $type] [expr {$x1 + 0.1}] [expr {$y - 0.08}] [expr {$x2 - 0.1}] [expr {$y + 0.08}]
}

# one switch column; inner and outer are {net up|down|over} for the stripes toward and away from x = 0;
# an over stripe stays short and joins the next column's inner stripe, taken at the 0.42 um shift
proc switches1::switch_column {x nmos pmos inner outer} {
    variable y
    variable track_y
    variable points
    variable column
    set spans {}
    set shift 0.42
    foreach {device type gate_row track} [list $nmos nmos switch_ngate C1s $pmos pmos switch_pgate C3] {
        if {$device eq ""} {
            continue
        }
        lassign $device name w l gate
        lassign [mos $name $type $w $l $x $y($gate_row)] low high gate_y
        lappend spans $low $high
        drop $track $gate $x $gate_y
        set shift [expr {max($shift, [offset $l])}]
    }

    # source and drain stripes
    set low [tcl::mathfunc::min {*}$spans]
    set high [tcl::mathfunc::max {*}$spans]
    set side [expr {$x < 0 ? -1 : 1}]
    foreach {end stripe} [list $inner [expr {$x - $side * $shift}] $outer [expr {$x + $side * $shift}]] {
        lassign $end net direction
        if {$direction eq "down"} {
            drop C1s $net $stripe $high
            continue
        }
        if {$direction eq "over"} {
            set link [expr {($low + $high) / 2}]
            set reach [expr {$x + $side * ($column - 0.42)}]
            vwire m2 $stripe $low $high
            via 2 $stripe $link
            via 2 $reach $link
            hwire m3 $link $stripe $reach
            continue
        }
        vwire m2 $stripe $low $y(top)
        pin $net m2 $stripe [expr {$y(top) - 0.4}] $y(top)
        if {[info exists track_y(C4,$net)]} {
            via 2 $stripe $track_y(C4,$net)
            lappend points(C4,$net) $stripe
        }
    }
    return [list $low $high]
}

# transmission gate, pull device and complement gate of one driver output pair;
# the group runs from its transmission gate at x in direction side
proc switches1::driver_group {name phase phase_b out out_b control control_b x side} {
    variable y
    variable driver_column
    set pull [expr {$x + $side * $driver_column}]
    set complement [expr {$x + 2 * $side * $driver_column}]

    # transmission gates
    foreach {column suffix input} [list $x t $phase $complement bt $phase_b] {
        drop C0 $control_b $column [lindex [mos M$name${suffix}n nmos 1 0.13 $column $y(driver_ngate)] 2]
        drop C1d $control $column [lindex [mos M$name${suffix}p pmos 2 0.3 $column $y(driver_pgate)] 2]
        set toward [expr {$column == $x ? $side : -$side}]
        drop C1d $input [expr {$column - $toward * 0.42}] $y(driver_stripes)
    }
    vwire m2 [expr {$x + $side * 0.42}] $y(driver_stripes) $y(lift)
    lift $out [expr {$x + $side * 0.42}] [expr {-$side}] C1s
    drop C1d $out_b [expr {$complement - $side * 0.42}] $y(driver_stripes)

    # pull-down to vss
    lassign [mos M${name}pd nmos 0.5 0.13 $pull $y(driver_ngate)] low high gate
    drop C0 $control $pull $gate
    hwire m2 [expr {($low + $high) / 2}] [expr {$x + $side * 0.42}] [expr {$pull - $side * 0.42}]
    vwire m2 [expr {$pull - $side * 0.42}] $low $high
    vwire m2 [expr {$pull + $side * 0.42}] $low $y(ptap)
    via 1 [expr {$pull + $side * 0.42}] $y(ptap)

    # pull-up to vdd
    lassign [mos M${name}pu pmos 0.5 0.3 $pull $y(driver_pgate)] low high gate
    drop C1d $control_b $pull $gate
    hwire m2 [expr {($low + $high) / 2}] [expr {$pull + $side * 0.42}] [expr {$complement - $side * 0.42}]
    vwire m2 [expr {$pull + $side * 0.42}] $low $high
    vwire m2 [expr {$pull - $side * 0.42}] $y(ntap) $high
    via 1 [expr {$pull - $side * 0.42}] $y(ntap)
}

proc draw_switches1 {} {
    namespace upvar switches1 y y pitch pitch column column driver_column driver_column
    namespace eval switches1 {
        array unset track_y
        array unset points
        array unset labelled
    }

    # rows and channels, bottom up; taps sit 0.3 um clear of the tallest device of each row
    set y(driver_ngate) [expr {[switches1::channel C0 0.8 {chop chop_b y y_b}] + 0.5}]
    set y(driver_stripes) [expr {$y(driver_ngate) + 0.5}]
    set y(ptap) [expr {$y(driver_ngate) + 2.03}]
    set y(ntap) [expr {$y(ptap) + 1.0}]
    set y(driver_pgate) [expr {$y(ntap) + 2.945}]
    set y(lift) [expr {[switches1::channel C1d [expr {$y(driver_pgate) + 0.5}] {
        chop chop_b y y_b ph1d ph1d_b ph2d ph2d_b {str_b crs_b} dy_b dny_b
    }] + 0.5}]
    set y(switch_ngate) [expr {[switches1::channel C1s [expr {$y(lift) + 0.55}] {
        ph1 ph2 reset ph1d ph2d str crs {dny dy} inp inn refp refn vsref {outp2 outn2}
    }] + 0.5}]
    set y(switch_ptap) [expr {$y(switch_ngate) + 9.03}]
    set y(switch_ntap) [expr {$y(switch_ptap) + 1.0}]
    set y(switch_pgate) [expr {$y(switch_ntap) + 8.945}]
    set top_gate [switches1::channel C3 [expr {$y(switch_pgate) + 0.5}] {ph1d_b str_b crs_b {dy_b dny_b}}]
    set top_plate [switches1::channel C4 [expr {$top_gate + $pitch}] {
        {c1p_i c1p_s c1n_i c1n_s} {outp outn}
    }]
    set y(top) [expr {$top_plate + 0.6}]

    # switch columns of the p side; the n side takes the mirrored names
    set columns {
        1 {Mc3pon 8 0.5 ph1d}   {Mc3pop 8 0.3 ph1d_b} {c3p_o up}  {outp up}
        2 {Mcgpon 0.5 0.5 ph1d} {}                    {cgp_o up}  {outp2 down}
        3 {Minspn 2 0.3 str}    {Minspp 4 0.3 str_b}  {inp down}  {c1p_i up}
        4 {Mincpn 2 0.3 crs}    {Mincpp 4 0.3 crs_b}  {c1p_i up}  {inn down}
        5 {}                    {Mdacpp 4 0.13 dy_b}  {refp down} {c1p_i up}
        6 {Mdacpn 2 0.13 dny}   {}                    {c1p_i up}  {refn down}
        7 {Mrstp 1 0.5 reset}   {}                    {outp up}   {sum_p over}
        8 {Mc1ps2 5.3 0.13 ph2} {}                    {sum_p up}  {c1p_s up}
        9 {Mc1ps1 5.3 0.13 ph1} {}                    {c1p_s up}  {vsref down}
    }
    set mirror {
        Mc3pon Mc3non Mc3pop Mc3nop Mcgpon Mcgnon Minspn Minsnn Minspp Minsnp
        Mincpn Mincnn Mincpp Mincnp Mdacpp Mdacnp Mdacpn Mdacnn Mrstp Mrstn
        Mc1ps2 Mc1ns2 Mc1ps1 Mc1ns1 c3p_o c3n_o outp outn cgp_o cgn_o outp2 outn2
        inp inn inn inp c1p_i c1n_i dy_b dny_b dny dy sum_p sum_n c1p_s c1n_s
    }
    foreach side {-1 1} {
        foreach {index nmos pmos inner outer} $columns {
            if {$side > 0} {
                foreach part {nmos pmos inner outer} {
                    set $part [lmap word [set $part] {expr {[dict exists $mirror $word] ? [dict get $mirror $word] : $word}}]
                }
            }
            set extent($index,$side) [switches1::switch_column [expr {$side * $index * $column}] $nmos $pmos $inner $outer]
        }
    }

    # vss shield beside the reset switch; outp coupling onto sum_p sits across C2 and moves the stage pole
    foreach side {-1 1} {
        set x [expr {$side * 7 * $column}]
        switches1::vwire m2 $x [lindex $extent(7,$side) 1] $y(top)
        switches1::via 1 $x $y(switch_ptap)
    }

    # shared c3 and cg shorting switches on the centre line
    set c3 [switches1::mos Mc3sh nmos 4 0.5 0 $y(switch_ngate)]
    set cg [switches1::mos Mcgsh nmos 0.5 0.13 0 [expr {$y(switch_ngate) + 5.0}]]
    switches1::drop C1s ph2d 0 [lindex $cg 2]
    set c3_stripe [expr {$column - [switches1::offset 0.5]}]
    foreach side {-1 1} {
        foreach {span shift reach} [list $c3 [switches1::offset 0.5] $c3_stripe $cg 0.42 [expr {$c3_stripe + $column}]] {
            lassign $span low high
            set link [expr {($low + $high) / 2}]
            switches1::vwire m2 [expr {$side * $shift}] [expr {min($low, $link - 0.4)}] [expr {max($high, $link + 0.4)}]
            switches1::via 2 [expr {$side * $shift}] $link
            switches1::via 2 [expr {$side * $reach}] $link
            switches1::hwire m3 $link [expr {$side * $shift}] [expr {$side * $reach}]
        }
    }

    # gate drivers
    foreach {name phase control control_b slot side} {
        str ph1d chop chop_b -6 1   dny ph2d y y_b -3 1   dy ph2d y_b y 3 -1   crs ph1d chop_b chop 6 -1
    } {
        switches1::driver_group $name $phase ${phase}_b $name ${name}_b $control $control_b [expr {$slot * $driver_column}] $side
    }

    lassign [switches1::mos Mchopn nmos 0.5 0.13 0 $y(driver_ngate)] low high gate
    switches1::drop C0 chop 0 $gate
    switches1::vwire m2 -0.42 $low $y(ptap)
    switches1::via 1 -0.42 $y(ptap)
    lassign [switches1::mos Mchopp pmos 1 0.3 0 $y(driver_pgate)] plow phigh gate
    switches1::drop C1d chop 0 $gate
    switches1::vwire m2 -0.42 $y(ntap) $phigh
    switches1::via 1 -0.42 $y(ntap)
    switches1::drop C1d chop_b 0.42 $low

    # pins and links on metal4
    foreach {net slot channels} {
        ph1d_b 0 {C1d C3}   ph1d -3 {C1d C1s}  ph2d 3 {C1d C1s}  chop -4 {C0 C1d}
        y -5 {C0 C1d}       y_b 5 {C0 C1d}     ph2d_b -6 {C1d}   reset 6 {C1s}
        ph1 -7 {C1s}        ph2 7 {C1s}
        inp -20 {C1s}       inn 20 {C1s}       refp -21 {C1s}    refn 21 {C1s}
        outp2 -22 {C1s}     outn2 22 {C1s}     vsref -23 {C1s}
    } {
        switches1::trunk $net [expr {$slot * $pitch}] 0 $channels
        switches1::pin $net m4 [expr {$slot * $pitch}] 0 0.4
    }
    foreach {net slot from to} {
        str_b -1 C1d C3  crs_b 1 C1d C3  dy_b -2 C1d C3  dny_b 2 C1d C3  chop_b 4 C0 C1d
    } {
        switches1::trunk $net [expr {$slot * $pitch}] [set switches1::track_y($from,$net)] [list $from $to]
    }
    switches1::tracks

    # wells and taps
    set driver_edge [expr {6 * $driver_column + 0.9}]
    set switch_edge [expr {9 * $column + 0.6}]
    set well_edge [expr {5 * $column + 0.9}]
    foreach {edge tap pgate} [list $driver_edge ntap driver_pgate $well_edge switch_ntap switch_pgate] {
        switches1::fill nwell -$edge [expr {$y($tap) - 0.43}] $edge [expr {$y($pgate) + 0.1}]
        switches1::tap nsd [expr {0.3 - $edge}] [expr {$edge - 0.3}] $y($tap)
    }
    switches1::tap psd -$driver_edge $driver_edge $y(ptap)
    switches1::tap psd -$switch_edge $switch_edge $y(switch_ptap)

    # supply rails and bars at both sides
    foreach {net bar rails} [list vss [expr {$switch_edge + 1.0}] [list $y(ptap) $y(switch_ptap)] \
                                 vdd [expr {$switch_edge + 0.4}] [list $y(ntap) $y(switch_ntap)]] {
        foreach side {-1 1} {
            foreach rail $rails {
                switches1::fill m1 [expr {$side * ($bar + 0.15)}] [expr {$rail - 0.18}] 0 [expr {$rail + 0.18}]
                switches1::via 1 [expr {$side * $bar}] $rail
            }
            switches1::vwire m2 [expr {$side * $bar}] {*}$rails
        }
        switches1::pin $net m2 -$bar [expr {[lindex $rails 1] - 2}] [lindex $rails 1]
    }

    # ports that connect nothing here, as in the schematic
    foreach net {c3p_s cgp_s cgn_s c3n_s} x {-0.69 -0.23 0.23 0.69} {
        switches1::pin $net m2 $x [expr {$y(top) - 0.8}] $y(top)
    }
}
