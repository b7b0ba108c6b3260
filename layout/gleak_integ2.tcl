# gleak_integ2 from the kit's device generators, run by magic -dnull in the project root

# device sizes
# W is the schematic's total width, and fingers (per piece) and pieces are the layout's. Parallel
# pieces merge in LVS, so a device may be split for interdigitation, but every piece keeps the
# schematic's finger width because the kit's models are binned by it. Devices shorter than 0.35 um
# keep one finger a piece, because the generator puts every second gate contact on top for them.
#   name     kind      W     L     fingers pieces  drain  gate   source body
set devices {
    MTAIL    pfet      20    1     2   2   TAIL   VBP    VDD    VDD
    MINP     pfet_lvt  10    0.35  1   2   FP     SP     TAIL   TAIL
    MINM     pfet_lvt  10    0.35  1   2   FM     SM     TAIL   TAIL
    MSNKP    nfet      10    1     1   2   FP     VBN    VSS    VSS
    MSNKM    nfet      10    1     1   2   FM     VBN    VSS    VSS
    MCNP     nfet      3.5   0.17  1   1   OUTP   VBNC   FP     VSS
    MCNM     nfet      3.5   0.17  1   1   OUTM   VBNC   FM     VSS
    MCPP     pfet      20    0.5   2   2   OUTP   VBPC   UP     VDD
    MCPM     pfet      20    0.5   2   2   OUTM   VBPC   UM     VDD
    MTOPP    pfet      8.25  1     1   2   UP     CMC    VDD    VDD
    MTOPM    pfet      8.25  1     1   2   UM     CMC    VDD    VDD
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
    XG1PPA   pfet_hvt  1     0.15  1   1   G1PB   P2     VDD    VDD
    XG1PPB   pfet_hvt  1     0.15  1   1   G1PB   D1P    VDD    VDD
    XG1PNA   nfet      1     0.15  1   1   G1PB   P2     XG1PX  VSS
    XG1PNB   nfet      1     0.15  1   1   XG1PX  D1P    VSS    VSS
    XG1PIP   pfet_hvt  2     0.15  1   1   G1P    G1PB   VDD    VDD
    XG1PIN   nfet      1     0.15  1   1   G1P    G1PB   VSS    VSS
    XG1MPA   pfet_hvt  1     0.15  1   1   G1MB   P2     VDD    VDD
    XG1MPB   pfet_hvt  1     0.15  1   1   G1MB   D1M    VDD    VDD
    XG1MNA   nfet      1     0.15  1   1   G1MB   P2     XG1MX  VSS
    XG1MNB   nfet      1     0.15  1   1   XG1MX  D1M    VSS    VSS
    XG1MIP   pfet_hvt  2     0.15  1   1   G1M    G1MB   VDD    VDD
    XG1MIN   nfet      1     0.15  1   1   G1M    G1MB   VSS    VSS
    XG2PPA   pfet_hvt  1     0.15  1   1   G2PB   P2     VDD    VDD
    XG2PPB   pfet_hvt  1     0.15  1   1   G2PB   D2P    VDD    VDD
    XG2PNA   nfet      1     0.15  1   1   G2PB   P2     XG2PX  VSS
    XG2PNB   nfet      1     0.15  1   1   XG2PX  D2P    VSS    VSS
    XG2PIP   pfet_hvt  2     0.15  1   1   G2P    G2PB   VDD    VDD
    XG2PIN   nfet      1     0.15  1   1   G2P    G2PB   VSS    VSS
    XG2MPA   pfet_hvt  1     0.15  1   1   G2MB   P2     VDD    VDD
    XG2MPB   pfet_hvt  1     0.15  1   1   G2MB   D2M    VDD    VDD
    XG2MNA   nfet      1     0.15  1   1   G2MB   P2     XG2MX  VSS
    XG2MNB   nfet      1     0.15  1   1   XG2MX  D2M    VSS    VSS
    XG2MIP   pfet_hvt  2     0.15  1   1   G2M    G2MB   VDD    VDD
    XG2MIN   nfet      1     0.15  1   1   G2M    G2MB   VSS    VSS

    STVP     nfet      4     0.15  1   1   TP     P1E    VCMI   VSS
    STSP     nfet      4     0.15  1   1   TP     P2E    SP     VSS
    SPDP     nfet      0.5   0.15  1   1   SP     ENB    VCMI   VSS
    SINPN    nfet_lvt  3     0.15  1   1   BP     P1     V1P    VSS
    SINPP    pfet_lvt  6     0.35  1   1   BP     P1B    V1P    VDD
    SBVPN    nfet_lvt  3     0.15  1   1   BP     P2     VCM    VSS
    SBVPP    pfet_lvt  6     0.35  1   1   BP     P2B    VCM    VDD
    SV1PN    nfet_lvt  2     0.15  1   1   D1PN   P1     VCM    VSS
    SV1PP    pfet_lvt  6     0.35  1   1   D1PN   P1B    VCM    VDD
    SP1PN    nfet_lvt  2     0.15  1   1   D1PN   G1P    VREFP  VSS
    SP1PP    pfet_lvt  6     0.35  1   1   D1PN   G1PB   VREFP  VDD
    SM1PN    nfet_lvt  2     0.15  1   1   D1PN   G1M    VREFN  VSS
    SM1PP    pfet_lvt  6     0.35  1   1   D1PN   G1MB   VREFN  VDD
    SV2PN    nfet_lvt  2     0.15  1   1   D2PN   P1     VCM    VSS
    SV2PP    pfet_lvt  6     0.35  1   1   D2PN   P1B    VCM    VDD
    SP2PN    nfet_lvt  2     0.15  1   1   D2PN   G2P    VREFP  VSS
    SP2PP    pfet_lvt  6     0.35  1   1   D2PN   G2PB   VREFP  VDD
    SM2PN    nfet_lvt  2     0.15  1   1   D2PN   G2M    VREFN  VSS
    SM2PP    pfet_lvt  6     0.35  1   1   D2PN   G2MB   VREFN  VDD
    STVM     nfet      4     0.15  1   1   TM     P1E    VCMI   VSS
    STSM     nfet      4     0.15  1   1   TM     P2E    SM     VSS
    SPDM     nfet      0.5   0.15  1   1   SM     ENB    VCMI   VSS
    SINMN    nfet_lvt  3     0.15  1   1   BM     P1     V1M    VSS
    SINMP    pfet_lvt  6     0.35  1   1   BM     P1B    V1M    VDD
    SBVMN    nfet_lvt  3     0.15  1   1   BM     P2     VCM    VSS
    SBVMP    pfet_lvt  6     0.35  1   1   BM     P2B    VCM    VDD
    SV1MN    nfet_lvt  2     0.15  1   1   D1MN   P1     VCM    VSS
    SV1MP    pfet_lvt  6     0.35  1   1   D1MN   P1B    VCM    VDD
    SP1MN    nfet_lvt  2     0.15  1   1   D1MN   G1P    VREFN  VSS
    SP1MP    pfet_lvt  6     0.35  1   1   D1MN   G1PB   VREFN  VDD
    SM1MN    nfet_lvt  2     0.15  1   1   D1MN   G1M    VREFP  VSS
    SM1MP    pfet_lvt  6     0.35  1   1   D1MN   G1MB   VREFP  VDD
    SV2MN    nfet_lvt  2     0.15  1   1   D2MN   P1     VCM    VSS
    SV2MP    pfet_lvt  6     0.35  1   1   D2MN   P1B    VCM    VDD
    SP2MN    nfet_lvt  2     0.15  1   1   D2MN   G2P    VREFN  VSS
    SP2MP    pfet_lvt  6     0.35  1   1   D2MN   G2PB   VREFN  VDD
    SM2MN    nfet_lvt  2     0.15  1   1   D2MN   G2M    VREFP  VSS
    SM2MP    pfet_lvt  6     0.35  1   1   D2MN   G2MB   VREFP  VDD

    SRSTS    nfet      2     0.15  1   1   SP     RST    SM     VSS
    SRSTON   nfet_lvt  4     0.15  1   1   OUTP   RST    OUTM   VSS
    SRSTOP   pfet_lvt  8     0.35  1   1   OUTP   RSTB   OUTM   VDD
}

