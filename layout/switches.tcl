namespace eval switches {
    # ROW ORIGIN
    # Coordinates below are in um about the diffusion centre line. shift_y
    # moves them so that the cell's lower left lands at 0 0.
    variable shift_y 22.9
    variable finger_pitch 0.48
    variable segment_gap 0.7

    # DEVICES
    # Each switch is two equal segments. The auxiliary segments keep 10 um
    # fingers (27 a segment), the main ones 10.5 um fingers (4 a segment).
    # The odd auxiliary segments give gm_out 28 strips a switch, one more
    # than the schematic's 54-finger device.
    variable quads {
        main {w 10.5 nf 4 com rf  gate_taps {2}}
        aux  {w 10   nf 27 com gm_out gate_taps {4 14 24}}
    }
    variable baseband {
        main {0 xip 90 xqp 180 xin 270 xqn}
        aux  {0 aip 90 aqp 180 ain 270 aqn}
    }

    # Main and auxiliary segments alternate, and each quad reads ABCD DCBA,
    # so every phase of both quads has its centroid at the middle of the row.
    variable sequence {
        aux 0 main 0 aux 90 main 90 aux 180 main 180 aux 270 main 270
        main 270 aux 270 main 180 aux 180 main 90 aux 90 main 0 aux 0
    }

    # BUSES
    # Both buses run over the devices and take the common strips through
    # stacked vias, so the rf node carries no risers: gm_out on metal3 over
    # the lower part of the fingers, rf on metal4 over the upper part.
    variable buses {
        gm_out {metal3 -4.6 1.6}
        rf     {metal4 3.0 4.4}
    }

    # TRACKS
    # Metal3 tracks as {bottom top}. The four LO tracks are each flanked by
    # vss shields, so every phase has the same neighbours.
    variable tracks {
        lo0    {7.8 8.8}
        lo90   {10.2 11.2}
        lo180  {12.6 13.6}
        lo270  {15.0 16.0}
        aip    {-8.9 -6.9}
        aqp    {-11.3 -9.3}
        ain    {-13.7 -11.7}
        aqn    {-16.1 -14.1}
        xip    {-17.5 -16.5}
        xqp    {-18.9 -17.9}
        xin    {-20.3 -19.3}
        xqn    {-21.7 -20.7}
    }
    variable shields {{6.8 7.4} {9.2 9.8} {11.6 12.2} {14.0 14.6} {16.4 17.0}}

    # Every LO riser runs up to the top of the last LO track, whichever
    # track it lands on, so all four phases carry the same riser length and
    # cross the same tracks.
    variable lo_riser_top 16.0
    variable tap_y {6.1 6.4}
    variable feed_offset 5.0   ;# each feed's distance from the middle of the row
    variable edge_straps {{-22.9 -22.1} {17.4 18.2}}
}

proc switches::snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc switches::place {x1 y1 x2 y2} {
    variable shift_y
    set y1 [expr {$y1 + $shift_y}]
    set y2 [expr {$y2 + $shift_y}]
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
}

proc switches::rect {layer x1 y1 x2 y2} {
    place $x1 $y1 $x2 $y2
    paint $layer
}

