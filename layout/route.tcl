# Coordinates are Magic internal units (5 nm). A cell has an n row below and a
# flipped p row above a shared gate channel, with source and drain channels
# outside; metal3 bridges join the channels and metal4 joins the cells.

namespace eval route {
    variable strap 46
    variable pad 64
    variable ring_gap 100
    variable via1 52
    variable via2 56
    variable via3 64
    variable mcon 34
    variable m2_width 64
    variable thin 28
    variable m2_pitch 96
    variable m3_width 80
    variable m4_width 80
    variable m4_pitch 160
    variable slot_pitch 240
    variable line_guard 480
    variable channel_gap 80
    variable group_gap 200
    variable device_gap 60
    variable tap_reach 2000
    variable tap_half 100
    variable tap_gap 100
    variable well_margin 60
    variable edge 200
    variable devices [dict create]
}

proc route::rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

proc route::square {layer x y size} {
    set h [expr {$size / 2}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $size - $h}] [expr {$y + $size - $h}]
}

# via1 with the metal1 overlap that via.5a asks for along the strap
proc route::via_pad {x y} {
    variable via1; variable pad
    set h [expr {$via1 / 2}]
    set v [expr {$pad / 2}]
    rect metal1 [expr {$x - $h}] [expr {$y - $v}] [expr {$x + $h}] [expr {$y + $v}]
    square via1 $x $y $via1
}

