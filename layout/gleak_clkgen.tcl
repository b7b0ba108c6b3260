# gleak_clkgen from the kit's device generators, run by magic -dnull in the project root

# device sizes, as in the schematic, every device one finger
# The lengths of the delay inverters, which set the early phases, the gaps and the strobe, were
# chosen with the few fF of drawn wiring on their nodes, and differ between the phases where
# that wiring does. They sit on the 0.01 um grid to which the generator draws a gate.
#   name     kind      W     L     fingers pieces  drain  gate   source body
set devices {
    MP1      pfet_hvt  2     0.15  1   1   clkb   CLK    VDD    VDD
    MN1      nfet      1     0.15  1   1   clkb   CLK    VSS    VSS

    MP2      pfet_hvt  2     0.15  1   1   a1     CLK    VDD    VDD
    MP3      pfet_hvt  2     0.15  1   1   a1     EN     VDD    VDD
    MP4      pfet_hvt  2     0.15  1   1   a1     f2     VDD    VDD
    MN2      nfet      3     0.15  1   1   a1     CLK    a1_1   VSS
    MN3      nfet      3     0.15  1   1   a1_1   EN     a1_2   VSS
    MN4      nfet      3     0.15  1   1   a1_2   f2     VSS    VSS
    MP5      pfet      0.84  0.8   1   1   d1a    a1     VDD    VDD
    MN5      nfet      0.42  0.8   1   1   d1a    a1     VSS    VSS
    MP6      pfet      0.84  0.8   1   1   d1b    d1a    VDD    VDD
    MN6      nfet      0.42  0.8   1   1   d1b    d1a    VSS    VSS
    MP7      pfet_hvt  2     0.15  1   1   x1     a1     VDD    VDD
    MP8      pfet_hvt  2     0.15  1   1   x1     d1b    VDD    VDD
    MN7      nfet      2     0.15  1   1   x1     a1     x1_1   VSS
    MN8      nfet      2     0.15  1   1   x1_1   d1b    VSS    VSS
    MP9      pfet_hvt  3     0.15  1   1   x1n    x1     VDD    VDD
    MN9      nfet      1.5   0.15  1   1   x1n    x1     VSS    VSS
    MP10     pfet_hvt  14    0.15  1   1   P1     x1n    VDD    VDD
    MN10     nfet      4     0.15  1   1   P1     x1n    VSS    VSS
    MP11     pfet_hvt  2     0.15  1   1   x1t    VSS    x1     VDD
    MN11     nfet      1     0.15  1   1   x1     VDD    x1t    VSS
    MP12     pfet_hvt  14    0.15  1   1   P1B    x1t    VDD    VDD
    MN12     nfet      4     0.15  1   1   P1B    x1t    VSS    VSS
    MP13     pfet_hvt  2     0.15  1   1   y1     a1     VDD    VDD
    MP14     pfet_hvt  2     0.15  1   1   y1     VDD    VDD    VDD
    MN13     nfet      2     0.15  1   1   y1     a1     y1_1   VSS
    MN14     nfet      2     0.15  1   1   y1_1   VDD    VSS    VSS
    MP15     pfet_hvt  3     0.15  1   1   y1n    y1     VDD    VDD
    MN15     nfet      1.5   0.15  1   1   y1n    y1     VSS    VSS
    MP16     pfet_hvt  14    0.15  1   1   P1E    y1n    VDD    VDD
    MN16     nfet      4     0.15  1   1   P1E    y1n    VSS    VSS
    MP17     pfet_hvt  2     0.15  1   1   y1t    VSS    y1     VDD
    MN17     nfet      1     0.15  1   1   y1     VDD    y1t    VSS
    MP18     pfet_hvt  14    0.15  1   1   P1EB   y1t    VDD    VDD
    MN18     nfet      4     0.15  1   1   P1EB   y1t    VSS    VSS
    MP19     pfet      0.84  0.73  1   1   g1a    P1     VDD    VDD
    MN19     nfet      0.42  0.73  1   1   g1a    P1     VSS    VSS
    MP20     pfet      0.84  0.73  1   1   g1b    g1a    VDD    VDD
    MN20     nfet      0.42  0.73  1   1   g1b    g1a    VSS    VSS
    MP21     pfet      0.84  0.73  1   1   f1     g1b    VDD    VDD
    MN21     nfet      0.42  0.73  1   1   f1     g1b    VSS    VSS

    MP22     pfet_hvt  2     0.15  1   1   a2     clkb   VDD    VDD
    MP23     pfet_hvt  2     0.15  1   1   a2     EN     VDD    VDD
    MP24     pfet_hvt  2     0.15  1   1   a2     f1     VDD    VDD
    MN22     nfet      3     0.15  1   1   a2     clkb   a2_1   VSS
    MN23     nfet      3     0.15  1   1   a2_1   EN     a2_2   VSS
    MN24     nfet      3     0.15  1   1   a2_2   f1     VSS    VSS
    MP25     pfet      0.84  0.79  1   1   d2a    a2     VDD    VDD
    MN25     nfet      0.42  0.79  1   1   d2a    a2     VSS    VSS
    MP26     pfet      0.84  0.79  1   1   d2b    d2a    VDD    VDD
    MN26     nfet      0.42  0.79  1   1   d2b    d2a    VSS    VSS
    MP27     pfet_hvt  2     0.15  1   1   x2     a2     VDD    VDD
    MP28     pfet_hvt  2     0.15  1   1   x2     d2b    VDD    VDD
    MN27     nfet      2     0.15  1   1   x2     a2     x2_1   VSS
    MN28     nfet      2     0.15  1   1   x2_1   d2b    VSS    VSS
    MP29     pfet_hvt  3     0.15  1   1   x2n    x2     VDD    VDD
    MN29     nfet      1.5   0.15  1   1   x2n    x2     VSS    VSS
    MP30     pfet_hvt  14    0.15  1   1   P2     x2n    VDD    VDD
    MN30     nfet      4     0.15  1   1   P2     x2n    VSS    VSS
    MP31     pfet_hvt  2     0.15  1   1   x2t    VSS    x2     VDD
    MN31     nfet      1     0.15  1   1   x2     VDD    x2t    VSS
    MP32     pfet_hvt  14    0.15  1   1   P2B    x2t    VDD    VDD
    MN32     nfet      4     0.15  1   1   P2B    x2t    VSS    VSS
    MP33     pfet_hvt  2     0.15  1   1   y2     a2     VDD    VDD
    MP34     pfet_hvt  2     0.15  1   1   y2     VDD    VDD    VDD
    MN33     nfet      2     0.15  1   1   y2     a2     y2_1   VSS
    MN34     nfet      2     0.15  1   1   y2_1   VDD    VSS    VSS
    MP35     pfet_hvt  3     0.15  1   1   y2n    y2     VDD    VDD
    MN35     nfet      1.5   0.15  1   1   y2n    y2     VSS    VSS
    MP36     pfet_hvt  14    0.15  1   1   P2E    y2n    VDD    VDD
    MN36     nfet      4     0.15  1   1   P2E    y2n    VSS    VSS
    MP37     pfet_hvt  2     0.15  1   1   y2t    VSS    y2     VDD
    MN37     nfet      1     0.15  1   1   y2     VDD    y2t    VSS
    MP38     pfet_hvt  14    0.15  1   1   P2EB   y2t    VDD    VDD
    MN38     nfet      4     0.15  1   1   P2EB   y2t    VSS    VSS
    MP39     pfet      0.84  0.68  1   1   g2a    P2     VDD    VDD
    MN39     nfet      0.42  0.68  1   1   g2a    P2     VSS    VSS
    MP40     pfet      0.84  0.68  1   1   g2b    g2a    VDD    VDD
    MN40     nfet      0.42  0.68  1   1   g2b    g2a    VSS    VSS
    MP41     pfet      0.84  0.68  1   1   f2     g2b    VDD    VDD
    MN41     nfet      0.42  0.68  1   1   f2     g2b    VSS    VSS

    MP42     pfet      0.84  0.57  1   1   d1c    d1b    VDD    VDD
    MN42     nfet      0.42  0.57  1   1   d1c    d1b    VSS    VSS
    MP43     pfet      0.84  0.57  1   1   d1d    d1c    VDD    VDD
    MN43     nfet      0.42  0.57  1   1   d1d    d1c    VSS    VSS
    MP44     pfet      0.84  0.57  1   1   d2c    d2b    VDD    VDD
    MN44     nfet      0.42  0.57  1   1   d2c    d2b    VSS    VSS
    MP45     pfet_hvt  2     0.15  1   1   s1     a1     VDD    VDD
    MP46     pfet_hvt  2     0.15  1   1   s1     d1d    VDD    VDD
    MP47     pfet_hvt  2     0.15  1   1   s1     EN     VDD    VDD
    MN45     nfet      3     0.15  1   1   s1     a1     s1_1   VSS
    MN46     nfet      3     0.15  1   1   s1_1   d1d    s1_2   VSS
    MN47     nfet      3     0.15  1   1   s1_2   EN     VSS    VSS
    MP48     pfet_hvt  2.5   0.15  1   1   STRB   s1     VDD    VDD
    MN48     nfet      1     0.15  1   1   STRB   s1     VSS    VSS
}

