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

source layout/draw.tcl
draw_cell gleak_bias
quit -noprompt