proc route::mag_rects {file} {
    set f [open $file]
    set text [read $f]
    close $f
    set layers [dict create]
    set layer ""
    foreach line [split $text "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> name]} {
            set layer $name
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend layers $layer [list $x1 $y1 $x2 $y2]
        } elseif {[regexp {FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict set layers bbox [list [list $x1 $y1 $x2 $y2]]
        }
    }
    return $layers
}

# one generator cell per model and size, its contacts read back from the saved view
proc route::device {model w l nf {gate_side top}} {
    variable devices
    set name [string map {. p} "${model}_w${w}_l${l}_f${nf}"]
    if {$gate_side ne "top"} {append name _b}
    if {[dict exists $devices $name]} {return $name}
    set full sky130_fd_pr__$model
    if {[string match res* $model]} {
        set params [dict merge [sky130::${full}_defaults] [list w $w l $l nx 1 m 1 guard 1]]
        set type r
    } else {
        set params [dict merge [sky130::${full}_defaults] \
            [list w $w l $l nf $nf m 1 topc [expr {$gate_side eq "top"}] \
                botc [expr {$gate_side ne "top"}] guard 0]]
        set type [expr {[string match p* $model] ? "p" : "n"}]
    }
    load $name
    box values 0 0 0 0
    sky130::${full}_draw $params
    save $name
    set layers [mag_rects $name.mag]
    set half [expr {int(round($w * 100))}]
    set sd {}
    set gates {}
    foreach r [dict get $layers viali] {
        lassign $r x1 y1 x2 y2
        set xc [expr {($x1 + $x2) / 2}]
        set yc [expr {($y1 + $y2) / 2}]
        if {$type eq "r"} {
            # resistor heads: top on the first net, bottom on the second
            if {$yc > 0} {lappend gates [list $xc $yc]} else {lappend sd [list $xc $yc]}
        } elseif {abs($yc) < $half} {
            lappend sd [list $xc 0]
        } elseif {($yc > 0) == ($gate_side eq "top")} {
            lappend gates [list $xc $yc]
        }
    }
    if {$type eq "r"} {
        set extent [lindex [dict get $layers bbox] 0]
    } else {
        # no guard ring: the extent is that of the drawn layers, less the well
        set boxes {}
        dict for {layer rects} $layers {
            if {$layer ni {checkpaint nwell pwell bbox}} {lappend boxes {*}$rects}
        }
        set extent [list [tcl::mathfunc::min {*}[lmap r $boxes {lindex $r 0}]] \
            [tcl::mathfunc::min {*}[lmap r $boxes {lindex $r 1}]] \
            [tcl::mathfunc::max {*}[lmap r $boxes {lindex $r 2}]] \
            [tcl::mathfunc::max {*}[lmap r $boxes {lindex $r 3}]]]
    }
    dict set devices $name [dict create sd [lsort -integer -index 0 $sd] gates $gates \
        extent $extent type $type turned [expr {$gate_side ne "top"}]]
    return $name
}

# body tap column, 1 um tall
proc route::tap {type x y} {
    variable mcon; variable tap_half
    set h [expr {$mcon / 2}]
    box values [expr {$x - $h}] [expr {$y - $tap_half}] [expr {$x + $h}] [expr {$y + $tap_half}]
    if {$type eq "n"} {
        sky130::subconn_draw
    } else {
        paint nsc
        box grow n 0.08um
        box grow s 0.08um
        paint li
        box grow n 0.04um
        box grow s 0.04um
        paint nsd
    }
}

proc route::terminals {name} {
    variable devices
    return [dict get $devices $name]
}

# nets of one list, those of first in front and in their order
proc route::first {nets first} {
    set front [lmap net $first {expr {$net in $nets ? $net : [continue]}}]
    return [concat $front [lmap net $nets {expr {$net in $front ? [continue] : $net}}]]
}

# level of each run {net {x1 x2}}, the lowest free one, those of first
# placed first
proc route::pack {runs first} {
    variable m2_pitch
    set order [lsort -integer -index 1 [lmap net [dict keys $runs] {list $net [lindex [dict get $runs $net] 0]}]]
    set nets [route::first [lmap item $order {lindex $item 0}] $first]
    set levels [dict create]
    set taken [dict create]
    foreach net $nets {
        lassign [dict get $runs $net] x1 x2
        for {set level 0} {1} {incr level} {
            set free 1
            if {[dict exists $taken $level]} {
                foreach span [dict get $taken $level] {
                    lassign $span a1 a2
                    if {$x1 < $a2 + $m2_pitch && $a1 < $x2 + $m2_pitch} {set free 0}
                }
            }
            if {$free} break
        }
        dict lappend taken $level [list $x1 $x2]
        dict set levels $net $level
        # the level above a line node stays empty along its run
        if {$net in $first} {dict lappend taken [expr {$level + 1}] [list $x1 $x2]}
    }
    return $levels
}

# devices are {instance model d g s b w l nf}, a resistor {instance model top
# bottom - body w l 1}; options are left and right (ports bridged at the cell
# edges, inward in the order given), at (bridges at given places, {net x
# ...}), width (the least cell width), probes (inner nets to label), bottom
# (nets that must also have a track in the bottom channel), line (nets whose
# tracks lie next to the rows, so their bridges stay short), outward (devices
# whose gates face the outer channel and whose sources and drains face the
# middle one) and deep (tall devices that reach out into their outer channel)
proc route::cell {name ports devices {options {}}} {
    variable strap; variable mcon; variable via2
    variable m2_width; variable m2_pitch; variable m3_width; variable thin
    variable channel_gap; variable edge; variable tap_half; variable well_margin; variable line_guard

    set left [expr {[dict exists $options left] ? [dict get $options left] : {}}]
    set right [expr {[dict exists $options right] ? [dict get $options right] : {}}]
    set fixed [expr {[dict exists $options at] ? [dict get $options at] : {}}]
    set least [expr {[dict exists $options width] ? [dict get $options width] : 0}]
    set probes [expr {[dict exists $options probes] ? [dict get $options probes] : {}}]
    set forced [expr {[dict exists $options bottom] ? [dict get $options bottom] : {}}]
    set line [expr {[dict exists $options line] ? [dict get $options line] : {}}]
    set outward [expr {[dict exists $options outward] ? [dict get $options outward] : {}}]
    set deep [expr {[dict exists $options deep] ? [dict get $options deep] : {}}]

    # generator cells first, since load switches the edit cell
    set lower {}
    set upper {}
    foreach dev $devices {
        lassign $dev inst model d g s b w l nf
        set cellname [device $model $w $l $nf [expr {$inst in $outward ? "bottom" : "top"}]]
        set entry [list $inst $cellname $d $g $s $b]
        if {[dict get [terminals $cellname] type] eq "p"} {lappend upper $entry} else {lappend lower $entry}
    }
    load $name

    # n devices and resistors in the lower row, p devices flipped in the upper
    # row, so both rows bring their gates to the middle channel
    set start [expr {$edge + 2 * $m3_width}]
    lassign [place_row $lower $start {} $deep] lower_placed lower_end lo_min lo_max
    set lower_middle [concat {*}[lmap item $lower_placed {lindex $item 6}]]
    lassign [place_row $upper $start $lower_middle $deep] upper_placed upper_end up_min up_max
    set lowest $lo_min

    set pins {}
    foreach item $lower_placed {
        lassign $item kind cellname x net_list gate_x inst
        if {$kind eq "tap"} {
            lappend pins [list $net_list $x [expr {-$tap_half + $mcon / 2}] bottom body]
            continue
        }
        lassign $net_list d g s b
        set y [outer_offset $cellname $lo_min 1 [expr {$inst in $deep ? $lo_max : ""}]]
        set lowest [expr {min($lowest, $y + [lindex [dict get [terminals $cellname] extent] 1])}]
        box values $x $y $x $y
        getcell $cellname child 0 0
        identify $inst
        foreach pin [device_pins $cellname $x $y 1 $d $g $s $b] {lappend pins $pin}
    }
    # pins of the upper row where they will stand, less their height, which
    # waits on the middle channel
    set all_pins $pins
    foreach item $upper_placed {
        lassign $item kind cellname x net_list gate_x inst
        if {$kind eq "tap"} {
            lappend all_pins [list $net_list $x 0 top body]
            continue
        }
        lassign $net_list d g s b
        foreach pin [device_pins $cellname $x 0 -1 $d $g $s $b 0] {lappend all_pins $pin}
    }
    set width [expr {max(max($lower_end, $upper_end) + $edge + 2 * $m3_width, $least)}]
    set channels [dict create]
    set pin_xs [dict create]
    foreach pin $all_pins {
        lassign $pin net px py channel
        dict set channels $net $channel 1
        dict lappend pin_xs $channel,$net $px
    }
    foreach net $forced {dict set channels $net bottom 1}

    # bridges before tracks, so that each track's run is known
    set bridged $ports
    dict for {net used_channels} $channels {
        if {[dict size $used_channels] > 1 && $net ni $bridged} {lappend bridged $net}
    }
    # a cell too crowded for its bridges grows to the right until they fit
    while 1 {
        set crowded 0
        set bridges [dict create]
        set slot_left [expr {$edge + $m3_width / 2}]
        set slot_right [expr {$width - $edge - $m3_width / 2}]
        set slot_next [expr {$slot_left + 2 * $m3_width}]
        # edge bridges stand in the order given, inward from their edge
        set step [expr {[llength $line] ? $line_guard : 2 * $m3_width}]
        set i 0
        foreach net $left {dict set bridges $net [expr {$slot_left + [incr i] * $step - $step}]}
        set i 0
        foreach net $right {dict set bridges $net [expr {$slot_right - [incr i] * $step + $step}]}
        dict for {net x} $fixed {dict set bridges $net $x}
        # a line node's bridge keeps its neighbours at a distance, since long
        # parallel bridges couple more than anything else in the cell
        set used [dict values [dict map {net x} $bridges {list $x [expr {$net in $line}]}]]
        foreach net [first $bridged $line] {
            if {[dict exists $bridges $net]} continue
            set xs {}
            foreach channel {bottom middle top} {
                if {[dict exists $pin_xs $channel,$net]} {lappend xs {*}[dict get $pin_xs $channel,$net]}
            }
            if {![llength $xs]} {set xs [list $slot_next]}
            set xs [lsort -integer $xs]
            set center [lindex $xs [expr {[llength $xs] / 2}]]
            set grid {}
            for {set gx $slot_left} {$gx <= $slot_right} {incr gx 20} {
                lappend grid [list $gx [expr {abs($gx - $center)}]]
            }
            set found ""
            foreach cx [lmap item [lsort -integer -index 1 $grid] {lindex $item 0}] {
                set clash 0
                foreach item $used {
                    lassign $item ux near
                    set least_gap [expr {$near || $net in $line ? $line_guard : 2 * $m3_width}]
                    if {abs($ux - $cx) < $least_gap} {set clash 1}
                }
                foreach vx $xs {
                    if {abs($vx - $cx) < 80} {set clash 1}
                }
                if {!$clash} {set found $cx; break}
            }
            if {$found eq ""} {set crowded 1; break}
            dict set bridges $net $found
            lappend used [list $found [expr {$net in $line}]]
        }
        if {!$crowded} break
        incr width 20
    }

    # runs of each channel's tracks, packed so that tracks apart share a height
    set runs [dict create]
    dict for {net used_channels} $channels {
        foreach channel [dict keys $used_channels] {
            set xs {}
            if {[dict exists $pin_xs $channel,$net]} {set xs [dict get $pin_xs $channel,$net]}
            if {[dict exists $bridges $net]} {lappend xs [dict get $bridges $net]}
            dict set runs $channel $net [list [expr {[tcl::mathfunc::min {*}$xs] - 60}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 60}]]
        }
    }
    # the capacitor stubs join the bottom tracks of these nets anywhere along the cell
    foreach net $forced {dict set runs bottom $net [list 0 $width]}
    foreach channel {bottom middle top} {
        if {![dict exists $runs $channel]} {dict set runs $channel {}}
        dict set levels $channel [pack [dict get $runs $channel] $line]
    }
    set middle_levels [expr {[llength [dict get $levels middle]] ? [tcl::mathfunc::max 0 {*}[dict values [dict get $levels middle]]] + 1 : 0}]

    # middle channel, then the upper row above it
    set middle_y [dict create]
    set y [expr {$lo_max + $channel_gap + $m2_pitch / 2}]
    dict for {net level} [dict get $levels middle] {
        dict set middle_y $net [expr {$y + $level * $m2_pitch}]
    }
    set y [expr {$y + $middle_levels * $m2_pitch}]
    set upper_y [expr {$y - $m2_pitch / 2 + $channel_gap + $up_max}]
    set upper_top [expr {$upper_y - $up_min}]
    set highest_device $upper_top
    foreach item $upper_placed {
        lassign $item kind cellname x net_list gate_x inst
        if {$kind eq "tap"} {
            tap p $x $upper_y
            lappend pins [list $net_list $x [expr {$upper_y + $tap_half - $mcon / 2}] top body]
            continue
        }
        lassign $net_list d g s b
        set y [expr {$upper_y + [outer_offset $cellname $up_min -1 [expr {$inst in $deep ? $up_max : ""}]]}]
        set highest_device [expr {max($highest_device, $y - [lindex [dict get [terminals $cellname] extent] 1])}]
        box values $x $y $x $y
        getcell $cellname v child 0 0
        identify $inst
        foreach pin [device_pins $cellname $x $y -1 $d $g $s $b] {lappend pins $pin}
    }
    if {[llength $upper_placed]} {
        rect nwell [expr {$start - $well_margin}] [expr {$upper_y - $up_max - $well_margin}] \
            [expr {$upper_end + $well_margin}] [expr {$highest_device + $well_margin}]
    }

    # outer channels
    set tracks [dict create middle $middle_y]
    set bottom_y [dict create]
    set y [expr {$lo_min - $channel_gap - $m2_pitch / 2}]
    set deepest 0
    dict for {net level} [dict get $levels bottom] {
        dict set bottom_y $net [expr {$y - $level * $m2_pitch}]
        set deepest [expr {max($deepest, $level + 1)}]
    }
    set cell_bottom [expr {min($y - $deepest * $m2_pitch, $lowest - $channel_gap)}]
    dict set tracks bottom $bottom_y
    set top_y [dict create]
    set y [expr {max($upper_top, $middle_levels ? $y : 0) + $channel_gap + $m2_pitch / 2}]
    set y [expr {max($y, $lo_max + $channel_gap + $m2_pitch / 2 + $middle_levels * $m2_pitch)}]
    set highest 0
    dict for {net level} [dict get $levels top] {
        dict set top_y $net [expr {$y + $level * $m2_pitch}]
        set highest [expr {max($highest, $level + 1)}]
    }
    set cell_top [expr {max($y + $highest * $m2_pitch, $highest_device + $well_margin)}]
    dict set tracks top $top_y

    # straps and their vias
    set hw [expr {$strap / 2}]
    set vias [dict create]
    foreach pin $pins {
        lassign $pin net px py channel kind
        set ty [dict get $tracks $channel $net]
        set dir [expr {$ty > $py ? 1 : -1}]
        # signal straps at the least width, which keeps them apart from their neighbours
        set half [expr {$thin / 2}]
        if {$kind eq "body"} {
            square mcon $px $py $mcon
            set py [expr {$py - $dir * ($mcon / 2 + 12)}]
            set half $hw
        }
        rect metal1 [expr {$px - $half}] $py [expr {$px + $half}] $ty
        via_pad $px $ty
        dict lappend vias $channel,$net $px
    }

    # tracks, stretched over their vias and bridge
    set hw2 [expr {$m2_width / 2}]
    dict for {channel ys} $tracks {
        dict for {net ty} $ys {
            set xs {}
            if {[dict exists $vias $channel,$net]} {set xs [dict get $vias $channel,$net]}
            if {[dict exists $bridges $net]} {lappend xs [dict get $bridges $net]}
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - 60}]
            set x2 [expr {[tcl::mathfunc::max {*}$xs] + 60}]
            set ht [expr {$thin / 2}]
            rect metal2 $x1 [expr {$ty - $ht}] $x2 [expr {$ty + $ht}]
            # via pads closer than a notch would allow merge into one
            set spans {}
            foreach vx [lsort -integer $xs] {
                set a [expr {max($x1, $vx - 60)}]
                set b [expr {min($x2, $vx + 60)}]
                if {[llength $spans] && $a - [lindex $spans end 1] < 100} {
                    lset spans end 1 $b
                } else {
                    lappend spans [list $a $b]
                }
            }
            foreach span $spans {
                rect metal2 [lindex $span 0] [expr {$ty - $hw2}] [lindex $span 1] [expr {$ty + $hw2}]
            }
            if {$net in $probes} {
                box values $x1 [expr {$ty - $hw2}] $x2 [expr {$ty + $hw2}]
                label $net c metal2
            }
        }
    }
    set hw3 [expr {$m3_width / 2}]
    set port_pins {}
    dict for {net bx} $bridges {
        set ys {}
        foreach channel {bottom middle top} {
            if {[dict exists $tracks $channel $net]} {lappend ys [dict get $tracks $channel $net]}
        }
        if {![llength $ys]} {error "port $net of $name has no device"}
        foreach ty $ys {square via2 $bx $ty $via2}
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - $via2 / 2 - 10}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + $via2 / 2 + 10}]
        # met3.6 asks for 0.24 um2, more than one via's pad
        if {$y2 - $y1 < 160} {
            set y1 [expr {($y1 + $y2) / 2 - 80}]
            set y2 [expr {$y1 + 160}]
        }
        rect metal3 [expr {$bx - $hw3}] $y1 [expr {$bx + $hw3}] $y2
        if {$net in $ports} {
            box values [expr {$bx - $hw3}] $y1 [expr {$bx + $hw3}] $y2
            label $net c metal3
            port make [expr {[lsearch -exact $ports $net] + 1}]
            lappend port_pins [list $net $bx $y1 $y2]
        }
    }
    save $name
    return [dict create width $width bottom $cell_bottom top $cell_top pins $port_pins \
        bottom_y $bottom_y bridges $bridges vias $vias]
}