# logic devices need no dummies
set dummies {}

# rows from the bottom, phase 1 left of the centre line and phase 2 mirrored to the right
# The first two rows mix NMOS and PMOS, each PMOS in its own well. Each gap chain sits beside the
# NAND that it feeds, so the chain of P2 lies left of the centre with the phase-1 NAND, and P1
# and P2 cross half the cell to reach theirs. The early and strobe chains share a row with every
# gate that they drive. The CLK inverter and the strobe gates, which have no partner, sit on the
# centre line, and the output drivers at the outer ends of the last two rows, each phase beside
# its complement.
set rows {
    {mixed -    {MN2 MP2 MN3 MP3 MN4 MP4 MN41 MP41 MN40 MP40 MN39 MP39
                 MN1 MP1
                 MP19 MN19 MP20 MN20 MP21 MN21 MP24 MN24 MP23 MN23 MP22 MN22}}
    {mixed -    {MN5 MP5 MN6 MP6 MN8 MP8 MN7 MP7 MN42 MP42
                 MN43 MP43 MN46 MP46 MN45 MP45 MN47 MP47 MN48 MP48
                 MP44 MN44 MP27 MN27 MP28 MN28 MP26 MN26 MP25 MN25}}
    {nmos  VSS  {MN10 MN12 MN16 MN18 MN9 MN11 MN15 MN17 MN13 MN14
                 MN34 MN33 MN37 MN35 MN31 MN29 MN38 MN36 MN32 MN30}}
    {pmos  VDD  {MP10 MP12 MP16 MP18 MP9 MP11 MP15 MP17 MP13 MP14
                 MP34 MP33 MP37 MP35 MP31 MP29 MP38 MP36 MP32 MP30}}
}

