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

# Finger geometry of a w 7.5 l 0.15 device: strip i lies at x + side (i - nf/2) 0.48
proc strip_x {x nf side i} {
    return [expr {$x + $side * ($i - $nf / 2.0) * 0.48}]
}

# Join the alternating gate contacts with a metal1 loop inside the ring
proc gate_loop {x y nf} {
    set half [expr {$nf * 0.24}]
    set outer [expr {$half + 0.72}]
    rect metal1 [expr {$x - $outer}] [expr {$y + 3.91}] [expr {$x + $outer}] [expr {$y + 4.14}]
    rect metal1 [expr {$x - $outer}] [expr {$y - 4.14}] [expr {$x + $outer}] [expr {$y - 3.91}]
    rect metal1 [expr {$x - $outer}] [expr {$y - 4.14}] [expr {$x - $half - 0.28}] [expr {$y + 4.14}]
    rect metal1 [expr {$x + $half + 0.28}] [expr {$y - 4.14}] [expr {$x + $outer}] [expr {$y + 4.14}]
}

# Strap every second strip, from first, to a metal2 band in the upper or lower half
proc strap {x y nf side first half} {
    set edge [expr {$nf * 0.24 + 0.13}]
    if {$half eq "upper"} {
        set y1 [expr {$y + 0.6}]
        set y2 [expr {$y + 3.3}]
    } else {
        set y1 [expr {$y - 3.3}]
        set y2 [expr {$y - 0.6}]
    }
    for {set i $first} {$i <= $nf} {incr i 2} {
        set xs [strip_x $x $nf $side $i]
        via1 [expr {$xs - 0.13}] $y1 [expr {$xs + 0.13}] $y2
    }
    rect metal2 [expr {$x - $edge}] [expr {$y1 - 0.1}] [expr {$x + $edge}] [expr {$y2 + 0.1}]
}

# Take a gate loop's bar up to metal3 in the upper half; side -1 is the left bar
proc gate_tap {x y nf side} {
    set inner [expr {$x + $side * ($nf * 0.24 + 0.41)}]
    set bar [expr {$x + $side * ($nf * 0.24 + 0.72)}]
    set outer [expr {$inner + $side * 0.69}]
    via1 [expr {min($inner, $bar) + 0.02}] [expr {$y + 1.0}] [expr {max($inner, $bar) - 0.03}] [expr {$y + 1.8}]
    rect metal2 $inner [expr {$y + 0.9}] $outer [expr {$y + 3.3}]
    via2 [expr {min($inner, $outer) + 0.05}] [expr {$y + 2.1}] [expr {max($inner, $outer) - 0.05}] [expr {$y + 3.2}]
    return [list [expr {min($inner, $outer)}] [expr {max($inner, $outer)}]]
}

# Tie a CS dummy's gate and outer strip to the vss band and its ring, and its inner strip to the unit's drain band
proc cs_dummy {x y inward drain_edge} {
    set outer [expr {$x - $inward * 0.22}]
    set inner [expr {$x + $inward * 0.22}]
    rect metal1 [expr {$outer - 0.115}] [expr {$y + 3.5}] [expr {$outer + 0.115}] [expr {$y + 4.5}]
    rect metal1 [expr {$outer - 0.115}] [expr {$y - 4.5}] [expr {$outer + 0.115}] [expr {$y - 3.5}]
    via1 [expr {$outer - 0.13}] [expr {$y - 3.3}] [expr {$outer + 0.13}] [expr {$y - 0.6}]

    # Reach the drain band above the unit's gate tap
    via1 [expr {$inner - 0.13}] [expr {$y + 2.9}] [expr {$inner + 0.13}] [expr {$y + 3.6}]
    rect metal2 [expr {min($inner - $inward * 0.13, $drain_edge)}] [expr {$y + 3.45}] \
        [expr {max($inner - $inward * 0.13, $drain_edge)}] [expr {$y + 3.85}]
    rect metal2 [expr {min($drain_edge, $drain_edge + $inward * 0.3)}] [expr {$y + 3.3}] \
        [expr {max($drain_edge, $drain_edge + $inward * 0.3)}] [expr {$y + 3.85}]
}