# x places of one row: groups of one type, each opened by a body tap and given
# another within every 10 um; a device whose gate strap would meet one of the
# other row's (avoid) slides right. Items are {kind cell x nets gate_x inst
# middle_xs}, the last being the places of the straps into the middle channel.
proc route::place_row {row x avoid {deep {}}} {
    variable ring_gap; variable device_gap; variable group_gap; variable tap_reach
    variable tap_gap; variable mcon; variable tap_half; variable tap_reach
    set items {}
    set last_tap $x
    set prev ""
    set count 0
    set ymin -$tap_half
    set ymax $tap_half
    foreach dev $row {
        lassign $dev inst cellname d g s b
        set info [terminals $cellname]
        set type [dict get $info type]
        lassign [dict get $info extent] rx1 ry1 rx2 ry2
        if {$type ne $prev} {
            if {$prev ne ""} {set x [expr {$x + $group_gap}]}
            set count 0
        } else {
            set x [expr {$x + ($type eq "r" ? $ring_gap : $device_gap)}]
        }
        # LU.2 and LU.3 want every diffusion within 15 um of a tap
        if {$type ne "r" && ($count == 0 || $x + $rx2 - $rx1 - $last_tap > $tap_reach)} {
            set tx [expr {$x + $mcon / 2}]
            set last_tap $tx
            if {$type eq "n"} {tap n $tx 0}
            lappend items [list tap "" $tx $b "" "" {}]
            set x [expr {$x + $mcon + $tap_gap}]
        }
        incr count
        set prev $type
        set gx [gate_x $info]
        if {[dict get $info turned]} {
            set i 0
            set inner [lmap contact [dict get $info sd] {
                list [lindex $contact 0] [expr {[incr i] % 2 ? $s : $d}]
            }]
        } else {
            set inner [list [list $gx $g]]
        }
        # straps of one net may stand in one line, which joins an inverter's drains directly
        for {set tries 0} {$tries < 100} {incr tries} {
            set clash 0
            foreach item $avoid {
                lassign $item ax anet
                foreach pair $inner {
                    lassign $pair ix inet
                    set dx [expr {abs($x - $rx1 + $ix - $ax)}]
                    if {$dx < 100 && ($inet ne $anet || $dx > 0)} {set clash 1}
                }
            }
            if {!$clash} break
            incr x 20
        }
        set x [expr {$x - $rx1}]
        lappend items [list device $cellname $x [list $d $g $s $b] [expr {$x + $gx}] $inst \
            [lmap pair $inner {list [expr {$x + [lindex $pair 0]}] [lindex $pair 1]}]]
        if {$inst ni $deep} {
            set ymin [expr {min($ymin, $ry1)}]
            set ymax [expr {max($ymax, $ry2)}]
        }
        set x [expr {$x + $rx2}]
    }
    return [list $items $x $ymin $ymax]
}

