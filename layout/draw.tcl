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
    # Gate contacts are the ones on poly. A 0.42 um device sits above the origin, so the
    # height of a contact does not tell them apart.
    set poly_contacts [expr {[dict exists $shapes polycont] ? [dict get $shapes polycont] : {}}]
    set stripes {}
    set gates {}
    foreach rect [dict get $shapes viali] {
        lassign $rect x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        set on_poly 0
        foreach contact $poly_contacts {
            lassign $contact a b c d
            if {$a < $x2 && $c > $x1 && $b < $y2 && $d > $y1} {set on_poly 1}
        }
        if {!$on_poly} {
            lappend stripes [list $x $y1 $y2]
        } elseif {$y2 <= 0} {
            lappend gates [list $x $y1 $y2]
        } else {
            error "gate contact on top; give this device one finger a piece"
        }
    }
    lassign [ring_corner $shapes] corner_x corner_y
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

# capacitor units and the channel order of paired and shielded nets
proc via3_at {x y} {
    paint_centered metal3 $x $y 0.38 0.38
    paint_centered metal4 $x $y 0.34 0.34
    paint_centered via3 $x $y 0.32 0.32
}

# items with their cell, extent, pins and gate straps
proc build_item {item} {
    if {[info exists ::mos($item)]} {
        return [build_mos $item]
    }
    if {[info exists ::cap($item)]} {
        lassign $::cap($item) side top bottom
        return [build_unit $side $top $bottom]
    }
    if {[info exists ::res($item)]} {
        return [build_resistor $item]
    }
    error "no device, capacitor or resistor named $item"
}