# capacitor sizes
#   name     side   top    bottom
set capacitors {
    CCP      3.54   CMC    OUTP
    CRP      3.54   RBP    RAP
    CCM      3.54   CMC    OUTM
    CRM      3.54   RBM    RAM
}
set unit_side 11.18
set unit_groups {
    s  {CSP TP BP 2}
    t  {CSM TM BM 2}
    f  {CFP SP OUTP 4}
    g  {CFM SM OUTM 4}
    p  {CD1P TP D1PN 1}
    m  {CD1M TM D1MN 1}
    q  {CD2P TP D2PN 1}
    n  {CD2M TM D2MN 1}
}

# dummies, each shorted to one net so that LVS drops it
#   name     kind      W per finger  L   fingers  net
set dummies {
    DIN      pfet_lvt  5     0.35  1   TAIL
    DSNK     nfet      5     1     1   VSS
    DCN      nfet      3.5   0.17  1   VSS
    DCP      pfet      5     0.5   1   VDD
    DTOP     pfet      4.125 1     1   VDD
}

# cap array from the lowest row up, with unit groups as above and d a dummy unit
# Turning the array half a turn about its centre maps s, t, f and g onto themselves, p onto m
# and q onto n. Each half's Cs2 and Cf2, and Cd21 and Cd22 with both halves, so have their
# centroid at the array's centre.
set cap_array {
    dddddd
    dfptgd
    dgsqfd
    dfnsgd
    dgtmfd
    dddddd
}