# a transistor stands against the outer edge of its row, so its source and
# drain straps, which run side by side, stay short; resistors stay centred.
# A deep device stands against the inner edge and reaches into the outer
# channel, whose tracks pass over it, so the rows stay as close as the small
# devices allow.
proc route::outer_offset {cellname row_edge flip {inner_edge ""}} {
    set info [terminals $cellname]
    if {[dict get $info type] eq "r"} {return 0}
    if {$inner_edge ne ""} {
        return [expr {$flip * ($inner_edge - [lindex [dict get $info extent] 3])}]
    }
    set edge [lindex [dict get $info extent] 1]
    return [expr {$flip * ($row_edge - $edge)}]
}

proc route::gate_x {info} {
    set gates [lsort -integer -index 0 [dict get $info gates]]
    return [lindex $gates [expr {[llength $gates] / 2}] 0]
}

# pins of one placed device: {net x y channel kind}; flip -1 for the upper
# row. The gate fingers are joined by a metal1 bar and strapped once.
proc route::device_pins {cellname x y flip d g s b {draw 1}} {
    variable strap
    set info [terminals $cellname]
    set resistor [expr {[dict get $info type] eq "r"}]
    set outer [expr {$flip > 0 ? "bottom" : "top"}]
    set sd_channel [expr {[dict get $info turned] ? "middle" : $outer}]
    set gate_channel [expr {[dict get $info turned] ? $outer : "middle"}]
    set pins {}
    set i 0
    foreach contact [dict get $info sd] {
        lassign $contact xc yc
        set net [expr {$resistor ? $g : ($i % 2 ? $d : $s)}]
        lappend pins [list $net [expr {$x + $xc}] [expr {$y + $flip * $yc}] $sd_channel sd]
        incr i
    }
    set gates [lsort -integer -index 0 [dict get $info gates]]
    set yc [lindex $gates 0 1]
    set gy [expr {$y + $flip * $yc}]
    if {[llength $gates] > 1 && $draw} {
        set h [expr {$strap / 2}]
        rect metal1 [expr {$x + [lindex $gates 0 0] - $h}] [expr {$gy - $h}] \
            [expr {$x + [lindex $gates end 0] + $h}] [expr {$gy + $h}]
    }
    lappend pins [list [expr {$resistor ? $d : $g}] [expr {$x + [gate_x $info]}] $gy $gate_channel gate]
    if {$resistor} {
        lassign [dict get $info extent] rx1 ry1
        lappend pins [list $b [expr {$x + $rx1}] $ry1 bottom body]
    }
    return $pins
}

