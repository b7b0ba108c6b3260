# gleak_bias from the kit's device generators, run by magic -dnull in the project root

# device sizes
# W is the schematic's total width, and fingers (per piece) and pieces are the layout's. Parallel
# pieces merge in LVS, so a matched device is split for interdigitation. Devices shorter than
# 0.35 um keep one finger a piece, because the generator puts every second gate contact on top.
#   name     kind      W     L     fingers pieces  drain  gate   source body
set devices {
    MIN      nfet      2     1     1   1   IBIAS  IBIAS  VSS    VSS
    MN1      nfet      5     1     1   1   VBP    VBN    VSS    VSS
    MN2      nfet      2     1     1   1   VBPC   VBN    VSS    VSS
    MN3      nfet      0.5   1.5   1   1   VBNC   VBNC   VSS    VSS

    MP1      pfet      10    1     2   1   CS1    VBP    VDD    VDD
    MP3      pfet      4     1     1   1   CS3    VBP    VDD    VDD
    MP1C     pfet      20    0.5   4   1   VBP    VBPC   CS1    VDD
    MP3C     pfet      16    1     1   1   VBNC   VBPC   CS3    VDD
    MP2      pfet      2     1.5   1   1   VBPC   VBPC   VDD    VDD

    MSWN     nfet      1     0.15  1   1   VBN    EN     IBIAS  VSS
    MOFFN    nfet      0.5   0.15  1   1   VBN    ENB    VSS    VSS
    MOFFN3   nfet      0.5   0.15  1   1   VBNC   ENB    VSS    VSS
    MINVN    nfet      0.5   0.15  1   1   ENB    EN     VSS    VSS
    MSWP     pfet_hvt  2     0.15  1   1   VBN    ENB    IBIAS  VDD
    MOFFP1   pfet_hvt  0.5   0.15  1   1   VBP    EN     VDD    VDD
    MOFFP2   pfet_hvt  0.5   0.15  1   1   VBPC   EN     VDD    VDD
    MINVP    pfet_hvt  1     0.15  1   1   ENB    EN     VDD    VDD
}

# dummies, each shorted to one net so that LVS drops it
#   name     kind      W per finger  L   fingers  net
set dummies {
    DN       nfet      2     1     1   VSS
    DP       pfet      4     1     1   VDD
    DPC      pfet      16    1     1   VDD
}

# rows from the bottom, with pieces as NAME.INDEX and dummies by name
# Mirror devices keep the finger width of the schematic, so that the kit model sees the same
# finger as in the schematic simulation. They sit side by side between dummies.
set rows {
    {nmos  VSS  {DN MN1 MIN MN2 DN MN3}}
    {nmos  VSS  {MSWN MOFFN MOFFN3 MINVN}}
    {pmos  VDD  {MSWP MOFFP1 MOFFP2 MINVP MP2}}
    {pmos  VDD  {DP MP1 MP3 DP}}
    {pmos  VDD  {DPC MP1C MP3C DPC}}
}

set ports {IBIAS EN VBN VBNC VBP VBPC VDD VSS}

# geometry, um
set grid 0.005
set device_gap 1.0
set track_pitch 0.8
set track_width 0.4
set channel_margin 0.8
set spine_pitch 0.8
set spine_width 0.3
set stub_width 0.2
set row_gap 0.6

set kit_names {
    nfet     sky130_fd_pr__nfet_01v8
    pfet     sky130_fd_pr__pfet_01v8
    pfet_hvt sky130_fd_pr__pfet_01v8_hvt
}

set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
set cell_dir [file normalize $out_dir/cells]
file mkdir $cell_dir

source layout/draw.tcl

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

cellname create gleak_bias
load gleak_bias
box 0 0 0 0

# placement
set row_items {}
foreach row $rows {
    lassign $row type well items
    set built {}
    foreach item $items {
        lappend built [concat [list $item] [build_mos $item]]
    }
    lappend row_items [list $type $well $built]
}

load gleak_bias

# row widths set the centre line
set widest 0
set widths {}
foreach row $row_items {
    lassign $row type well built
    set width [expr {-$device_gap}]
    foreach entry $built {
        lassign [lindex $entry 2] x1 y1 x2 y2
        set width [expr {$width + $x2 - $x1 + $device_gap}]
    }
    lappend widths $width
    set widest [expr {max($widest, $width)}]
}

# channels: nets below and above each row
set channels {}
foreach row $row_items {
    lassign $row type well built
    lassign [row_nets $built] below above
    lappend channels [list [lsort $below] [lsort $above]]
}

# spines at the left edge for nets in two channels and for ports
set seen [dict create]
set channel_index 0
foreach pair $channels {
    foreach nets $pair {
        foreach net $nets {
            dict lappend seen $net $channel_index
        }
        incr channel_index
    }
}
foreach net $ports {
    if {![dict exists $seen $net]} {
        dict set seen $net {}
    }
}
set spines {}
foreach net [lsort [dict keys $seen]] {
    if {[llength [dict get $seen $net]] > 1 || $net in $ports} {
        lappend spines $net
    }
}

set core_left [expr {[llength $spines] * $spine_pitch + 2.0}]
set centre [expr {$core_left + $widest / 2.0}]
set spine_x [dict create]
set index 0
foreach net $spines {
    dict set spine_x $net [expr {1.0 + $index * $spine_pitch}]
    incr index
}

# tracks collect their x range as stubs land
set tracks [dict create]
set spans [dict create]

lassign [place_rows $row_items $widths $channels $centre [dict create * [list $device_gap $channel_margin]]] \
    stubs well_boxes

# wells
foreach well $well_boxes {
    paint_box nwell {*}$well
}

# stubs from pins to tracks
foreach stub $stubs {
    lassign $stub channel net x y kind
    set track_y [dict get $tracks [track_key $channel $net]]
    switch $kind {
        via1 {via1_at $x $y}
        gate {gate_via_at $x $y}
        tap {tap_contact_at $x $y}
    }
    paint_box metal2 [expr {$x - $stub_width / 2.0}] [expr {min($y, $track_y)}] \
        [expr {$x + $stub_width / 2.0}] [expr {max($y, $track_y)}]
    via2_at $x $track_y
}

# tracks, joined to their spines
set spine_span [dict create]
dict for {key track_y} $tracks {
    lassign $key channel net
    lassign [dict get $spans $key] xmin xmax
    if {[dict exists $spine_x $net]} {
        set sx [dict get $spine_x $net]
        set xmin [expr {min($xmin, $sx)}]
        via2_at $sx $track_y
        dict lappend spine_span $net $track_y
    }
    paint_box metal3 [expr {$xmin - 0.2}] [expr {$track_y - $track_width / 2.0}] \
        [expr {$xmax + 0.2}] [expr {$track_y + $track_width / 2.0}]
}

# spines and labels
draw_spines $spine_x $spine_span $ports

write_cell gleak_bias $out_dir
quit -noprompt
