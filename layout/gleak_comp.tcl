# gleak_comp from the kit's device generators, run by magic -dnull in the project root

# device sizes
# W is the schematic's total width, and fingers (per piece) and pieces are the layout's. The
# preamp pair and the NMOS cross pair have two fingers in the schematic, drawn as two pieces a
# side for a common centroid, so each finger keeps the width that the kit's model bins see.
#   name     kind      W     L     fingers pieces  drain  gate   source body
set devices {
    MSPN     nfet_lvt  1.2   0.15  1   1   INP    P1E    HP     VSS
    MSPP     pfet_lvt  1.2   0.35  1   1   HP     P1EB   INP    VDD
    MSMN     nfet_lvt  1.2   0.15  1   1   INM    P1E    HM     VSS
    MSMP     pfet_lvt  1.2   0.35  1   1   HM     P1EB   INM    VDD

    MCPN     nfet_lvt  1.5   0.15  1   1   VCM    SELB   PLP    VSS
    MCPP     pfet_lvt  3     0.35  1   1   PLP    SEL    VCM    VDD
    MCMN     nfet_lvt  1.5   0.15  1   1   VCM    SELB   PLM    VSS
    MCMP     pfet_lvt  3     0.35  1   1   PLM    SEL    VCM    VDD
    MRPP     pfet      3     0.15  1   1   PLP    HIB    VREFP  VDD
    MRPN     nfet      1.5   0.15  1   1   PLP    LO     VREFN  VSS
    MRMP     pfet      3     0.15  1   1   PLM    LOB    VREFP  VDD
    MRMN     nfet      1.5   0.15  1   1   PLM    HI     VREFN  VSS

    XSELNA   nfet      1.68  0.15  1   1   SELB   DEN    SELX   VSS
    XSELNB   nfet      1.68  0.15  1   1   SELX   P1EB   VSS    VSS
    XSELPA   pfet_hvt  1.68  0.15  1   1   SELB   DEN    VDD    VDD
    XSELPB   pfet_hvt  1.68  0.15  1   1   SELB   P1EB   VDD    VDD
    XSELIN   nfet      0.84  0.15  1   1   SEL    SELB   VSS    VSS
    XSELIP   pfet_hvt  1.68  0.15  1   1   SEL    SELB   VDD    VDD
    XDIN     nfet      0.42  0.15  1   1   DITHB  DITH   VSS    VSS
    XDIP     pfet_hvt  0.84  0.15  1   1   DITHB  DITH   VDD    VDD
    XHINA    nfet      1.68  0.15  1   1   HIB    SEL    HIX    VSS
    XHINB    nfet      1.68  0.15  1   1   HIX    DITH   VSS    VSS
    XHIPA    pfet_hvt  1.68  0.15  1   1   HIB    SEL    VDD    VDD
    XHIPB    pfet_hvt  1.68  0.15  1   1   HIB    DITH   VDD    VDD
    XHIIN    nfet      0.84  0.15  1   1   HI     HIB    VSS    VSS
    XHIIP    pfet_hvt  1.68  0.15  1   1   HI     HIB    VDD    VDD
    XLONA    nfet      1.68  0.15  1   1   LOB    SEL    LOX    VSS
    XLONB    nfet      1.68  0.15  1   1   LOX    DITHB  VSS    VSS
    XLOPA    pfet_hvt  1.68  0.15  1   1   LOB    SEL    VDD    VDD
    XLOPB    pfet_hvt  1.68  0.15  1   1   LOB    DITHB  VDD    VDD
    XLOIN    nfet      0.84  0.15  1   1   LO     LOB    VSS    VSS
    XLOIP    pfet_hvt  1.68  0.15  1   1   LO     LOB    VDD    VDD

    MIP      nfet_lvt  12    0.45  1   2   AN     HP     TAIL   VSS
    MIM      nfet_lvt  12    0.45  1   2   AP     HM     TAIL   VSS
    MT       nfet      4     1     1   1   TAIL   VBT    VSS    VSS
    MBS      nfet      0.42  0.15  1   1   VBN    EN     VBT    VSS
    MBD      nfet      0.42  0.15  1   1   VBT    ENB    VSS    VSS
    XENN     nfet      0.42  0.15  1   1   ENB    EN     VSS    VSS
    XENP     pfet_hvt  0.84  0.15  1   1   ENB    EN     VDD    VDD

    MCK      nfet      2     0.15  1   1   LT     CK     VSS    VSS
    ML1      nfet_lvt  4     0.3   1   1   X1     AP     LT     VSS
    ML2      nfet_lvt  4     0.3   1   1   X2     AN     LT     VSS
    MX1      nfet      2     0.3   1   2   O1     O2     X1     VSS
    MX2      nfet      2     0.3   1   2   O2     O1     X2     VSS
    MY1      pfet_hvt  1     0.15  1   1   O1     O2     VDD    VDD
    MY2      pfet_hvt  1     0.15  1   1   O2     O1     VDD    VDD
    MR1      pfet_hvt  0.5   0.15  1   1   O1     CK     VDD    VDD
    MR2      pfet_hvt  0.5   0.15  1   1   O2     CK     VDD    VDD
    MR3      pfet_hvt  0.5   0.15  1   1   X1     CK     VDD    VDD
    MR4      pfet_hvt  0.5   0.15  1   1   X2     CK     VDD    VDD

    XCKNA    nfet      0.84  0.15  1   1   CKB    STRB   CKX    VSS
    XCKNB    nfet      0.84  0.15  1   1   CKX    EN     VSS    VSS
    XCKPA    pfet_hvt  0.84  0.15  1   1   CKB    STRB   VDD    VDD
    XCKPB    pfet_hvt  0.84  0.15  1   1   CKB    EN     VDD    VDD
    XCKIN    nfet      1     0.15  1   1   CK     CKB    VSS    VSS
    XCKIP    pfet_hvt  2     0.15  1   1   CK     CKB    VDD    VDD

    XDN      nfet      1     0.15  1   1   D      O1     VSS    VSS
    XDP      pfet_hvt  2     0.15  1   1   D      O1     VDD    VDD
    XDBN     nfet      1     0.15  1   1   DB     O2     VSS    VSS
    XDBP     pfet_hvt  2     0.15  1   1   DB     O2     VDD    VDD

    MQN1     nfet      0.42  0.15  1   1   Y      DB     VSS    VSS
    MQN2     nfet      0.42  0.15  1   1   Y      QB     VSS    VSS
    MQN3     nfet      0.42  0.15  1   1   Y      ENB    VSS    VSS
    MQP1     pfet_hvt  1.5   0.15  1   1   QS1    DB     VDD    VDD
    MQP2     pfet_hvt  1.5   0.15  1   1   QS2    QB     QS1    VDD
    MQP3     pfet_hvt  1.5   0.15  1   1   Y      ENB    QS2    VDD
    MBN1     nfet      0.42  0.15  1   1   QB     D      VSS    VSS
    MBN2     nfet      0.42  0.15  1   1   QB     Y      VSS    VSS
    MBP1     pfet_hvt  1     0.15  1   1   BS1    D      VDD    VDD
    MBP2     pfet_hvt  1     0.15  1   1   QB     Y      BS1    VDD
}

