# HELPERS
namespace eval injector {}

proc injector::exists {cell} {
    return [expr {[cellname list exists $cell] ne "0"}]
}

proc injector::um {value} {
    return [format "%.3fum" [expr {round($value * 200.0) / 200.0}]]
}

proc injector::rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc injector::via1 {x y} {
    box values [um [expr {$x - 0.13}]] [um [expr {$y - 0.13}]] [um [expr {$x + 0.13}]] [um [expr {$y + 0.13}]]
    sky130::via1_draw
}

proc injector::via2 {x y} {
    box values [um [expr {$x - 0.14}]] [um [expr {$y - 0.14}]] [um [expr {$x + 0.14}]] [um [expr {$y + 0.14}]]
    sky130::via2_draw
}

# met1 up to met3
proc injector::stack {x y} {
    via1 $x $y
    via2 $x $y
}

# horizontal met2
proc injector::track {x1 x2 y {height 0.38}} {
    rect m2 $x1 [expr {$y - $height / 2.0}] $x2 [expr {$y + $height / 2.0}]
}

# vertical met3, long enough to cover the via2 at each end
proc injector::riser {x y1 y2} {
    rect m3 [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.165}] [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.165}]
}

proc injector::tap {kind x1 x2 y} {
    set implant [dict get {p psd n nsd} $kind]
    set contact [dict get {p psc n nsc} $kind]
    rect $implant $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect $contact [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.12}] [expr {$y - 0.165}] [expr {$x2 - 0.12}] [expr {$y + 0.165}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
}

# The label takes only the first micron of the shape, so that a long strap does not cover the
# labels of other pins, which would stop "port make".
proc injector::pin {name layer x1 y1 x2 y2 {use signal}} {
    rect $layer $x1 $y1 $x2 $y2
    box values [um $x1] [um $y1] [um [expr {min($x2, $x1 + 1.0)}]] [um $y2]
    label $name c $layer
    port make
    if {$use ne "signal"} {
        port use $use
    }
}

# DEVICES
# Each size is made once by the kit's generator and measured by its diffusion.
proc injector::device {model w l nf contacts} {
    variable devices
    set key [list $model $w $l $nf $contacts]
    if {[dict exists $devices $key] && [exists [dict get $devices $key name]]} {
        return [dict get $devices $key]
    }
    set parameters [list w $w l $l nf $nf guard 0 \
        topc [expr {$contacts eq "top"}] botc [expr {$contacts eq "bottom"}]]

    # Short fingers are stretched to a 0.6 um pitch, so that every gate has its contact on one side
    # (the generator alternates them otherwise).
    if {$nf > 1 && $l < 0.3} {
        lappend parameters min_allc 0 min_effl 0.31
    }
    set name [magic::gencell_makecell sky130::sky130_fd_pr__$model {*}$parameters]

    magic::pushstack $name
    box values -200um -200um 200um 200um
    select area [expr {[string index $model 0] eq "n" ? "ndiff" : "pdiff"}]
    set bounds [lmap value [select bbox] {magic::i2u $value}]
    select clear
    magic::popstack

    set geometry [dict create name $name bounds $bounds]
    dict set devices $key $geometry
    return $geometry
}

# Places a device by the lower left corner of its diffusion and returns where its contact columns,
# gates and gate contact row are.
proc injector::place {model w l nf contacts x y} {
    set geometry [device $model $w $l $nf $contacts]
    lassign [dict get $geometry bounds] left bottom right top
    getcell [dict get $geometry name] child 0 0 parent [um [expr {$x - $left}]] [um [expr {$y - $bottom}]]

    set width [expr {$right - $left}]
    set height [expr {$top - $bottom}]
    set pitch [expr {($width - 0.29) / $nf}]
    set columns {}
    set gates {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend columns [expr {$x + 0.145 + $k * $pitch}]
        if {$k < $nf} {
            lappend gates [expr {$x + 0.145 + ($k + 0.5) * $pitch}]
        }
    }
    set offset [expr {[string index $model 0] eq "n" ? 0.275 : 0.32}]
    set pad [expr {$contacts eq "top" ? $y + $height + $offset : $y - $offset}]
    set half [expr {max($l - 0.16, 0.17) / 2.0 + 0.06}]
    return [dict create columns $columns gates $gates pad $pad half $half \
        left $x bottom $y right [expr {$x + $width}] top [expr {$y + $height}]]
}

