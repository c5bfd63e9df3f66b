set layout_dir [file dirname [file normalize [info script]]]
foreach part {switches transconductor injector} {
    source [file join $layout_dir $part.tcl]
}

namespace eval core {
    variable channel 4.0    ;# between the switches and the transconductor
    variable gap_east 5.0   ;# least gap between the switches and the injector
    variable gm_vss_rail 3.5 ;# transconductor's metal2 vss rail, centre to its east edge
    variable via_levels {metal1 metal2 metal3 metal4}
}

proc core::snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc core::place {x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
}

proc core::rect {layer x1 y1 x2 y2} {
    place [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# Vias from one metal to another over a rectangle, which must be large
# enough for the upper cut (0.32 um for via3).
proc core::stack {from to x1 y1 x2 y2} {
    variable via_levels
    set lower [lsearch $via_levels $from]
    set upper [lsearch $via_levels $to]
    if {$lower > $upper} {
        lassign [list $lower $upper] upper lower
    }
    for {set level $lower} {$level < $upper} {incr level} {
        place $x1 $y1 $x2 $y2
        sky130::via[expr {$level + 1}]_draw
    }
}

# Size and pins of a drawn cell, in its own um
proc core::size {cell} {
    set units_before [units]
    pushstack $cell
    select top cell
    units microns
    set bbox [box values]
    select clear
    popstack
    units {*}$units_before
    return [list [expr {[lindex $bbox 2] - [lindex $bbox 0]}] [expr {[lindex $bbox 3] - [lindex $bbox 1]}]]
}

proc core::pin {cell name} {
    set units_before [units]
    pushstack $cell
    units microns
    select clear
    if {[catch {findlabel $name}]} {
        select clear
        popstack
        units {*}$units_before
        error "$cell has no pin $name"
    }
    set bbox [box values]

    # The box can hold other labels too, so take the layer of this one.
    # setlabel gives each selected label's text twice but its layer once.
    select area
    set texts [setlabel text]
    set layers [setlabel layer]
    select clear
    set stride [expr {[llength $texts] / max(1, [llength $layers])}]
    set layer ""
    foreach candidate $layers {
        if {[lindex $texts 0] eq $name} {
            set layer $candidate
            break
        }
        set texts [lrange $texts $stride end]
    }
    popstack
    units {*}$units_before
    if {$layer eq ""} {
        error "no layer found for pin $name of $cell"
    }
    return [list $layer {*}$bbox]
}

proc core::instance {cell name x y} {
    place $x $y $x $y
    getcell $cell
    identify $name
}

# The label covers only the west or south end of its metal, so that no
# other label lies under it when the port is made.
proc core::label_port {name layer x1 y1 x2 y2} {
    place $x1 $y1 $x2 $y2
    paint $layer
    if {$x2 - $x1 >= $y2 - $y1} {
        set x2 [expr {min($x2, $x1 + 0.5)}]
    } else {
        set y2 [expr {min($y2, $y1 + 0.5)}]
    }
    place $x1 $y1 $x2 $y2
    label $name c $layer
    port make
    set use [dict create vss ground vdd power]
    port use [expr {[dict exists $use $name] ? [dict get $use $name] : "signal"}]
    port class bidirectional
}

proc draw_rf_core {} {
    namespace upvar core channel channel gap_east gap_east gm_vss_rail gm_vss_rail

    cellname create rf_core
    pushstack rf_core
    set units_before [units]
    set snap_before [snap]
    units internal
    snap internal

    draw_transconductor
    draw_switches
    draw_injector

    # PINS
    # Read every pin before any instance is placed: findlabel inside a
    # pushed cell loses its box once the top cell holds instances.
    set pins [dict create]
    foreach {cell names} {
        rf_gm {rf gm_out vcm bias vdd vss}
        rf_switches {rf gm_out lo0 lo90 lo180 lo270 xip xin xqp xqn aip ain aqp aqn}
        rf_injector {xip xin gip gin test_en test_pol bias vdd vss}
    } {
        dict set pins $cell size [core::size $cell]
        foreach name $names {
            dict set pins $cell $name [core::pin $cell $name]
        }
    }
    set centre {{cell name axis} {
        upvar pins pins
        lassign [dict get $pins $cell $name] - x1 y1 x2 y2
        return [expr {$axis eq "x" ? ($x1 + $x2) / 2.0 : ($y1 + $y2) / 2.0}]
    }}

    # PLACEMENT
    # The transconductor sits north of the switches with its rf pin over
    # the switches' rf feed, so rf crosses the channel in one straight
    # strap. The injector sits east of the switches under the
    # transconductor, its xip pin level with the xip track.
    lassign [dict get $pins rf_gm size] gm_w gm_h
    lassign [dict get $pins rf_switches size] sw_w sw_h
    lassign [dict get $pins rf_injector size] inj_w inj_h
    set sw_x [expr {[apply $centre rf_gm rf x] - [apply $centre rf_switches rf x]}]
    set inj_x [expr {$gm_w - $inj_w}]
    set inj_y [expr {[apply $centre rf_switches xip y] - [apply $centre rf_injector xip y]}]
    if {$inj_x < $sw_x + $sw_w + $gap_east} {
        error "no room for the injector east of the switches"
    }
    set shift_x [expr {-min(0.0, $sw_x)}]
    set shift_y [expr {-min(0.0, $inj_y)}]
    set origin [dict create \
        rf_gm [list $shift_x [expr {$sw_h + $channel + $shift_y}]] \
        rf_switches [list [expr {$sw_x + $shift_x}] $shift_y] \
        rf_injector [list [expr {$inj_x + $shift_x}] [expr {$inj_y + $shift_y}]]]
    dict for {cell xy} $origin {
        core::instance $cell [string map {rf_ x} $cell] {*}$xy
    }
    select clear
    lassign [dict get $origin rf_gm] gx gy
    lassign [dict get $origin rf_switches] sx sy
    lassign [dict get $origin rf_injector] ix iy
    set east [expr {$gx + $gm_w}]
    set sw_top [expr {$sy + $sw_h}]

    # pin rectangle in core coordinates
    set at {{cell name} {
        upvar origin origin pins pins
        lassign [dict get $pins $cell $name] layer x1 y1 x2 y2
        lassign [dict get $origin $cell] dx dy
        return [list $layer [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
    }}

    # RF
    # The pad enters at the south edge, under the switches' rf feed.
    set rf_x [expr {$sx + [apply $centre rf_switches rf x]}]
    lassign [apply $at rf_gm rf] - - - - gm_rf_y2
    core::rect metal4 [expr {$rf_x - 0.7}] [expr {$sw_top - 0.5}] [expr {$rf_x + 0.7}] $gm_rf_y2
    core::rect metal4 [expr {$rf_x - 0.7}] 0 [expr {$rf_x + 0.7}] [expr {$sy + 0.5}]
    core::label_port rf metal4 [expr {$rf_x - 0.7}] 0 [expr {$rf_x + 0.7}] 0.5

    # GM_OUT
    # Down from metal5 to metal3 in the channel, then into the
    # transconductor's pin.
    set out_x [expr {$sx + [apply $centre rf_switches gm_out x]}]
    lassign [apply $at rf_gm gm_out] layer ax1 ay1 ax2 ay2
    set pad_y1 [expr {$sw_top + 0.6}]
    set pad_y2 [expr {$pad_y1 + 1.2}]
    core::rect metal5 [expr {$out_x - 0.8}] [expr {$sw_top - 0.5}] [expr {$out_x + 0.8}] [expr {$pad_y2 + 0.12}]
    core::place [expr {$out_x - 0.6}] $pad_y1 [expr {$out_x + 0.6}] $pad_y2
    sky130::via4_draw
    core::stack metal4 metal3 [expr {$out_x - 0.6}] $pad_y1 [expr {$out_x + 0.6}] $pad_y2
    core::rect metal3 [expr {min($out_x - 0.65, $ax1)}] $pad_y1 [expr {max($out_x + 0.65, $ax2)}] $ay2
    if {$layer ne "metal3"} {
        core::stack metal3 $layer $ax1 $ay1 $ax2 $ay2
    }

    # VSS
    # The transconductor's vss rail comes down its east edge on metal2 to
    # its vss strap, already joined to it by vias. A metal2 strap along the
    # channel meets the rail's foot and takes vss to the switches' north
    # strap, clear of the transconductor's other metal2. The injector's
    # south strap joins the switches' south strap in the gap between them.
    lassign [apply $at rf_gm vss] - - gvss1 - gvss2
    set rail_x [expr {$east - $gm_vss_rail}]
    set strap_y [expr {$sw_top + 0.6}]
    set drop_x [expr {$sx + $sw_w - 10.0}]
    core::rect metal2 [expr {$rail_x - 1.0}] $strap_y [expr {$rail_x + 1.0}] $gvss2
    core::rect metal2 $drop_x $strap_y [expr {$rail_x + 1.0}] [expr {$strap_y + 1.0}]
    core::rect metal2 $drop_x [expr {$sw_top - 0.8}] [expr {$drop_x + 1.0}] [expr {$strap_y + 1.0}]
    core::stack metal1 metal2 $drop_x [expr {$sw_top - 0.8}] [expr {$drop_x + 1.0}] $sw_top

    lassign [apply $at rf_injector vss] - - ivss1 - ivss2
    set gap_x [expr {$sx + $sw_w + 1.0}]
    core::rect metal1 [expr {$sx + $sw_w - 1.0}] $sy [expr {$gap_x + 1.0}] [expr {$sy + 0.8}]
    core::rect metal1 [expr {$gap_x - 0.5}] $ivss1 [expr {$gap_x + 0.5}] [expr {$sy + 0.8}]
    core::rect metal1 [expr {$gap_x - 0.5}] $ivss1 [expr {$ix + 1.0}] $ivss2

    # VDD
    lassign [apply $at rf_gm vdd] - - gvdd1 - gvdd2
    lassign [apply $at rf_injector vdd] - - ivdd1 - ivdd2
    foreach fraction {0.25 0.75} {
        set x [expr {$ix + $fraction * $inj_w}]
        core::rect metal1 [expr {$x - 1.0}] $ivdd1 [expr {$x + 1.0}] $gvdd2
    }

    # INJECTOR BIAS
    lassign [apply $at rf_injector bias] - bx1 by1 bx2 by2
    set bias_y [expr {$by2 + 2.0}]
    core::rect metal3 $bx1 $by1 $bx2 [expr {$bias_y + 0.4}]
    core::rect metal3 $bx1 $bias_y $east [expr {$bias_y + 0.4}]

    # MAIN BASEBAND TO THE INJECTOR
    # A pin level with its track takes the track straight to a via beside
    # the injector. Any other drops on metal2 further west, the higher pin
    # nearer the injector, so no metal2 legs cross.
    set jogs {}
    foreach net {xip xin} {
        lassign [apply $at rf_switches $net] - - ty1 - ty2
        lassign [apply $at rf_injector $net] layer px1 py1 px2 py2
        if {$py1 >= $ty1 + 0.05 && $py2 <= $ty2 - 0.05} {
            core::rect metal3 [expr {$sx + $sw_w}] $ty1 [expr {$ix - 0.6}] $ty2
            core::place [expr {$ix - 1.0}] $py1 [expr {$ix - 0.6}] $py2
            sky130::via2_draw
            core::rect metal2 [expr {$ix - 1.0}] $py1 $px2 $py2
        } else {
            lappend jogs [list $net $ty1 $ty2 $py1 $py2 $px2]
        }
    }
    set jog_x [expr {$ix - 2.5}]
    foreach jog [lsort -real -decreasing -index 3 $jogs] {
        lassign $jog net ty1 ty2 py1 py2 px2
        core::rect metal3 [expr {$sx + $sw_w}] $ty1 [expr {$jog_x + 0.2}] $ty2
        core::place [expr {$jog_x - 0.2}] [expr {($ty1 + $ty2) / 2.0 - 0.2}] [expr {$jog_x + 0.2}] [expr {($ty1 + $ty2) / 2.0 + 0.2}]
        sky130::via2_draw
        core::rect metal2 [expr {$jog_x - 0.2}] [expr {min($py1, $ty1)}] [expr {$jog_x + 0.2}] [expr {max($py2, $ty2)}]
        core::rect metal2 [expr {$jog_x - 0.2}] $py1 $px2 $py2
        set jog_x [expr {$jog_x - 1.5}]
    }

    # LO AND BASEBAND TO THE WEST EDGE
    # Every track runs on by the same length, so the four LO phases stay
    # alike.
    foreach net {lo0 lo90 lo180 lo270 xip xqp xin xqn aip aqp ain aqn} {
        lassign [apply $at rf_switches $net] - - y1 - y2
        core::rect metal3 0 $y1 [expr {$sx + 0.5}] $y2
    }

    # PORTS
    # in the .subckt order; the switch pins are labelled where their tracks meet the west edge
    foreach {net cell pin} {
        lo0 rf_switches lo0     lo90 rf_switches lo90
        lo180 rf_switches lo180 lo270 rf_switches lo270
        xip rf_switches xip     xin rf_switches xin
        xqp rf_switches xqp     xqn rf_switches xqn
        gip rf_injector gip     gin rf_injector gin
        aip rf_switches aip     ain rf_switches ain
        aqp rf_switches aqp     aqn rf_switches aqn
        test_en rf_injector test_en test_pol rf_injector test_pol
        vcm rf_gm vcm           ib_gm rf_gm bias
    } {
        set box [apply $at $cell $pin]
        if {$cell eq "rf_switches"} {
            lassign $box layer - y1 - y2
            set box [list $layer 0 $y1 0.5 $y2]
        }
        core::label_port $net {*}$box
    }
    core::label_port ib_inj metal3 [expr {$east - 0.5}] $bias_y $east [expr {$bias_y + 0.4}]
    core::label_port vdd {*}[apply $at rf_gm vdd]
    core::label_port vss {*}[apply $at rf_injector vss]

    snap {*}$snap_before
    units {*}$units_before
    select clear
    popstack
}

# WRITE
# Any error leaves no GDS behind and a non-zero exit, so make stops.
file delete -force build/gds/rf_core.gds
if {[catch {
    drc off
    draw_rf_core
    load rf_core
    file mkdir build/gds
    gds write build/gds/rf_core.gds
} problem]} {
    puts stderr "rf_core: $problem"
    file delete -force build/gds/rf_core.gds
    exit 1
}
quit -noprompt