# MIM capacitors below a routed cell, each {instance top_net bottom_net w l};
# both plates come up on metal4 and change to metal3 2 um above the cap, which
# keeps the metal3 stubs clear of the 1.34 um metal3 to capm spacing
proc route::caps {name shape caps floor} {
    variable m3_width; variable m4_width; variable via2; variable via3
    set shape_vias [dict get $shape vias]
    set bridges [dict values [dict get $shape bridges]]
    set tracks [dict get $shape bottom_y]
    set made {}
    foreach cap $caps {
        lassign $cap inst top_net bottom_net w l
        set cell [string map {. p} "cap_mim_m3_1_w${w}_l${l}"]
        if {$cell ni $made} {
            load $cell
            box values 0 0 0 0
            sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge \
                [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $w l $l]]
            save $cell
            lappend made $cell
        }
    }
    load $name
    set x 400
    set plate_top [expr {$floor - 600}]
    foreach cap $caps {
        lassign $cap inst top_net bottom_net w l
        set cell [string map {. p} "cap_mim_m3_1_w${w}_l${l}"]
        lassign [lindex [dict get [mag_rects $cell.mag] bbox] 0] bx1 by1 bx2 by2
        set cy [expr {$plate_top - $by2}]
        # slide right until both stubs miss every bridge and via
        for {set tries 0} {$tries < 400} {incr tries} {
            set cx [expr {$x - $bx1}]
            set top_x [expr {$cx - 146}]
            set bottom_x [expr {$cx + 1134}]
            set clash 0
            foreach {sx net} [list $top_x $top_net $bottom_x $bottom_net] {
                foreach bx $bridges {if {abs($bx - $sx) < 2 * $m3_width} {set clash 1}}
                if {[dict exists $shape_vias bottom,$net]} {
                    foreach vx [dict get $shape_vias bottom,$net] {if {abs($vx - $sx) < 80} {set clash 1}}
                }
            }
            if {!$clash} break
            incr x 20
        }
        box values $cx $cy $cx $cy
        getcell $cell child 0 0
        identify $inst
        set join_y [expr {$cy + 1000 + 400}]
        set h4 [expr {$m4_width / 2}]
        set h3 [expr {$m3_width / 2}]
        foreach {sx net} [list $top_x $top_net $bottom_x $bottom_net] {
            rect metal4 [expr {$sx - $h4}] [expr {$cy + 900}] [expr {$sx + $h4}] [expr {$join_y + $via3 / 2 + 10}]
            square via3 $sx $join_y $via3
            set ty [dict get $tracks $net]
            rect metal3 [expr {$sx - $h3}] [expr {$join_y - $via3 / 2}] [expr {$sx + $h3}] [expr {$ty + $via2 / 2 + 10}]
            square via2 $sx $ty $via2
            if {[dict exists $shape_vias bottom,$net]} {
                set vx [lindex [dict get $shape_vias bottom,$net] 0]
            } else {
                set vx [dict get $shape bridges $net]
            }
            rect metal2 [expr {min($sx, $vx) - 60}] [expr {$ty - 32}] [expr {max($sx, $vx) + 60}] [expr {$ty + 32}]
        }
        set x [expr {$cx - $bx1 + 400}]
    }
    save $name
}