# driver rows split between their halves
set split {MN14 MP14}

# the early and gap chains lowered, and the second strobe inverter and the strobe driver
# flipped to take their gates from the channel above
set lowered {MN5 MP5 MN6 MP6 MN19 MP19 MN20 MP20 MN21 MP21
    MN25 MP25 MN26 MP26 MN39 MP39 MN40 MP40 MN41 MP41}
set flipped {MN43 MP43 MN48 MP48}

# phase 1 and phase 2 nets in pairs, nearest the core first, for mirrored spines and tracks
set pairs {
    d1a d2a  d1b d2b  g1a g2a  g1b g2b  f1 f2  a1_1 a2_1  a1_2 a2_2  x1_1 x2_1  y1_1 y2_1
    CLK clkb  a1 a2  x1 x2  y1 y2  x1n x2n  y1n y2n  x1t x2t  y1t y2t  P1 P2  P1B P2B  P1E P2E  P1EB P2EB
}
# slow nets placed next to their row, a pair by its phase-1 net, and the pair whose nets
# cross the centre line
set near {d1a d1b g1a g1b f1 d1c d1d s1}
set crossing {P1 P2}

set ports {CLK EN P1 P1B P1E P1EB P2 P2B P2E P2EB STRB VDD VSS}

source layout/draw.tcl