# Tie a CG dummy's inner strip to the source band, and its gate and outer strip to the ring rail below
proc cg_dummy {x y inward} {
    set outer [expr {$x - $inward * 0.22}]
    set inner [expr {$x + $inward * 0.22}]
    via1 [expr {$inner - 0.13}] [expr {$y - 3.3}] [expr {$inner + 0.13}] [expr {$y - 0.6}]
    rect metal1 [expr {$outer - 0.115}] [expr {$y - 4.5}] [expr {$outer + 0.115}] [expr {$y - 3.5}]
    rect metal1 [expr {$x - 0.145}] [expr {$y + 3.91}] [expr {$x + 0.145}] [expr {$y + 4.35}]
}

# Carry a net from metal2 down through metal3 to a metal4 bus
proc drop_to_metal4 {x1 x2 y2 y3} {
    via2 [expr {$x1 + 0.05}] [expr {$y2 - 0.3}] [expr {$x2 - 0.05}] [expr {$y2 + 0.3}]
    rect metal3 $x1 [expr {min($y2, $y3) - 0.45}] $x2 [expr {max($y2, $y3) + 0.45}]
    via3 [expr {$x1 + 0.05}] [expr {$y3 - 0.3}] [expr {$x2 - 0.05}] [expr {$y3 + 0.3}]
}

# Floorplan in um, from the centre of the CS array
set xcs 5.4
set xcs_dummy 10.17
set xcg 12.935
set xcg_inner 3.125
set xcg_outer 22.745
set ycg 10.44
set ytop 0.0
set ymid -9.84
set ybot -21.58
set yrcg 8.94
set xvss 13.5

# Source return bar in metal4 below the CS array, a vss port at each end
set yreturn {-29.0 -24.4}
set yreturn_top -26.45
set core_top 16.6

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

