# nipdrive_core layout

drc off
snap internal
cellname create nipdrive_core
load nipdrive_core

# Lengths are in um, converted to Magic's 5 nm internal grid
proc iu {value} {
    return [expr {round($value * 200.0)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [iu [expr {min($x1, $x2)}]] [iu [expr {min($y1, $y2)}]] \
        [iu [expr {max($x1, $x2)}]] [iu [expr {max($y1, $y2)}]]
    paint $layer
}

# Paint a via with both metals 0.05 um past its ends in y
proc via {cut lower upper x1 y1 x2 y2} {
    rect $lower $x1 [expr {$y1 - 0.05}] $x2 [expr {$y2 + 0.05}]
    rect $upper $x1 [expr {$y1 - 0.05}] $x2 [expr {$y2 + 0.05}]
    rect $cut $x1 $y1 $x2 $y2
}

proc via1 {x1 y1 x2 y2} {via via1 metal1 metal2 $x1 $y1 $x2 $y2}
proc via2 {x1 y1 x2 y2} {via via2 metal2 metal3 $x1 $y1 $x2 $y2}
proc via3 {x1 y1 x2 y2} {via via3 metal3 metal4 $x1 $y1 $x2 $y2}

# Place a generated device with its centre at (x, y), mirrored if flip is set
proc place {name device x y flip args} {
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    if {$flip} {
        sideways
    }
    set bounds [select bbox]
    box values {*}$bounds
    set width [expr {[lindex $bounds 2] - [lindex $bounds 0]}]
    set height [expr {[lindex $bounds 3] - [lindex $bounds 1]}]
    move to [expr {[iu $x] - $width / 2}] [expr {[iu $y] - $height / 2}]
    select clear
}

proc port_label {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Strip s and finger f of an nf-finger row at the 0.48 um pitch; dir -1 for a mirrored row
proc strip_at {xc nf dir s} {
    return [expr {$xc + $dir * ($s - $nf / 2.0) * 0.48}]
}

proc finger_at {xc nf dir f} {
    return [expr {$xc + $dir * ($f - ($nf - 1) / 2.0) * 0.48}]
}

# Drop via1 on the listed strips of a w 7.5 row, in its upper or lower half
proc strip_vias {xc y nf dir strips half} {
    set sign [expr {$half eq "upper" ? 1 : -1}]
    foreach s $strips {
        set x [strip_at $xc $nf $dir $s]
        via1 [expr {$x - 0.13}] [expr {$y + $sign * 0.5}] [expr {$x + 0.13}] [expr {$y + $sign * 3.5}]
    }
}

# Paint a layer over one half of a w 7.5 row from x1 to x2
proc half_band {layer x1 x2 y half} {
    set sign [expr {$half eq "upper" ? 1 : -1}]
    rect $layer $x1 [expr {$y + $sign * 0.4}] $x2 [expr {$y + $sign * 3.6}]
}

# Centre of band b of a w 7.5 row, six bands of 1.25 um from the top (b 0) down
# Each strip gets via1 in three bands, so that no metal1 run between its cuts is longer than 1.5 um.
proc band_y {y b} {
    return [expr {$y + 3.125 - 1.25 * $b}]
}

# Drop three via1 cuts on each listed strip in each listed band
proc band_vias {xc y nf dir strips bands} {
    foreach b $bands {
        set yb [band_y $y $b]
        foreach s $strips {
            set x [strip_at $xc $nf $dir $s]
            via1 [expr {$x - 0.13}] [expr {$yb - 0.45}] [expr {$x + 0.13}] [expr {$yb + 0.45}]
        }
    }
}

# Paint metal2 over the listed bands from x1 to x2
proc band_metal {x1 x2 y bands} {
    foreach b $bands {
        set yb [band_y $y $b]
        rect metal2 $x1 [expr {$yb - 0.5}] $x2 [expr {$yb + 0.5}]
    }
}

# Join the listed bands to the metal3 above with two rows of via2 from x1 to x2
proc band_via2 {x1 x2 y bands} {
    foreach b $bands {
        set yb [band_y $y $b]
        via2 $x1 [expr {$yb - 0.34}] $x2 [expr {$yb + 0.34}]
    }
}

# Clear a metal3 plate around an island at x in band b
proc island_hole {x y b} {
    set yb [band_y $y $b]
    box values [iu [expr {$x - 1.025}]] [iu [expr {$yb - 0.825}]] [iu [expr {$x + 1.025}]] [iu [expr {$yb + 0.825}]]
    erase metal3
}

# Lift a band through a metal3 island: six via2 cuts, then six via3 cuts to the metal4 above
proc island_via2 {x y b} {
    set yb [band_y $y $b]
    rect metal3 [expr {$x - 0.625}] [expr {$yb - 0.425}] [expr {$x + 0.625}] [expr {$yb + 0.425}]
    rect via2 [expr {$x - 0.56}] [expr {$yb - 0.34}] [expr {$x + 0.56}] [expr {$yb + 0.34}]
}

proc island_via3 {x y b} {
    set yb [band_y $y $b]
    rect via3 [expr {$x - 0.56}] [expr {$yb - 0.36}] [expr {$x + 0.56}] [expr {$yb + 0.36}]
}

# Tie a dummy's gate pad, or a strip, to the ring rail above or below a w 7.5 row
proc pad_to_rail {x y side} {
    rect metal1 [expr {$x - 0.145}] [expr {$y + $side * 3.91}] [expr {$x + 0.145}] [expr {$y + $side * 4.5}]
}

proc strip_to_rail {x y side} {
    rect metal1 [expr {$x - 0.115}] [expr {$y + $side * 3.7}] [expr {$x + 0.115}] [expr {$y + $side * 4.5}]
}

# Join a row of gate pads above (side 1) or below (side -1) a w 7.5 row in metal1
proc gate_bar {x1 x2 y side} {
    rect metal1 [expr {min($x1, $x2) - 0.145}] [expr {$y + $side * 3.91}] [expr {max($x1, $x2) + 0.145}] [expr {$y + $side * 4.27}]
}

# Take a gate bar up to a metal2 rail that runs to x_end
proc bar_to_rail {x1 x2 y side x_end} {
    set low [expr {$y + $side * 3.96}]
    set high [expr {$y + $side * 4.22}]
    via1 [expr {min($x1, $x2)}] [expr {min($low, $high)}] [expr {max($x1, $x2)}] [expr {max($low, $high)}]
    rect metal2 [expr {min($x1, $x2, $x_end)}] [expr {min($low, $high) - 0.05}] [expr {max($x1, $x2, $x_end)}] [expr {max($low, $high) + 0.05}]
}

# Carry a metal2 gate link up to a metal4 lane through a metal3 pad
proc link_to_lane {x y1 y2} {
    via2 [expr {$x - 0.14}] [expr {$y1 + 0.06}] [expr {$x + 0.14}] [expr {$y1 + 0.34}]
    rect metal3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    via3 [expr {$x - 0.16}] [expr {$y2 - 0.38}] [expr {$x + 0.16}] [expr {$y2 - 0.06}]
}

# Carry a net from metal2 down through metal3 to a metal4 bus
proc drop_to_metal4 {x1 x2 y2 y3} {
    via2 [expr {$x1 + 0.05}] [expr {$y2 - 0.38}] [expr {$x2 - 0.05}] [expr {$y2 + 0.38}]
    rect metal3 $x1 [expr {min($y2, $y3) - 0.45}] $x2 [expr {max($y2, $y3) + 0.45}]
    via3 [expr {$x1 + 0.05}] [expr {$y3 - 0.38}] [expr {$x2 - 0.05}] [expr {$y3 + 0.38}]
}

# Tie a ring rail (its lower edge at rail) to metal2 at band with two via1 cuts
# The cuts sit on the rail's outer side, away from the gate bars inside the ring.
proc rail_tab {x rail outer band} {
    set low [expr {$outer < 0 ? $rail - 0.05 : $rail}]
    rect metal1 [expr {$x - 0.35}] $low [expr {$x + 0.35}] [expr {$low + 0.28}]
    rect via1 [expr {$x - 0.3}] $low [expr {$x + 0.3}] [expr {$low + 0.28}]
    rect metal2 [expr {$x - 0.35}] [expr {min($low, $band)}] [expr {$x + 0.35}] [expr {max($low + 0.28, $band)}]
}

# Floorplan in um, from the centre of the CS array
set xcg 12.935
set ycg 13.84
set ytop 0.0
set ymid -9.84
set ybot -21.58
set yrcg 12.34
set xvss 13.5
set core_top 20.0

# Source return bar in metal4 below the CS array, a vss port at each end
set yreturn {-29.0 -24.4}
set yreturn_top -26.45

# Gate and drain lanes in metal4 between the CS rows
set lane_gate_p {-6.0 -5.0}
set lane_drain_n {-9.0 -6.4}
set lane_drain_p {-12.0 -9.4}
set lane_gate_n {-13.5 -12.5}

# Gate links outside the CS rows, and the drain trunks beside them
set xlink_top 7.1
set xlink_bot 7.6
set xtrunk {8.15 10.75}
set xfeed {11.1 13.7}
set xclear 1.75

# Centre trunks in metal3 between the array and the mirror
set trunk_rep_source {-1.3 -0.8}
set trunk_follow {-0.25 0.25}
set trunk_cg_ref {0.8 1.3}

# Mirror block rows and buses
set yrep_cg -33.5
set ybias -36.0
set yvdd {-28.6 -26.6}
set yfollow {-43.5 -42.5}
set ybias_node {-45.5 -44.5}
set ymim -68.1

# Draw a CS row as one 26-finger diffusion: dummy, left unit, two dummies, right unit, dummy
proc cs_row {name y left right drain_half} {
    global xclear xlink_top xlink_bot ytop xvss xtrunk
    set nf 26
    set vss_half [expr {$drain_half eq "upper" ? "lower" : "upper"}]
    set xlink [expr {$y == $ytop ? $xlink_top : $xlink_bot}]
    place $name sky130_fd_pr__nfet_01v8 0 $y 0 w 7.5 l 0.15 nf $nf viagt 100 viagb 100

    # Drains on the even strips, vss on the odd ones, the centre strip between two dummies
    set even {}
    set odd {}
    for {set s 0} {$s <= $nf} {incr s} {
        if {$s % 2 == 0} {lappend even $s} else {lappend odd $s}
    }
    if {$drain_half eq "upper"} {
        set drain_bands {0 2 4}
        set vss_bands {1 3 5}
    } else {
        set drain_bands {1 3 5}
        set vss_bands {0 2 4}
    }
    band_vias 0 $y $nf 1 $even $drain_bands
    band_vias 0 $y $nf 1 $odd $vss_bands
    set edge [expr {[strip_at 0 $nf 1 $nf] + 0.13}]
    band_metal -$edge -0.35 $y $drain_bands
    band_metal 0.35 $edge $y $drain_bands
    band_metal -$edge $edge $y $vss_bands

    # The upper row's vss leaves in a metal3 plate and its drains rise through islands to metal4.
    # The lower row's drains arrive in a metal3 plate and its vss rises through islands to metal4.
    if {$drain_half eq "upper"} {
        set plate_bands $vss_bands
        set island_bands $drain_bands
        set reach $xvss
    } else {
        set plate_bands $drain_bands
        set island_bands $vss_bands
        set reach [lindex $xtrunk 1]
    }
    foreach side {-1 1} {
        set inner [expr {$side * $xclear}]
        set outer [expr {$side * $reach}]
        rect metal3 [expr {min($inner, $outer)}] [expr {$y - 3.65}] [expr {max($inner, $outer)}] [expr {$y + 3.65}]
        band_via2 [expr {min($side * ($xclear + 0.07), $side * ($edge - 0.07))}] \
            [expr {max($side * ($xclear + 0.07), $side * ($edge - 0.07))}] $y $plate_bands
        set islands [list [expr {$side * 5.6}] [expr {$side * 3.1}]]
        foreach x $islands {
            foreach b $island_bands {
                island_hole $x $y $b
            }
        }
        foreach x $islands {
            foreach b $island_bands {
                island_via2 $x $y $b
                island_via3 $x $y $b
            }
        }
    }

    # Tie the ring's rail on the vss side to the vss band at four points
    set side [expr {$vss_half eq "upper" ? 1 : -1}]
    foreach x {-3.6 -1.2 1.2 3.6} {
        rail_tab $x [expr {$y + ($side > 0 ? 4.42 : -4.65)}] $side [expr {$y + $side * 3.5}]
    }

    # Tie the dummy gates to the ring rails; fingers 0 and 12 have their pads below
    foreach f {0 12} {
        pad_to_rail [finger_at 0 $nf 1 $f] $y -1
    }
    foreach f {13 25} {
        pad_to_rail [finger_at 0 $nf 1 $f] $y 1
    }

    # Join each unit's gate bars and take them out to its link at the row end
    foreach side {-1 1} {
        if {$side < 0} {
            set top {1 11}
            set bottom {2 10}
        } else {
            set top {15 23}
            set bottom {14 24}
        }
        set top_x [list [finger_at 0 $nf 1 [lindex $top 0]] [finger_at 0 $nf 1 [lindex $top 1]]]
        set bottom_x [list [finger_at 0 $nf 1 [lindex $bottom 0]] [finger_at 0 $nf 1 [lindex $bottom 1]]]
        gate_bar {*}$top_x $y 1
        gate_bar {*}$bottom_x $y -1
        set outer_top [expr {$side < 0 ? [lindex $top_x 0] : [lindex $top_x 1]}]
        set outer_bottom [expr {$side < 0 ? [lindex $bottom_x 0] : [lindex $bottom_x 1]}]
        set x_link [expr {$side * $xlink}]
        bar_to_rail [expr {$outer_top - $side * 0.14}] [expr {$outer_top + $side * 0.6}] $y 1 $x_link
        bar_to_rail [expr {$outer_bottom - $side * 0.14}] [expr {$outer_bottom + $side * 0.6}] $y -1 $x_link
        rect metal2 [expr {$x_link - 0.15}] [expr {$y - 4.27}] [expr {$x_link + 0.15}] [expr {$y + 4.27}]
    }
}

# Draw a CG row as one 34-finger diffusion with a dummy at each end, sources on the odd strips
proc cg_row {half} {
    global xcg ycg core_top
    set nf 34
    set dir [expr {$half eq "p" ? 1 : -1}]
    set xg [expr {-$dir * $xcg}]
    place xcg_$half sky130_fd_pr__nfet_01v8 $xg $ycg [expr {$dir < 0}] w 7.5 l 0.15 nf $nf viagt 100 viagb 100
    set even {}
    set odd {}
    for {set s 1} {$s < $nf} {incr s} {
        if {$s % 2 == 0} {lappend even $s} else {lappend odd $s}
    }
    set first [strip_at $xg $nf $dir 1]
    set last [strip_at $xg $nf $dir 33]
    set left [expr {min($first, $last)}]
    set right [expr {max($first, $last)}]

    # Drains on the even strips in bands 0, 2 and 4, sources on the odd strips in bands 1, 3 and 5
    band_vias $xg $ycg $nf $dir $even {0 2 4}
    band_vias $xg $ycg $nf $dir $odd {1 3 5}
    band_metal [expr {$left + 0.35}] [expr {$right - 0.35}] $ycg {0 2 4}
    band_metal [expr {$left - 0.13}] [expr {$right + 0.13}] $ycg {1 3 5}

    # Take the drains up to the drain port at the top edge in a metal3 plate
    rect metal3 [expr {$left - 0.13}] [expr {$ycg - 3.65}] [expr {$right + 0.13}] $core_top
    band_via2 [expr {$left + 0.4}] [expr {$right - 0.4}] $ycg {0 2 4}
    port_label drain_$half metal3 [expr {$left - 0.13}] [expr {$core_top - 1.0}] [expr {$right + 0.13}] $core_top

    # Lift the sources through islands in the drain plate to a metal4 plate, which runs on towards the centre
    set islands {}
    foreach offset {1.6 5.6 9.8 13.8} {
        lappend islands [expr {$left + $offset}]
    }
    foreach x $islands {
        foreach b {1 3 5} {
            island_hole $x $ycg $b
        }
    }
    foreach x $islands {
        foreach b {1 3 5} {
            island_via2 $x $ycg $b
            island_via3 $x $ycg $b
        }
    }
    set inner [expr {-$dir * 2.2}]
    rect metal4 [expr {min($left - 0.13, $inner)}] [expr {$ycg - 3.65}] [expr {max($right + 0.13, $inner)}] [expr {$ycg + 3.65}]

    # Tie the dummies' gates and outer strips to the ring rails
    pad_to_rail [finger_at $xg $nf $dir 0] $ycg -1
    pad_to_rail [finger_at $xg $nf $dir 33] $ycg 1
    strip_to_rail [strip_at $xg $nf $dir 0] $ycg -1
    strip_to_rail [strip_at $xg $nf $dir 34] $ycg 1

    # Tie the ring's lower rail to the vss bus and to the upper CS row's vss band
    set rail [expr {$ycg - 4.65}]
    rail_tab [expr {-$dir * 14.2}] $rail -1 -0.5
    rect metal2 [expr {min(-$dir * 13.5, -$dir * 14.5)}] -0.5 [expr {max(-$dir * 13.5, -$dir * 14.5)}] 0.5
    rail_tab [expr {-$dir * 10.0}] $rail -1 -2.2
    via2 [expr {-$dir * 10.0 - 0.4}] -2.2 [expr {-$dir * 10.0 + 0.4}] -1.4

    # Join the gate bars at the inner end and run the CG gate strap to R_CG
    set top_x [list [finger_at $xg $nf $dir 1] [finger_at $xg $nf $dir 31]]
    set end [strip_at $xg $nf $dir 34]
    gate_bar [finger_at $xg $nf $dir 2] [expr {$end + $dir * 0.7}] $ycg -1
    gate_bar {*}$top_x $ycg 1
    set link [expr {$end + $dir * 0.65}]
    rect metal2 [expr {$link - 0.2}] [expr {$ycg - 4.27}] [expr {$link + 0.2}] [expr {$ycg + 4.27}]
    via1 [expr {$link - 0.15}] [expr {$ycg - 4.22}] [expr {$link + 0.15}] [expr {$ycg - 3.96}]
    set near [lindex $top_x 1]
    bar_to_rail [expr {$near - 0.13}] [expr {$near + 0.13}] $ycg 1 $link
    rect metal2 [expr {min($link, 0)}] [expr {$ycg + 2.5}] [expr {max($link, 0)}] [expr {$ycg + 3.6}]
}

proc cascode_pair {} {
    global ytop ybot ycg xvss yreturn yreturn_top xclear
    global lane_gate_p lane_gate_n lane_drain_p lane_drain_n xlink_top xlink_bot xtrunk xfeed

    # Place the CS rows, p1 n1 over n2 p2, drains in the halves that face the CG rows and the mirror
    cs_row xcs_top $ytop p n upper
    cs_row xcs_bottom $ybot n p lower

    # Place the CG rows
    cg_row p
    cg_row n

    # Wire each half; side is -1 for p, whose CG row, upper unit p1 and feed sit on the left
    foreach half {p n} side {-1 1} other {n p} {
        set edge 6.37

        # Drop the CG source in metal4 straight onto the upper unit's drain plate
        rect metal4 [expr {min($side * $edge, $side * 2.2)}] [expr {$ytop - 3.65}] \
            [expr {max($side * $edge, $side * 2.2)}] $ycg
        rect metal4 [expr {min($side * $edge, $side * $xclear)}] [expr {$ytop - 3.65}] \
            [expr {max($side * $edge, $side * $xclear)}] [expr {$ytop + 3.65}]
        port_label source_$half metal4 [expr {min($side * $edge, $side * 2.2)}] 5.5 \
            [expr {max($side * $edge, $side * 2.2)}] 6.5

        # Feed the lower unit from the CG source in metal4, across its lane and down a metal3 trunk
        set feed_in [expr {$side * [lindex $xfeed 0]}]
        set feed_out [expr {$side * [lindex $xfeed 1]}]
        set lane [set lane_drain_$half]
        set trunk_in [expr {-$side * [lindex $xtrunk 0]}]
        set trunk_out [expr {-$side * [lindex $xtrunk 1]}]
        rect metal4 [expr {min($feed_in, $feed_out)}] [lindex $lane 0] [expr {max($feed_in, $feed_out)}] $ycg
        rect metal4 [expr {min($feed_out, $trunk_out)}] [lindex $lane 0] [expr {max($feed_out, $trunk_out)}] [lindex $lane 1]
        via3 [expr {min($trunk_in, $trunk_out) + 0.06}] [expr {[lindex $lane 0] + 0.06}] \
            [expr {max($trunk_in, $trunk_out) - 0.06}] [expr {[lindex $lane 1] - 0.06}]
        rect metal3 [expr {min($trunk_in, $trunk_out)}] [expr {$ybot - 3.75}] \
            [expr {max($trunk_in, $trunk_out)}] [lindex $lane 1]

        # Run the vss buses down the sides in metal2 and metal3 to the return bar
        set bus [expr {$side * $xvss}]
        set reach [expr {$bus + $side * 2.9}]
        set wide [expr {$bus + $side * 3.9}]
        rect metal2 $bus [expr {$ytop - 0.5}] $reach $yreturn_top
        rect metal3 $bus [expr {$ytop - 0.5}] $wide [expr {$yreturn_top + 0.1}]
        via2 [expr {min($bus, $reach) + 0.15}] [expr {$yreturn_top + 0.25}] \
            [expr {max($bus, $reach) - 0.15}] [expr {$ytop - 1.0}]
        via3 [expr {min($bus, $wide) + 0.15}] [expr {$yreturn_top + 0.25}] \
            [expr {max($bus, $wide) - 0.15}] -15.6
        rect metal4 $bus [lindex $yreturn 0] $wide -15.4
    }

    # Cover the lower row in a metal4 vss plate out to both buses
    rect metal4 -$xvss [expr {$ybot - 3.65}] $xvss [expr {$ybot + 3.65}]

    # Join the gate links of each half across its lane; p1's link is top left, p2's bottom right
    foreach half {p n} side {-1 1} {
        set lane [set lane_gate_$half]
        set top [expr {$side * $xlink_top}]
        set bottom [expr {-$side * $xlink_bot}]
        rect metal2 [expr {$top - 0.15}] [lindex $lane 0] [expr {$top + 0.15}] [expr {$ytop - 4.27}]
        rect metal2 [expr {$bottom - 0.15}] [expr {$ybot + 4.27}] [expr {$bottom + 0.15}] [lindex $lane 1]
        link_to_lane $top {*}$lane
        link_to_lane $bottom {*}$lane
        rect metal4 [expr {min($top, $bottom) - 0.2}] [lindex $lane 0] [expr {max($top, $bottom) + 0.2}] [lindex $lane 1]
        port_label gate_$half metal4 [expr {min($top, $bottom) - 0.2}] [lindex $lane 0] \
            [expr {min($top, $bottom) + 0.8}] [lindex $lane 1]
    }

    # Label the CG gate strap where both halves meet
    port_label cg_gate metal2 -1.0 [expr {$ycg + 2.5}] 1.0 [expr {$ycg + 3.6}]
}

proc rcg {} {
    global yrcg ycg trunk_cg_ref ytop ymid ybot

    # Place R_CG in the gap between the CG gate straps
    place xr sky130_fd_pr__res_generic_po 0 $yrcg 0 w 2 l 8.1 viagb 100

    # Join its upper end to the CG gate strap
    via1 -0.6 [expr {$yrcg + 4.16}] 0.6 [expr {$ycg + 3.5}]

    # Take its lower end down the cg_ref trunk
    set left [lindex $trunk_cg_ref 0]
    set right [lindex $trunk_cg_ref 1]
    rect metal2 -0.5 [expr {$yrcg - 6.05}] [expr {$right + 0.05}] [expr {$yrcg - 4.2}]
    via1 -0.5 [expr {$yrcg - 5.95}] 0.5 [expr {$yrcg - 5.3}]
    via2 [expr {$left + 0.05}] [expr {$yrcg - 4.95}] [expr {$right - 0.05}] [expr {$yrcg - 4.3}]
}

proc mirror {} {
    global ymid ybot yrep_cg ybias yvdd yfollow ybias_node ymim xvss yreturn
    global trunk_rep_source trunk_follow trunk_cg_ref yrcg

    # Place the replica CS at the centre of the common centroid between seven dummy fingers a side
    # Its two fingers then sit 3.67 um from the diffusion ends, where the kit's length-of-diffusion
    # terms give it the 11-finger units' average; with one dummy a side the ratio reads 12.3.
    set nf 16
    set even {}
    set odd {}
    for {set s 0} {$s <= $nf} {incr s} {
        if {$s % 2 == 0} {lappend even $s} else {lappend odd $s}
    }
    place xrep_cs sky130_fd_pr__nfet_01v8 0 $ymid 0 w 7.5 l 0.15 nf $nf viagt 100 viagb 100
    band_vias 0 $ymid $nf 1 $even {0 2 4}
    band_vias 0 $ymid $nf 1 $odd {1 3 5}
    set edge [expr {[strip_at 0 $nf 1 $nf] + 0.13}]
    band_metal -$edge $edge $ymid {0 2 4}
    band_metal -$edge 4.9 $ymid {1 3 5}

    # Join the vss bands on a metal2 spine beyond the row's right end
    rect metal2 4.15 [expr {[band_y $ymid 5] - 0.5}] 4.9 [expr {[band_y $ymid 1] + 0.5}]
    for {set f 0} {$f < $nf} {incr f} {
        if {$f != 7 && $f != 8} {
            pad_to_rail [finger_at 0 $nf 1 $f] $ymid [expr {$f % 2 ? 1 : -1}]
        }
    }

    # Take the replica drain to the rep_source trunk
    set left [lindex $trunk_rep_source 0]
    set right [lindex $trunk_rep_source 1]
    band_via2 -1.6 -0.9 $ymid {0 2 4}
    rect metal3 -1.65 [expr {$ymid - 3.65}] $right [expr {$ymid + 3.65}]
    rect metal3 $left [expr {$yrep_cg + 0.4}] $right [expr {$ymid + 3.5}]
    port_label rep_source metal3 $left [expr {$ymid - 4.0}] $right [expr {$ymid - 3.0}]

    # Return the replica source from its lowest band on its own strap to the centre of the lower row's vss band
    rect metal2 0.55 [expr {$ymid - 5.9}] 1.55 [expr {$ymid - 2.7}]
    rect metal2 -0.5 [expr {$ymid - 5.9}] 1.55 [expr {$ymid - 4.9}]
    rect metal2 -0.5 [expr {$ybot + 3.0}] 0.5 [expr {$ymid - 4.9}]
    rect metal4 -35.5 [lindex $yreturn 0] 27.0 [lindex $yreturn 1]
    port_label vss metal4 -35.5 [lindex $yreturn 0] -34.5 [lindex $yreturn 1]
    port_label vss metal4 26.0 [lindex $yreturn 0] 27.0 [lindex $yreturn 1]

    # Join both gate pads on the follow trunk, which runs over the replica
    set left [lindex $trunk_follow 0]
    set right [lindex $trunk_follow 1]
    foreach f {7 8} side {1 -1} {
        set x [finger_at 0 16 1 $f]
        gate_bar $x $x $ymid $side
        via1 [expr {$x - 0.13}] [expr {$ymid + $side * 3.96}] [expr {$x + 0.13}] [expr {$ymid + $side * 4.22}]
        rect metal2 [expr {min($x, 0) - 0.16}] [expr {$ymid + $side * 3.91}] [expr {max($x, 0) + 0.16}] [expr {$ymid + $side * 4.75}]
        via2 -0.14 [expr {$ymid + $side * 4.37 - 0.14}] 0.14 [expr {$ymid + $side * 4.37 + 0.14}]
    }
    rect metal3 $left [lindex $yfollow 0] $right [expr {$ymid + 4.75}]
    via3 [expr {$left + 0.02}] [expr {[lindex $yfollow 0] + 0.15}] [expr {$right - 0.02}] [expr {[lindex $yfollow 1] - 0.15}]

    # Run the cg_ref trunk from R_CG past the replica CG's gate bars
    set left [lindex $trunk_cg_ref 0]
    set right [lindex $trunk_cg_ref 1]
    rect metal3 $left [expr {$yrep_cg - 4.6}] $right [expr {$yrcg - 4.25}]
    port_label cg_ref metal3 $left [expr {$ymid - 4.0}] $right [expr {$ymid - 3.0}]

    # Place the replica CG below the array, a dummy finger each side
    set nf 6
    place xrep_cg sky130_fd_pr__nfet_01v8 0 $yrep_cg 0 w 7.5 l 0.15 nf $nf viagt 100 viagb 100
    strip_vias 0 $yrep_cg $nf 1 {1 3 5} upper
    strip_vias 0 $yrep_cg $nf 1 {2 4} lower
    half_band metal2 -1.72 1.09 $yrep_cg upper
    half_band metal2 -1.3 0.61 $yrep_cg lower
    pad_to_rail [finger_at 0 $nf 1 0] $yrep_cg -1
    pad_to_rail [finger_at 0 $nf 1 5] $yrep_cg 1
    strip_to_rail [strip_at 0 $nf 1 0] $yrep_cg -1
    strip_to_rail [strip_at 0 $nf 1 6] $yrep_cg 1
    set left [lindex $trunk_rep_source 0]
    set right [lindex $trunk_rep_source 1]
    via2 -1.66 [expr {$yrep_cg + 1.0}] -0.96 [expr {$yrep_cg + 3.2}]
    rect metal3 -1.72 [expr {$yrep_cg + 0.95}] $right [expr {$yrep_cg + 3.25}]

    # Take both gate bars to the cg_ref trunk
    gate_bar [finger_at 0 $nf 1 1] [finger_at 0 $nf 1 3] $yrep_cg 1
    gate_bar [finger_at 0 $nf 1 2] [finger_at 0 $nf 1 4] $yrep_cg -1
    foreach side {1 -1} x {0.15 0.65} {
        set low [expr {$yrep_cg + $side * 3.96}]
        set high [expr {$yrep_cg + $side * 4.22}]
        via1 [expr {$x - 0.13}] [expr {min($low, $high)}] [expr {$x + 0.13}] [expr {max($low, $high)}]
        rect metal2 [expr {$x - 0.16}] [expr {min($low, $high) - 0.05}] 1.3 [expr {max($low, $high) + 0.05}]
        via2 0.91 [expr {min($low, $high) - 0.01}] 1.19 [expr {max($low, $high) + 0.01}]
    }

    # Take the replica CG drain down to the bias_node bus
    rect metal2 -1.3 [expr {[lindex $ybias_node 1] + 0.5}] 0.3 [expr {$yrep_cg - 0.4}]
    rect metal2 -1.95 [expr {[lindex $ybias_node 1] + 0.05}] 0.3 [expr {[lindex $ybias_node 1] + 1.0}]
    drop_to_metal4 -1.95 -0.55 [expr {[lindex $ybias_node 1] + 0.5}] [expr {[lindex $ybias_node 0] + 0.5}]

    # Place the native follower well clear of the thin rings
    place xfollow sky130_fd_pr__nfet_05v0_nvt -6.5 $ybias 0 w 12 l 1.2 viagb 100
    via1 -7.375 [expr {$ybias - 5.0}] -7.115 [expr {$ybias + 5.5}]
    rect metal2 -8.4 [expr {$ybias - 5.05}] -6.4 [lindex $yvdd 1]
    via1 -5.885 [expr {$ybias - 5.5}] -5.625 [expr {$ybias + 5.0}]
    rect metal2 -6.05 [expr {$ybias - 6.6}] -5.45 [expr {$ybias - 1.0}]
    drop_to_metal4 -6.25 -5.25 [expr {$ybias - 6.3}] [expr {[lindex $yfollow 0] + 0.5}]
    port_label follow_gate metal1 -7.08 [expr {$ybias + 6.16}] -5.92 [expr {$ybias + 6.39}]

    # Place the isolating resistor, cs_bias above and follow below
    place xisolate sky130_fd_pr__res_high_po_0p69 -11.0 $ybias 0 w 0.69 l 2 viagb 100
    port_label cs_bias metal1 -11.295 [expr {$ybias + 0.945}] -10.705 [expr {$ybias + 3.05}]
    via1 -11.2 [expr {$ybias - 2.9}] -10.8 [expr {$ybias - 1.1}]
    rect metal2 -11.25 [expr {$ybias - 6.6}] -10.75 [expr {$ybias - 1.0}]
    drop_to_metal4 -11.5 -10.5 [expr {$ybias - 6.3}] [expr {[lindex $yfollow 0] + 0.5}]

    # Place the CG copy beside the replica CG and share its gate
    # It has no ring of its own (the replica CG's ring is 1.2 um away) and one gate contact, on top,
    # which leaves room below the strips for 2 by 2 via1 pads.
    place xcopy sky130_fd_pr__nfet_01v8 3.6 $yrep_cg 0 w 0.6 l 0.15 nf 1 guard 0 botc 0
    rect metal1 2.45 [expr {$yrep_cg - 0.2}] 2.71 [expr {$yrep_cg + 0.69}]
    rect metal1 2.45 [expr {$yrep_cg + 0.46}] 3.745 [expr {$yrep_cg + 0.69}]
    rect metal1 2.45 [expr {$yrep_cg - 0.2}] 2.76 [expr {$yrep_cg + 0.2}]
    via1 2.5 [expr {$yrep_cg - 0.13}] 2.76 [expr {$yrep_cg + 0.13}]
    rect metal2 0.85 [expr {$yrep_cg - 0.2}] 2.8 [expr {$yrep_cg + 0.2}]
    via2 0.91 [expr {$yrep_cg - 0.14}] 1.19 [expr {$yrep_cg + 0.14}]

    # Give the source a 2 by 2 via1 pad below its strip and the drain one towards the right
    # With its contact on top only, the diffusion sits 0.155 um below the placed centre.
    set yd [expr {$yrep_cg - 0.155}]
    rect metal1 2.93 [expr {$yd - 1.0}] 3.51 [expr {$yd - 0.3}]
    rect via1 2.93 [expr {$yd - 0.95}] 3.51 [expr {$yd - 0.37}]
    rect metal2 2.93 [expr {$yd - 1.0}] 3.51 [expr {$yd - 0.32}]
    via1 3.25 [expr {$yd - 0.25}] 3.51 [expr {$yd + 0.25}]
    rect metal1 3.69 [expr {$yd - 0.3}] 4.33 [expr {$yd + 0.3}]
    rect via1 3.72 [expr {$yd - 0.29}] 4.3 [expr {$yd + 0.29}]
    rect metal2 3.69 [expr {$yd - 0.35}] 4.35 [expr {$yd + 0.35}]
    rect metal2 3.69 $yd 3.95 [lindex $yvdd 1]
    rect metal2 3.25 $yd 3.51 -43.75
    port_label vdd metal2 -7.375 [lindex $yvdd 0] 3.95 [lindex $yvdd 1]

    # Place the tracking sink, vss on the left strip and follow on the right
    place xtrack sky130_fd_pr__nfet_01v8 7.5 $ybias 0 w 13 l 1.2 nf 1 viagb 100
    via1 6.625 [expr {$ybias - 5.9}] 6.885 [expr {$ybias + 5.9}]
    rect metal2 6.5 [expr {$ymim + 21.0}] 7.1 [expr {$ybias - 5.8}]
    rect metal3 6.2 [expr {$ymim + 20.9}] 7.4 [expr {$ymim + 22.1}]
    via2 6.25 [expr {$ymim + 21.15}] 7.35 [expr {$ymim + 21.85}]
    via1 8.115 [expr {$ybias - 5.9}] 8.375 [expr {$ybias + 5.9}]
    rect metal2 7.95 [expr {$ybias - 6.6}] 8.55 [expr {$ybias - 5.8}]
    drop_to_metal4 7.85 8.85 [expr {$ybias - 6.3}] [expr {[lindex $yfollow 0] + 0.5}]

    # Join the track net: copy source, track gate and the copy load
    rect metal1 5.3 [expr {$ybias - 6.89}] 8.08 [expr {$ybias - 6.66}]
    via1 5.35 [expr {$ybias - 6.95}] 5.85 [expr {$ybias - 6.6}]
    rect metal2 5.3 -44.7 5.9 [expr {$ybias - 6.55}]
    rect metal2 3.1 -44.7 3.9 -43.75
    rect metal3 3.0 -44.75 25.95 -43.75
    via2 3.1 -44.65 3.9 -43.85
    via2 5.25 -44.65 6.05 -43.85

    # Join the follow bus
    rect metal4 -32.4 [lindex $yfollow 0] 8.85 [lindex $yfollow 1]

    # Place the compensation MIM as a 2 x 2 array, top plates on bias_node
    place xcomp sky130_fd_pr__cap_mim_m3_1 0 $ymim 0 w 20 l 20 nx 2 ny 2 bconnect 0
    rect metal3 -0.6 [expr {$ymim - 21.0}] 0.6 [expr {$ymim + 21.0}]
    rect metal3 -22.46 [expr {$ymim - 0.6}] 22.46 [expr {$ymim + 0.6}]
    rect metal4 -12.52 [expr {$ymim - 0.15}] 11.06 [expr {$ymim + 0.15}]
    rect metal4 10.54 [expr {$ymim + 21.5}] 11.06 [lindex $ybias_node 1]
    port_label bias_node metal4 0.7 [lindex $ybias_node 0] 11.06 [lindex $ybias_node 1]

    # Place the follower load as ten 20 um segments in series
    set ysink [expr {$ymim + 8.1}]
    place xsink sky130_fd_pr__res_high_po_0p35 -28.2 $ysink 0 w 0.35 l 20 nx 10 viagt 100
    for {set i 0} {$i < 9} {incr i} {
        set x1 [expr {-28.2 + ($i - 4.5) * 0.83 - 0.125}]
        set x2 [expr {$x1 + 1.08}]
        if {$i % 2 == 0} {
            rect metal1 $x1 [expr {$ysink - 12.05}] $x2 [expr {$ysink - 11.65}]
        } else {
            rect metal1 $x1 [expr {$ysink + 11.65}] $x2 [expr {$ysink + 12.05}]
        }
    }
    resistor_end -31.935 $ysink
    rect metal2 -32.235 [expr {$ysink + 10.1}] -31.635 [expr {[lindex $yfollow 0] - 0.5}]
    drop_to_metal4 -32.4 -31.4 [expr {[lindex $yfollow 0] - 0.6}] [expr {[lindex $yfollow 0] + 0.5}]
    resistor_end -24.465 $ysink
    rect metal2 -24.95 [expr {$ysink + 10.1}] -23.95 [expr {$ysink + 12.3}]
    via2 -24.9 [expr {$ysink + 11.45}] -24.0 [expr {$ysink + 12.25}]
    rect metal3 -24.95 [expr {$ysink + 11.3}] -22.3 [expr {$ysink + 12.4}]

    # Place the copy load as two 20 um segments in series
    place xcopy_load sky130_fd_pr__res_high_po_0p35 25.0 $ysink 0 w 0.35 l 20 nx 2 viagt 100
    rect metal1 24.46 [expr {$ysink - 12.05}] 25.54 [expr {$ysink - 11.65}]
    resistor_end 25.415 $ysink
    rect metal2 25.115 [expr {$ysink + 10.1}] 25.715 -43.75
    rect metal2 25.05 -44.7 25.95 -43.75
    via2 25.1 -44.65 25.9 -43.85
    resistor_end 24.585 $ysink
    rect metal2 24.15 [expr {$ysink + 10.1}] 24.75 [expr {$ysink + 12.1}]

    # Tie the left vss bus to the MIM bottom plate
    rect metal2 [expr {-$xvss - 2.0}] [expr {$ymim + 21.0}] -$xvss [expr {$ybot - 3.4}]
    rect metal3 -15.6 [expr {$ymim + 20.9}] -13.4 [expr {$ymim + 22.1}]
    via2 -15.4 [expr {$ymim + 21.1}] -13.6 [expr {$ymim + 21.9}]
}

# Join a pfet row's alternating gate contacts with a metal1 loop inside its ring
proc pfet_gate_loop {x y w nf pitch} {
    set half [expr {$nf * $pitch / 2.0}]
    set outer [expr {$half + 0.42}]
    set inner [expr {$half + 0.28}]
    set pad [expr {$w / 2.0 + 0.205}]
    rect metal1 [expr {$x - $outer}] [expr {$y + $pad}] [expr {$x + $outer}] [expr {$y + $pad + 0.23}]
    rect metal1 [expr {$x - $outer}] [expr {$y - $pad - 0.23}] [expr {$x + $outer}] [expr {$y - $pad}]
    rect metal1 [expr {$x - $outer}] [expr {$y - $pad - 0.23}] [expr {$x - $inner}] [expr {$y + $pad + 0.23}]
    rect metal1 [expr {$x + $inner}] [expr {$y - $pad - 0.23}] [expr {$x + $outer}] [expr {$y + $pad + 0.23}]
}

# Strap every second strip of a row, from first, to a metal2 band in one half
proc band {x y w nf pitch first half} {
    set edge [expr {$nf * $pitch / 2.0 + 0.23}]
    set reach [expr {$w / 2.0 - 0.4}]
    if {$half eq "upper"} {
        set y1 [expr {$y + 0.4}]
        set y2 [expr {$y + $reach}]
    } else {
        set y1 [expr {$y - $reach}]
        set y2 [expr {$y - 0.4}]
    }
    for {set i $first} {$i <= $nf} {incr i 2} {
        set xs [expr {$x + ($i - $nf / 2.0) * $pitch}]
        via1 [expr {$xs - 0.13}] $y1 [expr {$xs + 0.13}] $y2
    }
    rect metal2 [expr {$x - $edge}] [expr {$y1 - 0.1}] [expr {$x + $edge}] [expr {$y2 + 0.1}]
}

# Tie a one-finger device's strip to the ring side drawn with viagl (side -1) or viagr (+1)
proc strip_to_ring {x y side} {
    set inner [expr {$x + $side * 0.2}]
    set outer [expr {$x + $side * 0.72}]
    rect metal1 [expr {min($inner, $outer)}] [expr {$y - 0.2}] [expr {max($inner, $outer)}] [expr {$y + 0.2}]
}

proc power_down {} {
    global ybias_node yvdd trunk_cg_ref

    set ycg_ref_line {-14.6 -14.0}

    set xpd -26.9
    set ypd_a 2.2
    set ypd_b -11.4
    set xinv -21.5
    set yinv_p -23.5
    set yinv_n -30.0
    set ypd_bias -35.0
    set xpd_cs -11.0
    set ypd_cs -29.7
    set xpd_copy 24.5
    set ypd_copy -39.5
    set yenable {-39.4 -38.6}
    set ring_left -35.9
    set ring_right 27.4

    # Place the series iref switch as two 28-finger halves, each in its own n-well
    # L 0.25 um keeps the off current at ff, 125 C near 1.5 uA, where 0.15 um leaked 28 uA.
    foreach name {xpd_iref_a xpd_iref_b} y [list $ypd_a $ypd_b] {
        place $name sky130_fd_pr__pfet_01v8 $xpd $y 0 w 10 l 0.25 nf 28 viagt 100 viagb 100
        pfet_gate_loop $xpd $y 10 28 0.54
        band $xpd $y 10 28 0.54 0 upper
        band $xpd $y 10 28 0.54 1 lower

        # Take the sources to the iref trunk and the drains to the bias_node trunk
        rect metal2 [expr {$xpd + 7.7}] [expr {$y - 4.7}] -17.75 [expr {$y - 0.3}]
        via2 -32.65 [expr {$y + 0.6}] -31.4 [expr {$y + 4.4}]
        via2 -18.85 [expr {$y - 4.4}] -17.95 [expr {$y - 0.6}]

        # Tie both ring rails to the vdd spine
        foreach rail [list [expr {$y + 5.715}] [expr {$y - 5.945}]] {
            rect metal1 -18.9 $rail -16.65 [expr {$rail + 0.23}]
            via1 -17.2 [expr {$rail - 0.015}] -16.8 [expr {$rail + 0.245}]
        }
    }
    rect metal3 -32.8 [expr {$ypd_b + 0.3}] -31.25 [expr {$ypd_a + 4.7}]
    port_label iref metal3 -32.8 [expr {$ypd_a + 0.3}] -31.25 [expr {$ypd_a + 2.2}]

    # Run the bias_node trunk down to the bias_node bus in metal4
    rect metal3 -18.9 [lindex $ybias_node 0] -17.9 [expr {$ypd_a - 0.3}]
    rect metal3 -19.3 [lindex $ybias_node 0] -17.9 [lindex $ybias_node 1]
    via3 -19.25 [expr {[lindex $ybias_node 0] + 0.12}] -17.95 [expr {[lindex $ybias_node 1] - 0.12}]
    rect metal4 -19.3 [lindex $ybias_node 0] 0.7 [lindex $ybias_node 1]

    # Join both halves' gate loops on the enable_b spine
    foreach y [list [expr {$ypd_a - 5.46}] [expr {$ypd_b + 5.20}] [expr {$ypd_b - 5.46}]] {
        via1 -21.85 $y -21.59 [expr {$y + 0.26}]
    }
    rect metal2 -21.85 [expr {$ypd_b + 5.15}] -21.59 [expr {$ypd_a - 5.15}]
    rect metal2 -21.85 -34.05 -21.15 [expr {$ypd_b - 5.15}]

    # Run the vdd spine down and over the vss bus in metal3 to the vdd bus
    rect metal2 -17.3 -28.4 -16.7 [expr {$ypd_a + 6.0}]
    via2 -17.35 -28.35 -16.65 -26.85
    rect metal3 -17.4 -28.4 -7.9 -26.8
    via2 -8.6 -28.35 -7.95 -26.85
    rect metal2 -8.6 [lindex $yvdd 0] -7.3 [lindex $yvdd 1]

    # Place the enable inverter, sources on the ring sides
    place xinv_p sky130_fd_pr__pfet_01v8 $xinv $yinv_p 0 w 0.5 l 0.15 nf 1 viagr 100
    place xinv_n sky130_fd_pr__nfet_01v8 $xinv $yinv_n 0 w 2 l 0.15 nf 1 viagl 100
    strip_to_ring $xinv $yinv_p 1
    strip_to_ring $xinv $yinv_n -1

    # Feed the inverter's pfet and its n-well from cg_ref on a metal4 line under the CS array
    rect metal1 [expr {$xinv + 0.65}] [expr {$yinv_p - 0.2}] [expr {$xinv + 1.2}] [expr {$yinv_p + 0.2}]
    via1 [expr {$xinv + 0.75}] [expr {$yinv_p - 0.13}] [expr {$xinv + 1.05}] [expr {$yinv_p + 0.13}]
    rect metal2 [expr {$xinv + 0.7}] [expr {$yinv_p - 0.2}] [expr {$xinv + 1.3}] [expr {$yinv_p + 1.15}]
    via2 [expr {$xinv + 0.75}] [expr {$yinv_p + 0.6}] [expr {$xinv + 1.25}] [expr {$yinv_p + 1.1}]
    rect metal3 [expr {$xinv + 0.7}] [expr {$yinv_p + 0.55}] [expr {$xinv + 1.3}] [lindex $ycg_ref_line 1]
    via3 [expr {$xinv + 0.74}] [expr {[lindex $ycg_ref_line 0] + 0.04}] [expr {$xinv + 1.26}] [expr {[lindex $ycg_ref_line 1] - 0.04}]
    rect metal4 [expr {$xinv + 0.7}] [lindex $ycg_ref_line 0] [lindex $trunk_cg_ref 1] [lindex $ycg_ref_line 1]
    via3 [expr {[lindex $trunk_cg_ref 0] + 0.09}] [expr {[lindex $ycg_ref_line 0] + 0.04}] \
        [expr {[lindex $trunk_cg_ref 1] - 0.09}] [expr {[lindex $ycg_ref_line 1] - 0.04}]
    rect metal1 $ring_left [expr {$yinv_n - 0.2}] [expr {$xinv - 0.7}] [expr {$yinv_n + 0.2}]

    # Take both drains to the enable_b spine and join the gates
    via1 -21.85 [expr {$yinv_p - 0.13}] -21.59 [expr {$yinv_p + 0.13}]
    via1 -21.41 [expr {$yinv_n - 0.75}] -21.15 [expr {$yinv_n + 0.75}]
    rect metal1 -21.645 [expr {$yinv_n + 1.3}] -21.355 [expr {$yinv_p - 0.5}]

    # Lengthen the unused gate pads to the metal1 area rule
    rect metal1 -21.645 [expr {$yinv_p + 0.6}] -21.355 [expr {$yinv_p + 0.95}]
    rect metal1 -21.645 [expr {$yinv_n - 1.6}] -21.355 [expr {$yinv_n - 1.3}]
    rect metal1 -21.645 [expr {$ypd_bias - 1.1}] -21.355 [expr {$ypd_bias - 0.8}]
    rect metal1 [expr {$xpd_cs - 0.145}] [expr {$ypd_cs - 1.6}] [expr {$xpd_cs + 0.145}] [expr {$ypd_cs - 1.3}]
    rect metal1 [expr {$xpd_copy - 0.145}] [expr {$ypd_copy - 2.6}] [expr {$xpd_copy + 0.145}] [expr {$ypd_copy - 2.3}]

    # Take enable from the gates to a metal4 line across the cell
    rect metal1 -23.8 -27.4 -21.5 -27.0
    via1 -23.8 -27.33 -23.2 -27.07
    rect metal2 -23.8 -28.5 -23.2 -27.0
    via2 -23.75 -28.45 -23.25 -27.95
    rect metal3 -23.8 [lindex $yenable 0] -23.2 -27.9
    via3 -23.76 [expr {[lindex $yenable 0] + 0.1}] -23.24 [expr {[lindex $yenable 1] - 0.1}]
    rect metal4 -23.8 [lindex $yenable 0] 22.8 [lindex $yenable 1]
    port_label enable metal4 -23.8 [lindex $yenable 0] -22.8 [lindex $yenable 1]

    # Place the bias_node pull-down below the inverter
    place xpd_bias sky130_fd_pr__nfet_01v8 $xinv $ypd_bias 0 w 1 l 0.15 nf 1 viagl 100
    strip_to_ring $xinv $ypd_bias -1
    rect metal1 $ring_left [expr {$ypd_bias - 0.2}] [expr {$xinv - 0.7}] [expr {$ypd_bias + 0.2}]
    rect metal1 -21.645 [expr {$ypd_bias + 0.66}] -21.355 [expr {$ypd_bias + 1.3}]
    via1 -21.63 [expr {$ypd_bias + 1.0}] -21.37 [expr {$ypd_bias + 1.26}]
    via1 -21.41 [expr {$ypd_bias - 0.3}] -21.15 [expr {$ypd_bias + 0.3}]
    rect metal2 -21.41 [expr {$ypd_bias - 0.35}] -18.15 [expr {$ypd_bias + 0.35}]
    via2 -18.85 [expr {$ypd_bias - 0.4}] -17.95 [expr {$ypd_bias + 0.4}]

    # Place the cs_bias pull-down above the isolating resistor
    place xpd_cs sky130_fd_pr__nfet_01v8 $xpd_cs $ypd_cs 0 w 2 l 0.15 nf 1 viagl 100
    strip_to_ring $xpd_cs $ypd_cs -1
    rect metal1 -14.9 [expr {$ypd_cs - 0.8}] [expr {$xpd_cs - 0.7}] [expr {$ypd_cs - 0.4}]
    via1 -14.8 [expr {$ypd_cs - 0.73}] -14.2 [expr {$ypd_cs - 0.47}]
    via1 -10.91 [expr {$ypd_cs - 0.7}] -10.65 [expr {$ypd_cs + 0.7}]
    rect metal2 -11.05 -34.3 -10.65 [expr {$ypd_cs + 0.75}]
    via1 -11.05 -34.2 -10.79 -33.6

    # Feed its gate from the enable_b spine, over the vss bus in metal1
    rect metal2 -21.85 -29.4 -16.5 -29.0
    via1 -16.9 -29.33 -16.5 -29.07
    rect metal1 -16.9 -29.4 -16.5 -27.4
    rect metal1 -16.9 -27.75 [expr {$xpd_cs + 0.145}] -27.4
    rect metal1 [expr {$xpd_cs - 0.145}] [expr {$ypd_cs + 1.16}] [expr {$xpd_cs + 0.145}] -27.4

    # Place the copy load's foot switch above the load, its source tied to the cell ring
    place xpd_copy sky130_fd_pr__nfet_01v8 $xpd_copy $ypd_copy 0 w 4 l 0.15 nf 1 viagr 100
    strip_to_ring $xpd_copy $ypd_copy 1
    rect metal1 [expr {$xpd_copy + 0.7}] [expr {$ypd_copy - 0.2}] $ring_right [expr {$ypd_copy + 0.2}]
    via1 24.15 [expr {$ypd_copy - 1.7}] 24.41 [expr {$ypd_copy + 1.7}]
    rect metal2 24.15 -49.9 24.75 [expr {$ypd_copy + 1.75}]

    # Drop enable from the metal4 line to its gate
    rect metal1 22.2 [expr {$ypd_copy + 2.16}] [expr {$xpd_copy + 0.1}] [expr {$ypd_copy + 2.7}]
    via1 22.25 [expr {$ypd_copy + 2.2}] 22.75 [expr {$ypd_copy + 2.66}]
    rect metal2 22.2 [lindex $yenable 0] 22.8 [expr {$ypd_copy + 2.7}]
    via2 22.25 [expr {$ypd_copy + 1.3}] 22.75 [expr {$ypd_copy + 1.8}]
    rect metal3 22.2 [lindex $yenable 0] 22.8 [expr {$ypd_copy + 1.85}]
    via3 22.24 [expr {[lindex $yenable 0] + 0.1}] 22.76 [expr {[lindex $yenable 1] - 0.1}]
}

# Tie every ring that has no strip on vss to vss metal
# Magic joins every p+ tap into one substrate node, so LVS passes with a ring
# that has no metal to vss; these tabs give each ring its own metal path.
proc tie_rings {} {
    global ybot ymid

    # Join R_CG's lower rail to the upper CS row's ring
    foreach x {-1.45 1.2} {
        rect metal1 $x 4.5 [expr {$x + 0.25}] 5.6
    }

    # Join the replica CS's lower rail to the lower CS row's ring
    foreach x {-3.725 3.475} {
        rect metal1 $x [expr {$ybot + 4.5}] [expr {$x + 0.25}] [expr {$ymid - 4.4}]
    }

    # Run a vss line in metal1 across the mirror between the two sides of the cell ring
    set line {-45.0 -44.6}
    rect metal1 -35.9 [lindex $line 0] 27.4 [lindex $line 1]

    # Drop each mirror ring's lower rail onto the line
    foreach {x rail} {-1.9 -38.0 1.65 -38.0 -11.85 -39.6 -7.85 -42.95 8.5 -43.25} {
        rect metal1 $x [lindex $line 0] [expr {$x + 0.25}] $rail
    }

    # Lift the sink's and the copy load's upper rails onto the line
    foreach x {-32.6 -24.05 25.85} {
        rect metal1 $x -47.4 [expr {$x + 0.25}] [lindex $line 1]
    }
}

proc guard_ring {x1 y1 x2 y2} {
    global ymim

    # Draw the tap, its contacts and metal1 on each side, as the generators do
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.17}] $x1 [expr {$y2 - 0.17}] $x2 $y2 \
                           $x1 $y1 [expr {$x1 + 0.17}] $y2 [expr {$x2 - 0.17}] $y1 $x2 $y2] {
        rect psubdiff $a $b $c $d
        rect locali $a $b $c $d
        rect metal1 [expr {$a - 0.03}] [expr {$b - 0.03}] [expr {$c + 0.03}] [expr {$d + 0.03}]
    }
    foreach {a b c d} [list [expr {$x1 + 0.5}] $y1 [expr {$x2 - 0.5}] [expr {$y1 + 0.17}] \
                           [expr {$x1 + 0.5}] [expr {$y2 - 0.17}] [expr {$x2 - 0.5}] $y2 \
                           $x1 [expr {$y1 + 0.5}] [expr {$x1 + 0.17}] [expr {$y2 - 0.5}] \
                           [expr {$x2 - 0.17}] [expr {$y1 + 0.5}] $x2 [expr {$y2 - 0.5}]] {
        rect psubdiffcont $a $b $c $d
        rect viali $a $b $c $d
    }

    # Tie the ring to the MIM bottom plate below the array
    rect metal1 -4.0 [expr {$y1 - 0.2}] 4.0 [expr {$y1 + 0.45}]
    via1 -3.9 [expr {$y1 - 0.1}] 3.9 [expr {$y1 + 0.35}]
    rect metal2 -4.0 [expr {$y1 - 0.2}] 4.0 [expr {$y1 + 1.3}]
    via2 -3.9 [expr {$y1 + 0.75}] 3.9 [expr {$y1 + 1.2}]
    rect metal3 -4.0 [expr {$y1 + 0.65}] 4.0 [expr {$ymim - 20.9}]
}

# Take a high_po segment's upper contact up to metal2
proc resistor_end {x y} {
    rect metal1 [expr {$x - 0.15}] [expr {$y + 9.95}] [expr {$x + 0.15}] [expr {$y + 12.05}]
    via1 [expr {$x - 0.13}] [expr {$y + 10.2}] [expr {$x + 0.13}] [expr {$y + 10.9}]
}

puts "nipdrive_core: drawing the cascode pair"
cascode_pair
puts "nipdrive_core: drawing R_CG"
rcg
puts "nipdrive_core: drawing the replica mirror"
mirror
puts "nipdrive_core: drawing the power-down switches"
power_down
puts "nipdrive_core: tying the tap rings to vss"
tie_rings
puts "nipdrive_core: drawing the guard ring"
guard_ring -36.0 [expr {$ymim - 22.6}] 27.5 19.7

# Save the cell tree and a GDS copy
writeall force
gds write nipdrive_core
puts "nipdrive_core: wrote nipdrive_core.mag and nipdrive_core.gds"
quit -noprompt

