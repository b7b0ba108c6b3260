# drawing procs shared by the cell scripts, sourced from the project root

# painting
proc on_grid {value} {
    return [expr {round($value / $::grid) * $::grid}]
}

proc to_um {value} {
    return [format %.3fum [on_grid $value]]
}

proc paint_box {layer x1 y1 x2 y2} {
    box [to_um $x1] [to_um $y1] [to_um $x2] [to_um $y2]
    paint $layer
}

proc paint_centered {layer x y width height} {
    paint_box $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

proc via1_at {x y} {
    paint_centered metal1 $x $y 0.26 0.32
    paint_centered metal2 $x $y 0.26 0.32
    paint_centered via1 $x $y 0.26 0.26
}

# gate pads are short, so the metal1 enclosure runs sideways there
proc gate_via_at {x y} {
    paint_centered metal1 $x $y 0.32 0.26
    paint_centered metal2 $x $y 0.26 0.32
    paint_centered via1 $x $y 0.26 0.26
}

proc via2_at {x y} {
    paint_centered metal2 $x $y 0.28 0.37
    paint_centered metal3 $x $y 0.38 0.34
    paint_centered via2 $x $y 0.28 0.28
}

proc tap_contact_at {x y} {
    paint_centered locali $x $y 0.17 0.17
    paint_centered mcon $x $y 0.17 0.17
    paint_centered metal1 $x $y 0.32 0.32
    paint_centered via1 $x $y 0.26 0.26
    paint_centered metal2 $x $y 0.26 0.32
}

# generated cells
# Each generated cell is written once and its rectangles read back, so that pins follow the
# generator whatever the sizes in the tables.
proc read_mag {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set scale 0.01
    set layer ""
    set shapes [dict create]
    foreach line [split $text \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> numerator denominator]} {
            set scale [expr {0.01 * $numerator / double($denominator)}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
        } elseif {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            if {$layer eq "checkpaint"} continue
            dict lappend shapes $layer [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
    }
    return $shapes
}

proc extent {shapes} {
    set xmin 1e9; set ymin 1e9; set xmax -1e9; set ymax -1e9
    dict for {layer rects} $shapes {
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            set xmin [expr {min($xmin, $x1)}]
            set ymin [expr {min($ymin, $y1)}]
            set xmax [expr {max($xmax, $x2)}]
            set ymax [expr {max($ymax, $y2)}]
        }
    }
    return [list $xmin $ymin $xmax $ymax]
}

proc make_cell {generator args} {
    set key [list $generator {*}$args]
    if {[info exists ::made($key)]} {
        return $::made($key)
    }
    set name [magic::gencell_makecell sky130::$generator {*}$args]
    cellname filepath $name $::cell_dir
    writeall force $name
    set shapes [read_mag $::cell_dir/$name.mag]
    set ::made($key) [list $name $shapes]
    return $::made($key)
}

# S/D stripes, bottom gate pads and the tap ring's lower left corner
proc mos_geometry {shapes} {
    set stripes {}
    set gates {}
    foreach rect [dict get $shapes viali] {
        lassign $rect x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        if {$y1 < 0 && $y2 > 0} {
            lappend stripes [list $x $y1 $y2]
        } elseif {$y2 <= 0} {
            lappend gates [list $x $y1 $y2]
        } else {
            error "gate contact on top; give this device one finger a piece"
        }
    }
    set ring {}
    foreach layer {psubdiffcont nsubdiffcont} {
        if {[dict exists $shapes $layer]} {
            set ring [dict get $shapes $layer]
        }
    }
    set left 1e9
    set bottom 1e9
    foreach rect $ring {
        lassign $rect x1 y1 x2 y2
        if {$x1 < $left} {set left $x1; set corner_x [expr {($x1 + $x2) / 2.0}]}
        if {$y1 < $bottom} {set bottom $y1; set corner_y [expr {($y1 + $y2) / 2.0}]}
    }
    return [list [lsort -real -index 0 $stripes] [lsort -real -index 0 $gates] $corner_x $corner_y]
}

# a kit transistor from ::mos, with its cell, extent, pins and gate straps
proc build_mos {item} {
    if {![info exists ::mos($item)]} {
        error "no device named $item"
    }
    lassign $::mos($item) kind finger_width length fingers drain gate source body
    lassign [make_cell [dict get $::kit_names $kind] w $finger_width l $length nf $fingers \
        guard 1 topc 0 botc 1 full_metal 1] cell shapes
    lassign [mos_geometry $shapes] stripes gates corner_x corner_y
    set pins {}
    set index 0
    foreach stripe $stripes {
        lassign $stripe x y1 y2
        set net [expr {$index % 2 == 0 ? $source : $drain}]
        lappend pins [list $net $x [expr {max(($y1 + $y2) / 2.0, $y2 - 0.3)}] up via1]
        incr index
    }
    set straps {}
    if {[llength $gates] > 0} {
        lassign [lindex $gates 0] x y1 y2
        lappend pins [list $gate $x [expr {($y1 + $y2) / 2.0}] down gate]
        set last [lindex $gates end 0]
        if {[llength $gates] > 1} {
            lappend straps [list $x [expr {$y1 - 0.03}] $last [expr {$y2 + 0.03}]]
        }
    }
    lappend pins [list $body $corner_x $corner_y down tap]
    return [list $cell [extent $shapes] $pins $straps]
}

# nets that the pins of one row bring to the channels below and above it
proc row_nets {built} {
    set below {}
    set above {}
    foreach entry $built {
        foreach pin [lindex $entry 3] {
            lassign $pin net x y direction
            if {$direction eq "down"} {
                if {$net ni $below} {lappend below $net}
            } else {
                if {$net ni $above} {lappend above $net}
            }
        }
    }
    return [list $below $above]
}

proc track_key {channel net} {
    return "$channel $net"
}

proc add_to_track {channel net x} {
    set key [track_key $channel $net]
    if {[dict exists $::spans $key]} {
        lassign [dict get $::spans $key] xmin xmax
        dict set ::spans $key [list [expr {min($xmin, $x)}] [expr {max($xmax, $x)}]]
    } else {
        dict set ::spans $key [list $x $x]
    }
}

# one track a net in a channel, from its lowest track up; an empty name leaves a gap
proc channel_tracks {channel nets first_y} {
    global track_pitch
    set index 0
    foreach net $nets {
        if {$net ne ""} {
            dict set ::tracks [track_key $channel $net] [expr {$first_y + $index * $track_pitch}]
        }
        incr index
    }
}

# Device rows stacked bottom up between routing channels and centred on one line. spacing
# gives {gap margin} for each row type, with * for the rest. Fills ::tracks and ::spans, and
# returns the pin stubs, the n-well boxes and the top of the last channel.
proc place_rows {row_items widths channels centre spacing} {
    global track_pitch row_gap
    set y 0.0
    set channel_index 0
    set stubs {}
    set well_boxes {}
    foreach row $row_items width $widths pair $channels {
        lassign $row type well built
        lassign $pair below above
        set key [expr {[dict exists $spacing $type] ? $type : "*"}]
        lassign [dict get $spacing $key] gap margin

        # channel below
        channel_tracks $channel_index $below [expr {$y + $margin}]
        set below_channel $channel_index
        incr channel_index
        set y [expr {$y + 2 * $margin + max(0, [llength $below] - 1) * $track_pitch}]

        # the row
        set height 0
        foreach entry $built {
            lassign [lindex $entry 2] x1 y1 x2 y2
            set height [expr {max($height, $y2 - $y1)}]
        }
        set middle [expr {$y + $height / 2.0}]
        set x [expr {$centre - $width / 2.0}]
        set row_left $x
        foreach entry $built {
            lassign $entry item cell bounds pins straps
            lassign $bounds x1 y1 x2 y2
            set origin_x [on_grid [expr {$x - $x1}]]
            set origin_y [on_grid [expr {$middle - ($y1 + $y2) / 2.0}]]
            box 0 0 0 0
            getcell $cell child 0 0 parent [to_um $origin_x] [to_um $origin_y]
            foreach strap $straps {
                lassign $strap a b c d
                paint_box metal1 [expr {$origin_x + $a}] [expr {$origin_y + $b}] \
                    [expr {$origin_x + $c}] [expr {$origin_y + $d}]
            }
            foreach pin $pins {
                lassign $pin net pin_x pin_y direction kind
                set px [expr {$origin_x + $pin_x}]
                set py [expr {$origin_y + $pin_y}]
                set channel [expr {$direction eq "down" ? $below_channel : $below_channel + 1}]
                lappend stubs [list $channel $net $px $py $kind]
                add_to_track $channel $net $px
            }
            set x [expr {$x + $x2 - $x1 + $gap}]
        }
        if {$type eq "pmos"} {
            lappend well_boxes [list [expr {$row_left - 0.3}] [expr {$y - 0.3}] \
                [expr {$x - $gap + 0.3}] [expr {$y + $height + 0.3}]]
        }
        set y [expr {$y + $height}]

        # channel above
        channel_tracks $channel_index $above [expr {$y + $margin}]
        incr channel_index
        set y [expr {$y + 2 * $margin + max(0, [llength $above] - 1) * $track_pitch + $row_gap}]
    }
    return [list $stubs $well_boxes $y]
}

# spines on metal2, each labelled with its net, ports made; VSS:* are shield spines
proc draw_spines {spine_x spine_span ports} {
    global spine_width
    dict for {net x} $spine_x {
        if {![dict exists $spine_span $net]} {
            dict set spine_span $net [list 1.0 2.0]
        }
        set span [lsort -real [dict get $spine_span $net]]
        set y1 [expr {[lindex $span 0] - 0.3}]
        set y2 [expr {[lindex $span end] + 0.3}]
        paint_box metal2 [expr {$x - $spine_width / 2.0}] $y1 [expr {$x + $spine_width / 2.0}] $y2
        box [to_um [expr {$x - $spine_width / 2.0}]] [to_um $y1] [to_um [expr {$x + $spine_width / 2.0}]] \
            [to_um [expr {$y1 + 0.3}]]
        if {[string match VSS:* $net]} continue
        label $net c metal2
        if {$net in $ports} {
            port make
        }
    }
}

# the top cell written as .mag and GDS
proc write_cell {name out_dir} {
    select top cell
    puts "$name: [box size] um"
    cellname filepath $name [file normalize $out_dir]
    writeall force $name
    gds write [file normalize $out_dir/$name.gds]
}