proc cascode_pair {} {
    global xcs xcs_dummy xcg xcg_inner xcg_outer ycg ytop ymid ybot xvss core_top yreturn yreturn_top

    # Place the CS common centroid, p1 n1 over n2 p2
    place xcs_p1 sky130_fd_pr__nfet_01v8 -$xcs $ytop 0 w 7.5 l 0.15 nf 11 viagt 100 viagb 100
    place xcs_n1 sky130_fd_pr__nfet_01v8 $xcs $ytop 1 w 7.5 l 0.15 nf 11 viagt 100 viagb 100
    place xcs_n2 sky130_fd_pr__nfet_01v8 -$xcs $ybot 0 w 7.5 l 0.15 nf 11 viagt 100 viagb 100
    place xcs_p2 sky130_fd_pr__nfet_01v8 $xcs $ybot 1 w 7.5 l 0.15 nf 11 viagt 100 viagb 100

    # Place the CS edge dummies at both ends of both rows
    foreach {name x y} [list xcs_dummy1 -$xcs_dummy $ytop xcs_dummy2 $xcs_dummy $ybot \
                            xcs_dummy3 $xcs_dummy $ytop xcs_dummy4 -$xcs_dummy $ybot] {
        place $name sky130_fd_pr__nfet_01v8 $x $y 0 w 7.5 l 0.15 nf 1 viagt 100 viagb 100
        set inward [expr {$x < 0 ? 1 : -1}]
        cs_dummy $x $y $inward [expr {$x + $inward * ($xcs_dummy - $xcs - 2.77)}]
    }

    # Place the CG rows with their source-tied dummies
    place xcg_p sky130_fd_pr__nfet_01v8 -$xcg $ycg 0 w 7.5 l 0.15 nf 32 viagb 100
    place xcg_n sky130_fd_pr__nfet_01v8 $xcg $ycg 1 w 7.5 l 0.15 nf 32 viagb 100
    foreach {name x} [list xcg_dummy_p1 -$xcg_outer xcg_dummy_p2 -$xcg_inner \
                          xcg_dummy_n1 $xcg_outer xcg_dummy_n2 $xcg_inner] {
        place $name sky130_fd_pr__nfet_01v8 $x $ycg 0 w 7.5 l 0.15 nf 1 viagb 100
        cg_dummy $x $ycg [expr {abs($x) > $xcg ? ($x < 0 ? 1 : -1) : ($x < 0 ? -1 : 1)}]
    }

    # Join the CG ring rails and tie them to the CS rails
    rect metal1 [expr {-$xcg_outer - 0.765}] [expr {$ycg - 4.65}] [expr {$xcg_outer + 0.765}] [expr {$ycg - 4.42}]
    foreach x [list -$xcs_dummy -$xcs $xcs $xcs_dummy] {
        rect metal1 [expr {$x - 0.4}] [expr {$ytop + 4.42}] [expr {$x + 0.4}] [expr {$ycg - 4.42}]
    }

    # Wire each half; side is +1 for p, whose near device p1 sits top left
    foreach half {p n} side {1 -1} {
        set near [expr {-$side * $xcs}]
        set far [expr {$side * $xcs}]
        set xg [expr {-$side * $xcg}]
        set lane_source [expr {$ymid + $side * 1.5}]
        set lane_gate [expr {$ymid + $side * 3.6}]

        # Strap drains up and sources down in both CS rows
        gate_loop $near $ytop 11
        strap $near $ytop 11 $side 1 upper
        strap $near $ytop 11 $side 0 lower
        rect metal2 [expr {-$side * $xvss}] [expr {$ytop - 3.4}] $near [expr {$ytop - 0.5}]
        gate_loop $far $ybot 11
        strap $far $ybot 11 [expr {-$side}] 1 upper
        strap $far $ybot 11 [expr {-$side}] 0 lower
        rect metal2 [expr {$side * $xvss}] [expr {$ybot - 3.4}] $far [expr {$ybot - 0.5}]

        # Strap the CG drain up to the top edge and its source across the dummies
        gate_loop $xg $ycg 32
        strap $xg $ycg 32 $side 1 upper
        strap $xg $ycg 32 $side 0 lower
        rect metal2 [expr {$xg - 7.81}] [expr {$ycg + 0.5}] [expr {$xg + 7.81}] $core_top
        rect metal2 [expr {-$side * ($xcg_outer + 0.355)}] [expr {$ycg - 3.4}] \
            [expr {-$side * ($xcg_inner - 0.355)}] [expr {$ycg - 0.5}]
        port_label drain_$half metal2 [expr {$xg - 7.81}] [expr {$core_top - 1.0}] [expr {$xg + 7.81}] $core_top

        # Take the CG gate across to R_CG
        set bar [expr {$xg + $side * 8.09}]
        via1 [expr {min($bar, $bar + $side * 0.28) + 0.01}] [expr {$ycg + 2.6}] \
            [expr {max($bar, $bar + $side * 0.28) - 0.01}] [expr {$ycg + 3.5}]
        rect metal2 $bar [expr {$ycg + 2.5}] 0 [expr {$ycg + 3.6}]

        # Run the near drain trunk from the upper row to the CG source
        set x1 [expr {-$side * 6.0}]
        set x2 [expr {-$side * 8.0}]
        set left [expr {min($x1, $x2)}]
        set right [expr {max($x1, $x2)}]
        rect metal3 $left [expr {$lane_source - 1.0}] $right [expr {$ycg - 0.5}]
        via2 [expr {$left + 0.1}] [expr {$ytop + 0.65}] [expr {$right - 0.1}] [expr {$ytop + 3.25}]
        via2 [expr {$left + 0.1}] [expr {$ycg - 3.25}] [expr {$right - 0.1}] [expr {$ycg - 0.65}]
        via3 [expr {$left + 0.1}] [expr {$lane_source - 0.9}] [expr {$right - 0.1}] [expr {$lane_source + 0.9}]
        port_label source_$half metal3 $left [expr {$ytop - 4.0}] $right [expr {$ytop - 3.0}]
        set lane_left $left
        set lane_right $right

        # Run the far drain trunk from the lower row to the crossing lane
        set x1 [expr {$side * 2.8}]
        set x2 [expr {$side * 4.8}]
        set left [expr {min($x1, $x2)}]
        set right [expr {max($x1, $x2)}]
        rect metal3 $left [expr {$ybot + 0.5}] $right [expr {$lane_source + 1.0}]
        via2 [expr {$left + 0.1}] [expr {$ybot + 0.65}] [expr {$right - 0.1}] [expr {$ybot + 3.25}]
        via3 [expr {$left + 0.1}] [expr {$lane_source - 0.9}] [expr {$right - 0.1}] [expr {$lane_source + 0.9}]

        # Cross the drains over in metal4
        rect metal4 [expr {min($lane_left, $left)}] [expr {$lane_source - 1.0}] \
            [expr {max($lane_right, $right)}] [expr {$lane_source + 1.0}]

        # Run the gate trunks to the gate lane, which carries the port out to the edge
        set near_tap [gate_tap $near $ytop 11 [expr {-$side}]]
        set far_tap [gate_tap $far $ybot 11 [expr {-$side}]]
        set edge [expr {-$side * ($xvss + 2.5)}]
        foreach tap [list $near_tap $far_tap] y [list [expr {$ytop + 3.3}] [expr {$ybot + 0.9}]] {
            set left [lindex $tap 0]
            set right [lindex $tap 1]
            rect metal3 $left [expr {min($y, $lane_gate - 0.6)}] $right [expr {max($y, $lane_gate + 0.6)}]
            via3 [expr {$left + 0.06}] [expr {$lane_gate - 0.54}] [expr {$right - 0.06}] [expr {$lane_gate + 0.54}]
        }
        set far_edge [expr {$side > 0 ? [lindex $far_tap 1] : [lindex $far_tap 0]}]
        rect metal4 $edge [expr {$lane_gate - 0.6}] $far_edge [expr {$lane_gate + 0.6}]
        port_label gate_$half metal4 $edge [expr {$lane_gate - 0.6}] [expr {$edge + $side * 1.0}] [expr {$lane_gate + 0.6}]

        # Run the vss buses down the sides in metal2 and metal3 to the return bar
        set bus [expr {-$side * $xvss}]
        set reach [expr {$bus - $side * 2.9}]
        set wide [expr {$bus - $side * 3.9}]
        rect metal2 $bus [expr {$ytop - 0.5}] $reach $yreturn_top
        rect metal3 $bus [expr {$ytop - 0.5}] $wide [expr {$yreturn_top + 0.1}]
        via2 [expr {min($bus, $reach) + 0.15}] [expr {$yreturn_top + 0.25}] \
            [expr {max($bus, $reach) - 0.15}] [expr {$ytop - 1.0}]
        via3 [expr {min($bus, $wide) + 0.15}] [expr {$yreturn_top + 0.25}] \
            [expr {max($bus, $wide) - 0.15}] -15.6
        rect metal4 $bus [lindex $yreturn 0] $wide -15.4
    }

    # Label the CG gate strap where both halves meet
    port_label cg_gate metal2 -1.0 [expr {$ycg + 2.5}] 1.0 [expr {$ycg + 3.6}]
}

