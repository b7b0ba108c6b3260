# gleak_integ1 from the kit's device generators, run by magic -dnull in the project root

# device sizes
# W is the schematic's total width, and fingers (per piece) and pieces are the layout's. Parallel
# pieces merge in LVS, so a device may be split for interdigitation. Devices shorter than 0.35 um
# keep one finger a piece, because the generator puts every second gate contact on top for them.
#   name     kind      W     L     fingers pieces  drain  gate   source body
set devices {
    MTAIL    pfet      40    1     4   2   TAIL   VBP    VDD    VDD
    MINP     pfet_lvt  20    0.35  2   2   FP     SP     TAIL   TAIL
    MINM     pfet_lvt  20    0.35  2   2   FM     SM     TAIL   TAIL
    MSNKP    nfet      20    1     2   2   FP     VBN    VSS    VSS
    MSNKM    nfet      20    1     2   2   FM     VBN    VSS    VSS
    MCNP     nfet      8     0.2   1   2   OUTP   VBNC   FP     VSS
    MCNM     nfet      8     0.2   1   2   OUTM   VBNC   FM     VSS
    MCPP     pfet      40    0.5   4   2   OUTP   VBPC   UP     VDD
    MCPM     pfet      40    0.5   4   2   OUTM   VBPC   UM     VDD
    MTOPP    pfet      16.5  1     2   2   UP     CMC    VDD    VDD
    MTOPM    pfet      16.5  1     2   2   UM     CMC    VDD    VDD
    MCMOFF   pfet_hvt  0.5   0.15  1   1   CMC    EN     VDD    VDD

    SROPN    nfet_lvt  0.5   0.15  1   1   RAP    P1     OUTP   VSS
    SROPP    pfet_lvt  1     0.35  1   1   RAP    P1B    OUTP   VDD
    SRCPN    nfet_lvt  0.5   0.15  1   1   RBP    P1     CMC    VSS
    SRCPP    pfet_lvt  1     0.35  1   1   RBP    P1B    CMC    VDD
    SRVPN    nfet_lvt  0.5   0.15  1   1   RAP    P2     VCM    VSS
    SRVPP    pfet_lvt  1     0.35  1   1   RAP    P2B    VCM    VDD
    SRBPN    nfet_lvt  0.5   0.15  1   1   RBP    P2     VBP    VSS
    SRBPP    pfet_lvt  1     0.35  1   1   RBP    P2B    VBP    VDD
    SROMN    nfet_lvt  0.5   0.15  1   1   RAM    P1     OUTM   VSS
    SROMP    pfet_lvt  1     0.35  1   1   RAM    P1B    OUTM   VDD
    SRCMN    nfet_lvt  0.5   0.15  1   1   RBM    P1     CMC    VSS
    SRCMP    pfet_lvt  1     0.35  1   1   RBM    P1B    CMC    VDD
    SRVMN    nfet_lvt  0.5   0.15  1   1   RAM    P2     VCM    VSS
    SRVMP    pfet_lvt  1     0.35  1   1   RAM    P2B    VCM    VDD
    SRBMN    nfet_lvt  0.5   0.15  1   1   RBM    P2     VBP    VSS
    SRBMP    pfet_lvt  1     0.35  1   1   RBM    P2B    VBP    VDD

    XENBP    pfet_hvt  1     0.15  1   1   ENB    EN     VDD    VDD
    XENBN    nfet      0.5   0.15  1   1   ENB    EN     VSS    VSS
    XRSTBP   pfet_hvt  1     0.15  1   1   RSTB   RST    VDD    VDD
    XRSTBN   nfet      0.5   0.15  1   1   RSTB   RST    VSS    VSS
    XCALBP   pfet_hvt  1     0.15  1   1   CALB   CAL    VDD    VDD
    XCALBN   nfet      0.5   0.15  1   1   CALB   CAL    VSS    VSS
    XSINPA   pfet_hvt  1     0.15  1   1   SINB   P1     VDD    VDD
    XSINPB   pfet_hvt  1     0.15  1   1   SINB   CALB   VDD    VDD
    XSINNA   nfet      1     0.15  1   1   SINB   P1     XSINX  VSS
    XSINNB   nfet      1     0.15  1   1   XSINX  CALB   VSS    VSS
    XSINIP   pfet_hvt  2     0.15  1   1   SIN    SINB   VDD    VDD
    XSININ   nfet      1     0.15  1   1   SIN    SINB   VSS    VSS
    XSCMPA   pfet_hvt  1     0.15  1   1   SCMB   P1     VDD    VDD
    XSCMPB   pfet_hvt  1     0.15  1   1   SCMB   CAL    VDD    VDD
    XSCMNA   nfet      1     0.15  1   1   SCMB   P1     XSCMX  VSS
    XSCMNB   nfet      1     0.15  1   1   XSCMX  CAL    VSS    VSS
    XSCMIP   pfet_hvt  2     0.15  1   1   SCM    SCMB   VDD    VDD
    XSCMIN   nfet      1     0.15  1   1   SCM    SCMB   VSS    VSS
    XGPPA    pfet_hvt  1     0.15  1   1   GPB    P2     VDD    VDD
    XGPPB    pfet_hvt  1     0.15  1   1   GPB    DP     VDD    VDD
    XGPNA    nfet      1     0.15  1   1   GPB    P2     XGPX   VSS
    XGPNB    nfet      1     0.15  1   1   XGPX   DP     VSS    VSS
    XGPIP    pfet_hvt  2     0.15  1   1   GP     GPB    VDD    VDD
    XGPIN    nfet      1     0.15  1   1   GP     GPB    VSS    VSS
    XGMPA    pfet_hvt  1     0.15  1   1   GMB    P2     VDD    VDD
    XGMPB    pfet_hvt  1     0.15  1   1   GMB    DM     VDD    VDD
    XGMNA    nfet      1     0.15  1   1   GMB    P2     XGMX   VSS
    XGMNB    nfet      1     0.15  1   1   XGMX   DM     VSS    VSS
    XGMIP    pfet_hvt  2     0.15  1   1   GM     GMB    VDD    VDD
    XGMIN    nfet      1     0.15  1   1   GM     GMB    VSS    VSS

    STVP     nfet      4     0.15  1   1   TP     P1E    VCMI   VSS
    STSP     nfet      4     0.15  1   1   TP     P2E    SP     VSS
    SPDP     nfet      0.5   0.15  1   1   SP     ENB    VCMI   VSS
    SINPN    nfet_lvt  6     0.15  1   1   BP     SIN    VINP   VSS
    SINPP    pfet_lvt  12    0.35  2   1   BP     SINB   VINP   VDD
    SCMPN    nfet_lvt  6     0.15  1   1   BP     SCM    VCM    VSS
    SCMPP    pfet_lvt  12    0.35  2   1   BP     SCMB   VCM    VDD
    SDPPN    nfet_lvt  4     0.15  1   1   BP     GP     VREFP  VSS
    SDPPP    pfet_lvt  12    0.35  2   1   BP     GPB    VREFP  VDD
    SDMPN    nfet_lvt  4     0.15  1   1   BP     GM     VREFN  VSS
    SDMPP    pfet_lvt  12    0.35  2   1   BP     GMB    VREFN  VDD
    STVM     nfet      4     0.15  1   1   TM     P1E    VCMI   VSS
    STSM     nfet      4     0.15  1   1   TM     P2E    SM     VSS
    SPDM     nfet      0.5   0.15  1   1   SM     ENB    VCMI   VSS
    SINMN    nfet_lvt  6     0.15  1   1   BM     SIN    VINM   VSS
    SINMP    pfet_lvt  12    0.35  2   1   BM     SINB   VINM   VDD
    SCMMN    nfet_lvt  6     0.15  1   1   BM     SCM    VCM    VSS
    SCMMP    pfet_lvt  12    0.35  2   1   BM     SCMB   VCM    VDD
    SDPMN    nfet_lvt  4     0.15  1   1   BM     GP     VREFN  VSS
    SDPMP    pfet_lvt  12    0.35  2   1   BM     GPB    VREFN  VDD
    SDMMN    nfet_lvt  4     0.15  1   1   BM     GM     VREFP  VSS
    SDMMP    pfet_lvt  12    0.35  2   1   BM     GMB    VREFP  VDD

    SCALRN   nfet_lvt  0.5   0.15  1   1   BCALP  SCM    VREFP  VSS
    SCALRP   pfet_lvt  1     0.35  1   1   BCALP  SCMB   VREFP  VDD
    SCALVN   nfet_lvt  0.5   0.15  1   1   BCALP  CALB   VCM    VSS
    SCALVP   pfet_lvt  1     0.35  1   1   BCALP  CAL    VCM    VDD
    SCAL2N   nfet_lvt  0.5   0.15  1   1   BCALP  P2     VCM    VSS
    SCAL2P   pfet_lvt  1     0.35  1   1   BCALP  P2B    VCM    VDD

    SRSTS    nfet      2     0.15  1   1   SP     RST    SM     VSS
    SRSTON   nfet_lvt  8     0.15  1   1   OUTP   RST    OUTM   VSS
    SRSTOP   pfet_lvt  16    0.35  2   1   OUTP   RSTB   OUTM   VDD
}