proc switches::via1 {x y1 y2} {
    place [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    sky130::via1_draw
}

proc switches::via2 {x y1 y2} {
    place [expr {$x - 0.14}] $y1 [expr {$x + 0.14}] $y2
    sky130::via2_draw
}

proc switches::via3 {x y1 y2} {
    place [expr {$x - 0.16}] $y1 [expr {$x + 0.16}] $y2
    sky130::via3_draw
}

proc switches::pin {name layer x1 y1 x2 y2} {
    place $x1 $y1 $x2 $y2
    label $name c $layer
    port make
    port use [expr {$name eq "vss" ? "ground" : "signal"}]
    port class bidirectional
}

# One segment: the kit's nfet with both gate bars tied on the left, the
# common strips lifted to their bus and the baseband strips dropped to
# their track.
proc switches::segment {name quad phase xc} {
    variable quads
    variable baseband
    variable buses
    variable tracks
    variable finger_pitch
    variable lo_riser_top

    set w [dict get $quads $quad w]
    set nf [dict get $quads $quad nf]
    set com [dict get $quads $quad com]
    set bb [dict get $baseband $quad $phase]
    set half [expr {$w / 2.0}]
    set xdl [expr {$xc - $nf * $finger_pitch / 2.0 - 0.145}]
    set xdr [expr {$xc + $nf * $finger_pitch / 2.0 + 0.145}]

    place $xdl [expr {-$half - 0.44}] $xdl [expr {-$half - 0.44}]
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w $w l 0.15 nf $nf \
        guard 0 full_metal 1

    # gate bars and strap
    # The generator contacts alternate fingers at the top and bottom, so
    # both bars are needed and the strap joins them.
    set strap_left [expr {$xdl - 0.45}]
    set bar_right [expr {$xdr - 0.24}]
    rect metal1 $strap_left [expr {$half + 0.16}] $bar_right [expr {$half + 0.48}]
    rect metal1 $strap_left [expr {-$half - 0.48}] $bar_right [expr {-$half - 0.16}]
    rect metal1 $strap_left [expr {-$half - 0.48}] [expr {$xdl - 0.22}] [expr {$half + 0.48}]

    # common strips to their bus
    lassign [dict get $buses $com] layer y1 y2
    set y1 [expr {$y1 + 0.1}]
    set y2 [expr {$y2 - 0.1}]
    for {set k 1} {$k <= $nf} {incr k 2} {
        set x [expr {$xdl + 0.145 + $k * $finger_pitch}]
        via1 $x $y1 $y2
        via2 $x $y1 $y2
        if {$layer eq "metal4"} {
            via3 $x $y1 $y2
        }
    }

    # baseband strips down
    set track [dict get $tracks $bb]
    for {set k 0} {$k <= $nf} {incr k 2} {
        set x [expr {$xdl + 0.145 + $k * $finger_pitch}]
        via1 $x [expr {-$half + 0.05}] [expr {-$half + 0.31}]
        rect metal2 [expr {$x - 0.15}] [lindex $track 0] [expr {$x + 0.15}] [expr {-$half + 0.36}]
        via2 $x [expr {[lindex $track 0] + 0.1}] [expr {[lindex $track 1] - 0.1}]
    }

    # LO risers
    set lo [dict get $tracks lo$phase]
    foreach k [dict get $quads $quad gate_taps] {
        set x [expr {$xdl + 0.145 + $k * $finger_pitch}]
        via1 $x [expr {$half + 0.19}] [expr {$half + 0.45}]
        rect metal2 [expr {$x - 0.15}] [expr {$half + 0.14}] [expr {$x + 0.15}] $lo_riser_top
        via2 $x [expr {[lindex $lo 0] + 0.1}] [expr {[lindex $lo 1] - 0.1}]
    }
    return $xdr
}

# vss column at one end: met1 from edge strap to edge strap, stacked vias
# onto every shield
proc switches::vss_column {x1 x2} {
    variable shields
    variable edge_straps
    rect metal1 $x1 [lindex $edge_straps 0 0] $x2 [lindex $edge_straps 1 1]
    set xm [expr {($x1 + $x2) / 2.0}]
    foreach shield $shields {
        lassign $shield y1 y2
        rect metal2 [expr {$xm - 0.2}] $y1 [expr {$xm + 0.2}] $y2
        via1 $xm [expr {$y1 + 0.17}] [expr {$y2 - 0.17}]
        via2 $xm [expr {$y1 + 0.16}] [expr {$y2 - 0.16}]
    }
}

proc switches::tap_row {x1 x2 y1 y2} {
    place $x1 $y1 $x2 $y2
    sky130::subconn_draw
    place $x1 $y1 $x2 $y2
    sky130::mcon_draw
}

proc draw_switches {} {
    namespace upvar switches quads quads sequence sequence tracks tracks buses buses \
        shields shields segment_gap gap finger_pitch pitch tap_y tap_y \
        edge_straps edge_straps feed_offset feed_offset

    cellname create rf_switches
    pushstack rf_switches
    set units_before [units]
    set snap_before [snap]
    units internal
    snap internal

    # SEGMENTS
    set x 2.45
    set index 0
    foreach {quad phase} $sequence {
        set nf [dict get $quads $quad nf]
        set xc [expr {$x + $nf * $pitch / 2.0 + 0.145}]
        set x [expr {[switches::segment ${quad}_${phase}_$index $quad $phase $xc] + $gap}]
        incr index
    }
    set row_right [expr {$x - $gap}]

    # SUBSTRATE TAPS
    set width [expr {$row_right + 2.3}]
    lassign $tap_y t1 t2
    switches::tap_row 0.4 [expr {$width - 0.4}] $t1 $t2
    switches::tap_row 0.4 [expr {$width - 0.4}] [expr {-$t2}] [expr {-$t1}]

    # VSS COLUMNS AND EDGE STRAPS
    switches::vss_column 0.2 1.2
    switches::vss_column [expr {$width - 1.2}] [expr {$width - 0.2}]
    foreach strap $edge_straps {
        switches::rect metal1 0 [lindex $strap 0] $width [lindex $strap 1]
    }
    foreach shield $shields {
        switches::rect metal3 0.2 [lindex $shield 0] [expr {$width - 0.2}] [lindex $shield 1]
    }

    # BUSES AND TRACKS
    # The LO and baseband tracks leave at the west edge, and xip and xin
    # run on to the east edge for the injector.
    foreach net {rf gm_out} {
        lassign [dict get $buses $net] layer y1 y2
        switches::rect $layer 1.4 $y1 [expr {$row_right + 0.3}] $y2
    }
    foreach net {lo0 lo90 lo180 lo270 aip aqp ain aqn xqp xqn} {
        lassign [dict get $tracks $net] y1 y2
        switches::rect metal3 0 $y1 [expr {$width - 1.4}] $y2
    }
    foreach net {xip xin} {
        lassign [dict get $tracks $net] y1 y2
        switches::rect metal3 0 $y1 $width $y2
    }

    # FEEDS
    # Both buses are fed at the middle of the row, so mirrored segments see
    # the same bus. rf rises on metal4 to the transconductor at the north
    # edge and drops to the pad at the south edge. gm_out rises on metal5,
    # over the rf bus.
    set middle [expr {(2.45 + $row_right) / 2.0}]
    set south [expr {[lindex $edge_straps 0 0]}]
    set north [expr {[lindex $edge_straps 1 1]}]
    lassign [dict get $buses rf] - rf_y1 rf_y2
    set rf_x [expr {$middle - $feed_offset}]
    switches::rect metal4 [expr {$rf_x - 0.7}] $south [expr {$rf_x + 0.7}] $north

    lassign [dict get $buses gm_out] - out_y1 out_y2
    set out_x [expr {$middle + $feed_offset}]
    set pad_y1 [expr {$out_y1 + 0.2}]
    set pad_y2 [expr {$out_y2 - 0.2}]
    switches::place [expr {$out_x - 0.59}] $pad_y1 [expr {$out_x + 0.59}] $pad_y2
    sky130::via3_draw
    switches::place [expr {$out_x - 0.59}] $pad_y1 [expr {$out_x + 0.59}] $pad_y2
    sky130::via4_draw
    switches::rect metal5 [expr {$out_x - 0.8}] [expr {$pad_y1 - 0.12}] [expr {$out_x + 0.8}] $north

    # PORTS
    switches::pin rf metal4 [expr {$rf_x - 0.7}] [expr {$north - 0.5}] [expr {$rf_x + 0.7}] $north
    switches::pin rf metal4 [expr {$rf_x - 0.7}] $south [expr {$rf_x + 0.7}] [expr {$south + 0.5}]
    switches::pin gm_out metal5 [expr {$out_x - 0.8}] [expr {$north - 0.5}] [expr {$out_x + 0.8}] $north
    foreach net {lo0 lo90 lo180 lo270 aip aqp ain aqn xip xqp xin xqn} {
        lassign [dict get $tracks $net] y1 y2
        switches::pin $net metal3 0 $y1 0.5 $y2
    }
    foreach net {xip xin} {
        lassign [dict get $tracks $net] y1 y2
        switches::pin $net metal3 [expr {$width - 0.5}] $y1 $width $y2
    }
    foreach strap $edge_straps {
        lassign $strap y1 y2
        switches::pin vss metal1 0 $y1 0.5 $y2
    }

    snap {*}$snap_before
    units {*}$units_before
    select clear
    popstack
}