proc injector::column {placed index} {
    return [lindex [dict get $placed columns] $index]
}

proc injector::gate {placed index} {
    return [lindex [dict get $placed gates] $index]
}

# column met1 stretched out of the diffusion to a rail
proc injector::extend {placed index y} {
    set x [column $placed $index]
    rect m1 [expr {$x - 0.115}] [expr {min($y, [dict get $placed bottom])}] \
        [expr {$x + 0.115}] [expr {max($y, [dict get $placed top])}]
}

# one met1 strap over the gate contacts of fingers first to last
proc injector::gates {placed first last} {
    set pad [dict get $placed pad]
    set half [dict get $placed half]
    rect m1 [expr {[gate $placed $first] - $half}] [expr {$pad - 0.115}] \
        [expr {[gate $placed $last] + $half}] [expr {$pad + 0.115}]
}

# met1 from a gate strap to a channel track, and the via onto it
proc injector::stub {placed x y} {
    set pad [dict get $placed pad]
    rect m1 [expr {$x - 0.18}] [expr {min($pad, $y - 0.13)}] [expr {$x + 0.18}] [expr {max($pad, $y + 0.13)}]
    via1 $x $y
}

# MATCHED ROW
# One row of a common-centroid pair: a 12-finger segment of one device on the left and a 13-finger
# segment of the other on the right, with a dummy finger at each end of each segment. A dummy
# shares its outer diffusion and its gate with the end column of its own segment, so that drain,
# gate and source are one net and LVS drops it. Every column goes by via1 to its net's met2 track.
proc injector::matched_row {model w left y contacts devices tracks gap} {
    set segments {}
    set x $left
    foreach device $devices real {12 13} {
        lassign $device source drain
        set placed [place $model $w 1 [expr {$real + 2}] $contacts $x $y]
        set nets [list $source $source]
        for {set k 1} {$k <= $real} {incr k} {
            lappend nets [expr {$k % 2 ? $drain : $source}]
        }
        lappend nets [lindex $nets end]
        foreach net $nets column [dict get $placed columns] {
            via1 $column [dict get $tracks $net]
        }

        # dummy gates
        set pad [dict get $placed pad]
        set half [dict get $placed half]
        set edge [expr {$contacts eq "top" ? [dict get $placed top] - 0.2 : [dict get $placed bottom] + 0.2}]
        foreach finger [list 0 [expr {$real + 1}]] outer [list 0 [expr {$real + 2}]] {
            set xc [column $placed $outer]
            set xg [gate $placed $finger]
            rect m1 [expr {$xc - 0.115}] [expr {min($edge, $pad - 0.115)}] \
                [expr {$xc + 0.115}] [expr {max($edge, $pad + 0.115)}]
            rect m1 [expr {min($xc - 0.115, $xg - $half)}] [expr {$pad - 0.115}] \
                [expr {max($xc + 0.115, $xg + $half)}] [expr {$pad + 0.115}]
        }
        lappend segments $placed
        set x [expr {[dict get $placed right] + $gap}]
    }
    return $segments
}