# capacitor sizes
#   name     side   top    bottom
set capacitors {
    CCP      5      CMC    OUTP
    CRP      5      RBP    RAP
    CCM      5      CMC    OUTM
    CRM      5      RBM    RAM
    CCALP    2.24   TP     BCALP
    CCALM    2.24   TM     VCM
}
set unit_side 11.18
set unit_groups {
    s  {CSP TP BP 4}
    t  {CSM TM BM 4}
    f  {CFP SP OUTP 8}
    g  {CFM SM OUTM 8}
}

# dummies, each shorted to one net so that LVS drops it
#   name     kind      W per finger  L   fingers  net
set dummies {
    DIN      pfet_lvt  5     0.35  1   TAIL
    DSNK     nfet      5     1     1   VSS
    DCN      nfet      3.5   0.17  1   VSS
    DCP      pfet      5     0.5   1   VDD
    DTOP     pfet      5     1     1   VDD
}

# cap array from the top, with unit groups s t f g as above and d a dummy unit
# Rows 2 to 5 are point-symmetric about the array's centre, so every group has its centroid there.
# The CAL units are too small for the grid and sit with the CMFB capacitors in their own row.
set cap_array {
    dddddddd
    dfgstfgd
    dgftsgfd
    dfgstfgd
    dgftsgfd
    dddddddd
}