# top plate pin above its contact, bottom plate pin below its via3 strip
proc build_unit {side top bottom} {
    lassign [make_cell sky130_fd_pr__cap_mim_m3_1 w $side l $side] cell shapes
    lassign [lindex [dict get $shapes mimcapcontact] 0] x1 y1 x2 y2
    foreach rect [dict get $shapes mimcapcontact] {
        lassign $rect a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    set pins [list [list $top [expr {($x1 + $x2) / 2.0}] [expr {$y2 - 0.2}] up plate]]
    lassign [lindex [dict get $shapes via3] 0] x1 y1 x2 y2
    lappend pins [list $bottom [expr {($x1 + $x2) / 2.0}] [expr {$y1 + 0.2}] down plate]
    return [list $cell [extent $shapes] $pins {}]
}

proc unit_for {letter} {
    if {$letter eq "d"} {
        return [list VSS VSS]
    }
    lassign [dict get $::unit_groups $letter] prefix top bottom
    return [list $top $bottom]
}

# Pairs sit mirrored about the channel's middle, so that P and M tracks see the same neighbours.
# A shielded net's track lies between VSS tracks, the next one inward and a shield (VSS:NET),
# with an empty slot either side to keep its capacitance to ground down. Shielded pairs are
# listed nearest the channel's VSS track first.
proc channel_order {nets} {
    set left {}
    set middle {}
    set right {}
    foreach net [lsort $nets] {
        set index [lsearch -exact $::pairs $net]
        if {$net in $::shielded || ($net eq "VSS" && [llength [shielded_in $nets]] > 0)} {
            continue
        } elseif {$index < 0} {
            lappend middle $net
        } elseif {$index % 2 == 0} {
            lappend left [list $index $net]
        } else {
            lappend right [list $index $net]
        }
    }
    set ordered {}
    foreach entry [lsort -integer -decreasing -index 0 $left] {
        lappend ordered [lindex $entry 1]
    }
    # a centred net (a common-mode node) goes to the middle of the unpaired nets, with an empty
    # slot where needed, so that it lies equally far from the P and M tracks either side
    foreach net $::centred {
        set index [lsearch -exact $middle $net]
        if {$index >= 0} {
            set others [lreplace $middle $index $index]
            if {[llength $others] % 2 == 1} {
                lappend others {}
            }
            set middle [linsert $others [expr {[llength $others] / 2}] $net]
        }
    }
    lappend ordered {*}$middle
    set here [shielded_in $nets]
    if {[llength $here] > 0} {
        set left_part {}
        set right_part {}
        foreach {first second} $::shielded {
            if {$first in $here} {set left_part [concat [list VSS:$first {} $first {}] $left_part]}
            if {$second in $here} {lappend right_part {} $second {} VSS:$second}
        }
        lappend ordered {*}$left_part VSS {*}$right_part
    }
    foreach entry [lsort -integer -increasing -index 0 $right] {
        lappend ordered [lindex $entry 1]
    }
    return $ordered
}

proc shielded_in {nets} {
    set here {}
    foreach net $::shielded {
        if {$net in $nets} {lappend here $net}
    }
    return $here
}

# geometry, um
set grid 0.005
set device_gap 1.0
set cap_gap 1.6
set cap_clearance 1.6
set track_pitch 0.8
set track_width 0.4
set channel_margin 0.8
set spine_pitch 0.8
set spine_width 0.3
set stub_width 0.2
set cap_stub_width 0.4
set row_gap 0.6

set kit_names {
    nfet     sky130_fd_pr__nfet_01v8
    nfet_lvt sky130_fd_pr__nfet_01v8_lvt
    pfet     sky130_fd_pr__pfet_01v8
    pfet_lvt sky130_fd_pr__pfet_01v8_lvt
    pfet_hvt sky130_fd_pr__pfet_01v8_hvt
}

set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
set cell_dir [file normalize $out_dir/cells]
file mkdir $cell_dir

# A whole cell from its script's tables: devices, dummies, rows and ports, and capacitors,
# unit_groups, unit_side, cap_array, pairs, probes and shielded where it has them. Rows are
# placed bottom up between channels of metal3 tracks, and spines join a net's tracks.
proc draw_cell {name} {
    foreach {variable default} {capacitors {} resistors {} unit_groups {} cap_array {} pairs {} probes {} shielded {} centred {}} {
        if {![info exists ::$variable]} {
            set ::$variable $default
        }
    }
    set ::cell_name $name
    uplevel #0 {
        # pieces and dummies as placeable items
        foreach {name kind width length fingers pieces drain gate source body} $devices {
            set finger_width [expr {double($width) / ($fingers * $pieces)}]
            for {set index 0} {$index < $pieces} {incr index} {
                set item [expr {$pieces > 1 ? "$name.$index" : $name}]
                set mos($item) [list $kind $finger_width $length $fingers $drain $gate $source $body]
            }
        }
        foreach {name kind finger_width length fingers net} $dummies {
            set mos($name) [list $kind $finger_width $length $fingers $net $net $net $net]
        }
        foreach {name side top bottom} $capacitors {
            set cap($name) [list $side $top $bottom]
        }
        foreach {name kind width length top bottom body} $resistors {
            set res($name) [list $kind $width $length $top $bottom $body]
        }

        cellname create $cell_name
        load $cell_name
        box 0 0 0 0




        # placement
        set row_items {}
        set widths {}
        foreach row $rows {
            lassign $row type well items
            if {$type eq "array"} {
                foreach line $cap_array {
                    set built {}
                    foreach letter [split [string trim $line] ""] {
                        lassign [unit_for $letter] top bottom
                        lappend built [concat [list $letter] [build_unit $unit_side $top $bottom]]
                    }
                    lappend row_items [list caps - $built]
                }
            } else {
                set built {}
                foreach item $items {
                    lappend built [concat [list $item] [build_item $item]]
                }
                lappend row_items [list $type $well $built]
            }
        }

        load $cell_name

        # row widths set the centre line
        set widest 0
        foreach row $row_items {
            lassign $row type well built
            set gap [expr {$type eq "caps" ? $cap_gap : $device_gap}]
            set width [expr {-$gap}]
            foreach entry $built {
                lassign [lindex $entry 2] x1 y1 x2 y2
                set width [expr {$width + $x2 - $x1 + $gap}]
            }
            lappend widths $width
            set widest [expr {max($widest, $width)}]
        }



        # channels: nets below and above each row
        set channels {}
        foreach row $row_items {
            lassign $row type well built
            lassign [row_nets $built] below above
            lappend channels [list [channel_order $below] [channel_order $above]]
        }

        # spines for nets in two channels, ports and probes
        set seen [dict create]
        set channel_index 0
        foreach pair $channels {
            foreach nets $pair {
                foreach net $nets {
                    if {$net ne ""} {
                        dict lappend seen $net $channel_index
                    }
                }
                incr channel_index
            }
        }
        set left_spines {}
        set right_spines {}
        set left_pairs {}
        set right_pairs {}
        foreach net $ports {
            if {![dict exists $seen $net]} {
                dict set seen $net {}
            }
        }
        foreach net [lsort [dict keys $seen]] {
            if {[string match VSS:* $net]} continue
            if {[llength [dict get $seen $net]] > 1 || $net in $ports || $net in $probes} {
                set spines [expr {$net in $shielded ? [list VSS:$net.0 $net VSS:$net.1] : [list $net]}]
                set index [lsearch -exact $pairs $net]
                if {$index < 0} {
                    lappend left_spines {*}$spines
                } elseif {$index % 2 == 0} {
                    lappend left_pairs [list $index $spines]
                } else {
                    lappend right_pairs [list $index $spines]
                }
            }
        }
        foreach entry [lsort -integer -decreasing -index 0 $left_pairs] {
            lappend left_spines {*}[lindex $entry 1]
        }
        foreach entry [lsort -integer -increasing -index 0 $right_pairs] {
            lappend right_spines {*}[lreverse [lindex $entry 1]]
        }

        set core_left [expr {[llength $left_spines] * $spine_pitch + 2.0}]
        set centre [expr {$core_left + $widest / 2.0}]
        set core_right [expr {$core_left + $widest}]
        set spine_x [dict create]
        set index 0
        foreach net $left_spines {
            dict set spine_x $net [expr {1.0 + $index * $spine_pitch}]
            incr index
        }
        set index 0
        foreach net $right_spines {
            dict set spine_x $net [expr {$core_right + 1.0 + $index * $spine_pitch}]
            incr index
        }

        # tracks collect their x range as stubs land
        set tracks [dict create]
        set spans [dict create]

        set spacing [dict create caps [list $cap_gap $cap_clearance] * [list $device_gap $channel_margin]]
        lassign [place_rows $row_items $widths $channels $centre $spacing] stubs well_boxes top_y

        # wells
        foreach well $well_boxes {
            paint_box nwell {*}$well
        }

        # stubs from pins to tracks
        foreach stub $stubs {
            lassign $stub channel net x y kind
            lassign [dict get $tracks [track_key $channel $net]] track_y
            switch $kind {
                via1 {via1_at $x $y}
                gate {gate_via_at $x $y}
                tap {tap_contact_at $x $y}
            }
            if {$kind eq "plate"} {
                paint_box metal4 [expr {$x - $cap_stub_width / 2.0}] [expr {min($y, $track_y)}] \
                    [expr {$x + $cap_stub_width / 2.0}] [expr {max($y, $track_y)}]
                via3_at $x $track_y
            } else {
                paint_box metal2 [expr {$x - $stub_width / 2.0}] [expr {min($y, $track_y)}] \
                    [expr {$x + $stub_width / 2.0}] [expr {max($y, $track_y)}]
                via2_at $x $track_y
            }
        }

        # tracks, joined to their spines
        # VSS tracks in a channel with a summing node run the full width, so that they reach every VSS spine.
        set shielded_channels {}
        dict for {key track_y} $tracks {
            lassign $key channel net
            if {$net in $shielded} {lappend shielded_channels $channel}
        }
        set ground_spines {}
        dict for {name x} $spine_x {
            if {$name eq "VSS" || [string match VSS:* $name]} {lappend ground_spines $name}
        }
        dict for {key track_y} $tracks {
            lassign $key channel net
            lassign [expr {[dict exists $spans $key] ? [dict get $spans $key] : {1e9 -1e9}}] xmin xmax
            set base [lindex [split $net :] 0]
            if {$base eq "VSS"} {
                if {$channel in $shielded_channels} {
                    foreach name $ground_spines {
                        set xmin [expr {min($xmin, [dict get $spine_x $name])}]
                        set xmax [expr {max($xmax, [dict get $spine_x $name])}]
                    }
                } else {
                    set xmin [expr {min($xmin, [dict get $spine_x VSS])}]
                    set xmax [expr {max($xmax, [dict get $spine_x VSS])}]
                }
                foreach name $ground_spines {
                    set sx [dict get $spine_x $name]
                    if {$sx >= $xmin && $sx <= $xmax} {
                        via2_at $sx $track_y
                        dict lappend spine_span $name $track_y
                    }
                }
            } elseif {[dict exists $spine_x $net]} {
                set sx [dict get $spine_x $net]
                set xmin [expr {min($xmin, $sx)}]
                set xmax [expr {max($xmax, $sx)}]
                via2_at $sx $track_y
                dict lappend spine_span $net $track_y
            }
            paint_box metal3 [expr {$xmin - 0.2}] [expr {$track_y - $track_width / 2.0}] \
                [expr {$xmax + 0.2}] [expr {$track_y + $track_width / 2.0}]
        }

        # spines and labels
        draw_spines $spine_x $spine_span $ports

        write_cell $cell_name $out_dir
    }
}