proc rcg {} {
    global yrcg ycg trunk_cg_ref ytop ymid ybot

    # Place R_CG in the gap between the CG gate straps
    place xr sky130_fd_pr__res_generic_po 0 $yrcg 0 w 2 l 8.1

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

    # Place the replica CS at the centre of the common centroid
    place xrep_cs sky130_fd_pr__nfet_01v8 0 $ymid 0 w 7.5 l 0.15 nf 2
    gate_loop 0 $ymid 2
    strap 0 $ymid 2 1 0 lower
    strap 0 $ymid 2 1 1 upper
    rect metal2 -0.61 [expr {$ymid - 3.4}] 1.5 [expr {$ymid - 0.5}]

    # Return the replica source on its own strap to the centre of the return bar
    rect metal2 0.5 [expr {$ymid - 3.4}] 1.5 -26.2
    rect metal2 0.5 -26.2 2.45 -25.4
    via2 1.75 -26.15 2.35 -25.45
    rect metal3 1.65 -26.3 2.45 -25.3
    via3 1.7 -26.2 2.4 -25.4
    rect metal4 -33.5 [lindex $yreturn 0] 27.0 [lindex $yreturn 1]
    port_label vss metal4 -33.5 [lindex $yreturn 0] -32.5 [lindex $yreturn 1]
    port_label vss metal4 26.0 [lindex $yreturn 0] 27.0 [lindex $yreturn 1]

    # Take the replica drain to the rep_source trunk
    set left [lindex $trunk_rep_source 0]
    set right [lindex $trunk_rep_source 1]
    rect metal2 [expr {$left - 0.05}] [expr {$ymid + 0.5}] 0.61 [expr {$ymid + 3.4}]
    via2 [expr {$left + 0.05}] [expr {$ymid + 0.65}] [expr {$right - 0.05}] [expr {$ymid + 3.25}]
    rect metal3 $left [expr {$yrep_cg + 0.4}] $right [expr {$ymid + 3.5}]
    port_label rep_source metal3 $left [expr {$ymid - 4.0}] $right [expr {$ymid - 3.0}]

    # Take the replica gate out below its ring to the follow trunk
    rect metal1 -0.2 [expr {$ymid - 6.4}] 0.2 [expr {$ymid - 3.91}]
    via1 -0.15 [expr {$ymid - 6.3}] 0.15 [expr {$ymid - 5.5}]
    rect metal2 -0.35 [expr {$ymid - 7.3}] 0.35 [expr {$ymid - 5.35}]
    via2 -0.3 [expr {$ymid - 7.2}] 0.3 [expr {$ymid - 6.6}]
    set left [lindex $trunk_follow 0]
    set right [lindex $trunk_follow 1]
    rect metal3 $left [lindex $yfollow 0] $right [expr {$ymid - 6.5}]
    via3 [expr {$left + 0.02}] [expr {[lindex $yfollow 0] + 0.15}] [expr {$right - 0.02}] [expr {[lindex $yfollow 1] - 0.15}]

    # Run the cg_ref trunk from R_CG to the replica CG gate
    set left [lindex $trunk_cg_ref 0]
    set right [lindex $trunk_cg_ref 1]
    rect metal3 $left [expr {$yrep_cg + 0.9}] $right [expr {$yrcg - 4.25}]
    port_label cg_ref metal3 $left [expr {$ymid - 4.0}] $right [expr {$ymid - 3.0}]

    # Place the replica CG below the array
    place xrep_cg sky130_fd_pr__nfet_01v8 0 $yrep_cg 0 w 7.5 l 0.15 nf 4
    gate_loop 0 $yrep_cg 4
    strap 0 $yrep_cg 4 1 0 upper
    strap 0 $yrep_cg 4 1 1 lower
    set left [lindex $trunk_rep_source 0]
    set right [lindex $trunk_rep_source 1]
    rect metal2 [expr {$left - 0.05}] [expr {$yrep_cg + 0.5}] 1.09 [expr {$yrep_cg + 3.4}]
    via2 [expr {$left + 0.05}] [expr {$yrep_cg + 0.65}] [expr {$right - 0.05}] [expr {$yrep_cg + 3.25}]
    set tap [gate_tap 0 $yrep_cg 4 1]
    rect metal3 [lindex $trunk_cg_ref 0] [expr {$yrep_cg + 0.9}] [lindex $tap 1] [expr {$yrep_cg + 3.3}]

    # Take the replica CG drain down to the bias_node bus
    rect metal2 0.7 [expr {$yrep_cg - 3.4}] 1.3 [expr {[lindex $ybias_node 1] + 0.5}]
    drop_to_metal4 0.7 1.3 [expr {[lindex $ybias_node 1] + 0.5}] [expr {[lindex $ybias_node 0] + 0.5}]

    # Place the native follower well clear of the thin rings
    place xfollow sky130_fd_pr__nfet_05v0_nvt -6.5 $ybias 0 w 12 l 1.2
    via1 -7.375 [expr {$ybias - 5.0}] -7.115 [expr {$ybias + 5.5}]
    rect metal2 -7.375 [expr {$ybias - 5.05}] -7.115 [lindex $yvdd 1]
    via1 -5.885 [expr {$ybias - 5.5}] -5.625 [expr {$ybias + 5.0}]
    rect metal2 -6.05 [expr {$ybias - 6.6}] -5.45 [expr {$ybias - 1.0}]
    drop_to_metal4 -6.05 -5.45 [expr {$ybias - 6.3}] [expr {[lindex $yfollow 0] + 0.5}]
    port_label follow_gate metal1 -7.08 [expr {$ybias + 6.16}] -5.92 [expr {$ybias + 6.39}]

    # Place the isolating resistor, cs_bias above and follow below
    place xisolate sky130_fd_pr__res_high_po_0p69 -11.0 $ybias 0 w 0.69 l 2
    port_label cs_bias metal1 -11.295 [expr {$ybias + 0.945}] -10.705 [expr {$ybias + 3.05}]
    via1 -11.2 [expr {$ybias - 2.9}] -10.8 [expr {$ybias - 1.1}]
    rect metal2 -11.25 [expr {$ybias - 6.6}] -10.75 [expr {$ybias - 1.0}]
    drop_to_metal4 -11.25 -10.75 [expr {$ybias - 6.3}] [expr {[lindex $yfollow 0] + 0.5}]

    # Place the CG copy beside the replica CG and share its gate
    place xcopy sky130_fd_pr__nfet_01v8 3.6 $yrep_cg 0 w 0.6 l 0.15 nf 1
    rect metal1 2.85 [expr {$yrep_cg - 0.69}] 3.11 [expr {$yrep_cg + 0.69}]
    rect metal1 2.85 [expr {$yrep_cg + 0.46}] 3.745 [expr {$yrep_cg + 0.69}]
    rect metal1 2.85 [expr {$yrep_cg - 0.69}] 3.745 [expr {$yrep_cg - 0.46}]
    rect metal1 1.5 [expr {$yrep_cg - 0.2}] 2.9 [expr {$yrep_cg + 0.2}]
    via1 3.25 [expr {$yrep_cg - 0.25}] 3.51 [expr {$yrep_cg + 0.25}]
    via1 3.69 [expr {$yrep_cg - 0.25}] 3.95 [expr {$yrep_cg + 0.25}]
    rect metal2 3.69 [expr {$yrep_cg - 0.3}] 3.95 [lindex $yvdd 1]
    rect metal2 3.25 [expr {$yrep_cg + 0.3}] 3.51 -43.75
    port_label vdd metal2 -7.375 [lindex $yvdd 0] 3.95 [lindex $yvdd 1]

    # Place the tracking sink, vss on the left strip and follow on the right
    place xtrack sky130_fd_pr__nfet_01v8 7.5 $ybias 0 w 13 l 1.2 nf 1
    via1 6.625 [expr {$ybias - 5.9}] 6.885 [expr {$ybias + 5.9}]
    rect metal2 6.5 [expr {$ymim + 21.0}] 7.1 [expr {$ybias - 5.8}]
    rect metal3 6.4 [expr {$ymim + 20.9}] 7.2 [expr {$ymim + 22.1}]
    via2 6.55 [expr {$ymim + 21.2}] 7.05 [expr {$ymim + 21.8}]
    via1 8.115 [expr {$ybias - 5.9}] 8.375 [expr {$ybias + 5.9}]
    rect metal2 7.95 [expr {$ybias - 6.6}] 8.55 [expr {$ybias - 5.8}]
    drop_to_metal4 7.95 8.55 [expr {$ybias - 6.3}] [expr {[lindex $yfollow 0] + 0.5}]

    # Join the track net: copy source, track gate and the copy load
    rect metal1 5.3 [expr {$ybias - 6.89}] 8.08 [expr {$ybias - 6.66}]
    via1 5.35 [expr {$ybias - 6.95}] 5.85 [expr {$ybias - 6.6}]
    rect metal2 5.3 -44.45 5.9 [expr {$ybias - 6.55}]
    rect metal2 3.2 -44.45 3.8 -43.75
    rect metal3 3.2 -44.45 25.715 -43.75
    via2 3.25 -44.35 3.75 -43.85
    via2 5.35 -44.35 5.85 -43.85

    # Join the follow bus
    rect metal4 -32.235 [lindex $yfollow 0] 8.55 [lindex $yfollow 1]

    # Place the compensation MIM as a 2 x 2 array, top plates on bias_node
    place xcomp sky130_fd_pr__cap_mim_m3_1 0 $ymim 0 w 20 l 20 nx 2 ny 2 bconnect 0
    rect metal3 -0.6 [expr {$ymim - 21.0}] 0.6 [expr {$ymim + 21.0}]
    rect metal3 -22.46 [expr {$ymim - 0.6}] 22.46 [expr {$ymim + 0.6}]
    rect metal4 -12.52 [expr {$ymim - 0.15}] 11.06 [expr {$ymim + 0.15}]
    rect metal4 10.54 [expr {$ymim + 21.5}] 11.06 [lindex $ybias_node 1]
    port_label bias_node metal4 0.7 [lindex $ybias_node 0] 11.06 [lindex $ybias_node 1]

    # Place the follower load as ten 20 um segments in series
    set ysink [expr {$ymim + 8.1}]
    place xsink sky130_fd_pr__res_high_po_0p35 -28.2 $ysink 0 w 0.35 l 20 nx 10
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
    drop_to_metal4 -32.235 -31.635 [expr {[lindex $yfollow 0] - 0.6}] [expr {[lindex $yfollow 0] + 0.5}]
    resistor_end -24.465 $ysink
    rect metal2 -24.765 [expr {$ysink + 10.1}] -24.165 [expr {$ysink + 12.1}]
    via2 -24.715 [expr {$ysink + 11.4}] -24.215 [expr {$ysink + 11.95}]
    rect metal3 -24.8 [expr {$ysink + 11.2}] -22.3 [expr {$ysink + 12.1}]

    # Place the copy load as two 20 um segments in series
    place xcopy_load sky130_fd_pr__res_high_po_0p35 25.0 $ysink 0 w 0.35 l 20 nx 2
    rect metal1 24.46 [expr {$ysink - 12.05}] 25.54 [expr {$ysink - 11.65}]
    resistor_end 25.415 $ysink
    rect metal2 25.115 [expr {$ysink + 10.1}] 25.715 -43.75
    via2 25.165 -44.35 25.665 -43.85
    resistor_end 24.585 $ysink
    rect metal2 24.15 [expr {$ysink + 10.1}] 24.75 [expr {$ysink + 12.1}]

    # Tie the left vss bus to the MIM bottom plate
    rect metal2 [expr {-$xvss - 2.0}] [expr {$ymim + 21.0}] -$xvss [expr {$ybot - 3.4}]
    rect metal3 -15.6 [expr {$ymim + 20.9}] -13.4 [expr {$ymim + 22.1}]
    via2 -15.4 [expr {$ymim + 21.2}] -13.6 [expr {$ymim + 21.8}]
}

