proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# via from metal n to n+1 over a rectangle; both metals enclose it by 0.05
proc via {n x1 y1 x2 y2} {
    set e 0.05
    rect m$n [expr {$x1 - $e}] [expr {$y1 - $e}] [expr {$x2 + $e}] [expr {$y2 + $e}]
    rect m[expr {$n + 1}] [expr {$x1 - $e}] [expr {$y1 - $e}] [expr {$x2 + $e}] [expr {$y2 + $e}]
    rect via$n $x1 $y1 $x2 $y2
}

proc stack {x y from to} {
    for {set n $from} {$n < $to} {incr n} {
        via $n [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
}

proc tap {kind x1 y1 x2 y2} {
    rect ${kind}sd $x1 $y1 $x2 $y2
    rect ${kind}sc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect m1 $x1 $y1 $x2 $y2
}

proc ring {kind x1 y1 x2 y2 {width 0.6}} {
    tap $kind $x1 $y1 $x2 [expr {$y1 + $width}]
    tap $kind $x1 [expr {$y2 - $width}] $x2 $y2
    tap $kind $x1 $y1 [expr {$x1 + $width}] $y2
    tap $kind [expr {$x2 - $width}] $y1 $x2 $y2
}

proc pin {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    select area label
    port make
    select clear
}

# place a generated device centred at (cx, cy); turn 90 degrees when asked
proc device {name type cx cy w l nf {turn 0}} {
    box values 0 0 0 0
    magic::gencell sg13g2::$type $name w $w l $l nf $nf guard 0 doports 0 \
        viasrc 0 viadrn 0 viagate 0
    select cell $name
    if {$turn} {
        clockwise 90
    }
    lassign [box values] x1 y1 x2 y2
    move to [um [expr {$cx - ($x2 - $x1) / 2.0}]] [um [expr {$cy - ($y2 - $y1) / 2.0}]]
    select clear
}

proc strip_x {cx l nf j} {
    return [expr {$cx + ($j - $nf / 2.0) * ($l + 0.38)}]
}

proc gate_x {cx l nf k} {
    return [expr {$cx + ($k + 0.5 - $nf / 2.0) * ($l + 0.38)}]
}

# via1 from the listed source/drain strips to a metal2 strap between y1 and y2
proc strips_to_strap {cx l nf strips y1 y2} {
    foreach j $strips {
        set x [strip_x $cx $l $nf $j]
        via 1 [expr {$x - 0.1}] [expr {$y1 + 0.05}] [expr {$x + 0.1}] [expr {$y2 - 0.05}]
    }
}

proc strap {x1 y1 x2 y2} {
    rect m2 $x1 $y1 $x2 $y2
}

# metal1 from the listed fingers' gate contacts (top or bottom) to a bar
proc gates_to_bar {cx cy w l nf fingers side bar} {
    set pad [expr {$cy + $side * ($w / 2.0 + 0.22)}]
    foreach k $fingers {
        set x [gate_x $cx $l $nf $k]
        rect m1 [expr {$x - 0.2}] $pad [expr {$x + 0.2}] $bar
    }
}

# a gate contact left open is too small for metal1 alone; widen it outward
proc widen_pads {cx cy w l nf fingers side} {
    set pad [expr {$cy + $side * ($w / 2.0 + 0.22)}]
    foreach k $fingers {
        set x [gate_x $cx $l $nf $k]
        rect m1 [expr {$x - $l / 2.0 + 0.02}] [expr {$pad - $side * 0.08}] \
            [expr {$x + $l / 2.0 - 0.02}] [expr {$pad + $side * 0.14}]
    }
}

# dummy of one finger: gate contact joined to its outer strip
proc tie_dummy {cx cy w l side} {
    set x [expr {$cx + $side * ($l + 0.38) / 2.0}]
    set inner [expr {$x - $side * 0.3}]
    rect m1 $inner [expr {$cy + $w / 2.0 - 0.5}] [expr {$x + $side * 0.13}] [expr {$cy + $w / 2.0 + 0.30}]
}

proc series {from to} {
    set result {}
    for {set j $from} {$j <= $to} {incr j 2} {
        lappend result $j
    }
    return $result
}

# small switch: left and right strips reach metal2 stubs going down to
# their tracks, the gate reaches a metal2 stub going up to its track
proc place_switch {name type xs ys w l gate left right} {
    global track
    device $name $type $xs $ys $w $l 1
    set half [expr {($l + 0.38) / 2.0}]
    foreach side {-1 1} net [list $left $right] {
        set strip [expr {$xs + $side * $half}]
        set x [expr {$strip + $side * 0.45}]
        rect m1 $x [expr {$ys - 0.15}] $strip [expr {$ys + 0.15}]
        via 1 [expr {$x - 0.1}] [expr {$ys - 0.1}] [expr {$x + 0.1}] [expr {$ys + 0.1}]
        rect m2 [expr {$x - 0.13}] $ys [expr {$x + 0.13}] [expr {$track($net) - 0.15}]
        via 2 [expr {$x - 0.1}] [expr {$track($net) - 0.1}] [expr {$x + 0.1}] [expr {$track($net) + 0.1}]
    }
    rect m1 [expr {$xs - 0.13}] [expr {$ys - $w / 2.0 - 0.5}] [expr {$xs + 0.13}] [expr {$ys - $w / 2.0 - 0.14}]
    set pad [expr {$ys + $w / 2.0 + 0.22}]
    set y [expr {$pad + 0.5}]
    rect m1 [expr {$xs - 0.13}] $pad [expr {$xs + 0.13}] $y
    via 1 [expr {$xs - 0.1}] [expr {$y - 0.1}] [expr {$xs + 0.1}] [expr {$y + 0.1}]
    rect m2 [expr {$xs - 0.13}] $y [expr {$xs + 0.13}] [expr {$track($gate) + 0.15}]
    via 2 [expr {$xs - 0.1}] [expr {$track($gate) - 0.1}] [expr {$xs + 0.1}] [expr {$track($gate) + 0.1}]
}

proc draw_ota1 {} {
    global track

    set edge 41.6

    # pmos loads and tail
    set yb 0.0
    device xmln sg13_lv_pmos -20.62 $yb 4 1 7
    device xmt sg13_lv_pmos 0 $yb 4 1 21
    device xmlp sg13_lv_pmos 20.62 $yb 4 1 7
    rect m1 -25.6 [expr {$yb + 2.14}] 25.6 [expr {$yb + 2.95}]
    strap -25.6 [expr {$yb + 0.25}] 25.6 [expr {$yb + 1.75}]
    strips_to_strap -20.62 1 7 [series 0 6] [expr {$yb + 0.25}] [expr {$yb + 1.75}]
    strips_to_strap 0 1 21 [series 1 21] [expr {$yb + 0.25}] [expr {$yb + 1.75}]
    strips_to_strap 20.62 1 7 [series 1 7] [expr {$yb + 0.25}] [expr {$yb + 1.75}]
    strap -25.5 [expr {$yb - 1.75}] -15.74 [expr {$yb - 0.25}]
    strap -14.55 [expr {$yb - 1.75}] 14.55 [expr {$yb - 0.25}]
    strap 15.74 [expr {$yb - 1.75}] 25.5 [expr {$yb - 0.25}]
    strips_to_strap -20.62 1 7 [series 1 7] [expr {$yb - 1.75}] [expr {$yb - 0.25}]
    strips_to_strap 0 1 21 [series 0 20] [expr {$yb - 1.75}] [expr {$yb - 0.25}]
    strips_to_strap 20.62 1 7 [series 0 6] [expr {$yb - 1.75}] [expr {$yb - 0.25}]
    pin vbp m1 0 [expr {$yb + 2.75}]

    # vdd rail and n-well tap
    set rail [expr {$yb + 3.4}]
    tap n -26.0 $rail 26.0 [expr {$rail + 0.6}]
    via 1 -25.9 [expr {$rail + 0.1}] 25.9 [expr {$rail + 0.5}]
    strap -40.8 [expr {$rail + 0.05}] 26.0 [expr {$rail + 0.55}]
    foreach x {-20.62 -7.0 7.0 20.62} {
        strap [expr {$x - 0.5}] [expr {$yb + 1.5}] [expr {$x + 0.5}] [expr {$rail + 0.3}]
    }
    pin vdd m2 -35.0 [expr {$rail + 0.3}]

    # pmos cascodes and tail switch
    set yc [expr {$yb - 5.2}]
    device xmpcn sg13_lv_pmos -20.62 $yc 4 1 7
    device xmpcp sg13_lv_pmos 20.62 $yc 4 1 7
    device xmts sg13_lv_pmos 0 $yc 24 0.3 1 1
    rect m1 -25.6 [expr {$yc - 2.95}] 25.6 [expr {$yc - 2.55}]
    rect m1 -25.6 [expr {$yc - 2.95}] -15.64 [expr {$yc - 2.14}]
    rect m1 15.64 [expr {$yc - 2.95}] 25.6 [expr {$yc - 2.14}]
    pin vbpc m1 0 [expr {$yc - 2.75}]
    strap -25.5 [expr {$yc + 0.25}] -15.74 [expr {$yc + 1.75}]
    strap 15.74 [expr {$yc + 0.25}] 25.5 [expr {$yc + 1.75}]
    strips_to_strap -20.62 1 7 [series 0 6] [expr {$yc + 0.25}] [expr {$yc + 1.75}]
    strips_to_strap 20.62 1 7 [series 1 7] [expr {$yc + 0.25}] [expr {$yc + 1.75}]
    strap -25.5 [expr {$yc - 1.75}] -15.74 [expr {$yc - 0.25}]
    strap 15.74 [expr {$yc - 1.75}] 25.5 [expr {$yc - 0.25}]
    strips_to_strap -20.62 1 7 [series 1 7] [expr {$yc - 1.75}] [expr {$yc - 0.25}]
    strips_to_strap 20.62 1 7 [series 0 6] [expr {$yc - 1.75}] [expr {$yc - 0.25}]
    foreach x {-23.0 -18.2 18.2 23.0} {
        strap [expr {$x - 0.5}] [expr {$yc + 1.5}] [expr {$x + 0.5}] [expr {$yb - 1.5}]
    }
    foreach x {-9.0 -3.0 3.0 9.0} {
        strap [expr {$x - 0.5}] [expr {$yc + 0.24}] [expr {$x + 0.5}] [expr {$yb - 0.5}]
        via 1 [expr {$x - 0.4}] [expr {$yc + 0.24}] [expr {$x + 0.4}] [expr {$yc + 0.44}]
    }
    rect nwell -26.6 [expr {$yc - 2.5}] 26.6 [expr {$rail + 0.84}]

    # bias_en_b from the tail switch gate down to its track
    rect m1 12.14 [expr {$yc - 0.13}] 12.9 [expr {$yc + 0.13}]
    rect m1 -12.9 [expr {$yc - 0.13}] -12.14 [expr {$yc + 0.13}]
    stack 12.75 $yc 1 4

    # input pair, two rows common centroid, one dummy at each end
    # the pair sits in the tail's well, so its dummies tie to the tail node, not to vdd
    set y1 [expr {$yc - 9.85}]
    set y2 [expr {$y1 - 8.2}]
    set rows [list $y1 {A B B A A B B A A B} $y2 {B A A B B A A B B A}]
    foreach {y order} $rows {
        device xp[expr {$y == $y1 ? 1 : 2}] sg13_lv_pmos 0 $y 6 0.5 10
        device xpl[expr {$y == $y1 ? 1 : 2}] sg13_lv_pmos -5.64 $y 6 0.5 1
        device xpr[expr {$y == $y1 ? 1 : 2}] sg13_lv_pmos 5.64 $y 6 0.5 1
        tie_dummy -5.64 $y 6 0.5 -1
        tie_dummy 5.64 $y 6 0.5 1
        set a {}
        set b {}
        foreach k {0 1 2 3 4 5 6 7 8 9} name $order {
            lappend [string tolower $name] $k
        }
        gates_to_bar 0 $y 6 0.5 10 $a 1 [expr {$y + 3.75}]
        gates_to_bar 0 $y 6 0.5 10 $b -1 [expr {$y - 3.75}]
        widen_pads 0 $y 6 0.5 10 $a -1
        widen_pads 0 $y 6 0.5 10 $b 1
        widen_pads -5.64 $y 6 0.5 1 0 -1
        widen_pads 5.64 $y 6 0.5 1 0 -1
        rect m1 -7.45 [expr {$y + 3.55}] [expr {[gate_x 0 0.5 10 [lindex $a end]] + 0.25}] [expr {$y + 3.95}]
        rect m1 [expr {[gate_x 0 0.5 10 [lindex $b 0]] - 0.25}] [expr {$y - 3.95}] 7.45 [expr {$y - 3.55}]
        via 1 -7.3 [expr {$y + 3.65}] -7.1 [expr {$y + 3.85}]
        via 1 7.1 [expr {$y - 3.85}] 7.3 [expr {$y - 3.65}]
        set drain2 {}
        set drain5 {}
        foreach j {0 2 4 6 8 10} {
            set owner [lindex $order [expr {$j == 0 ? 0 : $j - 1}]]
            lappend [expr {$owner eq "A" ? "drain2" : "drain5"}] $j
        }
        strap -6.2 [expr {$y + 1.2}] 6.2 [expr {$y + 2.7}]
        strap -4.6 [expr {$y - 0.6}] 4.6 [expr {$y + 0.6}]
        strap -4.6 [expr {$y - 2.7}] 4.6 [expr {$y - 1.2}]
        strips_to_strap 0 0.5 10 [series 1 9] [expr {$y + 1.2}] [expr {$y + 2.7}]
        strips_to_strap -5.64 0.5 1 {0 1} [expr {$y + 1.2}] [expr {$y + 2.7}]
        strips_to_strap 5.64 0.5 1 {0 1} [expr {$y + 1.2}] [expr {$y + 2.7}]
        strips_to_strap 0 0.5 10 $drain2 [expr {$y - 0.6}] [expr {$y + 0.6}]
        strips_to_strap 0 0.5 10 $drain5 [expr {$y - 2.7}] [expr {$y - 1.2}]
        foreach x {-2.0 2.0} {
            via 2 [expr {$x - 0.3}] [expr {$y + 1.5}] [expr {$x + 0.3}] [expr {$y + 2.4}]
        }
        via 2 -4.3 [expr {$y - 0.3}] -3.7 [expr {$y + 0.3}]
        via 2 3.7 [expr {$y - 2.4}] 4.3 [expr {$y - 1.5}]
    }
    set top [expr {$y1 + 4.95}]
    set bottom [expr {$y2 - 4.95}]
    ring n -8.6 $bottom 8.6 $top
    rect nwell -9.0 [expr {$bottom - 0.4}] 9.0 [expr {$top + 0.4}]
    rect m2 -7.4 [expr {$y2 + 3.55}] -7.0 [expr {$yc - 3.4}]
    rect m2 7.0 [expr {$y2 - 3.95}] 7.4 [expr {$yc - 3.4}]
    rect m2 [expr {-$edge}] [expr {$yc - 3.8}] -7.0 [expr {$yc - 3.4}]
    rect m2 7.0 [expr {$yc - 3.8}] $edge [expr {$yc - 3.4}]
    pin inp m2 [expr {0.2 - $edge}] [expr {$yc - 3.6}]
    pin inn m2 [expr {$edge - 0.2}] [expr {$yc - 3.6}]

    # tail node from the switch to the pair and its well
    foreach x {-2.0 2.0} {
        via 1 [expr {$x - 0.4}] [expr {$yc - 0.44}] [expr {$x + 0.4}] [expr {$yc - 0.24}]
        via 2 [expr {$x - 0.3}] [expr {$yc - 0.44}] [expr {$x + 0.3}] [expr {$yc - 0.24}]
        rect m3 [expr {$x - 0.4}] [expr {$y2 + 1.4}] [expr {$x + 0.4}] [expr {$yc - 0.24}]
        stack $x [expr {$top - 0.3}] 1 3
    }

    # nmos cascodes in two rows
    set yn1 [expr {$bottom - 7.4}]
    set yn2 [expr {$yn1 - 10.3}]
    foreach {y nf cx} [list $yn1 4 13.41 $yn2 3 10.22] {
        set half [expr {$nf * 6.38 / 2.0 + 0.1}]
        device xmncn$nf sg13_lv_nmos -$cx $y 9 6 $nf
        device xmncp$nf sg13_lv_nmos $cx $y 9 6 $nf
        rect m1 -27.0 [expr {$y + 4.64}] 27.0 [expr {$y + 5.1}]
        strap [expr {-$cx - $half}] [expr {$y + 0.6}] -0.6 [expr {$y + 3.6}]
        strap 0.6 [expr {$y + 0.6}] [expr {$cx + $half}] [expr {$y + 3.6}]
        strap [expr {-$cx - $half}] [expr {$y - 3.6}] -0.6 [expr {$y - 0.6}]
        strap 0.6 [expr {$y - 3.6}] [expr {$cx + $half}] [expr {$y - 0.6}]
        set source [series 0 $nf]
        set drain [series 1 $nf]
        strips_to_strap -$cx 6 $nf $drain [expr {$y + 0.6}] [expr {$y + 3.6}]
        strips_to_strap -$cx 6 $nf $source [expr {$y - 3.6}] [expr {$y - 0.6}]
        set mirrored_drain {}
        set mirrored_source {}
        foreach j $drain {lappend mirrored_drain [expr {$nf - $j}]}
        foreach j $source {lappend mirrored_source [expr {$nf - $j}]}
        strips_to_strap $cx 6 $nf $mirrored_drain [expr {$y + 0.6}] [expr {$y + 3.6}]
        strips_to_strap $cx 6 $nf $mirrored_source [expr {$y - 3.6}] [expr {$y - 0.6}]
        via 2 -4.3 [expr {$y - 3.3}] -3.7 [expr {$y - 0.9}]
        via 2 3.7 [expr {$y - 3.3}] 4.3 [expr {$y - 0.9}]
        via 2 -18.3 [expr {$y + 0.9}] -17.7 [expr {$y + 3.3}]
        via 2 17.7 [expr {$y + 0.9}] 18.3 [expr {$y + 3.3}]
    }
    rect m1 -27.0 [expr {$yn2 + 4.64}] -26.6 [expr {$yn1 + 5.1}]
    rect m1 26.6 [expr {$yn2 + 4.64}] 27.0 [expr {$yn1 + 5.1}]
    pin vbnc m1 26.8 [expr {$yn1}]

    # outputs from the pmos cascodes down to the nmos cascodes
    foreach x {-18.0 18.0} {
        via 2 [expr {$x - 0.3}] [expr {$yc - 1.45}] [expr {$x + 0.3}] [expr {$yc - 0.55}]
        rect m3 [expr {$x - 0.4}] [expr {$yn2 + 0.8}] [expr {$x + 0.4}] [expr {$yc - 0.5}]
    }
    pin outn m3 -18.0 [expr {$y2}]
    pin outp m3 18.0 [expr {$y2}]

    # folding sinks and cmfb devices, six rows common centroid
    # rows alternate which side owns the outer drain strips; S goes to vbcm, F to cmfb
    set sides {
        {N P P N N P} {P N N P P N} {N P P N N P}
        {P N N P P N} {N P P N N P} {P N N P P N}
    }
    set fingers {
        {F S S S S F} {S S F F S S} {S F S S F S}
        {S F S S F S} {S S F F S S} {F S S S S F}
    }
    set tie [expr {$yn2 - 4.87 - 0.38}]
    set ys0 [expr {$tie - 0.6 - 0.4 - 4.95}]
    # a tie between rows 2 and 3 keeps all n+ active within 20 um of a substrate tap
    set ysink {}
    for {set r 0} {$r < 6} {incr r} {
        set y [expr {$ys0 - $r * 10.3 - ($r >= 3 ? 1.0 : 0.0)}]
        lappend ysink $y
        device xs$r sg13_lv_nmos 0 $y 8 8 6
        device xsl$r sg13_lv_nmos -30.23 $y 8 8 1
        device xsr$r sg13_lv_nmos 30.23 $y 8 8 1
        tie_dummy -30.23 $y 8 8 -1
        tie_dummy 30.23 $y 8 8 1
        set s {}
        set f {}
        foreach k {0 1 2 3 4 5} kind [lindex $fingers $r] {
            lappend [string tolower $kind] $k
        }
        rect m1 -37.9 [expr {$y + 4.55}] 37.9 [expr {$y + 4.95}]
        rect m1 -37.9 [expr {$y - 4.95}] 37.9 [expr {$y - 4.55}]
        gates_to_bar 0 $y 8 8 6 $s 1 [expr {$y + 4.75}]
        gates_to_bar 0 $y 8 8 6 $f -1 [expr {$y - 4.75}]
        foreach x {-36.5 36.5} {
            via 1 [expr {$x - 0.1}] [expr {$y + 4.65}] [expr {$x + 0.1}] [expr {$y + 4.85}]
        }
        foreach x {-37.5 37.5} {
            via 1 [expr {$x - 0.1}] [expr {$y - 4.85}] [expr {$x + 0.1}] [expr {$y - 4.65}]
        }
        set near {}
        set far {}
        foreach j {0 2 4 6} {
            set side [lindex $sides $r [expr {$j == 0 ? 0 : $j - 1}]]
            lappend [expr {$side eq "N" ? "near" : "far"}] $j
        }
        if {$r % 2 == 0} {
            set up 2
        } else {
            set up 5
        }
        strap -25.3 [expr {$y + 1.4}] 25.3 [expr {$y + 3.6}]
        strap -34.6 [expr {$y - 0.8}] 34.6 [expr {$y + 0.8}]
        strap -25.3 [expr {$y - 3.6}] 25.3 [expr {$y - 1.4}]
        set net2 [expr {$up == 2 ? 1 : -1}]
        strips_to_strap 0 8 6 $near [expr {$y + $net2 * 2.5 - 1.1}] [expr {$y + $net2 * 2.5 + 1.1}]
        strips_to_strap 0 8 6 $far [expr {$y - $net2 * 2.5 - 1.1}] [expr {$y - $net2 * 2.5 + 1.1}]
        strips_to_strap 0 8 6 {1 3 5} [expr {$y - 0.8}] [expr {$y + 0.8}]
        strips_to_strap -30.23 8 1 {0 1} [expr {$y - 0.8}] [expr {$y + 0.8}]
        strips_to_strap 30.23 8 1 {0 1} [expr {$y - 0.8}] [expr {$y + 0.8}]
        via 2 -4.3 [expr {$y + $net2 * 2.5 - 0.8}] -3.7 [expr {$y + $net2 * 2.5 + 0.8}]
        via 2 3.7 [expr {$y - $net2 * 2.5 - 0.8}] 4.3 [expr {$y - $net2 * 2.5 + 0.8}]
        foreach x {-15.0 15.0} {
            via 2 [expr {$x - 0.3}] [expr {$y - 0.5}] [expr {$x + 0.3}] [expr {$y + 0.5}]
        }
    }
    set ys5 [lindex $ysink 5]
    set mid [expr {[lindex $ysink 2] - 4.95 - 0.4}]
    tap p -38.5 [expr {$mid - 0.6}] 38.5 $mid
    foreach x {-4.0 4.0} {
        rect m3 [expr {$x - 0.4}] [expr {$ys5 - 3.4}] [expr {$x + 0.4}] [expr {$y1 + 0.5}]
    }

    # substrate ring around cascodes and sinks, vss rail at its foot
    set foot [expr {$ys5 - 4.95 - 0.4 - 0.6}]
    ring p -39.1 $foot 39.1 [expr {$bottom - 1.4}]
    tap p -38.5 [expr {$tie - 0.6}] 38.5 $tie
    via 1 -35.7 [expr {$foot + 0.1}] 35.7 [expr {$foot + 0.5}]
    strap -35.8 [expr {$foot + 0.05}] 35.8 [expr {$foot + 0.55}]
    pin vss m2 -35.0 [expr {$foot + 0.3}]
    foreach x {-15.0 15.0} {
        rect m3 [expr {$x - 0.4}] [expr {$foot + 0.05}] [expr {$x + 0.4}] [expr {$tie}]
        stack $x [expr {$tie - 0.3}] 1 3
        stack $x [expr {$foot + 0.3}] 2 3
    }

    # gate channel and switch row
    set names {ph1 ph2 ph1d ph1d_b ph2d ph2d_b bias_en_b}
    set y [expr {$foot - 0.8}]
    foreach name $names {
        set track($name) $y
        set y [expr {$y - 0.6}]
    }
    set ysw [expr {$track(bias_en_b) - 0.15 - 2.6}]
    set names {outn outp net9 net10 net7 refn refp vss vdd cmfb net8 vbcm}
    set y [expr {$ysw - 2.0}]
    foreach name $names {
        set track($name) $y
        set y [expr {$y - 0.6}]
    }

    place_switch xmrqr sg13_lv_pmos -20.0 $ysw 1 0.13 ph2d_b refp net10
    place_switch xmrqp sg13_lv_pmos -17.8 $ysw 2 0.3 ph1d_b outn net10
    place_switch xmrnp sg13_lv_pmos -15.6 $ysw 2 0.3 ph1d_b outn net9
    place_switch xmrpp sg13_lv_pmos -13.4 $ysw 2 0.3 ph1d_b outp net7
    set x -10.0
    foreach {name w l gate left right} {
        xmrqn 1 0.3 ph1d net10 outn
        xmcrq 0.3 0.13 bias_en_b net10 vss
        xmrnn 1 0.3 ph1d net9 outn
        xmrnr 0.5 0.13 ph2d net9 refn
        xmcrn 0.3 0.13 bias_en_b net9 vss
        xmcl 0.3 0.13 bias_en_b cmfb vss
        xmrb1 0.5 0.13 ph1 net8 cmfb
        xmrb2 0.5 0.13 ph2 net8 vbcm
        xmcrb 0.3 0.13 bias_en_b net8 vss
        xmrpn 1 0.3 ph1d net7 outp
        xmrpr 1 0.13 ph2d net7 refn
        xmcrp 0.3 0.13 bias_en_b net7 vss
    } {
        place_switch $name sg13_lv_nmos $x $ysw $w $l $gate $left $right
        set x [expr {$x + 2.2}]
    }
    tap n -22.6 [expr {$ysw - 0.6}] -22.0 [expr {$ysw + 0.6}]
    rect nwell -23.0 [expr {$ysw - 1.6}] -12.3 [expr {$ysw + 1.6}]
    via 1 -22.4 [expr {$ysw - 0.1}] -22.2 [expr {$ysw + 0.1}]
    rect m2 -22.43 $ysw -22.17 [expr {$track(vdd) - 0.15}]
    via 2 -22.4 [expr {$track(vdd) - 0.1}] -22.2 [expr {$track(vdd) + 0.1}]
    tap p 16.2 [expr {$ysw - 0.6}] 16.8 [expr {$ysw + 0.6}]
    via 1 16.4 [expr {$ysw - 0.1}] 16.6 [expr {$ysw + 0.1}]
    rect m2 16.37 $ysw 16.63 [expr {$track(vss) - 0.15}]
    via 2 16.4 [expr {$track(vss) - 0.1}] 16.6 [expr {$track(vss) + 0.1}]

    # gate tracks, ports at the left edge
    foreach name {ph1 ph2 ph1d ph1d_b ph2d ph2d_b} {
        rect m3 [expr {-$edge}] [expr {$track($name) - 0.15}] 15.0 [expr {$track($name) + 0.15}]
        pin $name m3 [expr {0.2 - $edge}] $track($name)
    }
    rect m3 [expr {-$edge}] [expr {$track(bias_en_b) - 0.15}] 15.0 [expr {$track(bias_en_b) + 0.15}]
    pin bias_en_b m3 [expr {0.2 - $edge}] $track(bias_en_b)
    rect m4 12.55 [expr {$track(bias_en_b) - 0.2}] 12.95 $yc
    stack 12.75 $track(bias_en_b) 3 4

    # source and drain tracks
    foreach name {outn outp net9 net10 net7 refn refp vss vdd cmfb net8 vbcm} {
        rect m3 [expr {-$edge}] [expr {$track($name) - 0.15}] $edge [expr {$track($name) + 0.15}]
    }
    pin refn m3 [expr {0.2 - $edge}] $track(refn)
    pin refp m3 [expr {0.2 - $edge}] $track(refp)
    foreach x {-18.0 18.0} name {outn outp} {
        stack $x [expr {$yn2 + 1.2}] 3 4
        rect m4 [expr {$x - 0.2}] [expr {$track($name) - 0.2}] [expr {$x + 0.2}] [expr {$yn2 + 1.4}]
        stack $x $track($name) 3 4
    }
    foreach x {-36.5 36.5} {
        rect m2 [expr {$x - 0.2}] [expr {$track(vbcm) - 0.2}] [expr {$x + 0.2}] [expr {$ys0 + 4.95}]
        stack $x $track(vbcm) 2 3
    }
    pin vbcm m2 -36.5 $ys0
    foreach x {-37.5 37.5} {
        rect m2 [expr {$x - 0.2}] [expr {$track(cmfb) - 0.2}] [expr {$x + 0.2}] [expr {$ys0 - 4.55}]
        stack $x $track(cmfb) 2 3
    }
    pin cmfb m2 37.5 [expr {$ys0 - 10.3}]
    foreach x {-30.0 30.0} {
        rect m2 [expr {$x - 0.2}] [expr {$track(vss) - 0.2}] [expr {$x + 0.2}] [expr {$foot + 0.5}]
        stack $x $track(vss) 2 3
    }
    set x -40.3
    stack $x [expr {$rail + 0.3}] 2 4
    rect m4 [expr {$x - 0.2}] [expr {$track(vdd) - 0.2}] [expr {$x + 0.2}] [expr {$rail + 0.3}]
    stack $x $track(vdd) 3 4

    # unused inputs kept as pins
    set y [expr {$track(bias_en_b) - 0.6}]
    foreach name {cmfb_init cmfb_init_b} {
        rect m3 [expr {-$edge}] [expr {$y - 0.15}] [expr {1.0 - $edge}] [expr {$y + 0.15}]
        pin $name m3 [expr {0.2 - $edge}] $y
        set y [expr {$y - 0.6}]
    }

    # cmfb capacitors, top plate on topmetal1 and bottom plate on metal5
    set ycap [expr {$track(vbcm) - 1.9 - 6.35}]
    set land [expr {$ycap + 6.35 + 1.5}]
    foreach {name xc top bottom} {
        xcrq -35.0 net10 net8
        xcrn -21.0 net9 net8
        xcsn -7.0 outn cmfb
        xcsp 7.0 outp cmfb
        xcrp1 21.0 net7 net8
        xcrp2 35.0 net7 net8
    } {
        box values [um [expr {$xc - 6.35}]] [um [expr {$ycap - 6.35}]] [um [expr {$xc - 6.35}]] [um [expr {$ycap - 6.35}]]
        magic::gencell sg13g2::cap_cmim $name w 11.5 l 11.5 doports 0
        select clear
        set xt [expr {$xc - 3.5}]
        rect m6 [expr {$xt - 1.0}] $ycap [expr {$xt + 1.0}] [expr {$land + 1.0}]
        rect m5 [expr {$xt - 0.6}] [expr {$land - 0.6}] [expr {$xt + 0.6}] [expr {$land + 0.6}]
        rect via5 [expr {$xt - 0.31}] [expr {$land - 0.31}] [expr {$xt + 0.31}] [expr {$land + 0.31}]
        stack $xt $land 4 5
        rect m4 [expr {$xt - 0.2}] [expr {$land - 0.2}] [expr {$xt + 0.2}] $track($top)
        stack $xt $track($top) 3 4
        set xb [expr {$xc + 3.5}]
        rect m5 [expr {$xb - 0.5}] [expr {$ycap + 6.0}] [expr {$xb + 0.5}] [expr {$land + 0.2}]
        stack $xb $land 4 5
        rect m4 [expr {$xb - 0.2}] [expr {$land - 0.2}] [expr {$xb + 0.2}] $track($bottom)
        stack $xb $track($bottom) 3 4
    }
}
