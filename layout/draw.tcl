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