# Two matched rows facing each other across one gate strap, with the met2 tracks of both rows and
# a met2 bridge between the left and right halves of the strap. The first row holds device A
# left and B right, the second B left and A right.
proc injector::matched_pair {model w left rows offsets nets trackheight} {
    lassign $nets source_a drain_a source_b drain_b
    set tracks {}
    foreach y $rows {
        set row {}
        foreach net [list $source_a $drain_a $drain_b $source_b] offset $offsets {
            dict set row $net [expr {$y + $offset}]
        }
        lappend tracks $row
    }
    set first [matched_row $model $w $left [lindex $rows 0] top \
        [list [list $source_a $drain_a] [list $source_b $drain_b]] [lindex $tracks 0] 0.8]
    set second [matched_row $model $w $left [lindex $rows 1] bottom \
        [list [list $source_b $drain_b] [list $source_a $drain_a]] [lindex $tracks 1] 0.8]
    set right [dict get [lindex $first 1] right]
    foreach row $tracks {
        dict for {net y} $row {
            track $left $right $y $trackheight
        }
    }

    # gate strap
    set strap [expr {([dict get [lindex $first 0] pad] + [dict get [lindex $second 0] pad]) / 2.0}]
    foreach lower $first upper $second real {12 13} {
        set half [dict get $lower half]
        rect m1 [expr {[gate $lower 1] - $half}] [expr {[dict get $lower pad] - 0.115}] \
            [expr {[gate $lower $real] + $half}] [expr {[dict get $upper pad] + 0.115}]
    }
    set bridge_left [gate [lindex $first 0] 12]
    set bridge_right [gate [lindex $first 1] 1]
    via1 $bridge_left $strap
    via1 $bridge_right $strap
    track $bridge_left $bridge_right $strap
    return [dict create tracks $tracks strap $strap right $right]
}

# DRAWING
proc draw_injector {} {
    if {![info exists ::injector::devices]} {
        set ::injector::devices {}
    }
    if {[injector::exists rf_injector]} {
        magic::pushstack rf_injector
        select top cell
        select area
        delete
    } else {
        cellname create rf_injector
        magic::pushstack rf_injector
    }
    set units [units]
    units internal

    injector::body

    units {*}$units
    magic::popstack
}