# poly resistors
# A straight resistor from the kit's generator, with its guard ring. The upper end reaches the
# channel above and the lower end the channel below, and the ring's corner takes the body.
# Pins are snapped to the grid, because an end contact's centre can fall between grid points
# and a via1 box that rounds to 0.255 um gets no cut in the GDS.
proc build_resistor {item} {
    lassign $::res($item) kind width length top bottom body
    lassign [make_cell sky130_fd_pr__$kind w $width l $length guard 1 full_metal 1] cell shapes
    set ends [lsort -real -index 1 [dict get $shapes viali]]
    if {[llength $ends] != 2} {
        error "$item: expected two end contacts, found [llength $ends]"
    }
    set pins {}
    foreach rect $ends net [list $bottom $top] direction {down up} {
        lassign $rect x1 y1 x2 y2
        lappend pins [list $net [on_grid [expr {($x1 + $x2) / 2.0}]] [on_grid [expr {($y1 + $y2) / 2.0}]] \
            $direction via1]
    }
    lassign [ring_corner $shapes] corner_x corner_y
    lappend pins [list $body [on_grid $corner_x] [on_grid $corner_y] down tap]
    return [list $cell [extent $shapes] $pins {}]
}

# lower left corner of a generated guard ring
proc ring_corner {shapes} {
    set left 1e9
    set bottom 1e9
    foreach layer {psubdiffcont nsubdiffcont} {
        if {![dict exists $shapes $layer]} continue
        foreach rect [dict get $shapes $layer] {
            lassign $rect x1 y1 x2 y2
            if {$x1 < $left} {set left $x1; set corner_x [expr {($x1 + $x2) / 2.0}]}
            if {$y1 < $bottom} {set bottom $y1; set corner_y [expr {($y1 + $y2) / 2.0}]}
        }
    }
    if {![info exists corner_x]} {
        error "no guard ring found"
    }
    return [list $corner_x $corner_y]
}