# PMOS sit side by side in the mixed rows, where each keeps its own n-well, so devices stand
# 1.3 um apart for the 1.27 um well spacing
set device_gap 1.3

# transistor pins read against the channel, so that a narrow finger, whose contacts the
# generator lifts clear of y = 0, and a gate contact on top are both told apart from the stripes
proc channel_geometry {shapes} {
    set bottom 1e9
    set top -1e9
    dict for {layer rects} $shapes {
        if {![string match *mos* $layer]} continue
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            set bottom [expr {min($bottom, $y1)}]
            set top [expr {max($top, $y2)}]
        }
    }
    set stripes {}
    set below {}
    set above {}
    foreach rect [dict get $shapes viali] {
        lassign $rect x1 y1 x2 y2
        set entry [list [expr {($x1 + $x2) / 2.0}] $y1 $y2]
        if {$y2 <= $bottom} {
            lappend below $entry
        } elseif {$y1 >= $top} {
            lappend above $entry
        } else {
            lappend stripes $entry
        }
    }
    lassign [ring_corner $shapes] corner_x corner_y
    return [list [lsort -real -index 0 $stripes] [lsort -real -index 0 $below] \
        [lsort -real -index 0 $above] $corner_x $corner_y]
}

# the shared reading, which refuses a gate contact on top
proc mos_geometry {shapes} {
    lassign [channel_geometry $shapes] stripes below above corner_x corner_y
    if {[llength $above] > 0} {
        error "gate contact on top; give this device one finger a piece"
    }
    return [list $stripes $below $corner_x $corner_y]
}

# A flipped device has its gate contact on top and its pin there goes up, while drains and
# sources come down. It takes a net from the channel above a row to the one below, so a gate
# beside its driver's drains needs no spine.
proc build_flipped {item} {
    lassign $::mos($item) kind finger_width length fingers drain gate source body
    lassign [make_cell [dict get $::kit_names $kind] w $finger_width l $length nf $fingers \
        guard 1 topc 1 botc 0 full_metal 1] cell shapes
    lassign [channel_geometry $shapes] stripes below above corner_x corner_y
    if {[llength $above] != 1 || [llength $below] != 0} {
        error "$item: flip only single-finger devices"
    }
    set pins {}
    set index 0
    foreach stripe $stripes {
        lassign $stripe x y1 y2
        set net [expr {$index % 2 == 0 ? $source : $drain}]
        lappend pins [list $net $x [expr {min(($y1 + $y2) / 2.0, $y1 + 0.3)}] down via1]
        incr index
    }
    lassign [lindex $above 0] x y1 y2
    lappend pins [list $gate $x [expr {($y1 + $y2) / 2.0}] up gate]
    lappend pins [list $body $corner_x $corner_y down tap]
    return [list $cell [extent $shapes] $pins {}]
}

# A lowered device brings its drains and sources down beside its gate, so that a delay chain
# and the gates that it drives share one channel and no spine, which keeps the wire on the slow
# nodes to a few fF. The contacts of a device under 0.5 um are too close to its gate pad for a
# stub to pass.
rename build_item build_item_shared
proc build_item {item} {
    if {$item in $::flipped} {
        return [build_flipped $item]
    }
    lassign [build_item_shared $item] cell bounds pins straps
    if {$item in $::lowered} {
        if {[lindex $::mos($item) 2] < 0.5} {
            error "$item: too short to lower its drain and source"
        }
        set lowered {}
        foreach pin $pins {
            lappend lowered [lreplace $pin 3 3 down]
        }
        set pins $lowered
    }
    return [list $cell $bounds $pins $straps]
}