proc injector::body {} {
    set width 42.4
    set height 37.2
    set left 1.8

    # ROWS
    # from the bottom: sink array, vss rail, NMOS row (switches, sink enables, mirror, logic),
    # channel, PMOS row (source enables, mirror, logic), vdd rail, source array
    set sink_rows {1.4 4.6}
    set vss_rail 7.45
    set switch_bottom 8.3
    set nmos_top 13.3
    set pmos_bottom 17.4
    set vdd_rail 23.35
    set source_rows {24.3 30.6}
    set vdd_top 36.75

    # CHANNEL TRACKS
    set y(test_en) 13.95
    set y(p) 14.50
    set y(q) 15.05
    set y(en_b) 15.60
    set y(p_b) 16.15
    set y(q_b) 16.15
    set y(pol_b) 16.15
    set y(test_pol) 16.70

    # NMOS ROW TRACKS
    set y(xip) 8.7
    set y(xin) 9.3
    set y(gip) 9.9
    set y(gin) 10.5
    set feed_y 11.1
    set nref_y 11.8
    set nref_s_y [expr {$nmos_top - 0.335}]

    # PMOS ROW TRACKS
    set pref_s_y 18.0
    set nref_top_y 19.0
    set bias_y 20.0

    # SUPPLY STRAPS AND TAPS
    rect m1 0 0 $width 0.9
    tap p 0.3 [expr {$width - 0.3}] 0.45
    rect m1 0 [expr {$vss_rail - 0.45}] $width [expr {$vss_rail + 0.45}]
    tap p 0.3 [expr {$width - 0.3}] $vss_rail
    rect m1 [expr {$width - 0.8}] 0 $width [expr {$vss_rail + 0.45}]

    rect nwell 0.6 15.5 [expr {$width - 0.6}] $height
    rect m1 0 [expr {$vdd_rail - 0.45}] $width [expr {$vdd_rail + 0.45}]
    tap n 0.9 [expr {$width - 0.9}] $vdd_rail
    rect m1 0 [expr {$vdd_top - 0.45}] $width $height
    tap n 0.9 [expr {$width - 0.9}] $vdd_top
    rect m1 0 [expr {$vdd_rail - 0.45}] 0.8 $height

    # SINK AND SOURCE ARRAYS
    # XMNS1/XMNS2 and XMPS1/XMPS2, each device split 12 + 13 fingers and crossed between two rows
    set sinks [matched_pair nfet_01v8 2 $left $sink_rows {0.22 0.74 1.26 1.78} \
        {snk_s1 snk1 snk_s2 snk2} 0.38]
    set sources [matched_pair pfet_01v8 5 $left $source_rows {1.0 2.0 3.0 4.0} \
        {src_s1 src1 src_s2 src2} 0.5]
    lassign [dict get $sinks tracks] sink_tracks0 sink_tracks1
    lassign [dict get $sources tracks] source_tracks0 source_tracks1

    # SWITCHES
    # Each diffusion holds two switches around a shared current node: feed, first output (gates
    # on the first pair of fingers), feed, second output, feed.
    set switches {
        {6.8 src1 gip xip p q}
        {10.1 snk1 gip xip q p}
        {13.4 src2 gin xin q p}
        {16.7 snk2 gin xin p q}
    }
    set outputs [dict create]
    set taps [dict create]
    set feeds [dict create]
    foreach switch $switches {
        lassign $switch x0 feed first second first_gate second_gate
        set placed [place nfet_01v8 5 0.15 4 top $x0 $switch_bottom]
        foreach k {0 2 4} {
            via1 [column $placed $k] $feed_y
        }
        track [expr {[column $placed 0] - 0.13}] [expr {[column $placed 4] + 0.13}] $feed_y
        dict set feeds $feed [column $placed 2]
        via1 [column $placed 1] $y($first)
        via1 [column $placed 3] $y($second)
        dict lappend outputs $first [column $placed 1]
        dict lappend outputs $second [column $placed 3]
        foreach net [list $first_gate $second_gate] fingers {{0 1} {2 3}} {
            gates $placed {*}$fingers
            set xt [expr {([gate $placed [lindex $fingers 0]] + [gate $placed [lindex $fingers 1]]) / 2.0}]
            stub $placed $xt $y($net)
            dict lappend taps $net $xt
        }
        lappend switch_edges [dict get $placed left] [dict get $placed right]
    }

    # baseband nodes: xip and xin leave at the west edge, gip and gin at the south edge
    foreach net {xip xin} {
        track 0 [expr {[lindex [dict get $outputs $net] end] + 0.13}] $y($net)
    }
    foreach net {gip gin} pair {{1 2} {5 6}} {
        track [expr {[lindex [dict get $outputs $net] 0] - 0.13}] \
            [expr {[lindex [dict get $outputs $net] end] + 0.13}] $y($net)
        set x($net) [expr {([lindex $switch_edges [lindex $pair 0]] + [lindex $switch_edges [lindex $pair 1]]) / 2.0}]
        via2 $x($net) $y($net)
        riser $x($net) 0.165 $y($net)
    }

    # CURRENT FEEDS
    foreach net {src1 src2} {
        set x0 [dict get $feeds $net]
        via2 $x0 $feed_y
        via2 $x0 [dict get $source_tracks0 $net]
        via2 $x0 [dict get $source_tracks1 $net]
        riser $x0 $feed_y [dict get $source_tracks1 $net]
    }
    foreach net {snk1 snk2} {
        set x0 [dict get $feeds $net]
        via2 $x0 $feed_y
        via2 $x0 [dict get $sink_tracks0 $net]
        via2 $x0 [dict get $sink_tracks1 $net]
        riser $x0 [dict get $sink_tracks0 $net] $feed_y
    }

    # SINK ENABLES
    foreach x0 {20.2 22.3} net {snk_s1 snk_s2} {
        set placed [place nfet_01v8 4.2 0.15 2 top $x0 [expr {$nmos_top - 4.2}]]
        extend $placed 0 $vss_rail
        extend $placed 2 $vss_rail
        set xc [column $placed 1]
        stack $xc $feed_y
        via2 $xc [dict get $sink_tracks0 $net]
        via2 $xc [dict get $sink_tracks1 $net]
        riser $xc [dict get $sink_tracks0 $net] $feed_y
        gates $placed 0 1
        stub $placed $xc $y(test_en)
        dict lappend taps test_en $xc
    }

    # PMOS MIRROR
    # XMPB and XMPX in ABBA order between two dummies, every gate on bias: bias, pref_s, nref,
    # pref_s, bias
    set mirror [place pfet_01v8 5 1 6 bottom 3.0 $pmos_bottom]
    foreach k {0 1 5 6} {
        via1 [column $mirror $k] $bias_y
    }
    via1 [column $mirror 2] $pref_s_y
    via1 [column $mirror 4] $pref_s_y
    track [expr {[column $mirror 0] - 0.13}] [expr {[column $mirror 6] + 0.13}] $bias_y
    gates $mirror 0 5
    set bias_x 4.5
    stack $bias_x [dict get $mirror pad]
    via2 $bias_x $bias_y
    stack $bias_x [dict get $sources strap]
    riser $bias_x [dict get $mirror pad] [expr {$height - 0.165}]

    # XMPD holds the mirror's sources below vdd like the enables hold the sources'; its gate is on vss.
    set mpd [place pfet_01v8 4 0.15 1 bottom 24.6 $pmos_bottom]
    extend $mpd 1 $vdd_rail
    via1 [column $mpd 0] $pref_s_y
    track [expr {[column $mirror 2] - 0.13}] [expr {[column $mpd 0] + 0.13}] $pref_s_y
    gates $mpd 0 0
    set xg [gate $mpd 0]
    rect m1 [expr {$xg - 0.145}] [expr {$vss_rail + 0.45}] [expr {$xg + 0.145}] [dict get $mpd pad]

    # NMOS MIRROR
    # XMNB takes nref from XMPX straight down the channel; XMND, gate on vdd, holds its source.
    set nref_x [column $mirror 3]
    set mnd [place nfet_01v8 0.67 0.15 1 top $left [expr {$nmos_top - 0.67}]]
    extend $mnd 1 $vss_rail
    gates $mnd 0 0
    set xg [gate $mnd 0]
    rect m1 [expr {$xg - 0.145}] [dict get $mnd pad] [expr {$xg + 0.145}] [expr {$vdd_rail - 0.45}]
    set mnb [place nfet_01v8 2 1 2 top 3.2 [expr {$nmos_top - 2}]]
    via1 [column $mnd 0] $nref_s_y
    via1 [column $mnb 1] $nref_s_y
    track [expr {[column $mnd 0] - 0.13}] [expr {[column $mnb 1] + 0.13}] $nref_s_y
    via1 [column $mnb 0] $nref_y
    via1 [column $mnb 2] $nref_y
    track [expr {[column $mnb 0] - 0.13}] [expr {$nref_x + 0.2}] $nref_y
    gates $mnb 0 1
    set xd [expr {[gate $mnb 1] + 0.22}]
    via1 $xd [dict get $mnb pad]
    rect m2 [expr {$xd - 0.13}] $nref_y [expr {$xd + 0.13}] [dict get $mnb pad]
    via2 $nref_x $nref_y
    via1 $nref_x $nref_top_y
    track [expr {$nref_x - 0.2}] [expr {$nref_x + 0.2}] $nref_top_y
    via2 $nref_x $nref_top_y
    stack $nref_x [dict get $sinks strap]
    riser $nref_x [dict get $sinks strap] $nref_top_y

    # SOURCE ENABLES
    foreach x0 {11.8 15.8} net {src_s1 src_s2} {
        set placed [place pfet_01v8 5 0.15 5 bottom $x0 $pmos_bottom]
        foreach k {0 2 4} {
            extend $placed $k $vdd_rail
        }
        foreach k {1 3 5} {
            via1 [column $placed $k] $bias_y
        }
        track [expr {[column $placed 1] - 0.13}] [expr {[column $placed 5] + 0.13}] $bias_y
        set xc [column $placed 3]
        via2 $xc $bias_y
        via2 $xc [dict get $source_tracks0 $net]
        via2 $xc [dict get $source_tracks1 $net]
        riser $xc $bias_y [dict get $source_tracks1 $net]
        gates $placed 0 4
        stub $placed [gate $placed 2] $y(en_b)
        dict lappend taps en_b [gate $placed 2]
    }

    # LOGIC
    # en_b = !test_en, p = test_en & test_pol, q = test_en & !test_pol. Each gate is an NMOS in the
    # NMOS row under its PMOS, the two joined by met1 gate lines across the channel; outputs rise
    # on met3 from drain to drain.
    set logic {
        {27.5 2 4 test_en en_b}
        {29.1 2 4 p_b p}
        {31.0 2 2 {test_en test_pol} p_b}
        {32.9 2 4 q_b q}
        {34.8 2 2 {test_en pol_b} q_b}
        {36.7 1 2 test_pol pol_b}
    }
    foreach cmos $logic {
        lassign $cmos center nwidth pwidth inputs output
        set fingers [llength $inputs]
        set x0 [expr {$center - ($fingers == 2 ? 0.745 : 0.365)}]
        set nmos [place nfet_01v8 $nwidth 0.15 $fingers top $x0 [expr {$nmos_top - $nwidth}]]
        set pmos [place pfet_01v8 $pwidth 0.15 $fingers bottom $x0 $pmos_bottom]
        foreach net $inputs finger [lrange {0 1} 0 [expr {$fingers - 1}]] {
            set xg [gate $nmos $finger]
            rect m1 [expr {$xg - 0.145}] [expr {[dict get $nmos pad] - 0.115}] \
                [expr {$xg + 0.145}] [expr {[dict get $pmos pad] + 0.115}]
            via1 $xg $y($net)
            dict lappend taps $net $xg
        }

        # a NAND's NMOS pair is in series and its PMOS pair in parallel
        set nout [column $nmos 0]
        if {$fingers == 2} {
            extend $nmos 2 $vss_rail
            extend $pmos 0 $vdd_rail
            extend $pmos 2 $vdd_rail
            set pout [column $pmos 1]
        } else {
            extend $nmos 1 $vss_rail
            extend $pmos 1 $vdd_rail
            set pout [column $pmos 0]
        }
        set ny [expr {$nmos_top - $nwidth / 2.0}]
        set py [expr {$pmos_bottom + 0.4}]
        set jog [expr {$pmos_bottom - 0.55}]
        stack $nout $ny
        stack $pout $py
        riser $nout $ny $jog
        riser $pout $jog $py
        rect m3 [expr {min($nout, $pout) - 0.2}] [expr {$jog - 0.165}] \
            [expr {max($nout, $pout) + 0.2}] [expr {$jog + 0.165}]
        via2 $nout $y($output)
        dict lappend taps $output $nout
    }

    # channel tracks, from the west end of each net to its east end or the east edge
    foreach net {test_en p q en_b p_b q_b pol_b test_pol} {
        set ends [dict get $taps $net]
        set east [expr {$net in {test_en test_pol} ? $width : [tcl::mathfunc::max {*}$ends] + 0.2}]
        track [expr {[tcl::mathfunc::min {*}$ends] - 0.2}] $east $y($net)
    }

    # PINS
    pin gip m3 [expr {$x(gip) - 0.2}] 0 [expr {$x(gip) + 0.2}] 0.4
    pin gin m3 [expr {$x(gin) - 0.2}] 0 [expr {$x(gin) + 0.2}] 0.4
    pin xip m2 0 [expr {$y(xip) - 0.19}] 0.4 [expr {$y(xip) + 0.19}]
    pin xin m2 0 [expr {$y(xin) - 0.19}] 0.4 [expr {$y(xin) + 0.19}]
    pin test_en m2 [expr {$width - 0.4}] [expr {$y(test_en) - 0.19}] $width [expr {$y(test_en) + 0.19}]
    pin test_pol m2 [expr {$width - 0.4}] [expr {$y(test_pol) - 0.19}] $width [expr {$y(test_pol) + 0.19}]
    pin bias m3 [expr {$bias_x - 0.2}] [expr {$height - 0.4}] [expr {$bias_x + 0.2}] $height
    pin vdd m1 0 [expr {$height - 0.9}] $width $height power
    pin vss m1 0 0 $width 0.9 ground
}
