proc draw_transconductor {} {
    # HELPERS
    # Every coordinate is in um on the 5 nm grid.
    set rect {{layer x1 y1 x2 y2} {
        box values [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
            [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
        paint $layer
    }}

    # A contact of at least minimum size centred on (x, y), with 50 nm of
    # both metals around it.
    set via {{kind x y {w 0} {h 0}} {
        switch $kind {
            via1 {set size 0.26; set lower metal1; set upper metal2}
            via2 {set size 0.28; set lower metal2; set upper metal3}
            via3 {set size 0.32; set lower metal3; set upper metal4}
        }
        set grow 0.05
        set w [expr {max($w, $size)}]
        set h [expr {max($h, $size)}]
        set x1 [expr {$x - $w / 2.0}]
        set y1 [expr {$y - $h / 2.0}]
        set x2 [expr {$x + $w / 2.0}]
        set y2 [expr {$y + $h / 2.0}]
        foreach layer [list $lower $upper] {
            box values [format %.3fum [expr {$x1 - $grow}]] [format %.3fum [expr {$y1 - $grow}]] \
                [format %.3fum [expr {$x2 + $grow}]] [format %.3fum [expr {$y2 + $grow}]]
            paint $layer
        }
        box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
        paint $kind
    }}

    # A kit device with the lower left of its abutment box at (x, y).
    # Returns the centre, which is the origin of every MOS and resistor.
    set device {{generator name parameters x y} {
        box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
        magic::gencell sky130::$generator $name {*}$parameters
        set fixed [instance list abutment $name]
        select clear
        return [list [expr {[magic::i2u [expr {[lindex $fixed 0] + [lindex $fixed 2]}]] / 2.0}] \
            [expr {[magic::i2u [expr {[lindex $fixed 1] + [lindex $fixed 3]}]] / 2.0}]]
    }}

    # A MIM array centred on (x, y); its drawing is symmetric about its origin.
    set capacitor {{name parameters x y} {
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$parameters
        select cell $name
        set extent [box values]
        set half_width [expr {[magic::i2u [expr {[lindex $extent 2] - [lindex $extent 0]}]] / 2.0}]
        set half_height [expr {[magic::i2u [expr {[lindex $extent 3] - [lindex $extent 1]}]] / 2.0}]
        move to [format %.3fum [expr {$x - $half_width}]] [format %.3fum [expr {$y - $half_height}]]
        select clear
    }}

    # Join the bottom plates of a MIM array into one sheet of metal3 by
    # filling the gaps between units.
    set bridge {{x y columns rows pitch_x pitch_y plate_x plate_y} {
        set left [expr {$x - $columns * $pitch_x / 2.0 + ($pitch_x - $plate_x) / 2.0}]
        set bottom [expr {$y - $rows * $pitch_y / 2.0 + ($pitch_y - $plate_y) / 2.0}]
        set right [expr {$left + ($columns - 1) * $pitch_x + $plate_x}]
        set top [expr {$bottom + ($rows - 1) * $pitch_y + $plate_y}]
        for {set column 1} {$column < $columns} {incr column} {
            set gap [expr {$left + $column * $pitch_x - ($pitch_x - $plate_x)}]
            box values [format %.3fum $gap] [format %.3fum $bottom] \
                [format %.3fum [expr {$gap + $pitch_x - $plate_x}]] [format %.3fum $top]
            paint metal3
        }
        for {set row 1} {$row < $rows} {incr row} {
            set gap [expr {$bottom + $row * $pitch_y - ($pitch_y - $plate_y)}]
            box values [format %.3fum $left] [format %.3fum $gap] \
                [format %.3fum $right] [format %.3fum [expr {$gap + $pitch_y - $plate_y}]]
            paint metal3
        }
    }}

    # Diffusion, stripes, gates and gate contact rows of a kit MOS whose
    # abutment box is centred on (x, y), with gate contacts on top, bottom
    # or both.
    set shape {{type w l nf top bottom x y} {
        if {$l < 0.2} {
            set pitch [expr {$nf == 1 ? 0.44 : 0.48}]
        } else {
            set pitch [expr {$l + 0.29}]
        }
        if {$type eq "n"} {
            set shift 0.155; set near 0.16; set far 0.39
        } else {
            set shift 0.18; set near 0.205; set far 0.435
        }
        set centre $y
        if {$top && !$bottom} {set centre [expr {$y - $shift}]}
        if {$bottom && !$top} {set centre [expr {$y + $shift}]}
        set low [expr {$centre - $w / 2.0}]
        set high [expr {$centre + $w / 2.0}]
        set stripes {}
        for {set j 0} {$j <= $nf} {incr j} {lappend stripes [expr {$x + ($j - $nf / 2.0) * $pitch}]}
        set gates {}
        for {set i 0} {$i < $nf} {incr i} {lappend gates [expr {$x + ($i - ($nf - 1) / 2.0) * $pitch}]}
        return [dict create centre $centre low $low high $high stripes $stripes gates $gates \
            top_pad [list [expr {$high + $near}] [expr {$high + $far}]] \
            bottom_pad [list [expr {$low - $far}] [expr {$low - $near}]]]
    }}

    # A drain stripe taken up or down in metal2 to a via1 landing at height to.
    set hop {{x from to {land_x {}} {height 0.8}} {
        upvar 1 rect rect via via
        if {$land_x eq {}} {set land_x $x}
        apply $via via1 $x $from 0.26 $height
        apply $rect metal2 [expr {$x - 0.18}] $from [expr {$x + 0.18}] $to
        apply $rect metal2 [expr {min($x, $land_x) - 0.18}] [expr {$to - 0.18}] [expr {max($x, $land_x) + 0.18}] [expr {$to + 0.18}]
        apply $via via1 $land_x $to
    }}

    # A via1 on each of the 2 half + 1 stripes of an inverter device row centred
    # on x, odd stripes up to the bar above the row and even ones down to the bar below.
    set stripes {{centre row_y half} {
        upvar 1 via via
        for {set j 0} {$j <= 2 * $half} {incr j} {
            set x [expr {$centre + ($j - $half) * 0.48}]
            if {$j % 2} {
                apply $via via1 $x [expr {$row_y + 1.3}] 0.26 1.8
            } else {
                apply $via via1 $x [expr {$row_y - 1.3}] 0.26 1.8
            }
        }
    }}

    # A metal1 stub from y1 to a lane at y2, and the lane's via1.
    set stub {{x y1 y2} {
        upvar 1 rect rect via via
        apply $rect metal1 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
        apply $via via1 $x $y2
    }}
    set lane {{y x1 x2} {
        upvar 1 rect rect
        apply $rect metal2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    }}
    set spine {{x y1 y2} {
        upvar 1 rect rect
        apply $rect metal3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    }}

    # A port label on metal.
    set pin {{name index layer x1 y1 x2 y2} {
        box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
        paint $layer
        label $name c $layer
        port make $index
    }}

    # CELL
    cellname create rf_gm
    magic::pushstack rf_gm
    set width 218.0
    set height 216.5

    # SUPPLY STRAPS AND RAILS
    apply $rect metal1 0 0 $width 2.0
    apply $rect metal1 0 2.5 $width 4.5
    set vss_rail {213.5 215.5}
    set vdd_rail {216.0 218.0}
    apply $rect metal2 [lindex $vss_rail 0] 2.5 [lindex $vss_rail 1] 214.5
    apply $rect metal2 [lindex $vdd_rail 0] 0 [lindex $vdd_rail 1] 214.5
    apply $via via1 214.5 3.5 1.6 1.6
    apply $via via1 217.0 1.0 1.6 1.6

    # COUPLING CAPACITORS
    # Twelve 25 um units each. The top plates (rf) leave each column at its
    # foot and the bottom plates are one metal3 sheet, tapped at the side
    # that faces the inverter.
    set cn_x 42.49
    set cp_x 170.99
    set coupling_y 62.2
    apply $capacitor xcn {w 25 l 25 nx 3 ny 4} $cn_x $coupling_y
    apply $capacitor xcp {w 25 l 25 nx 3 ny 4} $cp_x $coupling_y
    foreach centre [list $cn_x $cp_x] {
        apply $bridge $centre $coupling_y 3 4 28.06 26.6 26.86 25.4
        foreach column {-28.79 -0.73 27.33} {
            set foot [expr {$centre + $column}]
            apply $rect metal4 [expr {$foot - 0.26}] 6.0 [expr {$foot + 0.26}] 9.2
        }
    }

    # RF BUS
    apply $rect metal4 [expr {$cn_x - 29.05}] 5.5 [expr {$cp_x + 27.59}] 7.5
    apply $rect metal4 94.0 0 96.0 5.6

    # INVERTER
    # MN and MP are three rows of 5 um fingers each. In every row the drains
    # are strapped in metal2 across the upper half and the sources across the
    # lower half; drains run inward to the gm_out bar, sources outward to
    # the supply bar.
    set mn [apply $device sky130_fd_pr__nfet_01v8_lvt xmn \
        {w 5 l 0.15 nf 28 m 3 poverlap 1 viagb 100} 89.0 6.0]
    set mp [apply $device sky130_fd_pr__pfet_01v8 xmp \
        {w 5 l 0.15 nf 32 m 3 poverlap 1 viagt 100} 107.6 6.0]
    lassign $mn mn_x mn_y
    lassign $mp mp_x mp_y
    set gm_bar {104.6 106.6}

    # supply bars
    apply $rect metal2 85.0 2.5 87.0 94.0
    apply $via via1 86.0 3.5 1.6 1.6
    apply $rect metal1 89.5 4.0 103.0 6.0
    apply $rect metal2 126.1 0 128.1 25.2
    apply $via via1 127.1 1.0 1.6 1.6
    apply $via via1 123.0 [expr {$mp_y + 9.51}]
    apply $rect metal2 122.8 [expr {$mp_y + 9.33}] 128.1 [expr {$mp_y + 9.69}]

    # gm_out bar
    apply $rect metal3 [lindex $gm_bar 0] 0 [lindex $gm_bar 1] 29.2

    foreach row {-1 0 1} {
        set row_y [expr {$mn_y + $row * 6.09}]
        apply $rect metal2 [expr {$mn_x - 13 * 0.48 - 0.2}] [expr {$row_y + 0.3}] 106.6 [expr {$row_y + 2.3}]
        apply $rect metal2 85.0 [expr {$row_y - 2.3}] [expr {$mn_x + 14 * 0.48 + 0.2}] [expr {$row_y - 0.3}]
        apply $stripes $mn_x $row_y 14
        apply $via via2 105.6 [expr {$row_y + 1.3}] 1.6 1.7

        set row_y [expr {$mp_y + $row * 6.18}]
        apply $rect metal2 104.6 [expr {$row_y + 0.3}] [expr {$mp_x + 15 * 0.48 + 0.2}] [expr {$row_y + 2.3}]
        apply $rect metal2 [expr {$mp_x - 16 * 0.48 - 0.2}] [expr {$row_y - 2.3}] 128.1 [expr {$row_y - 0.3}]
        apply $stripes $mp_x $row_y 16
        apply $via via2 105.6 [expr {$row_y + 1.3}] 1.6 1.7
    }

    # gate straps over the contact rows, joined by a metal1 bar on the outer side
    set mn_bottom [expr {$mn_y - 6.09 - 2.5}]
    set mn_top [expr {$mn_y + 6.09 + 2.5}]
    set mn_straps [list [list [expr {$mn_bottom - 0.39}] [expr {$mn_bottom - 0.16}]] \
        [list [expr {$mn_y - 3.59 + 0.16}] [expr {$mn_y - 2.5 - 0.16}]] \
        [list [expr {$mn_y + 2.5 + 0.16}] [expr {$mn_y + 3.59 - 0.16}]] \
        [list [expr {$mn_top + 0.16}] [expr {$mn_top + 0.39}]]]
    foreach strap $mn_straps {
        apply $rect metal1 87.6 [lindex $strap 0] [expr {$mn_x + 13.5 * 0.48 + 0.145}] [lindex $strap 1]
    }
    apply $rect metal1 87.6 [expr {$mn_bottom - 0.39}] 88.4 28.0

    set mp_bottom [expr {$mp_y - 6.18 - 2.5}]
    set mp_top [expr {$mp_y + 6.18 + 2.5}]
    set mp_straps [list [list [expr {$mp_bottom - 0.435}] [expr {$mp_bottom - 0.205}]] \
        [list [expr {$mp_y - 3.68 + 0.205}] [expr {$mp_y - 2.5 - 0.205}]] \
        [list [expr {$mp_y + 2.5 + 0.205}] [expr {$mp_y + 3.68 - 0.205}]] \
        [list [expr {$mp_top + 0.205}] [expr {$mp_top + 0.435}]]]
    foreach strap $mp_straps {
        apply $rect metal1 [expr {$mp_x - 15.5 * 0.48 - 0.145}] [lindex $strap 0] 125.5 [lindex $strap 1]
    }
    apply $rect metal1 124.7 [expr {$mp_bottom - 0.435}] 125.5 27.5

    # gates to the bottom plates of CN and CP
    foreach strap [lrange $mn_straps 1 2] {
        set y [expr {([lindex $strap 0] + [lindex $strap 1]) / 2.0}]
        apply $via via1 88.0 $y
        apply $via via2 88.0 $y
        apply $rect metal3 83.5 [expr {$y - 0.33}] 88.3 [expr {$y + 0.33}]
    }
    foreach strap [lrange $mp_straps 1 2] {
        set y [expr {([lindex $strap 0] + [lindex $strap 1]) / 2.0}]
        apply $via via1 125.1 $y
        apply $via via2 125.1 $y
        apply $rect metal3 124.8 [expr {$y - 0.33}] 130.0 [expr {$y + 0.33}]
    }

    # GATE BIAS RESISTORS
    set rn [apply $device sky130_fd_pr__res_high_po_0p35 xrn {w 0.35 l 2} 87.26 26.655]
    # RP is drawn 0.51 um long: at 0.5 um the generator leaves a body of
    # 0.34 um, under the 0.35 um minimum of P+ poly.1a.
    set rp [apply $device sky130_fd_pr__res_high_po_0p69 xrp {w 0.69 l 0.51} 124.19 26.6]
    lassign $rn rn_x rn_y
    lassign $rp rp_x rp_y
    set nref_x 89.8
    set pref_x 125.1
    apply $via via1 $rn_x [expr {$rn_y + 2.0}]
    apply $rect metal2 [expr {$rn_x - 0.18}] [expr {$rn_y + 1.82}] [expr {$nref_x + 0.18}] [expr {$rn_y + 2.18}]
    apply $via via2 $nref_x [expr {$rn_y + 2.0}]
    apply $via via1 $rp_x [expr {$rp_y + 1.25}]
    apply $via via2 $rp_x [expr {$rp_y + 1.25}]

    # SENSE FILTER
    set rs [apply $device sky130_fd_pr__res_high_po_0p35 xrs {w 0.35 l 50.7} 104.86 27.305]
    lassign $rs rs_x rs_y
    apply $via via1 $rs_x [expr {$rs_y - 26.35}]
    apply $via via2 $rs_x [expr {$rs_y - 26.35}]
    apply $via via1 $rs_x [expr {$rs_y + 26.35}]
    apply $via via2 $rs_x [expr {$rs_y + 26.35}]
    apply $via via3 $rs_x [expr {$rs_y + 26.35}]
    apply $rect metal3 [expr {$rs_x - 0.3}] [expr {$rs_y + 26.05}] [expr {$rs_x + 0.3}] [expr {$rs_y + 26.65}]
    set cs_y 93.5
    apply $capacitor xcs {w 15 l 15} $rs_x $cs_y
    apply $rect metal4 [expr {$rs_x - 0.3}] [expr {$rs_y + 26.2}] [expr {$rs_x + 0.3}] [expr {$cs_y - 7.0}]
    apply $rect metal3 95.5 [expr {$cs_y - 3.5}] [expr {$rs_x - 8.0}] [expr {$cs_y + 3.5}]
    apply $via via2 96.2 $cs_y
    apply $rect metal2 86.0 [expr {$cs_y - 0.3}] 96.5 [expr {$cs_y + 0.3}]
    apply $rect metal4 [expr {$rs_x - 0.3}] [expr {$cs_y + 7.0}] [expr {$rs_x + 0.3}] 117.6

    # CHANNEL TO THE LOOP
    # Tracks from the bottom: pref, sense, nref. A track that turns up into
    # the loop further right lies lower, so no track crosses another.
    set track_pref 116.4
    set track_sense 117.4
    set track_nref 118.4
    set spine_nref 167.0
    set spine_sense 168.2
    set spine_pref 169.4
    set spine_ctrl 170.6
    apply $rect metal3 [expr {$nref_x - 0.2}] [expr {$rn_y + 1.8}] [expr {$nref_x + 0.2}] [expr {$track_nref + 0.2}]
    apply $rect metal3 [expr {$pref_x - 0.2}] [expr {$rp_y + 1.05}] [expr {$pref_x + 0.2}] [expr {$track_pref + 0.2}]
    apply $rect metal3 [expr {$nref_x - 0.2}] [expr {$track_nref - 0.2}] [expr {$spine_nref + 0.2}] [expr {$track_nref + 0.2}]
    apply $rect metal3 [expr {$pref_x - 0.2}] [expr {$track_pref - 0.2}] [expr {$spine_pref + 0.2}] [expr {$track_pref + 0.2}]
    apply $rect metal3 [expr {$rs_x - 0.2}] [expr {$track_sense - 0.2}] [expr {$spine_sense + 0.2}] [expr {$track_sense + 0.2}]
    apply $via via3 $rs_x $track_sense

    # MILLER CAPACITOR
    # Fifteen 30 um units, bottom plate (nref) as one sheet that reaches down
    # to the nref track, top plates (ctrl) joined by a metal4 bar beneath.
    set cc_x 83.05
    set cc_y 168.4
    apply $capacitor xcc {w 30 l 30 nx 5 ny 3} $cc_x $cc_y
    apply $bridge $cc_x $cc_y 5 3 33.06 31.6 31.86 30.4
    apply $rect metal3 155.0 [expr {$track_nref - 0.2}] 160.0 [expr {$cc_y - 46.0}]
    foreach column {-66.85 -33.79 -0.73 32.33 65.39} {
        set foot [expr {$cc_x + $column}]
        apply $rect metal4 [expr {$foot - 0.26}] 119.0 [expr {$foot + 0.26}] 121.2
    }
    apply $rect metal4 [expr {$cc_x - 67.11}] 119.0 [expr {$spine_ctrl + 0.25}] 120.0
    apply $via via3 $spine_ctrl 119.5

    # LOOP AND BIAS DEVICES
    # Rows from the bottom: constant-gm reference and start-up, error
    # amplifier mirror, error amplifier pair, pfet sources, pfet mirror.
    # Terminals leave each row in metal1 stubs to metal2 lanes in the channel
    # above or below it; metal3 spines carry each net between channels.
    # Sources reach the metal1 on the side of their guard ring.

    set spine_pmir 183.7
    set spine_nbeta 200.3
    set spine_kick 197.6
    set spine_tail 206.0
    set spine_vcm 209.8
    set spine_bias 211.4

    # reference row
    set row_n 122.0
    set lane_pref_n 134.5
    set lane_nref_n 136.1
    set lane_nbeta_n 136.9
    set lane_pmir_n 137.7
    set lane_kick_n 138.5

    lassign [apply $device sky130_fd_pr__nfet_01v8 xmnc {w 10 l 1 nf 2 botc 0 viagb 100} 166.5 $row_n] x y
    set g [apply $shape n 10 1 2 1 0 $x $y]
    lassign [dict get $g stripes] s0 d0 s1
    foreach s [list $s0 $s1] {apply $rect metal1 [expr {$s - 0.115}] $row_n [expr {$s + 0.115}] [dict get $g low]}
    lassign [dict get $g top_pad] p0 p1
    apply $rect metal1 [expr {$x - 1.125}] $p0 [expr {$spine_ctrl + 0.2}] $p1
    apply $via via1 $spine_ctrl [expr {($p0 + $p1) / 2.0}]
    apply $via via2 $spine_ctrl [expr {($p0 + $p1) / 2.0}]
    apply $via via1 $d0 [dict get $g centre] 0.26 4.0
    apply $rect metal2 [expr {$d0 - 0.18}] [dict get $g centre] [expr {$d0 + 0.18}] $lane_pref_n
    set pref_n [list $d0]

    lassign [apply $device sky130_fd_pr__nfet_01v8_lvt xmnf {w 0.5 l 0.15 nf 1 botc 0 viagb 100} 170.82 $row_n] x y
    set g [apply $shape n 0.5 0.15 1 1 0 $x $y]
    lassign [dict get $g stripes] s0 d0
    apply $rect metal1 [expr {$s0 - 0.115}] $row_n [expr {$s0 + 0.115}] [dict get $g low]
    apply $via via1 $d0 [dict get $g centre]
    apply $rect metal2 [expr {$d0 - 0.18}] [dict get $g centre] [expr {$d0 + 0.18}] $lane_pref_n
    lappend pref_n $d0
    apply $stub $x [lindex [dict get $g top_pad] 0] $lane_nref_n
    set nref_n [list $x]

    # MNR and MNB as two 5 um devices each; the drain stripe runs up into
    # the gate contact, which makes the diode
    foreach {name x0 net} {xmnr_a 173.2 nref xmnr_b 174.78 nref xmnb_a 177.2 nbeta xmnb_b 178.78 nbeta} {
        lassign [apply $device sky130_fd_pr__nfet_01v8_lvt $name {w 5 l 0.15 nf 1 botc 0 viagb 100} $x0 $row_n] x y
        set g [apply $shape n 5 0.15 1 1 0 $x $y]
        lassign [dict get $g stripes] s0 d0
        apply $rect metal1 [expr {$s0 - 0.115}] $row_n [expr {$s0 + 0.115}] [dict get $g low]
        apply $rect metal1 [expr {$d0 - 0.115}] [dict get $g high] [expr {$d0 + 0.115}] [lindex [dict get $g top_pad] 1]
        if {$net eq "nref"} {
            apply $stub $x [lindex [dict get $g top_pad] 0] $lane_nref_n
            lappend nref_n $x
        } else {
            apply $stub $x [lindex [dict get $g top_pad] 0] $lane_nbeta_n
            lappend nbeta_n $x
        }
    }

    # MNK: drains strapped across the lower half to the pmir spine, sources
    # across the upper half to RK; both gate rows meet on the left
    lassign [apply $device sky130_fd_pr__nfet_01v8_lvt xmnk {w 5 l 0.15 nf 8 viagb 100} 181.8 $row_n] x y
    set g [apply $shape n 5 0.15 8 1 1 $x $y]
    set stripes [dict get $g stripes]
    set centre [dict get $g centre]
    apply $rect metal2 [expr {[lindex $stripes 1] - 0.2}] [expr {$centre - 2.3}] [expr {[lindex $stripes 7] + 0.2}] [expr {$centre - 0.3}]
    apply $rect metal2 [expr {[lindex $stripes 0] - 0.2}] [expr {$centre + 0.3}] 189.9 [expr {$centre + 2.3}]
    for {set j 0} {$j <= 8} {incr j} {
        if {$j % 2} {
            apply $via via1 [lindex $stripes $j] [expr {$centre - 1.3}] 0.26 1.8
        } else {
            apply $via via1 [lindex $stripes $j] [expr {$centre + 1.3}] 0.26 1.8
        }
    }
    apply $via via2 $spine_pmir [expr {$centre - 1.3}]
    set last_gate [expr {[lindex [dict get $g gates] end] + 0.145}]
    lassign [dict get $g bottom_pad] p0 p1
    apply $rect metal1 181.0 $p0 $last_gate $p1
    lassign [dict get $g top_pad] q0 q1
    apply $rect metal1 181.0 $q0 $last_gate $q1
    apply $stub 181.15 $p0 $lane_nbeta_n
    lappend nbeta_n 181.15

    lassign [apply $device sky130_fd_pr__res_high_po_2p85 xrk {w 2.85 l 6 viagb 100} 187.4 $row_n] x y
    apply $rect metal2 [expr {$x - 0.5}] [expr {$centre + 0.3}] [expr {$x + 0.5}] [expr {$y + 4.3}]
    apply $via via1 $x [expr {$y + 4.0}] 2.0 0.6
    apply $rect metal1 [expr {$x - 1.4}] $row_n [expr {$x + 1.4}] [expr {$y - 3.5}]

    lassign [apply $device sky130_fd_pr__nfet_01v8_lvt xmsd {w 2 l 0.5 nf 1 botc 0 viagb 100} 192.0 $row_n] x y
    set g [apply $shape n 2 0.5 1 1 0 $x $y]
    lassign [dict get $g stripes] s0 d0
    apply $rect metal1 [expr {$s0 - 0.115}] $row_n [expr {$s0 + 0.115}] [dict get $g low]
    apply $hop $d0 [dict get $g centre] 125.9 193.8
    apply $stub 193.8 125.9 $lane_kick_n
    apply $stub $x [lindex [dict get $g top_pad] 0] $lane_nbeta_n
    lappend nbeta_n $x
    set kick_n [list 193.8]

    lassign [apply $device sky130_fd_pr__nfet_01v8 xmst {w 1 l 0.5 nf 1 botc 0 viagb 100} 194.5 $row_n] x y
    set g [apply $shape n 1 0.5 1 1 0 $x $y]
    lassign [dict get $g stripes] s0 d0
    apply $rect metal1 [expr {$s0 - 0.115}] $row_n [expr {$s0 + 0.115}] [dict get $g low]
    apply $hop $d0 [dict get $g centre] 124.9 196.3
    apply $stub 196.3 124.9 $lane_pmir_n
    apply $stub $x [lindex [dict get $g top_pad] 0] $lane_kick_n
    lappend kick_n $x

    apply $rect metal1 166.5 [expr {$row_n - 0.3}] [lindex $vss_rail 1] [expr {$row_n + 0.115}]
    apply $via via1 214.5 [expr {$row_n - 0.1}] 1.6 0.26

    apply $lane $lane_pref_n [expr {[lindex $pref_n 0] - 0.18}] [expr {[lindex $pref_n end] + 0.18}]
    apply $via via2 $spine_pref $lane_pref_n
    apply $lane $lane_nref_n [expr {$spine_nref - 0.2}] [expr {[lindex $nref_n end] + 0.18}]
    apply $via via2 $spine_nref $lane_nref_n
    apply $lane $lane_nbeta_n [expr {[lindex $nbeta_n 0] - 0.18}] [expr {$spine_nbeta + 0.2}]
    apply $via via2 $spine_nbeta $lane_nbeta_n
    apply $lane $lane_pmir_n [expr {$spine_pmir - 0.2}] 196.48
    apply $via via2 $spine_pmir $lane_pmir_n
    apply $lane $lane_kick_n 193.62 [expr {$spine_kick + 0.2}]
    apply $via via2 $spine_kick $lane_kick_n

    # error amplifier mirror, ABBA: MEA3 halves outside, MEA4 halves inside
    set row_m 140.0
    set lane_ctrl_e 146.4
    set lane_vcm_e 148.0
    set lane_sense_e 148.8
    set mirror_x {}
    foreach {name x0 drain_side} {xmea3_a 171.0 1 xmea4_a 180.43 1 xmea4_b 189.86 0 xmea3_b 199.29 0} {
        lassign [apply $device sky130_fd_pr__nfet_01v8 $name {w 4 l 8 nf 1 botc 0 viagb 100} $x0 $row_m] x y
        set g [apply $shape n 4 8 1 1 0 $x $y]
        set drain [lindex [dict get $g stripes] $drain_side]
        set source [lindex [dict get $g stripes] [expr {1 - $drain_side}]]
        apply $rect metal1 [expr {$source - 0.115}] $row_m [expr {$source + 0.115}] [dict get $g low]
        if {[string match xmea3* $name]} {
            apply $rect metal1 [expr {$drain - 0.115}] [dict get $g high] [expr {$drain + 0.115}] [lindex [dict get $g top_pad] 1]
            lappend mirror_x $drain
        } else {
            apply $via via1 $drain [dict get $g centre] 0.26 3.0
        }
        set pad [dict get $g top_pad]
    }
    apply $rect metal1 171.735 [lindex $pad 0] 207.985 [lindex $pad 1]
    apply $rect metal2 189.1 [expr {$row_m + 2.3}] 190.6 [expr {$lane_ctrl_e + 0.15}]
    apply $lane $lane_ctrl_e [expr {$spine_ctrl - 0.2}] 190.6
    apply $via via2 $spine_ctrl $lane_ctrl_e
    apply $rect metal1 166.5 [expr {$row_m - 0.3}] [lindex $vss_rail 1] [expr {$row_m + 0.115}]
    apply $via via1 214.5 [expr {$row_m - 0.1}] 1.6 0.26

    # error amplifier pair, ABBA in its own well on tail; gate contacts face
    # down into the lanes shared with the mirror
    set row_e 151.5
    foreach {name x0 drain_side gate} {xmea1_a 171.0 1 vcm xmea2_a 180.43 1 sense xmea2_b 189.86 0 sense xmea1_b 199.29 0 vcm} {
        lassign [apply $device sky130_fd_pr__pfet_01v8_lvt $name {w 4 l 8 nf 1 topc 0 viagt 100} $x0 $row_e] x y
        set g [apply $shape p 4 8 1 0 1 $x $y]
        set drain [lindex [dict get $g stripes] $drain_side]
        set source [lindex [dict get $g stripes] [expr {1 - $drain_side}]]
        apply $rect metal1 [expr {$source - 0.115}] [dict get $g high] [expr {$source + 0.115}] [expr {$y + 2.655}]
        set pad [lindex [dict get $g bottom_pad] 1]
        if {$gate eq "vcm"} {
            set gate_x [expr {$drain_side ? $x - 2.0 : $x + 2.0}]
            apply $stub $gate_x $pad $lane_vcm_e
            lappend vcm_e $gate_x
        } else {
            set gate_x [expr {$drain_side ? $x - 2.0 : $x + 2.0}]
            apply $stub $gate_x $pad $lane_sense_e
            lappend sense_e $gate_x
        }
        apply $via via1 $drain [dict get $g centre] 0.26 3.0
        if {$gate eq "vcm"} {
            # MEA1 drains drop straight onto the mirror gate strap
            apply $rect metal2 [expr {$drain - 0.18}] [expr {$row_e - 0.6}] [expr {$drain + 0.18}] [dict get $g centre]
            apply $via via1 $drain [expr {$row_e - 0.6}]
            apply $rect metal1 [expr {$drain - 0.15}] [expr {$row_m + 4.6}] [expr {$drain + 0.15}] [expr {$row_e - 0.6}]
        }
    }
    apply $rect metal2 189.1 [expr {$row_e - 0.78}] 190.6 [expr {$row_e + 2.8}]
    apply $via via1 189.86 [expr {$row_e - 0.6}]
    apply $stub 189.86 [expr {$row_e - 0.6}] $lane_ctrl_e
    apply $lane $lane_vcm_e [expr {[lindex $vcm_e 0] - 0.18}] [expr {$spine_vcm + 0.2}]
    apply $via via2 $spine_vcm $lane_vcm_e
    apply $lane $lane_sense_e [expr {$spine_sense - 0.2}] [expr {[lindex $sense_e end] + 0.18}]
    apply $via via2 $spine_sense $lane_sense_e
    apply $rect metal1 171.0 [expr {$row_e + 5.195}] 208.72 [expr {$row_e + 5.425}]
    apply $via via1 $spine_tail [expr {$row_e + 5.31}]
    apply $via via2 $spine_tail [expr {$row_e + 5.31}]

    # pfet sources: MPR, the bias diode MPS, MPF and the two small sources
    set row_p 161.0
    set lane_pref_p 169.8
    set lane_bias_p 170.6
    set lane_nref_p 171.4
    set lane_kick_p 172.2
    set lane_tail_p 173.0
    set bias_p {}
    foreach {name x0 w l nf drain} {xmpr 171.0 5 0.15 1 pref xmps 173.18 5 1 1 bias xmpf 176.21 6 1 2 nref xmsp 180.53 0.5 1 1 kick xmpt 183.56 0.5 1 1 tail} {
        lassign [apply $device sky130_fd_pr__pfet_01v8 $name [list w $w l $l nf $nf botc 0 viagb 100] $x0 $row_p] x y
        set g [apply $shape p $w $l $nf 1 0 $x $y]
        set stripes [dict get $g stripes]
        foreach s [lsearch -all -inline -not [list [lindex $stripes 0] [lindex $stripes 2]] {}] {
            apply $rect metal1 [expr {$s - 0.115}] $row_p [expr {$s + 0.115}] [dict get $g low]
        }
        set d0 [lindex $stripes 1]
        lassign [dict get $g top_pad] p0 p1
        switch $drain {
            pref {
                apply $rect metal1 [expr {$d0 - 0.115}] [dict get $g high] [expr {$d0 + 0.115}] $p1
                apply $stub $x $p0 $lane_pref_p
                set pref_p $x
            }
            bias {
                apply $rect metal1 [expr {$x + 0.3}] [expr {[dict get $g high] - 0.1}] [expr {$d0 + 0.115}] $p1
                apply $stub $x $p0 $lane_bias_p
                lappend bias_p $x
            }
            default {
                set gate_x [expr {$nf == 2 ? $x - 0.8 : $x - 0.2}]
                if {$nf == 2} {apply $rect metal1 [expr {$x - 1.125}] $p0 [expr {$x + 1.125}] $p1}
                apply $stub $gate_x $p0 $lane_bias_p
                lappend bias_p $gate_x
                set land [expr {$drain eq "nref" ? $row_p + 8.0 : $row_p + 2.5}]
                apply $hop $d0 [dict get $g centre] $land $d0 [expr {min(0.8, $w - 0.24)}]
                apply $stub $d0 $land [set lane_${drain}_p]
                set ${drain}_p $d0
            }
        }
    }
    apply $rect nwell 170.735 [expr {$row_p - 0.265}] 186.255 [expr {$row_p + 7.575}]
    apply $lane $lane_pref_p [expr {$spine_pref - 0.2}] [expr {$pref_p + 0.18}]
    apply $via via2 $spine_pref $lane_pref_p
    apply $lane $lane_bias_p [expr {[lindex $bias_p 0] - 0.18}] [expr {$spine_bias + 0.2}]
    apply $via via2 $spine_bias $lane_bias_p
    apply $lane $lane_nref_p [expr {$spine_nref - 0.2}] [expr {$nref_p + 0.18}]
    apply $via via2 $spine_nref $lane_nref_p
    apply $lane $lane_kick_p [expr {$kick_p - 0.18}] [expr {$spine_kick + 0.2}]
    apply $via via2 $spine_kick $lane_kick_p
    apply $lane $lane_tail_p [expr {$tail_p - 0.18}] [expr {$spine_tail + 0.2}]
    apply $via via2 $spine_tail $lane_tail_p
    apply $rect metal1 171.0 [expr {$row_p - 0.3}] [lindex $vdd_rail 1] [expr {$row_p + 0.115}]
    apply $via via1 217.0 [expr {$row_p - 0.1}] 1.6 0.26

    # pfet mirror MPC, MPA, MPB on one gate strap (pmir); MPA is the diode
    set row_q 174.0
    set strap_top 185.1
    foreach {name x0 nf net} {xmpc 166.5 6 nref xmpa 175.38 12 pmir xmpb 192.0 12 nbeta} {
        lassign [apply $device sky130_fd_pr__pfet_01v8 $name [list w 10 l 1 nf $nf botc 0 viagb 100] $x0 $row_q] x y
        set g [apply $shape p 10 1 $nf 1 0 $x $y]
        set stripes [dict get $g stripes]
        set centre [dict get $g centre]
        for {set j 0} {$j <= $nf} {incr j} {
            set s [lindex $stripes $j]
            if {$j % 2} {
                apply $via via1 $s [expr {$centre + 2.35}] 0.26 3.5
            } else {
                apply $rect metal1 [expr {$s - 0.115}] $row_q [expr {$s + 0.115}] [dict get $g low]
            }
        }
        set left [expr {[lindex $stripes 1] - 0.2}]
        if {$net eq "nref"} {set left [expr {$spine_nref - 0.2}]}
        apply $rect metal2 $left [expr {$centre + 0.5}] [expr {[lindex $stripes end-1] + 0.2}] [expr {$centre + 4.3}]
        apply $via via2 [set spine_$net] [expr {$centre + 2.35}]
        if {$net eq "pmir"} {
            set diode_x [expr {[lindex $stripes 1] + 0.645}]
            apply $rect metal2 [expr {$diode_x - 0.2}] [expr {$centre + 4.0}] [expr {$diode_x + 0.2}] $strap_top
            apply $via via1 $diode_x [expr {$strap_top - 0.21}]
        }
        set pad [dict get $g top_pad]
        if {$name eq "xmpc"} {set strap_left [expr {[lindex [dict get $g gates] 0] - 0.48}]}
        set strap_right [expr {[lindex [dict get $g gates] end] + 0.48}]
    }
    apply $rect metal1 $strap_left [lindex $pad 0] $strap_right $strap_top
    apply $rect metal1 166.5 [expr {$row_q - 0.3}] [lindex $vdd_rail 1] [expr {$row_q + 0.115}]
    apply $via via1 217.0 [expr {$row_q - 0.1}] 1.6 0.26

    # spines
    apply $spine $spine_nref [expr {$track_nref - 0.2}] 184.2
    apply $spine $spine_sense [expr {$track_sense - 0.2}] [expr {$lane_sense_e + 0.2}]
    apply $spine $spine_pref [expr {$track_pref - 0.2}] [expr {$lane_pref_p + 0.2}]
    apply $spine $spine_ctrl 119.3 [expr {$lane_ctrl_e + 0.2}]
    apply $spine $spine_pmir 123.5 184.2
    apply $spine $spine_nbeta [expr {$lane_nbeta_n - 0.2}] 184.2
    apply $spine $spine_kick [expr {$lane_kick_n - 0.2}] [expr {$lane_kick_p + 0.2}]
    apply $spine $spine_tail [expr {$row_e + 5.1}] [expr {$lane_tail_p + 0.2}]
    apply $spine $spine_vcm [expr {$lane_vcm_e - 0.2}] $height
    apply $spine $spine_bias [expr {$lane_bias_p - 0.2}] $height

    # PINS
    apply $pin rf 1 metal4 94.0 0 96.0 1.0
    apply $pin gm_out 2 metal3 [lindex $gm_bar 0] 0 [lindex $gm_bar 1] 1.0
    apply $pin vcm 3 metal3 [expr {$spine_vcm - 0.5}] [expr {$height - 1.0}] [expr {$spine_vcm + 0.5}] $height
    apply $pin bias 4 metal3 [expr {$spine_bias - 0.5}] [expr {$height - 1.0}] [expr {$spine_bias + 0.5}] $height
    apply $pin vdd 5 metal1 0 0 $width 2.0
    apply $pin vss 6 metal1 0 2.5 $width 4.5

    magic::popstack
}