# The driver rows are split after the items in split, and their halves pushed out to the width
# of the widest row, so that the output drivers stand at the cell's edges beside their spines.
# The last item of each left half is widened by the gap, which place_rows then steps over.
# Each channel's nets are then grouped into track slots, and tracks that share a height are
# checked apart once placed.
rename place_rows place_rows_shared
proc place_rows {row_items widths channels centre spacing} {
    set widest [tcl::mathfunc::max {*}$widths]
    set spread_items {}
    set spread_widths {}
    foreach row $row_items width $widths {
        lassign $row type well built
        set gap [expr {$widest - $width}]
        set index 0
        foreach entry $built {
            if {[lindex $entry 0] in $::split} {
                lassign [lindex $entry 2] x1 y1 x2 y2
                lset built $index 2 [list $x1 $y1 [expr {$x2 + $gap}] $y2]
                set width $widest
            }
            incr index
        }
        lappend spread_items [list $type $well $built]
        lappend spread_widths $width
    }

    set slotted {}
    foreach pair $channels {
        lassign $pair below above
        lappend slotted [list [channel_slots $below] [channel_slots $above]]
    }
    set placed [place_rows_shared $spread_items $spread_widths $slotted $centre $spacing]
    check_shared_tracks
    return $placed
}

# Slots in the order of near and then pairs, so that the slow nodes get the shortest stubs. The
# two nets of a pair lie in opposite halves of the cell and share a slot, so that their stubs
# are equal and the channel is half as tall, except the crossing pair.
proc channel_slots {nets} {
    set order {}
    foreach net $::near {
        set index [lsearch -exact $::pairs $net]
        if {$index >= 0} {
            lappend order [lrange $::pairs $index [expr {$index + 1}]]
        } else {
            lappend order [list $net]
        }
    }
    foreach {first second} $::pairs {
        if {$first ni $::near} {lappend order [list $first $second]}
    }
    set slots {}
    set placed {}
    foreach group $order {
        set here {}
        foreach net $group {
            if {$net in $nets} {lappend here $net}
        }
        if {[llength $here] == 0} continue
        if {[lindex $group 0] in $::crossing} {
            foreach net $here {lappend slots [list $net]}
        } else {
            lappend slots $here
        }
        lappend placed {*}$here
    }
    foreach net $nets {
        if {$net ne "" && $net ni $placed} {
            lappend slots [list $net]
        }
    }
    return $slots
}

# slots taken from the row's side of the channel outward
proc channel_tracks {channel slots first_y} {
    global track_pitch
    set count [llength $slots]
    set index 0
    foreach slot $slots {
        set position [expr {$channel % 2 == 0 ? $count - 1 - $index : $index}]
        foreach net $slot {
            dict set ::tracks [track_key $channel $net] [expr {$first_y + $position * $track_pitch}]
        }
        incr index
    }
}

# a track runs from its net's spine to its farthest pin, so two on one height must stay apart
proc check_shared_tracks {} {
    set taken [dict create]
    dict for {key track_y} $::tracks {
        lassign $key channel net
        if {![dict exists $::spans $key]} continue
        lassign [dict get $::spans $key] xmin xmax
        if {[dict exists $::spine_x $net]} {
            set spine [dict get $::spine_x $net]
            set xmin [expr {min($xmin, $spine)}]
            set xmax [expr {max($xmax, $spine)}]
        }
        set height [list $channel $track_y]
        if {[dict exists $taken $height]} {
            lassign [dict get $taken $height] other a b
            if {$xmin < $b + 1.0 && $a < $xmax + 1.0} {
                error "$net and $other share a track in channel $channel and meet"
            }
        }
        dict set taken $height [list $net $xmin $xmax]
    }
}

draw_cell gleak_clkgen
quit -noprompt