# rows from the bottom, with pieces as NAME.INDEX and dummies by name
# P halves sit left and M halves right, mirrored about the centre line
set rows {
    {nmos  VSS  {XSINNA XSINNB XSININ XSCMNA XSCMNB XSCMIN XENBN XRSTBN XCALBN XGPNA XGPNB XGPIN XGMNA XGMNB XGMIN}}
    {pmos  VDD  {XSINPA XSINPB XSINIP XSCMPA XSCMPB XSCMIP XENBP XRSTBP XCALBP XGPPA XGPPB XGPIP XGMPA XGMPB XGMIP}}
    {nmos  VSS  {SINPN SCMPN SDPPN SDMPN SCALRN SCALVN SCAL2N SDMMN SDPMN SCMMN SINMN}}
    {pmos  VDD  {SINPP SCMPP SDPPP SDMPP SCALRP SCALVP SCAL2P SRSTOP SDMMP SDPMP SCMMP SINMP}}
    {nmos  VSS  {SROPN SRCPN SRVPN SRBPN SRSTON SRBMN SRVMN SRCMN SROMN}}
    {pmos  VDD  {SROPP SRCPP SRVPP SRBPP MCMOFF SRBMP SRVMP SRCMP SROMP}}
    {caps  -    {CRP CCP CCALP CCALM CCM CRM}}
    {nmos  VSS  {DSNK MSNKP.0 MSNKM.0 MSNKM.1 MSNKP.1 DSNK DCN MCNP.0 MCNM.0 MCNM.1 MCNP.1 DCN}}
    {pmos  VDD  {MTAIL.0 DCP MCPP.0 MCPM.0 MCPM.1 MCPP.1 DCP MTAIL.1 DTOP MTOPP.0 MTOPM.0 MTOPM.1 MTOPP.1 DTOP}}
    {pmos  TAIL {DIN MINP.0 MINM.0 MINM.1 MINP.1 DIN}}
    {nmos  VSS  {STVP STSP SPDP SRSTS SPDM STSM STVM}}
    {array -    {}}
}

# P and M nets in pairs, nearest the core first, for mirrored spines and tracks
set pairs {
    OUTP OUTM  SP SM  TP TM  BP BM  FP FM  UP UM  RAP RAM  RBP RBM  VINP VINM  GP GM  GPB GMB
    XGPX XGMX  DP DM  VREFP VREFN
}
set ports {VINP VINM VCM VCMI VREFP VREFN OUTP OUTM P1 P1B P1E P1EB P2 P2B P2E P2EB DP DM CAL RST EN
    VBN VBNC VBP VBPC VDD VSS}
set probes {SP SM CMC}

# summing nodes, each run between VSS tracks and spines
set shielded {SP SM}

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

source layout/draw.tcl

proc via3_at {x y} {
    paint_centered metal3 $x $y 0.38 0.38
    paint_centered metal4 $x $y 0.34 0.34
    paint_centered via3 $x $y 0.32 0.32
}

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

cellname create gleak_integ1
load gleak_integ1
box 0 0 0 0

# items with their cell, extent, pins and gate straps
proc build_item {item} {
    if {[info exists ::mos($item)]} {
        return [build_mos $item]
    }
    if {[info exists ::cap($item)]} {
        lassign $::cap($item) side top bottom
        return [build_unit $side $top $bottom]
    }
    error "no device or capacitor named $item"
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

load gleak_integ1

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
# Pairs sit mirrored about the channel's middle, so that P and M tracks see the same neighbours.
# A summing node's track lies between VSS tracks, the channel's own one and a shield (VSS:NET),
# with an empty slot either side to keep its capacitance to ground down.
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
    lappend ordered {*}$middle
    set here [shielded_in $nets]
    if {[llength $here] > 0} {
        lassign $::shielded first second
        if {$first in $here} {lappend ordered VSS:$first {} $first {}}
        lappend ordered VSS
        if {$second in $here} {lappend ordered {} $second {} VSS:$second}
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

write_cell gleak_integ1 $out_dir
quit -noprompt