# preamp loads, straight bars of 28 um, AN and AP at the upper end beside the pair's drains
#   name     kind              W     L     top    bottom  body
set resistors {
    RLN      res_high_po_0p35  0.35  28    AN     VDD     VSS
    RLP      res_high_po_0p35  0.35  28    AP     VDD     VSS
}

# hold and dither capacitors
#   name     side   top    bottom
set capacitors {
    CHP1     2.4    HP     VSS
    CHP2     2.4    HP     VSS
    CDP      3.5    HP     PLP
    CHM1     2.4    HM     VSS
    CHM2     2.4    HM     VSS
    CDM      3.5    HM     PLM
}

# dummies, each shorted to one net so that LVS drops it
#   name     kind      W per finger  L   fingers  net
set dummies {
    DP       nfet_lvt  6     0.45  1   VSS
    DL       nfet_lvt  4     0.3   1   VSS
    DX       nfet      1     0.3   1   VSS
    DY       pfet_hvt  1     0.15  1   VDD
}

# rows from the bottom, with pieces as NAME.INDEX and dummies by name
# P halves sit left and M halves right, mirrored about the centre line. The preamp pair and the
# NMOS cross pair are ABBA between dummies, and the latch pair, the PMOS cross pair and the
# resets sit mirrored beside each other. The dither select sits below the plate switches that it
# drives, and the resets have a row of their own, so no clock track runs beside a latch node.
set rows {
    {nmos  VSS  {XSELNA XSELNB XSELIN XDIN XHINA XHINB XHIIN XLONA XLONB XLOIN}}
    {pmos  VDD  {XSELPA XSELPB XSELIP XDIP XHIPA XHIPB XHIIP XLOPA XLOPB XLOIP}}
    {nmos  VSS  {MRPN MCPN MSPN MSMN MCMN MRMN}}
    {pmos  VDD  {MRPP MCPP MSPP MSMP MCMP MRMP}}
    {caps  -    {CHP1 CHP2 CDP CDM CHM2 CHM1}}
    {res   VSS  {RLN DP MIP.0 MIM.0 MIM.1 MIP.1 DP RLP}}
    {nmos  VSS  {DL ML2 MCK ML1 DL}}
    {nmos  VSS  {XDBN DX MX2.0 MX1.0 MX1.1 MX2.1 DX XDN}}
    {pmos  VDD  {XDBP DY MY2 MY1 DY XDP}}
    {pmos  VDD  {MR4 MR2 MR1 MR3}}
    {pmos  VDD  {XCKPA XCKPB XCKIP XENP MQP1 MQP2 MQP3 MBP1 MBP2}}
    {nmos  VSS  {XCKNA XCKNB XCKIN XENN MQN1 MQN2 MQN3 MBN1 MBN2 MT MBS MBD}}
}

# P and M nets in pairs, nearest the core first, for mirrored spines and tracks
set pairs {
    HP HM  PLP PLM  AN AP  X2 X1  O2 O1  DB D  INP INM  LO HI  HIB LOB
}
set ports {INP INM DITH DEN P1E P1EB STRB EN VCM VREFP VREFN VBN VBP D DB Y VDD VSS}
set probes {TAIL HP HM PLP PLM}

# hold nodes, preamp outputs and latch nodes, each run between VSS tracks and spines
set shielded {HP HM AN AP X2 X1 O2 O1}

source layout/draw.tcl
draw_cell gleak_comp
quit -noprompt