# rows from the bottom, with pieces as NAME.INDEX and dummies by name
# P halves sit left and M halves right, mirrored about the centre line. MCNP and MCNM have one
# finger each, so they sit side by side between dummies.
set rows {
    {nmos  VSS  {XG1PNA XG1PNB XG1PIN XG2PNA XG2PNB XG2PIN XENBN XRSTBN XG2MNA XG2MNB XG2MIN XG1MNA XG1MNB XG1MIN}}
    {pmos  VDD  {XG1PPA XG1PPB XG1PIP XG2PPA XG2PPB XG2PIP XENBP XRSTBP XG2MPA XG2MPB XG2MIP XG1MPA XG1MPB XG1MIP}}
    {nmos  VSS  {SINPN SBVPN SV1PN SP1PN SM1PN SV2PN SP2PN SM2PN SM2MN SP2MN SV2MN SM1MN SP1MN SV1MN SBVMN SINMN}}
    {pmos  VDD  {SINPP SBVPP SV1PP SP1PP SM1PP SV2PP SP2PP SM2PP SRSTOP SM2MP SP2MP SV2MP SM1MP SP1MP SV1MP SBVMP SINMP}}
    {nmos  VSS  {SROPN SRCPN SRVPN SRBPN SRSTON SRBMN SRVMN SRCMN SROMN}}
    {pmos  VDD  {SROPP SRCPP SRVPP SRBPP MCMOFF SRBMP SRVMP SRCMP SROMP}}
    {caps  -    {CRP CCP CCM CRM}}
    {nmos  VSS  {DSNK MSNKP.0 MSNKM.0 MSNKM.1 MSNKP.1 DSNK DCN MCNP MCNM DCN}}
    {pmos  VDD  {MTAIL.0 DCP MCPP.0 MCPM.0 MCPM.1 MCPP.1 DCP MTAIL.1 DTOP MTOPP.0 MTOPM.0 MTOPM.1 MTOPP.1 DTOP}}
    {pmos  TAIL {DIN MINP.0 MINM.0 MINM.1 MINP.1 DIN}}
    {nmos  VSS  {STVP STSP SPDP SRSTS SPDM STSM STVM}}
    {array -    {}}
}

# P and M nets in pairs, nearest the core first, for mirrored spines and tracks
set pairs {
    OUTP OUTM  SP SM  TP TM  BP BM  FP FM  UP UM  RAP RAM  RBP RBM  V1P V1M  D1PN D1MN  D2PN D2MN
    G1P G1M  G1PB G1MB  G2P G2M  G2PB G2MB  XG1PX XG1MX  XG2PX XG2MX  D1P D1M  D2P D2M  VREFP VREFN
}
set ports {V1P V1M VCM VCMI VREFP VREFN OUTP OUTM P1 P1B P1E P1EB P2 P2B P2E P2EB D1P D1M D2P D2M RST
    EN VBN VBNC VBP VBPC VDD VSS}
set probes {SP SM CMC}

# common-mode control node, kept equally far from OUTP and OUTM
set centred {CMC}

# summing nodes, each run between VSS tracks and spines
set shielded {SP SM}

source layout/draw.tcl
draw_cell gleak_integ2
quit -noprompt