# Join a pfet row's alternating gate contacts with a metal1 loop inside its ring
proc pfet_gate_loop {x y w nf} {
    set half [expr {$nf * 0.24}]
    set outer [expr {$half + 0.42}]
    set inner [expr {$half + 0.28}]
    set pad [expr {$w / 2.0 + 0.205}]
    rect metal1 [expr {$x - $outer}] [expr {$y + $pad}] [expr {$x + $outer}] [expr {$y + $pad + 0.23}]
    rect metal1 [expr {$x - $outer}] [expr {$y - $pad - 0.23}] [expr {$x + $outer}] [expr {$y - $pad}]
    rect metal1 [expr {$x - $outer}] [expr {$y - $pad - 0.23}] [expr {$x - $inner}] [expr {$y + $pad + 0.23}]
    rect metal1 [expr {$x + $inner}] [expr {$y - $pad - 0.23}] [expr {$x + $outer}] [expr {$y + $pad + 0.23}]
}

# Strap every second strip of a row, from first, to a metal2 band in one half
proc band {x y w nf first half} {
    set edge [expr {$nf * 0.24 + 0.23}]
    set reach [expr {$w / 2.0 - 0.4}]
    if {$half eq "upper"} {
        set y1 [expr {$y + 0.4}]
        set y2 [expr {$y + $reach}]
    } else {
        set y1 [expr {$y - $reach}]
        set y2 [expr {$y - 0.4}]
    }
    for {set i $first} {$i <= $nf} {incr i 2} {
        set xs [expr {$x + ($i - $nf / 2.0) * 0.48}]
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
    global ybias_node yvdd

    set xpd -25.0
    set ypd_a -6.0
    set ypd_b -15.0
    set xinv -21.5
    set yinv_p -23.5
    set yinv_n -30.0
    set ypd_bias -35.0
    set xpd_cs -11.0
    set ypd_cs -29.7
    set xpd_copy 24.5
    set ypd_copy -39.5
    set yenable {-39.4 -38.6}
    set ring_left -33.9
    set ring_right 27.4

    # Place the series iref switch as two 28-finger halves, each in its own n-well
    foreach name {xpd_iref_a xpd_iref_b} y [list $ypd_a $ypd_b] {
        place $name sky130_fd_pr__pfet_01v8 $xpd $y 0 w 5 l 0.15 nf 28 viagt 100 viagb 100
        pfet_gate_loop $xpd $y 5 28
        band $xpd $y 5 28 0 upper
        band $xpd $y 5 28 1 lower

        # Take the sources to the iref trunk and the drains to the bias_node trunk
        via2 -31.8 [expr {$y + 0.5}] -31.3 [expr {$y + 1.9}]
        via2 -18.6 [expr {$y - 1.9}] -18.1 [expr {$y - 0.5}]

        # Tie both ring rails to the vdd spine
        foreach rail [list [expr {$y + 3.215}] [expr {$y - 3.445}]] {
            rect metal1 -17.8 $rail -16.65 [expr {$rail + 0.23}]
            via1 -17.2 [expr {$rail - 0.015}] -16.8 [expr {$rail + 0.245}]
        }
    }
    rect metal3 -32.8 [expr {$ypd_b + 0.3}] -31.25 [expr {$ypd_a + 2.2}]
    port_label iref metal3 -32.8 [expr {$ypd_a + 0.3}] -31.25 [expr {$ypd_a + 2.2}]

    # Run the bias_node trunk down to the bias_node bus in metal4
    rect metal3 -18.9 [lindex $ybias_node 0] -17.9 [expr {$ypd_a - 0.3}]
    via3 -18.85 [expr {[lindex $ybias_node 0] + 0.05}] -17.95 [expr {[lindex $ybias_node 1] - 0.05}]
    rect metal4 -18.9 [lindex $ybias_node 0] 0.7 [lindex $ybias_node 1]

    # Join both halves' gate loops on the enable_b spine
    foreach y [list [expr {$ypd_a - 2.96}] [expr {$ypd_b + 2.70}] [expr {$ypd_b - 2.96}]] {
        via1 -21.85 $y -21.59 [expr {$y + 0.26}]
    }
    rect metal2 -21.85 [expr {$ypd_b + 2.65}] -21.59 [expr {$ypd_a - 2.65}]
    rect metal2 -21.85 -34.05 -21.15 [expr {$ypd_b - 2.65}]

    # Run the vdd spine down and over the vss bus in metal3 to the vdd bus
    rect metal2 -17.3 -28.4 -16.7 [expr {$ypd_a + 3.5}]
    via2 -17.25 -28.35 -16.75 -26.85
    rect metal3 -17.3 -28.4 -8.0 -26.8
    via2 -8.55 -28.35 -8.05 -26.85
    rect metal2 -8.6 [lindex $yvdd 0] -7.3 [lindex $yvdd 1]

    # Place the enable inverter, sources on the ring sides
    place xinv_p sky130_fd_pr__pfet_01v8 $xinv $yinv_p 0 w 4 l 0.15 nf 1 viagr 100
    place xinv_n sky130_fd_pr__nfet_01v8 $xinv $yinv_n 0 w 2 l 0.15 nf 1 viagl 100
    strip_to_ring $xinv $yinv_p 1
    strip_to_ring $xinv $yinv_n -1
    rect metal1 [expr {$xinv + 0.7}] [expr {$yinv_p - 0.2}] -16.7 [expr {$yinv_p + 0.2}]
    via1 -17.2 [expr {$yinv_p - 0.13}] -16.8 [expr {$yinv_p + 0.13}]
    rect metal1 $ring_left [expr {$yinv_n - 0.2}] [expr {$xinv - 0.7}] [expr {$yinv_n + 0.2}]

    # Take both drains to the enable_b spine and join the gates
    via1 -21.85 [expr {$yinv_p - 1.7}] -21.59 [expr {$yinv_p + 1.7}]
    via1 -21.41 [expr {$yinv_n - 0.75}] -21.15 [expr {$yinv_n + 0.75}]
    rect metal1 -21.645 [expr {$yinv_n + 1.3}] -21.355 [expr {$yinv_p - 2.3}]

    # Lengthen the unused gate pads to the metal1 area rule
    rect metal1 -21.645 [expr {$yinv_p + 2.3}] -21.355 [expr {$yinv_p + 2.65}]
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
    via2 -18.8 [expr {$ypd_bias - 0.3}] -18.2 [expr {$ypd_bias + 0.3}]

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
puts "nipdrive_core: drawing the guard ring"
guard_ring -34.0 [expr {$ymim - 22.6}] 27.5 16.3

# Save the cell tree and a GDS copy
writeall force
gds write nipdrive_core
puts "nipdrive_core: wrote nipdrive_core.mag and nipdrive_core.gds"
quit -noprompt