# cells in one row, left to right, each entry {instance cell port_to_net}
namespace eval route {variable shapes [dict create]}

proc route::row {name ports entries shapes {line {}}} {
    variable m3_width; variable m4_width; variable m4_pitch; variable slot_pitch; variable via3
    load $name
    set x 0
    set bottom 0
    set top 0
    dict for {cell shape} $shapes {
        set bottom [expr {min($bottom, [dict get $shape bottom])}]
        set top [expr {max($top, [dict get $shape top])}]
    }
    set hw3 [expr {$m3_width / 2}]
    set nets [dict create]
    foreach entry $entries {
        lassign $entry inst cell map
        set shape [dict get $shapes $cell]
        box values $x 0 $x 0
        getcell $cell child 0 0
        identify $inst
        foreach pin [dict get $shape pins] {
            lassign $pin port bx y1 y2
            dict lappend nets [dict get $map $port] [list [expr {$x + $bx}] $y1 $y2]
        }
        set x [expr {$x + [dict get $shape width]}]
    }

    # metal4 tracks: the longest nets first, each on the free slot nearest to
    # the middle of its bridges, so bridges stay short and runs stay apart
    set intervals {}
    set lengths [dict create]
    dict for {net pins} $nets {
        if {[llength $pins] < 2 && $net ni $ports} continue
        set xs [lmap pin $pins {lindex $pin 0}]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 100}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 100}]
        set middles [lsort -integer [lmap pin $pins {expr {([lindex $pin 1] + [lindex $pin 2]) / 2}}]]
        lappend intervals [list $net $x1 $x2 [lindex $middles [expr {[llength $middles] / 2}]]]
    }
    set intervals [lsort -integer -decreasing -index 2 [lsort -integer -index 1 $intervals]]
    # line nodes take their slots first, so they sit between their own bridges
    set intervals [concat [lmap item $intervals {expr {[regexp $line [lindex $item 0]] ? $item : [continue]}}] \
        [lmap item $intervals {expr {[regexp $line [lindex $item 0]] ? [continue] : $item}}]]
    set slots {}
    for {set y [expr {$top - $slot_pitch / 2}]} {$y > $bottom + $slot_pitch / 2} {incr y -$slot_pitch} {
        lappend slots $y
    }
    set taken [dict create]
    set assigned {}
    foreach item $intervals {
        lassign $item net x1 x2 ideal
        set order [lsort -integer -index 1 [lmap y $slots {list $y [expr {abs($y - $ideal)}]}]]
        set found ""
        foreach slot $order {
            set y [lindex $slot 0]
            set free 1
            if {[dict exists $taken $y]} {
                foreach span [dict get $taken $y] {
                    lassign $span a1 a2
                    if {$x1 < $a2 + $m4_pitch && $a1 < $x2 + $m4_pitch} {set free 0}
                }
            }
            if {$free} {set found $y; break}
        }
        if {$found eq ""} {error "row $name has no metal4 slot for $net"}
        dict lappend taken $found [list $x1 $x2]
        # the slots beside a line node stay empty along its run
        if {[regexp $line $net]} {
            foreach y [list [expr {$found - $slot_pitch}] [expr {$found + $slot_pitch}]] {
                dict lappend taken $y [list $x1 $x2]
            }
        }
        lappend assigned [list $net $x1 $x2 $found]
    }

    set hw4 [expr {$m4_width / 2}]
    foreach item $assigned {
        lassign $item net x1 x2 ty
        rect metal4 $x1 [expr {$ty - $hw4}] $x2 [expr {$ty + $hw4}]
        dict set lengths $net [expr {$x2 - $x1}]
        # each bridge is stretched from its own tracks to the metal4 track
        foreach pin [dict get $nets $net] {
            lassign $pin px y1 y2
            set y1 [expr {min($y1, $ty - $via3 / 2 - 10)}]
            set y2 [expr {max($y2, $ty + $via3 / 2 + 10)}]
            rect metal3 [expr {$px - $hw3}] $y1 [expr {$px + $hw3}] $y2
            dict lappend lengths $net [expr {$y2 - $y1}]
            square via3 $px $ty $via3
        }
        box values $x1 [expr {$ty - $hw4}] $x2 [expr {$ty + $hw4}]
        label $net c metal4
        if {$net in $ports} {port make [expr {[lsearch -exact $ports $net] + 1}]}
    }
    save $name
    return [dict create width $x bottom $bottom top $top tracks [dict size $taken] lengths $lengths]
}
